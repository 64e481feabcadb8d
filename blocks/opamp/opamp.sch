v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {opamp: fully differential two-stage Miller op-amp} -240 -700 0 0 0.6 0.6 {}
T {Drawn view of blocks/opamp/opamp.spice, the schematic of record. tests/opamp_xschem.test holds the two equal.} -240 -640 0 0 0.3 0.3 {}
T {bias} -80 -540 0 0 0.4 0.4 {}
T {input stage} 300 -540 0 0 0.4 0.4 {}
T {first-stage CMFB} 780 -540 0 0 0.4 0.4 {}
T {Miller compensation} 1200 -540 0 0 0.4 0.4 {}
T {output stage} 1780 -540 0 0 0.4 0.4 {}
T {second-stage CMFB} 2200 -540 0 0 0.4 0.4 {}
N -200 -480 2000 -480 {lab=VDD}
N -200 480 2700 480 {lab=VSS}
N 40 -420 40 -480 {lab=VDD}
N 100 -420 100 -480 {lab=VDD}
N 0 420 0 480 {lab=VSS}
N 60 420 60 480 {lab=VSS}
N -240 200 -40 200 {lab=IREF}
N -40 200 -40 280 {lab=IREF}
N -100 320 -140 320 {lab=IREF}
N -140 320 -140 200 {lab=IREF}
N 0 280 0 -280 {lab=VBP}
N -60 -320 -60 -250 {lab=VBP}
N -60 -250 0 -250 {lab=VBP}
N 40 -280 40 -240 {lab=TAIL}
N 40 -240 440 -240 {lab=TAIL}
N 400 -240 400 -220 {lab=TAIL}
N 440 -240 440 -220 {lab=TAIL}
N 80 -280 80 -260 {lab=TAIL2}
N 80 -260 140 -260 {lab=TAIL2}
N 40 280 40 240 {lab=CMFB2}
N 40 240 100 240 {lab=CMFB2}
N 260 -150 320 -150 {lab=INP}
N 480 -150 540 -150 {lab=INN}
N 380 -80 380 80 {lab=X1}
N 420 -80 420 80 {lab=X2}
N 320 150 300 150 {lab=CMFB1}
N 480 150 560 150 {lab=CMFB1}
N 400 220 400 480 {lab=VSS}
N 440 220 440 480 {lab=VSS}
N 620 80 620 50 {lab=CMFB1}
N 620 50 660 50 {lab=CMFB1}
N 660 50 660 80 {lab=CMFB1}
N 720 150 740 150 {lab=CMFB1}
N 640 220 640 480 {lab=VSS}
N 680 220 680 480 {lab=VSS}
N 880 -230 880 -70 {lab=SUM1}
N 920 -70 920 -110 {lab=SUM1}
N 920 -110 880 -110 {lab=SUM1}
N 820 -270 800 -270 {lab=SUM1}
N 800 -270 800 -150 {lab=SUM1}
N 800 -150 880 -150 {lab=SUM1}
N 920 -230 920 -190 {lab=CMFB1}
N 920 -190 980 -190 {lab=CMFB1}
N 820 0 800 0 {lab=X1}
N 980 0 1000 0 {lab=X2}
N 900 70 900 480 {lab=VSS}
N 940 70 940 480 {lab=VSS}
N 900 -370 900 -480 {lab=VDD}
N 940 -370 940 -480 {lab=VDD}
N 1220 -20 1200 -20 {lab=X1}
N 1220 20 1200 20 {lab=X2}
N 1380 -20 1460 -20 {lab=Z1}
N 1380 20 1460 20 {lab=Z2}
N 1620 -20 1640 -20 {lab=OUTP}
N 1620 20 1640 20 {lab=OUTN}
N 1300 70 1300 480 {lab=VSS}
N 1540 70 1540 480 {lab=VSS}
N 1900 -320 1900 -480 {lab=VDD}
N 1960 -320 1960 -480 {lab=VDD}
N 1860 -180 1860 -140 {lab=CMFB2}
N 1860 -140 1780 -140 {lab=CMFB2}
N 1780 -140 1780 -220 {lab=CMFB2}
N 1780 -220 1800 -220 {lab=CMFB2}
N 1900 -180 1900 -80 {lab=OUTP}
N 1900 -80 1880 -80 {lab=OUTP}
N 1880 -80 1880 80 {lab=OUTP}
N 1940 -180 1940 -40 {lab=OUTN}
N 1940 -40 1920 -40 {lab=OUTN}
N 1920 -40 1920 80 {lab=OUTN}
N 1820 150 1800 150 {lab=X1}
N 1980 150 2000 150 {lab=X2}
N 1900 220 1900 480 {lab=VSS}
N 1940 220 1940 480 {lab=VSS}
N 2040 -100 2080 -100 {lab=OUTP}
N 2040 -60 2080 -60 {lab=OUTN}
N 2300 -230 2300 -200 {lab=VSS}
N 2220 -320 2200 -320 {lab=OUTP}
N 2220 -280 2200 -280 {lab=OUTN}
N 2380 -320 2420 -320 {lab=SENSE}
N 2380 -280 2420 -280 {lab=SENSE}
N 2420 -320 2420 -150 {lab=SENSE}
N 2420 -150 2520 -150 {lab=SENSE}
N 2680 -150 2740 -150 {lab=VOCM}
N 2600 -220 2600 -260 {lab=TAIL2}
N 2600 -260 2640 -260 {lab=TAIL2}
N 2640 -260 2640 -220 {lab=TAIL2}
N 2580 -80 2580 130 {lab=MIR2}
N 2520 170 2500 170 {lab=MIR2}
N 2500 170 2500 100 {lab=MIR2}
N 2500 100 2580 100 {lab=MIR2}
N 2620 -80 2620 -40 {lab=VSS}
N 2620 130 2620 90 {lab=CMFB2}
N 2620 90 2680 90 {lab=CMFB2}
N 2600 270 2600 480 {lab=VSS}
N 2640 270 2640 480 {lab=VSS}
C {tile/xschem/vt_mirror_p3.sym} 40 -350 0 0 {name=XTAIL cell=vt_mirror_p_w12_l8_u2x16x14_r4}
C {tile/xschem/vt_mirror_n3.sym} 0 350 0 0 {name=XBIAS cell=vt_mirror_n_w1_l2_u8x10x1_r1}
C {tile/xschem/vt_pair_p.sym} 400 -150 0 0 {name=XM1M2 cell=vt_pair_p_w12p5_l1p5_f16_r2}
C {tile/xschem/vt_pair_n.sym} 400 150 0 0 {name=XM3M4 cell=vt_pair_n_w3_l5_f8_r2}
C {tile/xschem/vt_pair_n.sym} 640 150 0 0 {name=XM13 cell=vt_pair_n_w3_l5_f4_r1}
C {tile/xschem/vt_mirror_p2.sym} 900 -300 0 0 {name=XM11M12 cell=vt_mirror_p_w4_l1_u9x8_r1}
C {tile/xschem/vt_pair_n.sym} 900 0 0 0 {name=XM9M10 cell=vt_pair_n_w3p5_l1_f4_r1}
C {tile/xschem/vt_resarray.sym} 1300 0 0 1 {name=XRZ cell=vt_resarray_w5p73_l12_u2x2}
C {tile/xschem/vt_caparray.sym} 1540 0 0 0 {name=XCC cell=vt_caparray_s8_u12x12}
C {tile/xschem/vt_mirror_p3.sym} 1900 -250 0 0 {name=XM7M8 cell=vt_mirror_p_w10_l1_u2x16x16_r1}
C {tile/xschem/vt_pair_n.sym} 1900 150 0 0 {name=XM5M6 cell=vt_pair_n_w3p5_l1_f64_r2}
C {tile/xschem/vt_resarray.sym} 2300 -300 0 0 {name=XRS cell=vt_resarray_w0p35_l46_u2x2}
C {tile/xschem/vt_pair_p.sym} 2600 -150 0 0 {name=XM15M16 cell=vt_pair_p_w10_l1_f8_r1}
C {tile/xschem/vt_mirror_n2.sym} 2600 200 0 0 {name=XM17M18 cell=vt_mirror_n_w2_l1_u2x4_r1}
C {ipin.sym} 260 -150 0 0 {name=p1 lab=INP}
C {ipin.sym} 540 -150 0 1 {name=p2 lab=INN}
C {opin.sym} 2080 -100 0 0 {name=p3 lab=OUTP}
C {opin.sym} 2080 -60 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 2740 -150 0 1 {name=p5 lab=VOCM}
C {ipin.sym} -240 200 0 0 {name=p6 lab=IREF}
C {iopin.sym} -200 -480 0 1 {name=p7 lab=VDD}
C {iopin.sym} -200 480 0 1 {name=p8 lab=VSS}
C {lab_pin.sym} 0 0 0 1 {name=l1 lab=VBP}
C {lab_pin.sym} 440 -240 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} 140 -260 0 1 {name=l3 lab=TAIL2}
C {lab_pin.sym} 100 240 0 1 {name=l4 lab=CMFB2}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=X1}
C {lab_pin.sym} 420 0 0 1 {name=l6 lab=X2}
C {lab_pin.sym} 300 150 0 0 {name=l7 lab=CMFB1}
C {lab_pin.sym} 640 50 1 0 {name=l8 lab=CMFB1}
C {lab_pin.sym} 740 150 0 1 {name=l9 lab=CMFB1}
C {lab_pin.sym} 520 150 3 0 {name=l37 lab=CMFB1}
C {lab_pin.sym} 800 -150 0 0 {name=l10 lab=SUM1}
C {lab_pin.sym} 980 -190 0 1 {name=l11 lab=CMFB1}
C {lab_pin.sym} 800 0 0 0 {name=l12 lab=X1}
C {lab_pin.sym} 1000 0 0 1 {name=l13 lab=X2}
C {lab_pin.sym} 1200 -20 0 0 {name=l14 lab=X1}
C {lab_pin.sym} 1200 20 0 0 {name=l15 lab=X2}
C {lab_pin.sym} 1420 -20 1 0 {name=l16 lab=Z1}
C {lab_pin.sym} 1420 20 3 0 {name=l17 lab=Z2}
C {lab_pin.sym} 1640 -20 0 1 {name=l18 lab=OUTP}
C {lab_pin.sym} 1640 20 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 1780 -140 0 0 {name=l20 lab=CMFB2}
C {lab_pin.sym} 1880 0 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 1920 20 0 1 {name=l22 lab=OUTN}
C {lab_pin.sym} 1800 150 0 0 {name=l23 lab=X1}
C {lab_pin.sym} 2000 150 0 1 {name=l24 lab=X2}
C {lab_pin.sym} 2040 -100 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 2040 -60 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 2300 -200 3 0 {name=l27 lab=VSS}
C {lab_pin.sym} 2200 -320 0 0 {name=l28 lab=OUTP}
C {lab_pin.sym} 2200 -280 0 0 {name=l29 lab=OUTN}
C {lab_pin.sym} 2470 -150 1 0 {name=l32 lab=SENSE}
C {lab_pin.sym} 2640 -260 0 1 {name=l33 lab=TAIL2}
C {lab_pin.sym} 2500 100 0 0 {name=l34 lab=MIR2}
C {lab_pin.sym} 2620 -40 3 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2680 90 0 1 {name=l36 lab=CMFB2}
