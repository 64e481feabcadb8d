Tile library
============

Every primitive is drawn from the project's own leaf cells on the 5 nm grid, inside its own guard ring, and every generator writes a layout and a SPICE netlist from one placement description.
A size is given as a spec, the list of words that follows the primitive's name.
You can write a netlist with ``tclsh tile/generate.tcl netlist OUTDIR PRIMITIVE ARGS`` and draw the layout in Magic with ``VT_SPEC="PRIMITIVE ARGS" VT_OUT=build magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tile/build.tcl``.
A size that cannot have a common centroid, or that lies outside the kit's device range, is refused with one line that names the parameter and the rule, and nothing is written.

Leaf cells
----------

.. list-table::
   :header-rows: 1

   * - Leaf
     - Name
     - Content
   * - nMOS and pMOS unit
     - vt_nfet_wW_lL, vt_pfet_wW_lL
     - Two fingers of nfet_g5v0d10v5 or pfet_g5v0d10v5 sharing their drain strip (source, gate, drain, gate, source)
   * - Dummy finger
     - vt_ndum_wW_lL, vt_pdum_wW_lL
     - One gate whose gate, source and drain are tied to the source strip that it shares with the row's end unit
   * - MIM unit
     - vt_mim_sSIDE, vt_mimdum_sSIDE
     - One cap_mim_m3_1 plate of SIDE by SIDE um with its via3 array, and a dummy with both plates tied together
   * - Resistor segment
     - vt_rhpo_wW_lL
     - One res_high_po body with its contact heads
   * - Ring pieces
     - vt_ptap_*, vt_ntap_*
     - Straight and corner pieces of p-tap, or of n-tap in n-well, with contacts, local interconnect and metal1

Primitives
----------

.. list-table::
   :header-rows: 1

   * - Spec
     - Arrangement
     - Ports, in netlist order
     - Legal sizes
   * - ``pair KIND W L NF ROWS``
     - Devices A and B of two-finger units, one row of A B B A repeated or two rows with A and B swapped in the second, a dummy at each row end
     - DA DB GA GB S B
     - NF a multiple of 4 fingers a device, ROWS 1 or 2
   * - ``mirror KIND W L UNITS ROWS``
     - Diode device A and outputs B, C, E, ... of UNITS two-finger units each (such as 1:4), each row a palindrome, so every device is centred, with a dummy at each row end
     - DA DB ... G S B
     - Whole unit counts; at most one device with an odd count a row; even counts in 2 rows
   * - ``caparray SIDE COUNTS``
     - Capacitors A, B, C, E, ... of COUNTS units (such as 2:8), placed point-symmetric on a square grid with a ring of dummy units
     - CAT CAB CBT CBB ... B
     - Even unit counts, SIDE 2 to 30 um, 256 units at most
   * - ``resarray W L COUNTS``
     - Resistors A, B, C, E, ... of COUNTS segments (such as 2:4) in series, side by side in one palindrome row with a dummy segment at each end
     - RA_P RA_N RB_P RB_N ... B
     - Even segment counts, W one of 0.35, 0.69, 1.41, 2.85 and 5.73 um, L 0.51 um or more
   * - ``ring KIND WIDTH HEIGHT``
     - A closed ring of p-tap (KIND p) or n-tap in n-well (KIND n) around an inner box of WIDTH by HEIGHT um
     - B
     - WIDTH and HEIGHT 1 um or more

W and L of the MOS primitives must be 0.42 um to 100 um and 0.5 um to 20 um, and every size must lie on the 5 nm grid.
An nMOS primitive sits in a p-tap ring and a pMOS primitive in an n-tap ring over its n-well, and B is that ring.
Dummy fingers, dummy capacitor units and dummy segments are tied to S (MOS) or to B (passive arrays), so LVS drops them as shorted devices.
The netlist holds one line a finger, unit or segment and one line a dummy, and it never puts m= on an instance.

The resistor L is the length that Magic extracts, which is the drawn body plus 0.08 um of resistor marker reaching into each contact head.
The kit's own minimum of 0.50 um would give a drawn body of 0.34 um, which is under Magic's 0.35 um xhrpoly rule, so the shortest segment is 0.51 um.

