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
14. Loop holds carry pA after a short settling run
==================================================

The loop testbench settled for 30 ms from estimated levels and then held
the settled levels. Its holds carried 3.1 pA on G and 8.6 pA on A at tt
(loop testbench, tt, schematic), with the levels passed at full precision,
so the error was the unsettled circuit and not the six digits of ``$&``.
The settling run is now 150 ms long with a 1 ms maximum step, and every
hold current is printed and judged at 0.1 pA. Settling from power-up to a
200 ms run with a tight tolerance on its last 30 ms brought G and A under
0.05 pA in a scratch run, but the bias gate vbp_ib still drifted by about
1 mV/s and held 0.25 pA, and the held operating point of the full channel
then failed to converge in some runs. Holding vbp_inj stops the operating
point in every run, so that node is not held.

15. Maximum time step of the transient testbenches
==================================================

The transient testbenches spent most of their points on a 20 us maximum
step away from every edge. A 200 us maximum step keeps every figure at tt
within 2% (the undershoot of the negative step moved from 9.35% to 9.54%).
A 1 ms maximum step stopped the tester testbench with "timestep too small"
at the photodiode junction 36.8 ms after power-up, as in note 4. The
default trtol of 7 cut a further 20% of the time but moved the undershoot
to 9.95%, so trtol=1 stays.

16. Small-signal operating point from a settled power-up
========================================================

The held operating point of notes 6 and 14 left 0.37 pA (tt) and 0.71 pA
(slow) on its holds, and the noise testbench got no operating point at all.
The noise and loop testbenches now power the channel up in a transient, take
the last level of every node as a nodeset, and solve the operating point with
``op`` on the same circuit with DC supplies. The operating point converged at
tt, slow and fast, within 0.13 mV of the settled level of node A, and no node
is held. In the loop testbench a settling run with the 1e15 H break and the
1 F injection capacitor at full value stopped with "timestep too small" at
slow and took three times longer at tt, because those two elements make the
matrix ill-conditioned. They are shrunk to 1 uH and 1 fF during settling.
With those elements at full value, a power-up at 5 nA held node A at the
rail until G had climbed and stopped with "timestep too small" at tt. With
them shrunk, the same power-up ran for more than five CPU minutes at slow
without ending. Nodesets from a 1 nA settling run did not
converge at 5 nA at slow (the log showed the transient operating point). The
settling run now powers up at 1 nA and ramps to the light level between 60
and 120 ms, which converged at every corner.

17. Start-up and light on p1's well at fast
===========================================

At the fast corner the startup testbench leaves EVT asserted to the end of
its 500 ms run, at 1 nA and in the dark, and the light testbench loses the
main function already with no light on the well (startup and light
testbenches, fast, schematic). Both are the SP sink of note 5, which carries
more than p1's sense copy at rest, and they close with it.

18. Sense sinks below their off current at the fast corner
==========================================================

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

19. Gate current of n1 from its whole area
==========================================

A 32-stack of W = 0.3 um, L = 10 um was planned for n1. At fast it draws about
120 pA from G at the 1 nA rest level, and the current scaled with gate area and
did not change when its drain was moved from VDD to 0.8 V, so it is tunnelling
through the channel and not through the drain overlap. The first cut's 3.7 pA
came from the same mechanism in its 8-stack. n1 is now an 8-stack of minimum
devices (0.16 um² of gate), which draws 0.3 pA from VDD into G through the top
device's overlap. Its higher threshold lifts the dark VG at fast, so n2, n3 and
COPY are 16-stacks of the long device, with a floor of 0.5 nA.

20. Start-up too slow at the slow corner
========================================

With the higher VG of the new mirror (0.79 V at slow, 1.5 nA), G climbed at
Ibias/Cloop (6 V/s at slow with Ibias 40 pA) and the loop settled only at
118 ms, after the step testbench's first edge at 105 ms. Ibias at 60 pA brings
the loop to rest at about 80 ms at slow.

21. Power-up operating point at the slow corner
===============================================

