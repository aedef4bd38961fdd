* bionic-biquad model_spectrum: spectrum of the model's band-pass current
* ==============================================================================
* model_spectrum.sp  Band-pass spectrum of the model over 512 periods
* ==============================================================================
* scripts/model_runs.tcl fills in $ROOT and writes start.spice into the run
* folder, with amplitude.
.control
pre_osdi $ROOT/build/veriloga/biquad.osdi
.endc

.include start.spice
.include $ROOT/bench/long/model_filter.spice

* ------------------------------------------------------------------------------
* Tone from 0, 131072 points over 512 periods from 20 us
* ------------------------------------------------------------------------------
* tmax is half the output step, so that interp only copies computed points.
.options interp
.tran 1.953125n 276u 20u 0.9765625n

.control
set num_threads=1
save i(vam_bp)
run

set wr_singlescale
set wr_vecnames
wrdata tone.txt i(vam_bp)

* The record holds whole periods, so a periodic Hann window leaves each line
* in its own bin and the two beside it. ngspice's own hanning window left a
* skirt at -112 dBc two bins from the tone on the same record.
let points = length(time)
let index = vector(points)
let hann = 1 - cos(2 * pi * index / points)
let bp_windowed = i(vam_bp) * hann
set specwindow=none
fft bp_windowed
let magnitude = mag(bp_windowed)
wrdata spectrum_fft.txt magnitude
.endc
.end
