* kakdif_core
* ---------------------------------------------------------------------------
* kakdif_core.spice   Differentiator, buffer, detectors and injector switches
* ---------------------------------------------------------------------------

.include kakdif_diff.spice
.include kakdif_buffer.spice

* ---------------------------------------------------------------------------
* Detector cells
* ---------------------------------------------------------------------------

* Reference, eight read devices at VGS = 0
* Each detector has its own, so that one detector's edges never move the
* other's loads. The capacitor holds PR against the edges of the detector's
* own outputs, which couple about 6 fF into PR in the drawn core and made
* EVT chatter with a shared reference of 27 fF.
.subckt kakdif_core_ref VDD VSS PR
xm1   PR   VSS VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm2   PR   VSS VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm3   PR   VSS VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm4   PR   VSS VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5   PR   VSS VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm6   PR   VSS VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm7   PR   VSS VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm8   PR   VSS VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpr   PR   PR  VDD VDD sg13_lv_pmos w=0.5u  l=2u   as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xcpr  PR   VDD cap_cmim w=10u l=10u
.ends kakdif_core_ref

* Detector load, one reference current
.subckt kakdif_core_load DET PR VDD
xm    DET  PR  VDD VDD sg13_lv_pmos w=0.5u  l=2u    as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
.ends kakdif_core_load

* Switched detector load, on while H is low
* The switch sits on the drain side, so that the node between the two is
* held at VDD by the load while the switch is off and never floats.
.subckt kakdif_core_swload DET PR H VDD
xm    ls   PR  VDD VDD sg13_lv_pmos w=0.5u  l=2u    as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xsw   DET  H   ls  VDD sg13_lv_pmos w=0.3u  l=0.13u as=0.10p  ad=0.10p  ps=1.28u pd=1.28u
.ends kakdif_core_swload

* Read device and output inverter, OUT high while S is above the trip
* The read nMOS matches the reference's devices, so the trip sits at
* n UT ln k above VSS at every corner, k being eight times the loads that
* are on. Its gate of 0.075 um2 draws under 1.5 pA at SP's rest level. The
* inverter's nMOS is minimum size because its gate tunnelling, about 10 pA
* for 0.3/1 at 1.32 V, would otherwise outweigh the loads at ss, 0 C.
.subckt kakdif_core_read VDD VSS S DET OUT
xmd   DET  S   VSS VSS sg13_lv_nmos w=0.15u l=0.5u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xin   OUT  DET VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xip   OUT  DET VDD VDD sg13_lv_pmos w=0.3u  l=1u    as=0.10p  ad=0.10p  ps=1.28u pd=1.28u
.ends kakdif_core_read

* SN detector, trip 5.4 UT, release 4.8 UT
* The core ties H to OUT, so four of its ten loads drop out while SN is
* above the trip (the threshold testbench holds H instead). The release
* stays about five sigma of the read device's offset above SN's rest
* level. Seven of eight loads switched, as first drawn, put it at 2.9 UT,
* two sigma in the channel at tt, where a die could keep EVT asserted.
.subckt kakdif_core_detn VDD VSS S OUT H
xref  VDD  VSS  pr   kakdif_core_ref
xrd   VDD  VSS  S    det  OUT  kakdif_core_read
xl1   det  pr   VDD  kakdif_core_load
xl2   det  pr   VDD  kakdif_core_load
xl3   det  pr   VDD  kakdif_core_load
xl4   det  pr   VDD  kakdif_core_load
xl5   det  pr   VDD  kakdif_core_load
xl6   det  pr   VDD  kakdif_core_load
xs7   det  pr   H    VDD  kakdif_core_swload
xs8   det  pr   H    VDD  kakdif_core_swload
xs9   det  pr   H    VDD  kakdif_core_swload
xs10  det  pr   H    VDD  kakdif_core_swload
.ends kakdif_core_detn

* SP detector, trip 4.8 UT, release 5.2 UT
* SP slews between its rails, so the two added loads act as a charge
* margin against coupled edges rather than as a current threshold.
.subckt kakdif_core_detp VDD VSS S OUT H
xref  VDD  VSS  pr   kakdif_core_ref
xrd   VDD  VSS  S    det  OUT  kakdif_core_read
xl1   det  pr   VDD  kakdif_core_load
xl2   det  pr   VDD  kakdif_core_load
xl3   det  pr   VDD  kakdif_core_load
xl4   det  pr   VDD  kakdif_core_load
xl5   det  pr   VDD  kakdif_core_load
xl6   det  pr   VDD  kakdif_core_load
xs7   det  pr   H    VDD  kakdif_core_swload
xs8   det  pr   H    VDD  kakdif_core_swload
.ends kakdif_core_detp

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------

.subckt kakdif_core VDD VSS A A_BUF COPY EVP EVN VBP_IB VBP_FL VBN_LIM VBN_THN
+ VBN_THP VBP_BUF INJ_BG INJ_ST TE TEB ST STB G GN

xdiff VDD VSS A G GN X D1 SP SN COPY VBP_IB VBP_FL VBN_LIM VBN_THN VBN_THP kakdif_diff
xbuf  VDD VSS A A_BUF VBP_BUF TEB kakdif_buffer

* detectors
* SP and SN swing between VSS and VG only, and VG falls to about 0.26 V at
* the fast corner in the dark, so the detectors read them in current mode.
xdn   VDD VSS SN EVN EVN kakdif_core_detn
xdp   VDD VSS SP spo spo kakdif_core_detp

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
