# Block check cases

The block check is tested on a stand-in of the op-amp layout that tests/blockcheck.test draws from catalogue cells in a scratch folder, and on one typed-out top cell. Every fault is made inside the test by exact line edits of these, or by the patch below, and is written to a scratch folder that the test deletes afterwards.

| File | Source | Content |
|---|---|---|
| sizes.tcl | typed out directly | stand-in sizes, in the form of blocks/opamp/sizes.tcl, that give every op-amp instance a catalogue cell of its primitive with the port count of its row |
| standin.tcl | typed out directly | the Magic script of the stand-in top cell |
| displaced_pair.patch | typed out directly | a deliberate test bug that draws XM1M2 of the stand-in one grid step right of the axis |
| frame.mag | typed out directly | a top cell with paint, a mirrored primitive use and an array of three tap corners |

standin.tcl reads the cell of each instance from sizes.tcl through blocks/opamp/schematic.tcl and copies the cells, with the cells they place, from build/mag. It stacks the nine axis instances with each common centroid on x = 0, the loads and the sense capacitors mirrored and the sense resistors turned by 90 degrees, and hangs the other six in two columns below. The centroids come from the layout check of the catalogue's flat cells in build/flat. A metal1 frame symmetric about x = 0, with a small ring in each lower corner, closes the cell, so the axis is x = 0. The test writes the stand-in's schematic from sizes.tcl with blocks/opamp/schematic.tcl.

frame.mag uses `magscale 1 2`. Its bounding box, worked out by hand, is -1172 to 1432 in x and -1200 to 972 in y: the mirrored pair reaches from 929 - 2101 to 929 + 282, and the array, three corners 100 units apart, from 1150 to 1432. Its checkpaint rectangle is larger than both and must be left out.
