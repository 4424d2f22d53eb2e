* kakdif power testbench
* ---------------------------------------------------------------------------
* power.sp   Supply power at rest, test mode off
* ---------------------------------------------------------------------------

.include cells/kakdif_channel.spice

* supplies
* The photodiode, the reference and the readout pull-up have their own
* supplies, so that vdd carries the channel's current alone.
vdd    vdd   0  {vdd}
vpd    vpd   0  {vdd}
vrs    vrs   0  {vdd}
vpu    vpu   0  {vdd}

* photodiode, 1 nA
iph    vpd   a  1n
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
tran 10u 20m 0 100u
meas tran idd avg i(vdd) from=10m to=20m
let power_nw = -idd * v(vdd)[0] * 1e9
let idd_na = -idd * 1e9
echo "power_nw = $&power_nw"
echo "idd_na = $&idd_na"
.endc

.end
