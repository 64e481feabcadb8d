* An inner net whose path name is a net of the top cell

.subckt load D G S
XA MID G S S sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
R1 MID D 10
.ends load

.subckt cmfb X1 VSS
XMD CTRL CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
XL X1 CTRL VSS load
RX XL.MID VSS 1k
.ends cmfb
