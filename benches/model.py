#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   Model parameters from block runs, model against transistors
# ---------------------------------------------------------------------------

import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import settled  # noqa: E402
from kakdif import measure  # noqa: E402

CONFIG = ROOT / "signoff/kakdif.toml"
OSDI = ROOT / "build/model/kakdif.osdi"
BLOCKS = ROOT / "benches/model"
CHANNEL_INCLUDE = re.compile(r"^\s*\.include\s+cells/kakdif_channel\.spice\s*$", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
PARAMETERS_FILE = "model.json"

# Photocurrents of the mirror block, A
MIRROR_POINTS = (0.8e-9, 1.0e-9, 1.2e-9)
MIRROR_HOLD_VSG = 0.1

# Block deck timing, s
FLOOR_WINDOW = (4e-3, 4.9e-3)
MIRROR_RAMP_START = 5.2e-3
MIRROR_END = 105.1e-3
IBIAS_WINDOW = (4e-3, 4.9e-3)
A_TRIANGLE = (5.75e-3, 7.25e-3)
G_TRIANGLE = (10.75e-3, 12.25e-3)
TRIANGLE_RATE = 20.0
A_RAMP = (15.5e-3, 205e-3)
OFF_WINDOW = (15.5e-3, 18e-3)

# p1 fit
FIT_LOW = 2e-12
FIT_HIGH_SHARE = 0.7
FIT_LIMIT_PCT = 15.0
ANCHOR_WEIGHT = 1.0

# exponent of the smooth minimum, the model's sharpness
SHARP = 4.0


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def subcircuit(text, name):
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            if words[0].startswith("+") and lines:
                lines[-1] += " " + line.lstrip("+ ")
            elif not words[0].startswith("*"):
                lines.append(line)
    raise ModelError(f"netlist holds no complete subcircuit {name}")


def p1_shares(text):
    # p1's units are the kakdif_diff_unit instances of kakdif_diff_p1 with
    # gate A and source (and well) on G
    counts = {}
    for line in subcircuit(text, "kakdif_diff_p1"):
        words = line.split()
        if len(words) >= 5 and words[4].lower() == "kakdif_diff_unit":
            drain, gate, source = (word.lower() for word in words[1:4])
            if (gate, source) == ("a", "g"):
                counts[drain] = counts.get(drain, 0) + 1
    if set(counts) != {"d1", "sp", "sn"}:
        raise ModelError(f"p1's units drive {sorted(counts) or 'nothing'}, expected d1, sp and sn")
    total = sum(counts.values())
    return {drain: count / total for drain, count in counts.items()}, counts


# ---------------------------------------------------------------------------
# Block analysis
# ---------------------------------------------------------------------------

def window_mean(wave, column, window):
    time = wave["time"]
    if time[0] > window[0] or time[-1] < window[1]:
        raise ModelError(f"{column} does not cover {window[0]:g} to {window[1]:g} s")
    return measure.window_mean(time, wave[column], *window)


def level_at(wave, column, at):
    return measure.value_at(wave["time"], wave[column], at)


def first_crossing(x, y, level, rising):
    # x at which y first passes level in the given direction
    hits = measure.crossings(x, y - level, rising)
    return float(hits[0]) if hits.size else None


def mirror_parameters(wave):
    # i(va) is the current that the core pushes into the source holding A
    floor = window_mean(wave, "i(va)", FLOOR_WINDOW)
    ramp = wave["time"] >= MIRROR_RAMP_START
    vg = wave["v(g)"][ramp]
    net = -wave["i(va)"][ramp]
    if floor <= 0:
        raise ModelError(f"floor current {floor:.4g} A is not positive")

    levels = []
    for current in MIRROR_POINTS:
        level = first_crossing(vg, net, current, rising=True)
        if level is None:
            raise ModelError(f"mirror block: the net current at A never reaches {current:.3g} A")
        levels.append(level)
    low, middle, high = levels
    slope = (high - low) / math.log((MIRROR_POINTS[2] + floor) / (MIRROR_POINTS[0] + floor))
    if not 0.01 < slope < 1:
        raise ModelError(f"mirror block: slope of VG against ln I is {slope:.4g} V")
    return {"ifloor": floor, "vg0": middle, "i0": MIRROR_POINTS[1] + floor, "slope": slope,
            "vg_low": low, "vg_high": high}


def smooth_min(a, b, k=SHARP):
    return a * b / (a ** k + b ** k) ** (1 / k)


def p1_total(vsg, p1_is, p1_slope, shares, limits):
    drive = p1_is * np.exp(vsg / p1_slope)
    return sum(smooth_min(shares[name] * drive, limits[name]) for name in ("d1", "sp", "sn"))


def fit_limits(vsg, current, p1_is, p1_slope, shares, start):
    # The total fixes the sum of the limits far better than their split, so a
    # weak pull towards the node crossings keeps each limit on its own share.
    names = ("d1", "sp", "sn")
    anchor = np.log([start[name] for name in names])
    theta = anchor.copy()

    def residual(values):
        limits = dict(zip(names, np.exp(values)))
        misfit = np.log(p1_total(vsg, p1_is, p1_slope, shares, limits)) - np.log(current)
        return np.concatenate((misfit, ANCHOR_WEIGHT * (values - anchor)))

    # Levenberg-Marquardt steps, damped until each one lowers the cost
    damping = 1e-3
    cost = float(np.sum(residual(theta) ** 2))
    for _ in range(200):
        base = residual(theta)
        jacobian = np.empty((base.size, 3))
        for index in range(3):
            shifted = theta.copy()
            shifted[index] += 1e-6
            jacobian[:, index] = (residual(shifted) - base) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ base
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        trial = float(np.sum(residual(theta + step) ** 2))
        if trial < cost:
            theta, damping = theta + step, damping / 3
            if cost - trial < 1e-12 * cost:
                break
            cost = trial
        else:
            damping *= 10
            if damping > 1e8:
                break
    misfit = residual(theta)[:vsg.size]
    return dict(zip(names, np.exp(theta))), float(np.max(np.abs(np.expm1(misfit)))) * 100


def transconductor_parameters(wave, shares, vg_hold):
    time = wave["time"]
    ibias = window_mean(wave, "i(vg)", IBIAS_WINDOW)
    if ibias <= 0:
        raise ModelError(f"Ibias {ibias:.4g} A is not positive")

    # node capacitances from the triangles, at equal levels up and down
    up, down = A_TRIANGLE
    c_a = (level_at(wave, "i(va)", down) - level_at(wave, "i(va)", up)) / (2 * TRIANGLE_RATE)
    c_ag = (level_at(wave, "i(vg)", up) - level_at(wave, "i(vg)", down)) / (2 * TRIANGLE_RATE)
    up, down = G_TRIANGLE
    c_g = (level_at(wave, "i(vg)", down) - level_at(wave, "i(vg)", up)) / (2 * TRIANGLE_RATE)
    capacitances = {"c0": c_a - c_ag, "cff": c_ag, "cloop": c_g - c_ag}
    for name, value in capacitances.items():
        if not 0 < value < 1e-9:
            raise ModelError(f"{name} of {value:.4g} F is out of range")

    # p1's current on the ramp, with Cff's current taken out
    ramp = (time >= A_RAMP[0]) & (time <= A_RAMP[1])
    rate = np.gradient(wave["v(a)"], time)[ramp]
    off_level = window_mean(wave, "i(vg)", OFF_WINDOW)
    off_rate = float(np.mean(rate[time[ramp] <= OFF_WINDOW[1]]))
    source = off_level - c_ag * off_rate
    current = source + c_ag * rate - wave["i(vg)"][ramp]
    vsg = (wave["v(g)"] - wave["v(a)"])[ramp]
    order = np.argsort(vsg)
    vsg, current = vsg[order], current[order]

    # node crossings, rising with VSG
    half = 0.5 * vg_hold
    crossings = {}
    for name, column in (("d1", "v(xcore.d1)"), ("sp", "v(xcore.sp)"), ("sn", "v(xcore.sn)")):
        crossings[name] = first_crossing(vsg, wave[column][ramp][order], half, rising=True)
    supply = level_at(wave, "v(vdd)", A_RAMP[1])
    crossings["trip_sp"] = first_crossing(vsg, wave["v(evp)"][ramp][order], 0.5 * supply, rising=False)
    crossings["trip_sn"] = first_crossing(vsg, wave["v(evn)"][ramp][order], 0.5 * supply, rising=True)
    missing = [name for name, value in crossings.items() if value is None]
    if missing:
        raise ModelError(f"transconductor block: no crossing of {', '.join(missing)} on the ramp")

    # exponential fit below the first share limit
    # p1 still carries a little current where A is held, at slow with A only
    # 0.2 V under VDD, so the fit is repeated with that current added back.
    first = min(crossings["d1"], crossings["sp"], crossings["sn"])
    off_vsg = float(np.mean((wave["v(g)"] - wave["v(a)"])[(time >= OFF_WINDOW[0]) & (time <= OFF_WINDOW[1])]))
    hold_vsg = float(np.mean((wave["v(g)"] - wave["v(a)"])[(time >= IBIAS_WINDOW[0]) & (time <= IBIAS_WINDOW[1])]))
    residual = 0.0
    for _ in range(2):
        measured = current + residual
        top = first_crossing(vsg, measured, FIT_HIGH_SHARE * float(np.interp(first, vsg, measured)), rising=True)
        chosen = (measured > FIT_LOW) & (vsg < (top if top is not None else first))
        if np.count_nonzero(chosen) < 5:
            raise ModelError("transconductor block: fewer than five points below the first share limit")
        gain, offset = np.polyfit(vsg[chosen], np.log(measured[chosen]), 1)
        residual = math.exp(offset + gain * off_vsg)
    current = measured
    ibias += math.exp(offset + gain * hold_vsg)
    p1_slope, p1_is = 1 / gain, math.exp(offset)
    fit_pct = float(np.max(np.abs(np.expm1(np.log(current[chosen]) - (offset + gain * vsg[chosen]))))) * 100

    def share_current(name, at):
        return shares[name] * p1_is * math.exp(at / p1_slope)

    start = {name: share_current(name, crossings[name]) for name in ("d1", "sp", "sn")}

    # limits fitted to p1's whole current, up to where it stops rising
    peak = float(np.max(current))
    fitted = (current > FIT_LOW) & (vsg <= first_crossing(vsg, current, 0.97 * peak, rising=True))
    limits, limit_pct = fit_limits(vsg[fitted], current[fitted], p1_is, p1_slope, shares, start)
    rest = first_crossing(vsg, current, ibias, rising=True)
    if rest is None:
        raise ModelError("transconductor block: p1 never carries Ibias on the ramp")

    return {**capacitances, "ibias": ibias, "p1_is": p1_is, "p1_slope": p1_slope, "p1_fit_pct": fit_pct,
            "ilim": limits["d1"], "sink_sp": limits["sp"], "sink_sn": limits["sn"], "limit_fit_pct": limit_pct,
            "trip_sp": share_current("sp", crossings["trip_sp"]), "trip_sn": share_current("sn", crossings["trip_sn"]),
            "p1_peak": peak, "vsg_rest": rest}


# ---------------------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------------------

def write_spiceinit(folder, with_model):
    settled.write_spiceinit(folder)
    if with_model:
        if not OSDI.is_file():
            raise ModelError(f"{OSDI.relative_to(ROOT)} is missing (make model)")
        with open(folder / ".spiceinit", "a") as handle:
            handle.write(f"osdi {OSDI}\n")


def write_deck(path, title, body, header=True, netlist=True, params=None):
    lines = [title]
    if header:
        lines.append(f".include {os.environ['SIGNOFF_HEADER']}")
    if netlist:
        lines.append(f".include {os.environ['SIGNOFF_NETLIST']}")
    lines += [f".param {name} = {float(value)!r}" for name, value in (params or {}).items()]
    path.write_text("\n".join(lines) + "\n" + body)


def run_block(folder, name, params, columns, end):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, with_model=False)
    title, body = (BLOCKS / f"{name}.sp").read_text().split("\n", 1)
    write_deck(folder / f"{name}.sp", title, body, params=params)
    settled.ngspice(folder, f"{name}.sp", [])
    return measure.load(str(folder / f"{name}.txt"), columns, 0.0, end)


