# Ring net check cases

The four files named after catalogue rings were copied unchanged from build/flat after `make -j3`. They were written by tools/flatten.tcl (Magic 8.3.629), and each holds the port record of B. Every truncated, garbled or resized variant of them is made inside tests/ringnet.test by exact line edits.

n_ring.ext and p_ring.ext were written by Magic 8.3.629, with the extraction commands of tools/flatten.tcl, from the catalogue cells vt_ring_n_x1_y1 and vt_ring_p_x1_y1 as they were before their B label was made a port. They hold no port record, so the check refuses them. The other files are copies of them with one fault each, made by the text edits in the table.

| File | Edit | Expected |
|---|---|---|
| vt_ring_n_x1_y1.ext, vt_ring_p_x1_y1.ext, vt_ring_p_x10_y6.ext, vt_ring_n_x37p3_y12p55.ext | none, copied from build/flat | pass |
| n_ring.ext, p_ring.ext | none, extracted before B was a port | port error |
| n_two_nets.ext | a second well node a_12_40# | net error |
| n_device.ext | a transistor record added | device error |
| n_unlabelled.ext | well node renamed w_n148_n148# | net error |
| n_on_substrate.ext | well node removed, substrate named B | net error |
| p_extra_node.ext | a floating metal1 node added | net error |
| p_unlabelled.ext | substrate renamed VSUBS | net error |
| n_nokit.ext | tech line names nokit | tech error |
| n_garbled.ext | a record with the unknown keyword nod | garbled |
| n_unbalanced.ext | a node record with an open quote and brace | garbled |
| n_no_substrate.ext | substrate record removed | truncated |
| empty.ext | no content | empty |
