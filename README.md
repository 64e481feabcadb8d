# vinca-tiles

vinca-tiles is a library of matched analog tiles on the sky130A PDK, together with the blocks built from it. Magic Tcl procedures draw the project's own leaf cells and tile them into matched primitives: common-centroid pairs, mirrors with dummies, MIM capacitor arrays, res_high_po resistor arrays and guard rings. Every device is a sky130A 5 V device (nfet_g5v0d10v5, pfet_g5v0d10v5) run from 3.0 to 3.6 V. Each generator writes a layout and a SPICE netlist from one placement description.

The first block is a fully differential two-stage Miller op-amp, and a 4:1 differential input multiplexer follows it. An analog pad with ESD clamps, a bandgap reference and an LDO come later.

The tile library now holds every leaf cell and every primitive: the common-centroid pair, the mirror with dummies, the MIM capacitor array, the res_high_po resistor array and the guard ring. doc/tiles.md, the datasheet, gives their specs, ports, legal sizes, matching figures and the catalogue. The op-amp is sized, and its schematic meets every row of the specification at every corner that the row names, with the two planted faults of its sizes caught. Its layout places the 14 primitives of the schematic about one vertical axis, it is clean in the kit's DRC and in LVS, and its RC-extracted netlist meets every binding row at every corner that the row names, with the five planted faults caught, two of them faults of the layout alone (an open zero resistor and a cut input device). Its LEF is committed in lef/. Its xschem schematic and symbol are drawn and held equal to the schematic of record. Its Verilog-A model matches the schematic at tt within the limits of its comparison test. It meets every binding row at every crossing of the specification's ranges that was run outside CI (runs/crossings.md). doc/opamp.md, its datasheet, gives the design, the operating conditions, every row on the schematic and after extraction, the plots, the devices' operating points, the noise, the floorplan, the area and the LEF view. The multiplexer's T-switch is sized, and `signoff run signoff/mux.toml` holds its on-resistance on the schematic, ending in SIGNOFF OPEN while the rest of the multiplexer is open. Everything not built yet is listed in signoff/pending.

## Set-up

With the tools below installed, two commands build and check the project:

```sh
make
make test
```

`make` builds every leaf cell, catalogue cell, layout and netlist under build/. `make test` runs the Tcl tests, the layout check of every catalogue cell and of the op-amp (`make layout-check`), the net check of the bare guard rings (`make ring-check`) and then `signoff run` on every configuration (signoff/tiles.toml and signoff/opamp.toml), and it fails when any of them fails. Use `make -j$(nproc)` to draw the cells in parallel.

To draw, check and sign off a size that is not in the catalogue, give its spec to `make cell`, for example `make cell SPEC="pair p 3 1 8 2"`. doc/tiles.md describes the specs, their bounds and the cell names.

| Tool | Use |
|---|---|
| Magic 8.3 | draws the leaf cells and primitives, writes GDS and extracts |
| netgen | LVS, run by signoff |
| ngspice 45 | testbenches |
| tclsh 8.6 | the Tcl tests (tcltest) and the scripts that run outside Magic |
| KLayout | the kit's DRC deck, run by signoff, and the floorplan pictures |
| gnuplot | the datasheet's plots, drawn by `make datasheet` outside CI |
| xschem | the op-amp's drawn schematic and symbol, netlisted in batch mode by the tests |
| OpenVAF | compiles the op-amp's Verilog-A model for ngspice |
| sky130A PDK | device models and rules, under $PDK_ROOT |
| `signoff` | the project's sign-off command |

Only a signoff run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on the open-items list.

## Op-amp

The op-amp is sized by hand analysis, in three steps that each have a committed script and a committed output.

| Command | Script | Writes |
|---|---|---|
| `make devices` | blocks/opamp/characterise.tcl | blocks/opamp/devices.tcl: Vth, ID/W, gm/ID, gds and Cgg of both 5 V devices over overdrive, VDS and length at tt, ss and ff, their flicker noise, and the Monte Carlo mismatch of the input pair, loads and drivers at their own bias |
| `make sizes` | blocks/opamp/sizing.tcl | blocks/opamp/sizes.tcl, after printing the budget table of every corner |
| `make schematic` | blocks/opamp/schematic.tcl | blocks/opamp/opamp.spice, the schematic of record, built from instances of the tile primitives |

