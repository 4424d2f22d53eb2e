* kakdif step testbench
* ---------------------------------------------------------------------------
* step.sp   200 pA steps up and down on a 1 nA background
* ---------------------------------------------------------------------------

.include cells/kakdif_channel.spice

* supplies, ramped from 0
* The photodiode, the reference and the readout pull-up have their own
* supplies, so that vdd carries the channel's current alone.
vdd    vdd   0  pwl(0 0 100u {vdd})
vpd    vpd   0  pwl(0 0 100u {vdd})
vrs    vrs   0  pwl(0 0 100u {vdd})
vpu    vpu   0  pwl(0 0 100u {vdd})

* photodiode, 1 nA from power-up, steps with 100 us edges
.param background = 1n
.param step = 200p
iph    vpd   a  pwl(0 0 100u {background} 105m {background} 105.1m {background+step}
+                   130m {background+step} 130.1m {background})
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

* The channel powers up and settles for 100 ms before the stimulus, because
* its operating point does not converge from zero with the splitter in place.

.control
set wr_singlescale
set wr_vecnames
tran 10u 155m 0 200u
wrdata wave.txt v(vdd) v(evt) v(a)
.endc

.end
