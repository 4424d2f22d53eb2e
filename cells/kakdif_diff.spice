* kakdif_diff
* ---------------------------------------------------------------------------
* kakdif_diff.spice   Current-mirror differentiator loop
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Unit stacks
* ---------------------------------------------------------------------------

* Eight long nMOS in series
.subckt kakdif_diff_n8 d g s b
xm1 d  g n1 b sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xm2 n1 g n2 b sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xm3 n2 g n3 b sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xm4 n3 g n4 b sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xm5 n4 g n5 b sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xm6 n5 g n6 b sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xm7 n6 g n7 b sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xm8 n7 g s  b sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends kakdif_diff_n8

* Eight short nMOS in series
.subckt kakdif_diff_s8 d g s b
xm1 d  g n1 b sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm2 n1 g n2 b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm3 n2 g n3 b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm4 n3 g n4 b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm5 n4 g n5 b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm6 n5 g n6 b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm7 n6 g n7 b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm8 n7 g s  b sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends kakdif_diff_s8

* Sixteen short nMOS in series
.subckt kakdif_diff_s16 d g s b
xa d g m b kakdif_diff_s8
xb m g s b kakdif_diff_s8
.ends kakdif_diff_s16

* Eight short nMOS of W 0.6 um in series, the SN sink's unit
.subckt kakdif_diff_w8n d g s b
xm1 d  g n1 b sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2 n1 g n2 b sg13_lv_nmos w=0.6u l=0.13u as=0.12p  ad=0.12p  ps=1.60u pd=1.60u
xm3 n2 g n3 b sg13_lv_nmos w=0.6u l=0.13u as=0.12p  ad=0.12p  ps=1.60u pd=1.60u
xm4 n3 g n4 b sg13_lv_nmos w=0.6u l=0.13u as=0.12p  ad=0.12p  ps=1.60u pd=1.60u
xm5 n4 g n5 b sg13_lv_nmos w=0.6u l=0.13u as=0.12p  ad=0.12p  ps=1.60u pd=1.60u
xm6 n5 g n6 b sg13_lv_nmos w=0.6u l=0.13u as=0.12p  ad=0.12p  ps=1.60u pd=1.60u
xm7 n6 g n7 b sg13_lv_nmos w=0.6u l=0.13u as=0.12p  ad=0.12p  ps=1.60u pd=1.60u
xm8 n7 g s  b sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends kakdif_diff_w8n

* Eight short nMOS of W 0.45 um in series, the SP sink's unit
.subckt kakdif_diff_w8p d g s b
xm1 d  g n1 b sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xm2 n1 g n2 b sg13_lv_nmos w=0.45u l=0.13u as=0.09p  ad=0.09p  ps=1.30u pd=1.30u
xm3 n2 g n3 b sg13_lv_nmos w=0.45u l=0.13u as=0.09p  ad=0.09p  ps=1.30u pd=1.30u
xm4 n3 g n4 b sg13_lv_nmos w=0.45u l=0.13u as=0.09p  ad=0.09p  ps=1.30u pd=1.30u
xm5 n4 g n5 b sg13_lv_nmos w=0.45u l=0.13u as=0.09p  ad=0.09p  ps=1.30u pd=1.30u
xm6 n5 g n6 b sg13_lv_nmos w=0.45u l=0.13u as=0.09p  ad=0.09p  ps=1.30u pd=1.30u
xm7 n6 g n7 b sg13_lv_nmos w=0.45u l=0.13u as=0.09p  ad=0.09p  ps=1.30u pd=1.30u
xm8 n7 g s  b sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends kakdif_diff_w8p

* Four long pMOS in series
.subckt kakdif_diff_p4 d g s b
xm1 n1 g s  b sg13_lv_pmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xm2 n2 g n1 b sg13_lv_pmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xm3 n3 g n2 b sg13_lv_pmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xm4 d  g n3 b sg13_lv_pmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends kakdif_diff_p4

* ---------------------------------------------------------------------------
* Sense path cells
* ---------------------------------------------------------------------------
* The threshold block testbench builds the sense path from these cells, so
* they hold every device of the thresholds' ratios.

* p1 unit, 12 pA at rest
* W 1.5 um, L 3 um spreads by about 0.03 in ln I, against 0.09 for the first
* cut's 0.5/1, which alone used most of the threshold's mismatch budget.
.subckt kakdif_diff_unit d g s
xm d g s s sg13_lv_pmos w=1.5u l=3u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends kakdif_diff_unit

* p1, five units on gate A and source G
* Two feed D1, two SP and one SN.
.subckt kakdif_diff_p1 D1 SP SN A G
xua D1 A G kakdif_diff_unit
xub D1 A G kakdif_diff_unit
xuc SP A G kakdif_diff_unit
xud SP A G kakdif_diff_unit
xue SN A G kakdif_diff_unit
.ends kakdif_diff_p1

* Ibias into G, 60 pA
* 1.5 times the first cut's 40 pA, so that G still climbs to its higher rest
* level within about 80 ms at slow after power-up.
.subckt kakdif_diff_ibias G VBP VDD
xa G   VBP VDD VDD kakdif_diff_p4
xb G   VBP ibm VDD kakdif_diff_p4
xc ibm VBP VDD VDD kakdif_diff_p4
.ends kakdif_diff_ibias

