* kakdif tester testbench
* ---------------------------------------------------------------------------
* tester.sp   Production procedure from a dark power-up
* ---------------------------------------------------------------------------

.include cells/kakdif_channel.spice

* supplies, ramped from 0 in the dark
* The photodiode, the reference and the readout pull-up have their own
* supplies, so that vdd carries the channel's current alone.
vdd    vdd   0  pwl(0 0 100u {vdd})
vpd    vpd   0  pwl(0 0 100u {vdd})
vrs    vrs   0  pwl(0 0 100u {vdd})
vpu    vpu   0  pwl(0 0 100u {vdd})

* photodiode, dark current of 1 fA
iph    vpd   a  1f
xpd    a     vpd  dpantenna w=8u l=8u

* reference and readout
iref   vrs   iref 10n
rpu    vpu   evt  1meg
cevt   evt   0    1p

* tester controls through 10 kohm, 100 us edges
* TEST_EN at 80 ms, ANA_SEL at 140 ms, TEST_STEP from 165 ms to 190 ms
vten   tens  0  pwl(0 0 80m 0 80.1m {vdd})
vsel   sels  0  pwl(0 0 140m 0 140.1m {vdd})
vstp   stps  0  pwl(0 0 165m 0 165.1m {vdd} 190m {vdd} 190.1m 0)
rten   tens  ten  10k
rsel   sels  asel 10k
rstp   stps  tstp 10k

* tester on ANA_OUT
* A 1 Gohm voltmeter reads A_BUF. From 140 ms a relay connects a 0.45 V
* source through 10 kohm, and vmeas reads the current into the pad.
.param vforce = 0.45
cana   ana_out 0  10p
rvm    ana_out 0  1g
vfrc   fs    0    {vforce}
vmeas  fs    fm   0
vrly   rly   0    pwl(0 0 140m 0 140.01m 1)
srly   fm    ana_out rly 0 relay
.model relay sw vt=0.5 vh=0.1 ron=10k roff=1e15

xdut   vdd 0 a iref evt ten tstp asel ana_out kakdif_channel

.control
set wr_singlescale
set wr_vecnames
tran 10u 215m 0 200u
wrdata wave.txt v(vdd) v(evt) v(ana_out) i(vmeas)
.endc

.end
