# Input multiplexer datasheet

The multiplexer routes one of four differential input pairs (INP0 to INP3 and INN0 to INN3) to OUTP and OUTN, which drive the op-amp's input resistors R1. Each of its eight lines passes through a T-switch of sky130A 5 V devices. Only the T-switch is designed so far. The decoder, the level shifters, the break-before-make gating, the hold-off and the layout are open items in signoff/pending.

## T-switch

The T-switch joins a line A to a line Y through two transmission gates in series. Each gate is an nfet_g5v0d10v5 driven by ON in parallel with a pfet_g5v0d10v5 driven by ONB. A shunt nfet_g5v0d10v5 from the middle node M to VSS is driven by ONB, so it holds M at ground whenever the series gates are off.

| Port | Direction | Function |
|---|---|---|
| A | inout | line in (INPn or INNn) |
| Y | inout | line out (OUTP or OUTN) |
| ON | input | gate of the series nMOS, at VDD level, high to conduct |
| ONB | input | gate of the series pMOS and of the shunt, the complement of ON |
| VDD | supply | 3.0 to 3.6 V, the pMOS bodies |
| VSS | supply | ground, the nMOS bodies |

Every device is drawn in fingers of 5 um by 0.5 um, one instance a finger, so that a later layout can tile it in two-finger units.

| Device | Fingers | Total W |
|---|---|---|
| series nMOS, each gate | 12 | 60 um |
| series pMOS, each gate | 24 | 120 um |
| shunt nMOS | 2 | 10 um |

The sizes are in blocks/mux/sizes.tcl, and the schematic of record is blocks/mux/tswitch.spice, written from them by blocks/mux/tswitch.tcl.

| Command | Script | Writes |
|---|---|---|
| `make mux-sizes` | blocks/mux/sizing.tcl | blocks/mux/sizes.tcl, after printing the on-resistance of every candidate |
| `make mux-schematic` | blocks/mux/tswitch.tcl | blocks/mux/tswitch.spice |

Run both in order whenever a size changes. tests/mux_sizing.test fails when sizes.tcl differs from what the sizing script writes, or tswitch.spice from what the writer makes of sizes.tcl.

## Sizing

The sizing script sweeps six candidates, from 8 nMOS and 16 pMOS fingers a gate up to 20 and 40, at 3.0 V over a line voltage of 0.7 to 1.7 V in steps of 50 mV. It runs at tt, ss and ff, each at 0, 27 and 100 C, in the combined model library with the include lines of a signoff run. The pMOS has twice the nMOS width because the top of the line range, where the nMOS is nearly off, sets the worst case. The script chooses the smallest candidate whose worst on-resistance is at most 400 Ohm, which leaves 20 % below the 500 Ohm on_resistance row.

The on-resistance is measured with Y held 1 mV below A, as the probe step over the current through the switch. It is the resistance of the two series gates together. Every worst case lies at the top of the range (1.7 V), and the slow corner is worse at 0 C than at 100 C.

| Candidate | Worst Ron (Ohm) | Where |
|---|---|---|
| n8p16 | 566.8 | ss, 0 C |
| n10p20 | 453.5 | ss, 0 C |
| n12p24 (chosen) | 377.9 | ss, 0 C |
| n14p28 | 323.9 | ss, 0 C |
| n16p32 | 283.4 | ss, 0 C |
| n20p40 | 226.7 | ss, 0 C |

The chosen size gives these on-resistances at 3.0 V.

| Process | 0 C | 27 C | 100 C |
|---|---|---|---|
| tt | 273.6 | 268.0 | 263.8 |
| ss | 377.9 | 355.4 | 325.8 |
| ff | 208.6 | 210.4 | 218.2 |

These figures come from `tclsh blocks/mux/sizing.tcl` on the tree of commit e0e0a89, which took about 10 s of CPU time.

Note that the kit's model depends on the finger width, so the fingered switch does not give exactly the on-resistance of one 60 um nMOS and one 120 um pMOS a gate.

## On-resistance bench

benches/mux/ron.sp holds one T-switch (the cell tswitch) on, with ON at VDD and ONB at ground, and sweeps A from 0.7 to 1.7 V in 21 points with Y held 1 mV below it. It prints ron_ohm, the largest on-resistance over the sweep, and ron_at_v, the line voltage where it occurs. A sweep that does not hold all 21 points voids the run.

signoff/mux.toml names the T-switch's schematic with `layout = ""` and this bench, so `signoff run signoff/mux.toml`, which `make test` runs, holds the on_resistance stretch row on the schematic at every corner and temperature. `signoff sim signoff/mux.toml ron --schematic --corner ss` runs the bench at one corner.

| Process | 0 C | 27 C | 100 C |
|---|---|---|---|
| tt, bench | 273.78 | 268.03 | 263.74 |
| tt, sizing script | 273.6 | 268.0 | 263.8 |
| ss, bench | 377.80 | 355.29 | 325.76 |
| ff, bench | 208.37 | 210.25 | 218.11 |

Each bench row was run with `signoff sim build/mux/trial.toml ron --schematic --corner CORNER`, a scratch configuration with the cell and bench that signoff/mux.toml now names, and the script row is from the sizing run above, both on the tree of commit e0e0a89. `signoff run signoff/mux.toml` gave the same worst, 377.801 Ohm at ss and 0 C, on the tree of the commit that added signoff/mux.toml. The bench and the script agree within 0.1 % at tt. Every run is on the schematic, at 3.0 V, and the on_resistance row is a stretch row.
