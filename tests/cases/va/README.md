# Op-amp model comparison cases

tests/opamp_va.test checks tools/vacompare.tcl on these files without running ngspice. tests/fixtures/va/transistor.out holds the lines of ngspice's output from the openloop and slew benches on the schematic at tt, and it stands for the transistor view in every case. Each case stands for the model view, except that the garbled cases are also given as the transistor view against transistor.out as the model.

limits.txt was written by a one-off Python calculation from the figures of transistor.out. Each line names a case, one figure and the value that replaces that figure's number in a copy of transistor.out, which is then compared with transistor.out. The values lie just inside and just past each limit, with the model above and below.

| Figure | Limit | Just inside | Just past |
|---|---|---|---|
| ol_gain_db | 1 dB | 0.999 dB | 1.001 dB |
| ugf_mhz | 10 % | 9.99 % | 10.01 % |
| out_cm_mv | 10 mV | 9.99 mV | 10.01 mV |
| idd_ma | 5 % | 4.99 % | 5.01 % |
| slew_v_us | 20 % | 19.99 % | 20.01 % |

The .out files are copies of transistor.out, less its first line, with the edit that the table names, made by a one-off Python edit. Each must fail, with the message given.

| File | Edit | Message |
|---|---|---|
| missing_slew.out | the lines of the slew run left out | no slew_v_us |
| empty.out | every line left out | no ol_gain_db |
| garbled_ugf.out | a letter O in the number of ugf_mhz | garbled line |
| nan_idd.out | idd_ma printed as nan | garbled line |
| cut_short.out | cut after `slew_v_us =` | garbled line |
| twice_gain.out | the ol_gain_db line repeated | ol_gain_db printed 2 times |
| error_line.out | the slew figures replaced by the slew bench's refusal of a short move | ngspice reported: Error: ... |

## Bench cases

tests/opamp_va.test also runs benches/opamp/openloop.sp and slew.sp on behavioural op-amps, with no kit models, and checks their figures against closed forms. It takes loop_a.spice, transient_a.spice and the other cases that it names without a folder from tests/cases/opamp. The .spice files here are loop_a.spice or transient_a.spice with the title and one number of the `.param` line changed by a one-off Python edit. The numbers were solved in Python from the closed forms that the test computes, and the test checks that each case lies where its name says.

| File | Edit | Expected |
|---|---|---|
| open_gain_1p03.spice | loop_a.spice with a0=1.1502, an open-loop gain of 1.03 at 10 Hz | runs and prints every figure |
| open_gain_0p97.spice | loop_a.spice with a0=1.0832, an open-loop gain of 0.97 at 10 Hz | refused for no gain above 1 |
| slew_move_0p901.spice | transient_a.spice with a0=18.2471, a move of 0.901 V for the 1 V step | runs and prints slew_v_us |
| slew_move_0p899.spice | transient_a.spice with a0=17.8444, a move of 0.899 V | refused for a move short of 90 % |
| slew_still_0p0099.spice | transient_a.spice with wt=1.17516e8, so the output moves by 0.99 % of its move over the last 10 ns | runs and prints slew_v_us |
| slew_still_0p0101.spice | transient_a.spice with wt=1.16766e8, a drift of 1.01 % | refused as still moving |
