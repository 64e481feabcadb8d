# xschem cases

Each patch is a deliberate test bug in blocks/opamp/opamp.sch or blocks/opamp/opamp.sym. tests/opamp_xschem.test copies both views into a scratch folder, applies the patch with `patch -p1`, netlists the copy with tools/xschemnet.tcl and compares it with blocks/opamp/opamp.spice. Each patch was made with `diff -u` from a copy of the views edited by a short Python script, and a patch that no longer applies fails its test.

| File | Edit | Expected |
|---|---|---|
| swapped_nets.patch | the labels X1 and X2 at the gates of XM5M6 swapped | fails, naming ports GA and GB of XM5M6 |
| missing_instance.patch | the instance XM13 deleted, its wires and labels kept | fails, naming XM13 as missing |
| swapped_ports.patch | the pins INP and INN of opamp.sym written in the other order, in place | fails on the port order of `.subckt opamp` |
| short_labels.patch | a label X2 added on the wire of X1 | fails on xschem's report of the short between X1 and X2 |

The test also stands in for xschem with shell scripts of its own, one that writes nothing, one that writes an empty netlist and one that ends with status 1, and runs the check with no xschem on PATH. Each of these must fail.