With the Ibias replica fed 590 pA from a 17-stack, the operating point at
time zero of the step testbench at slow failed ("Transient op failed,
timestep too small") with every node at NaN, while the reference current is
already forced into the splitter with the supplies at 0 V. The same circuit
with a 25-stack feed converged. Ibias is therefore taken from the 40 pA
replica as one 4-stack in parallel with an 8-stack. The start is fragile
because the reference current source of the testbenches is not ramped with
the supplies.

22. Negative step missed at the slow corner
===========================================

With the SN sink at 2.7 times its unit's rest current and the D1 limit at
80 pA, the -200 pA step was not flagged at slow (peak at A 47 mV). The SN sink
was cut to 2.4 times (36 pA), which still keeps SN under half of its trip with
the sink 30% low, and the limit was put back to 60 pA, so that p1 discharges G
more slowly and its VSG swing grows.


23. Bulk of the short sink stacks
=================================

In the draft of kakdif_diff the first half of kakdif_diff_s16 had its bulk
on the stack's own source node (``xa d g m s``), which no p-substrate can
draw and LVS cannot match. The bulk of both halves is now the substrate pin.

24. Sense and detector nodes on the shared channel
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

25. Core settling at slow
=========================

With the draft netlist G charges Cloop from Ibias for about 150 ms after
power-up at slow, and A sits above VDD until then, so both steps of the core
step testbench at 105 ms and 130 ms fell inside the settling (response 25 ms,
missed, on the schematic as well). The core step testbench now settles for
200 ms before its steps. The settling time itself belongs to the startup
item of the pending list.

26. Negative step missed by the extracted core (open)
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

27. Test-only replicas switched by TEB (open)
=============================================

The buffer's and the injector's replicas in the splitter were given TEB on
their pMOS switches (a new splitter port), so that their 3 nA stop with test
mode off. With the switches open, the replicas' gate lines fall towards VSS,
and the step testbench at slow then either stopped with "timestep too small"
at 1 ms or ran several times longer than before. The change was taken out
again, so the replicas still draw their current with test mode off and the
power target of 7 nW is not met yet. A clamp that holds the gate lines near
their working level while the switches are open is the next step.

28. Sense testbench operating point at slow
===========================================

The sense block testbench swept the detector in a DC analysis before its
transient. At slow the operating point failed at time zero, with the supplies
and the reference at 0 V. The testbench now starts its transient from all
nodes at 0 V (uic), which is the state of a power-up, and takes the
detector's trip from a slow ramp of its input in the same run.

29. Feedforward capacitor from the measured slopes
==================================================

The slopes of VG and of p1's VSG against ln I, measured on the chosen n1 and
n3 (leakage note, section 2), give Cff of 1.24 to 1.31 pF for a damping of 0.7
at 1 nA. With Cff at 1.3 pF the step testbench at fast flagged one step only
(peak at A 48 to 51 mV, undershoot 1.2%). Cff stays at 1.0 pF, where the
undershoot is 4.6% at tt, 4.4% at fast and 3.8% at slow and both steps are
flagged at every corner. The phase margin was not measured, because the loop
testbench's estimated start levels belong to the first cut and its settling
transient stops at the new levels.

30. Negative detector output halfway at ss, 1.32 V, 0 C
=======================================================

The inverter after each detector had a 0.3/1 nMOS, whose gate tunnelling at
1.32 V (about 10 pA) competed with the detector's load of four reference
currents (about 4 pA each at ss, 0 C). The detector's node then rested near
0.93 V and the inverter drew 12 nA. The inverter's nMOS is now of minimum
size (0.15/0.13), with about a fifteenth of the gate area. This was not rerun
at the crossing.

31. Negative step missed at slow on the netlist of record (open)
================================================================

With Ibias at 60 pA from three stacks, the SN sink at 36 pA, the SP sink at
16 pA and n1's gates on GN, the core step testbench misses the negative step
at slow on the schematic and on the extracted core alike (peak at A 45.3 mV
and 44.9 mV). Both steps are flagged at tt and fast on both. The layout is
therefore not its cause, and no change was made for it in the drawn core.

The drawn core also lets EVT chatter once it asserts: six pulses from 0.68
to 2.30 ms after the positive step at tt, thirteen from 1.65 to 2.28 ms at
slow, and five from 0.52 to 0.78 ms after the negative step at fast. The
schematic gives one pulse in each case. The cause has not been traced.
Coupling onto the detector nodes is the first suspect, since the negative
detector's node couples 1.42 fF to spo and the positive one 0.62 fF to EVN.

32. Relative tolerance of 1e-3 stops the power-up at tt
=======================================================

To cut CI time, the relative tolerance was raised from 1e-4 to 1e-3. On the
first cut's schematic at tt it halved the CPU time of the tester testbench
(94 to 43 s) and moved its figures by less than 0.1 point (step_error_pct
0.88 to 0.96%), and on the step testbench it moved the negative step's
undershoot from 9.54% to 9.79% against 9.31% with a tolerance of 1e-5 and a
20 us maximum step. On the extracted channel it cut a 20 ms power-up from
102 to 39 s. In the sign-off run of the redesign, however, every step run at
tt (the typical one and its mismatch samples) stopped with "timestep too
small" at the photodiode's perimeter diode 109 us after power-up, while slow
and fast ran through. The tolerance is back at 1e-4. The trapezoidal method
(tester testbench 94 to 55 s, undershoot 9.49%) was measured on the first
cut only and not adopted.

33. CI time over 60 CPU minutes (open)
======================================

The whole CI run took 115 CPU minutes with the first cut. A 200 us maximum
step away from edges cut every transient testbench by a factor of 2 to 4
(note 15), but the redesign doubled the device count (790 MOS, of which 511
are in the splitter with its regulated replicas) and the extracted core
slows every run by 4 to 6 times against the schematic (the power testbench's
first 20 ms at tt: 4,715 accepted time points against 1,081, from the
coupling capacitors of the extraction). The tester testbench at tt took
about 10.5 CPU minutes on the extracted channel, and the specification's
rows run it 21 times. A relative tolerance of 1e-3 (note 32) and the
default time-step tolerance (trtol 7, which moved the undershoot by 0.6
points on the first cut) were tried and dropped. The CPU time of the whole
run is printed by .ci/run and recorded in the README.

34. Sense testbench stopped by the G port
=========================================

Since G became a port of kakdif_core, the sense block testbench drives the
core's loop node through its copy source eg from xcore.g, which is now a
floating node. The run stops at its first time point at slow, tt and fast,
so no sense row gets a value. Deleting eg, because the net g is the loop node
itself, lets the deck run through at every corner (review of the second
revision, S1), but then the scaled copies' p1 units draw from the loop node.
The testbench now straps the core's G and GN to their own net, gcore, and
eg copies that net for the copies.

35. SN rests near its trip (open)
=================================

With eg removed from the sense block testbench (schematic), SN rests at 53%
(slow), 59% (tt) and 66% (fast) of the negative trip in the dark with its sink
on target, and above the trip with the sink references at 0.7 (rest_share_pct
123.4, 139.5 and 103.5). The 32-stack of short devices sinks about 22 pA at
SN's rest level of about 30 mV, against the 34.3 pA that it carries at 0.48 V,
while its replica's drain sits at 0.52 V (tt). The SN replica must be held
near SN's rest level, or the sink raised at that level (review of the second
revision, S2). The figures with eg removed are of a loop loaded by the
copies' p1 units, but the core's own SN already rests at 53% of the trip at
tt with its sink on target.

