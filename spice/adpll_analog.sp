* analog top of litetdcpll: the nine leaves between the pads and the logic
* needs spice/dco.sp and spice/tdc.sp

.subckt adpll_analog ref_in dco_en
+ pvt[4] pvt[3] pvt[2] pvt[1] pvt[0] acq[4] acq[3] acq[2] acq[1] acq[0]
+ trk[5] trk[4] trk[3] trk[2] trk[1] trk[0]
+ cs[1] cs[0] va[1] va[0] gate post_sel[1] post_sel[0] div_rst
+ ref_b ckr ckv8 vpa_q[2] vpa_q[1] vpa_q[0]
+ tdc_q[29] tdc_q[28] tdc_q[27] tdc_q[26] tdc_q[25] tdc_q[24] tdc_q[23] tdc_q[22] tdc_q[21] tdc_q[20]
+ tdc_q[19] tdc_q[18] tdc_q[17] tdc_q[16] tdc_q[15] tdc_q[14] tdc_q[13] tdc_q[12] tdc_q[11] tdc_q[10]
+ tdc_q[9] tdc_q[8] tdc_q[7] tdc_q[6] tdc_q[5] tdc_q[4] tdc_q[3] tdc_q[2] tdc_q[1] tdc_q[0]
+ clk_out ckv vdd vdd_dco vss

* oscillator
xdco dco_en pvt[4] pvt[3] pvt[2] pvt[1] pvt[0] acq[4] acq[3] acq[2] acq[1] acq[0]
+ trk[5] trk[4] trk[3] trk[2] trk[1] trk[0] ckv ckv_d vdd_dco vss dco

* reference and retimer
xref ref_in smp ckv ref_b cks ckr vdd vss ref_buf

* tdc
xtdc ckv ref_b gate cs[1] cs[0] va[1] va[0]
+ tdc_q[29] tdc_q[28] tdc_q[27] tdc_q[26] tdc_q[25] tdc_q[24] tdc_q[23] tdc_q[22] tdc_q[21] tdc_q[20]
+ tdc_q[19] tdc_q[18] tdc_q[17] tdc_q[16] tdc_q[15] tdc_q[14] tdc_q[13] tdc_q[12] tdc_q[11] tdc_q[10]
+ tdc_q[9] tdc_q[8] tdc_q[7] tdc_q[6] tdc_q[5] tdc_q[4] tdc_q[3] tdc_q[2] tdc_q[1] tdc_q[0]
+ smp vdd vss tdc

* dividers
xvpa ckv_d cks div_rst vpa_q[2] vpa_q[1] vpa_q[0] ckv8 vdd vss vpa_div8
xpost ckv_d post_sel[1] post_sel[0] div_rst clk_out vdd vss post_div

* wires between cells, 0.15 fF/um
cw_ckv ckv vss 7.5f $ 50 um to aligner and retimer
cw_ckv_d ckv_d vss 7.5f $ 50 um to both dividers
cw_ref_b ref_b vss 4.5f $ 30 um
cw_smp smp vss 3f $ 20 um
cw_cks cks vss 3f
cw_ckr ckr vss 3f
cw_ckv8 ckv8 vss 3f
cw_vpa_q2 vpa_q[2] vss 1.5f
cw_vpa_q1 vpa_q[1] vss 1.5f
cw_vpa_q0 vpa_q[0] vss 1.5f
.ends adpll_analog
