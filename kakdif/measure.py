#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py   Figures of the kakdif benches from wave.txt
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

WAVE_FILE = "wave.txt"
STEP_CURRENT_PA = 200.0
BASELINE_S = 0.5e-3
SETTLED_S = 1e-3
AVERAGE_S = 1e-3
TESTER_WINDOW_S = 20e-3
STARTUP_BAND_V = 5e-3
STARTUP_DWELL_S = 50e-3


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

def load(path, columns, start, end):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle]
    while lines and not lines[-1]:
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in header")
    missing = [name for name in ["time", *columns] if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column {', '.join(missing)}")

    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            kind = "truncated" if number == len(lines) and len(row) < len(header) else "garbled"
            raise MeasureError(
                f"{path}: line {number} has {len(row)} fields, expected {len(header)} ({kind} file)")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        for number, row in enumerate(rows, start=2):
            try:
                [float(field) for field in row]
            except ValueError:
                raise MeasureError(f"{path}: line {number} has a non-numeric field ({error})") from None
        raise MeasureError(f"{path}: non-numeric field ({error})") from None
    if not np.all(np.isfinite(data)):
        line = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0]) + 2
        raise MeasureError(f"{path}: line {line} holds NaN or infinity")

    wave = {name: data[:, index] for index, name in enumerate(header)}
    time = wave["time"]
    steps = np.diff(time)
    if np.any(steps <= 0):
        line = int(np.nonzero(steps <= 0)[0][0]) + 3
        raise MeasureError(f"{path}: time does not increase at line {line}")

    # Allow a rounding error of the printed time
    slack = 1e-9 * max(abs(end), 1e-12)
    if time[0] > start + slack:
        raise MeasureError(f"{path}: starts at {time[0]:g} s, needed from {start:g} s")
    if time[-1] < end - slack:
        raise MeasureError(f"{path}: ends at {time[-1]:g} s, needed to {end:g} s (truncated file)")
    return wave


# ---------------------------------------------------------------------------
# Signal helpers
# ---------------------------------------------------------------------------

def value_at(time, values, at):
    return float(np.interp(at, time, values))


def window_mean(time, values, start, end):
    inside = (time > start) & (time < end)
    points_t = np.concatenate(([start], time[inside], [end]))
    points_v = np.concatenate(([value_at(time, values, start)], values[inside],
                               [value_at(time, values, end)]))
    area = np.sum(0.5 * (points_v[1:] + points_v[:-1]) * np.diff(points_t))
    return float(area / (end - start))


