* behavioural ref_buf: ref_b follows ref_in at half supply, and two flops on falling ckv retime smp
* into cks and, one dco period later, ckr

.subckt ref_buf_behav_core ref_in smp ckv ref_b cks ckr vdd vss delay=100p
xload l_ref ref_in vdd vss sg13g2_buf_1
asense [ref_in] [ref_b] ref_sense
afall ckv ckv_n ref_invert
aretime smp ckv_n null null cks null ref_flop
aclock cks ckv_n null null ckr null ref_flop
.model ref_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay={delay} fall_delay={delay}
.model ref_invert d_inverter rise_delay=1p fall_delay=1p
.model ref_flop d_dff clk_delay=30p rise_delay=1p fall_delay=1p
.ends
