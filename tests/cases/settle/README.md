# Settling cases

Each case is a small ngspice deck, written out in full and not generated. It runs a transient of a PWL, sine or RC source, names the waves as a bench does and sources benches/lib/settle.spice through $ROOT. The comment of each deck derives its expected figures from the corners of its waves, and tests/settle.test checks them within 1 ps for PWL waves and 10 ps for the RC step.

The band is 10 mV unless the table says otherwise, and the final value is the last point of the run unless the case gives one.

| File | Wave | Expected |
|---|---|---|
| rc_step.sp | 1 V step into an RC of tau 10 ns | 46.05 ns, tau ln(100) plus half the 1 ps edge |
| band_inside.sp | ramp into the band, then a bump 9.9 mV from the final value | 9.9 ns, the bump stays inside |
| band_outside.sp | as band_inside.sp with a bump of 10.1 mV | 49.0099 ns, the end of the bump |
| rings_back.sp | overshoot, entry into the band, undershoot out of it below | 35 ns, the last entry |
| drift_inside.sp | last 10 % of the run moves by 0.9 mV | 9.909 ns about the last point |
| drift_outside.sp | last 10 % of the run moves by 1.1 mV | refused |
| never_settles.sp | sine of 0.1 V to the end of the run | refused |
| finals_slow_last.sp | two waves with given final values, the slower named last | 0.0297 and 0.04975 us, worst 0.04975 us, peak 2000 mV |
| finals_slow_first.sp | as finals_slow_last.sp with the slower named first | the same figures, printed b first |
| finals_end_inside.sp | end of run 9.9 mV from the given final value | 19.6059 ns |
| finals_end_outside.sp | end of run 10.1 mV from the given final value | 200 ns, the whole run, with a note |
| peak_up.sp | +3 mV then -2 mV about 1 V, 1 mV band | peak 3 mV, 25 ns |
| peak_down.sp | -3 mV then +2 mV about 1 V, 1 mV band | peak 3 mV, 25 ns |
| peak_between.sp | as peak_up.sp on a 1 ns grid, starting between two samples | peak 3 mV from the sample before the start, 24.5 ns |
| missing_wave.sp | settle_waves names a vector that the plot lacks | refused |
| short_wave.sp | a wave of 5 points in a run of 2001 | refused |
| missing_final.sp | settle_finals names a vector that the plot lacks | refused |
| finals_short.sp | one final value for two waves | refused |
| no_waves.sp | no settle_waves | refused |
| no_name.sp | no settle_name | refused |
| no_band.sp | no settle_band | refused |
| from_outside.sp | settle_from after the end of the run | refused |
| op_plot.sp | an op plot with no time scale | refused |
| flat.sp | a 5 mV move that never leaves the band | refused |
| second_use.sp | a second use that names no wave | 9.9 ns from the first use, then refused |

A refused case prints an Error line that starts with "Error: settle:" and ends ngspice with exit code 1.
