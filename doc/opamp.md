# Op-amp datasheet

The op-amp is a fully differential two-stage Miller amplifier on the sky130A 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5) for supplies of 3.0 to 3.6 V. The first stage is the pMOS pair M1, M2 with its tail M0 and the nMOS loads M3, M4. The second stage is the nMOS drivers M5, M6 with the pMOS current sources M7, M8. Each side has a Miller capacitor Cc in series with a zero-cancelling resistor Rz from its first-stage output to its output.

Each stage has a common-mode loop of its own. In the first stage, the pair M9, M10 senses X1 and X2, and the mirror M11, M12 with the diode M13 sets the loads' gate voltage CMFB1. In the second stage, the resistors Rs sense the output common mode at SENSE, and the pair M15, M16 compares it with VOCM, fed by M19 from the tail mirror. The mirror M17, M18 and the diode M20 set the sources' gate voltage CMFB2. One reference current of 8 uA into IREF biases everything through the diodes MB1 and MB3.

Every device lies in a primitive of the tile library, and the layout places the 14 primitives of the schematic of record (blocks/opamp/opamp.spice) and wires them in Magic.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDD | 3.0 to 3.6 V (tt at 3.3 V, ss at 3.0 V, ff at 3.6 V) |
| Temperature | 0 to 100 C |
| Reference current into IREF | 8 uA, from a source tied to VDD |
| VOCM and input common mode | 1.2 V in every bench, VOCM from an ideal voltage source |
| Load on each output | 8 pF and 5 kOhm to ground |
| Test circuit | gain-of-2 inverting amplifier, R1 = 10 kOhm, R2 = 20 kOhm; unity-gain inverting (R2 = R1) for the step benches |
| Supply current | at most 1.464 mA, at ff, 3.6 V and 100 C, on the extracted netlist (the run of commit 3f6b4bc under Rows after extraction) |

The rows hold for VOCM driven from a low impedance and for the load above. A resistive VOCM source, such as a divider, or a lighter load, such as 8 pF without the 5 kOhm, can lower the common-mode margins below 45 degrees.

## Ports

The ports are labelled on metal4 in the top cell, at the ring's outer edge, in the schematic's port order. The nets that the benches probe carry labels of their own.

| Port | Direction | Function | Where |
|---|---|---|---|
| INP | input | non-inverting input, the gate of M1 | left edge, across the input pair |
| INN | input | inverting input, the gate of M2 | right edge, across the input pair |
| OUTP | output | positive output | left edge, across the drivers |
| OUTN | output | negative output | right edge, across the drivers |
| VOCM | input | output common-mode reference, the gate of M16 | left edge, across the second-stage CMFB pair |
| IREF | input | bias current, 8 uA into the diode MB1 | left edge, across the bias mirror |
| VDD | supply | 3.0 to 3.6 V | the rail at the top, 2 um wide from edge to edge |
| VSS | supply | ground, and every p-tap ring and the substrate | the drivers' ground rail at the left edge |

| Inner net | Layer | Where |
|---|---|---|
| X1, X2 | metal3 | on the axis wires, across the loads |
| CMFB1 | metal4 | the wire from M11, M12 to the loads and M13 |
| CMFB2 | metal3 | the wire from the bias mirror to M7, M8 and M17, M18 |
| SENSE | metal4 | the wire from Rs to M15 |

## Rows after extraction

Every binding row is met on the RC-extracted layout at every corner that the row names. The table sets the worst figure of each row on the schematic of record beside the worst figure on the extracted netlist, with the condition where each was reached.

