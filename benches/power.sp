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

* test pins held low, tester's voltmeter on ANA_OUT
vtst   tlow  0    0
rten   tlow  ten  10k
rtst   tlow  tstp 10k
rsel   tlow  asel 10k
cana   ana_out 0  10p
rvm    ana_out 0  1g

xdut   vdd 0 a iref evt ten tstp asel ana_out kakdif_channel

* The settled supply current is the operating point's. It does not
* converge from zero with the splitter in place, so the nodesets of a
* settled power-up guide it.
.include benches/nodesets.sp

.control
* Where the operating point fails from the nodesets, ngspice falls back on
* a transient op. It runs 100 ms, as long as the power-up that these runs
* replace, because its default of 10 us leaves the slow nodes unsettled.
optran 1 1 1 10u 100m 0
op
let power_nw = -i(vdd) * v(vdd) * 1e9
let idd_na = -i(vdd) * 1e9
echo "power_nw = $&power_nw"
echo "idd_na = $&idd_na"
.endc

.end