36. D1 limit below its off current at fast
==========================================

The 8-stack of W 0.3 um, L 10 um that limits D1 carries 82.9 pA with its gate
at VSS at ff, 1.32 V, 70 C, more than its 60 pA target. Its diode-connected
replica sits at 20.0 mV, and the sink passes 142.5 pA with D1 at 0.3 V. A
stack of minimum devices on a regulated replica, as for the threshold sinks,
is the fix (review of the second revision, S4). The limit is now a 32-stack
of 0.15/0.13 with a diode of the same stack in the splitter, which carries
4.2 pA with its gate at VSS and 0.5 V across it at ff, 1.32 V, 70 C, a
fourteenth of its target (kit operating point of the stack alone).

37. Steps missed in mismatch samples (open)
===========================================

In the sign-off run of commit fe81bcf (schematic), four of the 20 mismatch
samples at tt miss one step: samples 1, 5 and 20 the negative step and
sample 8 the positive one, while every corner flags both. The negative
detector needs p1's SN unit to rise from 12 pA to about 31 pA (the 36 pA
sink is still out of saturation at the 51 mV trip), 2.6 times in all, and
the step lifts it about 3.4 times at tt, so the margin is about a quarter
and mismatch of p1, the sink stack and the detector pair takes it. Three
changes were tried with ``signoff sim signoff/kakdif.toml step --corner tt
--samples 20`` on copies of the tree, with the same samples:

===================================================  ================================
Change                                               Samples that miss a step
===================================================  ================================
none (commit fe81bcf)                                1, 5, 8, 20
detector reference 1 um wide, trip at n UT ln 8      1, 5, 12, 19
Cff 0.9 pF in place of 1.0 pF                        1, 20 (undershoot up to 7.3%)
SN sink 32 pA in place of 36 pA                      1, 5, 8, 20
===================================================  ================================

