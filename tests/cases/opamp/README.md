# Behavioural op-amp cases

Each file holds a subcircuit `opamp` with the op-amp's ports (INP INN OUTP OUTN VOCM IREF VDD VSS), built from ideal controlled sources, resistors and capacitors. Such elements are allowed in tests only. tests/opamp_ac.test runs benches/opamp/ac.sp and benches/opamp/loop_lc.sp on each case of the first table and reads the numbers of the case's `.param` line for its closed forms.

loop_a.spice was typed out. Its differential gain a0 has poles at f1 and f2, and each output is driven through ro about VOCM plus cmerr, with the N output scaled by kn. An ideal common-mode feedback of gcm holds the mean of the output pins at that target. Each input has cin to VSS, a current idd flows from VDD to VSS, and IREF sinks the reference current through 100 kOhm. Every other file was written from loop_a.spice by a one-off edit (in Python, and with sed for no_op.spice) of the title and of the lines that the table names.

| File | Edit of loop_a.spice | Expected |
|---|---|---|
| loop_a.spice | none | the closed-form gain, bandwidth, crossing and margin (66.5 degrees), the same from both benches |
| loop_b.spice | a0=1e4 f1=5e3 f2=3e7 | the closed-form figures of a loop with 41 degrees of margin and 3.4 dB of peaking |
| cm_plus20.spice, cm_minus20.spice | cmerr=0.02, cmerr=-0.02 | vocm_err_mv of 20 for both |
| idd_drawn.spice, idd_supplied.spice | idd=1.5e-3, idd=-1.5e-3 | idd_ma of 1.5 and -1.5, since the benches feed IREF from a source of its own |
| no_op.spice | a 0 V source VSHORT from VDD to VSS added, a loop of voltage sources that has no operating point | refused for no operating point |
| gain_1p03.spice, gain_0p97.spice | a0=3.45, a0=3.25 | a loop gain of 1.03 at 10 Hz passes and one of 0.97 is refused |
| phase_85.spice, phase_95.spice | f1=f2=10.91, f1=f2=9.163 | a loop phase of -85 degrees at 10 Hz passes and one of -95 degrees is refused as not negative feedback |
| residue_0p093.spice, residue_0p105.spice | ro=1e-3 gcm=0 with kn=0.83, kn=0.81 | an output common-mode residue of 0.093 passes and one of 0.105 is refused (the limit is 0.1) |
| open_output.spice | every OUTP inside the subcircuit renamed NOPEN, so the OUTP port is left open | refused for common-mode residue, without figures |
| swapped_inputs.spice | INP and INN swapped on the .subckt line, which makes the feedback positive | refused as not negative feedback, without figures |
| other_name.spice | the subcircuit named opamp_core | an ngspice error, without figures |
| cut_short.spice | cut after `ROUTP NOUTP`, so the element and `.ends` are missing | an ngspice error, without figures |

With ro of 1 mOhm and no common-mode feedback, the output pins follow their sources, so the residue |v(OUTP) + v(OUTN)| / |v(OUTP) - v(OUTN)| is (1 - kn) / (1 + kn).

## Transient cases

tests/opamp_transient.test runs benches/opamp/step.sp, cmstep.sp and startup.sp on the cases below, with no kit models. transient_a.spice was written out in full. Its differential gain a0 has a unity-gain frequency of wt rad/s, its output common mode follows the input common mode off VOCM with a gain of kc after a lag of tauc, and its outputs and first-stage outputs (X1, X2, 0.9 V each after a lag of tauf) scale with VDD over {vdd}. Each other file is transient_a.spice with the edit that the table names, made by sed or a short Python edit.

| File | Edit of transient_a.spice | Expected |
|---|---|---|
| transient_a.spice | none | settle_ns of 10 ns ln(100) for the differential step, 10 ns ln(25) and cm_peak_mv of 25 for the common-mode step |
| startup_a.spice | kc=0 | settle_us of 1 - 1/120 us, set by the outputs |
| slow_first_stage.spice | kc=0 tauf=1e-6 | settle_us of ln(90 (e - 1)) us, set by the first-stage outputs |
| other_state.spice | kc=0, X2 raised by 50 mV for t > 0, so its operating point differs from its end of run | settle_us of 12, the whole run |
| unnamed_first_stage.spice | kc=0, X1 and X2 renamed NSTAGEP and NSTAGEN | refused, without figures |
