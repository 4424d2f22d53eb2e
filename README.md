# kakdif

kakdif is a motion-event pixel channel for a low-power vision sensor on the
IHP SG13G2 process. A photodiode current of about 1 nA flows into node A of a
current-mirror differentiator, which places a transconductor (p1) and a loop
capacitor in the feedback loop of the n1, n2, n3 mirror (Chong, Salama and
Smith, A Sub-Nanoampere Current Differentiator, section 2). A 200 pA step of
light pulls the wired-OR line EVT low within milliseconds, while slow changes
of light only move the loop's operating point. A test mode injects a 1 nA
background and a 200 pA step in the dark and routes node A or a copy of the
input current to ANA_OUT, so that a production tester can screen every die.

The circuits are hand-written SPICE on sg13_lv MOS, cap_cmim and rppd. The
core (the differentiator, the buffer, the detectors and the injector
switches) is drawn by a klayout.db script from the kit's PCells, passes the
kit's DRC and LVS, and is signed off on its extracted netlist in its own
configuration. The Verilog-A model of the loop (doc/model.rst) takes its
parameters from block runs at each corner. The channel is run, tested and
documented with the specification's make targets (typ, corners, mc, tester,
model, sweeps, datasheet, layout, ext and test), which section 3 lists, and
its datasheet is generated from the last runs by make datasheet.

## 1. Block diagram

```
                VDD                                        VDD
                 |                                          |
         photodiode                                   readout pull-up
                 |                                          |
      IN (A) ----+------------------------+                EVT
                 |                        |                 |
        +--------+---- kakdif_core -------+-----+    +------+-------+
        | kakdif_diff    n1 n2 n3 p1 Cloop Cff  | EVP| kakdif_event |
        | kakdif_buffer  pMOS follower on A     |--->| two open-    |
        | detectors, injector switches          | EVN| drain sinks  |
        +------+---------------+---------+------+    +--------------+
               | bias gates    | COPY    | INJ_BG, INJ_ST
               |               | A_BUF   | TE, ST
        +------+------+   +----+---------+--------------------+
        | kakdif_bias |   | kakdif_test                       |
        | splitter    |   | injector, control gates, mux, rppd|
        +------+------+   +--+--------+---------+--------+----+
               |             |        |         |        |
             IREF         TEST_EN TEST_STEP  ANA_SEL  ANA_OUT
```

The top ports are listed below.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IN | analog in | node A, the photodiode's anode (figures hold for the kit's dpantenna junction, 8 um by 8 um) |
| IREF | analog in | 10 nA reference current into the splitter |
| EVT | open-drain out | asserted low while an event lasts |
| TEST_EN, TEST_STEP, ANA_SEL | static digital in | test mode controls |
| ANA_OUT | analog out | A_BUF (ANA_SEL low) or COPY (ANA_SEL high) |

## 2. Results

The table below gives each row of the specification with its limit and its
figures on the schematic of the fourth revision (failure note 49). Its
sense path is sized for a 150 pA step in every mismatch sample, and that
sizing and the mismatch column hold on the schematic. On the extracted
core the positive 150 pA step is missed at tt and slow, and the positive
200 pA step is missed in a tt mismatch sample, so row 1 is not met on the
extracted core. The drawn core's wiring adds capacitance on SP, which the
schematic leaves out (failure note 54). The corner columns come from
single runs at commit 5eeb0b2 (`signoff sim signoff/kakdif.toml BENCH
--corner C --samples 0`, schematic) where the row names no other run. The
mismatch column gives the worst of the 20 tt samples of the sign-off draw,
from `signoff run signoff/kakdif.toml` at commit 9305dea, whose detectors
still carried a 4 um capacitor on each drain (removed at 5eeb0b2, because
it slowed the SP detector at slow). The corners are tt (1.2 V, 27 C), slow
(ss, 1.08 V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C,
best-case passives).

