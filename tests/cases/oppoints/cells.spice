* Two-device stand-in of a hierarchical op-amp netlist

.subckt vt_pair_n_w2_l1_f4_r1 DA DB GA GB S B
XD1 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XA1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB1 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XB2 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XA2 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XD2 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends vt_pair_n_w2_l1_f4_r1

.subckt vt_mirror_p_w4_l2_u2x6_r1 DA DB G S B
XA1 DA G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XB1 DB G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XB2 DB G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XB3 DB G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XA2 DA G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XB4 DB G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XB5 DB G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XB6 DB G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
.ends vt_mirror_p_w4_l2_u2x6_r1

.subckt opamp INP INN OUTP OUTN VOCM IREF VDD VSS
XPAIR X1 X2 INP INN VSS VSS vt_pair_n_w2_l1_f4_r1
XLOAD X1 X2 X1 VDD VDD vt_mirror_p_w4_l2_u2x6_r1
.ends opamp
