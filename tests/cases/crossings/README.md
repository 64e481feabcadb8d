# Crossings report cases

tests/crossings.test reads these files with tools/crossings.tcl. Each .csv file has the form of the spec/values.csv that `signoff sim` leaves, CRLF line ends included, and was written by a one-off Python script. The three .toml files were typed out. The limits are those of signoff/opamp.limits.toml unless a .toml file is named.

| File | Contents | Expected |
|---|---|---|
| loops_at_limit.csv | every ac and cmloop row exactly at its limit, at tt, 3.0 V, 27 C | every figure met |
| loops_past.csv | every row 0.001 past its limit (59.999 dB, 4.999 MHz, 49.999 and 59.999 deg, 44.999 deg, 50.001 mV, 2.501 mA) | every figure a miss |
| offset_at_limit.csv, offset_past.csv | offset sigma of 2 and 2.001 mV, yield of 0.95 and 0.925, 40 samples at tt, 3.6 V, 27 C | met, and both a miss |
| loops_tt.csv | tt, 3.0 V, 27 C: gain 59.999 dB, bandwidth 8 MHz, both phase margins 61 deg, cm margins 70 and 80 deg, 20 mV, 1.2 mA | the least gain, phase_margin_tt and cm2 margin, the greatest current, and the one miss |
| loops_sf.csv | sf, 3.6 V, 27 C: 70 dB, 6 MHz, both phase margins 58 deg, cm margins 60 and 85 deg, 30 mV, 1.1 mA | the least bandwidth, phase margin and cm1 margin, the greatest cm error; its 58 deg is not judged against phase_margin_tt |
| loops_missing.csv | loops_tt.csv without the bandwidth line | bandwidth has no figure, and the rest stand |
| garbled_nan.csv, garbled_text.csv | the gain given as nan, and as sixty | refused as not a finite number |
| garbled_header.csv | the header without its netlist column | refused |
| garbled_cut.csv | the last line cut after the point | refused as not five fields |
| garbled_where.csv | the gain's point written "tt at 27 C" | refused as a point without corner, temp and vdd |
| garbled_unit.csv | the bandwidth in kHz | refused for its unit |
| garbled_schematic.csv | the gain of the schematic netlist | refused as not of the extracted netlist |
| garbled_twice.csv | the gain twice at one point | refused |
| garbled_row.csv | a row dc_gain_db, which the limits do not hold | refused |
| garbled_outside.csv | the gain at 3.6 V in a run at 3.0 V | refused as outside the run |
| garbled_quote.csv | the offset yield's point with an unclosed quote | refused as not five fields |
| offset_39_samples.csv | the offset rows over 39 samples | refused, as the rows take 40 |
| limits_garbled.toml | a gain row whose `min 60` has lost its equals sign | refused as garbled |
| limits_no_bound.toml | a gain row with neither min nor max | refused |
| limits_no_row.toml | a gain row and no bandwidth row | refused as missing the row |
