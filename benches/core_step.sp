* kakdif core step testbench
* ---------------------------------------------------------------------------
* core_step.sp   200 pA steps on the core alone, with a bench bias
* ---------------------------------------------------------------------------

* supplies, ramped from 0
vdd    vdd   0  pwl(0 0 100u {vdd})
vpd    vpd   0  pwl(0 0 100u {vdd})

* photodiode, 1 nA from power-up, steps with 100 us edges
iph    vpd   a  pwl(0 0 100u 1n 205m 1n 205.1m 1.2n 230m 1.2n 230.1m 1n)
xpd    a     vpd  dpantenna w=8u l=8u

* ---------------------------------------------------------------------------
* Bench bias
* ---------------------------------------------------------------------------
* Ideal currents into diodes made of the receivers' own units stand in for
* the splitter, so that each bias follows the corner as in the channel.

.subckt core_step_n4 d g s
xm1 d  g n1 0 sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 n1 g n2 0 sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 n2 g n3 0 sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 n3 g s  0 sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends core_step_n4

.subckt core_step_s8 d g s
xm1 d  g n1 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm2 n1 g n2 0 sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm3 n2 g n3 0 sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm4 n3 g n4 0 sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm5 n4 g n5 0 sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm6 n5 g n6 0 sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm7 n6 g n7 0 sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm8 n7 g s  0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends core_step_s8

.subckt core_step_p4 d g s
xm1 n1 g s  vdd sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 n2 g n1 vdd sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 n3 g n2 vdd sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 d  g n3 vdd sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends core_step_p4

* Ibias 40 pA into a pMOS 4-stack
iib    vbp_ib   0        40p
xdib   vbp_ib   vbp_ib   vdd      core_step_p4

* floor 500 pA into two pMOS 4-stacks, as drawn in the core
ifl    vbp_fl   0        500p
xdfla  vbp_fl   vbp_fl   vdd      core_step_p4
xdflb  vbp_fl   vbp_fl   vdd      core_step_p4

* series limit 60 pA, long nMOS 8-stack
ilim   vdd      vbn_lim  60p
xdlim1 vbn_lim  vbn_lim  lim1     core_step_n4
xdlim2 lim1     vbn_lim  0        core_step_n4

* SN sink 36 pA, 32 short nMOS in series
ithn   vdd      vbn_thn  36p
xdthn1 vbn_thn  vbn_thn  thn1     core_step_s8
xdthn2 thn1     vbn_thn  thn2     core_step_s8
xdthn3 thn2     vbn_thn  thn3     core_step_s8
xdthn4 thn3     vbn_thn  0        core_step_s8

* SP sink 16 pA, 64 short nMOS in series
ithp   vdd      vbn_thp  16p
xdthp1 vbn_thp  vbn_thp  thp1     core_step_s8
xdthp2 thp1     vbn_thp  thp2     core_step_s8
xdthp3 thp2     vbn_thp  thp3     core_step_s8
xdthp4 thp3     vbn_thp  thp4     core_step_s8
xdthp5 thp4     vbn_thp  thp5     core_step_s8
xdthp6 thp5     vbn_thp  thp6     core_step_s8
xdthp7 thp6     vbn_thp  thp7     core_step_s8
xdthp8 thp7     vbn_thp  0        core_step_s8

* ---------------------------------------------------------------------------
* Test pins off, outputs loaded
* ---------------------------------------------------------------------------

vte    te       0        0
vst    st       0        0
vteb   teb      0        pwl(0 0 100u {vdd})
vstb   stb      0        pwl(0 0 100u {vdd})
vbuf   vbp_buf  0        pwl(0 0 100u {vdd})
vcopy  copy     0        0.45
rabuf  a_buf    0        10g
cevp   evp      0        3f
cevn   evn      0        3f

xdut   vdd 0 a a_buf copy evp evn vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp vbp_buf
+      inj_bg inj_st te teb st stb g g kakdif_core

* EVT as the wired OR of the channel would pull it, for the event figures
bevt   evt      0        v = v(vdd) - max(v(evp), v(evn))

* The core settles for 200 ms after power-up before the stimulus, because
* at slow G takes about 150 ms to charge Cloop from Ibias.

.control
set wr_singlescale
set wr_vecnames
tran 10u 255m 0 20u
wrdata wave.txt v(vdd) v(evt) v(a)
.endc

.end
