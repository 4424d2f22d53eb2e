==========================
kakdif core layout
==========================

1. Design
=========

The drawn core is kakdif_core, placed and wired by ``layout/kakdif_core.py``
from the PCells of the kit (library SG13_dev) and written to
``build/layout/kakdif_core.gds`` by ``make layout``. It measures 114.2 um by
73.6 um (0.0084 mm2, 8,417 um2 as signoff reports it).

The long devices sit in a band at the bottom. Each series stack is a chain of
PCells whose source and drain regions coincide, folded into stripes of four
long units (W = 0.3 um, L = 10 um) or sixteen short units (W = 0.15 um,
L = 0.13 um). The stripes of one gate net share their gate poly, which is
contacted on one row in the middle of the group. The mirror column on the
right holds n2, n3 and COPY in one common-centroid row (n2, n3, COPY, COPY,
n3, n2, twice) with a dummy stripe at each end, whose every terminal is on
VSS. Above it are n1, one stripe of eight short units, and the Ibias and
floor sources in a pMOS well. The series limit stands on the left, folded
two units to a stripe. Its terminals face right and those of the mirror
column face left, so that A, G, X and D1 leave the band beside the tie column
between them.

A channel of Metal3 tracks, one for each net, runs above the band. Every
terminal reaches its track on a Metal2 column. The loop nodes G, D1 and A
take the top tracks with an empty track beside each, and VSS lies between D1
and A.

The short devices stand in one row above the channel, from left to right:
the buffer follower in its own well on A_BUF, the buffer source and the
injector switches in a VDD well, p1's five units in one well on G ringed by
an n-well on VDD, the two threshold sinks stacked on a tie column of their
own, the detector and inverter nMOS, and the detector loads and inverter
pMOS in a VDD well. SP, SN, both detector nodes and the inverter output spo
run on local Metal3 tracks under the row and never enter the channel. A and
D1 gather on local tracks too and drop to the channel once each, so that no
switch drain runs down beside its test net.

Cff (left) and Cloop (cap_cmim) lie over the band and the channel, which use
no metal above Metal4. The row stands 1.5 um clear of Cloop, whose plates
would otherwise add about a fF to every pA node of the sense cluster.
Cloop's bottom plate (VSS) shields what lies under it, and Cff's bottom plate
is G. Tabs at the upper edge of Cff reach A and G on Metal4, and Cloop
reaches VSS through a Via4 under its plate.

A substrate tie ring surrounds the core, and tie strips run between the
long groups. TopMetal2 on VSS covers what the capacitor plates leave open,
because p1's well junction collects light as a photodiode on G. It is drawn
in three pieces under 30 um wide, because TopMetal2 over a MIM would need
slits that the kit forbids there. Every active area of a device lies under a
capacitor plate or the shield, and only substrate ties are left open. Every
port is labelled on its Metal3 track in the top cell.

2. Bringing in a new netlist
============================

The groups are drawn from the lists under "Netlist, group by group" in the
script. The following edits bring in the changes still expected of the sense
path.

+---------------------------------+------------------------------------------+
| Change                          | Edit                                     |
+=================================+==========================================+
| Unit count of a stack           | count in MIRROR, FOLLOWER, IBIAS, FLOOR, |
|                                 | LIMIT, SINK_N or SINK_P                  |
+---------------------------------+------------------------------------------+
| Units to a stripe               | LONG_PER_STRIPE, LIMIT_PER_STRIPE,       |
|                                 | SHORT_PER_STRIPE                         |
+---------------------------------+------------------------------------------+
| p1 unit count or drain split    | TRANSCONDUCTOR, one drain net a unit     |
+---------------------------------+------------------------------------------+
| Detector devices                | rows of DETECT_N and DETECT_P, and a new |
|                                 | pA node added to LOCAL                   |
+---------------------------------+------------------------------------------+
| Cff or Cloop size               | CFF or CLOOP (side in um)                |
+---------------------------------+------------------------------------------+
| New port                        | PORTS and TRACKS                         |
+---------------------------------+------------------------------------------+

A stack's unit count must be a multiple of its units to a stripe, and a
common-centroid row needs an even stripe count for each stack. The script
stops on a Metal2, Metal3 or Metal4 crossing of two nets, because such a
short passes DRC.

3. Wiring of the pA nodes
=========================

The wiring of the loop and sense nodes in the extraction of the drawn core
(``signoff extract``, capacitance only) is listed below, with every coupling
of 0.5 fF or more. The A to G and G to VSS figures include the fringe
between the plates of Cff and of Cloop, which the extraction counts as
wiring.

