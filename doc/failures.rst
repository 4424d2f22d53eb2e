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

10. Sense sinks below their off current at the fast corner
===========================================================

The 5 pA and 20 pA sense sinks were 16-stacks of W = 0.3 um, L = 10 um, which
carry about 48 pA with the gate at the source at ff, 1.32 V, 70 C. Both sense
nodes then rested low and EVT was held at fast (note 5). The sinks are now
stacks of minimum devices (W = 0.15 um, L = 0.13 um), which leak five times
less than long stacks of the same count because of their halo implant: 2.1 pA
for the 64-stack on SP and 4.1 pA for the 32-stack on SN. Ibias was raised to
60 pA (1.5 times, the most that the damping relation allows) and p1 was split
into five units (two on D1, two on SP, one on SN), so the SP sink carries 16 pA
and the SN sink 36 pA, eight and nine times their off currents. The SN sink is
2.4 times its unit's rest current so that SN rests under half of the
detector's trip with the sink 30% low.

Each sink is biased by a replica of the same stack whose gate is driven by a
follower from the replica's drain, so the replica sits saturated one stack VGS
above its gate. A diode-connected replica sat at 70 mV at fast, out of
saturation, and its sinks carried 13% more than the replica. No sink rail was
needed, so the detectors keep their trip at n UT ln 4 above VSS.

11. Gate current of n1 from its whole area
==========================================

A 32-stack of W = 0.3 um, L = 10 um was planned for n1. At fast it draws about
120 pA from G at the 1 nA rest level, and the current scaled with gate area and
did not change when its drain was moved from VDD to 0.8 V, so it is tunnelling
through the channel and not through the drain overlap. The first cut's 3.7 pA
came from the same mechanism in its 8-stack. n1 is now an 8-stack of minimum
devices (0.16 um² of gate), which draws 0.3 pA from VDD into G through the top
device's overlap. Its higher threshold lifts the dark VG at fast, so n2, n3 and
COPY are 16-stacks of the long device, with a floor of 0.5 nA.

12. Start-up too slow at the slow corner
========================================

With the higher VG of the new mirror (0.79 V at slow, 1.5 nA), G climbed at
Ibias/Cloop (6 V/s at slow with Ibias 40 pA) and the loop settled only at
118 ms, after the step testbench's first edge at 105 ms. Ibias at 60 pA brings
the loop to rest at about 80 ms at slow.

13. Power-up operating point at the slow corner
===============================================

With the Ibias replica fed 590 pA from a 17-stack, the operating point at
time zero of the step testbench at slow failed ("Transient op failed,
timestep too small") with every node at NaN, while the reference current is
already forced into the splitter with the supplies at 0 V. The same circuit
with a 25-stack feed converged. Ibias is therefore taken from the 40 pA
replica as one 4-stack in parallel with an 8-stack. The start is fragile
because the reference current source of the testbenches is not ramped with
the supplies.

14. Negative step missed at the slow corner
===========================================

With the SN sink at 2.7 times its unit's rest current and the D1 limit at
80 pA, the -200 pA step was not flagged at slow (peak at A 47 mV). The SN sink
was cut to 2.4 times (36 pA), which still keeps SN under half of its trip with
the sink 30% low, and the limit was put back to 60 pA, so that p1 discharges G
more slowly and its VSG swing grows.

15. Test-only replicas switched by TEB (open)
=============================================

The buffer's and the injector's replicas in the splitter were given TEB on
their pMOS switches (a new splitter port), so that their 3 nA stop with test
mode off. With the switches open, the replicas' gate lines fall towards VSS,
and the step testbench at slow then either stopped with "timestep too small"
at 1 ms or ran several times longer than before. The change was taken out
again, so the replicas still draw their current with test mode off and the
power target of 7 nW is not met yet. A clamp that holds the gate lines near
their working level while the switches are open is the next step.

16. Sense testbench operating point at slow
===========================================

The sense block testbench swept the detector in a DC analysis before its
transient. At slow the operating point failed at time zero, with the supplies
and the reference at 0 V. The testbench now starts its transient from all
nodes at 0 V (uic), which is the state of a power-up, and takes the
detector's trip from a slow ramp of its input in the same run.

17. Feedforward capacitor from the measured slopes
==================================================

The slopes of VG and of p1's VSG against ln I, measured on the chosen n1 and
n3 (leakage note, section 2), give Cff of 1.24 to 1.31 pF for a damping of 0.7
at 1 nA. With Cff at 1.3 pF the step testbench at fast flagged one step only
(peak at A 48 to 51 mV, undershoot 1.2%). Cff stays at 1.0 pF, where the
undershoot is 4.6% at tt, 4.4% at fast and 3.8% at slow and both steps are
flagged at every corner. The phase margin was not measured, because the loop
testbench's estimated start levels belong to the first cut and its settling
transient stops at the new levels.

18. Negative detector output halfway at ss, 1.32 V, 0 C
=======================================================

The inverter after each detector had a 0.3/1 nMOS, whose gate tunnelling at
1.32 V (about 10 pA) competed with the detector's load of four reference
currents (about 4 pA each at ss, 0 C). The detector's node then rested near
0.93 V and the inverter drew 12 nA. The inverter's nMOS is now of minimum
size (0.15/0.13), with about a fifteenth of the gate area. This was not rerun
at the crossing.
