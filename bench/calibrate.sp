* bionic-biquad calibrate: enable, calibration, ring-down, quiet supply
* ==============================================================================
* calibrate.sp  Start-up calibration and ring-down of the whole IP
* ==============================================================================
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/whole_ip.spice

* Coil at vag with a 10 mV step for the ring-down
vcoil  coil vag pwl(0 0 34u 0 34.001u 10m)
rcoil  coil in 1k

.control
save v(vdd) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vam_bp) i(vdd)
tran 2n 40u

* Calibration time from enable
let done_share = v(done) / v(vdd)
meas tran t_done when done_share=0.5 rise=1
let cal_time_us = (t_done - 0.7605e-6) * 1e6

* Final code and done level, for the lock figure of the post step
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let share = v(code$bit) / v(vdd)
  meas tran level_$bit find share at=33u
  let code = code + weight * (level_$bit gt 0.5)
  let weight = 2 * weight
end
meas tran done_level find done_share at=33u
echo "code $&code" > calibration.txt
echo "done $&done_level" >> calibration.txt

* Supply power after calibration, before the step
meas tran supply_current avg i(vdd) from=31u to=33u
meas tran supply_voltage avg v(vdd) from=31u to=33u
let power_mw = -supply_current * supply_voltage * 1e3

* Band-pass current 0.3 to 1.8 us after done, with the input quiet: a
* settled filter carries only the clock's feed-through, under 0.5 uA peak to
* peak, while one left in its large-signal oscillation carries 5 to 12 uA.
meas tran bp_quiet_max max i(vam_bp) from=30.05u to=31.55u
meas tran bp_quiet_min min i(vam_bp) from=30.05u to=31.55u
let bp_quiet_ua = (bp_quiet_max - bp_quiet_min) * 1e6

print cal_time_us code power_mw bp_quiet_ua

set wr_singlescale
set wr_vecnames
wrdata ringdown.txt i(vam_bp)
.endc
.end
