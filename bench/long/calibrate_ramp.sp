* bionic-biquad calibrate_ramp: power-up, calibration, ring-down
* ==============================================================================
* calibrate_ramp.sp  The calibrate testbench from a power-up
* ==============================================================================
* As bench/calibrate.sp, but vdd ramps up in 1 us with en low and en rises
* 1.26 us later, 10 ns after a rising edge of clk_ref, so that the IP starts
* from discharged nodes as on the chip. Every time of calibrate.sp is 1.5 us
* later here.
.include $ROOT/bench/fixture_ramp.spice
.include $ROOT/bench/biquad_sar_cosim.spice
.include $ROOT/netlist/biquad_top.spice

* ------------------------------------------------------------------------------
* Host pins
* ------------------------------------------------------------------------------
ven    en_drive  0  pwl(0 0 2.26u 0 2.261u {vdd})
ren    en_drive  en 100
vclk   clk_drive 0  pulse(0 {vdd} 0.25u 1n 1n 249n 500n)
rclk   clk_drive clk_ref 100

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
xtop vdd vss en clk_ref in vag iref qsel0 qsel1
+    code0 code1 code2 code3 code4 code5 cal done cmp out_bp out_lp out_br biquad_top
xsar vdd vss clk_ref en cmp code0 code1 code2 code3 code4 code5 cal done
+    biquad_sar_cosim

* Coil at vag with a 10 mV step for the ring-down
vcoil  coil vag pwl(0 0 35.5u 0 35.501u 10m)
rcoil  coil in 1k

.control
save v(vdd) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vam_bp) i(vdd)
tran 2n 41.5u

* Calibration time from enable
let vdd_end = vecmax(v(vdd))
let done_share = v(done) / vdd_end
meas tran t_done when done_share=0.5 rise=1
let cal_time_us = (t_done - 2.2605e-6) * 1e6

* Final code and done level, for the lock figure of the post step
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let share = v(code$bit) / vdd_end
  meas tran level_$bit find share at=34.5u
  let code = code + weight * (level_$bit gt 0.5)
  let weight = 2 * weight
end
meas tran done_level find done_share at=34.5u
echo "code $&code" > calibration.txt
echo "done $&done_level" >> calibration.txt

* Band-pass current 0.3 to 1.8 us after done, with the input quiet
meas tran bp_quiet_max max i(vam_bp) from=31.55u to=33.05u
meas tran bp_quiet_min min i(vam_bp) from=31.55u to=33.05u
let bp_quiet_ua = (bp_quiet_max - bp_quiet_min) * 1e6

print cal_time_us code bp_quiet_ua

set wr_singlescale
set wr_vecnames
wrdata ringdown.txt i(vam_bp)
.endc
.end
