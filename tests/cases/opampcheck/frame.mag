magic
tech sky130A
magscale 1 2
timestamp 1700000100
<< checkpaint >>
rect -5000 -5000 5000 5000
<< metal1 >>
rect -1000 0 -800 600
rect 800 0 1000 600
use vt_pair_n_w0p42_l0p5_f4_r1  XM1M2
timestamp 1700000000
transform -1 0 929 0 1 100
box -282 -794 2101 872
use vt_ptap_corner  vt_ptap_corner_0
array 0 2 100 0 0 0
timestamp 1700000000
transform 1 0 1150 0 1 -1200
box 0 0 82 82
<< labels >>
flabel metal1 -1000 0 -800 600 0 FreeSans 0 0 0 0 VSS
port 1 nsew
<< end >>
