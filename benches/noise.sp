* kakdif noise testbench
* ---------------------------------------------------------------------------
* noise.sp   Input-referred noise current at node A
* ---------------------------------------------------------------------------

.include cells/kakdif_channel.spice

* supplies
* The photodiode, the reference and the readout pull-up have their own
* supplies, so that vdd carries the channel's current alone. The ramps serve
* the settling run and the DC values the operating point.
vdd    vdd   0  dc {vdd} pwl(0 0 100u {vdd})
vpd    vpd   0  dc {vdd} pwl(0 0 100u {vdd})
vrs    vrs   0  dc {vdd} pwl(0 0 100u {vdd})
vpu    vpu   0  dc {vdd} pwl(0 0 100u {vdd})

* photodiode, 1 nA, noise input
iph    vpd   a  dc 1n ac 1 pwl(0 0 100u 1n)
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

* The operating point does not converge from zero, so settled.py first runs
* this deck with settle defined and passes the last levels on as nodesets.
* KLU breaks .noise, so the default sparse solver is kept.

.control
if $?settle
  * power-up and settling, last points only
  set filetype=ascii
  tran 10u 150m 149.6m 200u
  write $raw
else
  * operating point
  op
  let op_a = v(a)
  echo "op_a = $&op_a"

  * noise, 1 Hz to 1 kHz
  noise v(a) iph dec 20 1 1k
  setplot noise2
  let in_rms_pa = inoise_total * 1e12
  echo "$figure = $&in_rms_pa"
end
.endc

.end
