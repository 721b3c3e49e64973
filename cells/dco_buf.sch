v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=p}
C {devices/ipin.sym} -600 60 0 0 {name=p2 lab=n}
C {devices/opin.sym} -600 120 0 0 {name=p3 lab=ckv}
C {devices/opin.sym} -600 180 0 0 {name=p4 lab=ckv_d}
C {devices/iopin.sym} -600 240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_inp l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=a1}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {small gate load on the ring tap} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN_inp l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 lab=a1}
C {devices/lab_pin.sym} 20 250 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 220 0 0 {name=l7 lab=p}
C {devices/lab_pin.sym} 20 220 0 0 {name=l8 lab=vss}
T {small gate load on the ring tap} 60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP_inn l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l9 lab=b1}
C {devices/lab_pin.sym} 20 410 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l11 lab=n}
C {devices/lab_pin.sym} 20 440 0 0 {name=l12 lab=vdd}
T {same as the p side} 60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MN_inn l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l13 lab=b1}
C {devices/lab_pin.sym} 20 690 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 660 0 0 {name=l15 lab=n}
C {devices/lab_pin.sym} 20 660 0 0 {name=l16 lab=vss}
T {same as the p side} 60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MP_xab l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l17 lab=b1}
C {devices/lab_pin.sym} 20 850 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} -20 880 0 0 {name=l19 lab=a1}
C {devices/lab_pin.sym} 20 880 0 0 {name=l20 lab=vdd}
T {weak latch aligns the crossings} 60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN_xab l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l21 lab=b1}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l23 lab=a1}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l24 lab=vss}
T {weak latch aligns the crossings} 60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MP_xba l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l25 lab=a1}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l27 lab=b1}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l28 lab=vdd}
T {weak latch aligns the crossings} 60 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MN_xba l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l29 lab=a1}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l31 lab=b1}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l32 lab=vss}
T {weak latch aligns the crossings} 60 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP_a2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l33 lab=a2}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l35 lab=a1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 lab=vdd}
T {first of the ckv chain} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MN_a2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 190 0 0 {name=l37 lab=a2}
C {devices/lab_pin.sym} 620 250 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 220 0 0 {name=l39 lab=a1}
C {devices/lab_pin.sym} 620 220 0 0 {name=l40 lab=vss}
T {first of the ckv chain} 660 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=MP_a3 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l41 lab=ckv}
C {devices/lab_pin.sym} 620 410 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 580 440 0 0 {name=l43 lab=a2}
C {devices/lab_pin.sym} 620 440 0 0 {name=l44 lab=vdd}
T {drives about 15 ff with sharp edges} 660 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MN_a3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l45 lab=ckv}
C {devices/lab_pin.sym} 620 690 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 580 660 0 0 {name=l47 lab=a2}
C {devices/lab_pin.sym} 620 660 0 0 {name=l48 lab=vss}
T {drives about 15 ff with sharp edges} 660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MP_d2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 910 0 0 {name=l49 lab=d2}
C {devices/lab_pin.sym} 620 850 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 580 880 0 0 {name=l51 lab=a1}
C {devices/lab_pin.sym} 620 880 0 0 {name=l52 lab=vdd}
T {first of the ckv_d chain, equal to a2} 660 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MN_d2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l53 lab=d2}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l55 lab=a1}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l56 lab=vss}
T {first of the ckv_d chain, equal to a2} 660 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=MP_d3 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l57 lab=ckv_d}
C {devices/lab_pin.sym} 620 1290 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 580 1320 0 0 {name=l59 lab=d2}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l60 lab=vdd}
T {drives about 15 ff with sharp edges} 660 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1540 0 0 {name=MN_d3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1510 0 0 {name=l61 lab=ckv_d}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 580 1540 0 0 {name=l63 lab=d2}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l64 lab=vss}
T {drives about 15 ff with sharp edges} 660 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1760 0 0 {name=MP_dummy l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l65 lab=b2}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l67 lab=b1}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l68 lab=vdd}
T {dummy, matches a2 and d2 on a1} 660 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1980 0 0 {name=MN_dummy l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1950 0 0 {name=l69 lab=b2}
C {devices/lab_pin.sym} 620 2010 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 580 1980 0 0 {name=l71 lab=b1}
C {devices/lab_pin.sym} 620 1980 0 0 {name=l72 lab=vss}
T {dummy, matches a2 and d2 on a1} 660 1970 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 0 0 0 {name=cw_a1 value=0.9f}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l73 lab=a1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l74 lab=vss}
T {6 um} 1260 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 220 0 0 {name=cw_b1 value=0.9f}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l75 lab=b1}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l76 lab=vss}
T {6 um} 1260 210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 440 0 0 {name=cw_a2 value=0.45f}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l77 lab=a2}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l78 lab=vss}
T {3 um} 1260 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 660 0 0 {name=cw_d2 value=0.45f}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l79 lab=d2}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l80 lab=vss}
T {3 um} 1260 650 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 880 0 0 {name=cw_b2 value=0.45f}
C {devices/lab_pin.sym} 1200 850 0 0 {name=l81 lab=b2}
C {devices/lab_pin.sym} 1200 910 0 0 {name=l82 lab=vss}
T {3 um} 1260 870 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1100 0 0 {name=cw_ckv value=1.5f}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l83 lab=ckv}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l84 lab=vss}
T {10 um output} 1260 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1320 0 0 {name=cw_ckv_d value=1.5f}
C {devices/lab_pin.sym} 1200 1290 0 0 {name=l85 lab=ckv_d}
C {devices/lab_pin.sym} 1200 1350 0 0 {name=l86 lab=vss}
T {10 um output} 1260 1310 0 0 0.2 0.2 {}
