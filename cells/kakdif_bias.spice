* kakdif_bias
* ---------------------------------------------------------------------------
* kakdif_bias.spice   Bias splitter of the kakdif channel
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Unit stacks
* ---------------------------------------------------------------------------

* Four nMOS units in series
.subckt kakdif_bias_n4 d g s b
xm1 d  g n1 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 n1 g n2 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 n2 g n3 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 n3 g s  b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends kakdif_bias_n4

* Five nMOS units in series
.subckt kakdif_bias_n5 d g s b
xm1 d  g n1 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 n1 g n2 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 n2 g n3 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 n3 g n4 b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm5 n4 g s  b sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends kakdif_bias_n5

* Four pMOS units in series, the receiver of VBP_IB and VBP_FL
.subckt kakdif_bias_p4 d g s b
xm1 n1 g s  b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 n2 g n1 b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 n3 g n2 b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 d  g n3 b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends kakdif_bias_p4

* Three pMOS units in series
.subckt kakdif_bias_p3 d g s b
xm1 n1 g s  b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2 n2 g n1 b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm3 d  g n2 b sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends kakdif_bias_p3

* Injector unit, 200 pA, also drawn in kakdif_test
.subckt kakdif_bias_pinj d g s b
xm1 n1 g s  b sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 n2 g n1 b sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 n3 g n2 b sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 d  g n3 b sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kakdif_bias_pinj

* Sixteen short nMOS in series, the device of the threshold sinks
.subckt kakdif_bias_s16 d g s b
xm1  d   g n1  b sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm2  n1  g n2  b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm3  n2  g n3  b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm4  n3  g n4  b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm5  n4  g n5  b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm6  n5  g n6  b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm7  n6  g n7  b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm8  n7  g n8  b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm9  n8  g n9  b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm10 n9  g n10 b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm11 n10 g n11 b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm12 n11 g n12 b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm13 n12 g n13 b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm14 n13 g n14 b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm15 n14 g n15 b sg13_lv_nmos w=0.15u l=0.13u as=0.03p  ad=0.03p  ps=0.70u pd=0.70u
xm16 n15 g s   b sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends kakdif_bias_s16

* Eight short nMOS of W 0.6 um in series, as the SN sink's unit
.subckt kakdif_bias_w8n d g s b
xm1 d  g n1 b sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2 n1 g n2 b sg13_lv_nmos w=0.6u l=0.13u as=0.12p  ad=0.12p  ps=1.60u pd=1.60u
xm3 n2 g n3 b sg13_lv_nmos w=0.6u l=0.13u as=0.12p  ad=0.12p  ps=1.60u pd=1.60u
xm4 n3 g n4 b sg13_lv_nmos w=0.6u l=0.13u as=0.12p  ad=0.12p  ps=1.60u pd=1.60u
xm5 n4 g n5 b sg13_lv_nmos w=0.6u l=0.13u as=0.12p  ad=0.12p  ps=1.60u pd=1.60u
xm6 n5 g n6 b sg13_lv_nmos w=0.6u l=0.13u as=0.12p  ad=0.12p  ps=1.60u pd=1.60u
xm7 n6 g n7 b sg13_lv_nmos w=0.6u l=0.13u as=0.12p  ad=0.12p  ps=1.60u pd=1.60u
xm8 n7 g s  b sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends kakdif_bias_w8n

* Eight short nMOS of W 0.45 um in series, as the SP sink's unit
.subckt kakdif_bias_w8p d g s b
xm1 d  g n1 b sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xm2 n1 g n2 b sg13_lv_nmos w=0.45u l=0.13u as=0.09p  ad=0.09p  ps=1.30u pd=1.30u
xm3 n2 g n3 b sg13_lv_nmos w=0.45u l=0.13u as=0.09p  ad=0.09p  ps=1.30u pd=1.30u
xm4 n3 g n4 b sg13_lv_nmos w=0.45u l=0.13u as=0.09p  ad=0.09p  ps=1.30u pd=1.30u
xm5 n4 g n5 b sg13_lv_nmos w=0.45u l=0.13u as=0.09p  ad=0.09p  ps=1.30u pd=1.30u
xm6 n5 g n6 b sg13_lv_nmos w=0.45u l=0.13u as=0.09p  ad=0.09p  ps=1.30u pd=1.30u
xm7 n6 g n7 b sg13_lv_nmos w=0.45u l=0.13u as=0.09p  ad=0.09p  ps=1.30u pd=1.30u
xm8 n7 g s  b sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
.ends kakdif_bias_w8p

