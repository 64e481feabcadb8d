* A resistor with no value

.subckt cmfb X1 VSS
XMD CTRL CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
XML X1 CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
RW CTRL VSS
.ends cmfb
