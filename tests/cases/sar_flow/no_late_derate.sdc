###############################################################################
# Created by write_sdc
###############################################################################
current_design biquad_sar
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_ref -period 500.0000 [get_ports {clk_ref}]
set_clock_uncertainty -setup 0.2000 clk_ref
set_clock_uncertainty -hold 0.0500 clk_ref
set_propagated_clock [get_clocks {clk_ref}]
set_false_path\
    -from [get_ports {en}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cmp}]
set_timing_derate -early 0.9500
###############################################################################
# Design Rules
###############################################################################
