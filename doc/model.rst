======================
kakdif Verilog-A model
======================

1. Model
========

model/kakdif.va states the loop of the channel as two nodes, A and G, and
its detectors, with continuous-time constructs only (``ddt`` and ``limexp``).
``make model`` compiles it with OpenVAF into build/model/kakdif.osdi, which
ngspice loads with ``osdi`` and instantiates through a ``.model NAME kakdif``
card and an N-device line.

Node A holds C0 to ground and Cff to G. It receives the photocurrent from the
testbench and the floor current Ifloor, and the mirror sinks

    I(VG) = i0 · exp((VG - vg0) / slope)

where slope is the measured slope of VG against ln I, so that no single
device's slope factor enters the model. Node G holds Cloop to ground and
receives Ibias. p1 draws from G the current p1_is · exp(VSG / p1_slope),
split into its drain shares (share_d1, share_sp, share_sn). Each share is
held under its own limit (ilim in D1, sink_sp on SP, sink_sn on SN) by a
smooth minimum. The positive detector asserts when the SP share falls under
trip_sp, and the negative detector when the SN share rises over trip_sn.
Either one pulls EVT down through an open drain of 10 kohm, and it turns on
over about a tenth of its trip current. Every source fades over 50 mV of
headroom (vknee), so the model also powers up from 0 V.

The ports are listed below.

=====  ===========  ==============================================
Port   Direction    Function
=====  ===========  ==============================================
VDD    supply       feeds Ibias, Ifloor and the mirror
VSS    supply       ground of the loop and of EVT
A      analog in    node A, the photodiode's anode
EVT    open drain   asserted low while either detector trips
G      analog out   loop node, for plots only
=====  ===========  ==============================================

The parameters are listed below. The model testbench measures every one of
them from the transistors at its corner, except the last four, which shape
the model and keep their defaults.

===========  =====  ====================  ==========================================================
Parameter    Unit   Range                 Source
===========  =====  ====================  ==========================================================
c0           F      (0, 1n)               transconductor block, A's capacitance less the part to G
cff          F      [0, 1n)               transconductor block, A to G
cloop        F      (0, 1n)               transconductor block, G's capacitance less the part to A
i0           A      (0, 1u)               mirror block, mirror current at 1.0 nA of light
vg0          V      (0, 2)                mirror block, VG at 1.0 nA of light
slope        V      (0.01, 1)             mirror block, VG at 0.8 and 1.2 nA of light
ifloor       A      [0, 1u)               mirror block, current into A with G at 0 V
ibias        A      (0, 1u)               transconductor block, current into G with p1 off
p1_is        A      (0, 1m)               transconductor block, exponential fit of p1
p1_slope     V      (0.005, 1)            transconductor block, exponential fit of p1
share_d1     1      [0, 1]                count of p1's units on D1 in the netlist
share_sp     1      (0, 1]                count of p1's units on SP in the netlist
share_sn     1      (0, 1]                count of p1's units on SN in the netlist
ilim         A      (0, 1u)               transconductor block, fit of p1's whole current
sink_sp      A      (0, 1u)               transconductor block, fit of p1's whole current
sink_sn      A      (0, 1u)               transconductor block, fit of p1's whole current
trip_sp      A      (0, 1u)               transconductor block, SP share where EVP crosses VDD/2
trip_sn      A      (0, 1u)               transconductor block, SN share where EVN crosses VDD/2
vknee        V      (0, 1)                50 mV
sharpness    1      [1, 50]               4, exponent of the smooth minimum
detect       1      [1, 200]              20, exponent of the detector thresholds
gon          S      (0, 1)                1e-4, conductance of the asserted EVT drain
===========  =====  ====================  ==========================================================

2. Parameters from block runs
=============================

The model testbench (bench ``model``, benches/model.py) runs two block
testbenches of benches/model/ on kakdif_core and kakdif_bias at its corner,
then the step testbench on the transistors, then the same step testbench
with the model in place of the channel. Both steps are measured with the
step bench's own post command, and response_error_pct is the larger of the
two steps' differences of response_ms, as a share of the transistors'.

Each block holds A and G with voltage sources and runs a transient from
power-up, because a DC operating point of the core with held nodes did not
converge or took minutes.

