* An element of a kind that the breaker does not read

.subckt cmfb X1 VSS
XMD CTRL CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
XML X1 CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
E1 X1 VSS CTRL VSS 2
.ends cmfb
