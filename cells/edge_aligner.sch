v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ckv}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {local en complement} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=MPE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {local en complement} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MPT1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=ckv}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=ta}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {tri-state input, rail side keeps ckv off x} 680 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=ta}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {tri-state enable next to x} 1000 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MNT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l19 lab=tb}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {tri-state enable next to x} 1320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 lab=tb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=ckv}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {tri-state input, rail side keeps ckv off x} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MNK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l25 lab=y}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {latch forward inverter} 1960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=MPK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=x}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l31 lab=y}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {latch forward inverter} 2280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 0 0 0 {name=MNF l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 -30 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l34 lab=y}
C {devices/lab_pin.sym} 2580 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l36 lab=vss}
T {keeper, tri-state overrides it} 2600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=MPF l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l38 lab=y}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l40 lab=vdd}
T {keeper, tri-state overrides it} 2920 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MPO_0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l41 lab=spO0}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l42 lab=x}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l44 lab=vdd}
T {inverter, 2x n for equal edges} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 0 0 0 {name=MNO_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3540 -30 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l46 lab=x}
C {devices/lab_pin.sym} 3540 30 0 0 {name=l47 lab=snO0}
C {devices/lab_pin.sym} 3540 0 0 0 {name=l48 lab=vss}
T {inverter, 2x n for equal edges} 3560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 0 0 0 {name=MPBO_0 l=0.13u w=0.76u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3860 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 3860 30 0 0 {name=l51 lab=spO0}
C {devices/lab_pin.sym} 3860 0 0 0 {name=l52 lab=vdd}
T {base leg, sets the step at cs=00} 3880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 0 0 0 {name=MNBO_0 l=0.13u w=0.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 -30 0 0 {name=l53 lab=snO0}
C {devices/lab_pin.sym} 4140 0 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 4180 30 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l56 lab=vss}
T {base leg, sets the step at cs=00} 4200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 0 0 0 {name=MP0O_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4500 -30 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 4460 0 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 4500 30 0 0 {name=l59 lab=spO0}
C {devices/lab_pin.sym} 4500 0 0 0 {name=l60 lab=vdd}
T {cs0 leg, about 18 % shorter step} 4520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MN0O_0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l61 lab=snO0}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 4820 30 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l64 lab=vss}
T {cs0 leg, about 18 % shorter step} 4840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MP1O_0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 20 270 0 0 {name=l67 lab=spO0}
C {devices/lab_pin.sym} 20 240 0 0 {name=l68 lab=vdd}
T {cs1 leg, twice the cs0 width} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=MN1O_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 210 0 0 {name=l69 lab=snO0}
C {devices/lab_pin.sym} 300 240 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 340 270 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 340 240 0 0 {name=l72 lab=vss}
T {cs1 leg, twice the cs0 width} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 240 0 0 {name=C0O_0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 210 0 0 {name=l73 lab=out}
C {devices/lab_pin.sym} 640 270 0 0 {name=l74 lab=c0O_0}
T {va0 load, minimum mim, about 20 % longer step} 680 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 240 0 0 {name=C1O_0 model=cap_cmim w=1.61e-6 l=1.61e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 210 0 0 {name=l75 lab=out}
C {devices/lab_pin.sym} 960 270 0 0 {name=l76 lab=c1O_0}
T {va1 load, twice the va0 area} 1000 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 240 0 0 {name=MS0O_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l77 lab=c0O_0}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l80 lab=vss}
T {va0 switch, ron x c under 10 ps} 1320 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 240 0 0 {name=MS1O_0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l81 lab=c1O_0}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l84 lab=vss}
T {va1 switch, ron x c under 10 ps} 1640 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 240 0 0 {name=cw_x value=0.6f}
C {devices/lab_pin.sym} 1920 210 0 0 {name=l85 lab=x}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l86 lab=vss}
T {4 um latch node} 1960 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2240 240 0 0 {name=cw_y value=0.3f}
C {devices/lab_pin.sym} 2240 210 0 0 {name=l87 lab=y}
C {devices/lab_pin.sym} 2240 270 0 0 {name=l88 lab=vss}
T {2 um latch node} 2280 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2560 240 0 0 {name=cw_out value=0.6f}
C {devices/lab_pin.sym} 2560 210 0 0 {name=l89 lab=out}
C {devices/lab_pin.sym} 2560 270 0 0 {name=l90 lab=vss}
T {4 um output run} 2600 180 0 0 0.2 0.2 {}