======  ==========  ===================================================
Node    Total (fF)  Couplings of 0.5 fF or more (fF)
======  ==========  ===================================================
SP      5.46        VSS 3.22, SN 0.87
SN      4.07        VSS 2.42, SP 0.87
D1      5.62        VSS 3.77, G 0.78
G       48.61       VSS 33.68, A 8.52, VDD 1.94, VBN_LIM 0.98, X 0.93,
                    D1 0.78
A       31.65       VSS 17.16, G 8.52, X 1.53, VDD 1.04, A_BUF 0.61,
                    INJ_BG 0.55, INJ_ST 0.54
X       63.99       VSS 56.79, COPY 1.96, A 1.53, G 0.93, VDD 0.74
======  ==========  ===================================================

The detector nodes carry pA as well. Their wiring totals are 6.53 fF on the
negative detector's node, 8.13 fF on the positive detector's node and
5.61 fF on spo. Both detector nodes share the span from the read nMOS to the
loads, so they couple 0.94 fF to each other, and the negative one couples
1.42 fF to spo.

4. Sign-off
===========

``signoff run signoff/kakdif_core.toml`` judges the core alone on its
extraction. The results of that run are listed below.

============================  ==============================================
Check                         Result
============================  ==============================================
DRC (main and maximal deck)   pass, zero errors
LVS                           match
core_response_time            pass at every corner
Planted jumper via fault      caught by LVS
============================  ==============================================

The core step testbench (``benches/core_step.sp``) holds the core with a
bench bias of ideal currents into diodes of the receivers' own units, and a
200 pA step up and down on a 1 nA background after 200 ms of settling. Its
bias currents are listed below.

==========  ============  ==============================================
Receiver    Current (pA)  Diode
==========  ============  ==============================================
Ibias       40            long pMOS 4-stack
Floor       500           two long pMOS 4-stacks in parallel
Limit       60            long nMOS 8-stack
SN sink     27            32 short nMOS in series
SP sink     9             64 short nMOS in series
==========  ============  ==============================================

The response times and the flagged steps of the core step testbench, run one
corner at a time with ``signoff sim`` on the extracted core, are listed below
beside the flagged steps of the same testbench on the schematic.

======  ============  ============  =================  ===================
Corner  Shorter (ms)  Longer (ms)   Flagged, drawn     Flagged, schematic
======  ============  ============  =================  ===================
tt      0.96          1.55          1 of 2             2 of 2
slow    0.98          1.56          1 of 2             1 of 2
fast    1.02          1.57          1 of 2             2 of 2
======  ============  ============  =================  ===================

The step that the drawn core misses is the negative one, read on SN. At tt
and slow EVT also chatters for about 20 us as the positive step asserts it,
so the testbench's release figure for that step is the end of the first
pulse. Section 17 of the failure notes gives the figures.

5. Rule figures
===============

``layout/rules.py`` prints two figures of the drawn core beside the verdict
of the kit deck. It measures the distance to the nearest substrate tie from
every point of N+ active outside a well, on a 0.1 um grid, because the kit's
LU.b flags only shapes that reach no tie at all. The figures of ``make
layout`` are listed below.

========  ===========================================  ==========  =========
Rule      Figure                                       Value (um)  Limit (um)
========  ===========================================  ==========  =========
LU.b      largest distance from N+ to a tie            7.00        20 max
M1.e      Metal1 space beside lines over 0.3 um        0.59        0.22 min
M1.f      Metal1 beside lines over 10 um               none        0.60 min
Mn.e      Metal2 to Metal4 beside lines over 0.39 um   none        0.24 min
M5.e      Metal5 beside lines over 0.39 um             over 0.72   0.24 min
M5.f      Metal5 beside lines over 10 um               1.50        0.60 min
TM2.bR    TopMetal2 beside lines over 5 um             over 15     5.00 min
========  ===========================================  ==========  =========

6. Area
=======

Cloop sets the height of the core, as the band and the channel under it
fill 43 um of its 57.7 um and the row must stand clear of it. The row of
short devices sets the width, 114 um against the 89 um of the two
capacitors side by side.

7. Picture
==========

``layout/kakdif_core.png`` is generated by ``make picture`` (``layout/plot.py``
in ``klayout -zz``), with the capacitor plates and the shield hidden and the
MIM drawn as outlines.