| Row | Limit | Schematic | Where | Extracted | Where |
|---|---|---|---|---|---|
| dc_gain | at least 60 dB | 62.391 dB | ff 100 C | 62.310 dB | ff 100 C |
| bandwidth | at least 5 MHz | 17.434 MHz | ss 100 C | 16.965 MHz | ss 100 C |
| phase_margin_tt | at least 60 deg | 64.349 deg | tt 0 C | 62.133 deg | tt 0 C |
| phase_margin | at least 50 deg | 57.613 deg | ff 0 C | 55.461 deg | ff 0 C |
| cm1_phase_margin | at least 45 deg | 56.016 deg | ff 0 C | 52.698 deg | ff 0 C |
| cm2_phase_margin | at least 45 deg | 50.716 deg | ff 0 C | 47.141 deg | ff 0 C |
| output_cm_error | at most 50 mV | 23.747 mV | ff 100 C | 23.892 mV | ff 100 C |
| offset_sigma | at most 2 mV | 1.0840 mV | tt 3.0 V, 40 samples | 1.0476 mV | tt 3.0 V, 40 samples |
| offset_yield | at least 0.95 | 1 | tt 3.0 V, 40 samples | 1 | tt 3.0 V, 40 samples |
| supply_current | at most 2.5 mA | 1.4719 mA | ff 100 C, 3.6 V | 1.4641 mA | ff 100 C, 3.6 V |
| startup | at most 10 us | 1.334 us | ss 100 C | 1.401 us | ss 100 C |
| input_noise (stretch) | at most 20 nV/rtHz | 10.040 nV/rtHz | ss 100 C | 10.351 nV/rtHz | ss 100 C |
| flicker_corner (stretch) | none | 65.57 kHz | tt | 63.32 kHz | tt |
| diff_settling (stretch) | at most 150 ns | 43.18 ns | ff 27 C | 48.92 ns | ff 27 C |
| cm_settling (stretch) | at most 150 ns | 6.07 ns | ss 27 C | 33.46 ns | ff 27 C |
| layout_area (stretch) | at most 40,000 um2 | | | 76,505 um2 | bounding box |

The extracted figures are those of `signoff run signoff/opamp.toml` on the tree of commit 3f6b4bc (4 cores, 16 min 18 s), in which every check passed but rebuilt, because the floorplan picture and the LEF of the new layout were copied into doc/ and lef/ only after that run started. The schematic figures are those of `signoff sim signoff/opamp.toml ac cmloop offset noise step cmstep startup --schematic -j 2` at the same commit.

