v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 100 0 0 {name=p1 lab=ref_in}
C {devices/ipin.sym} -400 160 0 0 {name=p2 lab=smp}
C {devices/ipin.sym} -400 220 0 0 {name=p3 lab=ckv}
C {devices/opin.sym} -200 280 0 0 {name=p4 lab=ref_b}
C {devices/opin.sym} -200 340 0 0 {name=p5 lab=cks}
C {devices/opin.sym} -200 400 0 0 {name=p6 lab=ckr}
C {devices/iopin.sym} -200 460 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 520 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mr1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 320 330 2 0 {name=l2 lab=ref_in_b}
C {devices/lab_pin.sym} 280 300 0 0 {name=l3 lab=ref_in}
C {devices/lab_pin.sym} 320 300 2 0 {name=l4 lab=vdd}
T {2x pmos, threshold near mid-rail} 345 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=Mr1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 270 2 0 {name=l5 lab=ref_in_b}
C {devices/lab_pin.sym} 580 330 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 540 300 0 0 {name=l7 lab=ref_in}
C {devices/lab_pin.sym} 580 300 2 0 {name=l8 lab=vss}
T {small load on the 100 ohm source} 605 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 300 0 0 {name=Mr2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 270 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 840 330 2 0 {name=l10 lab=ref_b}
C {devices/lab_pin.sym} 800 300 0 0 {name=l11 lab=ref_in_b}
C {devices/lab_pin.sym} 840 300 2 0 {name=l12 lab=vdd}
T {2x pmos for equal edges} 865 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 0 {name=Mr2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 2 0 {name=l13 lab=ref_b}
C {devices/lab_pin.sym} 1100 330 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l15 lab=ref_in_b}
C {devices/lab_pin.sym} 1100 300 2 0 {name=l16 lab=vss}
T {fan-out 3, drives window and logic} 1125 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 300 0 0 {name=Mk1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 270 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1360 330 2 0 {name=l18 lab=ckv_b}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l19 lab=ckv}
C {devices/lab_pin.sym} 1360 300 2 0 {name=l20 lab=vdd}
T {2x pmos for equal edges} 1385 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=Mk1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l21 lab=ckv_b}
C {devices/lab_pin.sym} 1620 330 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l23 lab=ckv}
C {devices/lab_pin.sym} 1620 300 2 0 {name=l24 lab=vss}
T {one load on the ckv line} 1645 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 300 0 0 {name=Mk2p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 270 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1880 330 2 0 {name=l26 lab=ckv_i}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l27 lab=ckv_b}
C {devices/lab_pin.sym} 1880 300 2 0 {name=l28 lab=vdd}
T {2x pmos for equal edges} 1905 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 300 0 0 {name=Mk2n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 270 2 0 {name=l29 lab=ckv_i}
C {devices/lab_pin.sym} 2140 330 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l31 lab=ckv_b}
C {devices/lab_pin.sym} 2140 300 2 0 {name=l32 lab=vss}
T {drives four flop gates} 2165 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 300 0 0 {name=Mf1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 2 0 {name=l33 lab=f1_m}
C {devices/lab_pin.sym} 2400 330 2 0 {name=l34 lab=smp}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l35 lab=ckv_i}
C {devices/lab_pin.sym} 2400 300 2 0 {name=l36 lab=vss}
T {input gate, 3x the feedback drive} 2425 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 300 0 0 {name=Mf1_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 270 2 0 {name=l37 lab=smp}
C {devices/lab_pin.sym} 2660 330 2 0 {name=l38 lab=f1_m}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l39 lab=ckv_b}
C {devices/lab_pin.sym} 2660 300 2 0 {name=l40 lab=vdd}
T {input gate pmos, same size as nmos} 2685 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 300 0 0 {name=Mf1_3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 270 2 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2920 330 2 0 {name=l42 lab=f1_mb}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l43 lab=f1_m}
C {devices/lab_pin.sym} 2920 300 2 0 {name=l44 lab=vdd}
T {2x pmos for equal edges} 2945 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 300 0 0 {name=Mf1_3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 270 2 0 {name=l45 lab=f1_mb}
C {devices/lab_pin.sym} 3180 330 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 3140 300 0 0 {name=l47 lab=f1_m}
C {devices/lab_pin.sym} 3180 300 2 0 {name=l48 lab=vss}
T {master inverter, drives the slave gate} 3205 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=Mf1_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 2 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 320 550 2 0 {name=l50 lab=f1_f1}
C {devices/lab_pin.sym} 280 520 0 0 {name=l51 lab=f1_mb}
C {devices/lab_pin.sym} 320 520 2 0 {name=l52 lab=vdd}
T {weak master keeper} 345 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 520 0 0 {name=Mf1_5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 490 2 0 {name=l53 lab=f1_f1}
C {devices/lab_pin.sym} 580 550 2 0 {name=l54 lab=f1_m}
C {devices/lab_pin.sym} 540 520 0 0 {name=l55 lab=ckv_i}
C {devices/lab_pin.sym} 580 520 2 0 {name=l56 lab=vdd}
T {keeper off while master is open} 605 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 520 0 0 {name=Mf1_6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 490 2 0 {name=l57 lab=f1_m}
C {devices/lab_pin.sym} 840 550 2 0 {name=l58 lab=f1_f2}
C {devices/lab_pin.sym} 800 520 0 0 {name=l59 lab=ckv_b}
C {devices/lab_pin.sym} 840 520 2 0 {name=l60 lab=vss}
T {keeper off while master is open} 865 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=Mf1_7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 2 0 {name=l61 lab=f1_f2}
C {devices/lab_pin.sym} 1100 550 2 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l63 lab=f1_mb}
C {devices/lab_pin.sym} 1100 520 2 0 {name=l64 lab=vss}
T {weak master keeper} 1125 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 520 0 0 {name=Mf1_8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 490 2 0 {name=l65 lab=f1_s}
C {devices/lab_pin.sym} 1360 550 2 0 {name=l66 lab=f1_mb}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l67 lab=ckv_b}
C {devices/lab_pin.sym} 1360 520 2 0 {name=l68 lab=vss}
T {slave gate, 3x the feedback drive} 1385 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=Mf1_9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 2 0 {name=l69 lab=f1_mb}
C {devices/lab_pin.sym} 1620 550 2 0 {name=l70 lab=f1_s}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l71 lab=ckv_i}
C {devices/lab_pin.sym} 1620 520 2 0 {name=l72 lab=vdd}
T {slave gate pmos, same size as nmos} 1645 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 520 0 0 {name=Mf1_10p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 490 2 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1880 550 2 0 {name=l74 lab=cks}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l75 lab=f1_s}
C {devices/lab_pin.sym} 1880 520 2 0 {name=l76 lab=vdd}
T {2x pmos for equal edges} 1905 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 520 0 0 {name=Mf1_10n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 490 2 0 {name=l77 lab=cks}
C {devices/lab_pin.sym} 2140 550 2 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 2100 520 0 0 {name=l79 lab=f1_s}
C {devices/lab_pin.sym} 2140 520 2 0 {name=l80 lab=vss}
T {output inverter sized for the port load} 2165 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 520 0 0 {name=Mf1_11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 490 2 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2400 550 2 0 {name=l82 lab=f1_f3}
C {devices/lab_pin.sym} 2360 520 0 0 {name=l83 lab=cks}
C {devices/lab_pin.sym} 2400 520 2 0 {name=l84 lab=vdd}
T {weak slave keeper} 2425 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 520 0 0 {name=Mf1_12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 490 2 0 {name=l85 lab=f1_f3}
C {devices/lab_pin.sym} 2660 550 2 0 {name=l86 lab=f1_s}
C {devices/lab_pin.sym} 2620 520 0 0 {name=l87 lab=ckv_b}
C {devices/lab_pin.sym} 2660 520 2 0 {name=l88 lab=vdd}
T {keeper off while slave is open} 2685 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 520 0 0 {name=Mf1_13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 490 2 0 {name=l89 lab=f1_s}
C {devices/lab_pin.sym} 2920 550 2 0 {name=l90 lab=f1_f4}
C {devices/lab_pin.sym} 2880 520 0 0 {name=l91 lab=ckv_i}
C {devices/lab_pin.sym} 2920 520 2 0 {name=l92 lab=vss}
T {keeper off while slave is open} 2945 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 520 0 0 {name=Mf1_14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 490 2 0 {name=l93 lab=f1_f4}
C {devices/lab_pin.sym} 3180 550 2 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 3140 520 0 0 {name=l95 lab=cks}
C {devices/lab_pin.sym} 3180 520 2 0 {name=l96 lab=vss}
T {weak slave keeper} 3205 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 740 0 0 {name=cw_f1_m value=0.3f}
C {devices/lab_pin.sym} 300 710 0 0 {name=l97 lab=f1_m}
C {devices/lab_pin.sym} 300 770 0 0 {name=l98 lab=vss}
T {2 um inside the flop} 320 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 740 0 0 {name=cw_f1_mb value=0.3f}
C {devices/lab_pin.sym} 560 710 0 0 {name=l99 lab=f1_mb}
C {devices/lab_pin.sym} 560 770 0 0 {name=l100 lab=vss}
T {2 um inside the flop} 580 730 0 0 0.2 0.2 {}
C {devices/capa.sym} 820 740 0 0 {name=cw_f1_s value=0.3f}
C {devices/lab_pin.sym} 820 710 0 0 {name=l101 lab=f1_s}
C {devices/lab_pin.sym} 820 770 0 0 {name=l102 lab=vss}
T {2 um inside the flop} 840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 740 0 0 {name=Mf2_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 710 2 0 {name=l103 lab=f2_m}
C {devices/lab_pin.sym} 1100 770 2 0 {name=l104 lab=cks}
C {devices/lab_pin.sym} 1060 740 0 0 {name=l105 lab=ckv_i}
C {devices/lab_pin.sym} 1100 740 2 0 {name=l106 lab=vss}
T {input gate, 3x the feedback drive} 1125 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 740 0 0 {name=Mf2_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 710 2 0 {name=l107 lab=cks}
C {devices/lab_pin.sym} 1360 770 2 0 {name=l108 lab=f2_m}
C {devices/lab_pin.sym} 1320 740 0 0 {name=l109 lab=ckv_b}
C {devices/lab_pin.sym} 1360 740 2 0 {name=l110 lab=vdd}
T {input gate pmos, same size as nmos} 1385 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 740 0 0 {name=Mf2_3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 710 2 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1620 770 2 0 {name=l112 lab=f2_mb}
C {devices/lab_pin.sym} 1580 740 0 0 {name=l113 lab=f2_m}
C {devices/lab_pin.sym} 1620 740 2 0 {name=l114 lab=vdd}
T {2x pmos for equal edges} 1645 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 740 0 0 {name=Mf2_3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 710 2 0 {name=l115 lab=f2_mb}
C {devices/lab_pin.sym} 1880 770 2 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1840 740 0 0 {name=l117 lab=f2_m}
C {devices/lab_pin.sym} 1880 740 2 0 {name=l118 lab=vss}
T {master inverter, drives the slave gate} 1905 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 740 0 0 {name=Mf2_4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 710 2 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2140 770 2 0 {name=l120 lab=f2_f1}
C {devices/lab_pin.sym} 2100 740 0 0 {name=l121 lab=f2_mb}
C {devices/lab_pin.sym} 2140 740 2 0 {name=l122 lab=vdd}
T {weak master keeper} 2165 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 740 0 0 {name=Mf2_5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 710 2 0 {name=l123 lab=f2_f1}
C {devices/lab_pin.sym} 2400 770 2 0 {name=l124 lab=f2_m}
C {devices/lab_pin.sym} 2360 740 0 0 {name=l125 lab=ckv_i}
C {devices/lab_pin.sym} 2400 740 2 0 {name=l126 lab=vdd}
T {keeper off while master is open} 2425 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 740 0 0 {name=Mf2_6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 710 2 0 {name=l127 lab=f2_m}
C {devices/lab_pin.sym} 2660 770 2 0 {name=l128 lab=f2_f2}
C {devices/lab_pin.sym} 2620 740 0 0 {name=l129 lab=ckv_b}
C {devices/lab_pin.sym} 2660 740 2 0 {name=l130 lab=vss}
T {keeper off while master is open} 2685 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 740 0 0 {name=Mf2_7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2920 710 2 0 {name=l131 lab=f2_f2}
C {devices/lab_pin.sym} 2920 770 2 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 2880 740 0 0 {name=l133 lab=f2_mb}
C {devices/lab_pin.sym} 2920 740 2 0 {name=l134 lab=vss}
T {weak master keeper} 2945 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 740 0 0 {name=Mf2_8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 710 2 0 {name=l135 lab=f2_s}
C {devices/lab_pin.sym} 3180 770 2 0 {name=l136 lab=f2_mb}
C {devices/lab_pin.sym} 3140 740 0 0 {name=l137 lab=ckv_b}
C {devices/lab_pin.sym} 3180 740 2 0 {name=l138 lab=vss}
T {slave gate, 3x the feedback drive} 3205 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=Mf2_9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 930 2 0 {name=l139 lab=f2_mb}
C {devices/lab_pin.sym} 320 990 2 0 {name=l140 lab=f2_s}
C {devices/lab_pin.sym} 280 960 0 0 {name=l141 lab=ckv_i}
C {devices/lab_pin.sym} 320 960 2 0 {name=l142 lab=vdd}
T {slave gate pmos, same size as nmos} 345 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 960 0 0 {name=Mf2_10p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 930 2 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 580 990 2 0 {name=l144 lab=ckr}
C {devices/lab_pin.sym} 540 960 0 0 {name=l145 lab=f2_s}
C {devices/lab_pin.sym} 580 960 2 0 {name=l146 lab=vdd}
T {2x pmos for equal edges} 605 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 960 0 0 {name=Mf2_10n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 930 2 0 {name=l147 lab=ckr}
C {devices/lab_pin.sym} 840 990 2 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 800 960 0 0 {name=l149 lab=f2_s}
C {devices/lab_pin.sym} 840 960 2 0 {name=l150 lab=vss}
T {output inverter sized for the port load} 865 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 960 0 0 {name=Mf2_11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 930 2 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1100 990 2 0 {name=l152 lab=f2_f3}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l153 lab=ckr}
C {devices/lab_pin.sym} 1100 960 2 0 {name=l154 lab=vdd}
T {weak slave keeper} 1125 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 960 0 0 {name=Mf2_12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 930 2 0 {name=l155 lab=f2_f3}
C {devices/lab_pin.sym} 1360 990 2 0 {name=l156 lab=f2_s}
C {devices/lab_pin.sym} 1320 960 0 0 {name=l157 lab=ckv_b}
C {devices/lab_pin.sym} 1360 960 2 0 {name=l158 lab=vdd}
T {keeper off while slave is open} 1385 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=Mf2_13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 2 0 {name=l159 lab=f2_s}
C {devices/lab_pin.sym} 1620 990 2 0 {name=l160 lab=f2_f4}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l161 lab=ckv_i}
C {devices/lab_pin.sym} 1620 960 2 0 {name=l162 lab=vss}
T {keeper off while slave is open} 1645 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 960 0 0 {name=Mf2_14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 930 2 0 {name=l163 lab=f2_f4}
C {devices/lab_pin.sym} 1880 990 2 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 1840 960 0 0 {name=l165 lab=ckr}
C {devices/lab_pin.sym} 1880 960 2 0 {name=l166 lab=vss}
T {weak slave keeper} 1905 910 0 0 0.2 0.2 {}
C {devices/capa.sym} 2120 960 0 0 {name=cw_f2_m value=0.3f}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l167 lab=f2_m}
C {devices/lab_pin.sym} 2120 990 0 0 {name=l168 lab=vss}
T {2 um inside the flop} 2140 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 2380 960 0 0 {name=cw_f2_mb value=0.3f}
C {devices/lab_pin.sym} 2380 930 0 0 {name=l169 lab=f2_mb}
C {devices/lab_pin.sym} 2380 990 0 0 {name=l170 lab=vss}
T {2 um inside the flop} 2400 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 2640 960 0 0 {name=cw_f2_s value=0.3f}
C {devices/lab_pin.sym} 2640 930 0 0 {name=l171 lab=f2_s}
C {devices/lab_pin.sym} 2640 990 0 0 {name=l172 lab=vss}
T {2 um inside the flop} 2660 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 960 0 0 {name=cw_ref_in value=1.5f}
C {devices/lab_pin.sym} 2900 930 0 0 {name=l173 lab=ref_in}
C {devices/lab_pin.sym} 2900 990 0 0 {name=l174 lab=vss}
T {10 um wire} 2920 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 3160 960 0 0 {name=cw_smp value=1.5f}
C {devices/lab_pin.sym} 3160 930 0 0 {name=l175 lab=smp}
C {devices/lab_pin.sym} 3160 990 0 0 {name=l176 lab=vss}
T {10 um wire} 3180 950 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1180 0 0 {name=cw_ckv value=1.5f}
C {devices/lab_pin.sym} 300 1150 0 0 {name=l177 lab=ckv}
C {devices/lab_pin.sym} 300 1210 0 0 {name=l178 lab=vss}
T {10 um wire} 320 1170 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 1180 0 0 {name=cw_ref_b value=1.5f}
C {devices/lab_pin.sym} 560 1150 0 0 {name=l179 lab=ref_b}
C {devices/lab_pin.sym} 560 1210 0 0 {name=l180 lab=vss}
T {10 um wire} 580 1170 0 0 0.2 0.2 {}
C {devices/capa.sym} 820 1180 0 0 {name=cw_cks value=1.5f}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l181 lab=cks}
C {devices/lab_pin.sym} 820 1210 0 0 {name=l182 lab=vss}
T {10 um wire} 840 1170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1080 1180 0 0 {name=cw_ckr value=1.5f}
C {devices/lab_pin.sym} 1080 1150 0 0 {name=l183 lab=ckr}
C {devices/lab_pin.sym} 1080 1210 0 0 {name=l184 lab=vss}
T {10 um wire} 1100 1170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1340 1180 0 0 {name=cw_ref_in_b value=0.3f}
C {devices/lab_pin.sym} 1340 1150 0 0 {name=l185 lab=ref_in_b}
C {devices/lab_pin.sym} 1340 1210 0 0 {name=l186 lab=vss}
T {2 um wire} 1360 1170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1180 0 0 {name=cw_ckv_b value=0.45f}
C {devices/lab_pin.sym} 1600 1150 0 0 {name=l187 lab=ckv_b}
C {devices/lab_pin.sym} 1600 1210 0 0 {name=l188 lab=vss}
T {3 um wire} 1620 1170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1860 1180 0 0 {name=cw_ckv_i value=0.9f}
C {devices/lab_pin.sym} 1860 1150 0 0 {name=l189 lab=ckv_i}
C {devices/lab_pin.sym} 1860 1210 0 0 {name=l190 lab=vss}
T {6 um over two flops} 1880 1170 0 0 0.2 0.2 {}
