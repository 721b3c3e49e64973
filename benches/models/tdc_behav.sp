* behavioural tdc with edge_enabler timing: tap k is ckv inverted k+1 times and delayed (k+1) tau,
* and the bank samples every tap twin after the rising edge of ref_b; smp follows settle later

.subckt tdc_behav_core ckv ref_b smp tdc_q29 tdc_q28 tdc_q27 tdc_q26 tdc_q25 tdc_q24 tdc_q23
+ tdc_q22 tdc_q21 tdc_q20 tdc_q19 tdc_q18 tdc_q17 tdc_q16 tdc_q15 tdc_q14 tdc_q13 tdc_q12 tdc_q11
+ tdc_q10 tdc_q9 tdc_q8 tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0
+ tau=112p twin=3.6n settle=0.5n

* window: sclk and smp rise after ref_b and fall with it
aopen ref_b open tdc_window
aclose ref_b late tdc_settle
asclk [ref_b open] sclk tdc_and
asmp [ref_b late] smp tdc_and
.model tdc_window d_buffer rise_delay={twin} fall_delay={twin}
.model tdc_settle d_buffer rise_delay={twin+settle} fall_delay={twin+settle}
.model tdc_and d_and rise_delay=1p fall_delay=1p

* line
astage0 ckv tap0 tdc_stage
astage1 tap0 tap1 tdc_stage
astage2 tap1 tap2 tdc_stage
astage3 tap2 tap3 tdc_stage
astage4 tap3 tap4 tdc_stage
astage5 tap4 tap5 tdc_stage
astage6 tap5 tap6 tdc_stage
astage7 tap6 tap7 tdc_stage
astage8 tap7 tap8 tdc_stage
astage9 tap8 tap9 tdc_stage
astage10 tap9 tap10 tdc_stage
astage11 tap10 tap11 tdc_stage
astage12 tap11 tap12 tdc_stage
astage13 tap12 tap13 tdc_stage
astage14 tap13 tap14 tdc_stage
astage15 tap14 tap15 tdc_stage
astage16 tap15 tap16 tdc_stage
astage17 tap16 tap17 tdc_stage
astage18 tap17 tap18 tdc_stage
astage19 tap18 tap19 tdc_stage
astage20 tap19 tap20 tdc_stage
astage21 tap20 tap21 tdc_stage
astage22 tap21 tap22 tdc_stage
astage23 tap22 tap23 tdc_stage
astage24 tap23 tap24 tdc_stage
astage25 tap24 tap25 tdc_stage
astage26 tap25 tap26 tdc_stage
astage27 tap26 tap27 tdc_stage
astage28 tap27 tap28 tdc_stage
astage29 tap28 tap29 tdc_stage
.model tdc_stage d_inverter rise_delay={tau} fall_delay={tau}

* sampling bank
asample0 tap0 sclk null null tdc_q0 null tdc_flop
asample1 tap1 sclk null null tdc_q1 null tdc_flop
asample2 tap2 sclk null null tdc_q2 null tdc_flop
asample3 tap3 sclk null null tdc_q3 null tdc_flop
asample4 tap4 sclk null null tdc_q4 null tdc_flop
asample5 tap5 sclk null null tdc_q5 null tdc_flop
asample6 tap6 sclk null null tdc_q6 null tdc_flop
asample7 tap7 sclk null null tdc_q7 null tdc_flop
asample8 tap8 sclk null null tdc_q8 null tdc_flop
asample9 tap9 sclk null null tdc_q9 null tdc_flop
asample10 tap10 sclk null null tdc_q10 null tdc_flop
asample11 tap11 sclk null null tdc_q11 null tdc_flop
asample12 tap12 sclk null null tdc_q12 null tdc_flop
asample13 tap13 sclk null null tdc_q13 null tdc_flop
asample14 tap14 sclk null null tdc_q14 null tdc_flop
asample15 tap15 sclk null null tdc_q15 null tdc_flop
asample16 tap16 sclk null null tdc_q16 null tdc_flop
asample17 tap17 sclk null null tdc_q17 null tdc_flop
asample18 tap18 sclk null null tdc_q18 null tdc_flop
asample19 tap19 sclk null null tdc_q19 null tdc_flop
asample20 tap20 sclk null null tdc_q20 null tdc_flop
asample21 tap21 sclk null null tdc_q21 null tdc_flop
asample22 tap22 sclk null null tdc_q22 null tdc_flop
asample23 tap23 sclk null null tdc_q23 null tdc_flop
asample24 tap24 sclk null null tdc_q24 null tdc_flop
asample25 tap25 sclk null null tdc_q25 null tdc_flop
asample26 tap26 sclk null null tdc_q26 null tdc_flop
asample27 tap27 sclk null null tdc_q27 null tdc_flop
asample28 tap28 sclk null null tdc_q28 null tdc_flop
asample29 tap29 sclk null null tdc_q29 null tdc_flop
.model tdc_flop d_dff clk_delay=50p rise_delay=1p fall_delay=1p
.ends
