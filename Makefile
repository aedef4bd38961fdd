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

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlist rtl sar-reset test calibrate crossings layout layout-png clean

all: netlist rtl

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
# The full set is 80 single-threaded runs, about three and a half CPU-hours
# in all with the extracted core, and JOBS of them run at once. BENCHES and
# CORNERS (comma lists) rerun a subset, after which doc/crossings.rst is written again from every log in
# build/crossings.
crossings: all layout
	$(TCLSH) scripts/crossings.tcl -jobs $(JOBS) \
	  $(if $(BENCHES),-benches $(BENCHES)) $(if $(CORNERS),-corners $(CORNERS))

clean:
	rm -rf build
