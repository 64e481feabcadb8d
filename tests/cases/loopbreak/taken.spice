* Control net whose moved-gate name is taken

.subckt cmfb X1 CTRL_gates VSS
XMD CTRL CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
XML X1 CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
RW CTRL_gates2 VSS 1k
.ends cmfb