The second-stage common-mode loop has the least margin: 47.1 degrees at ff and 0 C after extraction, 2.1 degrees over its row, and 50.7 degrees on the schematic. The design review, section The sense capacitors, gives the runs with and without the sense capacitors Cs across Rs, which commit 3f6b4bc removed. Extraction costs 2.2 degrees of differential phase margin at tt and 0 C and 2.2 degrees at ff and 0 C. The extracted netlist holds 4,229 fF of wiring capacitance (signoff's wiring_fF figure). Summed over the nodes of each net in the extracted netlist of the op-amp with Cs (commit 0549bf2), each first-stage output (X1, X2) carried about 180 fF of it, 43 fF of which lay between X1 and X2, and each output about 414 fF, which is small beside the 8 pF load. The capacitance at X1 and X2 adds to that of the drivers' gates, which, with Cc and the load, sets the non-dominant pole of a Miller op-amp. No run separated the share of each net in the lost margin.

The offset sigma of the two runs differs by 0.04 mV, but the runs do not give each device the same draw, because the extracted netlist names its devices differently. On the op-amp with Cs the offsets of the same 40 samples differed between the schematic and the extracted netlist with a sigma of 1.36 mV. A sigma from 40 samples spreads by about 11 % from one draw to another, so the two figures agree within that spread.

The common-mode step settles in 33.5 ns on the extracted netlist and 6.1 ns on the schematic. Its cause was not looked into, because the row is a stretch row with a limit of 150 ns.

## Plots

The plots are drawn by `make datasheet` from runs at commit f8eeaf6, and drawn again from the same runs by `make datasheet-draw` at commit 2789a89, which changed only the closed-loop picture's phase axis. The runs are of the benches on the RC-extracted layout, each corner at its own supply and temperature: tt at 3.3 V and 27 C, ss at 3.0 V and 100 C, and ff at 3.6 V and 0 C. The test circuit is the gain-of-2 inverting amplifier with 8 pF and 5 kOhm on each output, and the unity-gain inverting amplifier for the two step responses. Each run extracts the layout again, and the extracted net pieces are named differently from one extraction to the next, so the figures of two runs of one condition can differ in the fourth digit (61.583 and 61.588 degrees at tt in two runs of `make datasheet` on the op-amp with Cs).

![Differential loop gain](opamp_loop.png)

The differential loop gain is the return ratio of the ac bench's Tian probe at the pins. Each dot marks the phase at the 0 dB crossover.

| Corner | Open-loop gain | Crossover | Phase margin | Closed-loop bandwidth |
|---|---|---|---|---|
| tt, 3.3 V, 27 C | 65.6 dB | 13.5 MHz | 62.3 deg | 23.3 MHz |
| ss, 3.0 V, 100 C | 62.7 dB | 10.6 MHz | 68.7 deg | 17.0 MHz |
| ff, 3.6 V, 0 C | 66.6 dB | 15.8 MHz | 55.5 deg | 28.1 MHz |

![Closed-loop gain](opamp_closed.png)

The closed-loop gain is that of the gain-of-2 inverting amplifier from the differential input source to the differential output, 6.0 dB at 10 Hz at every corner. Each dot marks the phase at the -3 dB bandwidth: 23.3 MHz at tt, 17.0 MHz at ss and 28.1 MHz at ff, against the bandwidth row's 5 MHz.

![Common-mode loop gains](opamp_cmloop.png)

The cmloop bench breaks each common-mode loop at its control net.

| Loop at tt, 3.3 V, 27 C | Broken at | Gain at 10 Hz | Crossover | Phase margin |
|---|---|---|---|---|
| first stage | CMFB1 | 54.1 dB | 14.2 MHz | 57.9 deg |
| second stage | SENSE | 23.1 dB | 17.4 MHz | 53.2 deg |

![Differential step response](opamp_step.png)

The differential output settles within 1 % of the 0.2 V step in 45.0 ns at tt, 39.7 ns at ss and 46.3 ns at ff. Each dot marks the settling time.

![Common-mode step response](opamp_cmstep.png)

After a 0.1 V common-mode step at the inputs, the output common mode moves by at most 7.0 mV (ss). It settles within 1 % of the step in 14.7 ns at tt, 16.6 ns at ss and 32.6 ns at ff.

![Offset histogram](opamp_offset.png)

The histogram shows the 40 mismatch samples of the offset rows at tt, 3.0 V and 27 C, with the seeds that `signoff run` draws. The sigma is 1.05 mV against the limit of 2 mV, and all 40 samples lie within 6 mV (from -1.78 to 2.83 mV).

![Input-referred noise density](opamp_noise.png)

The noise is the op-amp's own, with every testbench resistor noiseless. It is 8.6 nV/rtHz at 10 MHz, and the floor is 8.2 nV/rtHz at 3.2 MHz. The density rises through sqrt(2) times the floor at 63 kHz.

## Crossings of the supply, process and passive ranges

The RC-extracted op-amp meets every binding row at every crossing of the specification's ranges that `tclsh tools/crossings.tcl run` ran on commit 3f6b4bc, and runs/crossings.md lists each figure. These crossings are run outside CI.

| Row | Limit | Worst | Crossing |
|---|---|---|---|
| dc_gain | at least 60 dB | 62.10 dB | sf, 3.0 V, 100 C |
| bandwidth | at least 5 MHz | 17.35 MHz | ff_high, 3.0 V, 100 C |
| phase_margin | at least 50 deg | 55.90 deg | ss_low, 3.6 V, 0 C |
| phase_margin_tt | at least 60 deg | 61.80 deg | tt, 3.6 V, 0 C |
| cm1_phase_margin | at least 45 deg | 53.98 deg | ss_low, 3.6 V, 0 C |
| cm2_phase_margin | at least 45 deg | 49.85 deg | fs, 3.6 V, 0 C |
| output_cm_error | at most 50 mV | 23.89 mV | ff_high, 3.6 V, 100 C |
| supply_current | at most 2.5 mA | 1.482 mA | sf, 3.0 V, 100 C |
| offset_sigma | at most 2 mV | 1.049 mV | ff_high, 3.6 V, 0 C |
| offset_yield | at least 0.95 | 1 | every offset crossing |

ss_low is ss with low R and C, and ff_high is ff with high R and C. The differential phase margin follows the passive corner rather than the transistors, because the crossover moves with R and C. The output common-mode error grows with the supply. The least common-mode margin of the crossings, 49.85 degrees, is above that of the binding ff corner at 0 C, 47.1 degrees.

## Devices

The table gives the size and operating point of every device of the schematic of record at tt, 3.3 V and 27 C, in the ac bench's gain-of-2 circuit with the inputs and outputs at their common mode. It is the output of `make oppoints` at commits afe140a and 3f6b4bc, which gave the same table (benches/opamp/oppoints.sp, with benches/opamp/oppoints.tcl, which scales the first finger's currents and conductances by the finger count). W and L are those of one finger. Every device is in saturation, and the least VDS - VDSAT is 612 mV, that of the loads M3, M4. `make oppoints CORNER=ss` gives the table at another corner.

