* bionic-biquad release: power-up at code 32 with the hold released by the controller
* ==============================================================================
* release.sp  Does the filter return to its operating point after the release?
* ==============================================================================
* vdd ramps up in 1 us with en low, and en rises 1.26 us later, 10 ns after a
* rising edge of clk_ref. The controller (biquad_sar.sv through d_cosim) runs
* as in the calibrate testbench and drives cal and done, so the hold on nodes
* a and b is released at the edge where the product releases it. Its code
* outputs drive nothing: the DAC's pins are held at code 32, the code at the
* release, so that no decision of the calibration can move the filter. With
* cal high a settled filter carries only the calibration signal, about 0.4 uA
* peak to peak at out_bp at cold_rclow.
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
* Code 32 held on the DAC's pins
* ------------------------------------------------------------------------------
vcode0 code0   0  0
vcode1 code1   0  0
vcode2 code2   0  0
vcode3 code3   0  0
vcode4 code4   0  0
vcode5 code5   0  {vdd}

* Coil at vag
rcoil  vag in 1k

xtop vdd vss en clk_ref in vag iref qsel0 qsel1
+    code0 code1 code2 code3 code4 code5 cal done cmp out_bp out_lp out_br biquad_top
xsar vdd vss clk_ref en cmp sar0 sar1 sar2 sar3 sar4 sar5 cal done
+    biquad_sar_cosim

.control
save v(cal) v(vdd) v(vag) v(xtop.x1) i(vam_bp)
tran 2n 20u

* Release time from enable, at half supply on cal
let vdd_end = vecmax(v(vdd))
let cal_share = v(cal) / vdd_end
meas tran t_cal when cal_share=0.5 rise=1
let release_us = (t_cal - 2.2605e-6) * 1e6

* Band-pass current over cycles 5 to 8 of bit 5, whose last three samples
* decide the first bit (bit 5 starts 5 us after en)
meas tran bit5_max max i(vam_bp) from=9.75u to=11.75u
meas tran bit5_min min i(vam_bp) from=9.75u to=11.75u
let bit5_pp_ua = (bit5_max - bit5_min) * 1e6

* Band-pass current, vag and x1 16 to 20 us after the start, with the code
* still 32
meas tran bp_max max i(vam_bp) from=16u to=20u
meas tran bp_min min i(vam_bp) from=16u to=20u
meas tran vag_max max v(vag) from=16u to=20u
meas tran vag_min min v(vag) from=16u to=20u
let bp_pp_ua = (bp_max - bp_min) * 1e6
let vag_pp_mv = (vag_max - vag_min) * 1e3
let x1_off = v(xtop.x1) - v(vag)
meas tran x1_vag_avg avg x1_off from=16u to=20u
let x1_vag_mv = x1_vag_avg * 1e3
print release_us bit5_pp_ua bp_pp_ua vag_pp_mv x1_vag_mv
set wr_singlescale
set wr_vecnames
wrdata release.txt i(vam_bp) v(vag) v(cal)
.endc
.end
