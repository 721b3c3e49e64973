* behavioural vpa_div8: 3-bit counter on rising ckv_d, count sampled on rising cks

* delay: from the counter's MSB flip-flop to ckv8
.subckt vpa_div8_behav_core ckv_d cks rst vpa_q2 vpa_q1 vpa_q0 ckv8 delay=20p
acount0 count0_n ckv_d null rst count0 count0_n div_flop
axor1 [count1 count0] count1_next div_xor
acount1 count1_next ckv_d null rst count1 null div_flop
aboth [count1 count0] carry2 div_and
axor2 [count2 carry2] count2_next div_xor
acount2 count2_next ckv_d null rst count2 null div_flop
asample0 count0 cks null null vpa_q0 null div_flop
asample1 count1 cks null null vpa_q1 null div_flop
asample2 count2 cks null null vpa_q2 null div_flop
amsb count2 ckv8 div_buffer
.model div_flop d_dff clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p
.model div_and d_and rise_delay=1p fall_delay=1p
.model div_xor d_xor rise_delay=1p fall_delay=1p
.model div_buffer d_buffer rise_delay={delay} fall_delay={delay}
.ends

* analog ports for use among transistor blocks
.subckt vpa_div8_behav ckv_d cks rst vpa_q[2] vpa_q[1] vpa_q[0] ckv8 vdd vss
xload_ckv_d l_ckv_d ckv_d vdd vss sg13g2_buf_1
xload_cks l_cks cks vdd vss sg13g2_buf_1
xload_rst l_rst rst vdd vss sg13g2_buf_1
ain [l_ckv_d l_cks l_rst] [d_ckv_d d_cks d_rst] div_sense
xcore d_ckv_d d_cks d_rst d_vpa_q2 d_vpa_q1 d_vpa_q0 d_ckv8 vpa_div8_behav_core
aout [d_vpa_q2 d_vpa_q1 d_vpa_q0 d_ckv8] [a_vpa_q2 a_vpa_q1 a_vpa_q0 a_ckv8] div_drive
xq2 vpa_q[2] a_vpa_q2 vdd vss sg13g2_buf_1
xq1 vpa_q[1] a_vpa_q1 vdd vss sg13g2_buf_1
xq0 vpa_q[0] a_vpa_q0 vdd vss sg13g2_buf_1
xckv8 ckv8 a_ckv8 vdd vss sg13g2_buf_1
.model div_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model div_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
.ends
