* Top cell of two extracted mirror tiles, one of them diode-connected

.subckt top X1 X2 X3 VSS
XT1 X1 X2 CTRL VSS VSS vt_mirror_n_w5_l2_u1x4_r1
XT2 CTRL X3 CTRL VSS VSS vt_mirror_n_w5_l2_u1x4_r1
.ends top
