# Tile library datasheet

Every primitive is drawn from the project's own leaf cells on the 5 nm grid, inside its own guard ring, and every generator writes a layout and a SPICE netlist from one placement description. A size is given as a spec, the list of words that follows the primitive's name.

## Drawing a cell

You can draw, check and sign off a cell of any legal size with one command:

```sh
make cell SPEC="pair p 3 1 8 2"
```

It draws the cell in Magic (build/gds, build/mag), writes its netlist (build/spice), and flattens and extracts it (build/flat). It then runs the layout check on it, and the ring net check when the cell is a bare ring. Last, it runs `signoff run signoff/cell/tiles.toml --only drc,lvs,pex -D cell=NAME`, which writes its logs to build/signoff/tiles-cell. The last line printed is the cell name, and the command exits non-zero when any step fails. A passing run ends in SIGNOFF PARTIAL, because the matching benches are not run on a custom cell. A bare ring ends with its lvs check open under the ring row of signoff/pending, as the catalogue rings do.

The command calls the generators, which you can also run on their own:

| Command | Result |
|---|---|
| `tclsh tile/generate.tcl name PRIMITIVE ARGS` | prints the cell name of a spec |
| `tclsh tile/generate.tcl spec NAME` | prints the spec of a cell name |
| `tclsh tile/generate.tcl netlist OUTDIR PRIMITIVE ARGS` | writes OUTDIR/NAME.spice and prints its path |
| `VT_SPEC="PRIMITIVE ARGS" VT_OUT=build magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tile/build.tcl` | draws the layout into build/mag and build/gds |
| `make build/flat/NAME.ext` | draws, flattens and extracts one cell by name |

A size that cannot have a common centroid, or that lies outside the bounds below, is refused with one line that names the parameter and the rule, and nothing is written. A netlist is written whole or not at all, so a refused write (an output path that is a folder, an OUTDIR that is a file, a full disk) leaves no file behind.

### Cell names

A cell name is built from its spec, and `spec` accepts only the name that the generator itself would give. A size is written in um with p for the decimal point and no spare zeros, so 0.69 um is 0p69. The letters of a name are as follows.

| Letter | Meaning | Example |
|---|---|---|
| w, l | finger width and length, or segment width and length | w0p69_l6 |
| f | fingers a device of a pair | f16 |
| u | units of each device, joined by x: two-finger units of a mirror, capacitor units, resistor segments | u2x6 |
| r | rows | r2 |
| s | side of a capacitor unit | s10 |
| x, y | inner box of a ring | x37p3_y12p55 |

A pair counts fingers a device, a mirror counts two-finger units a device, a MIM array counts capacitor units and a resistor array counts segments. A mirror given as units 1:4 is therefore drawn as 2:8 fingers. In one row, a 1:3 ratio must be given as units 2:6 (4:12 fingers), because units 1:3 would put two devices with an odd unit count into the row, and then the row cannot be a palindrome.

## Leaf cells

| Leaf | Name | Content |
|---|---|---|
| nMOS and pMOS unit | vt_nfet_wW_lL, vt_pfet_wW_lL | Two fingers of nfet_g5v0d10v5 or pfet_g5v0d10v5 sharing their drain strip (source, gate, drain, gate, source) |
| Dummy finger | vt_ndum_wW_lL, vt_pdum_wW_lL | One gate whose gate, source and drain are tied to the source strip that it shares with the row's end unit |
| MIM unit | vt_mim_sSIDE, vt_mimdum_sSIDE | One cap_mim_m3_1 plate of SIDE by SIDE um with its via3 array, and a dummy with both plates tied together |
| Resistor segment | vt_rhpo_wW_lL | One res_high_po body with its contact heads |
| Ring pieces | vt_ptap_*, vt_ntap_* | Straight and corner pieces of p-tap, or of n-tap in n-well, with local interconnect and metal1 along their length and single contacts 2 um apart |

## Primitives

