* kakdif sense path at rest
* ---------------------------------------------------------------------------
* threshold.inc   Sense path of the threshold testbenches, from the cells
* ---------------------------------------------------------------------------

.include cells/kakdif_core.spice
.include cells/kakdif_bias.spice

* ---------------------------------------------------------------------------
* Bench bias and threshold branch
* ---------------------------------------------------------------------------
* Ideal currents into diodes of the receivers' own units stand in for the
* splitter's master, whose operating point needs the channel's nodesets.
* The feeds and the regulated replicas are the splitter's own cells, so
* every device of the two ratios is in place.

vdd      vdd      0  {vdd}
iib      vbp_ib   0  40p
xdib     vbp_ib   vbp_ib   vdd  vdd  kakdif_diff_p4
ifl      vbp_fl   0  500p
xdfla    vbp_fl   vbp_fl   vdd  vdd  kakdif_diff_p4
xdflb    vbp_fl   vbp_fl   vdd  vdd  kakdif_diff_p4
ilim     vdd      vbn_lim  60p
xdlim1   vbn_lim  vbn_lim  lim1 0    kakdif_diff_s16
xdlim2   lim1     vbn_lim  0    0    kakdif_diff_s16

xfdn     rthn     vbp_ib   vdd  kakdif_bias_feedn
xfdp     rthp     vbp_ib   vdd  kakdif_bias_feedp
xthn     rthn     vbn_thn  vdd  0    kakdif_bias_thn
xthp     rthp     vbn_thp  vdd  0    kakdif_bias_thp

* ---------------------------------------------------------------------------
* p1 at rest, 1 nA
* ---------------------------------------------------------------------------
* A is held at its level at 1 nA in the channel, and G settles where p1's
* units carry Ibias, as in the loop at rest. The sense nodes are forced
* through 1 ohm and swept, because an operating point with both of them
* floating between two pA sources does not converge; each rest level is
* where its forcing source carries no current.

.if (vdd < 1.14)
va       a        0  0.62
.elseif (vdd > 1.26)
va       a        0  0.43
.else
va       a        0  0.52
.endif
xib      g        vbp_ib   vdd  kakdif_diff_ibias
xp1      d1       upd      und  a    g    kakdif_diff_p1
xlma     d1       vbn_lim  lmm  0    kakdif_diff_s16
xlmb     lmm      vbn_lim  0    0    kakdif_diff_s16

* SN branch
vun      und      sn   0
vtn      sn       tnd  0
vgn      sn       sng  0
xtn      tnd      vbn_thn  0    0    kakdif_diff_sinkn
xdn      vdd      0    sng  evn  hn   kakdif_core_detn

* SP branch
vup      upd      sp   0
vtp      sp       tpd  0
vgp      sp       spg  0
xtp      tpd      vbn_thp  0    0    kakdif_diff_sinkp
xdp      vdd      0    spg  spo  hp   kakdif_core_detp

* hysteresis controls and detector drains
* Each detector's switched loads are held in one state at a time, and its
* drain is held at mid-supply, so that its trip is where the held drain
* carries no current. The sweeps then cross no high-gain node.
vhn      hn       0    0
vhp      hp       0    {vdd}
vdn      xdn.det  0    {0.5 * vdd}
vdp      xdp.det  0    {0.5 * vdd}

* forcing sources, at 5 UT
.if (vdd < 1.14)
.param trip = 0.118
.elseif (vdd > 1.26)
.param trip = 0.148
.else
.param trip = 0.129
.endif
vfn      fn       0    {trip}
rfn      fn       sn   1
vfp      fp       0    {trip}
rfp      fp       sp   1

* thermal voltage
but      ut       0    v = 8.617333e-5 * (temper + 273.15)

