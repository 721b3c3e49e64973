* logic in d_cosim: adpll_cosim.vvp, cosim_preset.txt and cosim_trace.txt live in the working folder
* kit cells come from the deck's own include of the standard cell library
.subckt logic_io ref_b ckr ckv8 vpa_q[2] vpa_q[1] vpa_q[0] tdc_q[29] tdc_q[28] tdc_q[27] tdc_q[26]
+ tdc_q[25] tdc_q[24] tdc_q[23] tdc_q[22] tdc_q[21] tdc_q[20] tdc_q[19] tdc_q[18] tdc_q[17]
+ tdc_q[16] tdc_q[15] tdc_q[14] tdc_q[13] tdc_q[12] tdc_q[11] tdc_q[10] tdc_q[9] tdc_q[8] tdc_q[7]
+ tdc_q[6] tdc_q[5] tdc_q[4] tdc_q[3] tdc_q[2] tdc_q[1] tdc_q[0] pvt[4] pvt[3] pvt[2] pvt[1] pvt[0]
+ acq[4] acq[3] acq[2] acq[1] acq[0] trk[5] trk[4] trk[3] trk[2] trk[1] trk[0] dco_en cs[1] cs[0]
+ va[1] va[0] gate post_sel[1] post_sel[0] div_rst vdd vss

* the bridges' 1 ns default delays and edges would shift every code by a nanosecond
.model sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
.model core d_cosim simulation="ivlng" sim_args=["adpll_cosim.vvp"] delay=20p

* input loads, then bridges into the logic
xin_ref_b b_ref_b ref_b vdd vss sg13g2_buf_1
xin_ckr b_ckr ckr vdd vss sg13g2_buf_1
xin_ckv8 b_ckv8 ckv8 vdd vss sg13g2_buf_1
xin_vpa_q2 b_vpa_q2 vpa_q[2] vdd vss sg13g2_buf_1
xin_vpa_q1 b_vpa_q1 vpa_q[1] vdd vss sg13g2_buf_1
xin_vpa_q0 b_vpa_q0 vpa_q[0] vdd vss sg13g2_buf_1
xin_tdc_q29 b_tdc_q29 tdc_q[29] vdd vss sg13g2_buf_1
xin_tdc_q28 b_tdc_q28 tdc_q[28] vdd vss sg13g2_buf_1
xin_tdc_q27 b_tdc_q27 tdc_q[27] vdd vss sg13g2_buf_1
xin_tdc_q26 b_tdc_q26 tdc_q[26] vdd vss sg13g2_buf_1
xin_tdc_q25 b_tdc_q25 tdc_q[25] vdd vss sg13g2_buf_1
xin_tdc_q24 b_tdc_q24 tdc_q[24] vdd vss sg13g2_buf_1
xin_tdc_q23 b_tdc_q23 tdc_q[23] vdd vss sg13g2_buf_1
xin_tdc_q22 b_tdc_q22 tdc_q[22] vdd vss sg13g2_buf_1
xin_tdc_q21 b_tdc_q21 tdc_q[21] vdd vss sg13g2_buf_1
xin_tdc_q20 b_tdc_q20 tdc_q[20] vdd vss sg13g2_buf_1
xin_tdc_q19 b_tdc_q19 tdc_q[19] vdd vss sg13g2_buf_1
xin_tdc_q18 b_tdc_q18 tdc_q[18] vdd vss sg13g2_buf_1
xin_tdc_q17 b_tdc_q17 tdc_q[17] vdd vss sg13g2_buf_1
xin_tdc_q16 b_tdc_q16 tdc_q[16] vdd vss sg13g2_buf_1
xin_tdc_q15 b_tdc_q15 tdc_q[15] vdd vss sg13g2_buf_1
xin_tdc_q14 b_tdc_q14 tdc_q[14] vdd vss sg13g2_buf_1
xin_tdc_q13 b_tdc_q13 tdc_q[13] vdd vss sg13g2_buf_1
xin_tdc_q12 b_tdc_q12 tdc_q[12] vdd vss sg13g2_buf_1
xin_tdc_q11 b_tdc_q11 tdc_q[11] vdd vss sg13g2_buf_1
xin_tdc_q10 b_tdc_q10 tdc_q[10] vdd vss sg13g2_buf_1
xin_tdc_q9 b_tdc_q9 tdc_q[9] vdd vss sg13g2_buf_1
xin_tdc_q8 b_tdc_q8 tdc_q[8] vdd vss sg13g2_buf_1
xin_tdc_q7 b_tdc_q7 tdc_q[7] vdd vss sg13g2_buf_1
xin_tdc_q6 b_tdc_q6 tdc_q[6] vdd vss sg13g2_buf_1
xin_tdc_q5 b_tdc_q5 tdc_q[5] vdd vss sg13g2_buf_1
xin_tdc_q4 b_tdc_q4 tdc_q[4] vdd vss sg13g2_buf_1
xin_tdc_q3 b_tdc_q3 tdc_q[3] vdd vss sg13g2_buf_1
xin_tdc_q2 b_tdc_q2 tdc_q[2] vdd vss sg13g2_buf_1
xin_tdc_q1 b_tdc_q1 tdc_q[1] vdd vss sg13g2_buf_1
xin_tdc_q0 b_tdc_q0 tdc_q[0] vdd vss sg13g2_buf_1

