* kakdif sense path block testbench
* ---------------------------------------------------------------------------
* sense.sp   Threshold sinks, dark headroom and sense node rest levels
* ---------------------------------------------------------------------------

.include cells/kakdif_core.spice
.include cells/kakdif_bias.spice

* ---------------------------------------------------------------------------
* Supplies, reference and splitter
* ---------------------------------------------------------------------------

vdd      vdd      0  pwl(0 0 100u {vdd})
vpd      vpd      0  pwl(0 0 100u {vdd})
vrs      vrs      0  pwl(0 0 100u {vdd})
iref     vrs      iref  pwl(0 0 100u 10n)

* supply load
* Early in the power-up at slow the core and the splitter draw only tens of
* pA from vdd, and such a run can stop there with "timestep too small" on
* vdd's branch. A 1 Gohm load keeps that branch near 1 nA.
rld      vdd      0  1g

xbias vdd 0 iref vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp vbp_buf vbp_inj 0 kakdif_bias

* ---------------------------------------------------------------------------
* Core in the dark
* ---------------------------------------------------------------------------
* The core powers up at 1 nA and goes dark at 80 ms with a 1 ms edge, because
* a power-up in the dark takes many times longer to simulate.

iph      vpd      a  pwl(0 0 100u 1n 80m 1n 81m 1f)
xpd      a        vpd  dpantenna w=8u l=8u
cw_a     a        0    10f
xcore vdd 0 a a_buf copy evp evn vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp
+     vbp_buf inj_bg inj_st 0 vdd 0 vdd gcore gcore kakdif_core

* copies of G and A
eg       g        0  gcore    0  1
ea       ga       0  a        0  1

* ---------------------------------------------------------------------------
* Sink and Ibias copies at the core's levels
* ---------------------------------------------------------------------------

esp      esp      0  xcore.sp  0  1
vsp      esp      dsp  0
vsn      esp      dsn  0
vib      dib      g    0
xsp1     dsp      vbn_thp  sp1  0  kakdif_diff_s16
xsp2     sp1      vbn_thp  sp2  0  kakdif_diff_s16
xsp3     sp2      vbn_thp  sp3  0  kakdif_diff_s16
xsp4     sp3      vbn_thp  0    0  kakdif_diff_s16
xsn1     dsn      vbn_thn  sn1  0  kakdif_diff_s16
xsn2     sn1      vbn_thn  0    0  kakdif_diff_s16
xiba     dib      vbp_ib   vdd  vdd  kakdif_diff_p4
xibb     dib      vbp_ib   ibm  vdd  kakdif_diff_p4
xibc     ibm      vbp_ib   vdd  vdd  kakdif_diff_p4

* ---------------------------------------------------------------------------
* Sense nodes with scaled sink references
* ---------------------------------------------------------------------------
* Each sense node is rebuilt from its p1 units at the core's G and A and its
* own sink. The sinks' replicas get about 0.7 times the splitter's feed
* currents from longer stacks of the same pMOS. A sink 30% high only moves
* SP further from its trip, so it is not simulated.

.subckt scaled_sense g ga rthn rthp sn sp vdd
xthn     rthn     vbn_thn  vdd  0  kakdif_bias_thn
xthp     rthp     vbn_thp  vdd  0  kakdif_bias_thp
xun      sn       ga  g  g  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xupa     sp       ga  g  g  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xupb     sp       ga  g  g  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsn1     sn       vbn_thn  sn1  0  kakdif_diff_s16
xsn2     sn1      vbn_thn  0    0  kakdif_diff_s16
xsp1     sp       vbn_thp  sp1  0  kakdif_diff_s16
xsp2     sp1      vbn_thp  sp2  0  kakdif_diff_s16
xsp3     sp2      vbn_thp  sp3  0  kakdif_diff_s16
xsp4     sp3      vbn_thp  0    0  kakdif_diff_s16
.ends scaled_sense

* scaled feeds on VBP_IB
* Nominal feeds are two stacks of 9 units (SN) and one of 10 units (SP).
* Two stacks of 13 units and one of 14 give 0.69 and 0.71 of them.
.subckt feed_p1 d g s b
xm1 d g s b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends feed_p1