| Spec | Arrangement | Ports, in netlist order | Legal sizes |
|---|---|---|---|
| `pair KIND W L NF ROWS` | Devices A and B of two-finger units, one row of A B B A repeated or two rows with A and B swapped in the second, a dummy at each row end | DA DB GA GB S B | NF a multiple of 4 fingers a device, at most 128; ROWS 1 or 2 |
| `mirror KIND W L UNITS ROWS` | Diode device A and outputs B, C, E, ... of UNITS two-finger units each (such as 1:4), one palindrome row, two equal palindrome rows where they can be drawn, or else rows in point symmetry (see Mirrors in four rows), with a dummy at each row end | DA DB ... G S B | Whole unit counts, 64 at most a device and 128 in all; in one row at most one device with an odd count, in 2 or 4 rows even counts; ROWS 1, 2 or 4; 1 to 5 outputs |
| `caparray SIDE COUNTS` | Capacitors A, B, C, E, ... of COUNTS units (such as 2:8), placed point-symmetric on a square grid with a ring of dummy units | CAT CAB CBT CBB ... B | Even unit counts, 256 units at most, 2 to 6 capacitors |
| `resarray W L COUNTS` | Resistors A, B, C, E, ... of COUNTS segments (such as 2:4) in series, side by side in one palindrome row with a dummy segment at each end | RA_P RA_N RB_P RB_N ... B | Even segment counts, 64 at most a resistor and 128 in all, 2 to 6 resistors |
| `ring KIND WIDTH HEIGHT` | A closed ring of p-tap (KIND p) or n-tap in n-well (KIND n) around an inner box of WIDTH by HEIGHT um | B | see the bounds below |

Every size is read as a plain decimal number of um (5, 0.42, 5. or .5) and must lie on the 5 nm grid, and every count is read as decimal digits, so 010 is ten. Hexadecimal, exponents, signs, spaces and empty values are refused. The dimensions are bounded as follows.

| Parameter | Range | Reason |
|---|---|---|
| MOS finger W | 0.42 to 20 um | kit minimum; the latch-up rules LU.2 and LU.3 above 20 um (see Latch-up taps) |
| MOS finger L | 0.5 to 20 um | the kit's model range |
| MOS row | 1000 um at most, dummies included | cell size; a row of N units is (N + 1)(0.78 + 2L) + 0.39 um long |
| MIM unit SIDE | 2 to 30 um | the kit's own cap_mim_m3_1 parameters |
| res_high_po W | 0.35, 0.69, 1.41, 2.85 or 5.73 um | the kit's models |
| res_high_po L | 0.51 to 100 um | Magic's xhrpoly width rule below; cell size above |
| ring WIDTH, HEIGHT | 1 to 1000 um | cell size |

A pair in one row holds NF units a row, in two rows NF/2, and a mirror holds its total unit count over ROWS, with rows of four differing by at most one unit.

An nMOS primitive sits in a p-tap ring and a pMOS primitive in an n-tap ring over its n-well, and B is that ring. Dummy fingers, dummy capacitor units and dummy segments are tied to S (MOS) or to B (passive arrays), so LVS drops them as shorted devices. The netlist holds one line a finger, unit or segment and one line a dummy, and it never puts m= on an instance.

### Mirrors in four rows

A long mirror can be folded into four rows to fit a narrower floorplan, such as the op-amp's tail `mirror p 12 8 2:16:14 4`, which is 158.5 um wide in four rows and about 557 um long in one. Four rows are drawn in point symmetry about the centre of the array. Row 4 is row 1 reversed and row 3 is row 2 reversed, so every unit has a partner of its own device mirrored through the centre, and every device's centroid lies on the centre in x and in y whatever the order of units within a row.

The rows are filled as follows:

