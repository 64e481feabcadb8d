magic
tech sky130A
magscale 1 2
timestamp 1798181260
<< nwell >>
rect -348 -860 2167 938
<< mvpmos >>
rect 78 0 178 84
rect 256 0 356 84
rect 434 0 534 84
rect 612 0 712 84
rect 790 0 890 84
rect 968 0 1068 84
rect 1146 0 1246 84
rect 1324 0 1424 84
rect 1502 0 1602 84
rect 1680 0 1780 84
<< mvpdiff >>
rect 0 72 78 84
rect 0 12 22 72
rect 56 12 78 72
rect 0 0 78 12
rect 178 72 256 84
rect 178 12 200 72
rect 234 12 256 72
rect 178 0 256 12
rect 356 72 434 84
rect 356 12 378 72
rect 412 12 434 72
rect 356 0 434 12
rect 534 72 612 84
rect 534 12 556 72
rect 590 12 612 72
rect 534 0 612 12
rect 712 72 790 84
rect 712 12 734 72
rect 768 12 790 72
rect 712 0 790 12
rect 890 72 968 84
rect 890 12 912 72
rect 946 12 968 72
rect 890 0 968 12
rect 1068 72 1146 84
rect 1068 12 1090 72
rect 1124 12 1146 72
rect 1068 0 1146 12
rect 1246 72 1324 84
rect 1246 12 1268 72
rect 1302 12 1324 72
rect 1246 0 1324 12
rect 1424 72 1502 84
rect 1424 12 1446 72
rect 1480 12 1502 72
rect 1424 0 1502 12
rect 1602 72 1680 84
rect 1602 12 1624 72
rect 1658 12 1680 72
rect 1602 0 1680 12
rect 1780 72 1858 84
rect 1780 12 1802 72
rect 1836 12 1858 72
rect 1780 0 1858 12
<< mvpdiffc >>
rect 22 12 56 72
rect 200 12 234 72
rect 378 12 412 72
rect 556 12 590 72
rect 734 12 768 72
rect 912 12 946 72
rect 1090 12 1124 72
rect 1268 12 1302 72
rect 1446 12 1480 72
rect 1624 12 1658 72
rect 1802 12 1836 72
<< mvnsubdiff >>
rect -282 848 2101 872
rect -282 814 -258 848
rect -224 814 -176 848
rect 1995 814 2043 848
rect 2077 814 2101 848
rect -282 790 2101 814
rect -282 766 -200 790
rect -282 -688 -258 766
rect -224 -688 -200 766
rect 2019 766 2101 790
rect -282 -712 -200 -688
rect 2019 -688 2043 766
rect 2077 -688 2101 766
rect 2019 -712 2101 -688
rect -282 -736 2101 -712
rect -282 -770 -258 -736
rect -224 -770 -176 -736
rect 1995 -770 2043 -736
rect 2077 -770 2101 -736
rect -282 -794 2101 -770
<< mvnsubdiffcont >>
rect -258 814 -224 848
rect -176 814 1995 848
rect 2043 814 2077 848
rect -258 -688 -224 766
rect 2043 -688 2077 766
rect -258 -770 -224 -736
rect -176 -770 1995 -736
rect 2043 -770 2077 -736
<< poly >>
rect 78 178 178 194
rect 78 144 111 178
rect 145 144 178 178
rect 78 84 178 144
rect 256 178 356 194
rect 256 144 289 178
rect 323 144 356 178
rect 256 84 356 144
rect 434 178 534 194
rect 434 144 467 178
rect 501 144 534 178
rect 434 84 534 144
rect 612 178 712 194
rect 612 144 645 178
rect 679 144 712 178
rect 612 84 712 144
rect 790 178 890 194
rect 790 144 823 178
rect 857 144 890 178
rect 790 84 890 144
rect 968 178 1068 194
rect 968 144 1001 178
rect 1035 144 1068 178
rect 968 84 1068 144
rect 1146 178 1246 194
rect 1146 144 1179 178
rect 1213 144 1246 178
rect 1146 84 1246 144
rect 1324 178 1424 194
rect 1324 144 1357 178
rect 1391 144 1424 178
rect 1324 84 1424 144
rect 1502 178 1602 194
rect 1502 144 1535 178
rect 1569 144 1602 178
rect 1502 84 1602 144
rect 1680 178 1780 194
rect 1680 144 1713 178
rect 1747 144 1780 178
rect 1680 84 1780 144
rect 78 -40 178 0
rect 256 -40 356 0
rect 434 -40 534 0
rect 612 -40 712 0
rect 790 -40 890 0
rect 968 -40 1068 0
rect 1146 -40 1246 0
rect 1324 -40 1424 0
rect 1502 -40 1602 0
rect 1680 -40 1780 0
<< polycont >>
rect 111 144 145 178
rect 289 144 323 178
rect 467 144 501 178
rect 645 144 679 178
rect 823 144 857 178
rect 1001 144 1035 178
rect 1179 144 1213 178
rect 1357 144 1391 178
rect 1535 144 1569 178
rect 1713 144 1747 178
<< locali >>
rect -282 848 2101 872
rect -282 814 -258 848
rect -224 814 -176 848
rect 1995 814 2043 848
rect 2077 814 2101 848
rect -282 790 2101 814
rect -282 766 -200 790
rect -282 -688 -258 766
rect -224 -688 -200 766
rect 2019 766 2101 790
rect 22 178 234 194
rect 22 144 111 178
rect 145 144 234 178
rect 22 128 234 144
rect 289 178 323 194
rect 289 128 323 144
rect 467 178 501 194
rect 467 128 501 144
rect 645 178 679 194
rect 645 128 679 144
rect 823 178 857 194
rect 823 128 857 144
rect 1001 178 1035 194
rect 1001 128 1035 144
rect 1179 178 1213 194
rect 1179 128 1213 144
rect 1357 178 1391 194
rect 1357 128 1391 144
rect 1535 178 1569 194
rect 1535 128 1569 144
rect 1624 178 1836 194
rect 1624 144 1713 178
rect 1747 144 1836 178
rect 1624 128 1836 144
rect 22 72 56 128
rect 22 -4 56 12
rect 200 72 234 128
rect 200 -4 234 12
rect 378 72 412 88
rect 378 -4 412 12
rect 556 72 590 88
rect 556 -4 590 12
rect 734 72 768 88
rect 734 -4 768 12
rect 912 72 946 88
rect 912 -4 946 12
rect 1090 72 1124 88
rect 1090 -4 1124 12
rect 1268 72 1302 88
rect 1268 -4 1302 12
rect 1446 72 1480 88
rect 1446 -4 1480 12
rect 1624 72 1658 128
rect 1624 -4 1658 12
rect 1802 72 1836 128
rect 1802 -4 1836 12
rect -282 -712 -200 -688
rect 2019 -688 2043 766
rect 2077 -688 2101 766
rect 2019 -712 2101 -688
rect -282 -736 2101 -712
rect -282 -770 -258 -736
rect -224 -770 -176 -736
rect 1995 -770 2043 -736
rect 2077 -770 2101 -736
rect -282 -794 2101 -770
<< viali >>
rect -258 814 -224 848
rect -176 814 1995 848
rect 2043 814 2077 848
rect -258 -688 -224 766
rect 289 144 323 178
rect 467 144 501 178
rect 645 144 679 178
rect 823 144 857 178
rect 1001 144 1035 178
rect 1179 144 1213 178
rect 1357 144 1391 178
rect 1535 144 1569 178
rect 22 12 56 72
rect 200 12 234 72
rect 378 12 412 72
rect 556 12 590 72
rect 734 12 768 72
rect 912 12 946 72
rect 1090 12 1124 72
rect 1268 12 1302 72
rect 1446 12 1480 72
rect 1624 12 1658 72
rect 1802 12 1836 72
rect 2043 -688 2077 766
rect -258 -770 -224 -736
rect -176 -770 1995 -736
rect 2043 -770 2077 -736
<< metal1 >>
rect -282 848 2101 872
rect -282 814 -258 848
rect -224 814 -176 848
rect 1995 814 2043 848
rect 2077 814 2101 848
rect -282 790 2101 814
rect -282 766 -200 790
rect -282 -688 -258 766
rect -224 -688 -200 766
rect 2019 766 2101 790
rect 630 584 694 590
rect 630 532 636 584
rect 688 532 694 584
rect 630 526 694 532
rect 808 584 872 590
rect 808 532 814 584
rect 866 532 872 584
rect 808 526 872 532
rect 986 584 1050 590
rect 986 532 992 584
rect 1044 532 1050 584
rect 986 526 1050 532
rect 1164 584 1228 590
rect 1164 532 1170 584
rect 1222 532 1228 584
rect 1164 526 1228 532
rect 274 444 338 450
rect 274 392 280 444
rect 332 392 338 444
rect 274 386 338 392
rect 452 444 516 450
rect 452 392 458 444
rect 510 392 516 444
rect 452 386 516 392
rect 283 178 329 386
rect 283 144 289 178
rect 323 144 329 178
rect 283 132 329 144
rect 461 178 507 386
rect 461 144 467 178
rect 501 144 507 178
rect 461 132 507 144
rect 639 178 685 526
rect 639 144 645 178
rect 679 144 685 178
rect 639 132 685 144
rect 817 178 863 526
rect 817 144 823 178
rect 857 144 863 178
rect 817 132 863 144
rect 995 178 1041 526
rect 995 144 1001 178
rect 1035 144 1041 178
rect 995 132 1041 144
rect 1173 178 1219 526
rect 1342 444 1406 450
rect 1342 392 1348 444
rect 1400 392 1406 444
rect 1342 386 1406 392
rect 1520 444 1584 450
rect 1520 392 1526 444
rect 1578 392 1584 444
rect 1520 386 1584 392
rect 1173 144 1179 178
rect 1213 144 1219 178
rect 1173 132 1219 144
rect 1351 178 1397 386
rect 1351 144 1357 178
rect 1391 144 1397 178
rect 1351 132 1397 144
rect 1529 178 1575 386
rect 1529 144 1535 178
rect 1569 144 1575 178
rect 1529 132 1575 144
rect 16 72 62 84
rect 16 12 22 72
rect 56 12 62 72
rect 16 0 62 12
rect 194 72 240 84
rect 194 12 200 72
rect 234 12 240 72
rect 194 -168 240 12
rect 372 72 418 84
rect 372 12 378 72
rect 412 12 418 72
rect 185 -174 249 -168
rect 185 -226 191 -174
rect 243 -226 249 -174
rect 185 -232 249 -226
rect 372 -308 418 12
rect 550 72 596 84
rect 550 12 556 72
rect 590 12 596 72
rect 550 -168 596 12
rect 728 72 774 84
rect 728 12 734 72
rect 768 12 774 72
rect 541 -174 605 -168
rect 541 -226 547 -174
rect 599 -226 605 -174
rect 541 -232 605 -226
rect 363 -314 427 -308
rect 363 -366 369 -314
rect 421 -366 427 -314
rect 363 -372 427 -366
rect 728 -448 774 12
rect 906 72 952 84
rect 906 12 912 72
rect 946 12 952 72
rect 906 -168 952 12
rect 1084 72 1130 84
rect 1084 12 1090 72
rect 1124 12 1130 72
rect 897 -174 961 -168
rect 897 -226 903 -174
rect 955 -226 961 -174
rect 897 -232 961 -226
rect 1084 -448 1130 12
rect 1262 72 1308 84
rect 1262 12 1268 72
rect 1302 12 1308 72
rect 1262 -168 1308 12
rect 1440 72 1486 84
rect 1440 12 1446 72
rect 1480 12 1486 72
rect 1253 -174 1317 -168
rect 1253 -226 1259 -174
rect 1311 -226 1317 -174
rect 1253 -232 1317 -226
rect 1440 -308 1486 12
rect 1618 72 1664 84
rect 1618 12 1624 72
rect 1658 12 1664 72
rect 1618 -168 1664 12
rect 1796 72 1842 84
rect 1796 12 1802 72
rect 1836 12 1842 72
rect 1796 0 1842 12
rect 1609 -174 1673 -168
rect 1609 -226 1615 -174
rect 1667 -226 1673 -174
rect 1609 -232 1673 -226
rect 1431 -314 1495 -308
rect 1431 -366 1437 -314
rect 1489 -366 1495 -314
rect 1431 -372 1495 -366
rect 719 -454 783 -448
rect 719 -506 725 -454
rect 777 -506 783 -454
rect 719 -512 783 -506
rect 1075 -454 1139 -448
rect 1075 -506 1081 -454
rect 1133 -506 1139 -454
rect 1075 -512 1139 -506
rect -282 -712 -200 -688
rect 2019 -688 2043 766
rect 2077 -688 2101 766
rect 2019 -712 2101 -688
rect -282 -736 2101 -712
rect -282 -770 -258 -736
rect -224 -770 -176 -736
rect 1995 -770 2043 -736
rect 2077 -770 2101 -736
rect -282 -794 2101 -770
<< via1 >>
rect 636 532 688 584
rect 814 532 866 584
rect 992 532 1044 584
rect 1170 532 1222 584
rect 280 392 332 444
rect 458 392 510 444
rect 1348 392 1400 444
rect 1526 392 1578 444
rect 191 -226 243 -174
rect 547 -226 599 -174
rect 369 -366 421 -314
rect 903 -226 955 -174
rect 1259 -226 1311 -174
rect 1615 -226 1667 -174
rect 1437 -366 1489 -314
rect 725 -506 777 -454
rect 1081 -506 1133 -454
<< metal2 >>
rect 185 584 1584 590
rect 185 532 636 584
rect 688 532 814 584
rect 866 532 992 584
rect 1044 532 1170 584
rect 1222 532 1584 584
rect 185 526 1584 532
rect 185 444 1584 450
rect 185 392 280 444
rect 332 392 458 444
rect 510 392 1348 444
rect 1400 392 1526 444
rect 1578 392 1584 444
rect 185 386 1584 392
rect 185 -174 1673 -168
rect 185 -226 191 -174
rect 243 -226 547 -174
rect 599 -226 903 -174
rect 955 -226 1259 -174
rect 1311 -226 1615 -174
rect 1667 -226 1673 -174
rect 185 -232 1673 -226
rect 185 -314 1673 -308
rect 185 -366 369 -314
rect 421 -366 1437 -314
rect 1489 -366 1673 -314
rect 185 -372 1673 -366
rect 185 -454 1673 -448
rect 185 -506 725 -454
rect 777 -506 1081 -454
rect 1133 -506 1673 -454
rect 185 -512 1673 -506
<< labels >>
flabel metal2 185 -372 249 -308 0 FreeSans 0 0 0 0 DA
port 1 nsew
flabel metal2 185 -512 249 -448 0 FreeSans 0 0 0 0 DB
port 2 nsew
flabel metal2 185 386 249 450 0 FreeSans 0 0 0 0 GA
port 3 nsew
flabel metal2 185 526 249 590 0 FreeSans 0 0 0 0 GB
port 4 nsew
flabel metal2 185 -232 249 -168 0 FreeSans 0 0 0 0 S
port 5 nsew
flabel metal1 -282 -794 -200 -712 0 FreeSans 0 0 0 0 B
port 6 nsew
flabel metal1 200 0 234 84 0 FreeSans 0 0 0 0 vt_pdum_w0p42_l0p5_0.S
flabel metal1 1624 0 1658 84 0 FreeSans 0 0 0 0 vt_pdum_w0p42_l0p5_1.S
flabel metal1 200 0 234 84 0 FreeSans 0 0 0 0 vt_pfet_w0p42_l0p5_0.S
flabel metal1 378 0 412 84 0 FreeSans 0 0 0 0 vt_pfet_w0p42_l0p5_0.D
flabel metal1 556 0 590 84 0 FreeSans 0 0 0 0 vt_pfet_w0p42_l0p5_1.S
flabel metal1 734 0 768 84 0 FreeSans 0 0 0 0 vt_pfet_w0p42_l0p5_1.D
flabel metal1 912 0 946 84 0 FreeSans 0 0 0 0 vt_pfet_w0p42_l0p5_2.S
flabel metal1 1090 0 1124 84 0 FreeSans 0 0 0 0 vt_pfet_w0p42_l0p5_2.D
flabel metal1 1268 0 1302 84 0 FreeSans 0 0 0 0 vt_pfet_w0p42_l0p5_3.S
flabel metal1 1446 0 1480 84 0 FreeSans 0 0 0 0 vt_pfet_w0p42_l0p5_3.D
<< end >>
