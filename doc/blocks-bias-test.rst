======================================
kakdif_bias and kakdif_test, first cut
======================================

1. Design
=========

The bias splitter (kakdif_bias) sinks the 10 nA reference in an nMOS diode
made of four parallel 4-stacks of W = 0.3 um, L = 10 um units. Every current
that it delivers is a ratio of unit counts, so the ratios follow the devices
over process, supply and temperature. nMOS stacks of the same unit sink the
feeds of the pMOS replicas (VBP_IB, VBP_FL, VBP_BUF) and of the injector
master (VBP_INJ). Each pMOS output has a diode-connected replica of exactly its
receiving device, and the nMOS outputs (VBN_LIM, VBN_THN, VBN_THP) are fed
from pMOS stacks on VBP_IB into replicas of their 8- and 16-stack receivers.
The reference diode sits about 0.11 V above VSS at the fast corner, which
keeps it in saturation there. The buffer and injector replicas serve test
mode only. While TE is low, a minimum-length nMOS opens each of their feeds
and a long pMOS pulls VBP_BUF and VBP_INJ to VDD, which turns off every
pMOS on these lines.

The test block (kakdif_test) holds the static control gates, the injector
outputs and the mux. INJ_BG is five and INJ_ST one copy of a 4-stack of
W = 1 um, L = 10 um pMOS units (40 um2 each), mirrored from the 1 nA master of
five such units in kakdif_bias, so INJ_ST is one fifth of the master. A long
pMOS switch driven by TEB cuts each output while TEST_EN is low. ANA_SEL low
routes A_BUF through a transmission gate. ANA_SEL high routes COPY through a
pMOS pass gate with a minimum-size nMOS half. The first cut had the pMOS
alone, to keep the nMOS gate current out of the read path, but that gate cut
the read when ANA_OUT was forced near 0.3 V; the nMOS half's gate current is
constant and cancels in the step, which is the difference of two reads. The
test block figures below were taken before the nMOS half was added. While COPY is
not selected in test mode, an nMOS switch steers it to a dummy drain made of
two stacked pMOS diodes. A 21 kohm rppd connects the mux to ANA_OUT, and the
clamps at ANA_OUT are MOS junctions with gate, drain and source on the pin.

The pins are listed below.

============  =========  ===================================================
Pin           Block      Function
============  =========  ===================================================
IREF          bias       10 nA reference, sourced into the pin
VBP_IB        bias       gate of the Ibias source, 40 pA
VBP_FL        bias       gate of the floor source, 200 pA
VBN_LIM       bias       gate of the 2·Ibias series limit, 60 pA
VBN_THN       bias       gate of a threshold sink, 20 pA
VBN_THP       bias       gate of a threshold sink, 5 pA
VBP_BUF       bias       gate of the buffer source, 2 nA
VBP_INJ       both       gate of the injector master, 1 nA master current
TE            both       TEST_EN, which also enables the test-only replicas
TEB           test       complement of TEST_EN
ST, STB       test       TEST_STEP AND TEST_EN, and its complement
INJ_BG        test       1 nA background, off while TEST_EN is low
INJ_ST        test       200 pA step, off while TEST_EN is low
ANA_OUT       test       A_BUF (ANA_SEL low) or COPY (ANA_SEL high)
============  =========  ===================================================

2. Splitter figures
===================

The figures below come from benches/blocks/bias.sp, which loads every pin with
its receiving device at the middle of its drain range (G at 0.4 V, A at
0.3 V, the limit drain at 0.3 V, the threshold sinks and the buffer drain at
0.6 V and 0.7 V). One run was made at each corner on the schematic: tt
(1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 70 C).

==============================  ========  =======  =======  =======
Figure                          Target    tt       slow     fast
==============================  ========  =======  =======  =======
Ibias (ib_pa), pA               40        39.3     39.3     41.7
Ibias with G at 0.2 V, pA       40        39.4     39.3     38.1
Ibias with G at 0.6 V, pA       40        39.3     39.3     41.4
Floor (fl_pa), pA               200       198.4    197.4    206.3
Floor with A at 0.1 V, pA       200       198.4    197.4    188.9
Limit (lim_pa), pA              60        61.3     59.2     142.3
Limit with drain at 20 mV, pA   triode    31.5     32.3     64.0
Threshold THN (thn_pa), pA      20        20.7     not run  not run
Threshold THP (thp_pa), pA      5         5.29     4.23     47.7
Buffer source (buf_na), nA      2         2.09     2.05     2.19
Splitter current, nA            <= 5      4.00     3.93     4.27
Floor / Ibias                   5         5.04     5.02     4.94
Limit / Ibias                   1.5       1.56     1.51     3.41
THN / Ibias                     0.5       0.53     not run  not run
THP / Ibias                     0.125     0.135    0.108    1.14
==============================  ========  =======  =======  =======

