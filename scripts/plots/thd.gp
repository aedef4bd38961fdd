# ==============================================================================
# thd.gp  Band-pass THD against input amplitude
# ==============================================================================
load "scripts/plots/common.gp"

set title sprintf("%s\n%s", heading, detail)
set logscale xy
set format x "%g"
set format y "%g"
set xlabel "Input amplitude (mVpp)"
set ylabel "THD (%)"
set key top left

plot data using 1:2 with linespoints ls 1 pt 7 ps 0.6 title "band-pass (out_bp)"