`make devices` runs ngspice for about four minutes, so `make test` leaves it out. Run the three in order whenever a size or the characterisation changes. The tests fail when sizes.tcl or opamp.spice differs from what its script writes, and when the R1, R2 and IREF of the loop, step and start-up benches differ from sizes.tcl.

`make test` signs off the op-amp with `signoff run signoff/opamp.toml`, which runs DRC and LVS on build/gds/opamp.gds, extracts it with RC parasitics, and holds the extracted netlist to the rows of its benches. Every op-amp bench selects ngspice's KLU solver (`.option klu`), which gives the same figures on the schematic and runs an operating point of the extracted op-amp several times faster than the default solver. ngspice 45 refuses a noise analysis under KLU, so the noise bench switches to the sparse solver (`option sparse`) just before each noise analysis. On the extracted op-amp at tt this cut the noise bench's CPU time from 246 s to 178 s for its four runs, with vn_nv, corner_khz, the floor and every printed share above 0.01 nV/rtHz equal to the last digit, the smaller shares within 0.05 % and the spectra within 1.4e-6 of those of the default solver (`signoff sim signoff/opamp.toml noise --corner tt -j 2` on the tree of commit 6958202, before and after). The differential and common-mode step benches (benches/opamp/step.sp and cmstep.sp) serve the stretch settling rows at 27 C, and the start-up bench (benches/opamp/startup.sp) the binding start-up row at 0 and 100 C. While you size, `signoff sim signoff/opamp.toml ac --schematic --corner ss` prints the bench's figures at one corner. `make loop-compare` runs the ac bench, with its Tian probe, and the inductor-capacitor loop bench (benches/opamp/loop_lc.sp) at tt.

Every op-amp bench runs the gain-of-2 inverting amplifier of the specification, except the two step benches, which run the unity-gain inverting amplifier (R2 = R1 = 10 kOhm). The ac, offset and noise benches add a 0 V source in series with each op-amp pin.

| Bench | Deck | Figures |
|---|---|---|
| ac | benches/opamp/ac.sp | gain_db, bw_mhz, pm_deg, vocm_err_mv and idd_ma, with the loop measured by a Tian probe at the pins |
| offset | benches/opamp/offset.sp | vos_mv, within_6mv and loop_dc |
| noise | benches/opamp/noise.sp, then benches/opamp/noise.tcl | vn_nv, corner_khz, floor_nv, floor_khz, r_share_nv, rl_share_nv, a share_INSTANCE_nv for each op-amp instance, and shares_ratio |
| cmloop | benches/opamp/cmloop.tcl, with benches/opamp/cmloop.sp | pm1_deg, gain1_db, pm2_deg and gain2_db of the first- and second-stage common-mode loops |
| step, cmstep | benches/opamp/step.sp, cmstep.sp | settle_ns of a 0.2 V differential and a 0.1 V common-mode input step, and cm_peak_mv |
| startup | benches/opamp/startup.sp | settle_us from the start of a 1 us VDD ramp |

The offset bench solves the operating point at zero input and again with a 1 mV differential step in the pin sources. vos_mv is the source at INP that gives the measured differential output, which is Vod / (1 + R2/R1) × (1 + 1/T), and loop_dc is the DC loop gain T. The bench refuses a loop gain under 10. signoff runs it on 40 mismatch samples at tt and 3.0 V, for example with `signoff sim signoff/opamp.toml offset --schematic --corner tt`.

The noise bench refers the noise of v(outp,outn) to the pins by the transfer from a differential test voltage in the pin sources. Its deck writes spectrum.txt, a sweep from 10 Hz to 100 MHz at 20 points a decade with every testbench resistor noiseless, and details.txt, the noise of each device at 10 MHz with every resistor noisy. benches/opamp/noise.tcl then prints the figures. vn_nv is the op-amp's own noise at 10 MHz. The floor is the least density from 100 kHz to 10 MHz, and corner_khz is the highest frequency below the floor's where the density falls through sqrt(2) times the floor. Each share adds the noise power of every device under one instance of the op-amp (share_m1m2_nv for XM1M2), or of R1 and R2 (r_share_nv) or RL (rl_share_nv). shares_ratio is the root-sum-square of the op-amp's shares over vn_nv, and it must lie from 0.8 to 1.2. The script refuses a negative or nan entry, which is how the kit's negative thermal noise of a fully-on nfet_g5v0d10v5 shows. signoff renumbers the devices of an extracted netlist, so the shares carry the instance names of the schematic only with `--schematic`. You can run the script again on a kept run folder with `tclsh benches/opamp/noise.tcl FOLDER`.

