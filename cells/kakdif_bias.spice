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

* Injector unit, 200 pA, also drawn in kakdif_test
.subckt kakdif_bias_pinj d g s b
xm1 n1 g s  b sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 n2 g n1 b sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 n3 g n2 b sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 d  g n3 b sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kakdif_bias_pinj

* ---------------------------------------------------------------------------
* Splitter
* ---------------------------------------------------------------------------

.subckt kakdif_bias VDD VSS IREF VBP_IB VBP_FL VBN_LIM VBN_THN VBN_THP VBP_BUF
+ VBP_INJ

* Reference diode
* Four parallel 4-stacks keep the diode above 0.1 V at the fast corner,
* where a wider reference would leave saturation and shift every ratio.
xref1    IREF     IREF     VSS      VSS  kakdif_bias_n4
xref2    IREF     IREF     VSS      VSS  kakdif_bias_n4
xref3    IREF     IREF     VSS      VSS  kakdif_bias_n4
xref4    IREF     IREF     VSS      VSS  kakdif_bias_n4

* Buffer source replica, 2 nA
xsbuf    VBP_BUF  IREF     VSS      VSS  kakdif_bias_n5
xswbuf   sbuf     VSS      VDD      VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrbuf    VBP_BUF  VBP_BUF  sbuf     VDD  sg13_lv_pmos w=0.5u l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Injector master, 1 nA
xsinj1   VBP_INJ  IREF     sinj     VSS  kakdif_bias_n5
xsinj2   sinj     IREF     VSS      VSS  kakdif_bias_n5
xswinj   sminj    VSS      VDD      VDD  sg13_lv_pmos w=0.15u l=2u    as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrinj1   VBP_INJ  VBP_INJ  sminj    VDD  kakdif_bias_pinj
xrinj2   VBP_INJ  VBP_INJ  sminj    VDD  kakdif_bias_pinj
xrinj3   VBP_INJ  VBP_INJ  sminj    VDD  kakdif_bias_pinj
xrinj4   VBP_INJ  VBP_INJ  sminj    VDD  kakdif_bias_pinj
xrinj5   VBP_INJ  VBP_INJ  sminj    VDD  kakdif_bias_pinj

* Floor replica, 2 x 200 pA
xsfl1    VBP_FL   IREF     sfl1     VSS  kakdif_bias_n5
xsfl2    sfl1     IREF     sfl2     VSS  kakdif_bias_n5
xsfl3    sfl2     IREF     sfl3     VSS  kakdif_bias_n5
xsfl4    sfl3     IREF     sfl4     VSS  kakdif_bias_n5
xsfl5    sfl4     IREF     VSS      VSS  kakdif_bias_n5
xrfl1    VBP_FL   VBP_FL   VDD      VDD  kakdif_bias_p4
xrfl2    VBP_FL   VBP_FL   VDD      VDD  kakdif_bias_p4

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
xrlim1   VBN_LIM  VBN_LIM  rlim     VSS  kakdif_bias_n4
xrlim2   rlim     VBN_LIM  VSS      VSS  kakdif_bias_n4

* Threshold replica, 20 pA from an 8-stack on VBP_IB
xpthna   pthn1    VBP_IB   VDD      VDD  kakdif_bias_p4
xpthnb   VBN_THN  VBP_IB   pthn1    VDD  kakdif_bias_p4
xrthn1   VBN_THN  VBN_THN  rthn1    VSS  kakdif_bias_n4
xrthn2   rthn1    VBN_THN  rthn2    VSS  kakdif_bias_n4
xrthn3   rthn2    VBN_THN  rthn3    VSS  kakdif_bias_n4
xrthn4   rthn3    VBN_THN  VSS      VSS  kakdif_bias_n4

* Threshold replica, 5 pA from a 35-stack on VBP_IB
* The feed is 35 units long and not 32, because the 5 pA diode sits about
* 1.5 UT above VSS at typical and leaves saturation, so its receiver would
* otherwise carry about 15% more than the diode.
xpthp1   pthp1    VBP_IB   VDD      VDD  kakdif_bias_p4
xpthp2   pthp2    VBP_IB   pthp1    VDD  kakdif_bias_p4
xpthp3   pthp3    VBP_IB   pthp2    VDD  kakdif_bias_p4
xpthp4   pthp4    VBP_IB   pthp3    VDD  kakdif_bias_p4
xpthp5   pthp5    VBP_IB   pthp4    VDD  kakdif_bias_p4
xpthp6   pthp6    VBP_IB   pthp5    VDD  kakdif_bias_p4
xpthp7   pthp7    VBP_IB   pthp6    VDD  kakdif_bias_p4
xpthp8   pthp8    VBP_IB   pthp7    VDD  kakdif_bias_p4
xpthp9   pthp9    VBP_IB   pthp8    VDD  sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpthp10  pthp10   VBP_IB   pthp9    VDD  sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpthp11  VBN_THP  VBP_IB   pthp10   VDD  sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrthp1   VBN_THP  VBN_THP  rthp1    VSS  kakdif_bias_n4
xrthp2   rthp1    VBN_THP  rthp2    VSS  kakdif_bias_n4
xrthp3   rthp2    VBN_THP  rthp3    VSS  kakdif_bias_n4
xrthp4   rthp3    VBN_THP  VSS      VSS  kakdif_bias_n4

.ends kakdif_bias
