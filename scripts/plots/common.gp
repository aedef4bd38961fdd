# ==============================================================================
# common.gp  Terminal and style shared by the datasheet plots
# ==============================================================================

# Plain text, because run names hold underscores
set terminal pngcairo size 640,400 font "Sans,9" noenhanced
set output output

set grid lw 0.5 lc rgb "#d0d0d0"
set key box opaque
set style line 1 lw 1.5 lc rgb "#1f5fa8"
set style line 2 lw 1.5 lc rgb "#c0392b"
set style line 3 lw 1.5 lc rgb "#2e8b57"
set style line 4 lw 1.5 lc rgb "#8e44ad"
set style line 5 lw 1.5 lc rgb "#d68910"
set style line 9 lw 1.0 lc rgb "#606060" dt 2

set label 99 run at screen 0.01, screen 0.025 left font ",7" tc rgb "#404040"
set bmargin 4.5