def step_bench():
    config = tomllib.loads(CONFIG.read_text())
    found = [bench for bench in config.get("bench", []) if bench.get("name") == "step"]
    if len(found) != 1 or "deck" not in found[0] or "post" not in found[0]:
        raise ModelError(f"{CONFIG.relative_to(ROOT)}: no single step bench with a deck and a post command")
    return ROOT / found[0]["deck"], found[0]["post"]


def set_stimulus(body, background, step):
    for name, value in (("background", background), ("step", step)):
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.IGNORECASE | re.MULTILINE)
        body, count = pattern.subn(f".param {name} = {value}", body)
        if count != 1:
            raise ModelError(f"step deck: {count} lines set .param {name}, expected one")
    return body


MODEL_PARAMETERS = ("c0", "cff", "cloop", "i0", "vg0", "slope", "ifloor", "ibias", "p1_is", "p1_slope",
                    "share_d1", "share_sp", "share_sn", "ilim", "sink_sp", "sink_sn", "trip_sp", "trip_sn")


def model_wrapper(parameters):
    values = "\n".join(f"+ {name}={float(parameters[name])!r}" for name in MODEL_PARAMETERS)
    return f"""* Model in place of the channel
* IREF and ANA_OUT get resistive loads, because the model has no pins for them.
.subckt kakdif_channel VDD VSS IN IREF EVT TEST_EN TEST_STEP ANA_SEL ANA_OUT
nmodel VDD VSS IN EVT g kakdif_loop
rref   IREF    VSS  50meg
rana   ANA_OUT VSS  1g
.ends kakdif_channel
.model kakdif_loop kakdif
{values}
"""


