=========================
kakdif design failures
=========================

Each note gives a failure met while the first cut was designed, its cause and
its fix. Open failures are also rows of the pending list.

1. Mirrors of single long devices
=================================

The loop was first sized with single L = 10 um nMOS. At the fast corner
(ff, 70 C) such a device carries 0.5 to 1 nA at VGS = 0, so n2 and n3 could not
mirror the 200 pA floor and node A fell to ground in the dark. The nMOS of the
loop, the series limit and the sense sinks are now series stacks of W = 0.3 um,
L = 10 um devices (8 for the loop, 16 for the sense sinks).

2. Unsettled start from guessed node voltages
=============================================

Benches started with ``uic`` or with ``.nodeset`` left node G near 0 V after a
transient operating point, and G then climbed at Ibias/Cloop (8 V/s) through
the whole record, with node A at the rail. The full channel's operating point
does not converge from zero with the splitter in place. Holding the splitter
and loop nodes at estimated levels with ``.ic`` worked in most runs but failed
in one mismatch sample out of twenty. Every transient testbench now ramps its
supplies and the photocurrent from 0 V, where the operating point is trivial,
and lets the channel settle for 100 ms before its stimulus. Only the loop
testbench still starts from estimated levels.

3. Negative detector too close to its trip point
================================================

With an 18 pA sink and a detector load of three reference currents, SN sat at
about 20 mV at rest against a trip point of about 37 mV. The negative sink was
raised to 20 pA and the load to four reference currents, which puts the trip
point near 47 mV (typical) with SN near 23 mV.

4. Photodiode junction stops the transient
==========================================

With the photocurrent stepped to exactly zero, or with a 100 us maximum time
step after the operating point, ngspice stopped with "timestep too small" at
the photodiode junction and at node A. The dark and tester testbenches now
keep a 1 fA dark current, use a 1 ms light-to-dark edge and 100 us control
edges, and limit the time step to 20 us.

5. Positive detector asserted at rest at the fast corner (open)
===============================================================

At the fast corner the 16-stack sink of SP carries about 48 pA with its gate
near VSS, against a 5 pA target, which is more than p1's sense copy carries at
rest. SP then rests low, EVP is asserted and EVT never releases, so
step.flagged is 0 at fast. The lv nMOS cannot be biased below its VGS = 0
current there. This stays open in the pending list.

6. Small-signal operating point does not converge (partly open)
================================================================

The operating point needed by the noise and loop testbenches does not converge,
neither from zero nor with nodesets, guide resistors or KLU. The loop
testbench now settles the circuit in a transient from estimated levels, with
the loop closed, then holds the settled levels of the loop and splitter nodes
through 1e15 H for its operating point, which gives the phase margin at every
corner. A first version froze n1's gate on the 1 F injection capacitor during
settling and printed 121.7 degrees at slow; the review of the first cut found
it. The noise testbench has no such hold yet, so in_rms_pa is not measured
and stays in the pending list.

7. Undershoot margin against detection at slow
==============================================

With Cff = 0.6 pF the negative step undershoots by 9.3% at tt and 9.7% at
slow (step testbench, schematic), close to the 10% limit of the
specification. Cff = 1.0 pF cut the undershoot to 1.8% at tt but shrank the
peak at A to 55 to 63 mV, and at slow one step was no longer flagged; 0.8 pF
gave 5.2% at tt and also lost one step at slow. Cff stays at 0.6 pF until the
detectors have more margin, and the thin undershoot margin is noted here.

8. Tester run stopped at test mode entry
========================================

The tester testbench stopped with "timestep too small" at node A or the
photodiode junction a few microseconds after TEST_EN crossed the control
inverters' threshold, and with a tighter time-step control one run took more
than 10 CPU minutes. The same run with plain capacitors in place of cap_cmim
passed, which points at the 55 mohm series resistor inside the kit's MIM
model next to node A. A charge tolerance of 1e-16 C, below the charge of a
1 mV step on Cff (6e-16 C), together with an absolute current tolerance of
1e-15 A, lets every tester run pass in about a minute. The loop testbench keeps
ngspice's default charge tolerance, because its settling transient does not
start with the tighter one.

9. COPY read cut at low forcing voltage
=======================================

The COPY gate of the mux was a pMOS alone. With ANA_OUT forced at 0.3 V it no
longer conducted, and the step read was 99.5% off. A minimum-size nMOS half
was added, and the step error now moves from 0.25% to 1.53% between 0.3 and
0.6 V.

10. Metal1 islands under the minimum area
=========================================

The shared source and drain regions inside a chained stack carry no wire, and
the PCell's Metal1 there (0.16 um by 0.3 um) is under the 0.09 um2 minimum
area (M1.d) of the kit. The same held for a gate contact with its Via1 pad and
for the drain and source pads of W = 0.3 um devices. The layout script now
widens these islands and pads to at least 0.094 um2.

11. Shield over the capacitors
==============================

