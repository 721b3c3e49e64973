* dco core and output buffer

.subckt dco en pvt[4] pvt[3] pvt[2] pvt[1] pvt[0] acq[4] acq[3] acq[2] acq[1] acq[0]
+ trk[5] trk[4] trk[3] trk[2] trk[1] trk[0] ckv ckv_d vdd_dco vss
xcore en pvt[4] pvt[3] pvt[2] pvt[1] pvt[0] acq[4] acq[3] acq[2] acq[1] acq[0]
+ trk[5] trk[4] trk[3] trk[2] trk[1] trk[0] p n vdd_dco vss dco_core
xbuf p n ckv ckv_d vdd_dco vss dco_buf

* taps to the buffer, 10 um each
cw_p p vss 1.5f
cw_n n vss 1.5f
.ends dco
