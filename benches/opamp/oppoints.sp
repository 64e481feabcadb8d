* Op-amp operating points
*
* The op-amp runs at the operating point of the ac bench's gain-of-2
* inverting amplifier, inputs and outputs at their common mode. Each device
* of the schematic is shown through its first finger. The schematic's
* fingers of one device share every node, so benches/opamp/oppoints.tcl
* scales the currents and conductances by the finger count that it reads
* from the netlist. Device names are those of the schematic's comments.

.param r1=10k r2=20k iref=8u
.param vcm=1.2 rload=5k cload=8p

* Supplies and references
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 {vdd}
IREF vref iref {iref}
VOCM vocm 0 {vcm}

* Input sources, feedback network and loads
VSP sp 0 {vcm}
VSN sn 0 {vcm}
R1P sp inp {r1}
R1N sn inn {r1}
R2P inp outn {r2}
R2N inn outp {r2}
RLP outp 0 {rload}
RLN outn 0 {rload}

XDUT inp inn outp outn vocm iref vdd vss opamp

.option klu
.control
set noaskquit

* Solve the operating point
op
let op_points = 0
let op_points = length(v(outp))
if op_points eq 0
  echo Error: opamp oppoints: no operating point
  quit 1
end

* Show each device through its first finger
echo device M1 XM1M2 A
show m.xdut.xm1m2.xa1.msky130_fd_pr__pfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M2 XM1M2 B
show m.xdut.xm1m2.xb1.msky130_fd_pr__pfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M3 XM3M4 A
show m.xdut.xm3m4.xa1.msky130_fd_pr__nfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M4 XM3M4 B
show m.xdut.xm3m4.xb1.msky130_fd_pr__nfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M5 XM5M6 A
show m.xdut.xm5m6.xa1.msky130_fd_pr__nfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M6 XM5M6 B
show m.xdut.xm5m6.xb1.msky130_fd_pr__nfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M7 XM7M8 B
show m.xdut.xm7m8.xb1.msky130_fd_pr__pfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M8 XM7M8 C
show m.xdut.xm7m8.xc1.msky130_fd_pr__pfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M20 XM7M8 A
show m.xdut.xm7m8.xa1.msky130_fd_pr__pfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M9 XM9M10 A
show m.xdut.xm9m10.xa1.msky130_fd_pr__nfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M10 XM9M10 B
show m.xdut.xm9m10.xb1.msky130_fd_pr__nfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M11 XM11M12 A
show m.xdut.xm11m12.xa1.msky130_fd_pr__pfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M12 XM11M12 B
show m.xdut.xm11m12.xb1.msky130_fd_pr__pfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M13 XM13 AB
show m.xdut.xm13.xa1.msky130_fd_pr__nfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M15 XM15M16 A
show m.xdut.xm15m16.xa1.msky130_fd_pr__pfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M16 XM15M16 B
show m.xdut.xm15m16.xb1.msky130_fd_pr__pfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M17 XM17M18 A
show m.xdut.xm17m18.xa1.msky130_fd_pr__nfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M18 XM17M18 B
show m.xdut.xm17m18.xb1.msky130_fd_pr__nfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M0 XTAIL B
show m.xdut.xtail.xb1.msky130_fd_pr__pfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device M19 XTAIL C
show m.xdut.xtail.xc1.msky130_fd_pr__pfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device MB3 XTAIL A
show m.xdut.xtail.xa1.msky130_fd_pr__pfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device MB1 XBIAS A
show m.xdut.xbias.xa1.msky130_fd_pr__nfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device MB2 XBIAS B
show m.xdut.xbias.xb1.msky130_fd_pr__nfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo device MB4 XBIAS C
show m.xdut.xbias.xc1.msky130_fd_pr__nfet_g5v0d10v5 : id gm gds vth vgs vds vdsat
echo devices end
.endc
.end
