* kakdif_core
* ---------------------------------------------------------------------------
* kakdif_core.spice   Differentiator, buffer, detectors and injector switches
* ---------------------------------------------------------------------------

.include kakdif_diff.spice
.include kakdif_buffer.spice

.subckt kakdif_core VDD VSS A A_BUF COPY EVP EVN VBP_IB VBP_FL VBN_LIM VBN_THN
+ VBN_THP VBP_BUF INJ_BG INJ_ST TE TEB ST STB G GN

xdiff VDD VSS A G GN X D1 SP SN COPY VBP_IB VBP_FL VBN_LIM VBN_THN VBN_THP kakdif_diff
xbuf  VDD VSS A A_BUF VBP_BUF TEB kakdif_buffer

* ---------------------------------------------------------------------------
* Sense node detectors
* ---------------------------------------------------------------------------
* SP and SN swing between VSS and VG only, and VG falls to about 0.1 V at the
* fast corner in the dark. Each is read by an nMOS whose load is four times
* the current of an identical nMOS held at VGS = 0, so the trip point sits at
* n UT ln 4 above VSS at every corner, with no bias of its own.

* reference at VGS = 0
xmr   pr   VSS VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpr   pr   pr  VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* positive detector, OP high on event
xmdp  op   SP  VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlp1  op   pr  VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlp2  op   pr  VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlp3  op   pr  VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlp4  op   pr  VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* negative detector, ON low on event
xmdn  on   SN  VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln1  on   pr  VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln2  on   pr  VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln3  on   pr  VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xln4  on   pr  VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters
* Long devices limit the crossbar current while OP and ON move slowly.
xip1  opb  op  VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xip2  opb  op  VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xip3  EVP  opb VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xip4  EVP  opb VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xin1  EVN  on  VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xin2  EVN  on  VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* ---------------------------------------------------------------------------
* Injector switches
* ---------------------------------------------------------------------------
* pMOS, so that with the gate at VDD the off switch leaks nothing from A.
* INJ_BG is dumped to VSS while test mode is off, so it idles near A's level
* and does not kick A when TE rises.
xsbg  A    TEB INJ_BG VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsdb  VSS  TE  INJ_BG VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsst  A    STB INJ_ST VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsdp  VSS  ST  INJ_ST VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends kakdif_core