The cmloop bench (benches/opamp/cmloop.tcl) measures the two common-mode loops. For each loop it breaks a copy of the op-amp netlist with tools/loopbreak.tcl, which moves the gates on the control net (CMFB1 for the first stage, SENSE for the second) to a node of their own, and places a Tian probe between the two in the deck benches/opamp/cmloop.sp. Run `signoff sim signoff/opamp.toml cmloop --schematic --corner tt` to print its figures at one corner. `make cmloop-compare` runs the bench and probes written directly into a copy of the schematic at tt, and fails when they differ by more than 3 degrees or 1 dB.

signoff/opamp.toml also plants two faults in copies of the project, each a patch of sizes.tcl that says in its first lines that it is a deliberate test bug. tests/faults/halved_miller_cap.patch halves Cc1 and Cc2 and must fail the phase_margin row, and tests/faults/shrunk_tail_mirror.patch cuts M0 to the units that the sizing script sets and must fail the bandwidth row. signoff rebuilds the schematic and the layout of each copy with `make schematic opamp-layout`. A third fault, tests/cases/opamp/off_centre_input_pair.patch, draws the input pair one grid step right of the axis, and `make layout-check` must fail on it with "off-centre". Two faults change the layout alone and leave the schematic as it is, so signoff extracts them and holds the faulted netlist to the row: tests/faults/open_zero_resistor.patch leaves out the wire from Rz1 to Cc1 and must fail the phase_margin row, and tests/faults/cut_input_device.patch deletes four of M1's 16 fingers from the drawn input pair and must fail the offset_yield row. signoff draws the layout of each copy again with `make opamp-layout`.

## Op-amp layout

`make` draws the op-amp with blocks/opamp/layout.tcl, which reads blocks/opamp/sizes.tcl, into build/gds/opamp.gds and build/opamp/mag (`make opamp-layout` draws it alone), and draws build/png/opamp.png. doc/opamp.md describes the floorplan, the wiring and the ports. `make` also writes the op-amp's LEF with Magic (tools/lef.tcl) into build/lef/opamp.lef: its pins are the port labels at the ring's outer edge, with the direction and use that layout.tcl gives each port, and every other shape is an obstruction. After a change of the layout, run `make floorplan` to copy the new picture into doc/opamp_floorplan.png and `make lef` to copy the new LEF into lef/opamp.lef; signoff's rebuilt check fails while a committed view differs from the one just made, and its lef check reads lef/opamp.lef.

layout.tcl stops with an error, and writes no layout, where two of its own wires of different nets come closer than the metal spacing, and where a via that it drops onto a primitive's bus or ring would stand past the end of that bus or ring. A size other than the one of record can shorten the tail's buses, as the shrunk_tail_mirror fault does, so the tail's supply stubs go only where its source buses reach (at least two, and the layout log names each one left out), and the wires of TAIL2 and VBP move to the nearest x that every bus of their port reaches (the log names the move).

## Floorplan pictures

`make build/png/CELL.png` draws the layout in build/gds/CELL.gds as a PNG 1000 pixels on its long side, on white, in the kit's own KLayout colours. It shows the wells, diffusion, poly, high-resistance poly, metal1 to metal4 and the MIM capacitor. Every top-level instance of a primitive (a cell whose name begins with vt_pair_, vt_mirror_, vt_caparray_, vt_resarray_ or vt_ring_) is outlined in black with its instance name, such as XM1M2 or XCC, written over its middle. The names are read from the GDS, in which Magic stores each instance name as property 61, so no .mag file is needed. Drawing the same GDS twice with the same KLayout gives the same bytes, so a committed picture does not churn between builds.

`make floorplan` draws build/png/opamp.png from build/gds/opamp.gds and copies it to doc/opamp_floorplan.png. It refuses a picture over 150 KiB (153,600 bytes). To draw another long side, from 800 to 1200 pixels, run `tclsh tools/floorplan.tcl render CELL.gds CELL.png 1200`.

