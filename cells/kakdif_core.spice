* kakdif_core
* ---------------------------------------------------------------------------
* kakdif_core.spice   Differentiator, buffer, detectors and injector switches
* ---------------------------------------------------------------------------

.include kakdif_diff.spice
.include kakdif_buffer.spice

* ---------------------------------------------------------------------------
* Detector cells
* ---------------------------------------------------------------------------

* Reference at VGS = 0, mirrored into every detector load
.subckt kakdif_core_ref VDD VSS PR
xmr   PR   VSS VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpr   PR   PR  VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends kakdif_core_ref

* Sense node detector, OUT high while S is above the trip
* The read nMOS is loaded with four reference currents, so the trip sits at
* n UT ln 4 above VSS at every corner with no bias of its own. The inverter's
* nMOS is minimum size because its gate tunnelling, about 10 pA for 0.3/1 at
* 1.32 V, would otherwise outweigh the load at ss, 0 C and hold DET halfway.
.subckt kakdif_core_detect VDD VSS PR S OUT
xmd   DET  S   VSS VSS sg13_lv_nmos w=0.5u  l=2u    as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xl1   DET  PR  VDD VDD sg13_lv_pmos w=0.5u  l=2u    as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xl2   DET  PR  VDD VDD sg13_lv_pmos w=0.5u  l=2u    as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xl3   DET  PR  VDD VDD sg13_lv_pmos w=0.5u  l=2u    as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xl4   DET  PR  VDD VDD sg13_lv_pmos w=0.5u  l=2u    as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xin   OUT  DET VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xip   OUT  DET VDD VDD sg13_lv_pmos w=0.3u  l=1u    as=0.10p  ad=0.10p  ps=1.28u pd=1.28u
.ends kakdif_core_detect

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------

.subckt kakdif_core VDD VSS A A_BUF COPY EVP EVN VBP_IB VBP_FL VBN_LIM VBN_THN
+ VBN_THP VBP_BUF INJ_BG INJ_ST TE TEB ST STB

xdiff VDD VSS A G G X D1 SP SN COPY VBP_IB VBP_FL VBN_LIM VBN_THN VBN_THP kakdif_diff
xbuf  VDD VSS A A_BUF VBP_BUF TEB kakdif_buffer

* detectors
* SP and SN swing between VSS and VG only, and VG falls to about 0.26 V at
* the fast corner in the dark, so the detectors read them in current mode.
xref  VDD VSS pr kakdif_core_ref
xdn   VDD VSS pr SN EVN kakdif_core_detect
xdp   VDD VSS pr SP spo kakdif_core_detect

* positive event output, EVP high while SP is low
xip3  EVP  spo VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xip4  EVP  spo VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u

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
