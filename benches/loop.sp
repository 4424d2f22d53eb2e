* kakdif loop testbench
* ---------------------------------------------------------------------------
* loop.sp   Return ratio of the differentiator, opened at n1's gate
* ---------------------------------------------------------------------------

.param light = 1n

* supplies
* The ramps serve the settling run and the DC values the operating point.
vdd    vdd   0  dc {vdd} pwl(0 0 100u {vdd})
vpd    vpd   0  dc {vdd} pwl(0 0 100u {vdd})
vrs    vrs   0  dc {vdd} pwl(0 0 100u {vdd})
vpu    vpu   0  dc {vdd} pwl(0 0 100u {vdd})

* supply load
* Early in the settling run's power-up at slow the channel draws only tens
* of pA from vdd, and such a run can stop there with "timestep too small"
* on vdd's branch. A 1 Gohm load keeps that branch near 1 nA.
rld    vdd   0  1g

* photodiode
* The settling run powers up at 1 nA and moves to the light level between
* 60 and 120 ms, because a power-up at 5 nA leaves node A at the rail until
* G has climbed, which ran for more than five minutes at slow.
iph    vpd   a  dc {light} pwl(0 0 100u 1n 60m 1n 120m {light})
xpd    a     vpd  dpantenna w=8u l=8u

* reference and readout
iref   vrs   iref 10n
rpu    vpu   evt  1meg
cevt   evt   0    1p

* test pins held low through the tester's 10 kohm
vtst   tlow  0    0
rten   tlow  ten  10k
rtst   tlow  tstp 10k
rsel   tlow  asel 10k
cana   ana_out 0  10p
* ANA_OUT idles with every mux switch off, so its level at DC rests on fA of
* leakage and the operating point at ss, 0 C does not converge. The tester's
* 1 Gohm voltmeter holds it, and the margin at tt moves by under 0.1 degree.
rvm    ana_out 0  1g

* ---------------------------------------------------------------------------
* Channel with the loop strap opened
* ---------------------------------------------------------------------------

xcore  vdd 0 a a_buf copy evp evn vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp
+      vbp_buf inj_bg inj_st te teb st stb g gn kakdif_core
xbias  vdd 0 iref vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp vbp_buf vbp_inj
+      te kakdif_bias
xevent vdd 0 evp evn evt kakdif_event
xtest  vdd 0 ten tstp asel ana_out a_buf copy inj_bg inj_st
+      te teb st stb vbp_inj kakdif_test

* wire loads as in the channel
cw_in     a       0  10f
cw_evp    evp     0  3f
cw_evn    evn     0  3f
cw_evt    evt     0  5f
cw_copy   copy    0  5f
cw_abuf   a_buf   0  5f
cw_injbg  inj_bg  0  3f
cw_injst  inj_st  0  3f
cw_bias1  vbp_ib  0  4f
cw_bias2  vbp_fl  0  4f
cw_bias3  vbn_lim 0  4f
cw_bias4  vbn_thn 0  4f
cw_bias5  vbn_thp 0  4f
cw_bias6  vbp_buf 0  4f
cw_bias7  vbp_inj 0  4f

* loop break
* G reaches GN through 1e15 H, which closes the loop for the operating point
* and opens it from 0.1 Hz up, and GN is driven through 1 F, so the return
* ratio is -v(g)/v(gn). The settling run shrinks both to 1 uH and 1 fF,
* because at their full values the matrix is so ill-conditioned that the run
* stopped with "timestep too small" at slow and took three times longer.
lbrk   g     gn   1e15
cinj   gn    inj  1
vinj   inj   0    dc 0 ac 1

* The operating point does not converge from zero. settled.py guides it by
* the channel's nodesets, or for light far from 1 nA by the last levels of a
* settling run of this deck with settle defined.

.control
if $?light
  alterparam light = $light
  reset
end

if $?settle
  * power-up and settling with the loop closed, last points only
  alter lbrk = 1e-6
  alter cinj = 1e-15
  set filetype=ascii
  tran 10u 200m 199.6m 200u
  write $raw
else
  * operating point
  op
  let op_a = v(a)
  echo "op_a = $&op_a"

  * return ratio
  ac dec 20 0.1 100k
  let ratio = -v(g) / v(gn)
  let ratio_db = db(ratio)
  let ratio_deg = 180 / pi * cph(ratio)
  meas ac unity_hz when ratio_db=0 fall=1
  meas ac unity_deg find ratio_deg at=unity_hz
  let margin = 180 + unity_deg
  echo "unity_hz = $&unity_hz"
  echo "$figure = $&margin"
end
.endc

.end