1. Each device's count is halved into units a row, because both rows of a pair hold the same number of its units.
2. These units a row are shared equally between the inner pair (rows 2 and 3) and the outer pair (rows 1 and 4). A device with an odd number of units a row leaves one over, and these go to the inner and outer pair in turn, device by device starting with the diode, so the rows of the two pairs differ by at most one unit.
3. Within a row, the devices are interleaved as evenly as their counts allow, in the same way as one half of a palindrome row.

A row one unit shorter than the other pair's rows is drawn half a unit pitch (strip + L) in from the left, so every row is centred on one vertical axis. Each row has its own end dummies, the buses of every row run right to the strap columns beside the longest row, and tap strips are drawn between the rows where the latch-up rule asks for them. The netlist holds the same fingers as one row, with two dummy fingers a row.

Because no unit can lie on the array centre, every device needs an even unit count in four rows, so a device of one unit, such as MB4 in the bias mirror 8:10:1, cannot be folded. A two-row mirror whose rows cannot be palindromes, such as units 2:6 (1:3 a row), is drawn the same way as one row pair. The two rows are then each other's reverse, where every other two-row mirror repeats one palindrome row. Use four rows where one or two rows would be too long for the floorplan.

The resistor L is the length that Magic extracts, which is the drawn body plus 0.08 um of resistor marker reaching into each contact head. The kit's own minimum of 0.50 um would give a drawn body of 0.34 um, which is under Magic's 0.35 um xhrpoly rule, so the shortest segment is 0.51 um.

## Latch-up taps

Magic's full rules, which signoff runs, grow every tap contact by 14.915 um and flag any n-diffusion that no p-tap reaches (LU.2) and any p-diffusion that no n-tap reaches (LU.3). The guard ring runs above and below every row, so the farthest point of a row is the middle of its diffusion. Above the diffusion lie the gate pads and gate buses and below it the source and drain buses, so the distances from the diffusion edges to the ring's contact are as follows.

| Row | Above | Below | Farthest point at W = 20 um |
|---|---|---|---|
| pair | 3.65 um | 3.68 um | 13.67 um |
| mirror of k devices | 2.95 um | 2.28 + 0.7 k um | 14.72 um for 6 devices |

The contacts of a ring stand 2 um apart, centred along each piece. Magic grows each contact by a square, so a point of diffusion between two contacts lies within reach whenever it would at a contact. Spreading the contacts keeps the RC extraction of a block small, because each cut becomes nodes of its own. The op-amp's RC extraction (signoff's pex on the same floorplan) held 58,697 resistors with contacts at the minimum pitch and 26,114 with contacts 2 um apart. In ngspice, the operating point of the spread-contact extraction took 14 s, and that of an earlier floorplan's minimum-pitch extraction (66,912 resistors) took 63 s. signoff's drc passed on every catalogue cell with the spread contacts, the W = 20 um rows included.

W is therefore bounded at 20 um a finger, where the worst row still keeps 0.2 um inside the kit's reach. Use more fingers of a smaller W for a wider device. A row may be as long as the row bound allows, because the ring runs along its whole length.

In two or four rows, the lower edge of the top row's diffusion lies W plus the upper gap from the ring. Where that or the bottom row's distance to the lower ring would pass 14.8 um, a tap strip of the ring's kind is drawn between each two rows. It joins the ring's left side and stops 0.3 um short of the metal1 straps on the right, so the ring still encloses one area. The strip is drawn from W = 11.125 um in a pair, and from 14.8 um less the lower gap in a mirror (8.325 um for six devices). It changes the layout only, and the netlist is the same.

The catalogue holds the edges of this rule: the largest W and L of each MOS primitive in nMOS and pMOS, in one and in two rows, and the widest two-row pair and six-device mirror drawn without a strip. signoff's drc passes on all of them in the run that the catalogue table names. At commit 2801997, `make cell` passed drc, lvs and pex on both sides of each threshold (`pair n 11.12 0.5 4 2`, `pair n 11.125 0.5 4 2`, `mirror p 8.32 0.5 4:4:4:4:4:4 2` and `mirror n 8.325 0.5 4:4:4:4:4:4 2`). With the strip turned off in a copy of tile/ of the same commit, Magic's `drc style drc(full)` flagged LU.2 in `pair n 20 20 4 2`. tests/taps.test compares the gaps above with the spacings of tile/pair.tcl, checks that every row at W = 20 um lies within reach, and builds the sizes on both sides of each strip threshold.