| Row | Limit | tt | slow | fast | Worst of 20 at tt (9305dea) | Testbench |
|---|---|---|---|---|---|---|
| Both steps flagged (main function) | 2 | 2 | 2 | 2 | 2 in every sample | step |
| 1. EVT delay after a step | 5 ms | 0.29, 0.52 ms | 0.31, 0.82 ms | 0.32, 0.38 ms | met in every sample | step |
| 2. Events during the 200 ms ramp | 0 | 0 (9305dea) | 0 (9305dea) | 0 (9305dea) | | ramp |
| 3. Response time at A | 0.2 to 5 ms | 1.05 to 1.11 ms | 1.04 to 1.10 ms | 1.00 to 1.15 ms | | step |
| 4. Undershoot after the peak | 10% | 3.2% | 3.6% | 2.8% | 4.15% | step |
| 5. Input noise, 1 Hz to 1 kHz | 10 pA rms | | 1.86 pA (70 C, 9305dea) | | | noise |
| 6. Injected step error | 30% | 0.14% (9305dea) | 0.36% (9305dea) | 4.1% (9305dea) | | tester |
| 6. Injected steps flagged | 2 | 2 (9305dea) | 2 (9305dea) | 2 (9305dea) | 2 in samples 1 to 19 | tester |
| 7. Power at rest | 120 nW | 8.10 nW (9305dea) | | | | power |
| Phase margin at 1 nA | 60 degrees | 67.3 (9305dea) | 67.2 (9305dea) | 67.7 (9305dea) | | loop |
| Own: both 150 pA steps flagged | 2 | 2 (9305dea) | 2 | 2 (9305dea) | | margin |
| Own: EVT pulses after a flagged step | 1 | 1 | 1 | 1 | 1 in every sample | step, margin |
| Own: threshold ratio against its target | 10% | 4.7% | 2.3% | 5.4% | | threshold |
| Own: trip above the sink rail | 4.5 UT | 4.83 UT | 4.89 UT | 5.39 UT | | threshold |
| Own: gate current into a sense node | 10% of its sink | 5.3% | 3.7% | 8.0% | | threshold |
| Own: sigma of ln(sink / unit), 100 samples | 0.09 | 0.068 (SN), 0.066 (SP) | | | | spread |
| Own: start-up, 1 nA and dark | 400 ms | 51.8, 46.2 ms (9305dea) | | 24.0, 20.1 ms (9305dea) | | startup |

The 100 pA steps of the margin testbench are printed, not judged: the
negative one is flagged at every corner and the positive one at none. The
threshold and spread figures are from commit f625fb3 for the ratios and
the spread, and from commit 5eeb0b2 for the SN detector's trip of 5.43 UT
(tt) and its release of 4.84 UT, and for the gate currents at rest.

The drawn core is signed off on its own in signoff/kakdif_core.toml
(doc/layout.rst gives its run, area and rule figures). The channel's
configuration still simulates the core's schematic (pending row
extracted_channel). The mismatch rows of the step and tester testbenches,
which missed a step in 4 of 20 samples before this revision, were met in
the sign-off draw of commit 9305dea. In the CI run of commit f264e16
sample 3 of the draw got no operating point in the step and tester
testbenches, and tester samples 6 and 12 and the dark testbench at slow
stopped with "timestep too small" at a detector's hysteresis snap, so
those rows stand in signoff/pending (failure note 53). The CI run's CPU time is in signoff/pending (row ci_time).

## 3. Use

The channel is run at typical, then tested and signed off, with the
commands below.

    make typ
    make test

