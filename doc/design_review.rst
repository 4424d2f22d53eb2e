==========================
kakdif design review table
==========================

1. Design review of the plan
============================

The plan was reviewed before the circuits were designed, and a second review
added three cases (C1 to C3). The table below gives each finding in short,
its severity, the fix carried into the design and the testbench or run that
covers it, with the result of that run where it has been made. Figures name
their run (schematic, tt unless stated).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - Inverters on D1 or on a sense drain cannot trip, because those nodes
       swing only up to VG (about 0.2 V at fast), so one step is missed or
       EVT sticks low.
     - Serious
     - Current-mode detection inside the core. Each polarity has a split-drain
       copy of p1 with a threshold sink, and its sense node is read by an nMOS
       whose load is four times an identical nMOS at VGS = 0, so the trip
       point is n UT ln 4 above VSS at every corner. Only EVP and EVN leave
       the core.
     - step testbench at tt, slow and fast: flagged 2 at tt and slow, 0 at
       fast (open, see C2 and the pending list).
   * - R2
     - In the dark n2 cannot sink less than its VGS = 0 current, A falls to
       ground and the positive detector holds EVT low.
     - Serious
     - Floor current of 200 pA into A from the splitter, and n2, n3 as
       8-stacks of W = 0.3 um, L = 10 um.
     - dark testbench with its own rows dark_quiet and dark_release at every
       corner: no event after settling and release in 18.3 ms (tt) and
       20.0 ms (slow); at fast EVT never releases (pending, see C2).
   * - R3
     - A proportional conductance at A steals part of the injected step, and a
       short COPY moves with the forcing voltage, so row 6 fails.
     - Serious
     - Cff = 0.6 pF from A to G carries no current at rest. COPY is an
       8-stack matched to n2 and n3. ANA_OUT is forced at 0.45 V.
     - tester testbench: step_error_pct 0.97 (tt), 0.39 (slow), 6.1 (fast),
       and the recorded forcing run of section 2, in which step_error_pct
       moves by 1.3 points. The forcing run first showed that a pMOS-only
       COPY gate cuts the read at 0.3 V (99.5%), and the gate now has its
       nMOS half.
   * - R4
     - Gate tunnelling at pA nodes at fast puts several pA into G and D1.
     - Serious
     - n1 narrow (W = 0.3 um), no gate on D1, the detector gate on a sense node
       is 1 um2 and sits below VG.
     - Recorded operating point at fast, section 3: 3.7 pA through n1's gates
       at G, above the 2 pA target (open).
   * - R5
     - A figure with a lone maximum could print negative and pass or fail
       wrongly.
     - Serious
     - undershoot_pct, step_error_pct and the delays are magnitudes in the
       measurement code.
     - tests/cases/test_measure.py (no undershoot with a final offset gives
       0, a 180 pA read gives 10), run by make test.
   * - R6
     - Entering test mode from the dark holds EVT while G climbs, and a step
       inside that window is swallowed.
     - Moderate
     - The tester testbench starts from a dark power-up, waits for EVT before
       each step, counts only assertions that begin while EVT was released,
       and COPY is steered to a dummy drain while deselected. INJ_BG is
       dumped to VSS while test mode is off, so it does not kick A on entry.
     - tester testbench from a dark power-up: acquire_ms 19.3 (tt), 18.8
       (slow), 59.9 (fast, where EVT stays asserted and flagged is 0).
   * - R7
     - n1's body effect was left out of the loop relations.
     - Moderate
     - The model bench is to measure the slope of VG against ln I directly.
     - step.response_ms at tt. The model bench is not built yet (pending).
   * - R8
     - Damping and headroom were set at 1 nA only.
     - Moderate
     - Cff makes the proportional path scale with the background.
     - loop testbench at 1 nA: phase margin 64.7 degrees at tt, 59.7 at
       slow and 58.9 at fast (pending, see F2). The 80 pA and 5 nA margins
       are not part of the CI run yet; a review run gave about 37 degrees at
       80 pA and 83 at 5 nA. dim testbench: flagged 2 at tt (stretch row),
       with about 33% undershoot.
   * - R9
     - The sign-off run could exceed CI's time.
     - Moderate
     - abstol 1e-16 in every deck, maximum time step 20 to 100 us.
     - CI log of the whole run.
   * - C1
     - Light on p1's n-well, which is tied to G, pulls current from G, so
       EVT stays asserted in light; no testbench lights the well.
     - Serious
     - Not built yet. The drawn core must cover the core with a grounded
       metal shield and ring p1's well with a VDD-tied n-well, and a
       testbench current from G to VSS proportional to the light must show
       the margin.
     - Pending (layout).
   * - C2
     - At fast and in the dark the sense copies have little headroom under
       VG, so EVT stays asserted.
     - Serious
     - Floor current raised to 200 pA. The headroom at fast, 70 C, in the dark
       is still too small for the nMOS sinks, which carry their VGS = 0
       current there.
     - dark and step testbenches at fast (open).
   * - C3
     - An EVT line stuck low scores as quiet in the dark and ramp
       testbenches, and evt_delay can read 0.
     - Serious
     - The measurement code counts EVT asserted at the start of a window as
       an event and gives a step whose EVT was not released the window
       length as delay. The dark testbench has the gating row dark_release.
     - tests/cases/test_measure.py, and dark_release at every corner.

