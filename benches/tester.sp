* kakdif tester testbench
* ---------------------------------------------------------------------------
* tester.sp   Production procedure in the dark
* ---------------------------------------------------------------------------

.include cells/kakdif_channel.spice

* supplies
* The photodiode, the reference and the readout pull-up have their own
* supplies, so that vdd carries the channel's current alone.
vdd    vdd   0  {vdd}
vpd    vpd   0  {vdd}
vrs    vrs   0  {vdd}
vpu    vpu   0  {vdd}

* photodiode, dark current of 1 fA
iph    vpd   a  1f
xpd    a     vpd  dpantenna w=8u l=8u

* reference and readout
iref   vrs   iref 10n
rpu    vpu   evt  1meg
cevt   evt   0    1p

* tester controls through 10 kohm, 100 us edges
* TEST_EN at 5 ms, ANA_SEL at 65 ms, TEST_STEP from 90 ms to 115 ms
vten   tens  0  pwl(0 0 5m 0 5.1m {vdd})
vsel   sels  0  pwl(0 0 65m 0 65.1m {vdd})
vstp   stps  0  pwl(0 0 90m 0 90.1m {vdd} 115m {vdd} 115.1m 0)
rten   tens  ten  10k
rsel   sels  asel 10k
rstp   stps  tstp 10k

* tester on ANA_OUT
* A 1 Gohm voltmeter reads A_BUF. From 65 ms a relay connects a 0.45 V
* source through 10 kohm, and vmeas reads the current into the pad.
.param vforce = 0.45
cana   ana_out 0  10p
rvm    ana_out 0  1g
vfrc   fs    0    {vforce}
vmeas  fs    fm   0
vrly   rly   0    pwl(0 0 65m 0 65.01m 1)
srly   fm    ana_out rly 0 relay
.model relay sw vt=0.5 vh=0.1 ron=10k roff=1e15

xdut   vdd 0 a iref evt ten tstp asel ana_out kakdif_channel

* The run starts from the channel's operating point in the dark with test
* mode off, which the power-up of the startup testbench reaches. It does
* not converge from zero with the splitter in place, so the nodesets of a
* settled power-up guide it.
.include benches/nodesets.sp

.control
* Where the operating point fails from the nodesets, ngspice falls back on
* a transient op. It runs 100 ms, as long as the power-up that these runs
* replace, because its default of 10 us leaves the slow nodes unsettled.
optran 1 1 1 10u 100m 0
set wr_singlescale
set wr_vecnames
tran 10u 140m 0 200u
wrdata wave.txt v(vdd) v(evt) v(ana_out) i(vmeas)
.endc

.end
