# ---------------------------------------------------------------------------
# test_sweeps.py   Figure code of the model sweeps
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import sweeps  # noqa: E402
from kakdif import measure  # noqa: E402


def first_step():
    _, post = model.step_bench()
    return float(re.search(r"--steps\s+(\S+)", post).group(1).split(",")[0])


def write_wave(folder, drift_mv):
    # drift_mv between the centres of the first and the last millisecond
    start = first_step()
    time = np.linspace(0.0, start, 401)
    node = 0.5 + drift_mv * 1e-3 * (time - 0.5e-3) / (start - 1e-3)
    lines = ["time v(a)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, node)]
    (folder / "wave.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("drift_mv", [0.0, 0.4, -2.0])
def test_settling_drift_up_to_the_step(tmp_path, drift_mv):
    write_wave(tmp_path, drift_mv)
    assert sweeps.settling_drift(tmp_path) == pytest.approx(drift_mv, abs=1e-6)


def test_settling_drift_needs_the_whole_window(tmp_path):
    write_wave(tmp_path, 0.0)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    (tmp_path / "wave.txt").write_text("\n".join(lines[:300]) + "\n")
    with pytest.raises(measure.MeasureError):
        sweeps.settling_drift(tmp_path)


@pytest.mark.parametrize("threshold", [7.0, 35.0, 420.0])
def test_smallest_step_brackets_the_threshold(monkeypatch, threshold):
    monkeypatch.setattr(sweeps, "model_step",
                        lambda parameters, background, step: {"flagged": [2.0 if step >= threshold else 1.0]})
    found = sweeps.smallest_step({}, 1000)
    ratio = (sweeps.SMALLEST_RANGE_PA[1] / sweeps.SMALLEST_RANGE_PA[0]) ** (0.5 ** sweeps.BISECTIONS)
    assert threshold <= found <= threshold * ratio


def test_smallest_step_is_nan_when_nothing_is_flagged(monkeypatch):
    monkeypatch.setattr(sweeps, "model_step", lambda parameters, background, step: {"flagged": [1.0]})
    assert np.isnan(sweeps.smallest_step({}, 80))
