# Offset histogram

load "doc/plots/style.gp"
set title title font ",11"
set xrange [-reach:reach]
set yrange [0:most + 1]
set ytics 1
set mytics 1
set xlabel "Input offset vos_mv (mV)"
set ylabel "Samples"
set bmargin 5
set key top right
set style fill solid 0.55 border lc rgb "#1f3f6a"
set boxwidth bin absolute
plot files[1] using 1:2 with boxes lc rgb "#1f5fa8" title names[1]
