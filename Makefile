# ==============================================================================
# Makefile  Build, test and sign-off of bionic-biquad
# ==============================================================================
SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
TCLSH     ?= tclsh
JOBS      ?= 6
BENCHES   ?=
CORNERS   ?=
RUNS      ?=
SAMPLES   ?=
PLOTS     ?=

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlist rtl model sar-reset sar-bench sar-flow model-runs plots test calibrate crossings long-runs release-runs layout layout-png clean

all: netlist rtl model

# ------------------------------------------------------------------------------
# Leaf cells from xschem
# ------------------------------------------------------------------------------
netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@

# ------------------------------------------------------------------------------
# Verilog-A model of the biquad
# ------------------------------------------------------------------------------
model: build/veriloga/biquad.osdi

build/veriloga/biquad.osdi: veriloga/biquad.va
	@mkdir -p build/veriloga
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Calibration controller for d_cosim
# ------------------------------------------------------------------------------
rtl: build/sar/biquad_sar.vvp

build/sar/biquad_sar.vvp: rtl/biquad_sar.sv
	@mkdir -p build/sar
	iverilog -g2012 -o $@ $<

# Reset test in Icarus, the command of the sar_reset testbench
sar-reset: rtl/biquad_sar.sv bench/sar_reset.sv
	@mkdir -p build/sar
	@iverilog -g2012 -o build/sar/sar_reset.vvp rtl/biquad_sar.sv bench/sar_reset.sv
	@vvp -n build/sar/sar_reset.vvp

# Controller against the biquad model, the command of the sar_bench testbench.
# TARGETS (a comma list of right codes) sets other starts, for example
# TARGETS=0,10,20,30,40,50,60.
sar-bench: rtl model
	@$(TCLSH) scripts/sar_bench.tcl $(if $(TARGETS),-targets $(TARGETS))

# Controller through the OpenROAD flow, the command of the sar_flow testbench
sar-flow: rtl/biquad_sar.sv
	$(TCLSH) scripts/sar_flow.tcl

# ------------------------------------------------------------------------------
# Filter core, schematic and layout
# ------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_NETLISTS := build/xschem/biquad_dvccta1.spice build/xschem/biquad_dvccta2.spice \
                 netlist/biquad_core.spice

build/core/biquad_core.spice: $(CORE_NETLISTS)
	@mkdir -p build/core
	@{ echo '* biquad_core with its DVCCTAs, written by make from $(CORE_NETLISTS)'; \
	   for f in $(CORE_NETLISTS); do echo; cat $$f; done; } > $@

layout: build/layout/biquad_core.gds build/core/biquad_core.spice

build/layout/biquad_core.gds: layout/biquad_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep '^biquad_core:' build/layout/magic.log
	@test -s $@

# Picture of the drawn core for the design notes
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/biquad_core.gds doc/biquad_core_layout.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: all layout
	$(TCLSH) tests/all.tcl
	signoff run signoff/biquad.toml
	signoff run signoff/biquad_core.toml

# Main job: calibration at the typical corner, with f0, Q and the final code
calibrate: all layout
	@rm -rf build/calibrate
	set -o pipefail; signoff sim signoff/biquad.toml calibrate --corner tt --samples 0 \
	  --out build/calibrate | tee build/calibrate.log
	@sed -n 's/^calibrate tt:.*code=\([0-9]*\).*f0_mhz=\([0-9.e+-]*\).*q=\([0-9.e+-]*\).*/f0 \2 MHz, Q \3, code \1/p' \
	  build/calibrate.log | grep . || { echo 'calibrate: no figures'; exit 1; }

# ------------------------------------------------------------------------------
# Crossings of the specified range, outside CI
# ------------------------------------------------------------------------------
# The full set is 160 single-threaded runs, about seven CPU-hours
# in all with the extracted core, and JOBS of them run at once. BENCHES and
# CORNERS (comma lists) rerun a subset, after which doc/crossings.rst is written again from every log in
# build/crossings.
crossings: all layout
	$(TCLSH) scripts/crossings.tcl -jobs $(JOBS) \
	  $(if $(BENCHES),-benches $(BENCHES)) $(if $(CORNERS),-corners $(CORNERS))

# ------------------------------------------------------------------------------
# Long runs on transistors, outside CI
# ------------------------------------------------------------------------------
# The full set is 31 runs. The mismatch runs hold 55 calibrations and the
# offset run 200 samples on four threads each, the others one thread each,
# and the drift group adds 8 calibrations and 8 fixed-code AC runs, about six
# CPU-hours in all with the extracted core. JOBS runs go at once. RUNS (a comma list of
# runs or groups) reruns a subset, and SAMPLES sets a smaller sample count to
# prove the mismatch paths. doc/long_runs.rst is then written again from every
# run in build/long_runs.

long-runs: all layout
	$(TCLSH) scripts/long_runs.tcl -jobs $(JOBS) \
	  $(if $(RUNS),-runs $(RUNS)) $(if $(SAMPLES),-samples $(SAMPLES))

# ------------------------------------------------------------------------------
# Release of the hold under mismatch, outside CI
# ------------------------------------------------------------------------------
# The rows release_* of long_runs/biquad_long.toml: operating points and the
# power-up with the code held at 32 on 40 draws at cold_rclow, the calibration
# from a power-up on the first 5 of them, and the power-up on 10 draws at each
# other sign-off corner. About eight CPU-hours with the extracted core;
# signoff prints each row's verdict, and the runs stay in build/release.
release-runs: all layout
	signoff sim long_runs/biquad_long.toml release_op release --corner cold_rclow \
	  --samples 40 -j $(JOBS) --out build/release/cold_rclow
	signoff sim long_runs/biquad_long.toml calibrate_ramp --corner cold_rclow \
	  --samples 5 -j $(JOBS) --out build/release/calibrate
	signoff sim long_runs/biquad_long.toml release --corner tt,slow,fast,hot_lowv \
	  --samples 10 -j $(JOBS) --out build/release/corners

# ------------------------------------------------------------------------------
# Long runs on the model, outside CI
# ------------------------------------------------------------------------------
# Band-pass THD at seven amplitudes, a spectrum over 512 periods and
# calibration from seven starts, each on one ngspice thread, about 20 s in all.
# Section 8 of doc/long_runs.rst is written again, and build/model_runs keeps
# thd.txt and spectrum.txt for the plots.
model-runs: model rtl
	$(TCLSH) scripts/model_runs.tcl

# ------------------------------------------------------------------------------
# Datasheet plots, outside CI
# ------------------------------------------------------------------------------
# Seven transistor runs of plots/biquad_plots.toml, four at once and about four
# minutes in all, write doc/response.png, doc/tuning.png and doc/calibration.png.
# doc/thd.png is drawn from build/model_runs/thd.txt, which make model-runs
# writes. PLOTS (a comma list of response, f0_code, calibration and thd) makes
# a subset.
plots: all layout layout-png
	@command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	$(TCLSH) scripts/plots.tcl $(if $(PLOTS),-plots $(PLOTS))

clean:
	rm -rf build
