* kakdif model block: mirror and floor
* ---------------------------------------------------------------------------
* mirror.sp   Net current at node A against VG
* ---------------------------------------------------------------------------

vdd    vdd   0  pwl(0 0 100u {vdd})
iref   vdd   iref  pwl(0 0 100u 10n)

xbias  vdd 0 iref vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp vbp_buf vbp_inj 0 kakdif_bias
xcore  vdd 0 a a_buf copy evp evn vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp
+      vbp_buf inj_bg inj_st 0 vdd 0 vdd g g kakdif_core

* test mode off, COPY read as by the tester
vcopy  copy  0  pwl(0 0 100u 0.45)
rbuf   a_buf 0  1g

* held nodes
* The floor is read with G at 0 V and n2 off. A then follows G at a fixed
* VSG, because a ramp of G alone flips the sense nodes and costs thousands of
* time points. Cff carries no current while A and G move together.
va     a     0  pwl(0 0 100u 0.4 5m 0.4 5.1m {0.3 - vsg_hold} 105.1m {0.9 - vsg_hold})
vg     g     0  pwl(0 0 5m 0 5.1m 0.3 105.1m 0.9)

.control
tran 50u 105.1m 0 2m
set wr_singlescale
set wr_vecnames
wrdata mirror.txt v(g) i(va)
.endc

.end
