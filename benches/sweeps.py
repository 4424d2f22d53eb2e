#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweeps.py   Model sweeps of step size and background
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from kakdif import measure  # noqa: E402

OUT = ROOT / "build/sweeps"
CORNERS = ("tt", "slow", "fast")
WORKERS = 2

SIZES_PA = (20, 30, 50, 75, 100, 150, 200, 300, 500, 750, 1000)
BACKGROUNDS_PA = (80, 120, 200, 350, 500, 750, 1000, 1500, 2000, 3000, 5000)
SIZE_BACKGROUND_PA = 1000
STEP_PA = 200
SMALLEST_RANGE_PA = (2.0, 2000.0)
BISECTIONS = 8

# transistor runs: (case, corner, background, step)
CHECKS = [("size 50 pA", "tt", 1000, 50), ("size 1 nA", "tt", 1000, 1000)]
ENDS = [(f"background {background} pA", corner, background, STEP_PA)
        for corner in CORNERS for background in (80, 1000, 1500, 5000)]

# A drift of node A before the step larger than this marks an unsettled run
SETTLED_MV = 1.0
FAILED = "run failed"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def model_bench(corner):
    # The model testbench gives the corner's parameters and its agreement
    folder = OUT / f"sim-{corner}"
    command = ["signoff", "sim", "signoff/kakdif.toml", "model", "--corner", corner, "--samples", "0",
               "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    run_folder = folder / "spec/model" / corner
    if result.returncode != 0 or not (run_folder / model.PARAMETERS_FILE).is_file():
        raise model.ModelError(f"model testbench at {corner} failed: {result.stderr.strip()}")
    return run_folder


def with_corner(run_folder):
    os.environ["SIGNOFF_HEADER"] = str(run_folder / "header.spice")
    os.environ["SIGNOFF_NETLIST"] = str(run_folder / "cells.spice")


def transistor_step(run_folder, name, background_pa, step_pa):
    # Each run passes its own corner files, so two can run side by side
    folder = OUT / "transistor" / name
    environment = {**os.environ, "SIGNOFF_HEADER": str(run_folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(run_folder / "cells.spice")}
    code = ("import sys, json; sys.path.insert(0, 'benches'); import model; "
            f"print(json.dumps(model.run_step(model.Path({str(folder)!r}), '{background_pa}p', '{step_pa}p')))")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        # A failed run is recorded as failed, not left out
        reason = (result.stderr.strip().splitlines() or ["no message"])[-1]
        print(f"transistor step {name} failed: {reason}")
        return None, folder
    return json.loads(result.stdout), folder


def settling_drift(folder):
    # Drift of node A from the start of the run to the first step
    _, post = model.step_bench()
    match = re.search(r"--steps\s+(\S+)", post)
    if not match:
        raise model.ModelError("step bench's post command gives no --steps")
    first = float(match.group(1).split(",")[0])
    if first < 2e-3:
        raise model.ModelError(f"first step at {first:g} s leaves no 1 ms windows before it")
    wave = measure.load(str(folder / "wave.txt"), ["v(a)"], 0.0, first)
    late = measure.window_mean(wave["time"], wave["v(a)"], first - 1e-3, first)
    early = measure.window_mean(wave["time"], wave["v(a)"], 0.0, 1e-3)
    return (late - early) * 1e3


def model_step(parameters, background_pa, step_pa):
    folder = OUT / "model-runs" / f"b{background_pa:g}-s{step_pa:g}"
    return model.run_step(folder, f"{background_pa:g}p", f"{step_pa:g}p", parameters)


def smallest_step(parameters, background_pa):
    # Bisection in log scale for the smallest step whose both edges are flagged
    low, high = SMALLEST_RANGE_PA
    if model_step(parameters, background_pa, high)["flagged"][0] < 2:
        return float("nan")
    if model_step(parameters, background_pa, low)["flagged"][0] >= 2:
        return low
    for _ in range(BISECTIONS):
        middle = float(np.sqrt(low * high))
        if model_step(parameters, background_pa, middle)["flagged"][0] >= 2:
            high = middle
        else:
            low = middle
    return high


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path.relative_to(ROOT)}")


def plot(path, x, curves, xlabel, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(curves), 1, figsize=(5, 1.8 * len(curves) + 0.6), sharex=True)
    for axis, (values, label) in zip(np.atleast_1d(axes), curves):
        axis.plot(x, values, "o-", markersize=3)
        axis.set_xscale("log")
        axis.set_ylabel(label)
        axis.grid(True, which="both", alpha=0.3)
    np.atleast_1d(axes)[-1].set_xlabel(xlabel)
    np.atleast_1d(axes)[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


def difference(model_value, transistor_value):
    return abs(model_value - transistor_value) / transistor_value * 100


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Model sweeps of step size and background")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    workers = parser.parse_args().workers
    OUT.mkdir(parents=True, exist_ok=True)

    # model testbench at each corner
    with ThreadPoolExecutor(workers) as pool:
        folders = dict(zip(CORNERS, pool.map(model_bench, CORNERS)))
    parameters = {corner: json.loads((folders[corner] / model.PARAMETERS_FILE).read_text())
                  for corner in CORNERS}

    # transistor checks and background ends
    runs = CHECKS + ENDS
    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(transistor_step, folders[corner], f"{corner}-b{background}-s{step}", background, step)
                for _, corner, background, step in runs]
        transistor = [job.result() for job in jobs]

    # model sweeps at tt
    with_corner(folders["tt"])
    size_rows = []
    for step_pa in SIZES_PA:
        figures = model_step(parameters["tt"], SIZE_BACKGROUND_PA, step_pa)
        size_rows.append((step_pa, figures["response_ms"][0], figures["peak_mv"][0], int(figures["flagged"][0])))
    background_rows = []
    for background_pa in BACKGROUNDS_PA:
        figures = model_step(parameters["tt"], background_pa, STEP_PA)
        background_rows.append((background_pa, figures["response_ms"][0], figures["peak_mv"][0],
                                smallest_step(parameters["tt"], background_pa)))

    # model against transistors on the same stimulus
    check_rows = []
    end_rows = []
    for (case, corner, background, step), (figures, folder) in zip(runs, transistor):
        with_corner(folders[corner])
        ours = model_step(parameters[corner], background, step)
        if figures is None:
            for polarity in ("positive", "negative"):
                mine = ours["response_ms"][0 if polarity == "positive" else 1]
                check_rows.append((f"{case}, {step} pA {polarity} step", corner, f"{mine:.4g}", FAILED, FAILED))
            if case.startswith("background"):
                end_rows.append((corner, background, FAILED, FAILED, FAILED))
            continue
        for index, polarity in enumerate(("positive", "negative")):
            mine, theirs = ours["response_ms"][index], figures["response_ms"][index]
            check_rows.append((f"{case}, {step} pA {polarity} step", corner, f"{mine:.4g}", f"{theirs:.4g}",
                               f"{difference(mine, theirs):.3g}"))
        if case.startswith("background"):
            drift = settling_drift(folder)
            state = "settled" if abs(drift) <= SETTLED_MV else "NOT settled"
            print(f"{corner} {background} pA: node A drifts {drift:+.3f} mV from the start to the step ({state}); "
                  f"transistors (schematic): flagged {figures['flagged'][0]:g}, evt_delay_ms "
                  f"{', '.join(f'{value:.4g}' for value in figures['evt_delay_ms'])}, response_ms "
                  f"{', '.join(f'{value:.4g}' for value in figures['response_ms'])}")
            end_rows.append((corner, background, int(figures["flagged"][0]), f"{max(figures['evt_delay_ms']):.4g}",
                             f"{max(figures['response_ms']):.4g}"))

    write_csv(OUT / "size.csv", ("step_pa", "response_ms", "peak_mv", "flagged"),
              [(step, f"{response:.4g}", f"{peak:.4g}", flagged) for step, response, peak, flagged in size_rows])
    write_csv(OUT / "background.csv", ("background_pa", "response_ms", "peak_mv", "smallest_step_pa"),
              [(background, f"{response:.4g}", f"{peak:.4g}", f"{smallest:.3g}")
               for background, response, peak, smallest in background_rows])
    write_csv(OUT / "check.csv", ("case", "corner", "model_ms", "transistor_ms", "difference_pct"), check_rows)
    write_csv(OUT / "ends.csv", ("corner", "background_pa", "flagged", "evt_delay_ms", "response_ms"), end_rows)

    sizes = np.array(size_rows, dtype=float)
    plot(OUT / "size.png", sizes[:, 0], [(sizes[:, 1], "response (ms)"), (sizes[:, 2], "peak at A (mV)")],
         "positive step on 1 nA (pA)", "Verilog-A model, tt")
    backgrounds = np.array(background_rows, dtype=float)
    plot(OUT / "background.png", backgrounds[:, 0],
         [(backgrounds[:, 1], "response (ms)"), (backgrounds[:, 2], "peak at A (mV)"),
          (backgrounds[:, 3], "smallest step (pA)")],
         "background (pA), response and peak for a +200 pA step", "Verilog-A model, tt")

    print("model against transistors (schematic), response_ms:")
    for row in check_rows:
        print(f"  {row[1]:5s} {row[0]:42s} model {row[2]:>7s}  transistors {row[3]:>7s}  difference {row[4]:>6s} %")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"sweeps.py: error: {error}", file=sys.stderr)
        sys.exit(1)
