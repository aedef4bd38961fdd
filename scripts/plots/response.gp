# ==============================================================================
# response.gp  Band-pass, low-pass and band-reject magnitude
# ==============================================================================
load "scripts/plots/common.gp"

set title sprintf("%s\n%s", heading, detail)
set logscale x
set xrange [0.1:10]
set xlabel "Frequency (MHz)"
set ylabel "Output current per input volt (dB re 1 A/V)"
set format x "%g"
set offsets 0, 0, 10, 0
set key top left

plot data using ($1/1e6):2 with lines ls 1 title "band-pass (out_bp)", \
     data using ($1/1e6):3 with lines ls 2 title "low-pass (out_lp)", \
     data using ($1/1e6):4 with lines ls 3 title "band-reject (out_br)"
