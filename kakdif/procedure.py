#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# procedure.py   Production test procedure on the tester testbench
# ---------------------------------------------------------------------------

import argparse
import os
import shlex
import sys
import tomllib

from kakdif import measure
from kakdif.measure import MeasureError

CONFIG = "signoff/kakdif.toml"
BENCH = "tester"
EDGES = ("--en", "--read-a", "--sel", "--step-on", "--step-off", "--end")
COLUMNS = ["v(vdd)", "v(evt)", "v(ana_out)", "i(vmeas)"]
POWER_UP_COLUMNS = ["v(vdd)", "v(evt)"]

# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

# The procedure allows 400 ms for EVT to release after power-up and after
# TEST_EN, the same allowance as the start-up row.
RELEASE_S = 400e-3

# An injected step must assert EVT within the specification's 5 ms event
# delay and release it within the procedure's 20 ms read window.
ASSERT_S = 5e-3
STEP_RELEASE_S = measure.TESTER_WINDOW_S

# The specification's bound on the injected step
STEP_ERROR_PCT = 30.0

# A_BUF and COPY have no bound in the specification. The sign-off run of
# commit 2d48a4d read A_BUF from 0.56 V (fast) to 0.92 V (slow) and I_off
# from 1.85 to 2.01 nA over every corner and tt mismatch sample, so these
# windows keep about 0.1 V and 0.35 nA beside what the channel reaches. A
# reading outside them means that node A, the buffer or the mirror is off
# its operating point.
A_BUF_V = (0.45, 1.0)
I_OFF_PA = (1500.0, 2500.0)
I_ON_PA = (I_OFF_PA[0] + measure.STEP_CURRENT_PA, I_OFF_PA[1] + measure.STEP_CURRENT_PA)


class ProcedureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Edge times from the configuration
# ---------------------------------------------------------------------------