def crossings(time, values, rising):
    # Zero counts as above, as EVT at exactly half the supply reads released
    before = values[:-1]
    after = values[1:]
    if rising:
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        hits = np.nonzero((before >= 0) & (after < 0))[0]
    fraction = before[hits] / (before[hits] - after[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


# ---------------------------------------------------------------------------
# EVT line
# ---------------------------------------------------------------------------

class EventLine:
    def __init__(self, wave):
        self.time = wave["time"]
        self.margin = wave["v(evt)"] - 0.5 * wave["v(vdd)"]
        self.asserts = crossings(self.time, self.margin, rising=False)
        self.releases = crossings(self.time, self.margin, rising=True)

    def asserted_at(self, at):
        return value_at(self.time, self.margin, at) < 0

    def asserts_in(self, start, end):
        return self.asserts[(self.asserts >= start) & (self.asserts < end)]

    def releases_in(self, start, end):
        return self.releases[(self.releases > start) & (self.releases < end)]

    def pulses_in(self, start, end):
        # A pulse already under way at the start counts as the first
        return self.asserts_in(start, end).size + int(self.asserted_at(start))


def largest_pulse_count(counts, hits):
    flagged = [count for count, hit in zip(counts, hits) if hit]
    if not flagged:
        return 0, [("note", "no step flagged, so pulses_max covers no step")]
    return max(flagged), []


def edge_event(line, start, end, name):
    # Returns (flagged, delay, release, notes on the delay, notes on the release)
    length = end - start
    if line.asserted_at(start):
        return False, length, length, [f"{name}: EVT already asserted at {start:g} s"], []
    found = line.asserts_in(start, end)
    if found.size == 0:
        return False, length, length, [f"{name}: no EVT assertion before {end:g} s"], []
    begin = float(found[0])
    released = line.releases_in(begin, end)
    if released.size == 0:
        return True, begin - start, length, [], [f"{name}: EVT not released before {end:g} s"]
    return True, begin - start, float(released[0]) - start, [], []


# ---------------------------------------------------------------------------
# Node A response
# ---------------------------------------------------------------------------

def response(time, values, start, end, name):
    notes = []
    length = end - start
    baseline = window_mean(time, values, start - BASELINE_S, start)
    settled = window_mean(time, values, end - SETTLED_S, end)

    inside = np.nonzero((time >= start) & (time <= end))[0]
    if inside.size < 3:
        raise MeasureError(f"{name}: fewer than three samples between {start:g} and {end:g} s")
    deviation = values[inside] - baseline
    peak_index = inside[int(np.argmax(np.abs(deviation)))]
    peak = float(values[peak_index] - baseline)
    if peak == 0:
        return length, 0.0, 0.0, [f"{name}: node A does not move"]
    sign = math.copysign(1.0, peak)

    # 1/sqrt(2) points either side of the peak
    level = sign * (values - baseline - peak / math.sqrt(2))
    first, last = inside[0], inside[-1]
    rises = crossings(time[first:peak_index + 1], level[first:peak_index + 1], rising=True)
    falls = crossings(time[peak_index:last + 1], level[peak_index:last + 1], rising=False)
    if rises.size:
        front = float(rises[-1])
    else:
        front = start
        notes.append(f"{name}: node A is past the 1/sqrt(2) level at the step start")
    if falls.size:
        width = float(falls[0]) - front
    else:
        width = length
        notes.append(f"{name}: node A does not return below the 1/sqrt(2) level before {end:g} s")

    # Excursion past the settled level, opposite to the peak
    tail = values[peak_index:last + 1]
    excursion = float(np.max(sign * (settled - tail)))
    undershoot = max(excursion, 0.0) / abs(peak) * 100
    return width, undershoot, abs(peak), notes


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def parse_times(text):
    try:
        times = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of times: {text!r}") from None
    if not times:
        raise argparse.ArgumentTypeError("no step time given")
    return times


def parse_sizes(text):
    try:
        sizes = [int(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of whole pA: {text!r}") from None
    if not sizes or min(sizes) <= 0:
        raise argparse.ArgumentTypeError(f"step sizes must be positive: {text!r}")
    return sizes


def parse_names(text):
    names = [item.strip() for item in text.split(",") if item.strip()]
    if not names:
        raise argparse.ArgumentTypeError("no waveform file given")
    return names


def check_order(names_and_times):
    for (name_a, time_a), (name_b, time_b) in zip(names_and_times, names_and_times[1:]):
        if not time_a < time_b:
            raise MeasureError(f"option {name_a} ({time_a:g} s) must come before {name_b} ({time_b:g} s)")


def measure_step(options, wave_path):
    steps = options.steps
    check_order([(f"step {index + 1}", step) for index, step in enumerate(steps)] + [("--end", options.end)])
    wave = load(wave_path, ["v(vdd)", "v(evt)", "v(a)"], steps[0] - BASELINE_S, options.end)
    line = EventLine(wave)
    bounds = steps[1:] + [options.end]

    flagged = 0
    figures = []
    counts, hits = [], []
    for index, (start, end) in enumerate(zip(steps, bounds)):
        name = f"step {index + 1} at {start:g} s"
        if end - start <= SETTLED_S:
            raise MeasureError(f"{name}: window shorter than the {SETTLED_S * 1e3:g} ms settling average")
        hit, delay, release, delay_notes, release_notes = edge_event(line, start, end, name)
        width, undershoot, peak, response_notes = response(wave["time"], wave["v(a)"], start, end, name)
        flagged += hit
        counts.append(line.pulses_in(start, end))
        hits.append(hit)
        figures += [("evt_delay_ms", delay * 1e3), *[("note", text) for text in delay_notes]]
        figures += [("response_ms", width * 1e3), ("undershoot_pct", undershoot),
                    ("peak_mv", peak * 1e3), *[("note", text) for text in response_notes]]
        figures += [("release_ms", release * 1e3), *[("note", text) for text in release_notes]]
        figures.append(("pulses", counts[-1]))

    largest, notes = largest_pulse_count(counts, hits)
    return [("flagged", flagged)] + figures + notes + [("pulses_max", largest)]


def measure_margin(options, wave_path):
    steps, sizes = options.steps, options.sizes
    if len(sizes) != len(steps):
        raise MeasureError(f"{len(steps)} step times but {len(sizes)} step sizes")
    check_order([(f"step {index + 1}", step) for index, step in enumerate(steps)] + [("--end", options.end)])
    wave = load(wave_path, ["v(vdd)", "v(evt)"], steps[0], options.end)
    line = EventLine(wave)
    bounds = steps[1:] + [options.end]

    # Events of each step, grouped by size in the order first given
    order = list(dict.fromkeys(sizes))
    flagged = {size: 0 for size in order}
    delays = {size: [] for size in order}
    pulses = {size: [] for size in order}
    counts, hits = [], []
    for index, (start, end, size) in enumerate(zip(steps, bounds, sizes)):
        name = f"step {index + 1} of {size} pA at {start:g} s"
        hit, delay, _, delay_notes, release_notes = edge_event(line, start, end, name)
        flagged[size] += hit
        counts.append(line.pulses_in(start, end))
        hits.append(hit)
        delays[size] += [(f"evt_delay_{size}_ms", delay * 1e3),
                         *[("note", text) for text in delay_notes + release_notes]]
        pulses[size].append((f"pulses_{size}", counts[-1]))

    figures = [(f"flagged_{size}", flagged[size]) for size in order]
    for size in order:
        figures += delays[size]
    for size in order:
        figures += pulses[size]
    largest, notes = largest_pulse_count(counts, hits)
    return figures + notes + [("pulses_max", largest)]


def measure_ramp(options, wave_path):
    check_order([("--start", options.start), ("--end", options.end)])
    wave = load(wave_path, ["v(vdd)", "v(evt)", "v(a)"], options.start, options.end)
    line = EventLine(wave)
    figures = []

    events = line.asserts_in(options.start, options.end).size
    if line.asserted_at(options.start):
        events += 1
        figures.append(("note", f"EVT already asserted at {options.start:g} s, counted as one event"))

    time, node = wave["time"], wave["v(a)"]
    reference = value_at(time, node, options.start)
    inside = (time >= options.start) & (time <= options.end)
    ends = [value_at(time, node, options.end)]
    excursion = float(np.max(np.abs(np.concatenate((node[inside], ends)) - reference)))
    return [("events", events), *figures, ("excursion_mv", excursion * 1e3)]


def measure_dark(options, wave_path):
    check_order([("--edge", options.edge), ("--settle", options.settle), ("--end", options.end)])
    wave = load(wave_path, ["v(vdd)", "v(evt)"], options.edge, options.end)
    line = EventLine(wave)
    figures = []

    if line.asserted_at(options.settle):
        release = options.end - options.edge
        figures.append(("note", f"EVT still asserted at {options.settle:g} s"))
    else:
        released = line.releases_in(options.edge, options.settle)
        release = float(released[-1]) - options.edge if released.size else 0.0
    figures.insert(0, ("release_ms", release * 1e3))

    events = line.asserts_in(options.settle, options.end).size
    if line.asserted_at(options.settle):
        events += 1
    figures.append(("events", events))
    return figures


def measure_tester(options, wave_path):
    edges = [("--en", options.en), ("--read-a", options.read_a), ("--sel", options.sel),
             ("--step-on", options.step_on), ("--step-off", options.step_off), ("--end", options.end)]
    check_order(edges)
    if options.read_a - options.en < AVERAGE_S:
        raise MeasureError(f"--read-a must be at least {AVERAGE_S * 1e3:g} ms after --en")
    last_edge = options.step_off + TESTER_WINDOW_S
    if options.end < last_edge:
        raise MeasureError(f"--end must be at least {TESTER_WINDOW_S * 1e3:g} ms after --step-off")
    wave = load(wave_path, ["v(vdd)", "v(evt)", "v(ana_out)", "i(vmeas)"], options.en, options.end)
    line = EventLine(wave)
    time = wave["time"]
    figures = []

    # Loop acquisition after TEST_EN
    limit = options.read_a - options.en
    quiet = not line.asserted_at(options.en) and line.asserts_in(options.en, options.read_a).size == 0
    released = line.releases_in(options.en, options.read_a)
    if quiet:
        acquire = 0.0
    elif released.size:
        acquire = float(released[0]) - options.en
    else:
        acquire = limit
        figures.append(("note", f"EVT not released before --read-a ({options.read_a:g} s)"))
    figures.insert(0, ("acquire_ms", acquire * 1e3))

    # Analog readings
    node_a = window_mean(time, wave["v(ana_out)"], options.read_a - AVERAGE_S, options.read_a)
    current_off = window_mean(time, wave["i(vmeas)"], options.step_on - AVERAGE_S, options.step_on) * 1e12
    current_on = window_mean(time, wave["i(vmeas)"], options.step_off - AVERAGE_S, options.step_off) * 1e12
    error = abs(current_on - current_off - STEP_CURRENT_PA) / STEP_CURRENT_PA * 100
    figures += [("node_a_v", node_a), ("i_off_pa", current_off), ("i_on_pa", current_on),
                ("step_error_pct", error)]

    # Events at the TEST_STEP edges
    flagged = 0
    delays = []
    for name, edge in (("TEST_STEP on", options.step_on), ("TEST_STEP off", options.step_off)):
        hit, delay, _, notes, _ = edge_event(line, edge, edge + TESTER_WINDOW_S, f"{name} at {edge:g} s")
        flagged += hit
        delays += [("evt_delay_ms", delay * 1e3), *[("note", text) for text in notes]]
    return figures + [("flagged", flagged)] + delays


def settle_time(wave, end):
    time, node = wave["time"], wave["v(a)"]
    line = EventLine(wave)
    notes = []

    # Node A inside the band round its final level from here on
    final = window_mean(time, node, end - SETTLED_S, end)
    outside = np.abs(node - final) - STARTUP_BAND_V
    entries = crossings(time, outside, rising=False)
    if outside[-1] >= 0 or (outside[0] >= 0 and entries.size == 0):
        node_settled = end
    else:
        node_settled = float(entries[-1]) if entries.size else float(time[0])

    # A late entry counts as unsettled, because a slow drift also ends inside the band
    if node_settled > end - STARTUP_DWELL_S:
        node_settled = end
        notes.append(f"node A not within {STARTUP_BAND_V * 1e3:g} mV of its final level before {end:g} s")

    # EVT released from here on
    if line.asserted_at(end):
        line_settled = end
        notes.append(f"EVT still asserted at {end:g} s")
    else:
        line_settled = float(line.releases[-1]) if line.releases.size else float(time[0])
    return max(node_settled, line_settled) - float(time[0]), final, notes


def measure_startup(options, wave_path):
    folder = os.path.dirname(wave_path)
    figures = []
    for name in options.waves:
        wave = load(os.path.join(folder, name), ["v(vdd)", "v(evt)", "v(a)"], 0.0, options.end)
        settle, final, notes = settle_time(wave, options.end)
        figures.append(("note", f"{name}: node A settles at {final * 1e3:.1f} mV"))
        figures += [("note", f"{name}: {text}") for text in notes]
        figures.append(("settle_ms", settle * 1e3))
    return figures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(prog="measure.py", description="Figures of a kakdif bench from wave.txt")
    folder = argparse.ArgumentParser(add_help=False)
    folder.add_argument("--dir", help="run folder holding wave.txt (default: $SIGNOFF_DIR, else the current folder)")
    benches = parser.add_subparsers(dest="bench", required=True)

    for name in ("step", "dim"):
        bench = benches.add_parser(name, parents=[folder], help="responses to current steps")
        bench.add_argument("--steps", type=parse_times, required=True, help="step times in s, comma separated")
        bench.add_argument("--end", type=float, required=True, help="end of the last window in s")
        bench.set_defaults(measure=measure_step)

    bench = benches.add_parser("margin", parents=[folder], help="events after smaller current steps")
    bench.add_argument("--steps", type=parse_times, required=True, help="step times in s, comma separated")
    bench.add_argument("--sizes", type=parse_sizes, required=True, help="step sizes in pA, one per step")
    bench.add_argument("--end", type=float, required=True, help="end of the last window in s")
    bench.set_defaults(measure=measure_margin)

    bench = benches.add_parser("ramp", parents=[folder], help="events during a slow change")
    bench.add_argument("--start", type=float, required=True)
    bench.add_argument("--end", type=float, required=True)
    bench.set_defaults(measure=measure_ramp)

    bench = benches.add_parser("dark", parents=[folder], help="release and events after a dark edge")
    bench.add_argument("--edge", type=float, required=True)
    bench.add_argument("--settle", type=float, required=True)
    bench.add_argument("--end", type=float, required=True)
    bench.set_defaults(measure=measure_dark)

    bench = benches.add_parser("tester", parents=[folder], help="production test procedure")
    for option in ("--en", "--read-a", "--sel", "--step-on", "--step-off", "--end"):
        bench.add_argument(option, type=float, required=True)
    bench.set_defaults(measure=measure_tester)

    bench = benches.add_parser("startup", parents=[folder], help="settling after power-up from 0 V")
    bench.add_argument("--waves", type=parse_names, required=True, help="waveform files, comma separated")
    bench.add_argument("--end", type=float, required=True, help="end of the run in s")
    bench.set_defaults(measure=measure_startup)
    return parser


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(argv=None):
    options = build_parser().parse_args(argv)
    folder = options.dir or os.environ.get("SIGNOFF_DIR") or "."
    wave_path = os.path.join(folder, WAVE_FILE)

    # Print nothing unless every figure was computed
    try:
        figures = options.measure(options, wave_path)
    except (MeasureError, OSError) as error:
        print(f"measure.py {options.bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        if name == "note":
            print(f"note: {value}")
        else:
            print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
