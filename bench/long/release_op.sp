* bionic-biquad release_op: operating point at code 32 with the hold released
* ==============================================================================
* release_op.sp  Offset of x1 from vag when the hold on nodes a and b is off
* ==============================================================================
* Code 32 is the code at which the calibration releases the hold. done high
* with cal low releases it in use mode, with the input quiet at vag through
* 1 kOhm and clk_ref idle, so x1 - vag is the DC offset that DVCCTA1's
* follower carries when the filter is let go.
.include $ROOT/bench/fixture.spice
.include $ROOT/netlist/biquad_top.spice

* ------------------------------------------------------------------------------
* Static pins: enabled, hold released, code 32
* ------------------------------------------------------------------------------
vdone  done    0  {vdd}
ven    en      0  {vdd}
vcal   cal     0  0
vclk   clk_ref 0  0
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
cw_cmp cmp vss 5f

.control
op
let x1_vag_mv = (v(xtop.x1) - v(vag)) * 1e3
let x2_vag_mv = (v(xtop.x2) - v(vag)) * 1e3
let a_vag_mv  = (v(xtop.xcore.a) - v(vag)) * 1e3
let b_vag_mv  = (v(xtop.xcore.b) - v(vag)) * 1e3
print x1_vag_mv x2_vag_mv a_vag_mv b_vag_mv
.endc
.end
