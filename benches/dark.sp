* kakdif dark testbench
* ---------------------------------------------------------------------------
* dark.sp   Light to dark edge, test mode off
* ---------------------------------------------------------------------------

.include cells/kakdif_channel.spice

* supplies
* The photodiode, the reference and the readout pull-up have their own
* supplies, so that vdd carries the channel's current alone.
vdd    vdd   0  {vdd}
vpd    vpd   0  {vdd}
vrs    vrs   0  {vdd}
vpu    vpu   0  {vdd}

* photodiode, 1 nA falling in 1 ms to a dark current of 1 fA
iph    vpd   a  pwl(0 1n 5m 1n 6m 1f)
xpd    a     vpd  dpantenna w=8u l=8u

* reference and readout
iref   vrs   iref 10n
rpu    vpu   evt  1meg
cevt   evt   0    1p

* test pins held low through the tester's 10 kohm
vtst   tlow  0    0
rten   tlow  ten  10k
rtst   tlow  tstp 10k
rsel   tlow  asel 10k
cana   ana_out 0  10p

xdut   vdd 0 a iref evt ten tstp asel ana_out kakdif_channel

* operating point hints
* The operating point does not converge from zero, so the splitter and loop
* nodes are held near their rest levels for it and released at time 0. The
* loop levels follow the corner, which the supply value identifies.
.ic v(xdut.vbp_ib)={vdd-0.22} v(xdut.vbp_fl)={vdd-0.29} v(xdut.vbp_buf)={vdd-0.26}
+   v(xdut.vbp_inj)={vdd-0.26} v(xdut.vbn_lim)=0.07 v(xdut.vbn_thn)=0.06
+   v(xdut.vbn_thp)=0.03 v(iref)=0.19
.ic v(xdut.xcore.g)={0.41+1.25*(1.2-vdd)} v(a)={0.34+0.5*(1.2-vdd)}
+   v(xdut.xcore.x)={0.19+0.65*(1.2-vdd)}

.control
set wr_singlescale
set wr_vecnames
tran 10u 400m 0 20u
wrdata wave.txt v(vdd) v(evt) v(a)
.endc

.end
