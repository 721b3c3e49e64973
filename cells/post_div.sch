v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 100 0 0 {name=p1 lab=ckv_d}
C {devices/ipin.sym} -400 160 0 0 {name=p2 lab=sel[1:0]}
C {devices/ipin.sym} -400 220 0 0 {name=p3 lab=rst}
C {devices/opin.sym} -200 280 0 0 {name=p4 lab=clk_out}
C {devices/iopin.sym} -200 340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mc0_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 320 330 2 0 {name=l2 lab=c0_a}
C {devices/lab_pin.sym} 280 300 0 0 {name=l3 lab=d0}
C {devices/lab_pin.sym} 320 300 2 0 {name=l4 lab=vdd}
T {data pmos at 2x nmos, two in series} 345 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 300 0 0 {name=Mc0_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 270 2 0 {name=l5 lab=c0_a}
C {devices/lab_pin.sym} 580 330 2 0 {name=l6 lab=c0_x}
C {devices/lab_pin.sym} 540 300 0 0 {name=l7 lab=ckv_d}
C {devices/lab_pin.sym} 580 300 2 0 {name=l8 lab=vdd}
T {clocked pmos, same as data pmos} 605 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 300 0 0 {name=Mc0_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 270 2 0 {name=l9 lab=c0_x}
C {devices/lab_pin.sym} 840 330 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 800 300 0 0 {name=l11 lab=d0}
C {devices/lab_pin.sym} 840 300 2 0 {name=l12 lab=vss}
T {single nmos, half the pmos stack} 865 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 300 0 0 {name=Mc0_4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1100 330 2 0 {name=l14 lab=c0_y}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l15 lab=ckv_d}
C {devices/lab_pin.sym} 1100 300 2 0 {name=l16 lab=vdd}
T {precharge pmos, ample for a 2 fF node} 1125 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 300 0 0 {name=Mc0_5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 270 2 0 {name=l17 lab=c0_y}
C {devices/lab_pin.sym} 1360 330 2 0 {name=l18 lab=c0_b}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l19 lab=c0_x}
C {devices/lab_pin.sym} 1360 300 2 0 {name=l20 lab=vss}
T {wide evaluate stack keeps the qb glitch short} 1385 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Mc0_6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l21 lab=c0_b}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l23 lab=ckv_d}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l24 lab=vss}
T {clock foot, same as evaluate device} 1645 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 300 0 0 {name=Mc0_7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 270 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1880 330 2 0 {name=l26 lab=qb0}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l27 lab=c0_y}
C {devices/lab_pin.sym} 1880 300 2 0 {name=l28 lab=vdd}
T {output pmos, restores qb after the edge glitch} 1905 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 300 0 0 {name=Mc0_8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 270 2 0 {name=l29 lab=qb0}
C {devices/lab_pin.sym} 2140 330 2 0 {name=l30 lab=c0_c}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l31 lab=ckv_d}
C {devices/lab_pin.sym} 2140 300 2 0 {name=l32 lab=vss}
T {clock device next to qb keeps it off the stack node} 2165 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 300 0 0 {name=Mc0_9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 2 0 {name=l33 lab=c0_c}
C {devices/lab_pin.sym} 2400 330 2 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l35 lab=c0_y}
C {devices/lab_pin.sym} 2400 300 2 0 {name=l36 lab=vss}
T {pull-down equal to the clock device} 2425 250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2640 300 0 0 {name=cw_c0_x value=0.3f}
C {devices/lab_pin.sym} 2640 270 0 0 {name=l37 lab=c0_x}
C {devices/lab_pin.sym} 2640 330 0 0 {name=l38 lab=vss}
T {2 um inside the flop} 2660 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 300 0 0 {name=cw_c0_y value=0.3f}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l39 lab=c0_y}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l40 lab=vss}
T {2 um inside the flop} 2920 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 300 0 0 {name=Mi0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 270 2 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 3180 330 2 0 {name=l42 lab=b0}
C {devices/lab_pin.sym} 3140 300 0 0 {name=l43 lab=qb0}
C {devices/lab_pin.sym} 3180 300 2 0 {name=l44 lab=vdd}
T {2x pmos for equal edges} 3205 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=Mi0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 2 0 {name=l45 lab=b0}
C {devices/lab_pin.sym} 320 550 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 280 520 0 0 {name=l47 lab=qb0}
C {devices/lab_pin.sym} 320 520 2 0 {name=l48 lab=vss}
T {light load on the dynamic qb node} 345 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 520 0 0 {name=Mc1_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 490 2 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 580 550 2 0 {name=l50 lab=c1_a}
C {devices/lab_pin.sym} 540 520 0 0 {name=l51 lab=d1}
C {devices/lab_pin.sym} 580 520 2 0 {name=l52 lab=vdd}
T {data pmos at 2x nmos, two in series} 605 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 520 0 0 {name=Mc1_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 490 2 0 {name=l53 lab=c1_a}
C {devices/lab_pin.sym} 840 550 2 0 {name=l54 lab=c1_x}
C {devices/lab_pin.sym} 800 520 0 0 {name=l55 lab=ckv_d}
C {devices/lab_pin.sym} 840 520 2 0 {name=l56 lab=vdd}
T {clocked pmos, same as data pmos} 865 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=Mc1_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 2 0 {name=l57 lab=c1_x}
C {devices/lab_pin.sym} 1100 550 2 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l59 lab=d1}
C {devices/lab_pin.sym} 1100 520 2 0 {name=l60 lab=vss}
T {single nmos, half the pmos stack} 1125 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 520 0 0 {name=Mc1_4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 490 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1360 550 2 0 {name=l62 lab=c1_y}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l63 lab=ckv_d}
C {devices/lab_pin.sym} 1360 520 2 0 {name=l64 lab=vdd}
T {precharge pmos, ample for a 2 fF node} 1385 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=Mc1_5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 2 0 {name=l65 lab=c1_y}
C {devices/lab_pin.sym} 1620 550 2 0 {name=l66 lab=c1_b}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l67 lab=c1_x}
C {devices/lab_pin.sym} 1620 520 2 0 {name=l68 lab=vss}
T {wide evaluate stack keeps the qb glitch short} 1645 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 520 0 0 {name=Mc1_6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 490 2 0 {name=l69 lab=c1_b}
C {devices/lab_pin.sym} 1880 550 2 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l71 lab=ckv_d}
C {devices/lab_pin.sym} 1880 520 2 0 {name=l72 lab=vss}
T {clock foot, same as evaluate device} 1905 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 520 0 0 {name=Mc1_7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 490 2 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2140 550 2 0 {name=l74 lab=qb1}
C {devices/lab_pin.sym} 2100 520 0 0 {name=l75 lab=c1_y}
C {devices/lab_pin.sym} 2140 520 2 0 {name=l76 lab=vdd}
T {output pmos, restores qb after the edge glitch} 2165 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 520 0 0 {name=Mc1_8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 490 2 0 {name=l77 lab=qb1}
C {devices/lab_pin.sym} 2400 550 2 0 {name=l78 lab=c1_c}
C {devices/lab_pin.sym} 2360 520 0 0 {name=l79 lab=ckv_d}
C {devices/lab_pin.sym} 2400 520 2 0 {name=l80 lab=vss}
T {clock device next to qb keeps it off the stack node} 2425 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 520 0 0 {name=Mc1_9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 490 2 0 {name=l81 lab=c1_c}
C {devices/lab_pin.sym} 2660 550 2 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 2620 520 0 0 {name=l83 lab=c1_y}
C {devices/lab_pin.sym} 2660 520 2 0 {name=l84 lab=vss}
T {pull-down equal to the clock device} 2685 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 520 0 0 {name=cw_c1_x value=0.3f}
C {devices/lab_pin.sym} 2900 490 0 0 {name=l85 lab=c1_x}
C {devices/lab_pin.sym} 2900 550 0 0 {name=l86 lab=vss}
T {2 um inside the flop} 2920 510 0 0 0.2 0.2 {}
C {devices/capa.sym} 3160 520 0 0 {name=cw_c1_y value=0.3f}
C {devices/lab_pin.sym} 3160 490 0 0 {name=l87 lab=c1_y}
C {devices/lab_pin.sym} 3160 550 0 0 {name=l88 lab=vss}
T {2 um inside the flop} 3180 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 740 0 0 {name=Mi1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 710 2 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 320 770 2 0 {name=l90 lab=b1}
C {devices/lab_pin.sym} 280 740 0 0 {name=l91 lab=qb1}
C {devices/lab_pin.sym} 320 740 2 0 {name=l92 lab=vdd}
T {2x pmos for equal edges} 345 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 740 0 0 {name=Mi1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 710 2 0 {name=l93 lab=b1}
C {devices/lab_pin.sym} 580 770 2 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 540 740 0 0 {name=l95 lab=qb1}
C {devices/lab_pin.sym} 580 740 2 0 {name=l96 lab=vss}
T {light load on the dynamic qb node} 605 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 740 0 0 {name=Mn0_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 710 2 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 840 770 2 0 {name=l98 lab=n0_a}
C {devices/lab_pin.sym} 800 740 0 0 {name=l99 lab=rst}
C {devices/lab_pin.sym} 840 740 2 0 {name=l100 lab=vdd}
T {two-stack pmos at 2x the nmos} 865 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 740 0 0 {name=Mn0_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 710 2 0 {name=l101 lab=n0_a}
C {devices/lab_pin.sym} 1100 770 2 0 {name=l102 lab=d0}
C {devices/lab_pin.sym} 1060 740 0 0 {name=l103 lab=b0}
C {devices/lab_pin.sym} 1100 740 2 0 {name=l104 lab=vdd}
T {two-stack pmos at 2x the nmos} 1125 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 740 0 0 {name=Mn0_3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 710 2 0 {name=l105 lab=d0}
C {devices/lab_pin.sym} 1360 770 2 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1320 740 0 0 {name=l107 lab=rst}
C {devices/lab_pin.sym} 1360 740 2 0 {name=l108 lab=vss}
T {clear pull-down} 1385 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 740 0 0 {name=Mn0_4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 710 2 0 {name=l109 lab=d0}
C {devices/lab_pin.sym} 1620 770 2 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1580 740 0 0 {name=l111 lab=b0}
C {devices/lab_pin.sym} 1620 740 2 0 {name=l112 lab=vss}
T {toggle pull-down} 1645 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 740 0 0 {name=Mn1_1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 710 2 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1880 770 2 0 {name=l114 lab=n1_a}
C {devices/lab_pin.sym} 1840 740 0 0 {name=l115 lab=rst}
C {devices/lab_pin.sym} 1880 740 2 0 {name=l116 lab=vdd}
T {three-stack pmos, 3x the nmos} 1905 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 740 0 0 {name=Mn1_2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 710 2 0 {name=l117 lab=n1_a}
C {devices/lab_pin.sym} 2140 770 2 0 {name=l118 lab=n1_b}
C {devices/lab_pin.sym} 2100 740 0 0 {name=l119 lab=b1}
C {devices/lab_pin.sym} 2140 740 2 0 {name=l120 lab=vdd}
T {three-stack pmos, 3x the nmos} 2165 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 740 0 0 {name=Mn1_3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 710 2 0 {name=l121 lab=n1_a}
C {devices/lab_pin.sym} 2400 770 2 0 {name=l122 lab=n1_b}
C {devices/lab_pin.sym} 2360 740 0 0 {name=l123 lab=b0}
C {devices/lab_pin.sym} 2400 740 2 0 {name=l124 lab=vdd}
T {three-stack pmos, 3x the nmos} 2425 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 740 0 0 {name=Mn1_4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 710 2 0 {name=l125 lab=n1_b}
C {devices/lab_pin.sym} 2660 770 2 0 {name=l126 lab=d1}
C {devices/lab_pin.sym} 2620 740 0 0 {name=l127 lab=qb1}
C {devices/lab_pin.sym} 2660 740 2 0 {name=l128 lab=vdd}
T {three-stack pmos, 3x the nmos} 2685 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 740 0 0 {name=Mn1_5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 710 2 0 {name=l129 lab=n1_b}
C {devices/lab_pin.sym} 2920 770 2 0 {name=l130 lab=d1}
C {devices/lab_pin.sym} 2880 740 0 0 {name=l131 lab=qb0}
C {devices/lab_pin.sym} 2920 740 2 0 {name=l132 lab=vdd}
T {three-stack pmos, 3x the nmos} 2945 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 740 0 0 {name=Mn1_6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 710 2 0 {name=l133 lab=d1}
C {devices/lab_pin.sym} 3180 770 2 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} 3140 740 0 0 {name=l135 lab=rst}
C {devices/lab_pin.sym} 3180 740 2 0 {name=l136 lab=vss}
T {clear pull-down} 3205 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=Mn1_7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 930 2 0 {name=l137 lab=d1}
C {devices/lab_pin.sym} 320 990 2 0 {name=l138 lab=n1_c}
C {devices/lab_pin.sym} 280 960 0 0 {name=l139 lab=b1}
C {devices/lab_pin.sym} 320 960 2 0 {name=l140 lab=vss}
T {two-stack nmos at 2x} 345 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 960 0 0 {name=Mn1_8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 930 2 0 {name=l141 lab=n1_c}
C {devices/lab_pin.sym} 580 990 2 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 540 960 0 0 {name=l143 lab=b0}
C {devices/lab_pin.sym} 580 960 2 0 {name=l144 lab=vss}
T {two-stack nmos at 2x} 605 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 960 0 0 {name=Mn1_9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 930 2 0 {name=l145 lab=d1}
C {devices/lab_pin.sym} 840 990 2 0 {name=l146 lab=n1_d}
C {devices/lab_pin.sym} 800 960 0 0 {name=l147 lab=qb1}
C {devices/lab_pin.sym} 840 960 2 0 {name=l148 lab=vss}
T {two-stack nmos at 2x} 865 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 960 0 0 {name=Mn1_10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 930 2 0 {name=l149 lab=n1_d}
C {devices/lab_pin.sym} 1100 990 2 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l151 lab=qb0}
C {devices/lab_pin.sym} 1100 960 2 0 {name=l152 lab=vss}
T {two-stack nmos at 2x} 1125 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 960 0 0 {name=Ms0p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 930 2 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1360 990 2 0 {name=l154 lab=sel0_b}
C {devices/lab_pin.sym} 1320 960 0 0 {name=l155 lab=sel[0]}
C {devices/lab_pin.sym} 1360 960 2 0 {name=l156 lab=vdd}
T {2x pmos} 1385 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=Ms0n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 2 0 {name=l157 lab=sel0_b}
C {devices/lab_pin.sym} 1620 990 2 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l159 lab=sel[0]}
C {devices/lab_pin.sym} 1620 960 2 0 {name=l160 lab=vss}
T {static select, near minimum} 1645 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 960 0 0 {name=Ms1_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 930 2 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1880 990 2 0 {name=l162 lab=s1_a}
C {devices/lab_pin.sym} 1840 960 0 0 {name=l163 lab=sel[1]}
C {devices/lab_pin.sym} 1880 960 2 0 {name=l164 lab=vdd}
T {static select, near minimum} 1905 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 960 0 0 {name=Ms1_2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 930 2 0 {name=l165 lab=s1_a}
C {devices/lab_pin.sym} 2140 990 2 0 {name=l166 lab=pass1}
C {devices/lab_pin.sym} 2100 960 0 0 {name=l167 lab=sel[0]}
C {devices/lab_pin.sym} 2140 960 2 0 {name=l168 lab=vdd}
T {static select, near minimum} 2165 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 960 0 0 {name=Ms1_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 930 2 0 {name=l169 lab=pass1}
C {devices/lab_pin.sym} 2400 990 2 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 2360 960 0 0 {name=l171 lab=sel[1]}
C {devices/lab_pin.sym} 2400 960 2 0 {name=l172 lab=vss}
T {static select, near minimum} 2425 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 960 0 0 {name=Ms1_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 930 2 0 {name=l173 lab=pass1}
C {devices/lab_pin.sym} 2660 990 2 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2620 960 0 0 {name=l175 lab=sel[0]}
C {devices/lab_pin.sym} 2660 960 2 0 {name=l176 lab=vss}
T {static select, near minimum} 2685 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 960 0 0 {name=Ms2_1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 930 2 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2920 990 2 0 {name=l178 lab=s2_a}
C {devices/lab_pin.sym} 2880 960 0 0 {name=l179 lab=sel[1]}
C {devices/lab_pin.sym} 2920 960 2 0 {name=l180 lab=vdd}
T {static select, near minimum} 2945 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 960 0 0 {name=Ms2_2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 930 2 0 {name=l181 lab=s2_a}
C {devices/lab_pin.sym} 3180 990 2 0 {name=l182 lab=pass2}
C {devices/lab_pin.sym} 3140 960 0 0 {name=l183 lab=sel0_b}
C {devices/lab_pin.sym} 3180 960 2 0 {name=l184 lab=vdd}
T {static select, near minimum} 3205 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1180 0 0 {name=Ms2_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1150 2 0 {name=l185 lab=pass2}
C {devices/lab_pin.sym} 320 1210 2 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 280 1180 0 0 {name=l187 lab=sel[1]}
C {devices/lab_pin.sym} 320 1180 2 0 {name=l188 lab=vss}
T {static select, near minimum} 345 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1180 0 0 {name=Ms2_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1150 2 0 {name=l189 lab=pass2}
C {devices/lab_pin.sym} 580 1210 2 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 540 1180 0 0 {name=l191 lab=sel0_b}
C {devices/lab_pin.sym} 580 1180 2 0 {name=l192 lab=vss}
T {static select, near minimum} 605 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1180 0 0 {name=Mm_1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 1150 2 0 {name=l193 lab=mux_b}
C {devices/lab_pin.sym} 840 1210 2 0 {name=l194 lab=m_a}
C {devices/lab_pin.sym} 800 1180 0 0 {name=l195 lab=ckv_d}
C {devices/lab_pin.sym} 840 1180 2 0 {name=l196 lab=vss}
T {clock nearest the output} 865 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1180 0 0 {name=Mm_2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1150 2 0 {name=l197 lab=m_a}
C {devices/lab_pin.sym} 1100 1210 2 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 1060 1180 0 0 {name=l199 lab=pass1}
C {devices/lab_pin.sym} 1100 1180 2 0 {name=l200 lab=vss}
T {two-stack nmos at 2x} 1125 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1180 0 0 {name=Mm_3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 1150 2 0 {name=l201 lab=mux_b}
C {devices/lab_pin.sym} 1360 1210 2 0 {name=l202 lab=m_b}
C {devices/lab_pin.sym} 1320 1180 0 0 {name=l203 lab=b0}
C {devices/lab_pin.sym} 1360 1180 2 0 {name=l204 lab=vss}
T {two-stack nmos at 2x} 1385 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1180 0 0 {name=Mm_4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1150 2 0 {name=l205 lab=m_b}
C {devices/lab_pin.sym} 1620 1210 2 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1580 1180 0 0 {name=l207 lab=pass2}
C {devices/lab_pin.sym} 1620 1180 2 0 {name=l208 lab=vss}
T {two-stack nmos at 2x} 1645 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 1180 0 0 {name=Mm_5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 1150 2 0 {name=l209 lab=mux_b}
C {devices/lab_pin.sym} 1880 1210 2 0 {name=l210 lab=m_c}
C {devices/lab_pin.sym} 1840 1180 0 0 {name=l211 lab=b1}
C {devices/lab_pin.sym} 1880 1180 2 0 {name=l212 lab=vss}
T {two-stack nmos at 2x} 1905 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1180 0 0 {name=Mm_6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 1150 2 0 {name=l213 lab=m_c}
C {devices/lab_pin.sym} 2140 1210 2 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 2100 1180 0 0 {name=l215 lab=sel[1]}
C {devices/lab_pin.sym} 2140 1180 2 0 {name=l216 lab=vss}
T {two-stack nmos at 2x} 2165 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1180 0 0 {name=Mm_7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 1150 2 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 2400 1210 2 0 {name=l218 lab=m_d}
C {devices/lab_pin.sym} 2360 1180 0 0 {name=l219 lab=pass1}
C {devices/lab_pin.sym} 2400 1180 2 0 {name=l220 lab=vdd}
T {three-stack pmos, 4x for equal edges} 2425 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 1180 0 0 {name=Mm_8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 1150 2 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 2660 1210 2 0 {name=l222 lab=m_d}
C {devices/lab_pin.sym} 2620 1180 0 0 {name=l223 lab=ckv_d}
C {devices/lab_pin.sym} 2660 1180 2 0 {name=l224 lab=vdd}
T {three-stack pmos, 4x for equal edges} 2685 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1180 0 0 {name=Mm_9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 1150 2 0 {name=l225 lab=m_d}
C {devices/lab_pin.sym} 2920 1210 2 0 {name=l226 lab=m_e}
C {devices/lab_pin.sym} 2880 1180 0 0 {name=l227 lab=pass2}
C {devices/lab_pin.sym} 2920 1180 2 0 {name=l228 lab=vdd}
T {three-stack pmos, 4x for equal edges} 2945 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 1180 0 0 {name=Mm_10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 1150 2 0 {name=l229 lab=m_d}
C {devices/lab_pin.sym} 3180 1210 2 0 {name=l230 lab=m_e}
C {devices/lab_pin.sym} 3140 1180 0 0 {name=l231 lab=b0}
C {devices/lab_pin.sym} 3180 1180 2 0 {name=l232 lab=vdd}
T {three-stack pmos, 4x for equal edges} 3205 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=Mm_11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 2 0 {name=l233 lab=m_e}
C {devices/lab_pin.sym} 320 1430 2 0 {name=l234 lab=mux_b}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l235 lab=sel[1]}
C {devices/lab_pin.sym} 320 1400 2 0 {name=l236 lab=vdd}
T {three-stack pmos, 4x for equal edges} 345 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1400 0 0 {name=Mm_12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1370 2 0 {name=l237 lab=m_e}
C {devices/lab_pin.sym} 580 1430 2 0 {name=l238 lab=mux_b}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l239 lab=b1}
C {devices/lab_pin.sym} 580 1400 2 0 {name=l240 lab=vdd}
T {three-stack pmos, 4x for equal edges} 605 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1400 0 0 {name=Mo1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 1370 2 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 840 1430 2 0 {name=l242 lab=out_a}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l243 lab=mux_b}
C {devices/lab_pin.sym} 840 1400 2 0 {name=l244 lab=vdd}
T {2x pmos for equal edges} 865 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1400 0 0 {name=Mo1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1370 2 0 {name=l245 lab=out_a}
C {devices/lab_pin.sym} 1100 1430 2 0 {name=l246 lab=vss}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l247 lab=mux_b}
C {devices/lab_pin.sym} 1100 1400 2 0 {name=l248 lab=vss}
T {fan-out 3 from the select gate} 1125 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1400 0 0 {name=Mo2p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 1370 2 0 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 1360 1430 2 0 {name=l250 lab=out_b}
C {devices/lab_pin.sym} 1320 1400 0 0 {name=l251 lab=out_a}
C {devices/lab_pin.sym} 1360 1400 2 0 {name=l252 lab=vdd}
T {2x pmos for equal edges} 1385 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=Mo2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 2 0 {name=l253 lab=out_b}
C {devices/lab_pin.sym} 1620 1430 2 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l255 lab=out_a}
C {devices/lab_pin.sym} 1620 1400 2 0 {name=l256 lab=vss}
T {fan-out 3} 1645 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 1400 0 0 {name=Mo3p l=0.13u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 1370 2 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 1880 1430 2 0 {name=l258 lab=clk_out}
C {devices/lab_pin.sym} 1840 1400 0 0 {name=l259 lab=out_b}
C {devices/lab_pin.sym} 1880 1400 2 0 {name=l260 lab=vdd}
T {2x pmos for equal edges} 1905 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1400 0 0 {name=Mo3n l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 1370 2 0 {name=l261 lab=clk_out}
C {devices/lab_pin.sym} 2140 1430 2 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 2100 1400 0 0 {name=l263 lab=out_b}
C {devices/lab_pin.sym} 2140 1400 2 0 {name=l264 lab=vss}
T {200 fF load in 60 ps edges} 2165 1350 0 0 0.2 0.2 {}
C {devices/capa.sym} 2380 1400 0 0 {name=cw_ckv_d value=2.25f}
C {devices/lab_pin.sym} 2380 1370 0 0 {name=l265 lab=ckv_d}
C {devices/lab_pin.sym} 2380 1430 0 0 {name=l266 lab=vss}
T {15 um clock spine over two flops and select} 2400 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2640 1400 0 0 {name=cw_sel1 value=1.5f}
C {devices/lab_pin.sym} 2640 1370 0 0 {name=l267 lab=sel[1]}
C {devices/lab_pin.sym} 2640 1430 0 0 {name=l268 lab=vss}
T {10 um wire} 2660 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 1400 0 0 {name=cw_sel0 value=1.5f}
C {devices/lab_pin.sym} 2900 1370 0 0 {name=l269 lab=sel[0]}
C {devices/lab_pin.sym} 2900 1430 0 0 {name=l270 lab=vss}
T {10 um wire} 2920 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 3160 1400 0 0 {name=cw_rst value=1.5f}
C {devices/lab_pin.sym} 3160 1370 0 0 {name=l271 lab=rst}
C {devices/lab_pin.sym} 3160 1430 0 0 {name=l272 lab=vss}
T {10 um wire} 3180 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1620 0 0 {name=cw_clk_out value=1.5f}
C {devices/lab_pin.sym} 300 1590 0 0 {name=l273 lab=clk_out}
C {devices/lab_pin.sym} 300 1650 0 0 {name=l274 lab=vss}
T {10 um wire} 320 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 1620 0 0 {name=cw_qb0 value=0.6f}
C {devices/lab_pin.sym} 560 1590 0 0 {name=l275 lab=qb0}
C {devices/lab_pin.sym} 560 1650 0 0 {name=l276 lab=vss}
T {4 um wire} 580 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 820 1620 0 0 {name=cw_b0 value=0.9f}
C {devices/lab_pin.sym} 820 1590 0 0 {name=l277 lab=b0}
C {devices/lab_pin.sym} 820 1650 0 0 {name=l278 lab=vss}
T {6 um wire} 840 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 1620 0 0 {name=cw_d0 value=0.45f}
C {devices/lab_pin.sym} 1080 1590 0 0 {name=l279 lab=d0}
C {devices/lab_pin.sym} 1080 1650 0 0 {name=l280 lab=vss}
T {3 um wire} 1100 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1340 1620 0 0 {name=cw_qb1 value=0.6f}
C {devices/lab_pin.sym} 1340 1590 0 0 {name=l281 lab=qb1}
C {devices/lab_pin.sym} 1340 1650 0 0 {name=l282 lab=vss}
T {4 um wire} 1360 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1620 0 0 {name=cw_b1 value=0.9f}
C {devices/lab_pin.sym} 1600 1590 0 0 {name=l283 lab=b1}
C {devices/lab_pin.sym} 1600 1650 0 0 {name=l284 lab=vss}
T {6 um wire} 1620 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1860 1620 0 0 {name=cw_d1 value=0.45f}
C {devices/lab_pin.sym} 1860 1590 0 0 {name=l285 lab=d1}
C {devices/lab_pin.sym} 1860 1650 0 0 {name=l286 lab=vss}
T {3 um wire} 1880 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 1620 0 0 {name=cw_sel0_b value=0.6f}
C {devices/lab_pin.sym} 2120 1590 0 0 {name=l287 lab=sel0_b}
C {devices/lab_pin.sym} 2120 1650 0 0 {name=l288 lab=vss}
T {4 um wire} 2140 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2380 1620 0 0 {name=cw_pass1 value=0.6f}
C {devices/lab_pin.sym} 2380 1590 0 0 {name=l289 lab=pass1}
C {devices/lab_pin.sym} 2380 1650 0 0 {name=l290 lab=vss}
T {4 um wire} 2400 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2640 1620 0 0 {name=cw_pass2 value=0.6f}
C {devices/lab_pin.sym} 2640 1590 0 0 {name=l291 lab=pass2}
C {devices/lab_pin.sym} 2640 1650 0 0 {name=l292 lab=vss}
T {4 um wire} 2660 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 1620 0 0 {name=cw_mux_b value=0.45f}
C {devices/lab_pin.sym} 2900 1590 0 0 {name=l293 lab=mux_b}
C {devices/lab_pin.sym} 2900 1650 0 0 {name=l294 lab=vss}
T {3 um wire} 2920 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 3160 1620 0 0 {name=cw_out_a value=0.45f}
C {devices/lab_pin.sym} 3160 1590 0 0 {name=l295 lab=out_a}
C {devices/lab_pin.sym} 3160 1650 0 0 {name=l296 lab=vss}
T {3 um wire} 3180 1610 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1840 0 0 {name=cw_out_b value=0.75f}
C {devices/lab_pin.sym} 300 1810 0 0 {name=l297 lab=out_b}
C {devices/lab_pin.sym} 300 1870 0 0 {name=l298 lab=vss}
T {5 um wire} 320 1830 0 0 0.2 0.2 {}