Catalogue
---------

tile/catalogue.tcl lists every cell that ``make`` builds and that ``signoff run signoff/tiles.toml`` checks.
The areas are the ``area_um2`` figures of that run on the current catalogue.

.. list-table::
   :header-rows: 1

   * - Cell
     - Use
     - Area (um2)
   * - vt_pair_n_w0p42_l0p5_f4_r1, vt_pair_p_w0p42_l0p5_f4_r1
     - smallest legal pairs
     - 108.1, 113.0
   * - vt_pair_n_w0p42_l0p5_f4_r2
     - smallest pair in two rows
     - 186.5
   * - vt_pair_n_w5_l2_f16_r2, vt_pair_p_w5_l2_f16_r2
     - pairs of 16 fingers a device, the size class of the op-amp input pair
     - 1206.9, 1224.0
   * - vt_pair_p_w2p005_l1p005_f8_r1
     - W and L of an odd number of grid steps
     - 304.4
   * - vt_mirror_n_w0p42_l0p5_u1x2_r1, vt_mirror_p_w0p42_l0p5_u1x2_r1
     - smallest legal mirrors
     - 85.2, 89.5
   * - vt_mirror_n_w5_l2_u1x4_r1
     - reference 1:4 nMOS mirror (2:8 fingers)
     - 406.1
   * - vt_mirror_n_w5_l2_u8x8_r2
     - mirror of 16 fingers a device
     - 1120.8
   * - vt_mirror_p_w2_l1_u2x4x4_r2
     - pMOS mirror with two outputs
     - 440.3
   * - vt_caparray_s2_u2x2
     - smallest legal MIM array
     - 665.7
   * - vt_caparray_s10_u2x8
     - reference 1:4 MIM array, about 0.21 pF a unit
     - 7056.4
   * - vt_caparray_s5_u16x16x32
     - MIM array of 64 units
     - 8879.3
   * - vt_resarray_w0p35_l0p51_u2x2
     - smallest legal resistor array
     - 105.6
   * - vt_resarray_w1p41_l4_u2x4
     - reference 1:2 resistor array, about 1.18 kOhm a segment
     - 315.6
   * - vt_resarray_w0p69_l6_u4x8x12
     - resistor array of 24 segments
     - 891.7
   * - vt_ring_p_x1_y1, vt_ring_n_x1_y1, vt_ring_p_x10_y6, vt_ring_n_x37p3_y12p55
     - bare rings around four boxes
     - 5.1, 6.2, 81.6, 544.1

Layout check
------------

signoff's LVS merges parallel fingers and does not judge placement, so ``make layout-check`` checks every catalogue cell with tools/layoutcheck.tcl.
Magic flattens and extracts each cell first (tools/flatten.tcl, into build/flat), and the check reads that .mag and .ext with the generated netlist.

.. list-table::
   :header-rows: 1

   * - Error
     - Meaning
   * - finger count, device size
     - A group of devices (all fingers, units or segments that reach the same ports) differs from the netlist in count, W or L.
   * - off-centre
     - The centroid of a matched group lies more than one grid step (5 nm) from the common centroid of all matched devices, in x or in y.
   * - missing dummy, dummy on drain, dummy net
     - A row that holds a matched device does not end in a dummy at both sides, an end device is tied off on a drain strip, or a dummy sits on a net other than the netlist's dummy net.
   * - open ring, outside ring
     - The tap of the guard ring is not one closed loop, or a device lies outside it.
   * - ring metal, ring contacts
     - Part of the ring has no metal1, or contacts lie more than 5 um apart along it.
   * - ports
     - The layout's ports differ from the netlist's.

A missing, empty or garbled input is an error, never a pass.
Four planted faults in tests/faults, listed in signoff/tiles.toml, must each make the check fail: off_centre_finger, deleted_dummy, broken_ring and unmirrored_res_array.

A bare ring holds no device, so signoff's lvs check cannot judge it.
``make ring-check`` stands in for it and is described in *Design review findings*, section LVS of a bare ring.
