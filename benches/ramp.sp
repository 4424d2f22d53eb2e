* kakdif ramp testbench
* ---------------------------------------------------------------------------
* ramp.sp   200 pA change spread over 200 ms, up and down
* ---------------------------------------------------------------------------

.include cells/kakdif_channel.spice

* supplies
* The photodiode, the reference and the readout pull-up have their own
* supplies, so that vdd carries the channel's current alone.
vdd    vdd   0  {vdd}
vpd    vpd   0  {vdd}
vrs    vrs   0  {vdd}
vpu    vpu   0  {vdd}

* photodiode, 1 nA, ramps of 200 ms
iph    vpd   a  pwl(0 1n 5m 1n 205m 1.2n 255m 1.2n 455m 1n)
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

* The run starts from the channel's operating point. It does not converge
* from zero with the splitter in place, so the nodesets of a settled
* power-up guide it.
.include benches/nodesets.sp

.control
* Where the operating point fails from the nodesets, ngspice falls back on
* a transient op. It runs 100 ms, as long as the power-up that these runs
* replace, because its default of 10 us leaves the slow nodes unsettled.
optran 1 1 1 10u 100m 0
set wr_singlescale
set wr_vecnames
* The ramp has no edge, so the maximum step is 500 us. The time step still
* shrinks wherever a node moves fast, and the excursion at A moved by less
* than 0.01 mV against 200 us.
tran 10u 455m 0 500u
wrdata wave.txt v(vdd) v(evt) v(a)
.endc

.end
