# Closed-loop gain and phase over frequency

load "doc/plots/style.gp"
set multiplot title title font ",11"
set logscale x
set xrange [10:1e9]
set xtics 10
set mxtics 10
set lmargin at screen 0.09
set rmargin at screen 0.97

# Mark each bandwidth in both panels
do for [i = 1:|mark_x|] {
    set arrow i from mark_x[i], graph 0 to mark_x[i], graph 1 nohead dt 3 lc rgb colours[i]
}

# Draw the gain
set tmargin at screen 0.91
set bmargin at screen 0.55
set format x ""
set ylabel "Closed-loop gain (dB)"
set yrange [-60:20]
set ytics 20
set key bottom left
plot for [i = 1:|files|] files[i] using 1:2 with lines lw 1.6 lc rgb colours[i] title names[i]

# Draw the phase, with the phase at each bandwidth marked
set tmargin at screen 0.52
set bmargin at screen 0.14
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Closed-loop phase (deg)"
set yrange [-180:45]
set ytics 45
unset key
plot for [i = 1:|files|] files[i] using 1:3 with lines lw 1.6 lc rgb colours[i], \
    for [i = 1:|mark_x|] '+' using (mark_x[i]):(mark_y[i]) every ::0::0 with points pt 7 ps 0.9 lc rgb colours[i]
unset multiplot
