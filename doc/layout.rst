==========================
kakdif core layout
==========================

1. Design
=========

The drawn core is kakdif_core, placed and wired by ``layout/kakdif_core.py``
from the PCells of the kit (library SG13_dev) and written to
``build/layout/kakdif_core.gds`` by ``make layout``. It measures 104.7 um by
108.7 um (0.0114 mm2, 11,392 um2 as signoff reports it).

The long devices sit in a band at the bottom. Each series stack is a chain of
W = 0.3 um, L = 10 um PCells whose source and drain regions coincide, folded
into stripes of four units. The stripes of one gate net share their gate poly,
which is contacted on one row in the middle of the group. n2, n3 and COPY form
one common-centroid row (n2, n3, COPY, COPY, n3, n2) with a dummy stripe at
each end, whose every terminal is on VSS. n1, the series limit, the two
threshold sinks and the Ibias and Ifloor sources are groups of the same kind.

A channel of Metal3 tracks, one for each net, runs above the band. Every
terminal reaches its track on a Metal2 column, and the capacitors reach theirs
on Metal4. The short devices stand in one row above the channel: the buffer
follower in its own well on A_BUF, the detector and inverter nMOS, the pMOS on
VDD, and p1's four units in one well on G, ringed by an n-well on VDD at the
well-to-well space of 1.8 um. Cloop and Cff (cap_cmim) lie above the row.

A substrate tie ring surrounds the core, and tie strips run between the long
groups. A TopMetal2 shield on VSS covers the devices, because p1's well
junction collects light as a photodiode on G. Its 2.8 um slits, which the kit
requires in any metal wider than 30 um, keep clear of the ring round p1's
well. TopMetal2 may not cover a MIM, so over the capacitors Cloop's bottom
plate (VSS) is the cover. Every port is labelled on its Metal3 track in the
top cell.

2. Bringing in a new netlist
============================

The groups are drawn from the lists under "Netlist of today" in the script.
The following edits follow the changes expected of the sense path.

+---------------------------------+------------------------------------------+
| Change                          | Edit                                     |
+=================================+==========================================+
| n1, n2, n3, COPY as 32-stacks   | unit count 32 in MIRROR and FOLLOWER     |
+---------------------------------+------------------------------------------+
| Floor or limit count            | unit count in FLOOR or LIMIT             |
+---------------------------------+------------------------------------------+
| Sinks on a rail above VSS       | last net of SINK_N and SINK_P, and the   |
|                                 | rail added to PORTS or INTERNAL          |
+---------------------------------+------------------------------------------+
| Short-device sink stacks        | ``long_array`` with ``length`` and       |
|                                 | ``width`` of the unit                    |
+---------------------------------+------------------------------------------+
| New detectors or replicas       | rows of SHORT_N and SHORT_P              |
+---------------------------------+------------------------------------------+
| Cff of 1.2 pF                   | CFF = 28.3 (side in um)                  |
+---------------------------------+------------------------------------------+

A stack's unit count must be a multiple of UNITS_PER_STRIPE, and a
common-centroid row needs an even stripe count for each stack. A net that
leaves a stack on the left and is VSS goes to the tie strip, and every other
terminal goes to its channel track. The script stops on a Metal2, Metal3 or
Metal4 crossing of two nets, because such a short passes DRC.

3. Sign-off
===========

``signoff run signoff/kakdif_core.toml`` judges the core alone on its
extraction (capacitance only). The results of that run are listed below.

============================  ==============================================
Check                         Result
============================  ==============================================
DRC (main and maximal deck)   pass, zero errors
LVS                           match
core_response_time            pass at every corner
Planted jumper via fault      caught by LVS
============================  ==============================================

The core step testbench (``benches/core_step.sp``) holds the core with a bench
bias of ideal currents into diodes of the receivers' own units, and a 200 pA
step up and down on a 1 nA background. The response times of its two steps on
the extracted core, run one corner at a time with ``signoff sim``, are listed
below. At fast the longer one is the step up.

======  ============  ============  ==========
Corner  Shorter (ms)  Longer (ms)   Limit (ms)
======  ============  ============  ==========
tt      0.83          1.60          0.2 to 5
slow    0.84          1.54          0.2 to 5
fast    0.66          1.66          0.2 to 5
======  ============  ============  ==========

4. Rule figures
===============

``layout/rules.py`` prints two figures of the drawn core beside the verdict
of the kit deck. It measures the distance to the nearest substrate tie from
every point of N+ active outside a well, on a 0.1 um grid, because the kit's
LU.b flags only shapes that reach no tie at all. The figures of ``make
layout`` are listed below.

========  ===========================================  ==========  =========
Rule      Figure                                       Value (um)  Limit (um)
========  ===========================================  ==========  =========
LU.b      largest distance from N+ to a tie            4.30        20 max
M1.e      Metal1 space beside lines over 0.3 um        0.59        0.22 min
M1.f      Metal1 beside lines over 10 um               none        0.60 min
Mn.e      Metal2 to Metal4 beside lines over 0.39 um   none        0.24 min
M5.e      Metal5 beside lines over 0.39 um             over 0.72   0.24 min
M5.f      Metal5 beside lines over 10 um               1.50        0.60 min
TM2.bR    TopMetal2 beside lines over 5 um             over 15     5.00 min
========  ===========================================  ==========  =========

5. Picture
==========

``layout/kakdif_core.png`` is generated by ``make picture`` (``layout/plot.py``
in ``klayout -zz``), with the TopMetal2 shield hidden.