tests/cases/floorplan/standin.tcl is a Magic script that places three catalogue primitives as XCC, XM1M2 and XRZ. tests/floorplan.test builds it and draws its picture.

## Op-amp layout check

`make layout-check` checks the op-amp layout after the catalogue cells. The layout's top cell, build/opamp/mag/opamp.mag, must place each of the 14 primitives once, as a use named by its schematic instance (XM1M2, XCC, ...). A use of a cell whose name begins with vt_pair_, vt_mirror_, vt_caparray_ or vt_resarray_ is a primitive, and every other use (ring pieces, via arrays) is left out of the comparison. `make opamp-flat` flattens and extracts each primitive cell with Magic into build/opamp/flat, and then the Makefile runs:

```sh
tclsh tools/blockcheck.tcl check build/opamp/mag/opamp.mag blocks/opamp/opamp.spice \
    blocks/opamp/sizes.tcl build/opamp/flat build/opamp/spice \
    XM1M2 XM3M4 XM5M6 XM7M8 XCC XRZ XM9M10 XM15M16
```

The layout's primitives must be exactly the X instances of `.subckt opamp` in the schematic, with the same cells, and each cell must be the one that sizes.tcl gives the instance through the instance table of blocks/opamp/schematic.tcl. A size changed in one view and not in the other therefore fails before signoff runs. Each primitive's flat cell then goes through the tile layout check (tools/layoutcheck.tcl), against a netlist written from its sizes entry into build/opamp/spice.

The instances named on the command line must sit on the op-amp's axis, the vertical line through the centre of the top cell's bounding box. The box takes in the top cell's paint and the box of every use, arrays included, in 5 nm units whatever the file's magscale. Each device centroid of such an instance is transformed into the op-amp by its use's transform, mirrors and rotations included, and it must lie less than one grid step (5 nm) from the axis.

Every error is one line on standard error that begins with `error:` and names the instance or the input, for example:

```
error: XM1M2: off-centre: device A (DA GA S) has its centroid at x = 0.0050 um in the op-amp, 0.0050 um right of the axis at x = 0.0000 um
```

| Error | Meaning |
|---|---|
| missing, extra | The schematic places the instance and the layout does not, or the reverse. |
| used twice | The layout places the instance more than once, or as an array. |
| size | The layout or the schematic places another cell than sizes.tcl gives the instance. |
| sizes, no size | sizes.tcl has no legal entry of the right primitive for the instance, or the schematic holds an instance that the instance table does not. |
| off-centre | A device centroid of an axis instance lies one grid step or more from the axis. The layout check's own off-centre error, within a primitive, also names the instance. |
| axis | An axis instance cannot be measured, because it is not placed, is placed as an array, or its layout check did not run. |
| layout, schematic, sizes, usage | An input is missing, empty, garbled or cut short, or the command line is wrong, and the check stops. |
| flatten | Magic crashed, exited with an error or wrote no flat cell for a primitive. |

Every error of the layout check appears with the instance name in front, such as `error: XM13: missing dummy: ...`.

tests/blockcheck.test draws a stand-in top cell from catalogue cells (tests/cases/opampcheck/standin.tcl), so run `make` before the tests. It also applies tests/cases/opampcheck/displaced_pair.patch, which moves the input pair one grid step off the axis, and checks that the check fails with "off-centre".

## Datasheet plots

`make datasheet` runs the op-amp's benches on its RC-extracted netlist and draws the plots of doc/opamp.md into doc/. It reads build/signoff/opamp/netlists/opamp.spice, so run `make` and then `signoff run signoff/opamp.toml --only pex` first, and it refuses a netlist older than build/gds/opamp.gds. It needs gnuplot (Debian's gnuplot-nox) and runs ngspice for about 10 minutes on two cores, so neither `make test` nor CI runs it.

blocks/opamp/datasheet.tcl runs `signoff sim signoff/opamp.toml` once for each corner, at the corner's own supply and temperature, into build/datasheet/runs/: tt at 3.3 V and 27 C, ss at 3.0 V and 100 C, and ff at 3.6 V and 0 C. It then runs the offset bench once on its 40 mismatch samples. It reduces the runs to data files in build/datasheet/, draws each picture with its gnuplot script in doc/plots/, and copies the pictures into doc/. `make datasheet-draw` draws and copies them again from the kept runs, without simulating. Every picture is 800 by 500 pixels and at most 81,920 bytes, and its footer names the command and the commit that drew it, with "with uncommitted changes" where the work tree differed from that commit.

