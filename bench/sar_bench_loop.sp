* bionic-biquad sar_bench: calibration controller closing the loop on the model
* ==============================================================================
* sar_bench_loop.sp  Controller in d_cosim against the biquad model
* ==============================================================================
* scripts/sar_bench.tcl fills in $ROOT and writes start.spice into the run
* folder, with r3_start and gm2_21.
.control
pre_osdi $ROOT/build/veriloga/biquad.osdi
.endc

.include start.spice
.include $ROOT/bench/sar_bench_filter.spice

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* en rises 10 ns after a rising edge of clk_ref, the slowest phase for the
* synchroniser.
ven    en     0  pwl(0 0 0.76u 0 0.761u {vdd})
aen    [en] [en_d] en_adc
.model en_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* d_cosim takes the module's inputs, then its outputs, in declaration order,
* each bus most significant bit first.
asar   [clk_d en_d cmp_d] [code5_d code4_d code3_d code2_d code1_d code0_d cal_d done_d]
+      sar_vvp
.model sar_vvp d_cosim simulation="ivlng" sim_args=["./controller.vvp"] delay=1p

aout   [code0_d code1_d code2_d code3_d code4_d code5_d cal_d done_d]
+      [code0 code1 code2 code3 code4 code5 cal done] sar_dac
.model sar_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.control
set num_threads=1
tran 5n 37u 0 5n
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(en) v(cal) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(cmp)
.endc
.end
