* kakdif loop testbench
* ---------------------------------------------------------------------------
* loop.sp   Return ratio of the differentiator, opened at n1's gate
* ---------------------------------------------------------------------------
* The loop is closed for DC through 1e18 H, far above G's own impedance
* from 0.1 Hz up, and driven at n1's gate through 1 F, so the return ratio
* is -v(g)/v(gn). The differentiator and buffer are included from their own
* files, because the core that holds them is not instantiated here.

.include cells/kakdif_diff.spice
.include cells/kakdif_buffer.spice

* supplies
vdd    vdd   0  {vdd}
vpd    vpd   0  {vdd}
vrs    vrs   0  {vdd}

* photodiode, 1 nA
iph    vpd   a  1n
xpd    a     vpd  dpantenna w=8u l=8u

* bias
iref   vrs   iref 10n
xbias  vdd 0 iref vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp vbp_buf vbp_inj kakdif_bias

* loop, opened at GN
xdiff  vdd 0 a g gn x d1 sp sn copy vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp kakdif_diff
lbrk   g     gn   1e18
cinj   gn    inj  1
vinj   inj   0    dc 0 ac 1
vcopy  copy  0    0.45

* loads of node A and the sense nodes
xbuf   vdd 0 a a_buf vbp_buf vdd kakdif_buffer
cw_a   a     0    10f
cw_sp  sp    0    2f
cw_sn  sn    0    2f

.control
ac dec 20 0.1 100k
let ret1 = -v(g) / v(gn)
let db1 = db(ret1)
let ph1 = 180 / pi * cph(ret1)
meas ac fu1 when db1=0 fall=1
meas ac phu1 find ph1 at=fu1
let phase_margin_deg = 180 + phu1
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_hz = $&fu1"

* dim and bright background
alter iph dc = 80p
ac dec 20 0.1 100k
let ret2 = -v(g) / v(gn)
let db2 = db(ret2)
let ph2 = 180 / pi * cph(ret2)
meas ac fu2 when db2=0 fall=1
meas ac phu2 find ph2 at=fu2
let pm_80pa_deg = 180 + phu2
echo "pm_80pa_deg = $&pm_80pa_deg"

alter iph dc = 5n
ac dec 20 0.1 100k
let ret3 = -v(g) / v(gn)
let db3 = db(ret3)
let ph3 = 180 / pi * cph(ret3)
meas ac fu3 when db3=0 fall=1
meas ac phu3 find ph3 at=fu3
let pm_5na_deg = 180 + phu3
echo "pm_5na_deg = $&pm_5na_deg"
.endc

.end