2. Forcing voltage of the COPY read
===================================

The tester testbench was run at tt with ANA_OUT forced at 0.3, 0.45 and 0.6 V
(``signoff sim signoff/kakdif.toml tester --corner tt --samples 0 --at
vforce=0.3,0.45,0.6``, schematic). Each read includes the 0.3 to 0.6 nA drawn
by the tester's 1 Gohm voltmeter, which cancels in the step.

=================  ===========  ==========  ===============
ANA_OUT forced, V  I_off, pA    I_on, pA    step_error_pct
=================  ===========  ==========  ===============
0.30               1502.9       1703.4      0.25
0.45               1661.5       1863.4      0.97
0.60               1818.4       2021.5      1.53
=================  ===========  ==========  ===============

3. Leakage at the pA nodes
==========================

The recorded operating point at the fast corner is kept in the leakage note
of this folder, with its command.

4. Review of the first cut's changes
====================================

The first cut departs from the plan in its detectors (a threshold sink on
each sense node, read by an nMOS against four times an identical nMOS at
VGS = 0), its currents (Ibias 40 pA, floor 200 pA, limit 60 pA), its nMOS
stacks and its test path. These changes were reviewed by reading, hand
calculation and short single-corner runs, by a reviewer who had no part in
them. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - F1
     - The loop testbench settled with n1's gate frozen on its 1 F injection
       capacitor, so the loop was open during settling and the holds carried
       up to 43 nA at slow. It printed 121.7 degrees at slow against about
       60 degrees.
     - Serious
     - The loop is closed through 1 ohm and the injection capacitor is
       disconnected during settling, then both are switched over. The X hold
       current is printed.
     - loop testbench at every corner (fixed).
   * - F2
     - The loop is short of damping. Doubling Ibias doubled Gmc/Cloop while
       k = Cff/(Cloop + Cff) stayed at 0.107, so the margin is about 60
       degrees at 1 nA (59.7 at fast) and about 37 degrees at 80 pA, where the
       -50 pA step undershoots by about 33%.
     - Serious
     - Lower Ibias/Cloop and raise k to 0.15 to 0.2, then re-centre the
       detectors, because a larger Cff shrinks the peak at A.
     - loop and dim testbenches (open, pending).
   * - F3
     - At fast the negative step is also missed: the SN sink carries far more
       than 20 pA with its gate at 14 mV, so SN peaks at 51 mV against a trip
       point of 61 mV.
     - Serious
     - Neither sense sink can reach its current with a gate at or above VSS
       at fast. A raised rail under the sinks and their replicas, or larger
       sense currents, is needed.
     - step testbench at fast (open, pending).
   * - F4
     - The 17.3% undershoot at fast was blamed on the stuck EVT, which has no
       path into the loop. D1 stays at 36 mV, so the limit is never reached
       and the undershoot is the small-signal loop's own.
     - Moderate
     - Pending reason corrected. The fix is that of F2.
     - step testbench at fast (open, pending).
   * - F5
     - The dim testbench stepped at 5 ms while the loop was still settling
       from the 1 nA hints, so the first step was swallowed.
     - Moderate
     - Steps moved to 25 and 50 ms.
     - dim testbench at tt (stretch row).
   * - F6
     - At ss, 1.32 V, 0 C, the negative detector's output rests at 0.93 V,
       because the load of four times about 4 pA competes with about 10 pA of
       gate tunnelling in the inverter, which then draws 12 nA.
     - Moderate
     - Scale the reference and its loads up in width, or give the inverter a
       smaller nMOS gate.
     - Crossing runs (not built, pending).

