* Extracted control net in pieces

.subckt cmfb X1 X2 X3 X4 VDD VSS
X0 X1 CTRL__2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.975 pd=5.39 as=0.975 ps=5.39 w=5 l=8
X1 CTRL__3 CTRL__1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.975 pd=5.39 as=0.975 ps=5.39 w=5 l=8
X2 CTRL_1 CTRL__1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.975 pd=5.39 as=0.975 ps=5.39 w=5 l=8
X3 X2 XCTRL__1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.975 pd=5.39 as=0.975 ps=5.39 w=5 l=8
X4 X3 ctrl__4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.975 pd=5.39 as=0.975 ps=5.39 w=5 l=8
X5 X4 CTRL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.975 pd=5.39 as=0.975 ps=5.39 w=5 l=8
X6 VDD CTRL_1 CTRL__2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.975 pd=5.39 as=0.975 ps=5.39 w=5 l=8
X8 VDD CTRL__3 CTRL__1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.975 pd=5.39 as=0.975 ps=5.39 w=5 l=8
X7 CTRL__1 X1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.975 pd=5.39 as=0.975 ps=5.39 w=4 l=1
+ nf=1
Rw0 CTRL CTRL__1 25.1
Rw1 CTRL CTRL__2 30.4
Rw2 CTRL__2 CTRL__3 12.9
Rw3 CTRL__3 ctrl__4 8.2
Rw4 CTRL_1 XCTRL__1 4.4
Cw0 VSS CTRL__2 1.7e-15
Cw1 CTRL__3 X1 1.2e-16
.ends cmfb