A higher trip moves SN's rest further from it but asks SN to rise further,
and a smaller SN sink brings SN's rest closer to its trip, so neither gains.
A smaller Cff gives p1 a larger swing on both steps and halves the misses,
but it lowers the damping (phase margin 62.5 degrees at tt with 1.0 pF) and
was not carried into the drawn core and the corners in this revision. The
signal at p1 has to grow, for example through a larger share of Ibias in the
sense units, before every sample flags both steps.

38. Loop testbench's operating point at slow
============================================

At ss, 0 C the loop testbench's operating point did not converge from the
nodesets of its settling run ("Transient op started"), so loop_stability had
no value at slow in the sign-off run of commit 105b9f5. After 200 ms the
test path's idle nodes (ANA_OUT, the mux node, A_BUF, the COPY dummy) were
still drifting by tens of mV/s, because with every mux switch off their DC
level rests on fA of leakage. A shunt of 1e13 ohm on every node converged
but moved the margin at tt from 63.1 to 65.4 degrees, so it was not used.
The tester's 1 Gohm voltmeter on ANA_OUT, as in the tester testbench, lets
the operating point converge: 64.6 degrees at slow, while tt moves from
63.10 to 63.08 degrees (loop testbench, schematic, single runs).

39. Power-up in every transient testbench
=========================================

Every transient testbench powered the channel up from 0 V and let it settle
for 100 ms before its stimulus, which cost about 60% of the time points of
the step testbench (1,030 of 2,839 at tt in the first 10 ms alone). The
testbenches now start from the channel's operating point and their
stimulus begins 5 ms later. ``op`` does not converge from zero, so the
nodesets of settled power-ups at tt, slow and fast (benches/nodesets.sp,
written by ``make nodesets``) guide it, picked by the supply. Nodesets of
tt alone, written as shares of VDD or as offsets from the nearer rail, let
``op`` fall back on ngspice's transient op at slow and reach only source
stepping at fast. That fallback leaves the slow nodes unsettled (node A
started at 0.33 V against 0.43 V at fast, and the step testbench flagged one
step), so every such testbench first turned it off with ``optran 1 1 1 0
0 0`` and a failed operating point stopped the run. Note 46 gives the
fallback that replaced this. ANA_OUT gets the tester's 1 Gohm
voltmeter in every testbench, because its idle level otherwise rests on fA
of leakage and the operating point at slow did not converge.

The figures moved by little (step testbench at tt, schematic: delays 0.338
and 0.618 ms against 0.338 and 0.618, undershoot 4.94% against 4.88%;
tester at fast 4.53% against 4.47%; power 9.564 nW against 9.562; noise at
slow, 70 C 1.8866 pA against 1.8866; loop at slow 64.58 degrees against
64.6). The CPU time of a step run at tt fell from about 55 s to 35 s, of a
ramp run from 66 s to 31 s and of a dark run from 107 s to 37 s, while the
tester run fell from 139 s to about 100 s, because its test mode entry and
readout edges hold most of its time points. The power and noise testbenches
read the operating point alone, and the loop testbench keeps a settling run
only at 80 pA and 5 nA, where ``op`` from the 1 nA nodesets found node A at
the rail at slow.

Two more ways were measured and not taken. ngspice's KLU solver gave no
gain on the step testbench with power-up (68 s against 65 s at tt), because
the compact models' evaluation dominates, and it cannot take nodesets. A
relative tolerance of 1e-3 cut a held step run at tt from 32 to 24 s but
moved the positive step's undershoot from 4.89% to 5.42% (6.30% in mismatch
sample 1), which eats into the mismatch row's margin. The sense block
testbench's maximum step went from 20 us to 200 us, with every figure equal
to four digits (109 s against 256 s at tt).

40. Test block testbench stopped at ss, 1.32 V, 0 C
===================================================

``make crossings`` ran each block testbench with the testbench's own
options alone, and the test block's power-up stopped with "timestep too
small" at IREF about 2 ms into every state at ss, 1.32 V, 0 C. With the
sign-off runs' options (charge tolerance 1e-16, second-order gear, trtol 1)
it runs through and reads COPY within 0.5% of 1 nA there. crossings.py now
takes its options from the channel's configuration, ahead of each
testbench's own.

41. Model blocks without an operating point
====================================