* 128 x 0.6/0.13, built like the SN sink
.subckt kakdif_bias_sinkn d g s b
xa d  g m1 b kakdif_bias_w8n
xb m1 g m2 b kakdif_bias_w8n
xc m2 g m3 b kakdif_bias_w8n
xd m3 g m4 b kakdif_bias_w8n
xe m4 g m5 b kakdif_bias_w8n
xf m5 g m6 b kakdif_bias_w8n
xg m6 g m7 b kakdif_bias_w8n
xh m7 g m8 b kakdif_bias_w8n
xi m8 g m9 b kakdif_bias_w8n
xj m9 g m10 b kakdif_bias_w8n
xk m10 g m11 b kakdif_bias_w8n
xl m11 g m12 b kakdif_bias_w8n
xm m12 g m13 b kakdif_bias_w8n
xn m13 g m14 b kakdif_bias_w8n
xo m14 g m15 b kakdif_bias_w8n
xp m15 g s b kakdif_bias_w8n
.ends kakdif_bias_sinkn

* 128 x 0.45/0.13, built like the SP sink
.subckt kakdif_bias_sinkp d g s b
xa d  g m1 b kakdif_bias_w8p
xb m1 g m2 b kakdif_bias_w8p
xc m2 g m3 b kakdif_bias_w8p
xd m3 g m4 b kakdif_bias_w8p
xe m4 g m5 b kakdif_bias_w8p
xf m5 g m6 b kakdif_bias_w8p
xg m6 g m7 b kakdif_bias_w8p
xh m7 g m8 b kakdif_bias_w8p
xi m8 g m9 b kakdif_bias_w8p
xj m9 g m10 b kakdif_bias_w8p
xk m10 g m11 b kakdif_bias_w8p
xl m11 g m12 b kakdif_bias_w8p
xm m12 g m13 b kakdif_bias_w8p
xn m13 g m14 b kakdif_bias_w8p
xo m14 g m15 b kakdif_bias_w8p
xp m15 g s b kakdif_bias_w8p
.ends kakdif_bias_sinkp

* ---------------------------------------------------------------------------
* Threshold feeds
* ---------------------------------------------------------------------------
* A stack of k units on VBP_IB carries 40 pA times 4/k.

* SN feed, 21 pA, two stacks of 15 units
* 1.07 times 20 pA, because the sink at its trip sits far lower than its
* replica's drain and carries about 12% less.
.subckt kakdif_bias_feedn R VBP VDD
xa1  a1   VBP  VDD  VDD  kakdif_bias_p4
xa2  a2   VBP  a1   VDD  kakdif_bias_p4
xa3  a3   VBP  a2   VDD  kakdif_bias_p4
xa4  R    VBP  a3   VDD  kakdif_bias_p3
xb1  b1   VBP  VDD  VDD  kakdif_bias_p4
xb2  b2   VBP  b1   VDD  kakdif_bias_p4
xb3  b3   VBP  b2   VDD  kakdif_bias_p4
xb4  R    VBP  b3   VDD  kakdif_bias_p3
.ends kakdif_bias_feedn

* SP feed, 16 pA, one stack of 10 units
.subckt kakdif_bias_feedp R VBP VDD
xa1  a1   VBP  VDD  VDD  kakdif_bias_p4
xa2  a2   VBP  a1   VDD  kakdif_bias_p4
xa3  a3   VBP  a2   VDD  sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa4  R    VBP  a3   VDD  sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends kakdif_bias_feedp

* ---------------------------------------------------------------------------
* Regulated threshold replicas
* ---------------------------------------------------------------------------
* The replica's gate is driven by a follower from its own drain R, so R sits
* one stack VGS above the gate (0.14 V at fast, 0.7 V at slow) and the
* replica stays saturated like the sink on SP. A diode-connected replica sits
* at 70 mV at ff, 70 C, out of saturation, and its sinks carry 13% more.
* The follower needs a pull-down of its own, a diode of the same stack. The
* capacitor on R keeps the two-pole loop well damped.