## Matching

The tile specification holds one row for each reference instance, measured on its RC-extracted netlist at tt (3.3 V), ss (3.0 V, high R and C) and ff (3.6 V, low R and C), each at 0, 27 and 100 C. The benches are plain ngspice decks in benches/tiles. The worst values below are from `signoff run signoff/tiles.toml` (signoff 1.6c), run by .ci/run on a clean clone of commit 9de00bc on 2026-12-25, as written to build/signoff/tiles/spec/table.md.

| Row | Reference instance | Bench condition | Limit | Worst | Where |
|---|---|---|---|---|---|
| pair_offset | vt_pair_p_w5_l2_f16_r2 | 80 uA tail, inputs at 1.2 V, drains held at 0.8 V, magnitude of the offset | 100 uV at most | 0.70 uV | ss, 0 C |
| pair_mismatch | vt_pair_p_w5_l2_f16_r2 | the same, offset over sqrt(2) x 12 mV um / sqrt(W L NF), sigma of 40 samples | 0.75 to 1.3 | 1.18 | tt |
| mirror_ratio | vt_mirror_n_w5_l2_u1x4_r1 | 10 uA into the diode, output held at the diode voltage, magnitude of the error against 4 | 1 % at most | 0.069 % | ff, 0 C |
| cap_ratio | vt_caparray_s10_u2x8 | 1 MHz, each capacitor read between its own plates, magnitude of the error against 4 | 1 % at most | 0.0005 % | ff, 0 C |
| res_ratio | vt_resarray_w1p41_l4_u2x4 | RA and RB in series at 20 uA, magnitude of the error against 2 | 0.5 % at most | 0.26 % | ff, 0 C |

Every error is printed as a magnitude, with the signed value beside it (vos_signed_uv, ratio_err_signed_pct), so an error of either sign is judged against the limit. tests/benches.test runs each bench on netlists with an error of each sign added and checks that the magnitude is the same.

### Mismatch of the reference pair

The kit's model of pfet_g5v0d10v5 puts its mismatch on the oxide thickness, voff and nfactor, and its own vth0 mismatch coefficient is zero. The bench therefore predicts the offset sigma from an effective threshold mismatch of 12 mV um, and the row checks that this number describes the kit at the pair's size and bias. For two devices of 16 fingers of 5 um by 2 um, the prediction is 1.342 mV.

| Run | Netlist | Samples | Measured sigma over predicted sigma |
|---|---|---|---|
| `signoff run signoff/tiles.toml` | extracted | 40 | 1.18 |
| `signoff sim signoff/tiles.toml pair --corner tt --samples 300` | extracted | 300 | 1.06 |
| `signoff sim signoff/tiles.toml pair --corner tt --samples 300 --schematic` | schematic | 300 | 0.96 |

A sigma taken over 40 samples spreads by about 11 %, so the 40-sample figure of 1.18 lies within that spread of the 300-sample figure of 1.06. The extracted and schematic netlists draw different samples, and their 300-sample figures differ by 10 %, about twice the 4 % spread of a 300-sample sigma. The cause was not studied. Note that a change to the layout draws new samples, and a figure near 1.06 can then come out as high as about 1.3 at two standard deviations.

### Capacitance and resistance