The self-referenced detector's trip point was found sound: 45 to 61 mV over
the corners, and 52.6 mV mean with 6.2 mV sigma over 40 mismatch samples at tt,
against SN's rest of 20 to 23 mV. The currents at 5 nA and slow, the stacks at
tt and slow, the test path (a kick of 1 to 2 mV on A at test entry, by hand)
and the power row were also found sound.

5. Second review of the plan
============================

The second revision of the plan (the first cut as built, the rules for the
fast corner, the damping relation, solved operating points and the shielded
layout) was reviewed by reading and hand calculation. The table below gives
each of its findings with the fix carried into the design and the run that
covers it. Figures name their run, and "extracted" means the channel with
the drawn core as extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R10
     - Scaling Ibias and Cloop by 4 needs Cff of about 12 pF for a damping
       of 0.7, and G then follows A so closely that the positive detector
       never trips.
     - Serious
     - Sense currents grow by 1.5 at most. Ibias is 60 pA (1.5 times the
       first cut's 40 pA) with Cloop unchanged at 5 pF, and p1 is split into
       five units so that each sense node gets a larger share of it.
     - loop testbench, tt, extracted: 62.5 degrees at 1 nA. Sign-off run of
       commit fe81bcf (schematic): 63.1 (tt) and 65.2 degrees (fast), and
       64.6 at slow once ANA_OUT carries the tester's voltmeter (failure
       note 38). step testbench: both steps flagged at every
       corner, but 4 of 20 mismatch samples miss one (pending).
   * - R11
     - A single long sink needs a rail of about 150 mV at ff, 70 C, which
       puts the positive trip above SP's rest level in the dark.
     - Serious
     - No sink rail. The sinks are stacks of minimum nMOS (64 units on SP,
       32 on SN), which carry 8 and 9 times their off current at fast, on
       replicas of the same stack with a driven gate. n2, n3 and COPY are
       16-stacks with a 0.5 nA floor, which lifts VG in the dark at fast to
       0.26 V.
     - sense block testbench, own row sense_headroom: spare_mv 405 (tt,
       extracted), 611 (slow) and 162 (fast, both schematic). dark testbench,
       fast, schematic: no event, release in 7.1 ms.
   * - R12
     - Current drawn from G (n1's gate tunnelling, light on p1's well)
       lowers p1's rest current under fixed thresholds.
     - Serious
     - n1 is an 8-stack of minimum nMOS, because the tunnelling of a long
       stack scales with its whole gate area (about 120 pA from G for a
       32-stack of 0.3/10 at fast). The well is shielded in the layout.
     - leakage deck, fast: 0.37 pA into G through n1 (doc/leakage.rst).
       light testbench: 1.5% (tt) and 0.7% (slow) on the first cut only;
       not yet rerun on the redesign (pending).
   * - R13
     - SN rests at 0.9 UT above VSS with a 1.7 times sink, so a sink 27%
       low trips at rest.
     - Serious
     - The SN sink is 2.4 times its unit's rest current (36 pA). At 2.7
       times the slow corner missed the negative step.
     - sense block testbench, own row sense_rest with the sink references
       at 0.7: rest_share_pct 46.9 (tt, extracted), 40.4 (slow) and 41.2
       (fast, both schematic).
   * - R14
     - Cff sized from n·(n + 1)·UT is about 16% too small for longer stacks.
     - Moderate
     - The slope of VG against ln I was measured on the chosen n1 and n3:
       106.0 mV (fast), 92.6 mV (tt) and 82.6 mV (slow) per e-fold, which
       gives 1.24 to 1.31 pF for a damping of 0.7. Cff stays at 1.0 pF,
       because 1.3 pF shrank the peak at A until the fast corner flagged one
       step only.
     - Sign-off run of commit fe81bcf (schematic): undershoot 4.9% (tt),
       4.1% (slow) and 5.0% (fast), worst of 20 mismatch samples 7.7% (own
       row undershoot_mc). Phase margin 63.1 (tt), 64.6 (slow) and 65.2
       degrees (fast).
   * - R15
     - A higher floor costs about 1 nW over a 7 nW power target.
     - Moderate
     - TE opens the feeds of the test-only replicas and pulls their gate
       lines to VDD while test mode is off (failure note 45). The power
       row's limit of 120 nW and the 7 nW target are met.
     - power testbench, tt: 6.10 nW (schematic, single run); 9.56 nW
       before the change (schematic and extracted).
   * - R16
     - Holding G alone makes the held operating point ill-conditioned.
     - Moderate
     - No node is held. The loop and noise testbenches take nodesets for
       every node from the end of a settling transient and solve the true
       operating point (benches/settled.py), which fails the run when it
       does not converge.
     - Sign-off run of commit fe81bcf (schematic): noise 1.89 pA rms at
       slow and 70 C. The loop testbench's operating point converges at tt
       and fast (node A within 0.05 mV of its settled level), and at slow
       once ANA_OUT, which idles on fA of leakage, carries the tester's
       1 Gohm voltmeter (failure note 38).

