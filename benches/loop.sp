* kakdif loop testbench
* ---------------------------------------------------------------------------
* loop.sp   Return ratio of the differentiator, opened at n1's gate
* ---------------------------------------------------------------------------
* The loop is closed for DC through 1e15 H, far above G's own impedance from
* 0.1 Hz up, and driven at n1's gate through 1 F, so the return ratio is
* -v(g)/v(gn). During the settling transient rbrk closes the loop and rinj
* disconnects the 1 F, which would otherwise freeze n1's gate; both are
* switched over before the operating point. The differentiator and buffer
* are included from their own files, because the core that holds them is not
* instantiated here.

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
lbrk   g     gn   1e15
rbrk   g     gn   1
cinj   gn    injr 1
rinj   injr  inj  1e18
vinj   inj   0    dc 0 ac 1
vcopy  copy  0    0.45

* loads of node A and the sense nodes
xbuf   vdd 0 a a_buf vbp_buf vdd kakdif_buffer
cw_a   a     0    10f
cw_sp  sp    0    2f
cw_sn  sn    0    2f

* operating point holds
* The operating point does not converge from zero. A transient from estimated
* levels settles the circuit with the holds switched open. The holds then fix
* the settled levels through 1e15 H, which is open from 0.1 Hz up, for the
* operating point of the small-signal runs, and their currents are printed.
vhsel  hsel  0    0
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e18
vhg    hg    0    0
vha    ha    0    0
vhx    hx    0    0
vh1    h1    0    0
vh2    h2    0    0
vh3    h3    0    0
vh4    h4    0    0
vh5    h5    0    0
vh6    h6    0    0
vh7    h7    0    0

shg    hg    hgs  hsel 0 hold
lhg    hgs   hgr  1e15
rhg    hgr   g       1
sha    ha    has  hsel 0 hold
lha    has   har  1e15
rha    har   a       1
shx    hx    hxs  hsel 0 hold
lhx    hxs   hxr  1e15
rhx    hxr   x       1
sh1    h1    h1s  hsel 0 hold
lh1    h1s   h1r  1e15
rh1    h1r   vbp_ib  1
sh2    h2    h2s  hsel 0 hold
lh2    h2s   h2r  1e15
rh2    h2r   vbp_fl  1
sh3    h3    h3s  hsel 0 hold
lh3    h3s   h3r  1e15
rh3    h3r   vbp_buf 1
sh4    h4    h4s  hsel 0 hold
lh4    h4s   h4r  1e15
rh4    h4r   vbn_lim 1
sh5    h5    h5s  hsel 0 hold
lh5    h5s   h5r  1e15
rh5    h5r   vbn_thn 1
sh6    h6    h6s  hsel 0 hold
lh6    h6s   h6r  1e15
rh6    h6r   vbn_thp 1
sh7    h7    h7s  hsel 0 hold
lh7    h7s   h7r  1e15
rh7    h7r   iref    1

.ic v(g)={0.41+1.25*(1.2-vdd)} v(a)={0.34+0.5*(1.2-vdd)} v(x)={0.19+0.65*(1.2-vdd)} v(vbp_ib)={vdd-0.22} v(vbp_fl)={vdd-0.29}
+   v(vbp_buf)={vdd-0.26} v(vbn_lim)=0.07 v(vbn_thn)=0.06 v(vbn_thp)=0.03 v(iref)=0.19

* The settling transient of this testbench starts only with ngspice's default
* charge tolerance, so it overrides the tighter one of the other testbenches.
.option chgtol=1e-14

.control
* 1 nA
tran 10u 30m 0 100u
let last = length(v(g)) - 1
let shg = v(g)[last]
let sha = v(a)[last]
let shx = v(x)[last]
let sh1 = v(vbp_ib)[last]
let sh2 = v(vbp_fl)[last]
let sh3 = v(vbp_buf)[last]
let sh4 = v(vbn_lim)[last]
let sh5 = v(vbn_thn)[last]
let sh6 = v(vbn_thp)[last]
let sh7 = v(iref)[last]
alter vhsel dc = 1
alter rbrk = 1e18
alter rinj = 1
alter vhg dc = $&shg
alter vha dc = $&sha
alter vhx dc = $&shx
alter vh1 dc = $&sh1
alter vh2 dc = $&sh2
alter vh3 dc = $&sh3
alter vh4 dc = $&sh4
alter vh5 dc = $&sh5
alter vh6 dc = $&sh6
alter vh7 dc = $&sh7
op
let hold1_g_pa = abs(i(lhg)) * 1e12
echo "hold1_g_pa = $&hold1_g_pa"
let hold1_x_pa = abs(i(lhx)) * 1e12
echo "hold1_x_pa = $&hold1_x_pa"
ac dec 20 0.1 100k
let ret1 = -v(g) / v(gn)
let db1 = db(ret1)
let ph1 = 180 / pi * cph(ret1)
meas ac fu1 when db1=0 fall=1
meas ac phu1 find ph1 at=fu1
let phase_margin_deg = 180 + phu1
echo "phase_margin_deg = $&phase_margin_deg"

.endc

.end
