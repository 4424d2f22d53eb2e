* kakdif threshold spread testbench
* ---------------------------------------------------------------------------
* spread.sp   Ratio of each threshold sink to its unit, one operating point
* ---------------------------------------------------------------------------

.include cells/kakdif_core.spice
.include cells/kakdif_bias.spice

* ---------------------------------------------------------------------------
* Bench bias
* ---------------------------------------------------------------------------

vdd      vdd      0  {vdd}
iib      vbp_ib   0  40p
xdib     vbp_ib   vbp_ib   vdd  vdd  kakdif_diff_p4
ilim     vdd      vbn_lim  60p
xdlim1   vbn_lim  vbn_lim  lim1 0    kakdif_diff_s16
xdlim2   lim1     vbn_lim  0    0    kakdif_diff_s16

* ---------------------------------------------------------------------------
* Ratio devices
* ---------------------------------------------------------------------------
* Every device of the two ratios is in place: Ibias and p1's units, the
* feeds, the replicas' stacks and the sinks. The replicas' stacks are
* diode-connected here. Their followers set the drain level, not the spread,
* and with them the operating point fails in about a third of the samples.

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

xfdn     vbn_thn  vbp_ib   vdd  kakdif_bias_feedn
xfdp     vbn_thp  vbp_ib   vdd  kakdif_bias_feedp
xrepn    vbn_thn  vbn_thn  0    0    kakdif_bias_sinkn
xrepp    vbn_thp  vbn_thp  0    0    kakdif_bias_sinkp

* Sense nodes held at 5 UT, the nominal trip
* A detector's offset moves its trip by about 0.65 UT for one sigma, and a
* sink three sigma low at 3 UT still carries about 97% of its current at
* 5 UT, so the spread is taken at the nominal trip and the offset is left
* out. The threshold testbench gives each trip at the corners.
.if (vdd < 1.14)
.param trip = 0.118
.elseif (vdd > 1.26)
.param trip = 0.148
.else
.param trip = 0.129
.endif
vun      und      sn   0
vtn      sn       tnd  0
xtn      tnd      vbn_thn  0    0    kakdif_diff_sinkn
vfn      sn       0    {trip}
vup      upd      sp   0
vtp      sp       tpd  0
xtp      tpd      vbn_thp  0    0    kakdif_diff_sinkp
vfp      sp       0    {trip}

.option abstol=1e-14

.control
optran 1 1 1 10u 20m 0
op
let sn_log_ratio = ln(i(vtn) / i(vun))
let sp_log_ratio = ln(i(vtp) / i(vup))
echo "sn_log_ratio = $&sn_log_ratio"
echo "sp_log_ratio = $&sp_log_ratio"
.endc

.end