| Picture | Bench | Runs | Shows |
|---|---|---|---|
| doc/opamp_loop.png | ac | tt, ss, ff | differential loop gain and phase of the Tian probe, with each corner's crossover and phase margin marked |
| doc/opamp_closed.png | ac | tt, ss, ff | closed-loop differential gain and phase of the gain-of-2 circuit, with each corner's -3 dB bandwidth marked |
| doc/opamp_cmloop.png | cmloop | tt | gain and phase of the first- and second-stage common-mode loops |
| doc/opamp_step.png | step | tt, ss, ff | differential output after the 0.2 V input step |
| doc/opamp_cmstep.png | cmstep | tt, ss, ff | output common mode after the 0.1 V common-mode input step, from its value at the step |
| doc/opamp_offset.png | offset | 40 samples at tt, 3.0 V, 27 C | histogram of vos_mv in bins of 0.5 mV |
| doc/opamp_noise.png | noise | tt | input-referred noise density of spectrum.txt |

The ac, cmloop, step and cmstep benches write the vector that their picture needs into their run folder with wrdata: loop.txt, loop1.txt and loop2.txt (the complex loop gain), closed.txt (the complex closed-loop gain), step.txt (out_diff) and cmstep.txt (out_cm). No printed figure depends on these files: each deck run again with ngspice on the same netlist without its wrdata lines printed the same 63 figure lines at tt, ss and ff. The script refuses a loop whose plotted gain at the bench's crossover is more than 0.1 dB from 0 dB, or whose plotted phase there is more than 1 degree from pm_deg less 180 degrees, and a closed-loop gain that is not 3 dB under its value at 10 Hz, within 0.1 dB, at the bench's bw_mhz. The offset picture shows the samples that `signoff run` judges, because signoff sim draws the same seeds (1 to 40) when no --seed is given, and the script refuses samples that do not have 40 seeds of their own. Bin k holds the offsets from k x 0.5 mV up to (k + 1) x 0.5 mV.

signoff sim judges each row at the corners that it is given, so the ff run judges phase_margin_tt, a tt row, and exits with 1. The script accepts that exit where every run printed its figures, prints the missed rows as notes, and stops on a run that failed. tests/datasheet.test checks the histogram and the script's readers on the small inputs of tests/cases/datasheet/, without simulating.

## Crossings

The binding rows hold at the three corners of signoff/opamp.limits.toml. The other crossings of the specification's ranges are run once outside CI with `make crossings`, which runs tools/crossings.tcl (about 45 minutes on 4 cores with two jobs; set VT_JOBS to change the job count). It runs `signoff sim` on signoff/crossings.toml, a configuration that includes signoff/opamp.toml and adds the corners sf and fs (typical R and C), ss_low (ss with low R and C) and ff_high (ff with high R and C), with the supply set by `--at vdd`. signoff/opamp.toml does not include that file, so `make test` never runs it. The R and C corner moves the kit's res_high_po and MIM models (Rz, Rs and Cc), and the extracted wiring stays as extracted.

| Bench | Crossings |
|---|---|
| ac, cmloop | tt at 3.0 and 3.6 V, ss at 3.6 V, ff at 3.0 V, and sf, fs, ss_low and ff_high at 3.0 and 3.6 V, each at 0, 27 and 100 C |
| offset, 40 samples | tt at 3.6 V and 27 C, ss and ss_low at 3.0 V and 100 C, ff and ff_high at 3.6 V and 0 C, sf and fs at 3.0 V and 27 C |

The script writes runs/crossings.md, with one table per bench that judges every figure against its row and marks each miss. Every row is judged at every crossing, except phase_margin_tt, which is judged at tt only. The script exits with status 1 on a miss and 2 on a missing figure. `make crossings-report` writes the file again from the figures of the last run in build/crossings.

## Op-amp model

blocks/opamp/opamp.va is a behavioural model of the op-amp in Verilog-A, with the ports of the schematic. `make` compiles it with OpenVAF into build/va/opamp.osdi (`make va` compiles it alone), and blocks/opamp/opamp_va.spice defines the subcircuit `opamp` on the model, so every op-amp bench runs on it unchanged. ngspice must load the library before it reads the netlist: put `osdi` with the full path of build/va/opamp.osdi in the run folder's .spiceinit, or `pre_osdi` with the path in the deck's .control block, where a relative path is taken from the folder of the deck that ngspice was given. ngspice 45 does not accept `pre_osdi` in .spiceinit.