The model's block testbenches first held A and G of the whole channel with
voltage sources and swept them in DC. The operating point needed ngspice's
transient fallback, the sweep of G took 50 s for 51 points with a glitch
where the sense nodes flipped, and with the splitter's outputs held as well
no point converged in ten minutes. The blocks now run transients from
power-up on kakdif_core and kakdif_bias alone, with slow ramps in place of
sweeps. A ramp of G alone still flipped the sense nodes and cost 1,200 time
points, so A follows G at a fixed VSG in the mirror block.

42. Model limits taken from the node crossings
==============================================

The first model took each limit of p1 (D1, SP, SN) as the share current at
which its node crossed half of VG. Those limits add up to 110 pA at tt,
where p1 draws up to 148 pA, because each throttled share keeps rising as
its node climbs towards G. The model's negative step then took 0.99 ms
against 0.78 ms on the transistors (27%). The limits are now fitted to p1's
whole current with a weak pull towards the crossings, which gives 3% at tt.

43. Model block at slow with A above VDD
========================================

The transconductor block held A 0.3 V above G to turn p1 off. At slow G
rests at 0.79 V, so A sat at 1.09 V over a 1.08 V supply, the floor source's
junctions conducted, and A's capacitance came out negative. A is now held at
most 0.2 V under VDD, p1's residual current there is taken from its fit and
added back, and the capacitance triangles run at 20 V/s in place of 2 V/s,
so that they last 3 ms in place of 30 ms. C0 then comes out between 15.3 and
16.0 fF at the three corners (model testbench, schematic).

44. Ends of the background range at 5 nA (open)
===============================================

``make sweeps`` ran the step testbench with 200 pA steps at 80 pA and at
5 nA of background at every corner (schematic). At 80 pA every corner flags
both steps. At 5 nA neither step is flagged at tt or fast (peak at A 21.6 and
24.4 mV), because 200 pA is under 4% of the mirror current there, and the model
gives 311 pA as the smallest step flagged at 5 nA at tt. At slow the run
stopped with "timestep too small" at 57 ms of its power-up at 5 nA, and
``signoff sim signoff/kakdif.toml step --corner slow --at background=5n``
stops at the same time point. The loop testbench powers up at 1 nA and
moves to 5 nA afterwards, because a power-up at 5 nA ran for minutes at slow
there. No fix has been tried.

With the testbenches started from the operating point (note 39), the slow
run at 5 nA runs through and flags neither step either. Single runs of
``signoff sim signoff/kakdif.toml step --at background=...`` (schematic)
place the upper end of the range between 1 and 1.2 nA. At 2 nA tt and slow
flag no step and fast one. At 1.5 nA tt flags both, slow none and fast one.
At 1.2 nA slow flags one and fast both. The model puts the smallest flagged
step at 163 pA at 2 nA, so its detectors are more sensitive than the
transistors' at high background, although its response time agrees. The
datasheet states the range over which every corner flags both 200 pA steps
in the records of ``make sweeps`` (80 pA to 1 nA), and the pending list
keeps the plan's 5 nA end.
=======
45. Test-only replicas switched off by TE
=========================================

The splitter now takes TE. While it is low, a minimum-length nMOS opens the
feed of the buffer's replica and of the injector master, and a 0.15/10 pMOS
pulls VBP_BUF and VBP_INJ to VDD, so every pMOS on these lines is off and no
line floats. In the splitter testbench at tt (schematic, by hand) the
splitter draws 3.93 nA with TE high and 1.07 nA with TE low, and the buffer
source 2.08 nA and 0.7 pA.

Two tries failed first. With the enables at the foot of the feed stacks,
the node between a stack and its off enable was left without a path at zero
supply, and the settling testbench's operating point at t = 0 did not
converge at slow ("Transient op failed, timestep too small"). The enables
now sit above their stacks. The power-ups of the settling and startup
testbenches at slow then stopped with "timestep too small" on vdd's branch
at 0.88 ms and 1.03 ms, while A rose into its clamp. The channel then draws
only tens of pA from vdd (23 pA at the stop), against about 3 nA while the
replicas ran, and a rerun of the settling power-up with a 1 Gohm load on
vdd ran through. Every testbench that powers the channel or the splitter up
from zero (settling, startup, loop and the sense block) carries this load.
It is an ideal resistor on the ideal supply, outside the IP. The sense
testbench at slow gives a sink error of 0.39%, 614.6 mV of spare headroom
and a rest share of 41.8% with it, and the loop testbench a phase margin of
63.09 degrees at tt and 64.58 at slow (single runs, schematic), as in note
38.

