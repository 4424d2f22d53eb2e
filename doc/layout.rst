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
floor sources in a pMOS well. Ibias is drawn as a 4-stack (xiba) and an
8-stack whose jumper is the node ibm between xibc and xibb. The series limit stands on the left, folded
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
capacitor plate or the shield, and only substrate ties are left open.

Every port is labelled on Metal3 in the top cell. Most are labelled on
their channel tracks. G and GN are separate nets in the core and are
labelled 1 um apart at the lower edge, where the channel joins them with a
short strap and the loop testbench can open it. n1's gate row runs left to
an empty margin column and GN drops from there to the edge, so GN never
enters the channel. G reaches the edge on the column of xiba's drain.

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
| New port                        | PORTS and TRACKS, or EDGE_PORTS with its |
|                                 | own route to the lower edge              |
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
D1      5.47        VSS 3.66, G 0.75
G       48.39       VSS 33.66, A 8.09, VDD 2.21, GN 0.99, VBN_LIM 0.93,
                    D1 0.75, X 0.56
GN      4.27        VSS 2.16, G 0.99, X 0.56
A       32.56       VSS 17.99, G 8.09, X 1.73, VDD 1.38, A_BUF 0.56,
                    INJ_BG 0.55, INJ_ST 0.54
X       65.71       VSS 57.46, COPY 2.19, A 1.73, VDD 0.89, GN 0.56,
                    G 0.56
======  ==========  ===================================================

GN's coupling to X lies across n1's gate and source and adds to the
device's own overlap capacitance. G and GN run down to the lower edge on
Metal2 columns 1 um apart.

The detector nodes carry pA as well. Their wiring totals are 6.53 fF on the
negative detector's node, 8.13 fF on the positive detector's node and
5.61 fF on spo. Both detector nodes share the span from the read nMOS to the
loads, so they couple 0.94 fF to each other, and the negative one couples
1.42 fF to spo.

4. Sign-off
===========

``signoff run signoff/kakdif_core.toml`` judges the core alone on its
extraction. The results of that run on the present layout are listed below.

============================  ==============================================
Check                         Result
============================  ==============================================
DRC (main and maximal deck)   pass, zero errors
LVS                           match, 21 ports with G and GN apart
core_response_time            0.82 ms, pass at every corner
Planted jumper via fault      caught by LVS
Verdict                       SIGNOFF PASS
============================  ==============================================

The core step testbench (``benches/core_step.sp``) holds the core with a
bench bias of ideal currents into diodes of the receivers' own units, and a
200 pA step up and down on a 1 nA background after 200 ms of settling. G
and GN are strapped in the testbench. Its bias currents are listed below.

==========  ============  ==============================================
Receiver    Current (pA)  Diode
==========  ============  ==============================================
Ibias       40            long pMOS 4-stack, the unit of xiba
Floor       500           two long pMOS 4-stacks in parallel
Limit       60            long nMOS 8-stack
SN sink     36            32 short nMOS in series
SP sink     16            64 short nMOS in series
==========  ============  ==============================================

The Ibias diode matches xiba alone, and the 8-stack of xibb and xibc adds
its share to G, as the channel's splitter feeds them.

The figures of the core step testbench on the extracted core come from the
sign-off run above (``core_step``, each corner). The same deck with the
schematic of the core in place of the extraction was run by hand with
ngspice and measured by the same script. Both are listed below.

======  ==============  ==============  ==========  ==============  ==========
Corner  Response (ms),  EVT delay (ms)  Flagged     EVT delay (ms)  Flagged
        drawn           drawn           drawn       schematic       schematic
======  ==============  ==============  ==========  ==============  ==========
tt      1.20, 0.82      0.68, 0.57      2 of 2      0.47, 0.51      2 of 2
slow    1.20, 0.82      1.65, missed    1 of 2      0.86, missed    1 of 2
fast    1.21, 0.85      0.50, 0.52      2 of 2      0.39, 0.47      2 of 2
======  ==============  ==============  ==========  ==============  ==========

Each pair gives the positive step first and the negative step second. The
negative step is missed at slow on the schematic as well, so it belongs to
the netlist rather than to the layout (section 27 of the failure notes). On
the drawn core EVT chatters after it first asserts, where the schematic
gives one clean pulse. The pulses are listed below, and the testbench's
release figure is the end of the first pulse.

======  ========  ======  ================================
Corner  Step      Pulses  Span after the step (ms)
======  ========  ======  ================================
tt      positive  6       0.68 to 2.30
slow    positive  13      1.65 to 2.28
fast    negative  5       0.52 to 0.78
======  ========  ======  ================================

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
Mn.e      Metal2 to Metal4 beside lines over 0.39 um   over 0.72   0.24 min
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