6. Review of the second revision
================================

The second revision changes the threshold sinks and their replicas, n1 and
the mirror stacks, Cff, the detector inverter, the loop break at GN and the
small-signal operating point, and it draws the core. These changes were
reviewed by reading, hand calculation and short single-corner runs, by a
reviewer who had no part in them. The sense testbench was run with
``signoff sim`` on the schematic. Where it failed, its generated deck was run
again with ngspice with the one line named in S1 removed. The D1 limit was
read from a splitter deck (kakdif_bias fed 10 nA, copies of the sinks with
their drains held at 0.3 V, 30 ms of settling). The findings are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - S1
     - The sense testbench stops at its first time point ("timestep too
       small", at the photodiode junction), after a singular matrix at
       xcore.g. None of sense_sink, sense_headroom and sense_rest gets a
       value. Since G became a port of kakdif_core, the
       source eg drives the net g, which is now the core's own loop node, from
       xcore.g, which is now a new floating node and no longer a copy of G.
     - Serious
     - Delete eg. The net g is the loop node itself and feeds the scaled
       sense copies directly. As built, the core's G and GN are strapped to
       their own net (gcore), and eg keeps a buffered copy of it, so that
       the copies' p1 units do not draw from the loop node.
     - sense testbench at tt, slow and fast, schematic: not measured at any
       corner. The same deck with eg removed runs through in 224 s (slow),
       142 s (tt) and 162 s (fast). With the strap on gcore: rest_share_pct
       46.9 (tt, extracted), 47.3 (ff, 1.08 V, 70 C) and 40.0 (ss, 1.32 V,
       0 C) by the crossings runner on the schematic.
   * - S2
     - SN rests above half of its trip with its sink on target (53 to 66%
       in the dark), and above the trip itself with the sink 30% low at every
       corner, so such a die holds EVT (table below). By the triode relation, SN's
       rest of 1.05 UT at tt means that its 32-stack sinks about 22 pA near
       VSS, against the 34.3 pA that it carries at SP's level. Its replica's
       drain sits at 0.52 V (tt) and 0.21 V (fast), so the short stack's
       drain dependence is not copied.
     - Serious
     - Bias the SN sink from a replica whose drain is held near SN's rest
       level, or raise the SN sink to about 3.5 times its unit's rest current
       at that level. Either change must be rerun on the negative step at
       slow, which is already missed (failure notes, section 31).
     - sense testbench with eg removed, schematic: rest_share_pct 123.4
       (slow), 139.5 (tt) and 103.5 (fast), against the row's 50. With eg
       removed the copies' p1 units hang on the loop node itself, so these
       figures are of a loaded loop. The core's own SN, which does not
       depend on eg, rests at 27.0 mV against a 51.3 mV trip at tt, 53% with
       the sink on target, over the budget of half the trip with the sink
       30% low. Open, listed in the pending list (sense_rest_level).
   * - S3
     - The sense testbench measures the SN sink with its drain at SP's level
       (0.48 V at tt), where it never works, and it checks SP's rest only with
       the SP sink 30% low, which is the harmless side. Its comment that a
       sink 30% high only moves SP further from its trip does not hold. SP's
       units are in triode at rest, and SP sits UT ln(Isat / (Isat - Isink))
       below G, which is 0.42 UT with the sink 30% low and 1.59 UT with it
       30% high (Ibias 60 pA, by hand). The high side still passes (about 24%
       of SP's span at fast in the dark), but it is not simulated.
     - Moderate
     - Measure the SN sink at SN's rest level, and rebuild SP with its sink
       about 30% high.
     - Hand calculation, and the sense testbench with eg removed: sink_sn_pa
       34.3 at tt, while SN's rest implies about 22 pA (S2).
   * - S4
     - The D1 limit sink, an 8-stack of W 0.3 um, L 10 um, is asked for 60 pA
       but carries 82.9 pA with its gate at VSS at ff, 1.32 V, 70 C, which is
       0.72 times and not the 3 times of the budget. Its diode-connected
       replica then sits at 20.0 mV, out of saturation, and the sink passes
       142.5 pA with D1 at 0.3 V, 2.4 times its target. p1 can then discharge
       G about twice as fast as Ibias charges it, which the failure notes
       (section 22) found to cost the negative step its swing.
     - Moderate
     - Build the limit sink and its replica as the threshold sinks are built,
       from minimum devices on a regulated replica. A 16-stack of W 0.15 um,
       L 0.13 um leaks 8.2 pA at fast, seven times under 60 pA.
     - Splitter deck at ff, 1.32 V, 70 C: VBN_LIM 20.0 mV, limit sink
       142.5 pA, 82.9 pA with its gate at VSS. At tt it carries 61.4 pA.

The rest levels of SN in the sense testbench with eg removed (schematic) are
listed below, with the sink on target and with its references at 0.7.

======  =========  ===================  ===================
Corner  Trip, mV   SN on target, mV     SN with sink at 0.7,
                   (1 nA, dark)         mV (1 nA, dark)
======  =========  ===================  ===================
slow    47.9       23.2, 25.2           49.9, 59.1
tt      51.3       27.0, 30.4           55.8, 71.5
fast    61.4       36.5, 40.8           52.3, 63.6
======  =========  ===================  ===================

The following were checked and found sound. The threshold sinks carry 18.1 pA
(SP) and 39.4 pA (SN) at fast against off currents of 2.1 and 4.1 pA, with
Ibias at 63.5 pA (splitter deck), and their share of Ibias is within 0.3% at
slow, 1.0% at tt and 6.8% at fast at SP's level. SP keeps 638 mV (slow), 428
mV (tt) and 183 mV (fast) of spare above the positive trip in the dark. The
regulated replica's loop has its unity gain near 2,500 rad/s and its second
pole above 15,000 rad/s (by hand). The loop break at GN loads G with a few fF
only, and 1e15 H is 6e14 ohm at 0.1 Hz, more than a thousand times Cloop's own
impedance there. settled.py fails a run whose log reports a singular matrix or
a transient operating point. The slow corner of the splitter deck stopped at
2.5 ms ("timestep too small" at IREF), and the step, loop, noise, startup and
tester testbenches, mismatch and the crossings were not run in this review.

7. Review of the third revision
===============================

The third revision starts every transient testbench from the channel's
operating point, guided by the nodesets of settled power-ups, and adds the
Verilog-A model with its block testbenches and the planted Cloop slip. These
changes were reviewed by reading, hand calculation and short single-corner
runs on the schematic, by a reviewer who had no part in them. ``signoff
sim`` ran the tester testbench at fast and the dim testbench at tt and slow.
Hand-made decks, built from those runs' generated decks, ran the operating
point and a 400 ms power-up in the dark at fast, a 200 ms power-up at 80 pA
at slow, the step deck at tt without its nodesets, and a three-resistor deck
with nodesets on missing nodes. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - T1
     - The production procedure's first step (EVT released within 400 ms
       of a power-up in the dark) is printed as met, although the tester
       testbench no longer powers up. It starts from a DC operating point,
       where no event can be pending, so the step reads "released from the
       start" at every corner and can fail only if the operating point
       itself holds EVT. The power-up in the dark is now shown by the
       startup testbench alone, which runs no mismatch sample.
     - Moderate
     - Let the first step read the release time from the dark case of the
       startup testbench at the same corner, or print it as not run in the
       tester testbench, never as met.
     - procedure.py on the tester testbench at fast, schematic: step 1
       "released from the start", PASS, bound 400 ms.
   * - T2
     - A stale nodeset is not detected. ngspice skips a nodeset on a node
       that does not exist with a warning in the log and runs on, and no
       step of the flow reads that warning or compares benches/nodesets.sp
       with the cells, which are regenerated only by ``make nodesets``. A
       renamed or removed node of a later cell change thus loses its guide
       without notice. Stale levels on the remaining nodes still give a
       true DC solution or a stopped run, so the risk is of a different DC
       solution, which was not found in any run of this review.
     - Minor
     - Have nodesets.py write a hash of the netlist that it settled into
       nodesets.sp, and let a project test compare it with the current
       cells.
     - Tester testbench at fast: the log carries "Nodeset on non-existent
       node - tlow, ignored" and the run passes. Three-resistor deck: two
       nodesets on missing nodes ignored, operating point solved.
   * - T3
     - doc/failures.rst keeps a stray line of "=======" between notes 40
       and 41, left from a merge, and the title underline of note 39 is
       shorter than its title. Both are markup faults (read, not built, since
       docutils is not installed here). The model
       document still says that the model powers up from 0 V as the
       testbenches do, which they no longer do.
     - Minor
     - Remove the line, lengthen the underline, and reword the sentence.
     - Reading.

The held start holds up in every case that was run. The operating point of
the tester testbench in the dark at fast equals the end of a 400 ms dark
power-up within 0.04 mV at A (311.93 against 311.90 mV) and 0.01 mV at G
(261.17 against 261.16 mV), with SP, SN, D1 and X within 0.01 mV and EVT
released in both. The operating point of the dim testbench at slow (A at
543.19 mV) equals the end of a 200 ms power-up at 80 pA (543.22 mV), and A
drifts by under 0.03 mV before the first step at tt and slow. With its
nodesets removed, the step deck at tt fails its operating point after gmin
and source stepping and ngspice exits with 1, so ``optran 1 1 1 0 0 0`` does
stop a run where no transient op follows. The loop testbench keeps ngspice's
fallback but settled.py fails a log that reports a transient op. Every
measure window keeps its length after the 5 ms start (0.5 ms baseline, 1 ms
settled level, 200 ms release and 195 ms quiet time in the dark, 60 ms
from TEST_EN to the A_BUF read). The model states both nodes of the loop
with Cff, p1's three limited shares, the mirror from the measured slope of
VG and the two detectors, and it takes every parameter except the four
shaping constants from the block runs at its own corner. response_error_pct
takes the larger of the two steps, and the recorded 3.06% at tt follows
from the negative step (0.8031 against 0.7792 ms gives 3.07% from the
rounded values, the positive step 0.88%). The Cloop slip moves
cloop_pf to 1.005 pF at tt, which is the slipped capacitor itself and not a
side effect. Mismatch samples, the noise, power and loop testbenches, the
model testbench and the whole sign-off run were not run in this review.

The findings were acted on as follows. For T1, the procedure now reads its
first step from the dark run of the startup testbench at the same corner
(``make tester`` runs both testbenches), and still fails the step when the
tester's record holds EVT at TEST_EN; the pytest cases of the procedure
cover a release at 72.5 ms, an EVT still asserted at 400 ms and a short or
missing power-up record. For T2, nodesets.py writes a SHA-256 hash of the
cells and of the settling testbench into nodesets.sp, and a pytest case
fails when it differs from the tree's (``make nodesets`` renews both). For
T3, the stray line and the underline were mended and the model document
reworded. The fix of T1 and T2 ran in pytest (136 cases passed), and the
procedure's first step on the signoff runs is recorded in the datasheet.
The sign-off run that followed (CI, commit be23d69) found one case that no
run of this review reached: the operating point of tt mismatch sample 6
failed from the nodesets, and with the transient op turned off its runs
gave no value. The testbenches now fall back on a 100 ms transient op there
(failure note 46).

8. Review of the fourth revision
================================

The fourth revision moves the thresholds for a 150 pA step in every
mismatch sample and gives each detector hysteresis and its own reference
(failure note 49). The plan's findings R17 to R22 and the way the design
answers them are listed first. The figures come from ``signoff sim`` on the
schematic at commits f625fb3 (threshold and spread testbenches), 9305dea
(sign-off run with its mismatch draw) and 5eeb0b2 (single runs) unless a
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R17
     - The thresholds sat on the 100 pA signal (SN sink at 3.0 times its
       unit, the peak of the 200 pA signal), and a sigma of 0.13 lost one
       or two samples of 20.
     - Serious
     - SN sink at 1.7 times its unit, SP at 0.67, sinks and replicas of
       128 devices, p1 units of 1.5/3, and 150 pA as the target step.
     - Spread testbench, 100 samples at tt: sigma 0.068 (SN), 0.066 (SP),
       rows threshold_spread_sn and _sp met. Margin testbench: both
       150 pA steps flagged at tt, slow and fast (row
       margin_150_flagged). Step testbench: both steps flagged in all 20
       tt samples (9305dea).
   * - R18
     - A lower SP threshold leaves SP too little charge to reach its trip.
     - Serious
     - SP stays at 0.67 times its units, its read gate is 0.075 um²
       (was 1 um²), and the trip sits near 5 UT, well under SP's rest.
     - Threshold testbench: SP ratio 0.635, 0.651 and 0.656 (tt, slow,
       fast). Margin testbench at slow (5eeb0b2): both 150 pA steps
       flagged, the positive one after 1.08 ms. The charge budget itself
       was not computed as a figure.
   * - R19
     - The rest rule fails on the kit's stack at a 4 UT trip, the 30% row
       undoes the new thresholds, and hysteresis can hold EVT.
     - Serious
     - Trips from eight read devices at VGS = 0 into six to ten loads, at
       4.8 to 6.3 UT; the ratio row at 10%; the SN detector releases at
       4.8 UT, not 2.9 UT (finding U1 below).
     - Threshold testbench rows threshold_trip (4.83, 4.89, 5.39 UT) and
       threshold_ratio (at most 4.7%, 2.3% and 5.4% at tt, slow and
       fast). Dark at fast: no event, release 10.5 ms. Startup: 51.8 and
       46.2 ms at tt, 24.0 and 20.1 ms at fast. Tester: both injected
       steps flagged at every corner and in samples 1 to 19 (9305dea).
   * - R20
     - Thirty minutes of CI with every channel testbench on the extracted
       core.
     - Serious
     - The margin testbench runs at the three corners, the sigma rows on
       a block testbench of one operating point.
     - CI run time, printed by .ci/run (pending row ci_time). The channel
       still simulates the core's schematic (pending row
       extracted_channel).
   * - R21
     - Raising the trip with more loads costs power.
     - Moderate
     - The read device is W 0.15 um, L 0.5 um, a third of the old one's
       current at VGS = 0, but each detector's reference is eight such
       devices, so the power rose (finding U4).
     - Power testbench at tt (9305dea): 8.10 nW, under the
       specification's 120 nW and over the 7 nW budget (pending row
       power_budget).
   * - R22
     - Nodesets alone do not stop the fall back on ngspice's transient op.
     - Moderate
     - Not built in this revision. The nodesets were regenerated for the
       new cells.
     - Pending row nodeset_fallback_row.

