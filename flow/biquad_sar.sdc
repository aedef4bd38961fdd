# ==============================================================================
# biquad_sar.sdc  Timing constraints of the calibration controller
# ==============================================================================
source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk_ref -period 500.0 [get_ports clk_ref]
set_clock_uncertainty -setup 0.20 [get_clocks clk_ref]
set_clock_uncertainty -hold  0.05 [get_clocks clk_ref]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Drivers, loads and derates
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# Port delays count from the mean clock arrival at the registers
set outside [at_mean_arrival clk_ref]

# The latch decides at the rising edge and may take 20 ns to do so. The
# register takes cmp on the falling edge, which the timer finds by itself.
set_input_delay {*}$outside -max 20.0 [get_ports cmp]
set_input_delay {*}$outside -min  0.0 [get_ports cmp]

# The outputs must settle within 50 ns of the rising edge, which leaves the
# DAC and the mux the rest of the period.
set outputs [get_ports {code[*] cal done}]
set_output_delay {*}$outside -max 450.0 $outputs
set_output_delay {*}$outside -min   0.0 $outputs

# en clears the reset synchroniser at once and is released through its two
# stages, so no path from it is timed. The delay only marks it as a clocked
# input for check_setup.
set_input_delay {*}$outside 0.0 [get_ports en]
set_false_path -from [get_ports en]
