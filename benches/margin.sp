* kakdif margin testbench
* ---------------------------------------------------------------------------
* margin.sp   150 pA and 100 pA step pairs on a 1 nA background
* ---------------------------------------------------------------------------

.include cells/kakdif_channel.spice

* supplies
* The photodiode, the reference and the readout pull-up have their own
* supplies, so that vdd carries the channel's current alone.
vdd    vdd   0  {vdd}
vpd    vpd   0  {vdd}
vrs    vrs   0  {vdd}
vpu    vpu   0  {vdd}

* photodiode, 1 nA, step pairs with 100 us edges
.param background = 1n
.param large      = 150p
.param small      = 100p
iph    vpd   a  pwl(0 {background} 5m {background} 5.1m {background+large}
+                   30m {background+large} 30.1m {background}
+                   55m {background} 55.1m {background+small}
+                   80m {background+small} 80.1m {background})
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
tran 10u 105m 0 200u
wrdata wave.txt v(vdd) v(evt) v(a)
.endc

.end