* SP sink replica, 128 x 0.45/0.13
* The follower and its pull-down keep the first cut's stacks of the same
* W/NL, because they set VBN alone and no ratio.
.subckt kakdif_bias_thp R VBN VDD VSS
xrep   R    VBN  VSS  VSS  kakdif_bias_sinkp
xfol1  VDD  R    fp1  VSS  kakdif_bias_s16
xfol2  fp1  R    fp2  VSS  kakdif_bias_s16
xfol3  fp2  R    fp3  VSS  kakdif_bias_s16
xfol4  fp3  R    VBN  VSS  kakdif_bias_s16
xpdn1  VBN  VBN  dp1  VSS  kakdif_bias_s16
xpdn2  dp1  VBN  dp2  VSS  kakdif_bias_s16
xpdn3  dp2  VBN  dp3  VSS  kakdif_bias_s16
xpdn4  dp3  VBN  VSS  VSS  kakdif_bias_s16
xcr    R    VSS  cap_cmim w=8u l=8u
.ends kakdif_bias_thp

* SN sink replica, 128 x 0.6/0.13
.subckt kakdif_bias_thn R VBN VDD VSS
xrep   R    VBN  VSS  VSS  kakdif_bias_sinkn
xfol1  VDD  R    fp1  VSS  kakdif_bias_s16
xfol2  fp1  R    VBN  VSS  kakdif_bias_s16
xpdn1  VBN  VBN  dp1  VSS  kakdif_bias_s16
xpdn2  dp1  VBN  VSS  VSS  kakdif_bias_s16
xcr    R    VSS  cap_cmim w=8u l=8u
.ends kakdif_bias_thn

* ---------------------------------------------------------------------------
* Splitter
* ---------------------------------------------------------------------------

.subckt kakdif_bias VDD VSS IREF VBP_IB VBP_FL VBN_LIM VBN_THN VBN_THP VBP_BUF
+ VBP_INJ TE

* Reference diode
* Four parallel 4-stacks keep the diode above 0.1 V at the fast corner,
* where a wider reference would leave saturation and shift every ratio.
xref1    IREF     IREF     VSS      VSS  kakdif_bias_n4
xref2    IREF     IREF     VSS      VSS  kakdif_bias_n4
xref3    IREF     IREF     VSS      VSS  kakdif_bias_n4
xref4    IREF     IREF     VSS      VSS  kakdif_bias_n4

* Test-only replicas
* With TE low an nMOS opens each feed and a pMOS pulls its gate line to VDD,
* so the line never floats and every pMOS on it is off. Switching the
* replica diodes' sources alone let both lines fall towards VSS, and the
* slow corner's power-up stalled. The enable sits above its stack, because
* at its foot it left a floating node at zero supply, and the operating
* point at ss, 0 C did not converge there.

* Buffer source replica, 2 nA
* The enables are of minimum length, because an off lv nMOS of 0.15/0.13
* with VDD across it leaks 0.29 nA at ff, 70 C and one of 0.15/0.5 3.3 nA.
xenbuf   VBP_BUF  TE       ebuf     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsbuf    ebuf     IREF     VSS      VSS  kakdif_bias_n5
xswbuf   sbuf     VSS      VDD      VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrbuf    VBP_BUF  VBP_BUF  sbuf     VDD  sg13_lv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Injector master, 1 nA
xeninj   VBP_INJ  TE       einj     VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsinj1   einj     IREF     sinj     VSS  kakdif_bias_n5
xsinj2   sinj     IREF     VSS      VSS  kakdif_bias_n5
xswinj   sminj    VSS      VDD      VDD  sg13_lv_pmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrinj1   VBP_INJ  VBP_INJ  sminj    VDD  kakdif_bias_pinj
xrinj2   VBP_INJ  VBP_INJ  sminj    VDD  kakdif_bias_pinj
xrinj3   VBP_INJ  VBP_INJ  sminj    VDD  kakdif_bias_pinj
xrinj4   VBP_INJ  VBP_INJ  sminj    VDD  kakdif_bias_pinj
xrinj5   VBP_INJ  VBP_INJ  sminj    VDD  kakdif_bias_pinj

