* Control net with a diode, a follower and passives only

.subckt cmfb X1 VDD VSS
XMD CTRL CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
XMF VDD CTRL CTRL__1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
XMO CTRL X1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
RW CTRL CTRL__1 10
CW CTRL VSS 1f
.ends cmfb
