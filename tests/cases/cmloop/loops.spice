* Behavioural op-amp with two common-mode loops of known gain

.subckt opamp INP INN OUTP OUTN VOCM IREF VDD VSS
ROUTP OUTP VOCM 1k
ROUTN OUTN VOCM 1k
RREF IREF VSS 100k

* First loop: load M3 into X1, sense M9 into the diode M11, mirror M12 into CMFB1
XM3 X1 CMFB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
RX X1 VSS 100k
CX X1 VSS {1/(2*3.141592653589793*100e3*100e3)}
XM9 SUM1 X1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XM11 SUM1 SUM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XM12 CMFB1 SUM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XM13 CMFB1 CMFB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
C1 CMFB1 VSS {1/(2*3.141592653589793*1e3*20e6)}

* Second loop: pair M15 into the diode M17, mirror M18 into CMFB2, M7 into Y, Rs into SENSE
XM15 MIR2 SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XM17 MIR2 MIR2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XM18 CMFB2 MIR2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XM20 CMFB2 CMFB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
C2 CMFB2 VSS {1/(2*3.141592653589793*1e3*1e6)}
XM7 Y CMFB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
RY Y VSS 10k
CY Y VSS {1/(2*3.141592653589793*(1/(1/10e3+1/200e3))*50e6)}
RS1 Y SENSE 100k
RS2 SENSE VSS 100k
.ends opamp
