# ---------------------------------------------------------------------------
# test_measure.py   Synthetic waveforms with known figures for measure.py
# ---------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "kakdif" / "measure.py"
VDD = 1.2
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def grid(end, step=5e-6, extra=()):
    points = np.concatenate((np.arange(0.0, end, step), [end], np.asarray(extra, dtype=float)))
    return np.unique(np.round(points, 12))


def pwl(time, corners):
    corner_t, corner_v = zip(*corners)
    return np.interp(time, corner_t, corner_v)


def evt_line(time, low_spans, edge=2e-6):
    # Released at VDD, pulled to 0 inside each span, with linear edges centred on the span ends
    corners = [(0.0, VDD)]
    for start, end in low_spans:
        corners += [(start - edge / 2, VDD), (start + edge / 2, 0.0),
                    (end - edge / 2, 0.0), (end + edge / 2, VDD)]
    corners.append((time[-1] + 1.0, VDD))
    return pwl(time, corners)


def span_edges(low_spans, edge=2e-6):
    return [t for start, end in low_spans for t in (start - edge / 2, start + edge / 2,
                                                    end - edge / 2, end + edge / 2)]


def write_wave(folder, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(folder / "wave.txt", "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in data:
            handle.write("".join(f" {value: .8e}" for value in row) + " \n")
    return folder / "wave.txt"


def run(folder, *arguments, env=None):
    command = [sys.executable, str(SCRIPT), *arguments]
    if folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = []
    for line in result.stdout.splitlines():
        if line.startswith("note:"):
            continue
        match = LINE.match(line)
        assert match, f"stray output line {line!r}"
        values.append((match.group(1), float(match.group(2))))
    return values


def named(values, name):
    return [value for key, value in values if key == name]


def step_wave(folder, node, low_spans, end=55e-3, extra=()):
    time = grid(end, extra=[*span_edges(low_spans), *extra])
    write_wave(folder, {"time": time, "v(vdd)": np.full(time.size, VDD),
                        "v(evt)": evt_line(time, low_spans), "v(a)": node(time)})


def step_args(steps="5e-3,30e-3", end="55e-3"):
    return ["step", "--steps", steps, "--end", end]


# ---------------------------------------------------------------------------
# Double exponential response
# ---------------------------------------------------------------------------

# With tau_fall = 2 tau_rise the response is K (x - x^2), x = exp(-t / tau_fall),
# so the peak is K / 4 and the 1/sqrt(2) points solve x - x^2 = 1 / (4 sqrt(2)).
TAU_FALL = 2e-3
TAU_RISE = 1e-3
BASE = 0.45


def double_exponential(time, start, amplitude):
    age = np.clip(time - start, 0.0, None)
    return amplitude * (np.exp(-age / TAU_FALL) - np.exp(-age / TAU_RISE))


def expected_width():
    root = math.sqrt(1 - 1 / math.sqrt(2))
    high, low = (1 + root) / 2, (1 - root) / 2
    return TAU_FALL * math.log(high / low)


def test_step_double_exponential(tmp_path):
    def node(time):
        return BASE + double_exponential(time, 5e-3, 0.6) + double_exponential(time, 30e-3, -0.6)

    step_wave(tmp_path, node, [(5.8e-3, 9.6e-3), (31.5e-3, 37e-3)])
    values = figures(run(tmp_path, *step_args()))

    assert [key for key, _ in values] == ["flagged"] + ["evt_delay_ms", "response_ms", "undershoot_pct",
                                                       "peak_mv", "release_ms", "pulses"] * 2 + ["pulses_max"]
    assert named(values, "flagged") == [2]
    assert named(values, "evt_delay_ms") == pytest.approx([0.8, 1.5], abs=1e-6)
    assert named(values, "release_ms") == pytest.approx([4.6, 7.0], abs=1e-6)
    assert named(values, "peak_mv") == pytest.approx([150.0, 150.0], rel=1e-3)
    assert named(values, "response_ms") == pytest.approx([expected_width() * 1e3] * 2, rel=2e-3)
    assert named(values, "undershoot_pct") == pytest.approx([0.0, 0.0], abs=1e-3)


def test_negative_step(tmp_path):
    def node(time):
        return BASE + double_exponential(time, 5e-3, -0.4)

    step_wave(tmp_path, node, [(6e-3, 8e-3)], end=30e-3)
    values = figures(run(tmp_path, *step_args("5e-3", "30e-3")))
    assert named(values, "peak_mv") == pytest.approx([100.0], rel=1e-3)
    assert named(values, "response_ms") == pytest.approx([expected_width() * 1e3], rel=2e-3)
    assert named(values, "undershoot_pct") == pytest.approx([0.0], abs=1e-3)
    assert all(value >= 0 for key, value in values)


# ---------------------------------------------------------------------------
# Unequal values in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("delays", [(0.8e-3, 2.0e-3), (2.0e-3, 0.8e-3)])
def test_delays_in_both_orders(tmp_path, delays):
    def node(time):
        return BASE + double_exponential(time, 5e-3, 0.6) + double_exponential(time, 30e-3, -0.6)

    spans = [(5e-3 + delays[0], 12e-3), (30e-3 + delays[1], 40e-3)]
    step_wave(tmp_path, node, spans)
    values = figures(run(tmp_path, *step_args()))
    assert named(values, "flagged") == [2]
    assert named(values, "evt_delay_ms") == pytest.approx([delays[0] * 1e3, delays[1] * 1e3], abs=1e-6)


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_peak_is_largest_lobe(tmp_path, order):
    # Lobes of +60 mV and -100 mV, triangular, 2 ms wide at the base
    lobes = [(0.060, 6e-3), (-0.100, 10e-3)] if order == "small_first" else [(-0.100, 6e-3), (0.060, 10e-3)]
    corners = [(0.0, BASE), (5e-3, BASE)]
    for height, centre in lobes:
        corners += [(centre - 1e-3, BASE), (centre, BASE + height), (centre + 1e-3, BASE)]
    corners.append((1.0, BASE))

    step_wave(tmp_path, lambda time: pwl(time, corners), [(5.5e-3, 8e-3)], end=30e-3)
    values = figures(run(tmp_path, *step_args("5e-3", "30e-3")))
    assert named(values, "peak_mv") == pytest.approx([100.0], rel=1e-6)
    # Triangle of 1 ms rise: the 1/sqrt(2) points are 2 (1 - 1/sqrt(2)) ms apart
    assert named(values, "response_ms") == pytest.approx([2 * (1 - 1 / math.sqrt(2))], rel=1e-6)
    expected = 0.0 if order == "small_first" else 60.0
    assert named(values, "undershoot_pct") == pytest.approx([expected], abs=1e-6)


def test_front_is_last_crossing_before_peak(tmp_path):
    # A shoulder at 80 mV dips to 50 mV before the 100 mV peak, so the level of
    # 70.7 mV is crossed three times before the peak
    corners = [(0.0, BASE), (5e-3, BASE), (5.8e-3, BASE + 0.08), (6.1e-3, BASE + 0.05),
               (6.6e-3, BASE + 0.1), (7.6e-3, BASE), (1.0, BASE)]
    step_wave(tmp_path, lambda time: pwl(time, corners), [(5.5e-3, 8e-3)], end=30e-3)
    values = figures(run(tmp_path, *step_args("5e-3", "30e-3")))
    level = 0.1 / math.sqrt(2)
    front = 6.1e-3 + 0.5e-3 * (level - 0.05) / 0.05
    back = 6.6e-3 + 1e-3 * (0.1 - level) / 0.1
    assert named(values, "response_ms") == pytest.approx([(back - front) * 1e3], rel=1e-6)


def test_first_of_two_assertions(tmp_path):
    def node(time):
        return BASE + double_exponential(time, 5e-3, 0.6) + double_exponential(time, 30e-3, -0.6)

    step_wave(tmp_path, node, [(5.8e-3, 6.5e-3), (9e-3, 10e-3), (31e-3, 33e-3)])
    values = figures(run(tmp_path, *step_args()))
    assert named(values, "flagged") == [2]
    assert named(values, "evt_delay_ms") == pytest.approx([0.8, 1.0], abs=1e-6)
    assert named(values, "release_ms") == pytest.approx([1.5, 3.0], abs=1e-6)


# ---------------------------------------------------------------------------
# EVT pulse count
# ---------------------------------------------------------------------------

def burst(start, count, low=40e-6, period=100e-6):
    return [(start + index * period, start + index * period + low) for index in range(count)]


def two_steps(time):
    return BASE + double_exponential(time, 5e-3, 0.6) + double_exponential(time, 30e-3, -0.6)


def test_one_clean_pulse_each(tmp_path):
    step_wave(tmp_path, two_steps, [(5.8e-3, 9.6e-3), (31.5e-3, 37e-3)])
    values = figures(run(tmp_path, *step_args()))
    assert named(values, "pulses") == [1, 1]
    assert named(values, "pulses_max") == [1]


@pytest.mark.parametrize("counts", [(1, 4), (4, 1)])
def test_chatter_in_both_orders(tmp_path, counts):
    spans = burst(5.8e-3, counts[0]) + burst(31.5e-3, counts[1])
    step_wave(tmp_path, two_steps, spans)
    values = figures(run(tmp_path, *step_args()))
    assert named(values, "flagged") == [2]
    assert named(values, "evt_delay_ms") == pytest.approx([0.8, 1.5], abs=1e-6)
    assert named(values, "pulses") == list(counts)
    assert named(values, "pulses_max") == [4]


def test_shallow_dips_are_not_pulses(tmp_path):
    # Three dips in one burst, to 0.4, 0.6 and 0.45 of VDD: two cross half of VDD
    corners = [(0.0, VDD), (5.8e-3, VDD)]
    for index, depth in enumerate((0.4, 0.6, 0.45)):
        start = 5.8e-3 + index * 100e-6
        corners += [(start, VDD), (start + 20e-6, depth * VDD), (start + 40e-6, depth * VDD),
                    (start + 60e-6, VDD)]
    corners.append((1.0, VDD))
    time = grid(30e-3, extra=[time for time, _ in corners[:-1]])
    write_wave(tmp_path, {"time": time, "v(vdd)": np.full(time.size, VDD), "v(evt)": pwl(time, corners),
                          "v(a)": BASE + double_exponential(time, 5e-3, 0.6)})
    values = figures(run(tmp_path, *step_args("5e-3", "30e-3")))
    assert named(values, "flagged") == [1]
    assert named(values, "pulses") == [2]
    assert named(values, "pulses_max") == [2]


def test_unflagged_step_left_out_of_largest(tmp_path):
    # EVT is low at the first step and pulses twice more after it, so that step
    # counts 3 pulses but is not flagged
    spans = [(4e-3, 5.5e-3), *burst(7e-3, 2), (31.5e-3, 37e-3)]
    step_wave(tmp_path, two_steps, spans)
    result = run(tmp_path, *step_args())
    values = figures(result)
    assert named(values, "flagged") == [1]
    assert named(values, "pulses") == [3, 1]
    assert named(values, "pulses_max") == [1]


def test_no_flagged_step(tmp_path):
    step_wave(tmp_path, two_steps, [])
    result = run(tmp_path, *step_args())
    values = figures(result)
    assert named(values, "flagged") == [0]
    assert named(values, "pulses") == [0, 0]
    assert named(values, "pulses_max") == [0]
    assert "no step flagged" in result.stdout


# ---------------------------------------------------------------------------
# Margin testbench
# ---------------------------------------------------------------------------

MARGIN_STEPS = (5e-3, 30e-3, 55e-3, 80e-3)
MARGIN_END = 105e-3


def margin_wave(folder, low_spans):
    time = grid(MARGIN_END, extra=span_edges(low_spans))
    write_wave(folder, {"time": time, "v(vdd)": np.full(time.size, VDD), "v(evt)": evt_line(time, low_spans),
                        "v(a)": np.full(time.size, BASE)})
    return folder / "wave.txt"


def margin_args(sizes="150,150,100,100"):
    return ["margin", "--steps", ",".join(f"{step:g}" for step in MARGIN_STEPS), "--sizes", sizes,
            "--end", f"{MARGIN_END:g}"]


def test_margin_known_events(tmp_path):
    # Both large steps flagged with one pulse, the first small step with a
    # burst of three, the last step missed
    margin_wave(tmp_path, [(5.6e-3, 8e-3), (31.2e-3, 34e-3), *burst(57.5e-3, 3)])
    result = run(tmp_path, *margin_args())
    values = figures(result)

    assert [key for key, _ in values] == ["flagged_150", "flagged_100", "evt_delay_150_ms", "evt_delay_150_ms",
                                          "evt_delay_100_ms", "evt_delay_100_ms", "pulses_150", "pulses_150",
                                          "pulses_100", "pulses_100", "pulses_max"]
    assert named(values, "flagged_150") == [2]
    assert named(values, "flagged_100") == [1]
    assert named(values, "evt_delay_150_ms") == pytest.approx([0.6, 1.2], abs=1e-6)
    assert named(values, "evt_delay_100_ms") == pytest.approx([2.5, 25.0], abs=1e-6)
    assert named(values, "pulses_150") == [1, 1]
    assert named(values, "pulses_100") == [3, 0]
    assert named(values, "pulses_max") == [3]
    assert "step 4 of 100 pA" in result.stdout


@pytest.mark.parametrize("sizes", ["150,150,100,100", "100,100,150,150"])
def test_margin_sizes_in_both_orders(tmp_path, sizes):
    # The first pair is flagged, with four pulses after its second step, and
    # the second pair's second step is missed
    margin_wave(tmp_path, [(6e-3, 9e-3), *burst(31e-3, 4), (56e-3, 60e-3)])
    first, second = sizes.split(",")[::2]
    values = figures(run(tmp_path, *margin_args(sizes)))
    assert [key for key, _ in values][:2] == [f"flagged_{first}", f"flagged_{second}"]
    assert named(values, f"flagged_{first}") == [2]
    assert named(values, f"flagged_{second}") == [1]
    assert named(values, f"evt_delay_{first}_ms") == pytest.approx([1.0, 1.0], abs=1e-6)
    assert named(values, f"evt_delay_{second}_ms") == pytest.approx([1.0, 25.0], abs=1e-6)
    assert named(values, f"pulses_{first}") == [1, 4]
    assert named(values, f"pulses_{second}") == [1, 0]
    assert named(values, "pulses_max") == [4]


@pytest.mark.parametrize("chattering", [0, 3])
def test_margin_largest_count_either_end(tmp_path, chattering):
    starts = [5.5e-3, 30.5e-3, 55.5e-3, 80.5e-3]
    spans = []
    for index, start in enumerate(starts):
        spans += burst(start, 5) if index == chattering else [(start, start + 2e-3)]
    margin_wave(tmp_path, spans)
    values = figures(run(tmp_path, *margin_args()))
    assert named(values, "flagged_150") == [2]
    assert named(values, "flagged_100") == [2]
    assert named(values, "pulses_150") + named(values, "pulses_100") == [5 if index == chattering else 1
                                                                         for index in range(4)]
    assert named(values, "pulses_max") == [5]


@pytest.mark.parametrize("damage", ["truncated", "garbled", "column"])
def test_margin_bad_file(tmp_path, damage):
    path = margin_wave(tmp_path, [(5.6e-3, 8e-3), (31.2e-3, 34e-3), *burst(57.5e-3, 3)])
    lines = path.read_text().splitlines(keepends=True)
    if damage == "truncated":
        lines = lines[: len(lines) * 9 // 10]
    elif damage == "garbled":
        fields = lines[len(lines) // 2].split()
        fields[2] = "1.2e-0x"
        lines[len(lines) // 2] = " ".join(fields) + "\n"
    else:
        lines[0] = lines[0].replace("v(evt)", "v(evx)")
    path.write_text("".join(lines))
    assert_refused(run(tmp_path, *margin_args()))


@pytest.mark.parametrize("sizes", ["150,150,100", "150,150,100,-100", "150,150,100,1e2"])
def test_margin_bad_sizes(tmp_path, sizes):
    margin_wave(tmp_path, [(5.6e-3, 8e-3)])
    assert_refused(run(tmp_path, *margin_args(sizes)))


# ---------------------------------------------------------------------------
# Undershoot
# ---------------------------------------------------------------------------

def test_no_undershoot_with_final_offset(tmp_path):
    # Peak 100 mV, then a monotonic return that settles 10 mV below the pre-step level
    corners = [(0.0, BASE), (5e-3, BASE), (6e-3, BASE + 0.1), (12e-3, BASE - 0.01), (1.0, BASE - 0.01)]
    step_wave(tmp_path, lambda time: pwl(time, corners), [(5.5e-3, 8e-3)], end=30e-3)
    values = figures(run(tmp_path, *step_args("5e-3", "30e-3")))
    assert named(values, "undershoot_pct") == pytest.approx([0.0], abs=1e-9)
    assert named(values, "peak_mv") == pytest.approx([100.0], rel=1e-6)


def test_known_undershoot(tmp_path):
    # Peak 100 mV, dip to 3 mV below the pre-step level, settle 5 mV above it: 8 %
    corners = [(0.0, BASE), (5e-3, BASE), (6e-3, BASE + 0.1), (8e-3, BASE - 0.003),
               (12e-3, BASE + 0.005), (1.0, BASE + 0.005)]
    step_wave(tmp_path, lambda time: pwl(time, corners), [(5.5e-3, 8e-3)], end=30e-3)
    values = figures(run(tmp_path, *step_args("5e-3", "30e-3")))
    assert named(values, "undershoot_pct") == pytest.approx([8.0], rel=1e-6)
    assert named(values, "peak_mv") == pytest.approx([100.0], rel=1e-6)


# ---------------------------------------------------------------------------
# EVT stuck or silent
# ---------------------------------------------------------------------------

def test_evt_stuck_low_at_step(tmp_path):
    def node(time):
        return BASE + double_exponential(time, 5e-3, 0.6) + double_exponential(time, 30e-3, -0.6)

    step_wave(tmp_path, node, [(4e-3, 7e-3), (31e-3, 33e-3)])
    result = run(tmp_path, *step_args())
    values = figures(result)
    assert named(values, "flagged") == [1]
    assert named(values, "evt_delay_ms") == pytest.approx([25.0, 1.0], abs=1e-6)
    assert named(values, "release_ms") == pytest.approx([25.0, 3.0], abs=1e-6)
    assert "already asserted" in result.stdout


def test_no_event_in_window(tmp_path):
    def node(time):
        return BASE + double_exponential(time, 5e-3, 0.6) + double_exponential(time, 30e-3, -0.6)

    step_wave(tmp_path, node, [(6e-3, 9e-3)])
    result = run(tmp_path, *step_args())
    values = figures(result)
    assert named(values, "flagged") == [1]
    assert named(values, "evt_delay_ms") == pytest.approx([1.0, 25.0], abs=1e-6)
    assert result.stdout.count("note:") == 1
    assert "no EVT assertion" in result.stdout


def ramp_wave(folder, low_spans, node_corners):
    time = grid(0.5, step=20e-6, extra=span_edges(low_spans))
    write_wave(folder, {"time": time, "v(vdd)": np.full(time.size, VDD),
                        "v(evt)": evt_line(time, low_spans), "v(a)": pwl(time, node_corners)})


def test_ramp_stuck_low(tmp_path):
    ramp_wave(tmp_path, [(0.05, 0.49)], [(0.0, BASE), (1.0, BASE)])
    values = figures(run(tmp_path, "ramp", "--start", "0.1", "--end", "0.45"))
    assert named(values, "events") == [1]
    assert named(values, "excursion_mv") == [0.0]


@pytest.mark.parametrize("order", [(0.020, -0.035), (-0.035, 0.020)])
def test_ramp_excursion_both_orders(tmp_path, order):
    corners = [(0.0, BASE), (0.1, BASE), (0.2, BASE + order[0]), (0.3, BASE + order[1]), (1.0, BASE)]
    ramp_wave(tmp_path, [(0.25, 0.26)], corners)
    values = figures(run(tmp_path, "ramp", "--start", "0.1", "--end", "0.45"))
    assert named(values, "events") == [1]
    assert named(values, "excursion_mv") == pytest.approx([35.0], rel=1e-6)


def test_dark_release_and_events(tmp_path):
    time = grid(0.4, step=20e-6, extra=span_edges([(0.05, 0.12), (0.3, 0.31)]))
    write_wave(tmp_path, {"time": time, "v(vdd)": np.full(time.size, VDD),
                          "v(evt)": evt_line(time, [(0.05, 0.12), (0.3, 0.31)])})
    values = figures(run(tmp_path, "dark", "--edge", "0.04", "--settle", "0.2", "--end", "0.4"))
    assert values == [("release_ms", pytest.approx(80.0, abs=1e-6)), ("events", 1)]


# ---------------------------------------------------------------------------
# Tester procedure
# ---------------------------------------------------------------------------

def test_tester_step_error(tmp_path):
    en, read_a, sel, step_on, step_off, end = 0.1, 0.3, 0.31, 0.35, 0.38, 0.42
    spans = [(0.05, 0.17), (step_on + 1e-3, step_on + 6e-3), (step_off + 2e-3, step_off + 9e-3)]
    time = grid(end, step=20e-6, extra=span_edges(spans))
    current = pwl(time, [(0.0, 0.0), (sel, 0.0), (sel + 1e-4, 1.0e-9), (step_on, 1.0e-9),
                         (step_on + 1e-4, 1.18e-9), (step_off, 1.18e-9), (step_off + 1e-4, 1.0e-9), (1.0, 1.0e-9)])
    write_wave(tmp_path, {"time": time, "v(vdd)": np.full(time.size, VDD), "v(evt)": evt_line(time, spans),
                          "v(ana_out)": pwl(time, [(0.0, 0.41), (1.0, 0.41)]), "i(vmeas)": current})
    options = ["--en", en, "--read-a", read_a, "--sel", sel, "--step-on", step_on, "--step-off", step_off, "--end", end]
    values = figures(run(tmp_path, "tester", *map(str, options)))

    assert [key for key, _ in values] == ["acquire_ms", "node_a_v", "i_off_pa", "i_on_pa", "step_error_pct",
                                          "flagged", "evt_delay_ms", "evt_delay_ms"]
    assert named(values, "acquire_ms") == pytest.approx([70.0], abs=1e-6)
    assert named(values, "node_a_v") == pytest.approx([0.41], rel=1e-6)
    assert named(values, "i_off_pa") == pytest.approx([1000.0], rel=1e-6)
    assert named(values, "i_on_pa") == pytest.approx([1180.0], rel=1e-6)
    assert named(values, "step_error_pct") == pytest.approx([10.0], rel=1e-4)
    assert named(values, "flagged") == [2]
    assert named(values, "evt_delay_ms") == pytest.approx([1.0, 2.0], abs=1e-6)


# ---------------------------------------------------------------------------
# Bad files
# ---------------------------------------------------------------------------

def good_step_file(folder):
    step_wave(folder, lambda time: BASE + double_exponential(time, 5e-3, 0.6), [(6e-3, 8e-3)], end=30e-3)
    return folder / "wave.txt"


def assert_refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_good_file_passes(tmp_path):
    good_step_file(tmp_path)
    figures(run(tmp_path, *step_args("5e-3", "30e-3")))


def test_truncated_last_line(tmp_path):
    path = good_step_file(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    lines[-1] = " ".join(lines[-1].split()[:2]) + "\n"
    path.write_text("".join(lines))
    assert_refused(run(tmp_path, *step_args("5e-3", "30e-3")))


def test_truncated_time_span(tmp_path):
    path = good_step_file(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) * 2 // 3]))
    assert_refused(run(tmp_path, *step_args("5e-3", "30e-3")))


@pytest.mark.parametrize("damage", ["word", "nan", "time", "column", "extra"])
def test_garbled_file(tmp_path, damage):
    path = good_step_file(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    fields = lines[middle].split()
    if damage == "word":
        fields[2] = "1.2e-0x"
    elif damage == "nan":
        fields[3] = "nan"
    elif damage == "time":
        fields[0] = lines[middle - 2].split()[0]
    elif damage == "extra":
        fields.append("0.0")
    lines[middle] = " ".join(fields) + "\n"
    if damage == "column":
        lines[0] = lines[0].replace("v(a)", "v(b)")
    path.write_text("".join(lines))
    assert_refused(run(tmp_path, *step_args("5e-3", "30e-3")))


def test_missing_file(tmp_path):
    assert_refused(run(tmp_path, *step_args("5e-3", "30e-3")))


def test_empty_file(tmp_path):
    (tmp_path / "wave.txt").write_text("")
    assert_refused(run(tmp_path, *step_args("5e-3", "30e-3")))


def test_run_folder_from_environment(tmp_path):
    good_step_file(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    values = figures(run(None, *step_args("5e-3", "30e-3"), env=env))
    assert named(values, "flagged") == [1]


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

# Node A rises as FINAL (1 - exp(-t / TAU)), so it enters the 5 mV band at
# TAU ln(FINAL / 5 mV)
FINAL = 0.34
TAU = 10e-3
STARTUP_END = 0.2


def startup_wave(folder, name, low_spans, node=None):
    time = grid(STARTUP_END, step=20e-6, extra=span_edges(low_spans))
    supply = pwl(time, [(0.0, 0.0), (100e-6, VDD), (1.0, VDD)])
    line = np.minimum(evt_line(time, low_spans), supply)
    level = node(time) if node else FINAL * (1 - np.exp(-time / TAU))
    columns = {"time": time, "v(vdd)": supply, "v(evt)": line, "v(a)": level}
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    with open(folder / name, "w") as handle:
        handle.write("".join(f" {key:<15}" for key in names) + "\n")
        for row in data:
            handle.write("".join(f" {value: .8e}" for value in row) + " \n")
    return folder / name


def startup_args(waves="wave_light.txt"):
    return ["startup", "--waves", waves, "--end", str(STARTUP_END)]


def node_entry():
    return TAU * math.log(FINAL / 5e-3)


@pytest.mark.parametrize("release", [20e-3, 70e-3])
def test_startup_later_of_node_and_line(tmp_path, release):
    # EVT released before node A settles, then after it
    startup_wave(tmp_path, "wave_light.txt", [(0.2e-3, release)])
    values = figures(run(tmp_path, *startup_args()))
    expected = max(node_entry(), release)
    assert named(values, "settle_ms") == pytest.approx([expected * 1e3], rel=1e-3)


def test_startup_both_files_in_order(tmp_path):
    startup_wave(tmp_path, "wave_light.txt", [(0.2e-3, 20e-3)])
    startup_wave(tmp_path, "wave_dark.txt", [(0.2e-3, 90e-3)])
    values = figures(run(tmp_path, *startup_args("wave_light.txt,wave_dark.txt")))
    assert named(values, "settle_ms") == pytest.approx([node_entry() * 1e3, 90.0], rel=1e-3)
    values = figures(run(tmp_path, *startup_args("wave_dark.txt,wave_light.txt")))
    assert named(values, "settle_ms") == pytest.approx([90.0, node_entry() * 1e3], rel=1e-3)


def test_startup_last_entry_into_band(tmp_path):
    # A 20 mV bump, 10 ms wide at its base and centred on 100 ms, leaves the
    # band for 7.5 ms and re-enters it at 103.75 ms
    def node(time):
        bump = np.clip(1 - np.abs(time - 0.1) / 5e-3, 0.0, None) * 0.02
        return FINAL * (1 - np.exp(-time / TAU)) + bump

    startup_wave(tmp_path, "wave_light.txt", [(0.2e-3, 20e-3)], node)
    values = figures(run(tmp_path, *startup_args()))
    assert named(values, "settle_ms") == pytest.approx([103.75], rel=1e-3)


def test_startup_line_held(tmp_path):
    startup_wave(tmp_path, "wave_light.txt", [(0.2e-3, 0.5)])
    result = run(tmp_path, *startup_args())
    assert named(figures(result), "settle_ms") == pytest.approx([STARTUP_END * 1e3], rel=1e-6)
    assert "EVT still asserted" in result.stdout


def test_startup_node_unsettled(tmp_path):
    # Drifting at 1 mV/ms, so it enters the band only 5.5 ms before the end
    startup_wave(tmp_path, "wave_light.txt", [(0.2e-3, 20e-3)], lambda time: 0.1 + time)
    result = run(tmp_path, *startup_args())
    assert named(figures(result), "settle_ms") == pytest.approx([STARTUP_END * 1e3], rel=1e-6)
    assert "not within" in result.stdout


@pytest.mark.parametrize("damage", ["truncated", "garbled", "missing"])
def test_startup_bad_file(tmp_path, damage):
    startup_wave(tmp_path, "wave_light.txt", [(0.2e-3, 20e-3)])
    path = startup_wave(tmp_path, "wave_dark.txt", [(0.2e-3, 20e-3)])
    lines = path.read_text().splitlines(keepends=True)
    if damage == "truncated":
        path.write_text("".join(lines[: len(lines) // 2]))
    elif damage == "garbled":
        fields = lines[len(lines) // 2].split()
        fields[3] = "0.3x"
        lines[len(lines) // 2] = " ".join(fields) + "\n"
        path.write_text("".join(lines))
    else:
        path.unlink()
    assert_refused(run(tmp_path, *startup_args("wave_light.txt,wave_dark.txt")))
