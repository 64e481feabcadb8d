# Step response over time

load "doc/plots/style.gp"
set title title font ",11"
set xrange [0:end]
set xlabel "Time (ns)"
set ylabel ylabel
set bmargin 5
eval "set key ".legend
set arrow 1 from start, graph 0 to start, graph 1 nohead dt 3 lc rgb "#606060"
set label 1 "input step" at start, graph 0.04 offset 0.5, 0 font ",8" tc rgb "#606060"
plot for [i = 1:|files|] files[i] using 1:2 with lines lw 1.6 lc rgb colours[i] title names[i], \
    for [i = 1:|mark_x|] '+' using (mark_x[i]):(mark_y[i]) every ::0::0 with points pt 7 ps 0.9 lc rgb colours[i] notitle