.subckt feed_p13 d g s
xa  m1 g s  s kakdif_diff_p4
xb  m2 g m1 s kakdif_diff_p4
xc  m3 g m2 s kakdif_diff_p4
xd  d  g m3 s feed_p1
.ends feed_p13

.subckt feed_p14 d g s
xa  m1 g s  s kakdif_diff_p4
xb  m2 g m1 s kakdif_diff_p4
xc  m3 g m2 s kakdif_diff_p4
xd  m4 g m3 s feed_p1
xe  d  g m4 s feed_p1
.ends feed_p14

xfnl1    rthnl    vbp_ib  vdd  feed_p13
xfnl2    rthnl    vbp_ib  vdd  feed_p13
xfpl     rthpl    vbp_ib  vdd  feed_p14
xlow     g ga rthnl rthpl snl spl vdd scaled_sense

* ---------------------------------------------------------------------------
* Detector trip
* ---------------------------------------------------------------------------
* The detector's input is ramped at 2.6 V/s and its trip is taken where OUT
* crosses half the supply.

vdet     vdet     0  pwl(0 0 100u {vdd})
vs       s        0  pwl(0 0 5m 0 120m 0.3)
xdref    vdet 0 pr  kakdif_core_ref
xdet     vdet 0 pr s out  kakdif_core_detect

* The run starts from all nodes at 0 V with uic, which is the state of a
* power-up, because the operating point at time zero fails at slow.
.control
tran 10u 120m 0 200u uic
let half = 0.5 * v(vdet)
meas tran tcross when v(out)=half rise=1 td=5m
let trip = 0.3 * (tcross - 5m) / 115m
meas tran vg    avg v(g)     from=115m to=120m
meas tran va    avg v(a)     from=115m to=120m
meas tran vsp   avg v(esp)   from=115m to=120m
meas tran vsnl  avg v(snl)   from=115m to=120m
meas tran vspl  avg v(spl)   from=115m to=120m
meas tran isp   avg i(vsp)   from=115m to=120m
meas tran isn   avg i(vsn)   from=115m to=120m
meas tran ib    avg i(vib)   from=115m to=120m

* sink currents against their share of Ibias
let ib_pa          = ib * 1e12
let sink_sp_pa     = isp * 1e12
let sink_sn_pa     = isn * 1e12
let target_sp_pa   = ib_pa * 4 / 15
let target_sn_pa   = ib_pa * 16 / 27
let error_sp_pct   = 100 * abs(sink_sp_pa / target_sp_pa - 1)
let error_sn_pct   = 100 * abs(sink_sn_pa / target_sn_pa - 1)
let sink_error_pct = max(error_sp_pct, error_sn_pct)

* headroom in the dark
let trip_mv        = trip * 1e3
let vg_dark_mv     = vg * 1e3
let a_dark_mv      = va * 1e3
let sp_dark_mv     = vsp * 1e3
let spare_mv       = sp_dark_mv - trip_mv

* rest levels with the sink references scaled
let sn_share_low   = 100 * vsnl / trip
let sp_share_low   = 100 * (vg - vspl) / (vg - trip)
let rest_share_pct = max(sn_share_low, sp_share_low)

echo "ib_pa = $&ib_pa"
echo "sink_sp_pa = $&sink_sp_pa"
echo "target_sp_pa = $&target_sp_pa"
echo "sink_sn_pa = $&sink_sn_pa"
echo "target_sn_pa = $&target_sn_pa"
echo "sink_error_pct = $&sink_error_pct"
echo "trip_mv = $&trip_mv"
echo "vg_dark_mv = $&vg_dark_mv"
echo "a_dark_mv = $&a_dark_mv"
echo "sp_dark_mv = $&sp_dark_mv"
echo "spare_mv = $&spare_mv"
echo "sn_share_low = $&sn_share_low"
echo "sp_share_low = $&sp_share_low"
echo "rest_share_pct = $&rest_share_pct"
.endc

.end