Two benches serve the comparison of the model with the schematic. They are not rows of the specification, so signoff/opamp.toml does not run them.

| Bench | Deck | Figures |
|---|---|---|
| openloop | benches/opamp/openloop.sp | ol_gain_db and ugf_mhz of the differential gain with the loop broken at the pins as in the inductor-capacitor loop bench, out_cm_mv and idd_ma |
| slew | benches/opamp/slew.sp | slew_v_us, the mean rate of the differential output from 20 % to 80 % of its move after a 1 V differential step into the unity-gain inverting amplifier |

`make va-compare` runs tests/opamp_va.test, which simulates both views at tt, 3.3 V and 27 C, the schematic with the kit's tt models, and fails when a figure differs by more than its limit: 1 dB on ol_gain_db, 10 mV on out_cm_mv, and 10 %, 5 % and 20 % of the schematic's ugf_mhz, idd_ma and slew_v_us. The check is tools/vacompare.tcl, and `tclsh tools/vacompare.tcl MODEL_OUTPUT TRANSISTOR_OUTPUT` compares two saved ngspice outputs. doc/opamp.md gives the model's parameters and its figures beside the schematic's.

## Op-amp in xschem

blocks/opamp/opamp.sch draws the op-amp in xschem from the 14 primitive instances of the schematic of record, with the signal flowing from left to right through the bias, the input stage, the first-stage CMFB, the Miller compensation, the output stage and the second-stage CMFB, VDD at the top and VSS at the bottom. Each primitive is drawn with a symbol of its kind and polarity from tile/xschem (vt_pair_n, vt_pair_p, vt_mirror_n2, vt_mirror_n3, vt_mirror_p2, vt_mirror_p3, vt_caparray and vt_resarray), whose cell attribute names its subcircuit, for example vt_pair_p_w12p5_l1p5_f16_r2 for XM1M2. A primitive symbol writes an instance line only, because the subcircuits come from blocks/opamp/opamp.spice. `make xschem-symbols` writes the symbols with tile/xschem/symbols.tcl, their pins in the port order of each primitive's subcircuit.

blocks/opamp/opamp.sym is the op-amp's symbol, with its pins in the port order of `.subckt opamp`. It netlists as `XNAME INP INN OUTP OUTN VOCM IREF VDD VSS opamp` and carries no definition, so a testbench that places it must include blocks/opamp/opamp.spice. The xschemrc at the project root sources the kit's xschemrc and adds the project root to the symbol path: start xschem from the project root, or give the file with `--rcfile`.

opamp.spice stays the schematic of record. `make xschem-netlist` netlists opamp.sch with xschem in batch mode and compares it with opamp.spice (tools/xschemnet.tcl and tools/netcompare.tcl): the ports of `.subckt opamp` must be in the same order, every instance must have the same cell and the same net on each port, and the xschem netlist must define no subcircuit of its own. Each difference is one line that names the instance and the port:

```
error: XM5M6: port GA is on X1 in blocks/opamp/opamp.spice, on X2 in build/xschem/opamp.spice
```

After `make schematic` writes a new opamp.spice, change the cell attributes in opamp.sch to match, or tests/opamp_xschem.test fails. That test must also fail on the planted cases in tests/cases/xschem (two swapped nets of XM5M6, a missing XM13, INP and INN swapped in the symbol, two labels on one wire), without xschem on PATH, and on an xschem run that writes no netlist.

`make xschem-netlist` also netlists the testbench benches/opamp/ac_tb.sch, the gain-of-2 inverting amplifier at tt, 27 C and 3.3 V, into build/xschem/ac_tb.spice, which you run with `cd build/xschem && ngspice -b ac_tb.spice`. It prints the output common mode at the operating point, and the closed-loop gain and -3 dB bandwidth. At commit 98f8429 it gave an output common-mode error of 9.939 mV and a bandwidth of 24.69 MHz, where `signoff sim signoff/opamp.toml ac --schematic --corner tt` at 27 C gave 9.9395 mV and 24.703 MHz at commit 0549bf2. tests/opamp_xschem.test runs it and holds the output common-mode error within the 50 mV of the output_cm_error row.

