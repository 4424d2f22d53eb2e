* kakdif startup testbench
* ---------------------------------------------------------------------------
* startup.sp   Power-up from 0 V, 1 nA and dark
* ---------------------------------------------------------------------------

.include cells/kakdif_channel.spice

.param light = 1n

* supplies, ramped from 0
* Every capacitor starts empty, Cloop included. The photodiode, the reference
* and the readout pull-up have their own supplies.
vdd    vdd   0  pwl(0 0 100u {vdd})
vpd    vpd   0  pwl(0 0 100u {vdd})
vrs    vrs   0  pwl(0 0 100u {vdd})
vpu    vpu   0  pwl(0 0 100u {vdd})

* supply load
* Early in the power-up at slow the channel draws only tens of pA from vdd,
* and the run stopped there with "timestep too small" on vdd's branch. A
* 1 Gohm load keeps that branch near 1 nA.
rld    vdd   0  1g

* photodiode
iph    vpd   a  pwl(0 0 100u {light})
xpd    a     vpd  dpantenna w=8u l=8u

* reference and readout
* The reference ramps with its supply, because a 10 nA source into the
* splitter at zero supply left no operating point at t = 0 at slow and fast
* once the sinks became 128-device stacks.
iref   vrs   iref pwl(0 0 100u 10n)
rpu    vpu   evt  1meg
cevt   evt   0    1p

* test pins held low through the tester's 10 kohm
vtst   tlow  0    0
rten   tlow  ten  10k
rtst   tlow  tstp 10k
rsel   tlow  asel 10k
cana   ana_out 0  10p

xdut   vdd 0 a iref evt ten tstp asel ana_out kakdif_channel

* Power-ups run at a charge tolerance of 1e-15, because at the sign-off's
* 1e-17 the 100 ms settling run at slow took over 15 CPU minutes against
* 7 at 1e-15, and its detectors snap only once.
.option chgtol=1e-15

.control
set wr_singlescale
set wr_vecnames

* 1 nA
tran 10u 500m 0 200u
wrdata wave_light.txt v(vdd) v(evt) v(a)

* dark
* The dark current stays at 1 fA, because an exact zero stops the run at
* the photodiode junction.
alterparam light = 1f
reset
tran 10u 500m 0 200u
wrdata wave_dark.txt v(vdd) v(evt) v(a)
.endc

.end
