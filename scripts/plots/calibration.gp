# ==============================================================================
# calibration.gp  Code and band-pass current during calibration
# ==============================================================================
load "scripts/plots/common.gp"

unset key
unset bmargin
set lmargin 10
set rmargin 3
set xrange [0:40]
set arrow 1 from first enable, graph 0 to first enable, graph 1 nohead ls 9
set arrow 2 from first done, graph 0 to first done, graph 1 nohead ls 9
set multiplot title sprintf("%s\n%s", heading, detail)

# Code from the pins
set tmargin at screen 0.88
set bmargin at screen 0.55
set format x ""
set yrange [-2:66]
set ytics 0, 16
set ylabel "Code"
set label 1 "en" at first enable, graph 0.9 offset 0.5, 0 left
set label 2 "done" at first done, graph 0.9 offset 0.5, 0 left
plot data using 1:2 with steps ls 1

# Band-pass output current
unset label 1
unset label 2
set tmargin at screen 0.51
set bmargin at screen 0.14
set format x "%g"
set xlabel "Time (us)"
set yrange [*:*]
set ytics auto
set ylabel "i(vam_bp) (uA)"
plot data using 1:3 with lines ls 2 lw 0.8

unset multiplot
