* ==============================================================================
* fixed_code.spice  Static pins for runs at a fixed code
* ==============================================================================
.include $ROOT/netlist/biquad_top.spice

* ------------------------------------------------------------------------------
* Code 21 (the calibrated code at tt), calibration off, clock idle
* ------------------------------------------------------------------------------
* done is set by each deck
vcal   cal     0  0
vclk   clk_ref 0  0
vcode0 code0   0  {vdd}
vcode1 code1   0  0
vcode2 code2   0  {vdd}
vcode3 code3   0  0
vcode4 code4   0  {vdd}
vcode5 code5   0  0
