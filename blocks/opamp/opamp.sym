v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* opamp: include blocks/opamp/opamp.spice, the schematic of record"
}
V {}
S {}
E {}
L 4 -80 -100 -80 100 {}
L 4 -80 -100 100 0 {}
L 4 -80 100 100 0 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 64 -20 120 -20 {}
L 4 64 20 120 20 {}
L 4 0 -120 0 -55.5556 {}
L 4 0 55.5556 0 120 {}
L 4 -40 77.7778 -40 120 {}
L 4 40 33.3333 40 120 {}
L 4 -74 -40 -64 -40 {}
L 4 -69 -45 -69 -35 {}
L 4 -74 40 -64 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
B 5 37.5 117.5 42.5 122.5 {name=VOCM dir=in}
B 5 -42.5 117.5 -37.5 122.5 {name=IREF dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {INP} -98 -54 0 0 0.15 0.15 {layer=7}
T {INN} -98 26 0 0 0.15 0.15 {layer=7}
T {OUTP} 118 -34 0 1 0.15 0.15 {layer=7}
T {OUTN} 118 6 0 1 0.15 0.15 {layer=7}
T {VDD} 4 -118 0 0 0.15 0.15 {layer=7}
T {VSS} 4 110 0 0 0.15 0.15 {layer=7}
T {IREF} -36 110 0 0 0.15 0.15 {layer=7}
T {VOCM} 44 110 0 0 0.15 0.15 {layer=7}
T {@name} -80 -132 0 0 0.25 0.25 {}
T {@symname} 40 -132 0 0 0.25 0.25 {}