| Device | Instance | Fingers | W, um | L, um | ID, uA | gm, uS | gds, uS | gm/ID, 1/V | VGS - Vth, mV | VDS, V | VDSAT, mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| M1 | XM1M2 | 16 | 12.5 | 1.5 | 41.02 | 543.9 | 2.644 | 13.3 | 95 | 1.367 | 118 |
| M2 | XM1M2 | 16 | 12.5 | 1.5 | 41.02 | 543.9 | 2.644 | 13.3 | 95 | 1.367 | 118 |
| M3 | XM3M4 | 8 | 3 | 5 | 41.02 | 181.8 | 0.984 | 4.4 | 421 | 0.946 | 334 |
| M4 | XM3M4 | 8 | 3 | 5 | 41.02 | 181.8 | 0.984 | 4.4 | 421 | 0.946 | 334 |
| M5 | XM5M6 | 64 | 3.5 | 1 | 336.31 | 3713.9 | 16.674 | 11.0 | 131 | 1.210 | 133 |
| M6 | XM5M6 | 64 | 3.5 | 1 | 336.31 | 3713.9 | 16.674 | 11.0 | 131 | 1.210 | 133 |
| M7 | XM7M8 | 32 | 10 | 1 | 578.63 | 4114.3 | 27.995 | 7.1 | 277 | 2.089 | 241 |
| M8 | XM7M8 | 32 | 10 | 1 | 578.63 | 4114.3 | 27.995 | 7.1 | 277 | 2.089 | 241 |
| M20 | XM7M8 | 4 | 10 | 1 | 68.86 | 490.5 | 5.282 | 7.1 | 277 | 1.267 | 241 |
| M9 | XM9M10 | 4 | 3.5 | 1 | 21.78 | 239.6 | 0.647 | 11.0 | 131 | 2.164 | 133 |
| M10 | XM9M10 | 4 | 3.5 | 1 | 21.78 | 239.6 | 0.647 | 11.0 | 131 | 2.164 | 133 |
| M11 | XM11M12 | 18 | 4 | 1 | 43.57 | 494.8 | 3.770 | 11.4 | 169 | 1.135 | 157 |
| M12 | XM11M12 | 16 | 4 | 1 | 41.24 | 465.8 | 2.213 | 11.3 | 169 | 2.078 | 157 |
| M13 | XM13 | 8 | 3 | 5 | 41.24 | 182.9 | 0.652 | 4.4 | 421 | 1.221 | 334 |
| M15 | XM15M16 | 8 | 10 | 1 | 32.36 | 431.4 | 2.646 | 13.3 | 130 | 1.267 | 129 |
| M16 | XM15M16 | 8 | 10 | 1 | 39.41 | 500.4 | 2.041 | 12.7 | 140 | 2.330 | 136 |
| M17 | XM17M18 | 4 | 2 | 1 | 32.36 | 225.9 | 2.263 | 7.0 | 244 | 1.063 | 204 |
| M18 | XM17M18 | 8 | 2 | 1 | 67.82 | 472.4 | 2.395 | 7.0 | 244 | 2.032 | 204 |
| M0 | XTAIL | 32 | 12 | 8 | 82.04 | 508.0 | 1.458 | 6.2 | 313 | 0.986 | 275 |
| M19 | XTAIL | 28 | 12 | 8 | 71.77 | 444.4 | 1.280 | 6.2 | 313 | 0.970 | 275 |
| MB3 | XTAIL | 4 | 12 | 8 | 10.32 | 63.7 | 0.176 | 6.2 | 313 | 1.328 | 275 |
| MB1 | XBIAS | 16 | 1 | 2 | 8.00 | 94.0 | 0.355 | 11.8 | 118 | 0.923 | 122 |
| MB2 | XBIAS | 20 | 1 | 2 | 10.32 | 121.1 | 0.218 | 11.7 | 118 | 1.972 | 122 |
| MB4 | XBIAS | 2 | 1 | 2 | 1.03 | 12.1 | 0.021 | 11.7 | 118 | 2.033 | 122 |

The passive arrays, read with ngspice from the same models at tt and 27 C (1 uA through each resistor, and 1 V at 1 MHz across each capacitor, the bottom plate held at ground):

