# Loop breaker cases

Each file is a small netlist typed out for tests/loopbreak.test, which breaks the loop at the net CTRL of the cell `cmfb` (`top` in hierarchy.spice and tile_top.spice) and checks which gates move. A MOS gate moves when its drain and source are both off the net, where the net is CTRL or one of its extracted pieces CTRL__*. tile_top.spice is read after the extracted mirror tile of tests/fixtures/vt_mirror_n_w5_l2_u1x4_r1.spice, which it places twice.

| File | Contents | Expected |
|---|---|---|
| diode.spice | CTRL made by the diode XMD and the follower XMF, loads XML1 and XML2, a MIM capacitor, a res_high_po and plain R and C on the net | XML1 and XML2 move, XMD and XMF stay whole, the passives keep their terminals |
| pieces.spice | an extracted net in pieces CTRL__1 to ctrl__4, a net CTRL_1 with one underscore, a net XCTRL__1 and a continuation line | X0, X2, X4 and X5 move, X1 (drain on a piece) and X8 (source on a piece) stay whole, X3 and X6 are untouched |
| hierarchy.spice | two instances of a subcircuit with an inner net MID, a diode subcircuit and a `.end` card | the loads of XS1 and XS2 move, the diode stays whole, XS1.MID and XS2.MID stay apart |
| tile_top.spice | the mirror tile XT1 with its gate on CTRL, and XT2 with both its gate and its drain A on CTRL | the 10 gates of XT1 and the 8 B gates of XT2 move, the 2 A devices of XT2 stay whole |
| taken.spice | CTRL_gates and CTRL_gates2 already in use | the moved gates go to CTRL_gates3 |
| nogate.spice | only a diode, a follower whose source is on CTRL__1, a drain and passives on CTRL | refused with `nogate:` |
| comment_only.spice | a comment and no subcircuit | refused with `missing:` |
| empty.spice | nothing | refused with `garbled:` |
| unclosed.spice | a `.subckt` with no `.ends` | refused with `garbled:` |
| stray_ends.spice | a second `.ends` | refused with `garbled:` |
| nested.spice | a `.subckt` inside another | refused with `garbled:` |
| wrong_end.spice | an `.ends` that names another subcircuit | refused with `garbled:` |
| after_end.spice | a subcircuit after `.end` | refused with `garbled:` |
| outside.spice | a resistor outside every subcircuit | refused with `garbled:` |
| undefined.spice | an instance of a subcircuit that the file does not define | refused with `garbled:` |
| port_count.spice | an instance with 3 nodes of a subcircuit with 4 ports | refused with `garbled:` |
| multiplier.spice | m=2 on an instance of a subcircuit of the file | refused with `garbled:` |
| mos_nodes.spice | a MOS device with 3 nodes | refused with `garbled:` |
| unparsed.spice | an E element | refused with `garbled:` |
| param.spice | a `.param` card in the cell | refused with `garbled:` |
| no_value.spice | a resistor with no value | refused with `garbled:` |
| inline.spice | an inline comment after `;` | refused with `garbled:` |
| bad_param.spice | a parameter written `w = 5` | refused with `garbled:` |
| continued.spice | a continuation line before any card | refused with `garbled:` |
| twice.spice | a subcircuit defined twice | refused with `garbled:` |
| recursive.spice | a subcircuit that places itself | refused with `garbled:` |
| clash.spice | a top-level net XL.MID equal to the path name of the inner net MID of XL | refused with `garbled:` |
