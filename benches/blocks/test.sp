* kakdif_test block bench
* ---------------------------------------------------------------------------
* test.sp   Injector currents, mux readback and idle current
* ---------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd = 1.2
.param enable = {vdd} step = 0 select = {vdd} abuf = 0.6 icopy = 1n
.param rforce = 10k rmeter = 1e15
.include cells/kakdif_bias.spice
.include cells/kakdif_test.spice
.option abstol=1e-15 gmin=1e-15 method=gear reltol=1e-4

* ---------------------------------------------------------------------------
* Core stand-in
* ---------------------------------------------------------------------------

* COPY sink, a long nMOS mirror saturated above about 0.15 V
.subckt copy_sink d ref s
xa  ref ref m1  s sink_n5
xb  m1  ref s   s sink_n5
xc  d   ref m2  s sink_n5
xd  m2  ref s   s sink_n5
.ends copy_sink

.subckt sink_n5 d g s b
xm1 d  g n1 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 n1 g n2 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 n2 g n3 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 n3 g n4 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm5 n4 g s  b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends sink_n5

* ---------------------------------------------------------------------------
* Supplies, reference and controls
* ---------------------------------------------------------------------------

vbias    vddb      0  pwl(0 0 1m {vdd})
vtest    vddt      0  pwl(0 0 1m {vdd})
vbench   vbench    0  pwl(0 0 1m {vdd})
iref     vbench    iref  10n
vten     test_en   0  pwl(0 0 1m {enable})
vstep    test_step 0  pwl(0 0 1m {step})
vsel     ana_sel   0  pwl(0 0 1m {select})

xbias vddb 0 iref vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp vbp_buf vbp_inj te
+ kakdif_bias
xtest vddt 0 test_en test_step ana_sel ana_out a_buf copy inj_bg inj_st te teb st stb
+ vbp_inj kakdif_test

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

vbg      inj_bg    0  0.3
vst      inj_st    0  0.3
vabuf    a_buf     0  pwl(0 0 1m {abuf})
icopy    vbench    copyref  {icopy}
xsink    copyd     copyref  0  copy_sink
vcopy    copy      copyd    0

* Tester, forcing 0.45 V through 10 kohm or reading with 1 Gohm
vforce   force     0  pwl(0 0 1m 0.45)
rforce   force     ana_out  {rforce}
rmeter   ana_out   0        {rmeter}
cout     ana_out   0  10p

* ---------------------------------------------------------------------------
* States
* ---------------------------------------------------------------------------

* Every state is its own power-up: supplies, controls and the tester ramp
* in 1 ms from zero (uic) and the readings are taken 29 ms later. The DC operating point does not
* converge at these currents, and its transient fallback failed at random
* states and at edges inside one long run.
.control

* COPY selected, 1 nA
tran 100u 30m 0 1m uic
meas tran vdd_now      find v(vddt)    at=29m
meas tran inj_bg       find i(vbg)     at=29m
meas tran inj_st       find i(vst)     at=29m
meas tran read_one     find i(vforce)  at=29m
meas tran copy_one     find i(vcopy)   at=29m
meas tran v_copy       find v(copy)    at=29m
meas tran v_te         find v(te)      at=29m
meas tran v_teb        find v(teb)     at=29m
meas tran v_st         find v(st)      at=29m
meas tran v_stb        find v(stb)     at=29m
meas tran v_inj        find v(vbp_inj) at=29m
meas tran test_on      find i(vtest)   at=29m
meas tran bias_on      find i(vbias)   at=29m
let inj_bg_pa      = inj_bg*1e12
let inj_st_pa      = inj_st*1e12
let inj_st_err_pct = (inj_st_pa - 200)/2
let copy_read_pa   = -read_one*1e12
let copy_leak_pa   = copy_read_pa - copy_one*1e12
let test_on_na     = -test_on*1e9
let bias_na        = -bias_on*1e9
echo "inj_bg_pa = $&inj_bg_pa"
echo "inj_st_pa = $&inj_st_pa"
echo "inj_st_err_pct = $&inj_st_err_pct"
echo "copy_read_pa = $&copy_read_pa"
echo "copy_leak_pa = $&copy_leak_pa"
echo "test_on_na = $&test_on_na"
echo "bias_na = $&bias_na"
echo "v_copy = $&v_copy"
echo "v_inj = $&v_inj"
echo "v_te = $&v_te"
echo "v_teb = $&v_teb"
echo "v_st = $&v_st"
echo "v_stb = $&v_stb"
set vdd_level = $&vdd_now
set read_level = $&copy_read_pa
set copy_level = $&copy_one