* Line pull-ups, 10 um long
* Their off current in test mode, 3 pA at ff, 70 C, adds to the replica
* diodes and shifts the injector master by 0.3%.
xpubuf   VBP_BUF  TE       VDD      VDD  sg13_lv_pmos w=0.15u l=10u   as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpuinj   VBP_INJ  TE       VDD      VDD  sg13_lv_pmos w=0.15u l=10u   as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Floor replica, 250 pA for each floor unit
xsfl1    VBP_FL   IREF     sfl1     VSS  kakdif_bias_n5
xsfl2    sfl1     IREF     sfl2     VSS  kakdif_bias_n5
xsfl3    sfl2     IREF     sfl3     VSS  kakdif_bias_n5
xsfl4    sfl3     IREF     sfl4     VSS  kakdif_bias_n5
xsfl5    sfl4     IREF     sfl5     VSS  kakdif_bias_n5
xsfl6    sfl5     IREF     sfl6     VSS  kakdif_bias_n5
xsfl7    sfl6     IREF     sfl7     VSS  kakdif_bias_n5
xsfl8    sfl7     IREF     VSS      VSS  kakdif_bias_n5
xrfl     VBP_FL   VBP_FL   VDD      VDD  kakdif_bias_p4

* Ibias replica, 10 x 40 pA
xsib1    VBP_IB   IREF     sib1     VSS  kakdif_bias_n5
xsib2    sib1     IREF     sib2     VSS  kakdif_bias_n5
xsib3    sib2     IREF     sib3     VSS  kakdif_bias_n5
xsib4    sib3     IREF     sib4     VSS  kakdif_bias_n5
xsib5    sib4     IREF     VSS      VSS  kakdif_bias_n5
xrib1    VBP_IB   VBP_IB   VDD      VDD  kakdif_bias_p4
xrib2    VBP_IB   VBP_IB   VDD      VDD  kakdif_bias_p4
xrib3    VBP_IB   VBP_IB   VDD      VDD  kakdif_bias_p4
xrib4    VBP_IB   VBP_IB   VDD      VDD  kakdif_bias_p4
xrib5    VBP_IB   VBP_IB   VDD      VDD  kakdif_bias_p4
xrib6    VBP_IB   VBP_IB   VDD      VDD  kakdif_bias_p4
xrib7    VBP_IB   VBP_IB   VDD      VDD  kakdif_bias_p4
xrib8    VBP_IB   VBP_IB   VDD      VDD  kakdif_bias_p4
xrib9    VBP_IB   VBP_IB   VDD      VDD  kakdif_bias_p4
xrib10   VBP_IB   VBP_IB   VDD      VDD  kakdif_bias_p4

* Limit replica, 60 pA from three 8-stacks on VBP_IB
xplim1a  plim1    VBP_IB   VDD      VDD  kakdif_bias_p4
xplim1b  VBN_LIM  VBP_IB   plim1    VDD  kakdif_bias_p4
xplim2a  plim2    VBP_IB   VDD      VDD  kakdif_bias_p4
xplim2b  VBN_LIM  VBP_IB   plim2    VDD  kakdif_bias_p4
xplim3a  plim3    VBP_IB   VDD      VDD  kakdif_bias_p4
xplim3b  VBN_LIM  VBP_IB   plim3    VDD  kakdif_bias_p4
* The diode is the limit's own 32 x 0.15/0.13 stack, so both leak alike.
xrlim1   VBN_LIM  VBN_LIM  rlim     VSS  kakdif_bias_s16
xrlim2   rlim     VBN_LIM  VSS      VSS  kakdif_bias_s16

* Threshold feeds from VBP_IB
xfdn     rthn     VBP_IB   VDD      kakdif_bias_feedn
xfdp     rthp     VBP_IB   VDD      kakdif_bias_feedp

* Threshold replicas
xthn     rthn     VBN_THN  VDD      VSS  kakdif_bias_thn
xthp     rthp     VBN_THP  VDD      VSS  kakdif_bias_thp

.ends kakdif_bias
