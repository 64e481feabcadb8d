magic
tech sky130A
magscale 1 2
timestamp 1798174522
<< mvpsubdiff >>
rect 0 1500 2400 1600
rect 0 100 100 1500
rect 2300 100 2400 1500
rect 0 0 2400 100
<< mvpsubdiffcont >>
rect 33 1533 2367 1567
rect 33 33 67 1567
rect 2333 33 2367 1567
rect 33 33 2367 67
<< metal1 >>
rect 0 1500 2400 1600
rect 0 100 100 1500
rect 2300 100 2400 1500
rect 0 0 2400 100
<< labels >>
flabel metal1 0 0 100 100 0 FreeSans 0 0 0 0 B
port 1 nsew
<< end >>