ain [ b_ref_b b_ckr b_ckv8 b_vpa_q2 b_vpa_q1 b_vpa_q0 b_tdc_q29 b_tdc_q28 b_tdc_q27 b_tdc_q26 b_tdc_q25
+ b_tdc_q24 b_tdc_q23 b_tdc_q22 b_tdc_q21 b_tdc_q20 b_tdc_q19 b_tdc_q18 b_tdc_q17 b_tdc_q16
+ b_tdc_q15 b_tdc_q14 b_tdc_q13 b_tdc_q12 b_tdc_q11 b_tdc_q10 b_tdc_q9 b_tdc_q8 b_tdc_q7 b_tdc_q6
+ b_tdc_q5 b_tdc_q4 b_tdc_q3 b_tdc_q2 b_tdc_q1 b_tdc_q0 ]
+ [ d_ref_b d_ckr d_ckv8 d_vpa_q2 d_vpa_q1 d_vpa_q0 d_tdc_q29 d_tdc_q28 d_tdc_q27 d_tdc_q26 d_tdc_q25
+ d_tdc_q24 d_tdc_q23 d_tdc_q22 d_tdc_q21 d_tdc_q20 d_tdc_q19 d_tdc_q18 d_tdc_q17 d_tdc_q16
+ d_tdc_q15 d_tdc_q14 d_tdc_q13 d_tdc_q12 d_tdc_q11 d_tdc_q10 d_tdc_q9 d_tdc_q8 d_tdc_q7 d_tdc_q6
+ d_tdc_q5 d_tdc_q4 d_tdc_q3 d_tdc_q2 d_tdc_q1 d_tdc_q0 ] sense

* ref_b, ckr, ckv8 and vpa_q form count_in, tdc_q forms tdc_in, each most significant bit first
acore [ d_ref_b d_ckr d_ckv8 d_vpa_q2 d_vpa_q1 d_vpa_q0 d_tdc_q29 d_tdc_q28 d_tdc_q27 d_tdc_q26 d_tdc_q25
+ d_tdc_q24 d_tdc_q23 d_tdc_q22 d_tdc_q21 d_tdc_q20 d_tdc_q19 d_tdc_q18 d_tdc_q17 d_tdc_q16
+ d_tdc_q15 d_tdc_q14 d_tdc_q13 d_tdc_q12 d_tdc_q11 d_tdc_q10 d_tdc_q9 d_tdc_q8 d_tdc_q7 d_tdc_q6
+ d_tdc_q5 d_tdc_q4 d_tdc_q3 d_tdc_q2 d_tdc_q1 d_tdc_q0 ]
+ [ q_pvt4 q_pvt3 q_pvt2 q_pvt1 q_pvt0 q_acq4 q_acq3 q_acq2 q_acq1 q_acq0 q_trk5 q_trk4 q_trk3
+ q_trk2 q_trk1 q_trk0 q_dco_en q_cs1 q_cs0 q_va1 q_va0 q_gate q_post_sel1 q_post_sel0 q_div_rst ] core

aout [ q_pvt4 q_pvt3 q_pvt2 q_pvt1 q_pvt0 q_acq4 q_acq3 q_acq2 q_acq1 q_acq0 q_trk5 q_trk4 q_trk3
+ q_trk2 q_trk1 q_trk0 q_dco_en q_cs1 q_cs0 q_va1 q_va0 q_gate q_post_sel1 q_post_sel0 q_div_rst ]
+ [ a_pvt4 a_pvt3 a_pvt2 a_pvt1 a_pvt0 a_acq4 a_acq3 a_acq2 a_acq1 a_acq0 a_trk5 a_trk4 a_trk3
+ a_trk2 a_trk1 a_trk0 a_dco_en a_cs1 a_cs0 a_va1 a_va0 a_gate a_post_sel1 a_post_sel0 a_div_rst ] drive

* kit drivers into the analog blocks
xout_pvt4 pvt[4] a_pvt4 vdd vss sg13g2_buf_1
xout_pvt3 pvt[3] a_pvt3 vdd vss sg13g2_buf_1
xout_pvt2 pvt[2] a_pvt2 vdd vss sg13g2_buf_1
xout_pvt1 pvt[1] a_pvt1 vdd vss sg13g2_buf_1
xout_pvt0 pvt[0] a_pvt0 vdd vss sg13g2_buf_1
xout_acq4 acq[4] a_acq4 vdd vss sg13g2_buf_1
xout_acq3 acq[3] a_acq3 vdd vss sg13g2_buf_1
xout_acq2 acq[2] a_acq2 vdd vss sg13g2_buf_1
xout_acq1 acq[1] a_acq1 vdd vss sg13g2_buf_1
xout_acq0 acq[0] a_acq0 vdd vss sg13g2_buf_1
xout_trk5 trk[5] a_trk5 vdd vss sg13g2_buf_1
xout_trk4 trk[4] a_trk4 vdd vss sg13g2_buf_1
xout_trk3 trk[3] a_trk3 vdd vss sg13g2_buf_1
xout_trk2 trk[2] a_trk2 vdd vss sg13g2_buf_1
xout_trk1 trk[1] a_trk1 vdd vss sg13g2_buf_1
xout_trk0 trk[0] a_trk0 vdd vss sg13g2_buf_1
xout_dco_en dco_en a_dco_en vdd vss sg13g2_buf_1
xout_cs1 cs[1] a_cs1 vdd vss sg13g2_buf_1
xout_cs0 cs[0] a_cs0 vdd vss sg13g2_buf_1
xout_va1 va[1] a_va1 vdd vss sg13g2_buf_1
xout_va0 va[0] a_va0 vdd vss sg13g2_buf_1
xout_gate gate a_gate vdd vss sg13g2_buf_1
xout_post_sel1 post_sel[1] a_post_sel1 vdd vss sg13g2_buf_1
xout_post_sel0 post_sel[0] a_post_sel0 vdd vss sg13g2_buf_1
xout_div_rst div_rst a_div_rst vdd vss sg13g2_buf_1

.ends
