* bionic-biquad vag_step: analog ground stepped by the host during calibration
* ==============================================================================
* vag_step.sp  Calibration with a step of vag at 12 us
* ==============================================================================
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/whole_ip.spice

* Coil at vag with a 10 mV step for the ring-down
vcoil  coil vag pwl(0 0 34u 0 34.001u 10m)
rcoil  coil in 1k

* ------------------------------------------------------------------------------
* Step of vag
* ------------------------------------------------------------------------------
* The host draws current out of the vag pin through 1 kOhm from 12 us on,
* just ahead of the three samples of bit 4, and host_step = 0 gives the same
* run without the step. The buffer sinks little more than its bias current
* and sources about 0.35 mA at most, so the current is drawn out, sized from
* a DC sweep of the pin at tt: a drive 0.37 V below vdd/2 drew 0.35 mA and
* moved vag by 20 mV (commit 17c5962, extracted core).
.param host_step = 0.37
vstep  host_drive 0 pwl(0 {vdd / 2} 12u {vdd / 2} 12.01u {vdd / 2 - host_step})
rstep  host_drive vag 1k

.control
save v(vdd) v(vag) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vam_bp)
tran 2n 40u

* Step seen on vag, each side averaged over two clock periods
meas tran vag_before avg v(vag) from=11u to=12u
meas tran vag_after avg v(vag) from=12.5u to=13.5u
let step_mv = (vag_after - vag_before) * 1e3

* Final code and done level, for the lock figure of the post step
let done_share = v(done) / v(vdd)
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

print step_mv code

set wr_singlescale
set wr_vecnames
wrdata ringdown.txt i(vam_bp)
.endc
.end