`make test` draws the core, runs the pytest cases, then `signoff run` on
each configuration in signoff/, then prints signoff/pending. CI runs `bash
.ci/run`, which installs what it uses (apt packages where missing, and
numpy, pytest, matplotlib and klayout in a virtual environment under
build/venv, because a distribution's python3 refuses pip outside one), runs
`make test` and prints its CPU time. The make targets are listed below.

| Target | Does |
|---|---|
| make typ | every testbench at the typical corner, runs kept in build/typ/ |
| make corners | every testbench at the slow and fast corners |
| make mc SEED=7 | step, margin, ramp, tester and dark testbenches with 20 mismatch samples at tt (JOBS sets the cores) |
| make tester CORNER=tt | the production procedure at tt, slow or fast on the tester testbench, with the dark power-up from the startup testbench, printed step by step with a verdict, non-zero exit status when a step fails |
| make model | compiles model/kakdif.va with OpenVAF into build/model/kakdif.osdi |
| make sweeps | model sweeps of step size and background at tt, with transistor checks and the background range's ends at every corner, into build/sweeps/ (doc/model.rst) |
| make datasheet | writes doc/datasheet.rst and its plots in doc/figures/ (RUN="..." names the sign-off run) |
| make layout | draws the core into build/layout/ and prints its own LU.b and wide-line spacing figures |
| make ext | extracts the core and runs the core's step testbench on it at tt |
| make test | the pytest cases and the sign-off of every configuration |
| make picture | renews layout/kakdif_core.png |
| make crossings | block testbenches at the crossings of the ranges, writes doc/crossings.rst |
| make light | largest share of the photocurrent that light on p1's well may draw from G, writes doc/light.rst |
| make nodesets | settles the channel at tt, slow and fast and writes the testbenches' nodesets, benches/nodesets.sp, after a change of the cells |

`make datasheet` reads the runs that `make test` and `make sweeps` leave in
build/, so in a clean clone it needs both first. It also reads the
committed crossings record, the core's picture and signoff/pending, and it
stops with a message naming every missing input.

The project needs the sign-off command `signoff`, installed on the machine,
and ngspice, KLayout, Magic and netgen with the IHP SG13G2 kit under
$PDK_ROOT. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means
that every failing item is on the pending list. To run a block testbench of
benches/blocks/ by hand, use a .spiceinit that sets `num_threads=1`, adds the
kit's model folder and the project root to `sourcepath`, and loads
psp103.osdi, psp103_nqs.osdi and r3_cmc.osdi, as benches/crossings.py writes
one.

## 4. Files

The tree holds the files below.

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: kakdif_diff, kakdif_buffer, kakdif_core, kakdif_bias, kakdif_event, kakdif_test, kakdif_channel |
| benches/ | step, margin, dim, ramp, dark, tester, noise, power, loop, startup and settling testbenches, the nodesets that start them from the operating point and their generator nodesets.py, and settled.py, which runs the loop testbench |
| benches/blocks/ | block testbenches for the splitter, the sense path, the thresholds (threshold.sp with its circuit threshold.inc, and spread.sp for their mismatch), a detector, the test block, the event sink, the leakage at pA nodes, the rppd's thermal noise and the slope of VG against ln I |
| benches/core_step.sp | step testbench of the drawn core alone, for its own configuration |
| benches/crossings.py | runner of the block testbenches at the crossings of the ranges |
| model/kakdif.va | Verilog-A model of the loop and its detectors |
| benches/model.py, benches/model/ | model testbench and its two block testbenches, which give the model's parameters at each corner |
| benches/sweeps.py | the sweeps of `make sweeps` |
| benches/light.sp, benches/light_share.py | step testbench with light on p1's well, and the search of `make light` |
| layout/ | the core's layout script, its own rule measurement and its picture |
| kakdif/measure.py | delays, counts, response time, peak and undershoot from a testbench's waveform |
| kakdif/procedure.py | the production procedure's steps, bounds and verdict from the tester testbench's waveform |
| kakdif/datasheet.py | generator of doc/datasheet.rst and doc/figures/ |
| tests/cases/ | pytest cases of the measurement, procedure, datasheet and model testbench code, and the stand-in tree that the datasheet cases read |
| tests/faults/ | planted faults, applied by signoff to a copy |
| signoff/ | the configurations of the channel and of the drawn core, the specification's locked limits and the pending list |
| doc/ | datasheet (generated), design review table, failure notes, layout, leakage, crossings, light, model and block notes |
