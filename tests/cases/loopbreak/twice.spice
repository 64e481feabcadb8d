* A subcircuit defined twice

.subckt load D G S
XA D G S S sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
.ends load

.subckt load D G S
XA D G S S sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
.ends load

.subckt cmfb X1 VSS
XMD CTRL CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
XML X1 CTRL VSS load
.ends cmfb
