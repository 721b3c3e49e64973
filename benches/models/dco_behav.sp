* behavioural dco: frequency from a table of the trk code, pvt and acq fixed
* the deck includes dco_table.inc, the d_osc model written from dco_table.txt

* digital ckv; trk and en are analog nodes
.subckt dco_behav_core en trk5 trk4 trk3 trk2 trk1 trk0 ckv
bcode code 0 v = 32*u(v(trk5)-0.5*vdd) + 16*u(v(trk4)-0.5*vdd) + 8*u(v(trk3)-0.5*vdd)
+ + 4*u(v(trk2)-0.5*vdd) + 2*u(v(trk1)-0.5*vdd) + u(v(trk0)-0.5*vdd)
aring code free dco_table
* en gates the output only: the phase runs on while en is low, so a restart is not aligned to en
aen [en] [run] dco_sense
agate [free run] ckv dco_gate
.model dco_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model dco_gate d_and rise_delay=1p fall_delay=1p
.ends

* analog ports for use among transistor blocks
.subckt dco_behav en trk[5] trk[4] trk[3] trk[2] trk[1] trk[0] ckv ckv_d vdd vss
xload_en l_en en vdd vss sg13g2_buf_1
xload5 l_trk5 trk[5] vdd vss sg13g2_buf_1
xload4 l_trk4 trk[4] vdd vss sg13g2_buf_1
xload3 l_trk3 trk[3] vdd vss sg13g2_buf_1
xload2 l_trk2 trk[2] vdd vss sg13g2_buf_1
xload1 l_trk1 trk[1] vdd vss sg13g2_buf_1
xload0 l_trk0 trk[0] vdd vss sg13g2_buf_1
xcore l_en l_trk5 l_trk4 l_trk3 l_trk2 l_trk1 l_trk0 clock dco_behav_core
aout [clock clock] [a_ckv a_ckv_d] dco_drive
.model dco_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
xckv ckv a_ckv vdd vss sg13g2_buf_4
xckv_d ckv_d a_ckv_d vdd vss sg13g2_buf_4
.ends
