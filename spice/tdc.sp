* power-gated tdc: edge_aligner, tdc_line, saff_bank and edge_enabler

.subckt tdc ckv ref_b gate cs[1] cs[0] va[1] va[0] q[29] q[28] q[27] q[26] q[25] q[24] q[23] q[22] q[21] q[20] q[19] q[18] q[17] q[16] q[15] q[14] q[13] q[12] q[11] q[10] q[9] q[8] q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] smp vdd vss

xaligner ckv en line_in vdd vss edge_aligner
xline line_in en cs[1] cs[0] va[1] va[0] tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 vdd vss tdc_line
xbank sclk tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 q[29] q[28] q[27] q[26] q[25] q[24] q[23] q[22] q[21] q[20] q[19] q[18] q[17] q[16] q[15] q[14] q[13] q[12] q[11] q[10] q[9] q[8] q[7] q[6] q[5] q[4] q[3] q[2] q[1] q[0] vdd vss saff_bank
xenabler ref_b gate cs[1] cs[0] va[1] va[0] en sclk smp vdd vss edge_enabler

* wires between the cells, 0.15 fF/um
cw_ckv ckv vss 1.5f
cw_ref_b ref_b vss 1.5f
cw_gate gate vss 1.5f
cw_en en vss 3f
cw_line_in line_in vss 1.5f
cw_sclk sclk vss 3f
cw_smp smp vss 1.5f
cw_cs1 cs[1] vss 3f
cw_cs0 cs[0] vss 3f
cw_va1 va[1] vss 3f
cw_va0 va[0] vss 3f
cw_tap0 tap0 vss 1.5f
cw_tap1 tap1 vss 1.5f
cw_tap2 tap2 vss 1.5f
cw_tap3 tap3 vss 1.5f
cw_tap4 tap4 vss 1.5f
cw_tap5 tap5 vss 1.5f
cw_tap6 tap6 vss 1.5f
cw_tap7 tap7 vss 1.5f
cw_tap8 tap8 vss 1.5f
cw_tap9 tap9 vss 1.5f
cw_tap10 tap10 vss 1.5f
cw_tap11 tap11 vss 1.5f
cw_tap12 tap12 vss 1.5f
cw_tap13 tap13 vss 1.5f
cw_tap14 tap14 vss 1.5f
cw_tap15 tap15 vss 1.5f
cw_tap16 tap16 vss 1.5f
cw_tap17 tap17 vss 1.5f
cw_tap18 tap18 vss 1.5f
cw_tap19 tap19 vss 1.5f
cw_tap20 tap20 vss 1.5f
cw_tap21 tap21 vss 1.5f
cw_tap22 tap22 vss 1.5f
cw_tap23 tap23 vss 1.5f
cw_tap24 tap24 vss 1.5f
cw_tap25 tap25 vss 1.5f
cw_tap26 tap26 vss 1.5f
cw_tap27 tap27 vss 1.5f
cw_tap28 tap28 vss 1.5f
cw_tap29 tap29 vss 1.5f
cw_q0 q[0] vss 1.5f
cw_q1 q[1] vss 1.5f
cw_q2 q[2] vss 1.5f
cw_q3 q[3] vss 1.5f
cw_q4 q[4] vss 1.5f
cw_q5 q[5] vss 1.5f
cw_q6 q[6] vss 1.5f
cw_q7 q[7] vss 1.5f
cw_q8 q[8] vss 1.5f
cw_q9 q[9] vss 1.5f
cw_q10 q[10] vss 1.5f
cw_q11 q[11] vss 1.5f
cw_q12 q[12] vss 1.5f
cw_q13 q[13] vss 1.5f
cw_q14 q[14] vss 1.5f
cw_q15 q[15] vss 1.5f
cw_q16 q[16] vss 1.5f
cw_q17 q[17] vss 1.5f
cw_q18 q[18] vss 1.5f
cw_q19 q[19] vss 1.5f
cw_q20 q[20] vss 1.5f
cw_q21 q[21] vss 1.5f
cw_q22 q[22] vss 1.5f
cw_q23 q[23] vss 1.5f
cw_q24 q[24] vss 1.5f
cw_q25 q[25] vss 1.5f
cw_q26 q[26] vss 1.5f
cw_q27 q[27] vss 1.5f
cw_q28 q[28] vss 1.5f
cw_q29 q[29] vss 1.5f
.ends tdc
