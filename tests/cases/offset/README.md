# Behavioural op-amp cases of the offset bench

Each file holds a subcircuit `opamp` with the op-amp's ports (INP INN OUTP OUTN VOCM IREF VDD VSS), built from ideal controlled sources and resistors. Such elements are allowed in tests only. tests/opamp_offset.test runs benches/opamp/offset.sp on each case, without the kit's models.

offset_a.spice was typed out. A source of vos raises the input it passes to the gain stage above INP, so the bench must read it as a positive offset of vos. The differential gain a0 drives each output about VOCM through ro. With ro of 1 mOhm the loop gain is a0/3, and behind ro it is a0/3 × R/(R + ro), where R is RL in parallel with R1 + R2. Every other file was written from offset_a.spice by a one-off edit in Python of the title and of the lines that the table names.

| File | Edit of offset_a.spice | Expected |
|---|---|---|
| offset_a.spice | none | vos_mv of 0, within_6mv of 1, loop_dc of 1000 |
| vos_6p0.spice, vos_6p01.spice | vos=6e-3, vos=6.01e-3 | vos_mv of 6.0 with within_6mv of 1, and 6.01 with 0 |
| vos_minus6p0.spice, vos_minus6p01.spice | vos=-6e-3, vos=-6.01e-3 | vos_mv of -6.0 with within_6mv of 1, and -6.01 with 0 |
| loaded.spice | vos=2e-3 ro=500 | vos_mv of 2.0 and loop_dc of 895.52 |
| loop_99.spice, loop_10p1.spice, loop_9p9.spice | a0=297, a0=30.3, a0=29.7 | loop_dc of 99 and 10.1 pass, and 9.9 is refused as a DC loop gain under 10 |
| swapped_101.spice | INP and INN swapped on the .subckt line, a0=303 | a positive feedback loop of 101, whose step gain of 3.03 is refused as not under 1 + R2/R1 |
| swapped_0p5.spice | INP and INN swapped, a0=1.5 | a step gain of -3, refused because the output does not follow the step |
| no_op.spice | a 0 V source VSHORT from VDD to VSS added, a loop of voltage sources | refused for no operating point |
| other_name.spice | the subcircuit named opamp_core | an ngspice error, without figures |
| cut_short.spice | cut after `ROUTN NOUTN`, so the element and `.ends` are missing | an ngspice error, without figures |

The step gain k of the bench is 3T/(1 + T) for a loop gain T, and 3T/(T - 1) once the inputs are swapped.
