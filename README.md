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
configuration. The Verilog-A model and the datasheet are not written yet.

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

The table below gives each row of the specification with its limit and the
figure of the testbench named beside it. All figures are from the schematic
with estimated wire loads; no layout exists yet. The corners are tt (1.2 V,
27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 70 C).

| Row | Limit | tt | slow | fast | Mismatch, 20 samples at tt | Run |
|---|---|---|---|---|---|---|
| Both steps flagged (main function) | 2 | 2 | 2 | 0 (not met) | 2 in every sample | step, schematic |
| 1. EVT delay after a step | 5 ms | 0.68 ms | 1.41 ms | none (not met) | 0.73 ms worst | step, schematic |
| 2. Events during the 200 ms ramp | 0 | 0 | 0 | 1 (not met) | 0 in every sample | ramp, schematic |
| 3. Response time at A | 0.2 to 5 ms | 0.90 to 1.32 ms | 0.97 to 1.30 ms | 0.56 to 1.36 ms | | step, schematic |
| 4. Undershoot after the peak | 10% | 9.3% | 9.6% | 17.9% (not met) | | step, schematic |
| 5. Input noise, 1 Hz to 1 kHz | 10 pA rms | 1.17 pA (27 C) | 1.14 pA (70 C) | 1.11 pA | | noise, schematic |
| 6. Injected step error | 30% | 0.97% | 0.39% | 6.1% | 8.76% worst | tester, schematic |
| 6. Injected steps flagged | 2 | 2 | 2 | 0 (not met) | 2 in every sample | tester, schematic |
| 7. Power at rest | 120 nW | 9.22 nW | | | | power, schematic |
| Phase margin at 1 nA | 60 degrees | 63.6 | 61.7 | 59.99 (not met) | | loop, schematic |
| Model against transistors | 20% | not built | | | | model |
| Stretch: 50 pA steps on 80 pA flagged | 2 | 2 | | | | dim, schematic |
| Own: events after settling in the dark | 0 | 0 | 0 | 1 (not met) | | dark, schematic |
| Own: EVT release after the dark edge | 200 ms | 18.3 ms | 20.0 ms | never (not met) | | dark, schematic |
| Own: start-up, 1 nA and dark | 400 ms | 55.8 and 44.3 ms | 84.4 and 73.1 ms | never (not met) | | startup, schematic |

The production procedure of the tester testbench acquires in 19.3 ms (tt),
18.8 ms (slow) and 59.9 ms (fast) after TEST_EN. Each figure was printed by
`signoff sim signoff/kakdif.toml BENCH --corner CORNER` (with `--samples 20`
for the mismatch column) on the schematic, and the CI run repeats every one
of them. Every transient testbench powers the channel up from 0 V and lets
it settle for 100 ms before its stimulus. The noise and loop testbenches are
run by benches/settled.py, which settles the channel in a transient from
power-up and passes the last node levels as nodesets to a second run that
solves the operating point with `op` before the small-signal analysis. The
phase margin at 80 pA is 37.4 (tt), 36.4 (slow) and 41.3 degrees (fast), and
at 5 nA 81.3, 78.6 and 87.0 degrees. These two are printed and not judged.
The kit's rppd makes thermal noise in .noise: benches/blocks/rppd_noise.sp
reads a ratio of 1.00 between its noise and sqrt(4kTR) at 70 C.

Rows that are not met are listed with their figures and reasons in
signoff/pending, which CI prints.

## 3. Use

Set up and run the whole channel at typical, then the tests and sign-off:

    make typ
    make test

`make typ` runs every testbench at the typical corner in ngspice and writes
its runs to build/typ/. `make test` runs the pytest cases of the measurement
code, then `signoff run` on each configuration in signoff/, then prints
signoff/pending. CI runs `bash .ci/run`, which installs what it uses and runs
`make test`. `make corners`, `make mc SEED=7` and `make tester` run the slow
and fast corners, a 20-sample mismatch run and the production procedure.
`make light` searches, at each corner, the largest share of the photocurrent
that light on p1's well may draw from G with the main function kept, and
writes doc/light.rst (add `LIGHT_FLAGS=--schematic` to simulate the core's
schematic). `make layout` draws the core and prints its own rule figures, `make ext`
extracts it and runs the core and channel step testbenches at typical, and
`make picture` renews the core's picture (doc/layout.rst). `make model` and
`make datasheet` are not built yet and stop with an error.

The project needs the sign-off command `signoff`, installed on the machine,
and ngspice with the IHP SG13G2 kit under $PDK_ROOT. Only a last line of
SIGNOFF PASS is a sign-off; SIGNOFF OPEN means that every failing item is on
the pending list. To run a block deck of benches/blocks/ by hand, use a
.spiceinit that sets `num_threads=1`, adds the kit's model folder and the
project root to `sourcepath`, and loads psp103.osdi, psp103_nqs.osdi and
r3_cmc.osdi.

## 4. Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: kakdif_diff, kakdif_buffer, kakdif_core, kakdif_bias, kakdif_event, kakdif_test, kakdif_channel |
| benches/ | step, dim, ramp, dark, tester, noise, power, loop and startup testbenches, and settled.py, which runs the noise and loop testbenches from a settled operating point |
| benches/blocks/ | block decks for the splitter, test block, event sink, the leakage at pA nodes and the rppd's thermal noise |
| benches/light.sp, benches/light_share.py | step testbench with light on p1's well, and the search of `make light` |
| kakdif/measure.py | delays, counts, response time, peak and undershoot from a testbench's waveform |
| tests/cases/ | pytest cases of the measurement code |
| tests/faults/ | planted faults, applied by signoff to a copy |
| signoff/ | the configuration, the specification's locked limits and the pending list |
| doc/ | design review table, failure notes, block and leakage notes |
