* kakdif_channel
* ---------------------------------------------------------------------------
* kakdif_channel.spice   Top of the kakdif pixel channel
* ---------------------------------------------------------------------------
* The leaf blocks come from their own files, which the testbenches include.

.subckt kakdif_channel VDD VSS IN IREF EVT TEST_EN TEST_STEP ANA_SEL ANA_OUT

* n1's gate (GN) is strapped to the loop node here, outside the core, so that
* the loop testbench can open this strap on the drawn core as well.
xcore  VDD VSS IN a_buf copy evp evn vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp
+      vbp_buf inj_bg inj_st te teb st stb g g kakdif_core
xbias  VDD VSS IREF vbp_ib vbp_fl vbn_lim vbn_thn vbn_thp vbp_buf vbp_inj
+      te kakdif_bias
xevent VDD VSS evp evn EVT kakdif_event
xtest  VDD VSS TEST_EN TEST_STEP ANA_SEL ANA_OUT a_buf copy inj_bg inj_st
+      te teb st stb vbp_inj kakdif_test

* wire load estimates
* These are the routes between the blocks, outside the drawn core. Metal1 to
* Metal3 at about 0.1 fF per um, with the core placed beside its bias and
* test blocks. The core's own wiring is in its extraction.
cw_in     IN      VSS  10f
cw_evp    evp     VSS  3f
cw_evn    evn     VSS  3f
cw_evt    EVT     VSS  5f
cw_copy   copy    VSS  5f
cw_abuf   a_buf   VSS  5f
cw_injbg  inj_bg  VSS  3f
cw_injst  inj_st  VSS  3f
cw_bias1  vbp_ib  VSS  4f
cw_bias2  vbp_fl  VSS  4f
cw_bias3  vbn_lim VSS  4f
cw_bias4  vbn_thn VSS  4f
cw_bias5  vbn_thp VSS  4f
cw_bias6  vbp_buf VSS  4f
cw_bias7  vbp_inj VSS  4f

.ends kakdif_channel
