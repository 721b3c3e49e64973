* behavioural dco and vpa_div8 through their analog ports
* run from the working folder, which holds dco_table.inc
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../models/dco_behav.sp
.include ../models/vpa_div8_behav.sp
.include dco_table.inc
.param vdd=1.2
.temp 25
.options method=trap

vdd vdd 0 {vdd}

* trk 34 (100010) until 100 ns, then 50 (110010); the dco starts at 5 ns
ven en_src 0 pwl 0 0 5n 0 5.05n {vdd}
vtrk5 trk5_src 0 {vdd}
vtrk4 trk4_src 0 pwl 0 0 100n 0 100.05n {vdd}
vtrk3 trk3_src 0 0
vtrk2 trk2_src 0 0
vtrk1 trk1_src 0 {vdd}
vtrk0 trk0_src 0 0
ren en_src en 100
rtrk5 trk5_src trk5 100
rtrk4 trk4_src trk4 100
rtrk3 trk3_src trk3 100
rtrk2 trk2_src trk2 100
rtrk1 trk1_src trk1 100
rtrk0 trk0_src trk0 100

* cks once a reference cycle, divider reset until 10 ns
vcks cks_src 0 pulse 0 {vdd} 7.3n 50p 50p 5n 20n
vrst rst_src 0 pwl 0 {vdd} 10n {vdd} 10.05n 0
rcks cks_src cks 100
rrst rst_src rst 100

xdco en trk5 trk4 trk3 trk2 trk1 trk0 ckv ckv_d vdd 0 dco_behav
xdiv ckv_d cks rst vpa_q2 vpa_q1 vpa_q0 ckv8 vdd 0 vpa_div8_behav
xload_ckv load_ckv ckv vdd 0 sg13g2_buf_1
xload_q2 load_q2 vpa_q2 vdd 0 sg13g2_buf_1
xload_q1 load_q1 vpa_q1 vdd 0 sg13g2_buf_1
xload_q0 load_q0 vpa_q0 vdd 0 sg13g2_buf_1
xload_ckv8 load_ckv8 ckv8 vdd 0 sg13g2_buf_1

* a 5 ps step keeps the interpolated crossings within 0.1 ps
.tran 5p 200n

.control
run
meas tran first_ckv_ns when v(ckv)=0.6 rise=1
meas tran period_34_ps trig v(ckv) val=0.6 rise=20 targ v(ckv) val=0.6 rise=21
meas tran period_50_ps trig v(ckv) val=0.6 rise=100 targ v(ckv) val=0.6 rise=101
meas tran period_ckv8_ps trig v(ckv8) val=0.6 rise=8 targ v(ckv8) val=0.6 rise=9
meas tran q2_28 find v(vpa_q2) at=28.3n
meas tran q1_28 find v(vpa_q1) at=28.3n
meas tran q0_28 find v(vpa_q0) at=28.3n
meas tran q2_48 find v(vpa_q2) at=48.3n
meas tran q1_48 find v(vpa_q1) at=48.3n
meas tran q0_48 find v(vpa_q0) at=48.3n
.endc

.end
