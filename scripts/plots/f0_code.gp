# ==============================================================================
# f0_code.gp  f0 against DAC code at the sign-off corners
# ==============================================================================
load "scripts/plots/common.gp"

set title sprintf("%s\n%s", heading, detail)
set xrange [0:63]
set xtics 0, 8
set mxtics 2
set xlabel "DAC code"
set ylabel "f0 (MHz)"
set key top left

plot for [column=2:6] data using 1:column with linespoints ls (column - 1) pt 7 ps 0.6 \
         title columnheader(column), \
     2.0 with lines ls 9 title "2.000 MHz"