| Component | Instance | Units a side | Unit | Value a side |
|---|---|---|---|---|
| Cc | XCC | 12 | cap_mim_m3_1, 8 x 8 um | 1.594 pF |
| Rz | XRZ | 2 in series | res_high_po_5p73, L = 12 um | 1.505 kOhm |
| Rs | XRS | 2 in series | res_high_po_0p35, L = 46 um | 93.46 kOhm |

## Noise

The noise bench refers the output noise of the gain-of-2 circuit to the op-amp's pins, with the testbench resistors noiseless, and lists each instance's share at 10 MHz. On the schematic, the input pair and the loads give nearly all of it, and the bias, the tail and the devices of both common-mode loops give under 0.001 nV/rtHz each, because their noise is common to both sides.

| Share at 10 MHz, nV/rtHz | tt, 27 C | ss, 100 C |
|---|---|---|
| M1, M2 (XM1M2) | 5.945 | 7.190 |
| M3, M4 (XM3M4) | 5.527 | 6.372 |
| Rz (XRZ) | 1.332 | 2.100 |
| M5, M6 (XM5M6) | 1.127 | 1.675 |
| M7, M8 (XM7M8) | 0.723 | 1.135 |
| Rs (XRS) | 0.046 | 0.072 |
| Op-amp in all (vn_nv) | 8.334 | 10.040 |
| R1 and R2 of the test circuit | 14.87 | 16.58 |

The 1/f corner is 65.6 kHz at tt on the schematic and 63.3 kHz on the extracted netlist, and the input-referred density at 10 MHz is at most 10.04 nV/rtHz on the schematic and 10.35 nV/rtHz extracted, both at ss and 100 C, against the stretch row's 20 nV/rtHz. The shares are those of the schematic run named under Rows after extraction. On the extracted netlist the devices are flat, so the bench lists each extracted device and wiring resistor apart and no instance's share is given.

## Floorplan

![Op-amp floorplan](opamp_floorplan.png)

The picture is build/png/opamp.png, which `make` draws from build/gds/opamp.gds, and `make floorplan` copies it here. Each primitive is outlined with its schematic instance name.

The primitives stand in rows from the supply at the top to ground at the bottom, and every primitive keeps its own guard ring. A p-tap ring on VSS closes around the whole op-amp, 3 um outside the outermost cell or wire.

| Row | Primitives | Placement |
|---|---|---|
| 1 | XTAIL | tail mirror M0, M19 with its diode MB3, folded into four rows, on the axis |
| 2 | XBIAS | bias mirror MB1, MB2, MB4, under the tail that it biases |
| 3 | XM7M8 | output current sources M7, M8 with the diode M20, on the axis |
| 4 | XM1M2 | input pair, on the axis |
| 5 | XM11M12, XM9M10, XM13 | first-stage CMFB: the sense pair M9, M10 on the axis, its mirror M11, M12 to the left and the diode M13 to the right |
| 6 | XM3M4 | first-stage loads, on the axis |
| 7 | XM5M6 | second-stage drivers, on the axis |
| 8 | XM15M16, XM17M18 | second-stage CMFB pair on the axis, its mirror to the right |
| 9 | XRS, XRZ | zero resistors Rz on the axis and the sense resistors Rs to the left |
| 10 | XCC | Miller capacitors Cc, on the axis |

Each pair and each matched array lies on the vertical axis of the op-amp, so every device centroid of XM1M2, XM3M4, XM5M6, XM7M8, XM9M10, XM15M16, XRZ and XCC is on the axis within one 5 nm grid step. The sense resistors sit beside Rz, off the axis, because a row of their own would add about 60 um to the height. Their two halves are still a common-centroid array inside the primitive.

### Wiring

Metal3 runs vertically and metal4 horizontally, over the MOS and resistor primitives, and never over a capacitor array except into its own straps. The exceptions are in the channel above Cc, where OUTP turns to metal4 to cross the OUTN run and the zero resistors' wires run down the capacitors' top-plate straps on metal4. A wire reaches a primitive's metal2 bus through a via2 where it crosses it, and the wires of one net cross every bus of that net, so the rows of a two-row primitive are joined at the block level as well as by their straps.

The P half of each differential path lies left of the axis and the N half at the mirrored x. The first-stage outputs X1 and X2 run down the axis at x = -4.5 and 4.5 um from the input pair through M9, M10, the loads and the drivers to Rz, and the outputs OUTP and OUTN run in 2 um trunks at x = -22.7 and 22.7 um from the current sources to the drivers and on to Rs and Cc. X1 and X2 never cross an output wire, so they meet the outputs only through Cc. The Rz, Rs and Cc arrays bring all their ports out on one side, so the wires to them are mirror images only down to the arrays' rows.