The capacitor bench reads 412 fF for capacitor A (two 10 um units) on the schematic at tt and 27 C (`signoff sim signoff/tiles.toml caparray --corner tt --schematic`). The kit's 2.00 fF/um2 and 0.19 fF/um give 415 fF, and tests/benches.test checks the extracted netlist against that figure within 10 %. The resistor bench reads 2398 Ohm for RA (two segments) on the schematic at tt and 27 C (`signoff sim signoff/tiles.toml resarray --corner tt --schematic`), so 1199 Ohm a segment. The kit's res_high_po_1p41 model gives 254.77 Ohm of heads and 230.05 Ohm a um of body, 1175 Ohm for a 4 um segment from those coefficients, and the same test checks the bench against that figure within 5 %. On the extracted netlist at tt and 27 C, in the run that made the table above, the bench reads 2438.6 Ohm for RA and 4866.2 Ohm for RB, 40.4 Ohm and 69.7 Ohm more than on the schematic. RB gains 11 Ohm less than twice the share of RA, which sets the ratio error of about -0.23 % (-0.26 % at ff and 0 C). The added resistance is the extracted contact heads, links and port leads, and which of them sets the difference was not studied.

## Catalogue

tile/catalogue.tcl lists every cell that `make` builds and that `signoff run signoff/tiles.toml` checks. The areas are the `area_um2` figures of `signoff run signoff/tiles.toml`, run by .ci/run on a clean clone of commit 1a9b4d3 on 2026-12-25, in which drc, pex and the layout check passed on every cell and lvs on every cell but the bare rings. The areas of the last three mirrors are from `make signoff-tiles` on the change that added them, in which drc, pex and `make layout-check` passed on every cell and lvs on every cell but the bare rings.

| Cell | Use | Area (um2) |
|---|---|---|
| vt_pair_n_w0p42_l0p5_f4_r1, vt_pair_p_w0p42_l0p5_f4_r1 | smallest legal pairs | 108.1, 113.0 |
| vt_pair_n_w0p42_l0p5_f4_r2 | smallest pair in two rows | 186.5 |
| vt_pair_n_w5_l2_f16_r2, vt_pair_p_w5_l2_f16_r2 | pairs of 16 fingers a device, the size class of the op-amp input pair; the pMOS pair is the reference pair | 1206.9, 1224.0 |
| vt_pair_p_w2p005_l1p005_f8_r1 | W and L of an odd number of grid steps | 304.4 |
| vt_pair_n_w11p12_l0p5_f4_r2 | widest two-row pair drawn without a tap strip | 455.0 |
| vt_pair_n_w20_l20_f4_r2, vt_pair_p_w20_l20_f4_r1 | largest W and L of a pair, the nMOS pair in two rows with a tap strip between them | 7233.8, 5930.4 |
| vt_mirror_n_w0p42_l0p5_u1x2_r1, vt_mirror_p_w0p42_l0p5_u1x2_r1 | smallest legal mirrors | 85.2, 89.5 |
| vt_mirror_n_w5_l2_u1x4_r1 | reference 1:4 nMOS mirror (2:8 fingers) | 406.1 |
| vt_mirror_n_w5_l2_u8x8_r2 | mirror of 16 fingers a device | 1120.8 |
| vt_mirror_p_w2_l1_u2x4x4_r2 | pMOS mirror with two outputs | 440.3 |
| vt_mirror_n_w20_l20_u2x2x2x2x2x2_r1 | largest W and L of an nMOS mirror, with six devices, the deepest stack of buses | 16242 |
| vt_mirror_p_w8p32_l0p5_u4x4x4x4x4x4_r2 | widest two-row mirror of six devices drawn without a tap strip | 1146.9 |
| vt_mirror_p_w20_l20_u2x4_r2 | largest W and L of a pMOS mirror, in two rows with a tap strip | 9286.0 |
| vt_mirror_n_w1_l2_u2x6_r2 | two point-symmetric rows, 1:3 a row | 444.8 |
| vt_mirror_n_w20_l2_u2x2x6_r4 | four rows of 2, 3, 3 and 2 units with tap strips between them | 2917.9 |
| vt_mirror_p_w12_l8_u2x16x14_r4 | the op-amp's tail mirror in four rows | 12529 |
| vt_caparray_s2_u2x2 | smallest legal MIM array | 665.7 |
| vt_caparray_s10_u2x8 | reference 1:4 MIM array, about 0.21 pF a unit | 7056.4 |
| vt_caparray_s5_u16x16x32 | MIM array of 64 units | 8879.3 |
| vt_resarray_w0p35_l0p51_u2x2 | smallest legal resistor array | 105.6 |
| vt_resarray_w1p41_l4_u2x4 | reference 1:2 resistor array, about 1.2 kOhm a segment | 315.6 |
| vt_resarray_w0p69_l6_u4x8x12 | resistor array of 24 segments | 891.7 |
| vt_ring_p_x1_y1, vt_ring_n_x1_y1, vt_ring_p_x10_y6, vt_ring_n_x37p3_y12p55 | bare rings around four boxes | 5.1, 6.2, 81.6, 544.1 |