- mirror.sp reads the floor with G at 0 V, then ramps G from 0.3 to 0.9 V
  with A following 0.1 V below it, so that p1 and its sense nodes keep one
  state. VG at 0.8, 1.0 and 1.2 nA of net current at A gives slope, vg0
  and i0.
- transconductor.sp holds G at vg0 and A above it with p1 off to read
  Ibias. 30 mV triangles at 20 V/s on A and then on G give the capacitances
  at equal levels up and down. A ramp of A down at 4 V/s then turns p1 on
  through its three limits, and the node crossings of D1, SP and SN at half
  of VG and the crossings of EVP and EVN at half of VDD are read on it.

p1's exponential is fitted below 70% of the current at its first share
limit. The three limits are fitted to p1's whole current, with a weak pull
towards the share currents at the node crossings, because the whole current
fixes their sum far better than their split. The limits at the node
crossings alone gave a negative step 27% slower than the transistors (model
step testbench at tt, single run).

3. Agreement
============

The table below gives the model testbench at each corner (``make sweeps``
at commit 2494e3f, schematic). Response times are those of the +200 pA and the -200 pA
step on 1 nA.

======  ==========================  =================  ====================
Corner  Transistors, response (ms)  Model (ms)         response_error_pct
======  ==========================  =================  ====================
tt      1.0237, 0.7800              1.0330, 0.8141     4.37
slow    1.0049, 0.7930              1.0106, 0.8127     2.48
fast    1.0416, 0.7614              1.0411, 0.7773     2.09
======  ==========================  =================  ====================

The parameters that the same runs measured are listed below.

====================  ======  ======  ======
Figure                    tt    slow    fast
====================  ======  ======  ======
c0 (fF)                 17.5    17.0    16.7
cff (pF)               1.010   1.108   0.911
cloop (pF)             5.005   5.505   4.508
ibias (pA)              59.0    59.0    63.3
ifloor (pA)            484.6   488.0   445.1
vg0 (mV)               592.9   787.1   372.3
slope (mV)              91.8    82.3   103.1
p1_slope (mV)           33.0    28.9    39.8
p1 VSG at Ibias (mV)    73.4   169.1   -55.1
ilim (pA)               72.4    71.5   139.9
sink_sp (pA)            34.1    29.6    39.0
sink_sn (pA)            38.0    38.8    51.5
trip_sp (pA)            12.7    13.7    13.9
trip_sn (pA)            27.1    30.0    29.5
limit fit error (%)      6.4     5.3    10.8
====================  ======  ======  ======

