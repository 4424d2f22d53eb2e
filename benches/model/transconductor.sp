* kakdif model block: transconductor, its shares and node capacitances
* ---------------------------------------------------------------------------
* transconductor.sp   p1, Ibias, sense shares, C0, Cff and Cloop
* ---------------------------------------------------------------------------

vdd    vdd   0  pwl(0 0 100u {vdd})
iref   vdd   iref  pwl(0 0 100u 10n)

xbias  vdd 0 iref vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp vbp_buf vbp_inj 0 kakdif_bias
xcore  vdd 0 a a_buf copy evp evn vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp
+      vbp_buf inj_bg inj_st 0 vdd 0 vdd g g kakdif_core

* test mode off, COPY read as by the tester
vcopy  copy  0  pwl(0 0 100u 0.45)
rbuf   a_buf 0  1g

* wire load of the channel on node A
cw_in  a     0  10f

* ---------------------------------------------------------------------------
* Held nodes
* ---------------------------------------------------------------------------
* G sits at its rest level and A starts above it with p1 off (Ibias read at
* 4 to 4.9 ms). A stays 0.2 V under VDD, because above that the floor source's
* junctions conduct at slow. 30 mV triangles at 20 V/s on A and then on G
* give the node capacitances, fast enough that the bias drift does not show.
* A ramp of A down to 0.45 V under G then turns p1 on through every share
* limit. Cff's 4 pA on that ramp is taken out with the measured value.

.param va_off = {min(vg_hold + 0.3, vdd - 0.2)}
.param va_end = {max(vg_hold - 0.45, 0.05)}
va     a     0  pwl(0 0 100u {va_off} 5m {va_off} 6.5m {va_off + 0.03} 8m {va_off}
+                   15m {va_off} 205m {va_end})
vg     g     0  pwl(0 0 100u {vg_hold} 10m {vg_hold} 11.5m {vg_hold + 0.03} 13m {vg_hold})

.control
tran 20u 206m 0 1m
set wr_singlescale
set wr_vecnames
wrdata transconductor.txt v(a) v(g) i(va) i(vg) v(xcore.d1) v(xcore.sp)
+ v(xcore.sn) v(evp) v(evn) v(vdd)
.endc

.end
