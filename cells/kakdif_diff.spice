* kakdif_diff
* ---------------------------------------------------------------------------
* kakdif_diff.spice   Current-mirror differentiator loop
* ---------------------------------------------------------------------------
* Long nMOS are written as series stacks of W=0.3u L=10u, because the lv
* device carries tens of pA at VGS = 0 and a single L=10u device cannot mirror
* 200 pA at the fast corner. Stacks of 8 lift n3's VGS at 1 nA to about 0.2 V.

.subckt kakdif_diff VDD VSS A G GN X D1 SP SN COPY VBP_IB VBP_FL VBN_LIM VBN_THN VBN_THP

* n3 diode, 8 x 0.3/10
xn3a  X    X  n3b  VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xn3b  n3b  X  n3c  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn3c  n3c  X  n3d  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn3d  n3d  X  n3e  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn3e  n3e  X  n3f  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn3f  n3f  X  n3g  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn3g  n3g  X  n3h  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn3h  n3h  X  VSS  VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* n2 input sink, matched to n3
xn2a  A    X  n2b  VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xn2b  n2b  X  n2c  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn2c  n2c  X  n2d  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn2d  n2d  X  n2e  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn2e  n2e  X  n2f  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn2f  n2f  X  n2g  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn2g  n2g  X  n2h  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn2h  n2h  X  VSS  VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* COPY sink for the tester, matched to n2
xcpa  COPY X  cpb  VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xcpb  cpb  X  cpc  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xcpc  cpc  X  cpd  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xcpd  cpd  X  cpe  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xcpe  cpe  X  cpf  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xcpf  cpf  X  cpg  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xcpg  cpg  X  cph  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xcph  cph  X  VSS  VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* n1 follower from G onto n3
* Its gate is the separate pin GN, tied to G in the core and opened by the
* loop testbench. Narrow, so that the drain overlap at VDD puts well under
* 1 pA into G.
xn1a  VDD  GN  n1b  VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xn1b  n1b  GN  n1c  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn1c  n1c  GN  n1d  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn1d  n1d  GN  n1e  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn1e  n1e  GN  n1f  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn1f  n1f  GN  n1g  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn1g  n1g  GN  n1h  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xn1h  n1h  GN  X    VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* p1 transconductor, split drain
* Four equal units share gate A, source and well G. Two drive D1, one each
* feeds the sense nodes SP and SN, so the copies are exactly a quarter of p1.
xp1a  D1   A  G    G    sg13_lv_pmos w=0.5u l=1u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1b  D1   A  G    G    sg13_lv_pmos w=0.5u l=1u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1p  SP   A  G    G    sg13_lv_pmos w=0.5u l=1u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1n  SN   A  G    G    sg13_lv_pmos w=0.5u l=1u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Ibias into G, 40 pA
xib1  VDD  VBP_IB ib2  VDD sg13_lv_pmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xib2  ib2  VBP_IB ib3  VDD sg13_lv_pmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xib3  ib3  VBP_IB ib4  VDD sg13_lv_pmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xib4  ib4  VBP_IB G    VDD sg13_lv_pmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* Floor current into A, 200 pA
* Keeps n2 conducting in the dark, so A stays up and p1 keeps Ibias.
xfl1  VDD  VBP_FL fl2  VDD sg13_lv_pmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xfl2  fl2  VBP_FL fl3  VDD sg13_lv_pmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xfl3  fl3  VBP_FL fl4  VDD sg13_lv_pmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xfl4  fl4  VBP_FL A    VDD sg13_lv_pmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* series limit in D1, 60 pA
* With the two sense sinks (20 pA and 5 pA) the p1 group sinks at most
* about 2.1 Ibias, so G slews down at about Ibias/Cloop.
xlm1  D1   VBN_LIM lm2  VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xlm2  lm2  VBN_LIM lm3  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xlm3  lm3  VBN_LIM lm4  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xlm4  lm4  VBN_LIM lm5  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xlm5  lm5  VBN_LIM lm6  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xlm6  lm6  VBN_LIM lm7  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xlm7  lm7  VBN_LIM lm8  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xlm8  lm8  VBN_LIM VSS  VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* negative threshold sink on SN, 20 pA
* SN rises only when p1's current passes about 1.7 times its rest value, and
* at rest SN sits about 0.9 UT above VSS, under half the detector's trip point.
xtn1   SN   VBN_THN tn2  VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xtn2   tn2  VBN_THN tn3  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn3   tn3  VBN_THN tn4  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn4   tn4  VBN_THN tn5  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn5   tn5  VBN_THN tn6  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn6   tn6  VBN_THN tn7  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn7   tn7  VBN_THN tn8  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn8   tn8  VBN_THN tn9  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn9   tn9  VBN_THN tn10 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn10  tn10 VBN_THN tn11 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn11  tn11 VBN_THN tn12 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn12  tn12 VBN_THN tn13 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn13  tn13 VBN_THN tn14 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn14  tn14 VBN_THN tn15 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn15  tn15 VBN_THN tn16 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtn16  tn16 VBN_THN VSS  VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* positive threshold sink on SP, 5 pA
* SP falls only when p1's current drops under about half its rest value.
xtp1   SP   VBN_THP tp2  VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xtp2   tp2  VBN_THP tp3  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp3   tp3  VBN_THP tp4  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp4   tp4  VBN_THP tp5  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp5   tp5  VBN_THP tp6  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp6   tp6  VBN_THP tp7  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp7   tp7  VBN_THP tp8  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp8   tp8  VBN_THP tp9  VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp9   tp9  VBN_THP tp10 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp10  tp10 VBN_THP tp11 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp11  tp11 VBN_THP tp12 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp12  tp12 VBN_THP tp13 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp13  tp13 VBN_THP tp14 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp14  tp14 VBN_THP tp15 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp15  tp15 VBN_THP tp16 VSS sg13_lv_nmos w=0.3u l=10u as=0.06p ad=0.06p ps=1.00u pd=1.00u
xtp16  tp16 VBN_THP VSS  VSS sg13_lv_nmos w=0.3u l=10u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* loop and feedforward capacitors
* Cff from A to G damps the loop and carries no current at rest.
xcl   G    VSS cap_cmim w=57.7u l=57.7u
xcff  A    G   cap_cmim w=20u   l=20u

.ends kakdif_diff