* COPY selected, 1.2 nA
alterparam icopy = 1.2n
reset
tran 100u 30m 0 1m uic
meas tran read_two     find i(vforce)  at=29m
meas tran copy_two     find i(vcopy)   at=29m
let copy_read2_pa     = -read_two*1e12
let copy_leak2_pa     = copy_read2_pa - copy_two*1e12
let copy_step_pa      = copy_read2_pa - $read_level
let copy_true_step_pa = (copy_two - $copy_level)*1e12
let copy_step_err_pct = (copy_step_pa - copy_true_step_pa)/copy_true_step_pa*100
echo "copy_read2_pa = $&copy_read2_pa"
echo "copy_leak2_pa = $&copy_leak2_pa"
echo "copy_step_pa = $&copy_step_pa"
echo "copy_step_err_pct = $&copy_step_err_pct"

* TEST_STEP high
alterparam icopy = 1n
alterparam step = $vdd_level
reset
tran 100u 30m 0 1m uic
meas tran v_st_step    find v(st)      at=29m
meas tran v_stb_step   find v(stb)     at=29m
meas tran inj_st_step  find i(vst)     at=29m
let inj_st_step_pa = inj_st_step*1e12
echo "v_st_step = $&v_st_step"
echo "v_stb_step = $&v_stb_step"
echo "inj_st_step_pa = $&inj_st_step_pa"

* A_BUF selected, read with 1 Gohm
alterparam step = 0
alterparam select = 0
alterparam rforce = 1e15
alterparam rmeter = 1g
alterparam abuf = 0.4
reset
tran 100u 30m 0 1m uic
meas tran abuf_lo      find v(ana_out) at=29m
meas tran v_dummy      find v(copy)    at=29m
meas tran copy_dummy   find i(vcopy)   at=29m
let abuf_err_lo_mv = (abuf_lo - 0.4)*1e3
let copy_dummy_pa  = copy_dummy*1e12
echo "abuf_err_lo_mv = $&abuf_err_lo_mv"
echo "v_dummy = $&v_dummy"
echo "copy_dummy_pa = $&copy_dummy_pa"
alterparam abuf = 0.7
reset
tran 100u 30m 0 1m uic
meas tran abuf_mid     find v(ana_out) at=29m
let abuf_err_mid_mv = (abuf_mid - 0.7)*1e3
echo "abuf_err_mid_mv = $&abuf_err_mid_mv"
alterparam abuf = 1.0
reset
tran 100u 30m 0 1m uic
meas tran abuf_hi      find v(ana_out) at=29m
let abuf_err_hi_mv = (abuf_hi - 1.0)*1e3
echo "abuf_err_hi_mv = $&abuf_err_hi_mv"

* Test mode off
alterparam enable = 0
alterparam abuf = 0.6
reset
tran 100u 30m 0 1m uic
meas tran test_off     find i(vtest)   at=29m
meas tran inj_bg_off   find i(vbg)     at=29m
meas tran inj_st_off   find i(vst)     at=29m
meas tran bias_off     find i(vbias)   at=29m
meas tran v_inj_off    find v(vbp_inj) at=29m
meas tran v_buf_off    find v(vbp_buf) at=29m
let test_off_pa   = -test_off*1e12
let inj_bg_off_pa = inj_bg_off*1e12
let inj_st_off_pa = inj_st_off*1e12
let bias_off_na   = -bias_off*1e9
echo "test_off_pa = $&test_off_pa"
echo "inj_bg_off_pa = $&inj_bg_off_pa"
echo "inj_st_off_pa = $&inj_st_off_pa"
echo "bias_off_na = $&bias_off_na"
echo "v_inj_off = $&v_inj_off"
echo "v_buf_off = $&v_buf_off"
.endc

.end
