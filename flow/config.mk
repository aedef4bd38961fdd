# ==============================================================================
# config.mk  OpenROAD flow settings of the calibration controller
# ==============================================================================
FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_SOURCES)/..)
PDK_ROOT     ?= /opt/pdk
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = biquad_sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/biquad_sar.sv
export SDC_FILE           = $(FLOW_SOURCES)/biquad_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow reads the SDC's -period as picoseconds for ABC, and this SDC is in
# nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 500000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# ss at -40 C is slower than at 100 C in this library (temperature inversion
# at 1.60 V). The library has no views at 1.62 V and 1.98 V, so the nearest
# ones are taken.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10 10 90 90

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
export PRE_DETAIL_PLACE_TCL = $(FLOW_SOURCES)/tie_padding.tcl
export PRE_CTS_TCL          = $(FLOW_SOURCES)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCES)/tie_padding.tcl

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# The port delays count from the built tree, so the repair after the tree runs
# from POST_CTS_TCL once the SDC is read again. With a hold margin of 0.1 ns
# the routed removal slack behind run_n came out at 0.09 ns at the fast corner.
export HOLD_SLACK_MARGIN      = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_SOURCES)/post_cts.tcl
export BIQUAD_SAR_SDC         = $(SDC_FILE)
