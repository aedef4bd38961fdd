* bionic-biquad thd: calibration, then a 100 mVpp tone at 2.000 MHz
* ==============================================================================
* thd.sp  Band-pass distortion after calibration
* ==============================================================================
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/whole_ip.spice

* Coil at vag, tone from 30 us on
vcoil  coil vag sin(0 50m 2meg 30u)
rcoil  coil in 1k

.control
save v(vdd) v(done) i(vam_bp)
tran 2n 40u

let done_share = v(done) / v(vdd)
meas tran done_level find done_share at=30u
let tone_done = done_level gt 0.5
print tone_done

set wr_singlescale
set wr_vecnames
wrdata tone.txt i(vam_bp)
.endc
.end