The first shield was one TopMetal2 plate over the whole core. The kit requires
slits in any metal wider than 30 um (Slt.c) and forbids them over a MIM
(Slt.e1), so no TopMetal2 plate can cover Cloop. The shield now covers the
devices only, with 2.8 um slits that keep clear of the VDD ring round p1's
well, and Cloop's bottom plate (VSS) covers the capacitor area.

12. Layout script errors that exit with status 0
================================================

``klayout -zz -r`` turns a ``sys.exit`` with a message into a quiet exit with
status 0, so a layout script that stopped on an error left no GDS and no
failure for make. The script now prints its error and leaves through
``os._exit(1)``.

13. Channel step testbench on the extracted core
================================================

With the core's layout key in the channel configuration, the step testbench
at tt flags one of its two steps (flagged 1, the schematic gave 2) and the
undershoot rises to 15.9% (9.3% on the schematic). The core step testbench
shows the same undershoot (14.8% at tt), so the extracted wiring of the loop
nodes is the likely cause. The extraction puts 61 fF of wiring on node A
(Metal3 track, Metal4 drop and coupling). Shorter tracks for A and G, which a
tighter channel would give, have not been tried yet.

14. Bulk of the short sink stacks
=================================

In the draft of kakdif_diff the first half of kakdif_diff_s16 had its bulk
on the stack's own source node (``xa d g m s``), which no p-substrate can
draw and LVS cannot match. The bulk of both halves is now the substrate pin.

15. Sense and detector nodes on the shared channel
==================================================

The first layout of the draft netlist drew both threshold sinks in the band
and ran SP, SN, D1 and the detector nodes on channel tracks. The extraction
put 4.8 fF between SN and D1 and 3.0 fF between SP and SN, and the core
step testbench at tt flagged one step of two. With the sinks moved beside
p1, the detector nodes, still on the channel, carried 31.7 fF and 25.8 fF
of wiring. The sinks now stand beside p1 on a tie column of their own, and
SP, SN, the detector nodes and spo run on local tracks under the row, which
leaves at most 0.9 fF between any two of them and 6.5 fF and 8.1 fF on the
detector nodes.

16. Core settling at slow
=========================

With the draft netlist G charges Cloop from Ibias for about 150 ms after
power-up at slow, and A sits above VDD until then, so both steps of the core
step testbench at 105 ms and 130 ms fell inside the settling (response 25 ms,
missed, on the schematic as well). The core step testbench now settles for
200 ms before its steps. The settling time itself belongs to the startup
item of the pending list.

17. Negative step missed by the extracted core (open)
=====================================================

On the core step testbench the extracted core misses the negative step
(read on SN) at every corner. The schematic flags both steps at tt (EVT
delays 0.73 and 0.61 ms, the negative one released after 0.79 ms, a thin
margin already), misses the negative step at slow and flags both at fast.
A probe run of the drawn core at tt shows SN peaking at 51.0 mV on the
negative step (53.5 mV on the schematic) and the negative detector's node
falling only to 0.57 V (0.44 V), short of the inverter's threshold. The
same run shows EVT chattering for about 20 us, in about a dozen pulses, as the
positive step asserts it, before it holds from 1.09 ms to 2.77 ms.

The attempts and their figures are listed below (core step testbench,
extracted core, flagged steps of two). The first layout was run only with
the earlier 100 ms settling, which is too short at slow.

===========================================  ==  ====  =======================
Layout                                       tt  slow  Wiring SP, SN, DET (fF)
===========================================  ==  ====  =======================
Sinks in the band, all nodes on the channel  1   n/a   7.7, 7.6, not recorded
Sinks beside p1, SP and SN on local tracks   1   0     4.4, 2.9, 31.7 and 25.8
Detector nodes on local tracks as well       1   1     5.3, 3.6, 6.5 and 7.7
Capacitors over the row as well              1   0     6.4, 4.5, not recorded
Row clear of Cloop (drawn now)               1   1     5.5, 4.1, 6.5 and 8.1
Each detector's devices together             1   0     8.0, 4.0, 3.8 and 5.7
SN's read nMOS beside p1 as well             1   0     8.8, 2.6, 7.2 and 5.6
===========================================  ==  ====  =======================

The last two layouts kept the two detector nodes apart but gave SP or the
negative detector's node more wiring, and lost the positive step at slow,
so the drawn core keeps the layout of the fifth row. Loads added to the
schematic alone at tt (4 fF on SN with 5.5 fF on SP, or 7 fF on each
detector node, or 1.3 fF from each detector node to its output) each still
leave both steps flagged, so the negative step is likely lost to their sum
together with the loop's own wiring. SN's wiring cannot be shorter than the
way from p1's drain past the 4 um of its wells and ring, so more margin on the negative
detector in the netlist (a lower SN sink current or a larger share of p1 on
SN) is the likely remedy. A run of the same testbench with only its SN sink
bias lowered from 27 pA to 20 pA flags both steps on the drawn core at tt,
slow and fast (negative step delays 0.41, 0.55 and 0.42 ms). Whether the
sink then still holds SN under the trip at rest, with the sink 30% low as
the netlist intends, has not been checked. A detector cell with its loads
stacked over its nMOS has not been tried.
