* kakdif settling testbench
* ---------------------------------------------------------------------------
* settle.sp   Power-up levels for the testbenches' nodesets
* ---------------------------------------------------------------------------

.include cells/kakdif_channel.spice

* supplies, ramped from 0
vdd    vdd   0  pwl(0 0 100u {vdd})
vpd    vpd   0  pwl(0 0 100u {vdd})
vrs    vrs   0  pwl(0 0 100u {vdd})
vpu    vpu   0  pwl(0 0 100u {vdd})

* supply load
* Early in the power-up at slow the channel draws only tens of pA from vdd,
* and the run stopped there with "timestep too small" on vdd's branch. A
* 1 Gohm load keeps that branch near 1 nA.
rld    vdd   0  1g

* photodiode, 1 nA
iph    vpd   a  pwl(0 0 100u 1n)
xpd    a     vpd  dpantenna w=8u l=8u

* reference and readout
* The reference ramps with its supply, because a 10 nA source into the
* splitter at zero supply left no operating point at t = 0 at slow and fast
* once the sinks became 128-device stacks.
iref   vrs   iref pwl(0 0 100u 10n)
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

* Power-ups run at a charge tolerance of 1e-15, because at the sign-off's
* 1e-17 the 100 ms settling run at slow took over 15 CPU minutes against
* 7 at 1e-15, and its detectors snap only once.
.option chgtol=1e-15

.control
set filetype=ascii
tran 10u 100m 99.8m 200u
write settle.raw
.endc

.end