The figures before and after are listed below (single runs, schematic,
``signoff sim ... --samples 0`` and the test block testbench by hand).

=======================================  ======  ===============  ===============
Figure                                   Corner  Before           After
=======================================  ======  ===============  ===============
Power at rest, nW                        tt      9.563            6.099
Step testbench, delays, ms               tt      0.338, 0.618     0.338, 0.618
Step testbench, delays, ms               slow    0.412, 1.135     0.412, 1.135
Step testbench, delays, ms               fast    0.355, 0.441     0.357, 0.442
Step testbench, undershoot, %            tt      4.938            4.934
Step testbench, undershoot, %            slow    3.939            3.957
Step testbench, undershoot, %            fast    4.938            4.894
Tester, step_error_pct                   tt      0.263            0.175
Tester, step_error_pct                   slow    0.043            0.361
Tester, step_error_pct                   fast    4.533            3.924
Tester, acquire_ms                       tt      8.53             8.76
Tester, acquire_ms                       slow    8.44             8.74
Tester, acquire_ms                       fast    8.48             8.60
Start-up, settle_ms (dark, 1 nA)         tt      46.8, 52.3       46.8, 52.3
Start-up, settle_ms (dark, 1 nA)         slow    72.3, 77.8       72.4, 77.9
Test block, INJ_BG, pA                   tt      1007.2           1005.2
Test block, INJ_ST error, %              tt      1.12             0.92
Test block, INJ_BG with TEST_EN low, pA  tt      1.60             2.83
=======================================  ======  ===============  ===============

Both steps are flagged at every corner in the step and tester testbenches.
INJ_BG with TEST_EN low rises because the injector units' gates now sit at
VDD and tunnel into their drains. The core's dump switch takes that current
to VSS while TE is low, so it does not reach A. At ff, 70 C a single off
enable with VDD across it leaks 0.29 nA (one device, by hand), so part of
the saving is lost at the fast corner, where power is not judged.

46. Operating point of mismatch sample 6 from the nodesets
==========================================================

In the CI run of commit be23d69 (schematic) the operating point of tt
mismatch sample 6 of the sign-off draw failed from the nodesets after gmin
and source stepping, so its step, ramp and tester runs gave no value, and
the planted SP feed fault stopped the same way at tt. Every other sample and
corner converged (CI run, 5,645 s of user time for make test). ngspice's
transient op with its default of 10 us had left the slow nodes unsettled
(note 39), and one with the supplies ramped over 1 ms left EVT asserted at
the first step. A transient op of 100 ms at the full supplies, as long as
the power-up that the held start replaced, gives sample 6 the figures of
the power-up run of commit 2d48a4d (both steps flagged, undershoot 7.62%
against 7.67%, step testbench by hand). The testbenches now fall back on it
with ``optran 1 1 1 10u 100m 0`` where the nodesets fail. A run that took
this path says so in its log ("Transient op started").

47. CI time after the held start (open)
=======================================

The CI run of commit 4b4ed0f took 5,676 s of user time. The run folders
of that run put about 2,020 s in the 23 tester runs, 740 s in the ramp
runs, 650 s in the step runs, 580 s in the sense block testbench, 360 s
in start-up, 310 s in the loop testbench, 230 s in the model testbench
and 390 s in the two planted faults. ngspice's own counts on the tester
testbench at tt (3,190 accepted and 1,058 rejected time points, 18,629
iterations) put 90% of the time in evaluating the devices, so the number
of iterations measures the cost. Eight step runs side by side took 14.8 to
17.9 s of user time each against 16.0 s alone, so the number of parallel
jobs does not change the CPU time.

Integration settings were measured on the step testbench at tt against a
run at relative tolerance 1e-5, whose undershoot after the negative step
is 4.61%.

=====================================  ==========  ===============  =================
Settings, relative tolerance 1e-4      Undershoot  Step iterations  Tester iterations
=====================================  ==========  ===============  =================
gear, charge tolerance 1e-16           4.93%       4,367            18,629
gear, charge tolerance 1e-15           4.97%       3,687            16,864
gear, charge tolerance 1e-14           5.29%       3,220            14,623
gear, charge tolerance 1e-16, trtol 7  5.53%       3,103            14,921
trapezoidal, charge tolerance 1e-15    4.71%       3,164            12,900
=====================================  ==========  ===============  =================

