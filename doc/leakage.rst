==================================
kakdif leakage at the pA nodes
==================================

1. Operating point at the fast corner
=====================================

The gate and junction currents at G, D1 and A were read at the fast corner
(ff, 1.32 V, 70 C) from benches/blocks/leakage.sp, which biases each group of
devices that touches one of these nodes from its own source, at the rest
levels that the step testbench reached there at 1 nA (G 0.372 V, A 0.443 V,
X 0.153 V, D1 5 mV) in a run made while Ibias was still 40 pA. G and X are set
by the mirror current alone, and A moves by a few mV with Ibias. n1 is the
8-stack of W = 0.15 um, L = 0.13 um devices.
The run was made once with the command below, from the project root, with the
kit's OSDI models loaded by the .spiceinit described in the README.

    ngspice -b benches/blocks/leakage.sp

The currents are listed below, positive when drawn out of the node. Junction
figures were taken with the channel off and include its off current, so they
are upper bounds.

==========================================  =============  ==========
Current                                     Value, pA      Target, pA
==========================================  =============  ==========
G, gates of the n1 stack                    -0.37          2
G, Ibias source drains, channel off         -4.9           2
D1, limit drain, channel off                0.007          2
A, gates of p1 group and buffer             2.5
A, n2 drain, channel off                    0.13
==========================================  =============  ==========

The n1 gates put 0.37 pA into G, which is the tunnelling of the top device's
drain overlap from VDD. The long 32-stack that was planned for n1 draws about
120 pA from G at the same levels, because its whole gate area tunnels, so n1
is built from short devices. The Ibias figure is dominated by the off current
of the two pMOS stacks with VSG = 0 and does not separate the junction.

2. Loop slopes
==============

The slope of VG against ln I on the chosen n1 (8 x 0.15/0.13) and n3
(16 x 0.3/10) at a mirror current of 1.5 nA, and the slope of p1's VSG
against ln I at 60 pA, were read from benches/blocks/slope.sp, run by hand at
each corner with its .lib, .temp and supply lines set to the corner. The deck
also gives the feedforward capacitor for a damping of 0.7 at 1 nA from the
damping relation of the architecture (Cloop 5 pF, C0 0.2 pF). The results are
listed below.

=========================  ==========  ==========  ==========
Figure                     fast        tt          slow
=========================  ==========  ==========  ==========
VG slope, mV per e-fold    106.0       92.6        82.6
p1 VSG slope, mV           38.9        32.1        28.6
gm_eff, nS                 14.1        16.2        18.2
Gmc, nS                    1.54        1.87        2.10
Cff for 0.7, pF            1.24        1.30        1.31
=========================  ==========  ==========  ==========
