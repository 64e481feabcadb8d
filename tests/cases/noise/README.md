# Behavioural op-amp cases of the noise bench

Each file holds a subcircuit `opamp` with the op-amp's ports (INP INN OUTP OUTN VOCM IREF VDD VSS), built from ideal controlled sources and resistors. Such elements are allowed in tests only. tests/opamp_noise.test runs benches/opamp/noise.sp on each case, without the kit's models, and then benches/opamp/noise.tcl on the run folder.

flicker_a.spice was typed out. In series with each input sits the noise voltage of a resistor rn that carries a DC current inoise from an ideal source, less the noiseless DC drop. The resistor model's flicker coefficient is set so that its flicker noise equals its thermal noise at fc, so each side adds 4kT rn (1 + fc/f) at the input. The gain stage, the outputs and the reference resistor are noiseless, and the differential gain a0 is 1e5. Every other file was written from flicker_a.spice by a one-off edit in Python of the title and of the lines that the table names.

| File | Edit of flicker_a.spice | Expected |
|---|---|---|
| flicker_a.spice | none | vn_nv of sqrt(2 × 4kT rn (1 + fc/10 MHz)), 5.766 at 27 C, the same share from RNP and RNN, r_share_nv of sqrt(2 × 4kT (R1 parallel R2)), a floor at 10 MHz and a corner of fc / (1 + 2 fc/10 MHz), 29.82 kHz |
| flicker_b.spice | RNN of 2 rn, with its DC drop | a share of 4kT 2rn (1 + 2fc/f) from RNN, and a corner of 5 fc / (3 + 10 fc/10 MHz), 49.50 kHz |
| white.spice | fc=0 | refused, because the density never reaches sqrt(2) times its floor |
| negative_noise.spice | a resistor of -4 kOhm from the noise node through 1 F to VSS | ngspice lists the resistor's noise as -nan, and the script refuses it |
| no_op.spice | a 0 V source VSHORT from VDD to VSS added, a loop of voltage sources | refused for no operating point |
| other_name.spice | the subcircuit named opamp_core | an ngspice error, and the script finds no spectrum.txt |
| cut_short.spice | cut after `ROUTN NOUTN`, so the element and `.ends` are missing | an ngspice error, and the script finds no spectrum.txt |

A negative resistor stands for the kit's nfet_g5v0d10v5 when it is fully on, whose thermal noise comes out negative, so that .noise reads low or nan.
