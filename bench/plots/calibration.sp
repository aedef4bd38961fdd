* bionic-biquad plots: code and band-pass current through the start-up calibration
* ==============================================================================
* calibration.sp  Calibration waveforms of the whole IP
* ==============================================================================
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/whole_ip.spice

* Coil at vag with a 10 mV step for the ring-down, as in calibrate.sp
vcoil  coil vag pwl(0 0 34u 0 34.001u 10m)
rcoil  coil in 1k

.control
save v(vdd) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vam_bp)
tran 2n 40u

* Calibration time from enable
let done_share = v(done) / v(vdd)
meas tran t_done when done_share=0.5 rise=1
let cal_time_us = (t_done - 0.7605e-6) * 1e6

* Final code
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let share = v(code$bit) / v(vdd)
  meas tran level_$bit find share at=33u
  let code = code + weight * (level_$bit gt 0.5)
  let weight = 2 * weight
end
print cal_time_us code

set wr_singlescale
set wr_vecnames
wrdata calibration.txt v(vdd) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vam_bp)
.endc
.end