The changed sense path was then reviewed against the plan by a reviewer who
had no part in it, by reading, hand calculation, mismatch runs of a copy of
the threshold testbench (8 clean samples at tt, 10 at fast), and single
runs of the power, dark and threshold testbenches. The drawn core, the
startup and tester testbenches and the spread testbench were not run in
that review. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - U1
     - The SN detector released at 2.9 UT with eight of its loads
       switched. Its read device's offset has a sigma of about 15 mV, and
       in the channel at tt SN rests at 39.3 mV against a release of
       75.0 mV, 2.1 sigma, so about 2% of dice could keep EVN asserted.
     - Serious
     - Four of ten loads switched: trip 5.4 UT, release 4.8 UT at tt.
     - Threshold testbench: SN release 4.84, 4.89 and 5.40 UT (tt, slow,
       fast), about 5 sigma above rest at tt. Step and tester mismatch
       rows: met in the sign-off draw of 9305dea, whose SN detector
       already had ten loads.
   * - U2
     - The sense testbench no longer ran (it instantiated the removed
       detector cell), so sense_sink, sense_headroom and sense_rest had no
       value.
     - Serious
     - Rebuild the sense testbench on the core's own sense nodes. Not
       finished in this revision.
     - Pending rows sense_sink, sense_headroom and sense_rest. The
       threshold testbench's rows cover the sinks' ratio, the trips and
       the gate currents in the meantime.
   * - U3
     - With the SN sink 30% low, SN rested at 68.1 mV at tt against half
       the 2.9 UT-release design's trip, 66.8 mV, and 6.9 mV under its
       release.
     - Serious
     - The higher trip and release of U1 (half the trip is now 70 mV at
       tt). A first rebuild of the sense testbench then put SN at 329% of
       its trip with both sink references at 0.7. SP's units rest starved
       by their sink, so by hand SN's unit carries about (60 - 16) / 3 =
       14.7 pA at rest, not 11.3 pA, and SN's sink is only about 1.45 times
       its true rest current and a 30%-low pair of sinks trips SN at rest.
       Raising the SN feed to about 25 pA is the likely fix, not yet made.
     - Pending row sense_rest.
   * - U4
     - The detectors draw 2.4 nA at tt and 214 nA at fast, so the channel
       takes 8.11 nW at tt against the 7 nW target (the specification's
       limit is 120 nW at tt) and 325 nW at fast.
     - Moderate
     - Not fixed in this revision. A stack of short devices as the read
       and reference devices would lower the current at VGS = 0 for the
       same trip.
     - Power testbench at tt (9305dea): 8.10 nW. Listed in
       signoff/pending (power_budget).
   * - U5
     - The threshold testbench read the gate current with the detector's
       drain at mid-supply, but at rest SN's detector drain sits at VDD,
       where the gate puts 1.33 pA into SN at fast (6.2% of its sink).
     - Minor
     - The testbench also reads each gate current at rest with its drain
       at its rest level.
     - Threshold testbench at fast: gate_pct 7.97 (SP at rest with its
       drain at VSS), under the row's 10%.
   * - U6
     - The spread testbench holds the sense nodes at 5 UT and leaves the
       detector's offset out of the ratio that its row defines. One of 8
       samples tripped at 3.98 UT.
     - Minor
     - Not changed. The testbench's comment gives the reason (a sink at
       3 UT still carries about 97% of its current at 5 UT).
     - Spread testbench rows, sigma 0.068 and 0.066.
