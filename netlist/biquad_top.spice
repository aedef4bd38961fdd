* ==============================================================================
* biquad_top.spice  Analog part of bionic-biquad
* ==============================================================================
* The calibration controller drives code0 to code5, cal and done and reads cmp.

.subckt biquad_top vdd vss en clk_ref in vag iref qsel0 qsel1
+ code0 code1 code2 code3 code4 code5 cal done cmp out_bp out_lp out_br

* ------------------------------------------------------------------------------
* Bias and analog ground
* ------------------------------------------------------------------------------
xbias  vdd vss iref en ib_dac ib_dva1 ib_dva2 ib_vag ib_lat biquad_bias
xvag   vdd vss en ib_vag vag vag                           biquad_vag

* ------------------------------------------------------------------------------
* Tuning DAC
* ------------------------------------------------------------------------------
xdac   vdd vss ib_dac code0 code1 code2 code3 code4 code5
+      qsel0 qsel1 en ib1 ib2                              biquad_dac

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------
* Each X sense is tied to its X pin here, at the core's edge.
xcore  vdd vss vag ib_dva1 ib_dva2 ib1 ib2 fin
+      out_bp out_lp out_br ocal x1 x1 x2 x2 cal done      biquad_core

* ------------------------------------------------------------------------------
* Calibration path
* ------------------------------------------------------------------------------
xmux   vdd vss in clk_ref cal fin vag                      biquad_mux
xlatch vdd vss vag ib_lat ocal clk_ref cal cmp             biquad_latch

* ------------------------------------------------------------------------------
* Wire loads between blocks (estimates)
* ------------------------------------------------------------------------------
cw_fin   fin   vss 15f
cw_ocal  ocal  vss 15f
cw_ib1   ib1   vss 10f
cw_ib2   ib2   vss 10f

.ends biquad_top
