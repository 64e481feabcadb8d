* vt_pair_p_w0p42_l0p5_f4_r1, written by tile/netlist.tcl
.subckt vt_pair_p_w0p42_l0p5_f4_r1 DA DB GA GB S B
XD1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XA1 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XA2 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XB1 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XB2 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XB3 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XB4 DB GB S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XA3 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XA4 DA GA S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XD2 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends vt_pair_p_w0p42_l0p5_f4_r1
