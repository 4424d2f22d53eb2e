# ---------------------------------------------------------------------------
# test_procedure.py   Synthetic tester waveforms for procedure.py
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
VDD = 1.2
EN, READ_A, SEL, STEP_ON, STEP_OFF, END = 0.1, 0.15, 0.16, 0.2, 0.24, 0.27
STEP_LINE = re.compile(r"^(\d+)\s+(.+?)\s{2,}(.+?)\s{2,}(.+?)\s{2,}(PASS|FAIL)$")


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def pwl(time, corners):
    corner_t, corner_v = zip(*corners)
    return np.interp(time, corner_t, corner_v)


def evt_line(time, low_spans, edge=2e-6):
    corners = [(0.0, VDD)]
    for start, end in low_spans:
        corners += [(start - edge / 2, VDD), (start + edge / 2, 0.0), (end - edge / 2, 0.0), (end + edge / 2, VDD)]
    corners.append((time[-1] + 1.0, VDD))
    return pwl(time, corners)


def config(folder, post=None):
    if post is None:
        post = (f"python3 kakdif/measure.py tester --en {EN} --read-a {READ_A} --sel {SEL} "
                f"--step-on {STEP_ON} --step-off {STEP_OFF} --end {END}")
    path = folder / "kakdif.toml"
    path.write_text(f'[[bench]]\nname = "step"\ndeck = "benches/step.sp"\n\n'
                    f'[[bench]]\nname = "tester"\ndeck = "benches/tester.sp"\npost = "{post}"\n')
    return path


# Power-up event released at 20 ms, acquisition of 7 ms, steps asserted
# after 1 and 2 ms and released after 4 and 9 ms
SPANS = [(0.004, 0.02), (EN + 1e-3, EN + 7e-3), (STEP_ON + 1e-3, STEP_ON + 4e-3), (STEP_OFF + 2e-3, STEP_OFF + 9e-3)]