## Input multiplexer

The multiplexer's T-switch is sized, and its schematic of record is written. The decoder, the level shifters, the break-before-make gating, the hold-off and the layout are not built yet and stand in signoff/pending. doc/mux.md, the multiplexer's datasheet, gives the T-switch's ports, sizes and on-resistance.

| Command | Script | Writes |
|---|---|---|
| `make mux-sizes` | blocks/mux/sizing.tcl | blocks/mux/sizes.tcl, after printing the worst on-resistance of every candidate and the table of the chosen one at tt, ss and ff, 0, 27 and 100 C |
| `make mux-schematic` | blocks/mux/tswitch.tcl | blocks/mux/tswitch.spice, the T-switch of record |

The sizing script runs ngspice for about 10 s at 3.0 V in the combined model library, with the include lines of a signoff run, and chooses the smallest candidate whose worst on-resistance is at most 400 Ohm. Run the two commands in order whenever a size changes. tests/mux_sizing.test runs the script again and fails when sizes.tcl or tswitch.spice differs from what the scripts write.

`make test` signs the multiplexer off with `signoff run signoff/mux.toml`, whose one cell is the T-switch's schematic with `layout = ""`. Its ron bench (benches/mux/ron.sp) holds one T-switch on, sweeps its line from 0.7 to 1.7 V and prints ron_ohm, the largest on-resistance, for the on_resistance stretch row. The run ends in SIGNOFF OPEN while the rows that need the whole multiplexer (select_sweep, break_before_make, power_sequence) stand in signoff/pending. As for the op-amp before its layout, the locked rows mux:drc, mux:lvs and mux:pex are left out of the project's pending list while no layout exists, because signoff fails a pending row under which nothing fails. mux/layout stays listed, and the three rows return from the locked list with the layout.

## Open items

signoff/pending is the one list of what is not met or not built. .ci/run prints it on every run, and no release is cut while it holds a row. The findings raised on the plan, with the test or run that covers each, are in doc/design_review.rst.

## Repository

| Folder | Contents |
|---|---|
| tile/ | leaf cells, primitives, placement descriptions, the netlist writer, the catalogue (tile/catalogue.tcl) and the xschem symbols of the primitives with their generator (tile/xschem) |
| blocks/ | the blocks built from the tiles; blocks/opamp holds the op-amp's characterisation, sizing, schematic and layout |
| benches/ | ngspice testbenches of the tiles and the op-amp, the phase-margin script that every loop bench includes (benches/lib/margin.spice) and the settling script of the transient benches (benches/lib/settle.spice) |
| tools/ | the project's own checks beside signoff: the layout check (tools/layoutcheck.tcl), the bare-ring net check (tools/ringnet.tcl), the readers of flat .mag, .ext and netlist files that both use (tools/readers.tcl), the Magic script that flattens and extracts a cell for them (tools/flatten.tcl), the op-amp's block check (tools/blockcheck.tcl), the loop breaker of the common-mode loop bench (tools/loopbreak.tcl), the floorplan picture writer (tools/floorplan.tcl and its KLayout macro tools/floorplan.py) and the Magic script that writes a block's LEF (tools/lef.tcl), the xschem netlister and netlist comparison (tools/xschemnet.tcl, tools/netcompare.tcl), the runner of the crossings (tools/crossings.tcl), and the ngspice runner that the characterisation and the multiplexer's sizing share (tools/ngspice.tcl) |
| tests/ | tcltest suites, with test inputs that the project writes in cases/, files from elsewhere in fixtures/ and planted faults in faults/ |
| signoff/ | signoff configurations, limits and the open-items list; signoff/cell/tiles.toml signs off the one cell that `make cell` draws |
| lef/ | the LEF views that make writes and signoff checks, committed |
| runs/ | generated records of runs made outside CI (runs/crossings.md) |
| doc/ | datasheets (doc/tiles.md, doc/opamp.md with its floorplan picture and plots, doc/mux.md) and the design review (doc/design_review.rst) |
| xschemrc | the project's xschem settings, which source the kit's |
| .ci/run | the CI script |
| build/ | build output, not committed |

GDS, waveforms and extraction output are never committed.