Every output is within 10% at tt and every ratio within 20% at slow. At the
fast corner the pMOS outputs hold (Ibias +4%, floor +3%, buffer +10%), and the
nMOS outputs do not. A W = 0.3 um, L = 10 um nMOS carries about 0.8 nA at
VGS = 0 there, so the 8- and 16-stack replicas settle 5 to 20 mV above VSS and
their receivers carry 2.4 to 9.6 times the target. No change of the splitter
can reach these currents with a gate at or above VSS.

The THN feed was changed from 18 pA to 20 pA after these runs, so that SN
rests further below its detector trip point. Its row gives the new feed at tt
only (benches/blocks/bias.sp, one run); slow and fast were not rerun.

The 5 pA feed is a 35-stack on VBP_IB rather than the exact 32, because the
5 pA replica sits only about 35 mV above VSS at tt and leaves saturation. This
trim moves THP from +15% to +6% at tt and from -6% to -15% at slow.

3. Test block figures
=====================

The figures below come from benches/blocks/test.sp, which includes both
blocks, loads INJ_BG and INJ_ST into 0.3 V, holds A_BUF with a voltage source
and sinks COPY with a long nMOS mirror. COPY is read by forcing ANA_OUT to
0.45 V through 10 kohm, and A_BUF with 1 Gohm. Each state is its own
transient, from a 1 ms ramp of every supply and input, read 29 ms later.
The mismatch samples were run before the last change of the clamp and mux
sizes, which does not touch the injector path.

================================  ==========  =======  =======  =======
Figure                            Limit       tt       slow     fast
================================  ==========  =======  =======  =======
INJ_BG (inj_bg_pa), pA            1000        1007.6   1001.6   1063.7
INJ_ST (inj_st_pa), pA            200         202.3    201.3    213.5
INJ_ST error, %                   5           1.2      0.7      6.8
COPY read at 1 nA, pA                         1003.8   1002.4   1035.4
COPY read at 1.2 nA, pA                       1204.2   1200.9   1232.7
Read step (copy_step_pa), pA                  200.4    198.5    197.3
Read minus COPY current, pA       2           0.06     0.02     -1.59
A_BUF read error, 0.4 to 1.0 V    mV          -0.07    -0.09    -0.06
COPY level on the dummy, V        near 0.45   0.51     0.24     0.81
Test block current, on, nA                    1.71     1.25     15.3
Test block current, off, pA                   870      not run  19950
INJ_BG with TEST_EN low, pA       leakage     1.6      not run  41
INJ_ST with TEST_EN low, pA       leakage     0.37     not run  18
================================  ==========  =======  =======  =======

The read step matches the change of the COPY current within 0.01% at every
corner. The control outputs reach the rails (TE, TEB, ST and STB within
0.1 mV) at every corner, and ST follows TEST_STEP only while TEST_EN is high.

Five mismatch samples of INJ_ST were run at tt (mos_tt_mismatch, seeds 1 to
5). They gave 195.5 to 205.4 pA, a mean of 200.0 pA and a standard deviation
of 4.2 pA (2.1%), which is within the 10% allowed at 3 sigma. Note that five
samples only indicate the spread.

4. Open items
=============

The following items are unmet or were not run:

* INJ_ST is 6.8% high at the fast corner, against the 5% systematic budget of
  the architecture, section 3. The splitter's own pMOS outputs move by +3% to
  +4% there, so the remainder is in the 10 nA to 1 nA nMOS ratio and the
  injector mirror. It has not been traced further.
* The nMOS outputs of the splitter miss their currents at the fast corner, as
  described in section 2.
* The test block draws 0.87 nA from VDD at tt with TEST_EN low, and 20 nA at
  the fast corner. Most of it is the off current and gate tunnelling of the
  static control gates.
* The dummy level of COPY spreads from 0.24 V (slow) to 0.81 V (fast), against
  the 0.45 V forcing level. The kick on reselection was not simulated.
* At slow, the state with TEST_EN low did not complete. Its power-up ramp
  stopped with "timestep too small", so the off current and the injector
  leakage at slow are missing. The DC operating point of the test bench does
  not converge at any corner, which is why each state is a separate transient
  from a ramp.
* The crossings of the corner ranges, the stability of the bias nodes after a
  supply step and 20-sample mismatch were not run.
