* kakdif core step testbench
* ---------------------------------------------------------------------------
* core_step.sp   200 pA steps on the core alone, with a bench bias
* ---------------------------------------------------------------------------

* The bench bias below uses the cells' own stacks, which the extracted core
* does not carry, so their file is included here.
.include cells/kakdif_diff.spice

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

* Ibias 40 pA into a pMOS 4-stack
iib    vbp_ib   0        40p
xdib   vbp_ib   vbp_ib   vdd      vdd  kakdif_diff_p4

* floor 500 pA into two pMOS 4-stacks, as drawn in the core
ifl    vbp_fl   0        500p
xdfla  vbp_fl   vbp_fl   vdd      vdd  kakdif_diff_p4
xdflb  vbp_fl   vbp_fl   vdd      vdd  kakdif_diff_p4

* series limit 60 pA, 32 short nMOS in series
ilim   vdd      vbn_lim  60p
xdlim1 vbn_lim  vbn_lim  lim1     0    kakdif_diff_s16
xdlim2 lim1     vbn_lim  0        0    kakdif_diff_s16

* SN sink 19 pA, 128 x 0.6/0.13 in series
ithn   vdd      vbn_thn  19p
xdthn  vbn_thn  vbn_thn  0        0    kakdif_diff_sinkn

* SP sink 16 pA, 128 x 0.45/0.13 in series
ithp   vdd      vbn_thp  16p
xdthp  vbn_thp  vbn_thp  0        0    kakdif_diff_sinkp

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
