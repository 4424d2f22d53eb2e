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
| IN | analog in | node A, the photodiode's anode |
| IREF | analog in | 10 nA reference current into the splitter |
| EVT | open-drain out | asserted low while an event lasts |
| TEST_EN, TEST_STEP, ANA_SEL | static digital in | test mode controls |
| ANA_OUT | analog out | A_BUF (ANA_SEL low) or COPY (ANA_SEL high) |

## 2. Results

The table below gives each row of the specification with its limit and its
figures at each netlist level. The schematic columns come from the CI run of
commit 2494e3f (`bash .ci/run` in a clean clone, `signoff run
signoff/kakdif.toml`), which simulates the channel with the core's schematic
and estimated wire loads. The corners are tt (1.2 V, 27 C), slow (ss, 1.08
V, 0 C, worst-case passives) and fast (ff, 1.32 V, 70 C, best-case
passives), and the mismatch column gives the worst of 20 samples at tt drawn
by signoff with its fixed seed. The extracted column gives single runs at tt
on the channel with the drawn core as extracted (`signoff sim ... --corner
tt --samples 0` with the core's layout key), made at commit fe81bcf, before
the splitter's TE port and the held start. The model column gives the
model testbench of the same CI run.

| Row | Limit | Schematic, tt | Schematic, slow | Schematic, fast | Schematic, worst of 20 | Extracted core, tt | Model | Testbench |
|---|---|---|---|---|---|---|---|---|
| Both steps flagged (main function) | 2 | 2 | 2 | 2 | 1 in 4 samples (not met) | 2 | 2 (tt, slow, fast) | step |
| 1. EVT delay after a step | 5 ms | 0.34, 0.62 ms | 0.41, 1.13 ms | 0.36, 0.44 ms | missed in 4 samples (not met) | 0.37, 0.90 ms | 0.13 to 0.21 ms | step |
| 2. Events during the 200 ms ramp | 0 | 0 | 0 | 0 | 0 | 0 | | ramp |
| 3. Response time at A | 0.2 to 5 ms | 0.78 to 1.02 ms | 0.79 to 1.00 ms | 0.76 to 1.04 ms | 0.73 to 1.06 ms (make mc) | 0.77 to 1.04 ms | 0.78 to 1.04 ms | step |
| 4. Undershoot after the peak | 10% | 4.7% | 3.8% | 4.6% | 7.5% | 5.1% | | step |
| 5. Input noise, 1 Hz to 1 kHz | 10 pA rms | | 1.89 pA (70 C) | | | | | noise |
| 6. Injected step error | 30% | 0.10% | 0.42% | 4.0% | 6.0% | 0.38% | | tester |
| 6. Injected steps flagged | 2 | 2 | 2 | 2 | 1 in 4 samples (not met) | 2 | | tester |
| 7. Power at rest | 120 nW | 6.10 nW | | | | 9.56 nW (before TE) | | power |
| Phase margin at 1 nA | 60 degrees | 63.1 | 64.6 | 65.2 | | 62.5 | | loop |
| Model against transistors | 20% | 4.37% | 2.48% | 2.09% | | | (model testbench) | model |
| Stretch: 50 pA steps on 80 pA flagged | 2 | 0 (not met) | | | | | | dim |
| Own: events after settling in the dark | 0 | 0 | 0 | 0 | 0 (make mc) | | | dark |
| Own: EVT release after the dark edge | 200 ms | 7.8 ms | 8.2 ms | 7.1 ms | 11.0 ms (make mc) | | | dark |
| Own: start-up, 1 nA and dark | 400 ms | 52.3, 46.8 ms | 77.9, 72.4 ms | 25.5, 20.7 ms | | | | startup |
| Own: threshold sink against target | 30% | 1.0% | 0.4% | 6.8% | | 1.0% | | sense |
| Own: spare headroom in the dark | 50 mV | 405 mV | 615 mV | 166 mV | | 405 mV | | sense |
| Own: sense node rest, sinks at 0.7 | 50% | 46.8% | 41.8% | 43.2% | | 46.9% | | sense |
| Own: Cloop seen by the model | 4 to 6.5 pF | 5.01 pF | 5.50 pF | 4.51 pF | | | | model |

The four mismatch samples that miss a step are the same in the step and
tester testbenches (samples 1, 5, 8 and 20 of the sign-off draw). Sample 6
took its operating point from ngspice's 100 ms transient op, because the
nodesets did not lead to one (failure note 46). The phase margin at 80 pA is
51.9 (tt), 52.7 (slow) and 51.3 degrees (fast), and at 5 nA 76.1, 76.2 and
76.0 degrees, printed and not judged.

`make mc SEED=7` (step, ramp, tester and dark, 20 samples at tt, schematic,
run at commit 65b8d7d, before the splitter's TE port) drew a worse set: 8
samples miss one or both steps in the step testbench (samples 1, 2, 3, 4, 5,
8, 9 and 20 of that draw, sample 4 both) and 7 in the tester testbench. Its
worst samples give a response time of 0.73 to 1.06 ms, undershoot 7.85%,
peak at A 46.7 to 53.6 mV, tester step error 5.88%, acquire time 9.2 ms,
A_BUF 0.714 to 0.775 V, I_off 1.85 to 1.99 nA, ramp excursion 12.6 mV with
no event, and in the dark no event and a release of 6.7 to 11.0 ms.

The background range over which every corner flags both 200 pA steps is
80 pA to 1 nA (`make sweeps`, transistor runs at 80 pA, 1 nA, 1.5 nA and 5
nA at every corner, schematic). At 1.5 nA slow flags neither step and fast
one, and at 5 nA no corner flags either, so the plan's 5 nA end stays in
signoff/pending. Light on p1's well may draw 1.1% (tt), 0.6% (slow) and
0.8% (fast) of the photocurrent from G before a step is lost (`make light`,
schematic).

The production procedure (`make tester`, which runs the tester testbench
and the startup testbench's dark power-up at one corner) met all eight of
its steps at tt, slow and fast in the CI run above, as the datasheet lists.

The drawn core is signed off on its own in signoff/kakdif_core.toml with
zero DRC errors in the kit's decks, an LVS match, and core_response_time of
0.82 to 1.21 ms on the extracted netlist at tt, slow and fast (core step
testbench). It measures 114.2 um by 73.6 um (0.0084 mm2). The channel runs
on the extracted core take up to six times longer than on the schematic,
so CI keeps the channel on the schematic. At commit f8854d4, with
the core's layout key added to signoff/kakdif.toml, single runs at tt
(`signoff sim ... --corner tt --samples 0`) gave no event in the ramp
(excursion 12.1 mV), a tester step error of 0.20% with both steps flagged
(EVT delays 0.93 and 0.38 ms), 6.09 nW, and a dark release of 8.0 ms with
no event. The tester run took 265 s against about 60 s on the schematic,
and the step testbench's operating point failed, because the channel's
nodesets name the schematic's internal nodes of the core.

Rows that are not met are listed with their figures and reasons in
signoff/pending, which CI prints. The CI run of commit 2494e3f ended with
SIGNOFF OPEN for the channel (22 of 24 spec items met, the two mismatch
event rows open), SIGNOFF PASS for the drawn core and exit status 0. It took
about 79 CPU minutes (4,697 s of user and 33 s of system time for make test,
16.4 minutes on 8 cores), over the 60 CPU minutes that a 2-core machine
allows. The run of commit 4b4ed0f took 95 CPU minutes with second-order gear
integration and a 200 us maximum step in every testbench (failure note 47).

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