The trapezoidal method at a charge tolerance of 1e-15 is now used by every
sign-off run of the channel. In a whole sign-off run it moved every figure
by less than 2% except three kinds. The undershoots moved towards the
reference (4.93% to 4.71% at tt, by at most 0.7 point in mismatch), the
tester's step errors by less than 0.1 point, and the model's block fits by
up to 8% (SP sink 37.2 to 34.1 pA at tt, model_agreement 3.05% to 4.37%).

A maximum step of 500 us in place of 200 us cut the ramp testbench at tt
from 4,726 to 2,038 iterations (excursion 12.094 against 12.087 mV) and
the dark testbench from 5,598 to 3,400 (release 7.836 against 7.837 ms),
and both ramp and dark now use it. The same step stopped the start-up
testbench at slow 5.5 ms into the power-up and the tester testbench at slow
at the falling TEST_STEP edge, each with "timestep too small" on the
photodiode's area diode, whose series resistance and junction capacitance
make a node of about 0.1 ns. Those two keep 200 us, and so does the loop
testbench's settling run, which stopped the same way at slow with a 1 ms
maximum step.

Three costs remain untouched. Mismatch sample 6 of the sign-off draw falls
back on the 100 ms transient op (note 46), which adds about 160 s to each
of its step, ramp and tester runs, and the planted SP feed fault takes the
same path. A transient op with a first step of 20 us to 200 us, or of 50
and 100 us with a 1 ms supply ramp, stopped on the photodiode's area diode,
and one of 10 to 40 ms left EVT asserted at the first step. The sense block
testbench spends 16,500 of its 21,265 iterations at fast after the light
goes off at 80 ms, where the core's positive detector fires. In test mode
at fast the tester's quiet stretches take 30 to 45 iterations for each
time point against 3 in the step testbench. Removing A_BUF's mux gate
halved the iterations of the first 20 ms, so the path from A_BUF to
ANA_OUT is involved, but the cause has not been traced.

48. Splitter testbench without an operating point at ss, 1.32 V, 0 C (open)
============================================================================

``make crossings`` at commit 2eb7347, the first since the splitter's TE
port, ran every block testbench at every crossing except one. The splitter's
block testbench (benches/blocks/bias.sp) solves four operating points. At
ss, 1.32 V, 0 C the first two, with test mode on at the nominal and at the
low ends of the receivers' drain ranges, got none. Gmin stepping, source
stepping and ngspice's transient op each stopped, the last with "timestep
too small". The run at the high ends and the one with test mode off
converged. Run by hand with test mode off from the start, the first
operating point converges and repeats the figures of commit 1c6178a (Ibias
39.46 pA), and the low-end one still fails. The same deck failed the same
way with the sign-off options of commit 4b4ed0f (gear, charge tolerance
1e-16) and with a 100 ms transient op added, so the trapezoidal options
are not the cause. It ran at that crossing at commit 1c6178a, before the TE
port. The test block's testbench, which holds the same splitter, runs
there. The deck's threshold receivers are still 16-stacks of 0.3/10, not
the 0.15/0.13 sink stacks of the redesign, so its thn and thp figures do
not represent the sinks, which the sense testbench measures. The cause has
not been traced, and the case is listed in signoff/pending.

49. Thresholds placed on the 100 pA signal
==========================================

Notes 35 and 37 describe the same fault from two sides. p1's SN unit rises
to 1.80, 2.36 and 3.04 times its rest current, and the SP units fall to
0.555, 0.404 and 0.293 times, for steps of 100, 150 and 200 pA at 1 nA
(tt, schematic). The SN sink sat at 3.0 times its unit, the peak of the
200 pA signal, because the detectors tripped 2 UT above the rail, where a
sink stack is in triode, and the rest rule then pushed the sink up. The
sink against its replica spread by 0.22 in ln I and the p1 unit by 0.087,
so a 20-sample draw lost one or two samples of four.

The sense path was redesigned for a 150 pA step in every sample. SN's
sink is 1.7 times its unit (feed of two 15-unit stacks) and SP's 0.67
times its two units. Both detectors read their node with a W 0.15 um, L
0.5 um nMOS against eight such devices at VGS = 0 mirrored into six or
eight loads, so each trip sits near 5 UT above VSS, where a sink stack is
saturated. Sinks and replicas are 128-device stacks (W 0.6 um for SN,
0.45 um for SP, L 0.13 um) and p1's units are W 1.5 um, L 3 um. Each
detector has its own reference with a 10 x 10 um MIM capacitor on it, and
loads switched by its own output give it hysteresis. The threshold
testbench (benches/blocks/threshold.sp, ``signoff sim ... threshold`` at
commit f625fb3, schematic) gives the figures below, and the spread
testbench gives a sigma of ln(sink / unit) of 0.068 (SN) and 0.066 (SP)
over 100 samples at tt (seed 1).

