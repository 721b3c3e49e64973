* adpll loop closed on behavioural stand-ins, with adpll_core in d_cosim
* run from the working folder, which holds adpll_cosim.vvp, cosim_preset.txt and dco_table.inc
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/logic_io.sp
.include ../models/dco_behav.sp
.include ../models/vpa_div8_behav.sp
.include ../models/tdc_behav.sp
.include ../models/ref_buf_behav.sp
.include dco_table.inc
.param vdd=1.2
.temp 25
.options method=trap

vdd vdd 0 {vdd}

* reference
vref ref_src 0 pulse 0 {vdd} 2n 1n 1n 9n 20n
rref ref_src ref_in 100

* forces time points 1 and 2 ps after each reference crossing, so the bridge in ref_buf places
* every ref_b edge within 2 ps instead of within one time step
vmark mark 0 pulse 0 1 2.501n 1p 1p 9.999n 20n
rmark mark 0 1k

* stand-ins, joined by digital nodes
xref ref_in smp ckv ref_b cks ckr vdd 0 ref_buf_behav_core
xtdc ckv ref_b smp tq29 tq28 tq27 tq26 tq25 tq24 tq23 tq22 tq21 tq20 tq19 tq18 tq17 tq16 tq15 tq14
+ tq13 tq12 tq11 tq10 tq9 tq8 tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0 tdc_behav_core tau=112p twin=3.6n
+ settle=0.5n
xdco a_dco_en a_trk5 a_trk4 a_trk3 a_trk2 a_trk1 a_trk0 ckv dco_behav_core
xdiv ckv cks div_rst vq2 vq1 vq0 ckv8 vpa_div8_behav_core
arst [a_div_rst] [div_rst] reset_sense
.model reset_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p

* logic
aio [ckr ckv8 vq2 vq1 vq0 tq29 tq28 tq27 tq26 tq25 tq24 tq23 tq22 tq21 tq20 tq19 tq18 tq17 tq16 tq15
+ tq14 tq13 tq12 tq11 tq10 tq9 tq8 tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0] [a_ckr a_ckv8 a_vq2 a_vq1 a_vq0
+ a_tq29 a_tq28 a_tq27 a_tq26 a_tq25 a_tq24 a_tq23 a_tq22 a_tq21 a_tq20 a_tq19 a_tq18 a_tq17 a_tq16
+ a_tq15 a_tq14 a_tq13 a_tq12 a_tq11 a_tq10 a_tq9 a_tq8 a_tq7 a_tq6 a_tq5 a_tq4 a_tq3 a_tq2 a_tq1
+ a_tq0] logic_drive
.model logic_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
xlogic a_ckr a_ckv8 a_vq2 a_vq1 a_vq0 a_tq29 a_tq28 a_tq27 a_tq26 a_tq25 a_tq24 a_tq23 a_tq22 a_tq21
+ a_tq20 a_tq19 a_tq18 a_tq17 a_tq16 a_tq15 a_tq14 a_tq13 a_tq12 a_tq11 a_tq10 a_tq9 a_tq8 a_tq7
+ a_tq6 a_tq5 a_tq4 a_tq3 a_tq2 a_tq1 a_tq0 a_pvt4 a_pvt3 a_pvt2 a_pvt1 a_pvt0 a_acq4 a_acq3 a_acq2
+ a_acq1 a_acq0 a_trk5 a_trk4 a_trk3 a_trk2 a_trk1 a_trk0 a_dco_en a_cs1 a_cs0 a_va1 a_va0 a_gate
+ a_post_sel1 a_post_sel0 a_div_rst vdd 0 logic_io

* the dco is an event model, so its edges do not depend on the time step
.tran 1n 5.25u

.control
run
rusage
eprvcd ckv ref_b > edges.vcd
.endc

.end
