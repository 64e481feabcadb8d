# Datasheet plot style

set terminal pngcairo size width, height font "DejaVu Sans,10" noenhanced
set encoding utf8
set output output
set grid xtics ytics mxtics mytics lc rgb "#e4e4e4", lc rgb "#f2f2f2"
set border lc rgb "#404040"
set key Left reverse box lc rgb "#a0a0a0" opaque font ",9" samplen 2 spacing 1.1
set label 99 footer at screen 0.99, 0.014 right font ",8" tc rgb "#707070"