def edge_times(config_path):
    if not os.path.isfile(config_path):
        raise ProcedureError(f"{config_path}: no such configuration")
    try:
        with open(config_path, "rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ProcedureError(f"{config_path}: not valid TOML ({error})") from None

    benches = [bench for bench in config.get("bench", []) if bench.get("name") == BENCH]
    if len(benches) != 1:
        raise ProcedureError(f"{config_path}: expected one [[bench]] named {BENCH}, found {len(benches)}")
    post = benches[0].get("post")
    if not isinstance(post, str):
        raise ProcedureError(f"{config_path}: the {BENCH} bench has no post command")

    try:
        words = shlex.split(post)
    except ValueError as error:
        raise ProcedureError(f"{config_path}: unreadable post command ({error})") from None
    times = {}
    for index, word in enumerate(words):
        name, _, value = word.partition("=")
        if name not in EDGES:
            continue
        if not value:
            value = words[index + 1] if index + 1 < len(words) else ""
        try:
            times[name] = float(value)
        except ValueError:
            raise ProcedureError(f"{config_path}: option {name} of the {BENCH} post command "
                                 f"is not a time: {value!r}") from None

    missing = [name for name in EDGES if name not in times]
    if missing:
        raise ProcedureError(f"{config_path}: the {BENCH} post command lacks {', '.join(missing)}")
    try:
        measure.check_order([(name, times[name]) for name in EDGES])
    except MeasureError as error:
        raise ProcedureError(f"{config_path}: {error}") from None
    if times["--read-a"] - times["--en"] < measure.AVERAGE_S:
        raise ProcedureError(f"{config_path}: --read-a leaves no {measure.AVERAGE_S * 1e3:g} ms average after --en")
    if times["--step-off"] - times["--step-on"] < STEP_RELEASE_S:
        raise ProcedureError(f"{config_path}: TEST_STEP is on for less than the {STEP_RELEASE_S * 1e3:g} ms window")
    if times["--end"] - times["--step-off"] < STEP_RELEASE_S:
        raise ProcedureError(f"{config_path}: --end is less than {STEP_RELEASE_S * 1e3:g} ms after --step-off")
    return {name.lstrip("-").replace("-", "_"): value for name, value in times.items()}


# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

def window(value, bounds):
    return bounds[0] <= value <= bounds[1]


def power_up(path, line, edges):
    # The tester testbench starts from the operating point in the dark, so
    # the power-up is read from the startup testbench's dark run at the same
    # corner, and the tester's record must still be released at TEST_EN.
    record = measure.load(path, POWER_UP_COLUMNS, 0.0, RELEASE_S)
    start = float(record["time"][0])
    power = measure.EventLine(record)
    if power.asserted_at(RELEASE_S):
        return f"asserted {RELEASE_S * 1e3:g} ms after power-up", False
    if line.asserted_at(edges["en"]):
        return "asserted at TEST_EN", False
    released = power.releases_in(start, RELEASE_S)
    release = float(released[-1]) - start if released.size else 0.0
    return f"{release * 1e3:.2f} ms", True


def acquire(line, edges):
    en, read_a = edges["en"], edges["read_a"]
    if line.asserted_at(read_a):
        return "asserted at the A_BUF read", False
    if not line.asserted_at(en) and line.asserts_in(en, read_a).size == 0:
        return "0.00 ms", True
    released = line.releases_in(en, read_a)
    if released.size == 0:
        return "no release found", False
    release = float(released[0]) - en
    return f"{release * 1e3:.2f} ms", release <= RELEASE_S


def step_event(line, edge, name):
    if line.asserted_at(edge):
        return "asserted at the edge", False
    hit, delay, release, _, release_notes = measure.edge_event(line, edge, edge + STEP_RELEASE_S, name)
    if not hit:
        return f"no assertion in {STEP_RELEASE_S * 1e3:g} ms", False
    if release_notes:
        return f"asserted {delay * 1e3:.2f} ms, not released", False
    return f"asserted {delay * 1e3:.2f} ms, released {release * 1e3:.2f} ms", delay <= ASSERT_S


def run_procedure(wave_path, power_up_path, edges):
    wave = measure.load(wave_path, COLUMNS, 0.0, edges["end"])
    time = wave["time"]
    line = measure.EventLine(wave)
    a_buf = measure.window_mean(time, wave["v(ana_out)"], edges["read_a"] - measure.AVERAGE_S, edges["read_a"])
    current_off = measure.window_mean(time, wave["i(vmeas)"], edges["step_on"] - measure.AVERAGE_S,
                                      edges["step_on"]) * 1e12
    current_on = measure.window_mean(time, wave["i(vmeas)"], edges["step_off"] - measure.AVERAGE_S,
                                     edges["step_off"]) * 1e12
    error = abs(current_on - current_off - measure.STEP_CURRENT_PA) / measure.STEP_CURRENT_PA * 100

    steps = []
    steps.append(("EVT released after power-up", *power_up(power_up_path, line, edges),
                  f"at most {RELEASE_S * 1e3:g} ms"))
    steps.append(("EVT released after TEST_EN", *acquire(line, edges), f"at most {RELEASE_S * 1e3:g} ms"))
    steps.append(("A_BUF at ANA_OUT", f"{a_buf:.4f} V", window(a_buf, A_BUF_V),
                  f"{A_BUF_V[0]:g} to {A_BUF_V[1]:g} V"))
    steps.append(("I_off, COPY at 0.45 V", f"{current_off:.1f} pA", window(current_off, I_OFF_PA),
                  f"{I_OFF_PA[0]:g} to {I_OFF_PA[1]:g} pA"))
    steps.append(("EVT on TEST_STEP on", *step_event(line, edges["step_on"], "TEST_STEP on"),
                  f"assert {ASSERT_S * 1e3:g} ms, release {STEP_RELEASE_S * 1e3:g} ms"))
    steps.append(("I_on, COPY at 0.45 V", f"{current_on:.1f} pA", window(current_on, I_ON_PA),
                  f"{I_ON_PA[0]:g} to {I_ON_PA[1]:g} pA"))
    steps.append(("step_error_pct", f"{error:.2f} %", error <= STEP_ERROR_PCT,
                  f"at most {STEP_ERROR_PCT:g} %"))
    steps.append(("EVT on TEST_STEP off", *step_event(line, edges["step_off"], "TEST_STEP off"),
                  f"assert {ASSERT_S * 1e3:g} ms, release {STEP_RELEASE_S * 1e3:g} ms"))
    return steps


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def report(steps):
    widths = [max(len(step[column]) for step in steps) for column in (0, 1, 3)]
    lines = [f"{'step':<5} {'check':<{widths[0]}}  {'reading':<{widths[1]}}  {'bound':<{widths[2]}}  result"]
    for number, (name, reading, passed, bound) in enumerate(steps, start=1):
        lines.append(f"{number:<5} {name:<{widths[0]}}  {reading:<{widths[1]}}  {bound:<{widths[2]}}  "
                     f"{'PASS' if passed else 'FAIL'}")
    failed = sum(not step[2] for step in steps)
    if failed:
        lines.append(f"verdict: FAIL, {failed} of {len(steps)} steps failed")
    else:
        lines.append(f"verdict: PASS, all {len(steps)} steps met")
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="procedure.py", description="production test procedure of kakdif")
    parser.add_argument("--dir", help="run folder holding wave.txt (default: $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--config", default=CONFIG, help=f"configuration with the {BENCH} bench (default {CONFIG})")
    parser.add_argument("--corner", default="", help="corner name for the heading")
    parser.add_argument("--power-up", required=True,
                        help="dark power-up record of the startup testbench at the same corner (wave_dark.txt)")
    options = parser.parse_args(argv)
    folder = options.dir or os.environ.get("SIGNOFF_DIR") or "."
    wave_path = os.path.join(folder, measure.WAVE_FILE)

    # Print no step unless every reading was taken
    try:
        edges = edge_times(options.config)
        steps = run_procedure(wave_path, options.power_up, edges)
    except (ProcedureError, MeasureError, OSError) as error:
        print(f"procedure.py: error: {error}", file=sys.stderr)
        print("verdict: ERROR, the procedure could not be read", file=sys.stderr)
        return 2

    corner = f" at {options.corner}" if options.corner else ""
    print(f"kakdif production procedure, {BENCH} testbench{corner}, {wave_path}, power-up {options.power_up}")
    lines, failed = report(steps)
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
