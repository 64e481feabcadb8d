* vt_mirror_n_w5_l2_u1x4_r1, written by tile/netlist.tcl
.subckt vt_mirror_n_w5_l2_u1x4_r1 DA DB G S B
XD1 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB1 DB G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB2 DB G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB3 DB G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB4 DB G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA1 DA G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA2 DA G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB5 DB G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB6 DB G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB7 DB G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB8 DB G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XD2 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends vt_mirror_n_w5_l2_u1x4_r1