def step_decks(background, step, parameters=None):
    deck, post = step_bench()
    title, body = deck.read_text().split("\n", 1)
    body = set_stimulus(body, background, step)
    if parameters is None:
        return title, body, post
    body, count = CHANNEL_INCLUDE.subn(lambda _: model_wrapper(parameters), body)
    if count != 1:
        raise ModelError(f"step deck: {count} includes of the channel, expected one")
    return title, body, post


def run_post(post, folder):
    command = shlex.split(post) + ["--dir", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{post}: exit {result.returncode}: {result.stderr.strip()}")
    return parse_figures(result.stdout)


def run_step(folder, background, step, parameters=None):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, with_model=parameters is not None)
    title, body, post = step_decks(background, step, parameters)
    write_deck(folder / "step.sp", title, body, netlist=parameters is None)
    settled.ngspice(folder, "step.sp", [])
    return run_post(post, folder)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("note: "):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ModelError(f"unparsed line: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelError(f"not a number: {line!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"not a finite number: {line!r}")
        figures.setdefault(match.group(1), []).append(value)
    return figures


def response_error(transistor, model):
    ours, theirs = model.get("response_ms", []), transistor.get("response_ms", [])
    if not theirs or len(ours) != len(theirs):
        raise ModelError(f"response_ms: {len(theirs)} transistor values against {len(ours)} of the model")
    if min(theirs) <= 0:
        raise ModelError("response_ms: a transistor value is not positive")
    return max(abs(mine - other) / other * 100 for mine, other in zip(ours, theirs))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def block_parameters(folder, netlist_text):
    shares, counts = p1_shares(netlist_text)
    wave = run_block(folder / "mirror", "mirror", {"vsg_hold": MIRROR_HOLD_VSG}, ["v(g)", "i(va)"],
                     MIRROR_END)
    mirror = mirror_parameters(wave)
    columns = ["v(a)", "v(g)", "i(va)", "i(vg)", "v(xcore.d1)", "v(xcore.sp)", "v(xcore.sn)",
               "v(evp)", "v(evn)", "v(vdd)"]
    wave = run_block(folder / "transconductor", "transconductor", {"vg_hold": mirror["vg0"]}, columns,
                     A_RAMP[1])
    transconductor = transconductor_parameters(wave, shares, mirror["vg0"])
    parameters = {**mirror, **transconductor, "share_d1": shares["d1"], "share_sp": shares["sp"],
                  "share_sn": shares["sn"]}
    return parameters, counts


PRINTED = (("c0_pf", "c0", 1e12, "A's capacitance without Cff, photodiode excluded"),
           ("cff_pf", "cff", 1e12, "Cff with p1's gate capacitance to G"),
           ("cloop_pf", "cloop", 1e12, "G's capacitance to ground, Cloop with device capacitance"),
           ("ibias_pa", "ibias", 1e12, "Ibias into G with p1 off, net of stray currents"),
           ("ifloor_pa", "ifloor", 1e12, "floor current at A"),
           ("vg0_mv", "vg0", 1e3, "VG at 1.0 nA of light"),
           ("slope_mv", "slope", 1e3, "slope of VG against ln I, 0.8 to 1.2 nA"),
           ("p1_slope_mv", "p1_slope", 1e3, "slope of p1's VSG against ln I"),
           ("vsg_rest_mv", "vsg_rest", 1e3, "p1's VSG at Ibias"),
           ("ilim_pa", "ilim", 1e12, "D1 limit"),
           ("sink_sp_pa", "sink_sp", 1e12, "SP sink"),
           ("sink_sn_pa", "sink_sn", 1e12, "SN sink"),
           ("trip_sp_pa", "trip_sp", 1e12, "SP share at the positive trip"),
           ("trip_sn_pa", "trip_sn", 1e12, "SN share at the negative trip"),
           ("p1_fit_pct", "p1_fit_pct", 1, "largest error of p1's exponential fit"),
           ("limit_fit_pct", "limit_fit_pct", 1, "largest error of p1's current with its fitted limits"))


def netlist_source():
    # The configuration simulates the schematic unless a cell has a layout key
    config = tomllib.loads(CONFIG.read_text())
    cells = [config.get("library", {})] + config.get("cell", [])
    return "transistors (extracted)" if any("layout" in cell for cell in cells) else "transistors (schematic)"


def run(folder):
    source = netlist_source()
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parameters, counts = block_parameters(folder, netlist_text)
    for name in ("p1_fit_pct", "limit_fit_pct"):
        if parameters[name] > FIT_LIMIT_PCT:
            raise ModelError(f"{name} is {parameters[name]:.3g}, over {FIT_LIMIT_PCT:g}")
    (folder / PARAMETERS_FILE).write_text(json.dumps(parameters, indent=2) + "\n")

    print(f"note: model parameters from block runs on {source}, p1 units d1:sp:sn = "
          f"{counts['d1']}:{counts['sp']}:{counts['sn']}")
    for figure, key, scale, text in PRINTED:
        print(f"note: {figure}: {text} ({source})")
        print(f"{figure} = {parameters[key] * scale:.6g}")

    transistor = run_step(folder / "transistor", "1n", "200p")
    model = run_step(folder / "model", "1n", "200p", parameters)
    error = response_error(transistor, model)
    for name in ("response_ms", "evt_delay_ms", "flagged"):
        if name not in model:
            raise ModelError(f"model step: no {name} measured")

    print(f"note: transistor_response_ms: step testbench on {source}")
    for value in transistor["response_ms"]:
        print(f"transistor_response_ms = {value:.6g}")
    print("note: response_ms, evt_delay_ms, flagged: the Verilog-A model in the step testbench")
    for name in ("flagged", "response_ms", "evt_delay_ms"):
        for value in model[name]:
            print(f"{name} = {value:.6g}")
    print(f"note: response_error_pct: the model against {source}, the larger of the two steps")
    print(f"response_error_pct = {error:.6g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if name not in os.environ:
                raise ModelError(f"{name} is not set")
        run(folder)
    except (ModelError, settled.RunError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
