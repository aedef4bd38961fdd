* bionic-biquad model_thd: band-pass tone of the model for THD
* ==============================================================================
* model_thd.sp  Band-pass current of the model under a tone
* ==============================================================================
* scripts/model_runs.tcl fills in $ROOT and writes start.spice into the run
* folder, with amplitude and tmax.
.control
pre_osdi $ROOT/build/veriloga/biquad.osdi
.endc

.include start.spice
.include $ROOT/bench/long/model_filter.spice

* ------------------------------------------------------------------------------
* Tone from 0, 40 settled periods from 20 us
* ------------------------------------------------------------------------------
* interp writes the output at 256 points a period. tmax must be that step or
* an exact fraction of it. Above the step interp puts one computed point on
* each grid time, so the waveform is wrong with no error, and off the grid its
* interpolation adds sidebands near -127 dBc.
.options interp
.tran 1.953125n 41u 19u {tmax}

.control
set num_threads=1
save i(vam_bp)
run

set wr_singlescale
set wr_vecnames
wrdata tone.txt i(vam_bp)
.endc
.end
