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

* photodiode, 1 nA falling to dark in 100 us
iph    vpd   a  pwl(0 1n 5m 1n 5.1m 0)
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

.control
set wr_singlescale
set wr_vecnames
tran 10u 400m 0 100u
wrdata wave.txt v(vdd) v(evt) v(a)
.endc

.end