======================================  ======  ======  ======
Figure                                  tt      slow    fast
======================================  ======  ======  ======
SN sink at its trip over its unit       1.67    1.73    1.78
SP sink at its trip over its units      0.635   0.651   0.656
SN trip above VSS (UT)                  5.16    5.21    5.88
SP trip above VSS (UT)                  4.83    4.89    5.39
SN release (UT)                         2.90    2.98    2.95
SN hysteresis, share of its sink        0.083   0.064   0.090
Gate current against its sink (%)       5.3     3.7     3.8
======================================  ======  ======  ======

50. Background range of the plan for 200 pA steps
=================================================

The plan asked for 200 pA steps flagged from 80 pA to 5 nA of background
(note 44). p1's signal follows the step's share of the mirror current, the
photocurrent plus the 0.5 nA floor, so 200 pA on 5 nA is a contrast of
3.6%, which no threshold above the rest current's spread can flag, while
the stretch row's 50 pA on 80 pA is 8.6%. The range is therefore stated as
a contrast, the smallest step flagged as a share of the background, and
the plan's 5 nA end for 200 pA steps is withdrawn.

51. Operating points of the threshold testbenches
=================================================

With the sign-off's absolute tolerance of 1 fA, the threshold testbench's
sweeps fell back on ngspice's transient op at 23 points, and a run took
8.5 minutes at tt. The regulated replicas' follower loops and the SP
detector's switched loads (whose middle node floated while off) were the
hard parts. The switch now sits on the load's drain side, so that node is
held at VDD, the detector's drain is held at mid-supply so that no sweep
crosses a high-gain node, and both block testbenches run at 10 fA, a
thousandth of the smallest current of a ratio. The threshold testbench now
takes about a minute at each corner. The spread testbench, a single
operating point, still fell back in 6 of 100 samples. Its fall-back
transient op runs 20 ms, which settles each ratio, and its replicas are
diode-connected, which removed most of the failures and leaves every
device of the ratios in place.

52. No operating point at zero supply
=====================================

After the sinks became 128-device stacks, the settling testbench's
operating point at t = 0 (every supply at 0 V, the 10 nA reference
already on) failed at slow and fast, and its transient op stopped with
"timestep too small", where the first cut's cells had converged at once.
The old core with the new splitter and the new core with the old
splitter failed alike. The reference now ramps with its supply in the
settling and startup testbenches, which gives a trivial operating point.

53. Trapezoidal integration at the detectors' snap
==================================================

With the detectors' hysteresis, the step testbench at fast, the tester
testbench at tt (91.7 ms) and the startup testbench at tt (51.2 ms)
stopped with "timestep too small" on the photodiode's area diode, just as
a detector snapped over and EVT fell in about 0.1 us. Second-order gear at
a charge tolerance of 1e-15 stopped too, and gear at 1e-16, the core's own
options, ran through every corner but stopped in tt mismatch sample 17 of
the sign-off draw, 2.2 ms after the negative step. A 4 um MIM capacitor on
each detector's drain slowed the snap and let that sample run, but it
delayed the SP detector at slow from 0.82 to 1.72 ms, and the margin
testbench then missed the positive 150 pA step there. The capacitors were
removed, and the sign-off runs use gear at a charge tolerance of 1e-17,
with which sample 17 runs through (its deck run by hand) and the step,
margin and tester testbenches took about as long as at 1e-16.

54. SP's wiring on the drawn core
=================================

On the extracted core the positive 150 pA step is missed at tt and slow,
and the positive 200 pA step is missed in a tt mismatch sample, while the
schematic core flags them. SP's threshold is set by charge: SP rests near
VG and must be pulled down to its detector's trip while p1's two SP units
carry less than the SP sink. The drawn core adds wiring capacitance on SP
(to VSS, D1 and G), which the schematic leaves out, so SP stops short of
the trip. The threshold testbench builds the sense path from the schematic
cells and the channel's sign-off runs simulate the core's schematic, so
neither carries that load. Only the drawn core's own step testbench runs
on the extraction, with 200 pA steps and no mismatch, and it flags both
steps (CI run of commit 8dc5f3e). It is not fixed in this revision: the
threshold testbench must carry SP's drawn load before the SP sink and the
wiring on SP are sized again. Row 1 stays in the pending list.
