==========================
kakdif core layout
==========================

1. Design
=========

The drawn core is kakdif_core, placed and wired by ``layout/kakdif_core.py``
from the PCells of the kit (library SG13_dev) and written to
``build/layout/kakdif_core.gds`` by ``make layout``. It measures 110.5 um by
74.8 um (0.0083 mm2, 8,281 um2 as signoff reports it).

The long devices sit in a band at the bottom. Each series stack is a chain of
PCells whose source and drain regions coincide, folded into stripes of four
long units (W = 0.3 um, L = 10 um) or sixteen short units (W = 0.15 um,
L = 0.13 um). The shared regions carry the PCell's contacts but no wire. The
stripes of one gate net share their gate poly, which is contacted on one row
in the middle of the group. The mirror column on the right holds n2, n3 and
COPY in one common-centroid row (n2, n3, COPY, COPY, n3, n2, twice) with a
dummy stripe at each end, whose every terminal is on VSS. Above it are n1,
one stripe of eight short units, and the Ibias and floor sources in a pMOS
well. Ibias is drawn as the 4-stack xib.xa and an 8-stack whose jumper is
the node ibm between xib.xc and xib.xb. The series limit (32 short units in
two stripes) stands on the left under Cff. Its terminals face right and
those of the mirror column face left, so that A, G, X and D1 leave the band
beside the tie column between them.

A channel of Metal3 tracks, one for each net, runs above the band. Every
terminal reaches its track on a Metal2 column. The loop nodes G, D1 and A
take the top tracks with an empty track beside each, and VSS lies between D1
and A.

The short devices stand in one row above the channel. On the left are the
buffer follower in its own well on A_BUF, and the buffer source and the
injector switches in a VDD well. p1 stands at the right end of the row in
one well on G, ringed by an n-well on VDD. Its five units (W = 1.5 um,
L = 3 um) face the same way in the order D1, SP, SN, SP, D1, with a dummy at
each end whose gate, source and drain are on G. Their gates share one poly
row on A. Local Metal3 tracks under the row carry SP, D1 and SN from the
drains, and gather A from the switches and p1, so that A and D1 drop to the
channel once each.

The threshold sinks and the detectors stand in a column right of Cloop,
beside p1. From the top these are the SP sink, the SP detector, the SN sink
and the SN detector. Each sink is a stack of 128 short units folded into
eight stripes of sixteen, on a tie column of its own. SP and SN come down
Metal3 lanes at the column's left edge, which their sinks and read devices
reach on short Metal2 stubs. SP leaves p1 on the upper local track and SN on
the lower one, so neither lane crosses the other's track.

Each detector is drawn as columns of stripes, one device to a stripe, all
with the source on the left. The reference's eight nMOS and the read nMOS
form one column with a dummy at each end, and the reference pMOS and the
loads (eight in SP, ten in SN) form another in a VDD well, again with a
dummy at each end. The switches of the switched loads stand beside their
loads with their gate on the output, and the inverter (and, for SP, the EVP
inverter) follows on the right. pr runs only on the left of the loads'
gates and det only on the right of their drains. The 10 um MIM on PR lies
over the block, and its top plate tab drops to the pr bar through an island
and a via stack right over the bar.

The det node has no capacitor of its own. VDD reaches both detectors on a
Metal4 spine from the channel's VDD track.

Cff (left) and Cloop (cap_cmim) lie over the band and the channel, which use
no metal above Metal4. The row stands 1.5 um clear of Cloop, whose plates
would otherwise add about a fF to every pA node under them. Cloop's bottom
plate (VSS) shields what lies under it, and Cff's bottom plate is G. Tabs at
the upper edge of Cff reach A and G on Metal4, and Cloop reaches VSS through
a Via4 under its plate.

A substrate tie ring surrounds the core, and tie strips run between the
long groups, the sinks and the detectors. TopMetal2 on VSS covers what
Cloop and Cff leave open, because p1's well junction collects light as a
photodiode on G. It is drawn in pieces under 30 um wide, because TopMetal2
over a MIM would need slits that the kit forbids there. The piece over the
sense column covers the PR capacitors as well. Every active area of a
device lies under a capacitor plate or the shield, and only substrate ties
are left open.

Every port is labelled on Metal3 in the top cell. Most are labelled on
their channel tracks. VBN_THN, VBN_THP, EVN and EVP are labelled at their
sinks and detectors. G and GN are separate nets in the core and are
labelled 1 um apart at the lower edge, where the channel joins them with a
short strap and the loop testbench can open it. n1's gate row runs left to
an empty margin column and GN drops from there to the edge, so GN never
enters the channel. G reaches the edge on the column of xib.xa's drain.

2. Bringing in a new netlist
============================

The groups are drawn from the lists under "Netlist, group by group" in the
script. The edits that bring in the changes still expected of the sense
path are listed below.

