==================================
kakdif leakage at the pA nodes
==================================

1. Operating point at the fast corner
=====================================

The gate and junction currents at G, D1 and A were read at the fast corner
(ff, 1.32 V, 70 C) from benches/blocks/leakage.sp, which biases each group of
devices that touches one of these nodes from its own source, at the rest
levels that the step testbench reaches there at 1 nA. The run was made once
with the command below, from the project root, with the kit's OSDI models
loaded by the .spiceinit described in the README.

    ngspice -b benches/blocks/leakage.sp

The currents are listed below, positive when drawn out of the node. Junction
figures were taken with the channel off and include its off current, so they
are upper bounds.

==========================================  =============  ==========
Current                                     Value, pA      Target, pA
==========================================  =============  ==========
G, gates of the n1 stack                    3.7            2
G, Ibias source drain, channel off          -6.3           2
D1, limit drain, channel off                0.014          2
A, gates of p1 group and buffer             -0.38
A, n2 drain, channel off                    0.064
==========================================  =============  ==========

The n1 gates draw 3.7 pA from G, above the 2 pA target of the plan. The
Ibias figure is dominated by the off current of a pMOS with VSG = 0 and does
not separate the junction. Both stay open in the pending list.
