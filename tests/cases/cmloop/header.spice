* Stand-in header for runs of the cmloop bench without the PDK
.param vdd=3.3

* Each MOS device is a transconductance of w mS from drain to source
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
G1 d s g s {w*1e-3}
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
G1 d s g s {w*1e-3}
.ends sky130_fd_pr__pfet_g5v0d10v5
