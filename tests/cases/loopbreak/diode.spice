* Control net made by a diode-connected device

.subckt cmfb X1 X2 SUM VDD VSS
XMD CTRL CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
XMF VDD CTRL CTRL VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
XMO CTRL SUM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XML1 X1 CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
XML2 X2 CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
XMS SUM X1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=1
XCC CTRL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRC CTRL MID VSS sky130_fd_pr__res_high_po_0p35 l=46
RW MID VSS 1k
CW CTRL VSS 1f
.ends cmfb
