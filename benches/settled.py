#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settled.py   Small-signal runs from a settled operating point
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*) = (\S+)\s*$")
FAILURES = ["simulation(s) aborted", "timestep too small", "transient op started", "transient op failed",
            "no convergence", "iteration limit reached", "singular matrix", "error"]


class RunError(Exception):
    pass


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------

def write_spiceinit(folder):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {models / name}.osdi" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(folder, name, bench, nodesets=None):
    title, *body = bench.read_text().splitlines()
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    if nodesets:
        lines.append(f".include {nodesets}")
    (folder / name).write_text("\n".join(lines + body) + "\n")


def ngspice(folder, deck, defines):
    command = ["ngspice", "-b", *[f"-D{item}" for item in defines], deck]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / deck).with_suffix(".log").write_text(log)
    lowered = log.lower()
    found = [text for text in FAILURES if text in lowered]
    if result.returncode != 0 or found:
        raise RunError(f"{deck}: ngspice exit {result.returncode}, log says: {', '.join(found) or 'nothing'}")
    return log


# ---------------------------------------------------------------------------
# Settled levels
# ---------------------------------------------------------------------------

def last_levels(raw):
    lines = raw.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise RunError(f"{raw.name}: not an ASCII raw file") from None

    names = [line.split()[1] for line in lines[start:start + count]]
    kinds = [line.split()[2] for line in lines[start:start + count]]
    fields = " ".join(lines[values:]).split()
    points = len(fields) // (count + 1)
    if points < 1 or len(fields) != points * (count + 1):
        raise RunError(f"{raw.name}: {len(fields)} fields do not make whole points of {count} vectors")
    last = fields[-count:]

    # Internal nodes of the compact models are left to the solver
    levels = {}
    for name, kind, value in zip(names, kinds, last):
        if kind == "voltage" and "#" not in name:
            levels[name] = float(value)
    return levels


def write_nodesets(path, levels):
    lines = [f".nodeset {name}={value!r}" for name, value in sorted(levels.items())]
    path.write_text("* nodesets from the settling run, written by settled.py\n" + "\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# One case: settling run, then the small-signal run
# ---------------------------------------------------------------------------

def channel_nodesets(path):
    # The testbenches' nodesets name the channel's nodes under xdut, where
    # these decks place its blocks at the top.
    text = (ROOT / "benches/nodesets.sp").read_text()
    path.write_text(text.replace("v(xdut.", "v("))


def run_case(folder, bench, defines):
    options = dict(item.split("=", 1) for item in defines)
    figure = options.get("figure")
    if not figure:
        raise RunError(f"case {' '.join(defines)}: no figure= given")

    # power-up and settling, where the channel's nodesets are too far off
    if options.get("start") == "settle":
        write_deck(folder, f"{figure}.settle.sp", bench)
        ngspice(folder, f"{figure}.settle.sp", ["settle", f"raw={figure}.raw", *defines])
        levels = last_levels(folder / f"{figure}.raw")
        if "v(a)" not in levels:
            raise RunError(f"{figure}.raw: no v(a)")
        write_nodesets(folder / f"{figure}.nodeset", levels)
    else:
        levels = None
        channel_nodesets(folder / f"{figure}.nodeset")

    # operating point and small-signal analysis
    write_deck(folder, f"{figure}.sp", bench, f"{figure}.nodeset")
    log = ngspice(folder, f"{figure}.sp", defines)
    values = dict(match.groups() for match in map(FIGURE.match, log.splitlines()) if match)
    for name in (figure, "op_a"):
        if name not in values:
            raise RunError(f"{figure}.sp: no {name} printed")
    if levels:
        shift = (float(values["op_a"]) - levels["v(a)"]) * 1e3
        print(f"note: {figure}: node A at {float(values['op_a']):.6f} V, {shift:+.3g} mV from the settled level")
    else:
        print(f"note: {figure}: node A at {float(values['op_a']):.6f} V, from the channel's nodesets")
    print(f"{figure} = {values[figure]}")


def main(arguments):
    if len(arguments) < 2:
        print("usage: settled.py DECK figure=NAME[,NAME=VALUE...] ...", file=sys.stderr)
        return 2
    bench = ROOT / arguments[0]
    cases = [case.split(",") for case in arguments[1:]]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    write_spiceinit(folder)
    try:
        for defines in cases:
            run_case(folder, bench, [item for item in defines if item])
    except (RunError, KeyError, OSError, ValueError) as error:
        print(f"settled.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
