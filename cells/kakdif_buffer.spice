* kakdif_buffer
* ---------------------------------------------------------------------------
* kakdif_buffer.spice   pMOS follower on node A
* ---------------------------------------------------------------------------

.subckt kakdif_buffer VDD VSS A A_BUF VBP_BUF TEB

* follower
* Small gate, so node A sees under 5 fF and no gate current at pA level.
xpf   VSS  A       A_BUF A_BUF sg13_lv_pmos w=0.5u  l=1u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

* current source, 2 nA, test mode only
xps   VDD  TEB     bs    VDD   sg13_lv_pmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb   bs   VBP_BUF A_BUF VDD   sg13_lv_pmos w=0.5u  l=2u    as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends kakdif_buffer