## Layout check

signoff's LVS merges parallel fingers and does not judge placement, so `make layout-check` checks every catalogue cell with tools/layoutcheck.tcl. Magic flattens and extracts each cell first (tools/flatten.tcl, into build/flat), and the check reads that .mag and .ext with the generated netlist.

| Error | Meaning |
|---|---|
| finger count, device size | A group of devices (all fingers, units or segments that reach the same ports) differs from the netlist in count, W or L. |
| off-centre | The centroid of a matched group lies more than one grid step (5 nm) from the common centroid of all matched devices, in x or in y. |
| missing dummy, dummy on drain, dummy net | A row that holds a matched device does not end in a dummy at both sides, an end device is tied off on a drain strip, or a dummy sits on a net other than the netlist's dummy net. |
| open ring, outside ring | The tap of the guard ring is not one closed loop, or the body of a device does not lie wholly inside it. |
| ring metal, ring contacts | Part of the ring has no metal1, or a point of the ring lies more than 2.5 um from every contact, taking the larger of the x and y distances, so contacts are more than 5 um apart. |
| ports | The layout's ports differ from the netlist's. |
| cell | The three file names do not name one cell, or the netlist's subcircuit has another name. |
| truncated | The .mag or .ext is cut short. Its last line has no newline, the .mag does not end in `<< end >>`, the .ext lacks a header or substrate record, or a node record holds fewer area and perimeter values than its resist classes ask for. |
| stale | The .ext carries another timestamp than the .mag, so it was not extracted from this layout. |
| another cell, tap | The .ext or the netlist belongs to a cell with the other kind of guard ring, a bare ring's tap does not close around the box that its name gives, or the layout holds both kinds of tap. |

Magic writes the same timestamp into a .mag and the .ext extracted from it, but two cells flattened in the same second share a timestamp too, so the kind of the ring is compared as well. A p-tap ring is the substrate node B, and an n-tap ring is a node B of its own over its n-well. For two cells with devices and the same kind of ring, the check fails when a device position of the .ext misses every device body of the .mag, or when the devices differ from the named cell's netlist. A swap of two such cells whose devices agree in position, count and size is not detected, and no test holds that case.

A missing, empty or garbled input is an error, never a pass. Four planted faults in tests/faults, listed in signoff/tiles.toml, must each make the check fail: off_centre_finger, deleted_dummy, broken_ring and unmirrored_res_array. Each fault's copy is built with `make tiles`, the catalogue cells alone: a fault of the tile code changes the op-amp's primitives too, and the op-amp layout stops where a primitive's buses no longer reach its wiring (deleted_dummy and unmirrored_res_array do that), so a whole `make` would stop before the check runs. `make layout-check` checks the catalogue cells before the op-amp and prints their errors either way.

A bare ring holds no device, so signoff's lvs check cannot judge it, and the four catalogue rings stay open under a 'tool:' row of signoff/pending. `make ring-check` stands in for it with `tclsh tools/ringnet.tcl CELL FILE.ext` on every catalogue ring. It is described in *Design review findings*, section LVS of a bare ring.