| Net | Wire | Current |
|---|---|---|
| OUTP, OUTN | 2 um metal3 trunk, with 1 um stubs at four points of each source bus and three of each driver bus, joined on 1 um metal4 | about 0.6 mA each |
| VDD | two 2 um metal4 rails that meet only at the VDD pin: one over the tail for the tail mirror and M11, M12, fed by eight 1 um stubs that cross every source bus of the tail, and one under the bias mirror for M7, M8, fed by eight 1 um stubs on their source buses | about 0.2 mA and 1.2 mA |
| VSS | the drivers' rail and the second-stage CMFB rail, each 2 um metal4 across the op-amp into both sides of the outer ring; the loads' rail (M3, M4 only) and the sense rail (M9, M10 and M13), each 2 um metal4 to a 1 um metal3 riser of its own at the left edge that meets the drivers' rail only at the VSS pin; the bias mirror's source bus out to both ring sides | about 1.5 mA in all, 1.2 mA of it in the drivers |
| TAIL | two 1 um metal3 wires at x = -12 and 12 um, from the tail mirror to the input pair's sources and n-well | about 80 uA |
| every other net | 0.5 um | under 0.1 mA |

### Supply and ground of the first stage

The first stage's ground is three rails that meet only at the VSS pin: the drivers' rail, which the second-stage CMFB rail joins through the outer ring, the loads' rail, which carries only the sources of M3 and M4, and the sense rail of M9, M10 and the diode M13. The diode M13 sets the loads' gate voltage, and while its current and that of the loads shared one rail, the diode's current moved the loads' sources. That closes a second loop around the first-stage CMFB, from CMFB1 through M13's current, the ground wiring, the loads' sources, X1 and X2 and the sense pair back to CMFB1, which the break at the loads' gates does not open.

The cmloop bench showed it on the RC-extracted layout with one ground rail for the whole first stage (a working state of the layout, not committed): `signoff sim signoff/opamp.toml cmloop --corner tt` gave loop 1 a return ratio of 61.6 dB at -180 degrees at 10 Hz at 0 C, and the bench refused it as not negative feedback. In that run's voltage injection, the ground under the loads' sources moved 2.6 mV for each volt on CMFB1, and the loads' gain of about 290 from source to X1 with the sense path's gain of about 2.4 back to CMFB1 gave the second loop a gain of about 1.8. With the rails apart, the same command on the layout of commit 4bcef14, which still held the sense capacitors, gave 55.7 dB and a phase margin of 71.1 degrees at 0 C, against 56.8 dB and 73.0 degrees on the schematic at 0 C (`signoff sim signoff/opamp.toml cmloop --schematic --corner tt`).

The supply is split the same way: the tail mirror and M11, M12 hang on a rail of their own over the tail, and the output branches' 1.2 mA on a rail under the bias mirror, joined only at the VDD pin.

## Area

The op-amp's bounding box, the outer ring included, is 171.27 by 446.69 um, 76,505 um2 (`signoff run signoff/opamp.toml` on the tree of commit 3f6b4bc, figure opamp.area_um2). The stretch row layout_area asks at most 40,000 um2 and is missed by a factor of 1.91. The sense capacitors, which commit 3f6b4bc removed, took 441 um2 of the box, 76,946 um2 before. It is not a binding row and stands in no pending row; it is printed here and by every sign-off run.

The 14 primitives, each in its own guard ring, cover 30,965 um2 of the box, read from build/gds/opamp.gds as the bounding box of each instance of the top cell with KLayout's Python module. The rest is the channels between the rows, the outer ring and the empty sides of the rows that are narrower than the tail mirror.