+---------------------------------+------------------------------------------+
| Change                          | Edit                                     |
+=================================+==========================================+
| Unit count of a stack           | count in MIRROR, FOLLOWER, IBIAS, FLOOR, |
|                                 | LIMIT, SINK_N or SINK_P                  |
+---------------------------------+------------------------------------------+
| Units to a stripe               | LONG_PER_STRIPE, SHORT_PER_STRIPE,       |
|                                 | SINK_PER_STRIPE                          |
+---------------------------------+------------------------------------------+
| p1 unit count, size or order    | TRANSCONDUCTOR (one drain net a unit),   |
|                                 | P1_W, P1_L                               |
+---------------------------------+------------------------------------------+
| Detector loads                  | loads of DETECT_N and DETECT_P           |
+---------------------------------+------------------------------------------+
| Order of the sense column       | COLUMN                                   |
+---------------------------------+------------------------------------------+
| Cff, Cloop or PR capacitor      | CFF, CLOOP or CPR (side in um)           |
+---------------------------------+------------------------------------------+
| New port                        | PORTS and TRACKS, EDGE_PORTS with its    |
|                                 | own route to the lower edge, or          |
|                                 | COLUMN_PORTS                             |
+---------------------------------+------------------------------------------+

A stack's unit count must be a multiple of its units to a stripe, and a
common-centroid row needs an even stripe count for each stack. The script
stops on a Metal2, Metal3 or Metal4 crossing of two nets, because such a
short passes DRC.

Cff's side is the one constant CFF. Cloop, the sense column and the core's
width follow it, the shield piece above Cff reaches down over the limit once
Cff no longer covers it, and that piece is split beside the switches once
it would be 30 um wide. Sides of 22, 30 and 34 um were drawn and passed the
kit's DRC, with LVS differing in Cff's size alone.

3. Wiring of the pA nodes
=========================

The wiring of the loop and sense nodes in the extraction of the drawn core
is listed below, with every coupling of 0.5 fF or more. It comes from the
sign-off run of commit 1036d66 (``signoff run signoff/kakdif_core.toml``,
capacitance only). The A to G and G to VSS figures include the fringe
between the plates of Cff and of Cloop, which the extraction counts as
wiring.

======  ==========  ===================================================
Node    Total (fF)  Couplings of 0.5 fF or more (fF)
======  ==========  ===================================================
SP      4.66        VSS 2.05, D1 0.85, G 0.57
SN      6.52        VSS 4.43, D1 0.55, VDD 0.51
D1      14.44       VSS 8.71, G 2.23, SP 0.85, SN 0.55, INJ_BG 0.54
G       56.19       VSS 33.25, A 12.97, VDD 3.18, D1 2.23, X 1.14,
                    GN 0.99, SP 0.57
GN      4.27        VSS 2.15, G 0.99, X 0.56
A       41.82       VSS 21.89, G 12.97, X 1.70, VDD 1.51, INJ_ST 0.66,
                    A_BUF 0.59, INJ_BG 0.53
X       65.22       VSS 56.49, COPY 2.13, A 1.70, G 1.14, VDD 0.89,
                    GN 0.56
======  ==========  ===================================================

An earlier draw of the same netlist put the sinks in the row beside p1 and
the detectors alone in the column. SP then carried 8.7 fF on a 58 um local
track, and the extracted core lost the positive step at slow, which the
schematic flags. D1 grew from 11.4 fF to 14.4 fF when p1 moved to the right
end of the row, because its channel track now runs from the limit to p1.

SN carries 6.5 fF as at commit 4d5652b. The MIM on det of commit dc0ca9e
lengthened its lane and raised it to 7.1 fF.

Each detector's reference node pr carries about 11 fF of wiring beside its
MIM (VSS 5.4 fF, VDD 4.9 fF for SN, VSS 5.3 fF, VDD 4.4 fF for SP). Its
couplings to the nets that swing rail to rail are listed below.

========  ==========  ====================================================
Node      Total (fF)  Couplings to full-swing nets (fF)
========  ==========  ====================================================
pr, SN    10.87       det 0.30, EVN 0.02, four switch nodes 0.02 each
pr, SP    10.36       det 0.31, two switch nodes 0.02 each, spo 0.01
========  ==========  ====================================================

The coupling of det into pr lies across the load devices. A TopMetal1 strip
on VSS below the MIM on PR changed it by 0.01 fF in a trial extraction and
is not drawn. The detector nodes det carry 4.48 fF (SN) and 4.21 fF (SP) of
wiring, spo 3.06 fF, EVN 2.47 fF and EVP 1.38 fF.

4. Sign-off
===========

``signoff run signoff/kakdif_core.toml`` judges the core alone on its
extraction. The results of the run of commit 1036d66 are listed below.

============================  ==============================================
Check                         Result
============================  ==============================================
DRC (main and maximal deck)   pass, zero errors
LVS                           match, 430 devices and 21 ports with G and GN
                              apart
