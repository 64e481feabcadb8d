magic
tech sky130A
magscale 1 2
timestamp 1798175851
<< mvnmos >>
rect 78 0 478 1000
rect 556 0 956 1000
rect 1034 0 1434 1000
rect 1512 0 1912 1000
rect 1990 0 2390 1000
rect 2468 0 2868 1000
rect 2946 0 3346 1000
rect 3424 0 3824 1000
rect 3902 0 4302 1000
rect 4380 0 4780 1000
rect 4858 0 5258 1000
rect 5336 0 5736 1000
<< mvndiff >>
rect 0 988 78 1000
rect 0 12 22 988
rect 56 12 78 988
rect 0 0 78 12
rect 478 988 556 1000
rect 478 12 500 988
rect 534 12 556 988
rect 478 0 556 12
rect 956 988 1034 1000
rect 956 12 978 988
rect 1012 12 1034 988
rect 956 0 1034 12
rect 1434 988 1512 1000
rect 1434 12 1456 988
rect 1490 12 1512 988
rect 1434 0 1512 12
rect 1912 988 1990 1000
rect 1912 12 1934 988
rect 1968 12 1990 988
rect 1912 0 1990 12
rect 2390 988 2468 1000
rect 2390 12 2412 988
rect 2446 12 2468 988
rect 2390 0 2468 12
rect 2868 988 2946 1000
rect 2868 12 2890 988
rect 2924 12 2946 988
rect 2868 0 2946 12
rect 3346 988 3424 1000
rect 3346 12 3368 988
rect 3402 12 3424 988
rect 3346 0 3424 12
rect 3824 988 3902 1000
rect 3824 12 3846 988
rect 3880 12 3902 988
rect 3824 0 3902 12
rect 4302 988 4380 1000
rect 4302 12 4324 988
rect 4358 12 4380 988
rect 4302 0 4380 12
rect 4780 988 4858 1000
rect 4780 12 4802 988
rect 4836 12 4858 988
rect 4780 0 4858 12
rect 5258 988 5336 1000
rect 5258 12 5280 988
rect 5314 12 5336 988
rect 5258 0 5336 12
rect 5736 988 5814 1000
rect 5736 12 5758 988
rect 5792 12 5814 988
rect 5736 0 5814 12
<< mvndiffc >>
rect 22 12 56 988
rect 500 12 534 988
rect 978 12 1012 988
rect 1456 12 1490 988
rect 1934 12 1968 988
rect 2412 12 2446 988
rect 2890 12 2924 988
rect 3368 12 3402 988
rect 3846 12 3880 988
rect 4324 12 4358 988
rect 4802 12 4836 988
rect 5280 12 5314 988
rect 5758 12 5792 988
<< mvpsubdiff >>
rect -282 1624 6057 1648
rect -282 1590 -258 1624
rect -224 1590 -176 1624
rect 5951 1590 5999 1624
rect 6033 1590 6057 1624
rect -282 1566 6057 1590
rect -282 1542 -200 1566
rect -282 -688 -258 1542
rect -224 -688 -200 1542
rect 5975 1542 6057 1566
rect -282 -712 -200 -688
rect 5975 -688 5999 1542
rect 6033 -688 6057 1542
rect 5975 -712 6057 -688
rect -282 -736 6057 -712
rect -282 -770 -258 -736
rect -224 -770 -176 -736
rect 5951 -770 5999 -736
rect 6033 -770 6057 -736
rect -282 -794 6057 -770
<< mvpsubdiffcont >>
rect -258 1590 -224 1624
rect -176 1590 5951 1624
rect 5999 1590 6033 1624
rect -258 -688 -224 1542
rect 5999 -688 6033 1542
rect -258 -770 -224 -736
rect -176 -770 5951 -736
rect 5999 -770 6033 -736
<< poly >>
rect 78 1094 478 1110
rect 78 1060 261 1094
rect 295 1060 478 1094
rect 78 1000 478 1060
rect 556 1094 956 1110
rect 556 1060 739 1094
rect 773 1060 956 1094
rect 556 1000 956 1060
rect 1034 1094 1434 1110
rect 1034 1060 1217 1094
rect 1251 1060 1434 1094
rect 1034 1000 1434 1060
rect 1512 1094 1912 1110
rect 1512 1060 1695 1094
rect 1729 1060 1912 1094
rect 1512 1000 1912 1060
rect 1990 1094 2390 1110
rect 1990 1060 2173 1094
rect 2207 1060 2390 1094
rect 1990 1000 2390 1060
rect 2468 1094 2868 1110
rect 2468 1060 2651 1094
rect 2685 1060 2868 1094
rect 2468 1000 2868 1060
rect 2946 1094 3346 1110
rect 2946 1060 3129 1094
rect 3163 1060 3346 1094
rect 2946 1000 3346 1060
rect 3424 1094 3824 1110
rect 3424 1060 3607 1094
rect 3641 1060 3824 1094
rect 3424 1000 3824 1060
rect 3902 1094 4302 1110
rect 3902 1060 4085 1094
rect 4119 1060 4302 1094
rect 3902 1000 4302 1060
rect 4380 1094 4780 1110
rect 4380 1060 4563 1094
rect 4597 1060 4780 1094
rect 4380 1000 4780 1060
rect 4858 1094 5258 1110
rect 4858 1060 5041 1094
rect 5075 1060 5258 1094
rect 4858 1000 5258 1060
rect 5336 1094 5736 1110
rect 5336 1060 5519 1094
rect 5553 1060 5736 1094
rect 5336 1000 5736 1060
rect 78 -40 478 0
rect 556 -40 956 0
rect 1034 -40 1434 0
rect 1512 -40 1912 0
rect 1990 -40 2390 0
rect 2468 -40 2868 0
rect 2946 -40 3346 0
rect 3424 -40 3824 0
rect 3902 -40 4302 0
rect 4380 -40 4780 0
rect 4858 -40 5258 0
rect 5336 -40 5736 0
<< polycont >>
rect 261 1060 295 1094
rect 739 1060 773 1094
rect 1217 1060 1251 1094
rect 1695 1060 1729 1094
rect 2173 1060 2207 1094
rect 2651 1060 2685 1094
rect 3129 1060 3163 1094
rect 3607 1060 3641 1094
rect 4085 1060 4119 1094
rect 4563 1060 4597 1094
rect 5041 1060 5075 1094
rect 5519 1060 5553 1094
<< locali >>
rect -282 1624 6057 1648
rect -282 1590 -258 1624
rect -224 1590 -176 1624
rect 5951 1590 5999 1624
rect 6033 1590 6057 1624
rect -282 1566 6057 1590
rect -282 1542 -200 1566
rect -282 -688 -258 1542
rect -224 -688 -200 1542
rect 5975 1542 6057 1566
rect 22 1094 534 1110
rect 22 1060 261 1094
rect 295 1060 534 1094
rect 22 1044 534 1060
rect 739 1094 773 1110
rect 739 1044 773 1060
rect 1217 1094 1251 1110
rect 1217 1044 1251 1060
rect 1695 1094 1729 1110
rect 1695 1044 1729 1060
rect 2173 1094 2207 1110
rect 2173 1044 2207 1060
rect 2651 1094 2685 1110
rect 2651 1044 2685 1060
rect 3129 1094 3163 1110
rect 3129 1044 3163 1060
rect 3607 1094 3641 1110
rect 3607 1044 3641 1060
rect 4085 1094 4119 1110
rect 4085 1044 4119 1060
rect 4563 1094 4597 1110
rect 4563 1044 4597 1060
rect 5041 1094 5075 1110
rect 5041 1044 5075 1060
rect 5280 1094 5792 1110
rect 5280 1060 5519 1094
rect 5553 1060 5792 1094
rect 5280 1044 5792 1060
rect 22 988 56 1044
rect 22 -4 56 12
rect 500 988 534 1044
rect 500 -4 534 12
rect 978 988 1012 1004
rect 978 -4 1012 12
rect 1456 988 1490 1004
rect 1456 -4 1490 12
rect 1934 988 1968 1004
rect 1934 -4 1968 12
rect 2412 988 2446 1004
rect 2412 -4 2446 12
rect 2890 988 2924 1004
rect 2890 -4 2924 12
rect 3368 988 3402 1004
rect 3368 -4 3402 12
rect 3846 988 3880 1004
rect 3846 -4 3880 12
rect 4324 988 4358 1004
rect 4324 -4 4358 12
rect 4802 988 4836 1004
rect 4802 -4 4836 12
rect 5280 988 5314 1044
rect 5280 -4 5314 12
rect 5758 988 5792 1044
rect 5758 -4 5792 12
rect -282 -712 -200 -688
rect 5975 -688 5999 1542
rect 6033 -688 6057 1542
rect 5975 -712 6057 -688
rect -282 -736 6057 -712
rect -282 -770 -258 -736
rect -224 -770 -176 -736
rect 5951 -770 5999 -736
rect 6033 -770 6057 -736
rect -282 -794 6057 -770
<< viali >>
rect -258 1590 -224 1624
rect -176 1590 5951 1624
rect 5999 1590 6033 1624
rect -258 -688 -224 1542
rect 739 1060 773 1094
rect 1217 1060 1251 1094
rect 1695 1060 1729 1094
rect 2173 1060 2207 1094
rect 2651 1060 2685 1094
rect 3129 1060 3163 1094
rect 3607 1060 3641 1094
rect 4085 1060 4119 1094
rect 4563 1060 4597 1094
rect 5041 1060 5075 1094
rect 22 12 56 988
rect 500 12 534 988
rect 978 12 1012 988
rect 1456 12 1490 988
rect 1934 12 1968 988
rect 2412 12 2446 988
rect 2890 12 2924 988
rect 3368 12 3402 988
rect 3846 12 3880 988
rect 4324 12 4358 988
rect 4802 12 4836 988
rect 5280 12 5314 988
rect 5758 12 5792 988
rect 5999 -688 6033 1542
rect -258 -770 -224 -736
rect -176 -770 5951 -736
rect 5999 -770 6033 -736
<< metal1 >>
rect -282 1624 6057 1648
rect -282 1590 -258 1624
rect -224 1590 -176 1624
rect 5951 1590 5999 1624
rect 6033 1590 6057 1624
rect -282 1566 6057 1590
rect -282 1542 -200 1566
rect -282 -688 -258 1542
rect -224 -688 -200 1542
rect 5975 1542 6057 1566
rect 724 1360 788 1366
rect 724 1308 730 1360
rect 782 1308 788 1360
rect 724 1302 788 1308
rect 1202 1360 1266 1366
rect 1202 1308 1208 1360
rect 1260 1308 1266 1360
rect 1202 1302 1266 1308
rect 1680 1360 1744 1366
rect 1680 1308 1686 1360
rect 1738 1308 1744 1360
rect 1680 1302 1744 1308
rect 2158 1360 2222 1366
rect 2158 1308 2164 1360
rect 2216 1308 2222 1360
rect 2158 1302 2222 1308
rect 2636 1360 2700 1366
rect 2636 1308 2642 1360
rect 2694 1308 2700 1360
rect 2636 1302 2700 1308
rect 3114 1360 3178 1366
rect 3114 1308 3120 1360
rect 3172 1308 3178 1360
rect 3114 1302 3178 1308
rect 3592 1360 3656 1366
rect 3592 1308 3598 1360
rect 3650 1308 3656 1360
rect 3592 1302 3656 1308
rect 4070 1360 4134 1366
rect 4070 1308 4076 1360
rect 4128 1308 4134 1360
rect 4070 1302 4134 1308
rect 4548 1360 4612 1366
rect 4548 1308 4554 1360
rect 4606 1308 4612 1360
rect 4548 1302 4612 1308
rect 5026 1360 5090 1366
rect 5026 1308 5032 1360
rect 5084 1308 5090 1360
rect 5026 1302 5090 1308
rect 733 1094 779 1302
rect 733 1060 739 1094
rect 773 1060 779 1094
rect 733 1048 779 1060
rect 1211 1094 1257 1302
rect 1211 1060 1217 1094
rect 1251 1060 1257 1094
rect 1211 1048 1257 1060
rect 1689 1094 1735 1302
rect 1689 1060 1695 1094
rect 1729 1060 1735 1094
rect 1689 1048 1735 1060
rect 2167 1094 2213 1302
rect 2167 1060 2173 1094
rect 2207 1060 2213 1094
rect 2167 1048 2213 1060
rect 2645 1094 2691 1302
rect 2645 1060 2651 1094
rect 2685 1060 2691 1094
rect 2645 1048 2691 1060
rect 3123 1094 3169 1302
rect 3123 1060 3129 1094
rect 3163 1060 3169 1094
rect 3123 1048 3169 1060
rect 3601 1094 3647 1302
rect 3601 1060 3607 1094
rect 3641 1060 3647 1094
rect 3601 1048 3647 1060
rect 4079 1094 4125 1302
rect 4079 1060 4085 1094
rect 4119 1060 4125 1094
rect 4079 1048 4125 1060
rect 4557 1094 4603 1302
rect 4557 1060 4563 1094
rect 4597 1060 4603 1094
rect 4557 1048 4603 1060
rect 5035 1094 5081 1302
rect 5035 1060 5041 1094
rect 5075 1060 5081 1094
rect 5035 1048 5081 1060
rect 16 988 62 1000
rect 16 12 22 988
rect 56 12 62 988
rect 16 0 62 12
rect 494 988 540 1000
rect 494 12 500 988
rect 534 12 540 988
rect 494 -168 540 12
rect 972 988 1018 1000
rect 972 12 978 988
rect 1012 12 1018 988
rect 485 -174 549 -168
rect 485 -226 491 -174
rect 543 -226 549 -174
rect 485 -232 549 -226
rect 972 -448 1018 12
rect 1450 988 1496 1000
rect 1450 12 1456 988
rect 1490 12 1496 988
rect 1450 -168 1496 12
rect 1928 988 1974 1000
rect 1928 12 1934 988
rect 1968 12 1974 988
rect 1441 -174 1505 -168
rect 1441 -226 1447 -174
rect 1499 -226 1505 -174
rect 1441 -232 1505 -226
rect 1928 -448 1974 12
rect 2406 988 2452 1000
rect 2406 12 2412 988
rect 2446 12 2452 988
rect 2406 -168 2452 12
rect 2884 988 2930 1000
rect 2884 12 2890 988
rect 2924 12 2930 988
rect 2397 -174 2461 -168
rect 2397 -226 2403 -174
rect 2455 -226 2461 -174
rect 2397 -232 2461 -226
rect 2884 -308 2930 12
rect 3362 988 3408 1000
rect 3362 12 3368 988
rect 3402 12 3408 988
rect 3362 -168 3408 12
rect 3840 988 3886 1000
rect 3840 12 3846 988
rect 3880 12 3886 988
rect 3353 -174 3417 -168
rect 3353 -226 3359 -174
rect 3411 -226 3417 -174
rect 3353 -232 3417 -226
rect 2875 -314 2939 -308
rect 2875 -366 2881 -314
rect 2933 -366 2939 -314
rect 2875 -372 2939 -366
rect 3840 -448 3886 12
rect 4318 988 4364 1000
rect 4318 12 4324 988
rect 4358 12 4364 988
rect 4318 -168 4364 12
rect 4796 988 4842 1000
rect 4796 12 4802 988
rect 4836 12 4842 988
rect 4309 -174 4373 -168
rect 4309 -226 4315 -174
rect 4367 -226 4373 -174
rect 4309 -232 4373 -226
rect 4796 -448 4842 12
rect 5274 988 5320 1000
rect 5274 12 5280 988
rect 5314 12 5320 988
rect 5274 -168 5320 12
rect 5752 988 5798 1000
rect 5752 12 5758 988
rect 5792 12 5798 988
rect 5752 0 5798 12
rect 5265 -174 5329 -168
rect 5265 -226 5271 -174
rect 5323 -226 5329 -174
rect 5265 -232 5329 -226
rect 963 -454 1027 -448
rect 963 -506 969 -454
rect 1021 -506 1027 -454
rect 963 -512 1027 -506
rect 1919 -454 1983 -448
rect 1919 -506 1925 -454
rect 1977 -506 1983 -454
rect 1919 -512 1983 -506
rect 3831 -454 3895 -448
rect 3831 -506 3837 -454
rect 3889 -506 3895 -454
rect 3831 -512 3895 -506
rect 4787 -454 4851 -448
rect 4787 -506 4793 -454
rect 4845 -506 4851 -454
rect 4787 -512 4851 -506
rect -282 -712 -200 -688
rect 5975 -688 5999 1542
rect 6033 -688 6057 1542
rect 5975 -712 6057 -688
rect -282 -736 6057 -712
rect -282 -770 -258 -736
rect -224 -770 -176 -736
rect 5951 -770 5999 -736
rect 6033 -770 6057 -736
rect -282 -794 6057 -770
<< via1 >>
rect 730 1308 782 1360
rect 1208 1308 1260 1360
rect 1686 1308 1738 1360
rect 2164 1308 2216 1360
rect 2642 1308 2694 1360
rect 3120 1308 3172 1360
rect 3598 1308 3650 1360
rect 4076 1308 4128 1360
rect 4554 1308 4606 1360
rect 5032 1308 5084 1360
rect 491 -226 543 -174
rect 1447 -226 1499 -174
rect 2403 -226 2455 -174
rect 3359 -226 3411 -174
rect 2881 -366 2933 -314
rect 4315 -226 4367 -174
rect 5271 -226 5323 -174
rect 969 -506 1021 -454
rect 1925 -506 1977 -454
rect 3837 -506 3889 -454
rect 4793 -506 4845 -454
<< metal2 >>
rect 485 1360 5090 1366
rect 485 1308 730 1360
rect 782 1308 1208 1360
rect 1260 1308 1686 1360
rect 1738 1308 2164 1360
rect 2216 1308 2642 1360
rect 2694 1308 3120 1360
rect 3172 1308 3598 1360
rect 3650 1308 4076 1360
rect 4128 1308 4554 1360
rect 4606 1308 5032 1360
rect 5084 1308 5090 1360
rect 485 1302 5090 1308
rect 485 -174 5329 -168
rect 485 -226 491 -174
rect 543 -226 1447 -174
rect 1499 -226 2403 -174
rect 2455 -226 3359 -174
rect 3411 -226 4315 -174
rect 4367 -226 5271 -174
rect 5323 -226 5329 -174
rect 485 -232 5329 -226
rect 485 -314 5329 -308
rect 485 -366 2881 -314
rect 2933 -366 5329 -314
rect 485 -372 5329 -366
rect 485 -454 5329 -448
rect 485 -506 969 -454
rect 1021 -506 1925 -454
rect 1977 -506 3837 -454
rect 3889 -506 4793 -454
rect 4845 -506 5329 -454
rect 485 -512 5329 -506
<< labels >>
flabel metal2 485 -372 549 -308 0 FreeSans 0 0 0 0 DA
port 1 nsew
flabel metal2 485 -512 549 -448 0 FreeSans 0 0 0 0 DB
port 2 nsew
flabel metal2 485 1302 549 1366 0 FreeSans 0 0 0 0 G
port 3 nsew
flabel metal2 485 -232 549 -168 0 FreeSans 0 0 0 0 S
port 4 nsew
flabel metal1 -282 -794 -200 -712 0 FreeSans 0 0 0 0 B
port 5 nsew
flabel metal1 2412 0 2446 1000 0 FreeSans 0 0 0 0 vt_nfet_w5_l2_2.S
flabel metal1 2890 0 2924 1000 0 FreeSans 0 0 0 0 vt_nfet_w5_l2_2.D
flabel metal1 1456 0 1490 1000 0 FreeSans 0 0 0 0 vt_nfet_w5_l2_1.S
flabel metal1 1934 0 1968 1000 0 FreeSans 0 0 0 0 vt_nfet_w5_l2_1.D
flabel metal1 500 0 534 1000 0 FreeSans 0 0 0 0 vt_nfet_w5_l2_0.S
flabel metal1 978 0 1012 1000 0 FreeSans 0 0 0 0 vt_nfet_w5_l2_0.D
flabel metal1 500 0 534 1000 0 FreeSans 0 0 0 0 vt_ndum_w5_l2_0.S
flabel metal1 4324 0 4358 1000 0 FreeSans 0 0 0 0 vt_nfet_w5_l2_4.S
flabel metal1 4802 0 4836 1000 0 FreeSans 0 0 0 0 vt_nfet_w5_l2_4.D
flabel metal1 3368 0 3402 1000 0 FreeSans 0 0 0 0 vt_nfet_w5_l2_3.S
flabel metal1 3846 0 3880 1000 0 FreeSans 0 0 0 0 vt_nfet_w5_l2_3.D
flabel metal1 5280 0 5314 1000 0 FreeSans 0 0 0 0 vt_ndum_w5_l2_1.S
<< end >>
