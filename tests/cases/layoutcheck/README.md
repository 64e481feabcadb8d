# Layout check cases

The layout check is tested on six committed cases. Every other case is made inside tests/layoutcheck.test from one of them by exact line edits, and is written to a scratch folder that the test deletes afterwards. You can read each fault in the edit list of its test.

| Files | Source | Content |
|---|---|---|
| vt_pair_n_w0p42_l0p5_f4_r1.mag, .ext | tools/flatten.tcl (Magic 8.3.629) from the catalogue cell | the flat layout and its extraction |
| vt_pair_n_w0p42_l0p5_f4_r1.spice | tile/generate.tcl from the same catalogue cell | the netlist |
| vt_mirror_n_w5_l2_u1x4_r1.mag, .ext, .spice | the same tools from the reference 1:4 mirror | the flat layout, its extraction and its netlist |
| vt_pair_p_w0p42_l0p5_f4_r1.mag, .ext, .spice | tools/flatten.tcl (Magic 8.3.629) and tile/generate.tcl from the catalogue cell | the flat layout, its extraction and its netlist |
| vt_ring_n_x1_y1.mag, .ext, .spice and vt_ring_p_x1_y1.mag, .ext, .spice | the same tools from the two smallest catalogue rings | the flat layouts, their extractions and their netlists |
| contact_ring.mag, .ext, .spice | typed out directly, not made by a tool | a bare p-tap guard ring |

The nMOS pair files were copied unchanged from build/flat and build/spice of an earlier build. The pMOS pair and the two rings were copied unchanged from build/flat and build/spice after a later `make -j3`, so the pMOS pair carries a different timestamp from the nMOS pair. The two rings were flattened in the same second and carry the same timestamp, which the test that swaps their layouts needs, so copy both rings from one build. A later build of the same cell differs from them only in its timestamps and in some coupling capacitance records, which Magic does not always write and the check does not read. If you change the pair generator, rebuild with `make` and copy the three files again, because the edits in the test name exact lines and coordinates of them. tests/place.test also reads the x extent of the diffusion and gates in the pair and mirror .mag files, and checks it against the row length that the generators bound.

The typed-out ring uses `magscale 1 2`, so its coordinates are in 5 nm units. It is 12 um by 8 um outside with a tap 0.5 um wide, and metal1 covers the whole tap. A contact 0.17 um wide runs along the middle of each side. The contacts are drawn over the tap rather than cut out of it as Magic would write them, which the check treats the same because it takes the union of both layers. The .ext holds only the header, with the resistclasses line of a Magic extraction, the port B and the substrate record, whose area and perimeter values are all zero, and the netlist is an empty subcircuit with the single port B.
