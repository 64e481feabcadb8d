* vt_ring_n_x1_y1, written by tile/netlist.tcl
.subckt vt_ring_n_x1_y1 B
.ends vt_ring_n_x1_y1
