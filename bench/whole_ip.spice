* ==============================================================================
* whole_ip.spice  Whole IP with its controller, enabled at 0.76 us
* ==============================================================================
.include $ROOT/bench/biquad_sar_cosim.spice
.include $ROOT/netlist/biquad_top.spice

* ------------------------------------------------------------------------------
* Host pins
* ------------------------------------------------------------------------------
* en rises 10 ns after a rising edge of clk_ref, the slowest phase for the
* synchroniser, so the calibration time is the worst case.
ven    en_drive  0  pwl(0 0 0.76u 0 0.761u {vdd})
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