| Primitive | Cell | Width x height, um | Area, um2 |
|---|---|---|---|
| XTAIL | vt_mirror_p_w12_l8_u2x16x14_r4 | 158.46 x 79.07 | 12,529 |
| XCC | vt_caparray_s8_u12x12 | 77.65 x 88.83 | 6,898 |
| XM5M6 | vt_pair_n_w3p5_l1_f64_r2 | 98.94 x 21.03 | 2,081 |
| XM7M8 | vt_mirror_p_w10_l1_u2x16x16_r1 | 100.97 x 18.57 | 1,875 |
| XM1M2 | vt_pair_p_w12p5_l1p5_f16_r2 | 41.45 x 41.07 | 1,703 |
| XM3M4 | vt_pair_n_w3_l5_f8_r2 | 61.11 x 20.03 | 1,224 |
| XRZ | vt_resarray_w5p73_l12_u2x2 | 41.88 x 22.21 | 930 |
| XBIAS | vt_mirror_n_w1_l2_u8x10x1_r1 | 99.05 x 9.34 | 925 |
| XM9M10 | vt_pair_n_w3_l5_f4_r1 | 57.34 x 11.34 | 650 |
| XM17M18 | vt_mirror_p_w4_l1_u9x8_r1 | 53.71 x 11.87 | 638 |
| XRS | vt_resarray_w0p35_l46_u2x2 | 9.85 x 56.21 | 554 |
| XM11M12 | vt_pair_p_w10_l1_f8_r1 | 28.7 x 18.57 | 533 |
| XM13 | vt_mirror_n_w2_l1_u2x4_r1 | 22.9 x 9.64 | 221 |
| XM15M16 | vt_pair_n_w3p5_l1_f4_r1 | 17.34 x 11.84 | 205 |

The tail mirror sets the width: its 2 x 16 x 14 fingers of 12 um by 8 um are one row about 557 um long, folded into four rows 158 um wide. The Miller capacitors set much of the height. Even packed with no channel, the primitives alone would cover 30,965 um2, 77 % of the stretch row's bound, so the row is out of reach in this floorplan of stacked rows; only a floorplan that sets the narrow primitives side by side beside the tail and the capacitors, or a tail mirror of shorter fingers, comes near it. Neither was tried, because every binding row is met and the tail's length buys its matching and output resistance.

## LEF view

lef/opamp.lef is the op-amp's abstract for a block that places it. tools/lef.tcl writes it with Magic's `lef write -hide -pinonly` from the layout in build/opamp/mag, `make` writes build/lef/opamp.lef, and `make lef` copies it into lef/. signoff's rebuilt check holds the committed view equal to the one just built, and its lef check compares it with the layout.

- MACRO opamp, CLASS BLOCK, SIZE 170.930 BY 446.260 um, the box that Magic gives the cell. It is 0.34 um narrower and 0.43 um lower than the GDS bounding box above: the LEF box ends with the outer ring's diffusion, local interconnect and metal, at x = -85.465 to 85.465 um and y = -443.85 to 2.41 um, and the GDS box with the 5 V implant (layer 75/20, hvi) that reaches 0.17 um past the ring at the sides and 0.215 um at the top and bottom (layers read from build/gds/opamp.gds with KLayout's Python module).
- Eight pins on metal4 at the ring's outer edge, the areas of the port labels, in the schematic's port order. INP, INN, VOCM and IREF are DIRECTION INPUT and OUTP, OUTN OUTPUT, all USE ANALOG; VDD is INOUT and USE POWER, VSS INOUT and USE GROUND. layout.tcl sets each port's direction and use, and refuses a port that has none.
- Every other shape is an obstruction on its layer (-hide), from nwell and li1 to metal4, so that a router reaches the op-amp only at its edge pins. Metal5 is free over the block.

OpenROAD's `read_lef`, after the kit's sky130_fd_sc_hd technology LEF, read the view and gave each pin the direction and use above (one run outside CI, on the view of commit 64b6b57, whose pins the later views keep; it is not a CI check). It warned only that NOWIREEXTENSIONATPIN, which Magic writes, is obsolete in LEF 5.6 and later.

## Behavioural model

blocks/opamp/opamp.va models the two stages of the schematic at tt, 3.3 V and 27 C. Each side of the input pair drives its first-stage output with islew·tanh(gm1·vid/(2·islew)) into g1 and c1, and a common-mode conductance gcm1 stands for the first-stage common-mode feedback. Each first-stage output reaches its output through cc in series with rz, as in the schematic, and the gate-drain overlaps and drain-gate transcapacitances of M1 and M5 are included. Each output is driven by a source current from VDD, set by the output common-mode loop, against the driver current idrive + gm2·Vx to VSS. The sense resistors form SENSE, and the loop draws gcm times the difference between VOCM + vcmerr and SENSE, after one pole at fcm. The driver and the source current fade out within vknee of VSS + vlow and VDD - vhigh, which limits the swing. The rest of the supply current, irest, flows from VDD to VSS, and IREF is a square-law diode that takes 8 uA at 0.9232 V.