def write_tester_wave(folder, spans=SPANS, a_buf=0.7, i_off=1.9e-9, i_on=2.08e-9, end=END, drop=None, start=0.0):
    edges = [t for span in spans for t in (span[0] - 1e-6, span[0] + 1e-6, span[1] - 1e-6, span[1] + 1e-6)]
    time = np.unique(np.round(np.concatenate((np.arange(start, end, 20e-6), [end], edges)), 12))
    time = time[(time >= start) & (time <= end)]
    current = pwl(time, [(0.0, 0.0), (SEL, 0.0), (SEL + 1e-4, i_off), (STEP_ON, i_off), (STEP_ON + 1e-4, i_on),
                         (STEP_OFF, i_on), (STEP_OFF + 1e-4, i_off), (1.0, i_off)])
    columns = {"time": time, "v(vdd)": np.full(time.size, VDD), "v(evt)": evt_line(time, spans),
               "v(ana_out)": np.full(time.size, a_buf), "i(vmeas)": current}
    if drop:
        del columns[drop]
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(folder / "wave.txt", "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        for row in data:
            handle.write("".join(f" {value: .10e}" for value in row) + " \n")
    return folder / "wave.txt"


def write_power_up(folder, release=0.02, end=0.5, path=None):
    # Dark power-up record of the startup testbench, EVT asserted until release
    path = path or folder / "power_up" / "wave_dark.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    time = np.unique(np.concatenate((np.arange(0.0, end, 100e-6), [end, release - 1e-6, release + 1e-6])))
    columns = {"time": time, "v(vdd)": np.full(time.size, VDD), "v(evt)": evt_line(time, [(1e-4, release)]),
               "v(a)": np.full(time.size, 0.3)}
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write("".join(f" {value: .10e}" for value in row) + " \n")
    return path


def run(folder, config_path=None, module="kakdif.procedure", extra=(), power_up=None):
    command = [sys.executable, "-m", module, *extra, "--dir", str(folder)]
    if module == "kakdif.procedure":
        command += ["--config", str(config_path or config(folder))]
        command += ["--power-up", str(power_up or (folder / "power_up" / "wave_dark.txt"))]
        if power_up is None and not (folder / "power_up" / "wave_dark.txt").exists():
            write_power_up(folder)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def steps(result):
    lines = result.stdout.splitlines()
    assert lines[1].startswith("step")
    rows = [STEP_LINE.match(line) for line in lines[2:-1]]
    assert all(rows), result.stdout
    assert [int(row.group(1)) for row in rows] == list(range(1, 9))
    return {int(row.group(1)): (row.group(3), row.group(5)) for row in rows}, lines[-1]


def refused(result, *words):
    assert result.returncode == 2
    assert result.stdout == ""
    assert "error" in result.stderr
    for word in words:
        assert word in result.stderr


# ---------------------------------------------------------------------------
# Known readings
# ---------------------------------------------------------------------------

def test_known_readings(tmp_path):
    write_tester_wave(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    table, verdict = steps(result)
    assert table == {
        1: ("20.00 ms", "PASS"),
        2: ("7.00 ms", "PASS"),
        3: ("0.7000 V", "PASS"),
        4: ("1900.0 pA", "PASS"),
        5: ("asserted 1.00 ms, released 4.00 ms", "PASS"),
        6: ("2080.0 pA", "PASS"),
        7: ("10.00 %", "PASS"),
        8: ("asserted 2.00 ms, released 9.00 ms", "PASS"),
    }
    assert verdict.startswith("verdict: PASS")


def test_agrees_with_measure(tmp_path):
    write_tester_wave(tmp_path)
    table, _ = steps(run(tmp_path))
    options = ["--en", EN, "--read-a", READ_A, "--sel", SEL, "--step-on", STEP_ON, "--step-off", STEP_OFF, "--end", END]
    result = run(tmp_path, module="kakdif.measure", extra=["tester", *map(str, options)])
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(table[2][0].split()[0]) == pytest.approx(float(figures["acquire_ms"]), abs=5e-3)
    assert float(table[3][0].split()[0]) == pytest.approx(float(figures["node_a_v"]), abs=5e-5)
    assert float(table[4][0].split()[0]) == pytest.approx(float(figures["i_off_pa"]), abs=0.05)
    assert float(table[6][0].split()[0]) == pytest.approx(float(figures["i_on_pa"]), abs=0.05)
    assert float(table[7][0].split()[0]) == pytest.approx(float(figures["step_error_pct"]), abs=5e-3)


def test_configured_times_are_used(tmp_path):
    # The same file read with TEST_EN 10 ms later gives 10 ms less acquisition
    write_tester_wave(tmp_path)
    post = (f"python3 kakdif/measure.py tester --en={EN + 0.002} --read-a {READ_A} --sel {SEL} "
            f"--step-on {STEP_ON} --step-off {STEP_OFF} --end {END}")
    table, _ = steps(run(tmp_path, config(tmp_path, post)))
    assert table[2] == ("5.00 ms", "PASS")


# ---------------------------------------------------------------------------
# Failing steps
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("change, step, reading", [
    ({"spans": [(0.004, EN + 7e-3), *SPANS[2:]]}, 1, "asserted at TEST_EN"),
    ({"spans": [SPANS[0], (EN + 1e-3, READ_A + 1e-3), *SPANS[2:]]}, 2, "asserted at the A_BUF read"),
    ({"a_buf": 0.3}, 3, "0.3000 V"),
    ({"a_buf": 1.1}, 3, "1.1000 V"),
    ({"i_off": 1.0e-9, "i_on": 1.2e-9}, 4, "1000.0 pA"),
    ({"spans": [*SPANS[:2], (STEP_ON + 6e-3, STEP_ON + 8e-3), SPANS[3]]}, 5, "asserted 6.00 ms, released 8.00 ms"),
    ({"spans": [*SPANS[:2], (STEP_ON + 1e-3, STEP_OFF + 9e-3)]}, 8, "asserted at the edge"),
    ({"spans": SPANS[:3]}, 8, "no assertion in 20 ms"),
    ({"i_on": 2.2e-9}, 7, "50.00 %"),
    ({"i_on": 1.95e-9}, 7, "75.00 %"),
])
def test_failing_step(tmp_path, change, step, reading):
    write_tester_wave(tmp_path, **change)
    result = run(tmp_path)
    assert result.returncode == 1, result.stderr
    table, verdict = steps(result)
    assert table[step] == (reading, "FAIL")
    assert verdict.startswith("verdict: FAIL")


# ---------------------------------------------------------------------------
# Inputs that cannot be read
# ---------------------------------------------------------------------------

def test_missing_wave(tmp_path):
    refused(run(tmp_path), "wave.txt: no such file")


def test_truncated_wave(tmp_path):
    path = write_tester_wave(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) * 9 // 10]))
    refused(run(tmp_path), "truncated")


def test_truncated_last_line(tmp_path):
    path = write_tester_wave(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    lines[-1] = " ".join(lines[-1].split()[:3]) + "\n"
    path.write_text("".join(lines))
    refused(run(tmp_path), "truncated")


@pytest.mark.parametrize("damage", ["word", "nan"])
def test_garbled_wave(tmp_path, damage):
    path = write_tester_wave(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[len(lines) // 2].split()
    fields[4] = "2.0e-0x" if damage == "word" else "nan"
    lines[len(lines) // 2] = " ".join(fields) + "\n"
    path.write_text("".join(lines))
    refused(run(tmp_path), "line")


@pytest.mark.parametrize("column", ["v(evt)", "v(ana_out)", "i(vmeas)"])
def test_missing_column(tmp_path, column):
    write_tester_wave(tmp_path, drop=column)
    refused(run(tmp_path), f"missing column {column}")


def test_record_after_power_up(tmp_path):
    write_tester_wave(tmp_path, start=0.05)
    refused(run(tmp_path), "starts at 0.05 s")


def test_missing_configuration(tmp_path):
    write_tester_wave(tmp_path)
    refused(run(tmp_path, tmp_path / "none.toml"), "none.toml: no such configuration")


def test_configuration_without_tester(tmp_path):
    write_tester_wave(tmp_path)
    path = tmp_path / "kakdif.toml"
    path.write_text('[[bench]]\nname = "step"\ndeck = "benches/step.sp"\n')
    refused(run(tmp_path, path), "one [[bench]] named tester, found 0")


def test_post_without_option(tmp_path):
    write_tester_wave(tmp_path)
    post = f"python3 kakdif/measure.py tester --en {EN} --read-a {READ_A} --sel {SEL} --step-on {STEP_ON} --end {END}"
    refused(run(tmp_path, config(tmp_path, post)), "lacks --step-off")


def test_post_with_edges_out_of_order(tmp_path):
    write_tester_wave(tmp_path)
    post = (f"python3 kakdif/measure.py tester --en {EN} --read-a {READ_A} --sel {SEL} "
            f"--step-on {STEP_OFF} --step-off {STEP_ON} --end {END}")
    refused(run(tmp_path, config(tmp_path, post)), "--step-on")


# ---------------------------------------------------------------------------
# Power-up record
# ---------------------------------------------------------------------------

def test_power_up_read_from_its_record(tmp_path):
    write_tester_wave(tmp_path)
    write_power_up(tmp_path, release=0.0725)
    table, _ = steps(run(tmp_path))
    assert table[1] == ("72.50 ms", "PASS")


def test_power_up_still_asserted(tmp_path):
    write_tester_wave(tmp_path)
    write_power_up(tmp_path, release=0.45)
    result = run(tmp_path)
    assert result.returncode == 1, result.stderr
    table, _ = steps(result)
    assert table[1] == ("asserted 400 ms after power-up", "FAIL")


def test_short_power_up_record(tmp_path):
    write_tester_wave(tmp_path)
    write_power_up(tmp_path, end=0.3)
    refused(run(tmp_path), "wave_dark.txt: ends at 0.3 s")


def test_missing_power_up_record(tmp_path):
    write_tester_wave(tmp_path)
    refused(run(tmp_path, power_up=tmp_path / "none.txt"), "none.txt: no such file")
