* ==============================================================================
* biquad_sar_cosim.spice  Calibration controller through d_cosim
* ==============================================================================
* Needs .param vdd, build/sar/biquad_sar.vvp from make rtl, and the kit's
* sky130_fd_sc_hd__buf_2.

.subckt biquad_sar_cosim vdd vss clk_ref en cmp code0 code1 code2 code3 code4 code5 cal done

* ------------------------------------------------------------------------------
* Inputs: kit buffers, then bridges
* ------------------------------------------------------------------------------
xclk_in  clk_ref vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_2
xen_in   en      vss vss vdd vdd en_buf  sky130_fd_sc_hd__buf_2
xcmp_in  cmp     vss vss vdd vdd cmp_buf sky130_fd_sc_hd__buf_2

ainputs [clk_buf en_buf cmp_buf] [clk_d en_d cmp_d] sar_adc
.model sar_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* d_cosim takes the module's inputs, then its outputs, in declaration order,
* each bus most significant bit first. Decks run from their own folder, so the
* design is named from $ROOT, which only the sign-off tool fills in.
asar [clk_d en_d cmp_d] [code5_d code4_d code3_d code2_d code1_d code0_d cal_d done_d] sar_vvp
.model sar_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/biquad_sar.vvp"] delay=1p

* ------------------------------------------------------------------------------
* Outputs: bridges, then kit buffers
* ------------------------------------------------------------------------------
aoutputs [code0_d code1_d code2_d code3_d code4_d code5_d cal_d done_d]
+ [code0_a code1_a code2_a code3_a code4_a code5_a cal_a done_a] sar_dac
.model sar_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xcode0_out code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xcode1_out code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode2_out code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xcode3_out code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xcode4_out code4_a vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xcode5_out code5_a vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xcal_out   cal_a   vss vss vdd vdd cal   sky130_fd_sc_hd__buf_2
xdone_out  done_a  vss vss vdd vdd done  sky130_fd_sc_hd__buf_2

.ends biquad_sar_cosim
