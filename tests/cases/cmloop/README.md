# Common-mode loop cases

Each netlist holds a subcircuit `opamp` with the op-amp's ports, built from resistors, capacitors and MOS devices that header.spice replaces with stand-ins, so that tests/cmloop.test runs benches/opamp/cmloop.tcl without the PDK. In header.spice every sky130 MOS device is a transconductance of w mS from drain to source, so a diode-connected device is a resistor of 1/w kOhm. Elements of this kind are allowed in tests only. loops.spice was typed out, and every other netlist was written from it by a one-off edit in Python of the title and of the lines that the table names.

Loop 1 runs from the gate of M3 through X1 (100 kOhm), the sense device M9 into the diode M11, and the mirror M12 into CMFB1, where the diode M13 stays whole. Loop 2 runs from the gate of M15 through the diode M17, the mirror M18 into CMFB2 (the diode M20), and M7 into Y, whose divider RS1, RS2 feeds SENSE. Each has three inversions, so both are negative feedback. header_novdd.spice is header.spice without its vdd parameter, and the bench must fail on it with the ngspice error.

| File | Edit of loops.spice | Expected |
|---|---|---|
| loops.spice | none | loop 1 of 100 (40 dB) with poles at 100 kHz and 20 MHz, 66.16 degrees at 9.10 MHz; loop 2 of 4.762 (13.56 dB) with poles at 1 MHz and 50 MHz, 96.88 degrees at 4.63 MHz |
| phase_85.spice | the poles of loop 1 at 10.91 Hz | a phase of -85 degrees at 10 Hz, measured |
| phase_95.spice | the poles of loop 1 at 9.163 Hz | a phase of -95 degrees at 10 Hz, refused as not negative feedback |
| positive.spice | M9 and M11 removed and M12 driven from X1, leaving two inversions | refused as not negative feedback |
| no_crossing.spice | X1 at 500 Ohm, a loop gain of 0.5 | refused by the margin script, which finds no crossing |