The values come from the operating point of the ac bench's circuit on the schematic, from the kit's models of the capacitor and resistor units, and from fits of the model's runs to the schematic's.

| Parameter | Value | Source |
|---|---|---|
| gm1, g1 | 543.9 uS, 3.627 uS | M1 and M3 fingers at the operating point |
| islew | 34.0 uA | fitted to the slew bench |
| c1, co | 0.587 pF, 0.109 pF | fitted to the open-loop gain and phase up to 500 MHz |
| cc, rz | 1.594 pF, 1505 Ohm | 12 capacitor units, 2 resistor units |
| gm2, go | 3.714 mS, 44.67 uS | M5 and M7 fingers at the operating point |
| idrive, isource, irest | 336.3 uA, 578.6 uA, 0.3178 mA | drain currents of M5 and M7, and idd_ma less the M7 and M8 currents |
| vcmerr, gcm, fcm | 9.94 mV, 3.9 mS, 60 MHz | vocm_err_mv, and the common-mode output impedance of 238 Ohm |
| vlow, vhigh | 0.2 V, 0.3 V | a DC sweep of the gain-of-2 circuit |
| cin | 0.48 pF | fitted to the pin admittance from 1 to 10 MHz |

A fit of A0(1 - s/z)/((1 + s/p1)(1 + s/p2)) to the open-loop response from 10 Hz to 200 MHz gives 65.69 dB, 24.25 kHz, 141.3 MHz and a right-half-plane zero at 481 MHz on the schematic, and 65.71 dB, 24.22 kHz, 140.6 MHz and 479 MHz on the model. `tclsh tests/all.tcl -file opamp_va.test` on commit e08fdd9 gave these figures.

| Figure | Model | Schematic | Limit |
|---|---|---|---|
| ol_gain_db | 65.707 dB | 65.685 dB | 1 dB |
| ugf_mhz | 44.39 MHz | 44.33 MHz | 10 % |
| out_cm_mv | 1209.83 mV | 1209.94 mV | 10 mV |
| idd_ma | 1.4759 mA | 1.4750 mA | 5 % |
| slew_v_us | 36.54 V/us | 36.58 V/us | 20 % |

gcm and fcm were fitted while the schematic still held sense capacitors Cs across Rs, and were not fitted again after Cs was removed, and no test compares the model's common-mode dynamics with the op-amp's. The model does not follow temperature, supply, corner or the current into IREF, and it holds no noise and no mismatch beyond the offset vos, a source in series with INP. Its first-stage outputs are internal nodes, so the start-up bench, which reads X1 and X2, refuses it. It holds the output common mode at VOCM for every VOCM, where the schematic's common-mode loop leaves its range, for example at 2.08 V for a VOCM of 2.2 V in a DC sweep run outside the tests.

## Building and checking

`make` draws the op-amp with `magic ... blocks/opamp/layout.tcl` into build/gds/opamp.gds and build/opamp/mag, every primitive included, and draws the floorplan picture. The primitives are drawn in the same Magic session as the op-amp, because the wiring reads the connection shapes (buses, straps, pads and ring sides) that each generator records as it draws. layout.tcl refuses to write a layout in which two of its own wires of different nets come closer than the metal spacing.

`make layout-check` then checks the op-amp after the catalogue cells. It compares the primitives of the layout with the schematic and with blocks/opamp/sizes.tcl, runs the tile layout check on every primitive as the op-amp places it, and checks that the axis instances are on the axis. The README describes its errors. signoff/opamp.toml names build/gds/opamp.gds as the layout, so `signoff run signoff/opamp.toml` runs the kit's DRC, LVS against the schematic of record and RC extraction, and every bench row on the extracted netlist.

A change of size in blocks/opamp/sizes.tcl redraws both views: `make schematic` writes the schematic, and `make` draws the layout again.

The op-amp's xschem schematic, blocks/opamp/opamp.sch, and its symbol, blocks/opamp/opamp.sym, draw the schematic of record for use in xschem, and `make xschem-netlist` holds their netlist to blocks/opamp/opamp.spice instance by instance and port by port. A testbench that places opamp.sym must include blocks/opamp/opamp.spice, as benches/opamp/ac_tb.sch does.
