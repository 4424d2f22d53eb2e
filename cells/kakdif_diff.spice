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

* Four long pMOS in series
.subckt kakdif_diff_p4 d g s b
xm1 n1 g s  b sg13_lv_pmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xm2 n2 g n1 b sg13_lv_pmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xm3 n3 g n2 b sg13_lv_pmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xm4 d  g n3 b sg13_lv_pmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends kakdif_diff_p4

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

* p1 transconductor, split drain
* Five equal units share gate A, source and well G. Two drive D1, two feed
* SP and one feeds SN, so the SP sink can sit well above its off current.
xp1a  D1    A  G  G  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1b  D1    A  G  G  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1c  SP    A  G  G  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1d  SP    A  G  G  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1e  SN    A  G  G  sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Ibias into G, 60 pA
* 1.5 times the first cut's 40 pA, so that G still climbs to its higher rest
* level within about 80 ms at slow after power-up.
xiba  G     VBP_IB  VDD   VDD  kakdif_diff_p4
xibb  G     VBP_IB  ibm   VDD  kakdif_diff_p4
xibc  ibm   VBP_IB  VDD   VDD  kakdif_diff_p4

* floor current into A, 2 x 250 pA
* Keeps n2 conducting in the dark, so that VG stays near 0.26 V at fast.
xfla  A     VBP_FL  VDD   VDD  kakdif_diff_p4
xflb  A     VBP_FL  VDD   VDD  kakdif_diff_p4

* series limit in D1, 60 pA
xlm   D1    VBN_LIM VSS   VSS  kakdif_diff_n8

* negative threshold sink on SN, 36 pA, 32 x 0.15/0.13
* 2.4 times the SN unit's rest current, so that SN rests under half the
* detector's trip even with the sink 30% low.
xtna  SN    VBN_THN tnm   VSS  kakdif_diff_s16
xtnb  tnm   VBN_THN VSS   VSS  kakdif_diff_s16

* positive threshold sink on SP, 16 pA, 64 x 0.15/0.13
* Short stacks leak five times less than long ones, so at ff, 70 C this sink
* carries about eight times its off current of 2.1 pA.
xtpa  SP    VBN_THP tpm1  VSS  kakdif_diff_s16
xtpb  tpm1  VBN_THP tpm2  VSS  kakdif_diff_s16
xtpc  tpm2  VBN_THP tpm3  VSS  kakdif_diff_s16
xtpd  tpm3  VBN_THP VSS   VSS  kakdif_diff_s16

* loop and feedforward capacitors
* Cff is 1.0 pF, under the 1.3 pF that the measured slopes give for a
* damping of 0.7, because 1.3 pF shrank the peak at A until the fast corner
* flagged one step only. Undershoot stays under 5% at every corner.
xcl   G     VSS     cap_cmim w=57.7u l=57.7u
xcff  A     G       cap_cmim w=25.8u l=25.8u

.ends kakdif_diff
