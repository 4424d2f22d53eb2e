* kakdif_event
* ---------------------------------------------------------------------------
* kakdif_event.spice   Open-drain event sink of the kakdif channel
* ---------------------------------------------------------------------------

.subckt kakdif_event VDD VSS EVP EVN EVT

* The OR is wired on EVT, one sink per input with no gate in between. A logic
* OR fed by the slow edges of the core's starved inverters would draw crowbar
* current for hundreds of microseconds on every event. VDD is not used.

* Minimum length is deliberate. The long lv nMOS has a much lower threshold and
* leaks about ten times more at 70 C. Two in series cut the leakage by three.

* Positive event sink
xmp_top  EVT      EVP  evp_mid  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.051p  pd=0.98u  as=0.0135p  ps=0.48u
xmp_bot  evp_mid  EVP  VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.0135p pd=0.48u  as=0.051p   ps=0.98u

* Negative event sink
xmn_top  EVT      EVN  evn_mid  VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.051p  pd=0.98u  as=0.0135p  ps=0.48u
xmn_bot  evn_mid  EVN  VSS      VSS  sg13_lv_nmos  w=0.15u  l=0.13u  ng=1  ad=0.0135p pd=0.48u  as=0.051p   ps=0.98u

.ends kakdif_event
