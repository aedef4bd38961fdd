# ==============================================================================
# Makefile  Stand-in flow that hands over a prepared case
# ==============================================================================
# Each target copies its files from the folder in SAR_FLOW_CASE into the work
# folder, and only those the case holds. A file fail_<target> in the case makes
# that target print it and fail.

design  = sky130hd/biquad_sar/base
results = $(WORK_HOME)/results/$(design)
logs    = $(WORK_HOME)/logs/$(design)
reports = $(WORK_HOME)/reports/$(design)
case    = $(SAR_FLOW_CASE)

stop_if_failing = if [ -f $(case)/fail_$(1) ]; then cat $(case)/fail_$(1); exit 1; fi
copy_if_present = if [ -f $(case)/$(1) ]; then cp $(case)/$(1) $(2)/$(1); fi

.PHONY: finish drc run

finish:
	@$(call stop_if_failing,finish)
	@mkdir -p $(results) $(logs)
	@$(call copy_if_present,6_final.sdc,$(results))
	@$(call copy_if_present,5_2_route.json,$(logs))

drc:
	@$(call stop_if_failing,drc)
	@mkdir -p $(reports)
	@$(call copy_if_present,6_drc_count.rpt,$(reports))

# The corner lines go to the output, which the script keeps as its timing log
run:
	@$(call stop_if_failing,run)
	@if [ -f $(case)/7_corners.txt ]; then cat $(case)/7_corners.txt; fi
