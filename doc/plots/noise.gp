# Noise density over frequency

load "doc/plots/style.gp"
set title title font ",11"
set logscale xy
set xrange [10:1e8]
set xtics 10
set format x "%.0s%c"
set mxtics 10
set xlabel "Frequency (Hz)"
set ylabel "Input-referred noise density (nV/rtHz)"
set bmargin 5
set key top right
plot files[1] using 1:2 with lines lw 1.6 lc rgb "#1f5fa8" title names[1], \
    '+' using (mark_x[1]):(mark_y[1]) every ::0::0 with points pt 7 ps 0.9 lc rgb "#c8321e" title "10 MHz spot", \
    '+' using (mark_x[2]):(mark_y[2]) every ::0::0 with points pt 5 ps 0.9 lc rgb "#2a8a3a" title "floor", \
    '+' using (mark_x[3]):(mark_y[3]) every ::0::0 with points pt 9 ps 1.1 lc rgb "#c07a10" title "1/f corner, sqrt(2) times the floor"
