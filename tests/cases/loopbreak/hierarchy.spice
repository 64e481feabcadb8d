* Hierarchical cell with inner nets and instances of equal names

.subckt load D G S
XA D G S S sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
.ends load

.subckt stage OUT CTRL VDD VSS
XL MID CTRL VSS load
XR MID OUT VSS sky130_fd_pr__res_high_po_0p35 l=46
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
R1 MID 0 1meg
.ends stage

.subckt diode D S
XA D D S S sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8
.ends diode

.subckt top OUT1 OUT2 VDD VSS
XS1 OUT1 CTRL VDD VSS stage
XS2 OUT2 CTRL VDD VSS stage
XD CTRL VSS diode
XM CTRL OUT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
.ends top
.end
