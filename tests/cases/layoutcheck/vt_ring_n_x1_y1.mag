magic
tech sky130A
timestamp 1798181262
<< nwell >>
rect -74 -74 174 174
<< mvnsubdiff >>
rect -41 129 141 141
rect -41 112 -29 129
rect -12 112 12 129
rect 88 112 112 129
rect 129 112 141 129
rect -41 100 141 112
rect -41 88 0 100
rect -41 12 -29 88
rect -12 12 0 88
rect -41 0 0 12
rect 100 88 141 100
rect 100 12 112 88
rect 129 12 141 88
rect 100 0 141 12
rect -41 -12 141 0
rect -41 -29 -29 -12
rect -12 -29 12 -12
rect 88 -29 112 -12
rect 129 -29 141 -12
rect -41 -41 141 -29
<< mvnsubdiffcont >>
rect -29 112 -12 129
rect 12 112 88 129
rect 112 112 129 129
rect -29 12 -12 88
rect 112 12 129 88
rect -29 -29 -12 -12
rect 12 -29 88 -12
rect 112 -29 129 -12
<< locali >>
rect -41 129 141 141
rect -41 112 -29 129
rect -12 112 12 129
rect 88 112 112 129
rect 129 112 141 129
rect -41 100 141 112
rect -41 88 0 100
rect -41 12 -29 88
rect -12 12 0 88
rect -41 0 0 12
rect 100 88 141 100
rect 100 12 112 88
rect 129 12 141 88
rect 100 0 141 12
rect -41 -12 141 0
rect -41 -29 -29 -12
rect -12 -29 12 -12
rect 88 -29 112 -12
rect 129 -29 141 -12
rect -41 -41 141 -29
<< viali >>
rect -29 112 -12 129
rect 12 112 88 129
rect 112 112 129 129
rect -29 12 -12 88
rect 112 12 129 88
rect -29 -29 -12 -12
rect 12 -29 88 -12
rect 112 -29 129 -12
<< metal1 >>
rect -41 129 141 141
rect -41 112 -29 129
rect -12 112 12 129
rect 88 112 112 129
rect 129 112 141 129
rect -41 100 141 112
rect -41 88 0 100
rect -41 12 -29 88
rect -12 12 0 88
rect -41 0 0 12
rect 100 88 141 100
rect 100 12 112 88
rect 129 12 141 88
rect 100 0 141 12
rect -41 -12 141 0
rect -41 -29 -29 -12
rect -12 -29 12 -12
rect 88 -29 112 -12
rect 129 -29 141 -12
rect -41 -41 141 -29
<< labels >>
flabel metal1 -41 -41 0 0 0 FreeSans 0 0 0 0 B
port 1 nsew
<< end >>