* SN sink, 19 pA at its trip, 128 x 0.6/0.13
* The same W/NL as the first cut's 32-stack, so its off current stays near
* 4 pA at ff, 70 C, but sixteen times the area, because the sink against
* its replica set most of the threshold's spread.
.subckt kakdif_diff_sinkn d g s b
xa d  g m1 b kakdif_diff_w8n
xb m1 g m2 b kakdif_diff_w8n
xc m2 g m3 b kakdif_diff_w8n
xd m3 g m4 b kakdif_diff_w8n
xe m4 g m5 b kakdif_diff_w8n
xf m5 g m6 b kakdif_diff_w8n
xg m6 g m7 b kakdif_diff_w8n
xh m7 g m8 b kakdif_diff_w8n
xi m8 g m9 b kakdif_diff_w8n
xj m9 g m10 b kakdif_diff_w8n
xk m10 g m11 b kakdif_diff_w8n
xl m11 g m12 b kakdif_diff_w8n
xm m12 g m13 b kakdif_diff_w8n
xn m13 g m14 b kakdif_diff_w8n
xo m14 g m15 b kakdif_diff_w8n
xp m15 g s b kakdif_diff_w8n
.ends kakdif_diff_sinkn

* SP sink, 16 pA, 128 x 0.45/0.13
* 1.5 times the first cut's W/NL, so its off current at ff, 70 C is about
* 3 pA, a fifth of the sink, at twelve times its area for the spread.
.subckt kakdif_diff_sinkp d g s b
xa d  g m1 b kakdif_diff_w8p
xb m1 g m2 b kakdif_diff_w8p
xc m2 g m3 b kakdif_diff_w8p
xd m3 g m4 b kakdif_diff_w8p
xe m4 g m5 b kakdif_diff_w8p
xf m5 g m6 b kakdif_diff_w8p
xg m6 g m7 b kakdif_diff_w8p
xh m7 g m8 b kakdif_diff_w8p
xi m8 g m9 b kakdif_diff_w8p
xj m9 g m10 b kakdif_diff_w8p
xk m10 g m11 b kakdif_diff_w8p
xl m11 g m12 b kakdif_diff_w8p
xm m12 g m13 b kakdif_diff_w8p
xn m13 g m14 b kakdif_diff_w8p
xo m14 g m15 b kakdif_diff_w8p
xp m15 g s b kakdif_diff_w8p
.ends kakdif_diff_sinkp

* ---------------------------------------------------------------------------
* Differentiator
* ---------------------------------------------------------------------------

.subckt kakdif_diff VDD VSS A G GN X D1 SP SN COPY VBP_IB VBP_FL VBN_LIM VBN_THN VBN_THP

* n3 diode, 16 x 0.3/10
xn3a  X     X       n3m   VSS  kakdif_diff_n8
xn3b  n3m   X       VSS   VSS  kakdif_diff_n8

* n2 input sink, matched to n3
xn2a  A     X       n2m   VSS  kakdif_diff_n8
xn2b  n2m   X       VSS   VSS  kakdif_diff_n8

* COPY sink for the tester, matched to n2
xcpa  COPY  X       cpm   VSS  kakdif_diff_n8
xcpb  cpm   X       VSS   VSS  kakdif_diff_n8

* n1 follower from G onto n3, 8 x 0.15/0.13
* Short devices, because a long stack tunnels from its whole gate area: the
* 32 x 0.3/10 stack draws about 120 pA from G at the fast corner, this one
* under 1 pA. GN is tied to G in the core and opened by the loop testbench.
xn1   VDD   GN      X     VSS  kakdif_diff_s8

* p1 transconductor, split drain, and Ibias
xp1   D1    SP      SN    A    G    kakdif_diff_p1
xib   G     VBP_IB  VDD   kakdif_diff_ibias

* floor current into A, 2 x 250 pA
* Keeps n2 conducting in the dark, so that VG stays near 0.26 V at fast.
xfla  A     VBP_FL  VDD   VDD  kakdif_diff_p4
xflb  A     VBP_FL  VDD   VDD  kakdif_diff_p4

* series limit in D1, 60 pA, 32 x 0.15/0.13
* A short stack, because the first cut's 8 x 0.3/10 carried 83 pA with its
* gate at VSS at ff, 70 C, above its own target.
xlma  D1    VBN_LIM lmm   VSS  kakdif_diff_s16
xlmb  lmm   VBN_LIM VSS   VSS  kakdif_diff_s16

* threshold sinks
* SN's sink is 1.7 times its unit's rest current, the lowest that its rest
* level allows with the sink 30% low. SP's is 0.67 times its two units, so
* that a 150 pA step still discharges SP to its trip at slow.
xtn   SN    VBN_THN VSS   VSS  kakdif_diff_sinkn
xtp   SP    VBN_THP VSS   VSS  kakdif_diff_sinkp

* loop and feedforward capacitors
* Cff is 1.0 pF, under the 1.3 pF that the measured slopes give for a
* damping of 0.7, because 1.3 pF shrank the peak at A until the fast corner
* flagged one step only. Undershoot stays under 5% at every corner.
xcl   G     VSS     cap_cmim w=57.7u l=57.7u
xcff  A     G       cap_cmim w=25.8u l=25.8u

.ends kakdif_diff