The model asserts EVT 0.12 to 0.20 ms after a step where the transistors take
0.34 to 1.13 ms, because the model's detectors have no delay of their own.
n2's output conductance is left out. In the model's first runs (commit
97a0403, before the splitter's TE port) the mirror's single slope, taken
between 0.8 and 1.2 nA, put VG 6 mV low at 80 pA and 18 mV low at 5 nA at
tt, and 33 and 21 mV low at fast (mirror block), and the model testbench
took 103 s of CPU time at tt (``time signoff sim ... model``), of which the
transistor step took about 50 s.

4. Sweeps
=========

``make sweeps`` (benches/sweeps.py) runs the model testbench at tt, slow
and fast, sweeps the model at tt, and checks a few points against the
transistors with the same decks. It writes the files below into
build/sweeps/.

==============  ==============================================================
File            Contents
==============  ==============================================================
size.csv        step_pa, response_ms, peak_mv, flagged, +20 pA to +1 nA on 1 nA
background.csv  background_pa, response_ms, peak_mv, smallest_step_pa, 80 pA to 5 nA, +200 pA
check.csv       case, corner, model_ms, transistor_ms, difference_pct
ends.csv        corner, background_pa, flagged, evt_delay_ms, response_ms
size.png        response and peak against step size
background.png  response, peak and smallest flagged step against background
==============  ==============================================================

response_ms and peak_mv are those of the positive step, flagged counts both
steps, and smallest_step_pa is the smallest step whose rise and fall both
assert EVT (bisection in log scale between 2 pA and 2 nA). ends.csv gives
the larger delay and response of the two steps.

The sweeps of the model at tt are listed below (``make sweeps`` at commit
2494e3f, schematic parameters).

=======  ============  =======  =======
Step     Response      Peak     Flagged
(pA)     (ms)          (mV)
=======  ============  =======  =======
20       0.881         5.1      0
50       0.895         12.9     0
100      0.937         25.7     1
150      0.983         38.6     2
200      1.033         51.5     2
500      1.359         129      2
1000     1.891         246      2
=======  ============  =======  =======

==========  ============  =======  ==============
Background  Response      Peak     Smallest step
(pA)        (ms)          (mV)     (pA)
==========  ============  =======  ==============
80          1.909         115      52.4
200         1.678         98.5     59.9
500         1.327         72.9     78.5
1000        1.033         51.5     106
2000        0.774         33.1     158
5000        0.532         16.4     311
==========  ============  =======  ==============

The checks against the transistors of the same run are listed below, as
response times of the positive and the negative step.

=====================  ======  ==============  ================  ==============
Case                   Corner  Model (ms)      Transistors (ms)  Difference (%)
=====================  ======  ==============  ================  ==============
50 pA on 1 nA          tt      0.895, 0.838    0.871, 0.859      2.8, 2.4
1 nA on 1 nA           tt      1.891, 1.620    2.001, 1.666      5.5, 2.8
200 pA on 80 pA        tt      1.909, 1.605    1.740, 1.615      9.7, 0.6
200 pA on 1 nA         tt      1.033, 0.814    1.024, 0.780      0.9, 4.4
200 pA on 1.5 nA       tt      0.872, 0.704    0.887, 0.673      1.6, 4.6
200 pA on 5 nA         tt      0.532, 0.468    0.584, 0.447      8.8, 4.8
200 pA on 80 pA        slow    1.860, 1.630    1.690, 1.589      10.1, 2.6
200 pA on 1 nA         slow    1.011, 0.813    1.005, 0.793      0.6, 2.5
200 pA on 1.5 nA       slow    0.860, 0.704    0.872, 0.683      1.4, 3.1
200 pA on 5 nA         slow    0.535, 0.483    0.577, 0.453      7.3, 6.6
200 pA on 80 pA        fast    1.959, 1.269    1.758, 1.121      11.4, 13.3
200 pA on 1 nA         fast    1.041, 0.777    1.042, 0.761      0.1, 2.1
200 pA on 1.5 nA       fast    0.881, 0.687    0.901, 0.696      2.2, 1.2
200 pA on 5 nA         fast    0.534, 0.467    0.592, 0.460      9.7, 1.5
=====================  ======  ==============  ================  ==============

The ends of the background range on the transistors are listed below
(ends.csv), with 1 nA and 1.5 nA between them, each cell giving the larger
of the two steps. Node A moved by at most 0.14 mV from the start of each run
to its first step, so each was settled.

======  ==========  =======  ==================  ===============
Corner  Background  Flagged  EVT delay (ms)      Response (ms)
======  ==========  =======  ==================  ===============
tt      80 pA       2        0.522               1.740
slow    80 pA       2        0.912               1.690
fast    80 pA       2        0.368               1.758
tt      1 nA        2        0.618               1.024
slow    1 nA        2        1.135               1.005
fast    1 nA        2        0.442               1.042
tt      1.5 nA      2        0.698               0.887
slow    1.5 nA      0        25 (a step missed)  0.872
fast    1.5 nA      1        25 (a step missed)  0.901
tt      5 nA        0        25 (a step missed)  0.584
slow    5 nA        0        25 (a step missed)  0.577
fast    5 nA        0        25 (a step missed)  0.592
======  ==========  =======  ==================  ===============

A 200 pA step on 5 nA is a change of under 4% of the mirror current, under
what the detectors take at every corner, and the model agrees (smallest step
311 pA at 5 nA). At 1.5 nA slow flags neither step and fast one. These ends
are open items (background_range in signoff/pending).

5. Planted fault
================

tests/faults/cloop_size_slip.patch draws Cloop with the 25.8 um square of
Cff. The row model_cloop holds the model's cloop_pf, which every corner
meets with at least 11% margin, between 4.0 and 6.5 pF.

With the patch applied, ``signoff run signoff/kakdif.toml --only faults -j 1``
ran the row at every corner and it failed with cloop_pf of 1.005 pF at tt,
1.104 pF at slow and 0.903 pF at fast. Both the model and the transistors
then flagged neither step at tt (runs at commit 97a0403). The clean values
of commit 2494e3f are 5.005, 5.505 and 4.508 pF (section 3). That run's
own clean run of every row was stopped, for CPU time, so its verdict was not
reached. In the CI run of commit 2494e3f the fault check caught the patch.
