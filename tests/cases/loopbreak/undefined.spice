* An instance of a subcircuit that is not defined

.subckt cmfb X1 VSS
XMD CTRL CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
XML X1 CTRL VSS vt_pair_n_w5_l8_f8_r2
.ends cmfb