core_response_time            0.84 ms, pass at every corner
Planted jumper via fault      caught by LVS
Verdict                       SIGNOFF PASS
============================  ==============================================

The core step testbench (``benches/core_step.sp``) holds the core with a
bench bias of ideal currents into diodes of the receivers' own units, and a
200 pA step up and down on a 1 nA background after 200 ms of settling. G
and GN are strapped in the testbench. The diodes are the stacks of the
differentiator's cells, whose file the testbench includes, because the
extracted core carries none of them. Its bias currents are listed below.

==========  ============  ==============================================
Receiver    Current (pA)  Diode
==========  ============  ==============================================
Ibias       40            long pMOS 4-stack, the unit of xib.xa
Floor       500           two long pMOS 4-stacks in parallel
Limit       60            32 short nMOS in series
SN sink     19            128 nMOS of W 0.6 um, L 0.13 um in series
SP sink     16            128 nMOS of W 0.45 um, L 0.13 um in series
==========  ============  ==============================================

The Ibias diode matches xib.xa alone, and the 8-stack of xib.xb and xib.xc
adds its share to G, as the channel's splitter feeds them.

The figures of the core step testbench on the extracted core come from the
sign-off run above (``core_step``, each corner). The schematic columns come
from ``signoff sim signoff/kakdif_core.toml core_step --corner C --schematic
--samples 0`` with the cells and testbench of the same commit. Both are
listed below.

======  ==============  ==============  ==========  ==============  ==========
Corner  Response (ms),  EVT delay (ms)  Flagged     EVT delay (ms)  Flagged
        drawn           drawn           drawn       schematic       schematic
======  ==============  ==============  ==========  ==============  ==========
tt      1.13, 0.92      0.75, 0.29      2 of 2      0.52, 0.25      2 of 2
slow    1.11, 0.84      1.35, 0.33      2 of 2      0.83, 0.27      2 of 2
fast    1.21, 1.12      0.56, 0.27      2 of 2      0.49, 0.18      2 of 2
======  ==============  ==============  ==========  ==============  ==========

Each pair gives the positive step first and the negative step second. The
positive step waits on SP, which dips from its rest level for about 2 ms
after the step. The read device then releases det, which the fixed loads
must charge to the inverter's trip before SP returns. The drawn core is
slowest at slow, where it asserts EVT 1.35 ms after the positive step and
holds it for 0.66 ms, as at commit 4d5652b. The schematic asserts it after
0.83 ms at the same corner. With the MIM on det of commit dc0ca9e the drawn
core did not reach the trip at slow.

The pulses were counted from EVT in each run's waveform at half the supply
and are listed below. Every flagged step gives one pulse on the drawn core
and on the schematic, because each detector has hysteresis from its
switched loads and a reference of its own.

======  ========  ======  ================================
Corner  Step      Pulses  Span after the step (ms)
======  ========  ======  ================================
tt      positive  1       0.75 to 1.94
tt      negative  1       0.29 to 2.51
slow    positive  1       1.35 to 2.01
slow    negative  1       0.33 to 3.03
fast    positive  1       0.56 to 1.78
fast    negative  1       0.27 to 2.52
======  ========  ======  ================================

5. Rule figures
===============

``layout/rules.py`` prints two figures of the drawn core beside the verdict
of the kit deck. It measures the distance to the nearest substrate tie from
every point of N+ active outside a well, on a 0.1 um grid, because the kit's
LU.b flags only shapes that reach no tie at all. The figures of ``make
layout`` at commit 1036d66 are listed below.

========  ===========================================  ==========  =========
Rule      Figure                                       Value (um)  Limit (um)
========  ===========================================  ==========  =========
LU.b      largest distance from N+ to a tie            9.05        20 max
M1.e      Metal1 space beside lines over 0.3 um        0.59        0.22 min
M1.f      Metal1 beside lines over 10 um               none        0.60 min
Mn.e      Metal2 to Metal4 beside lines over 0.39 um   over 0.72   0.24 min
M5.e      Metal5 beside lines over 0.39 um             over 0.72   0.24 min
M5.f      Metal5 beside lines over 10 um               1.50        0.60 min
TM2.bR    TopMetal2 beside lines over 5 um             over 15     5.00 min
========  ===========================================  ==========  =========

The largest LU.b distance lies in the reference column of the SN detector,
whose two added loads raise it.

6. Area
=======

Cloop and the row above it set the height of the core, as the band and the
channel under Cloop fill 43 um of its 57.7 um and the row must stand clear
of it. p1's ring sets the row's height. The width is that of Cff and Cloop
side by side with the sense column, about 20 um wide, on the right.

7. Picture
==========

``layout/kakdif_core.png`` is generated by ``make picture`` (``layout/plot.py``
in ``klayout -zz``), with the capacitor plates and the shield hidden and the
MIM drawn as outlines.
