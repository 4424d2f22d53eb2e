#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py   Block testbenches at the crossings of the ranges
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
OUT = os.path.join(ROOT, "build", "crossings")
RECORD = os.path.join(ROOT, "doc", "crossings.rst")
CONFIG = os.path.join(ROOT, "signoff", "kakdif.toml")

# name, MOS corner, supply, temperature, passives
CROSSINGS = [
    ("ff_1v08_70c", "ff", 1.08, 70, "bcs"),
    ("ss_1v32_0c",  "ss", 1.32, 0,  "wcs"),
    ("tt_wcs",      "tt", 1.20, 27, "wcs"),
    ("tt_bcs",      "tt", 1.20, 27, "bcs"),
]

# block, testbench, judged figures as (name, kind, bound)
BLOCKS = [
    ("detector", "benches/blocks/detector.sp", [("det_rest_pct", "min", 90.0)]),
    ("sense",    "benches/blocks/sense.sp",    [("sink_error_pct", "max", 30.0),
                                                ("spare_mv", "min", 50.0),
                                                ("rest_share_pct", "max", 50.0)]),
    ("bias",     "benches/blocks/bias.sp",     []),
    ("test",     "benches/blocks/test.sp",     []),
    ("event",    "benches/blocks/event.sp",    []),
]

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")
DROPPED = re.compile(r"^\s*\.(lib|temp|param\s+vdd\b)", re.IGNORECASE)


class CrossingError(Exception):
    pass


def spice_options():
    # The sign-off runs' options, because the test block's testbench stopped
    # at ss, 1.32 V, 0 C with the testbenches' own options alone.
    with open(CONFIG, "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options")
    if not options:
        raise CrossingError(f"{CONFIG}: no [spice] options")
    return options


def header(process, vdd, temp, passives):
    return "\n".join([
        f".option {spice_options()}",
        f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/models/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/models/cornerRES.lib res_{passives}",
        f".lib {MODELS}/models/cornerCAP.lib cap_{passives}",
        f".lib {MODELS}/models/cornerDIO.lib dio_{process}",
        f".temp {temp}",
        f".param vdd = {vdd}",
    ]) + "\n"


def spiceinit():
    osdi = os.path.join(MODELS, "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' '{MODELS}/models' )")
    return "\n".join(lines) + "\n"


def run(crossing, block, bench):
    name, process, vdd, temp, passives = crossing
    folder = os.path.join(OUT, name, block)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, bench)) as handle:
        lines = handle.read().splitlines(keepends=True)
    title, body = lines[0], [line for line in lines[1:] if not DROPPED.match(line)]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(title + header(process, vdd, temp, passives) + "".join(body))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"(^|\s)error\b|too small|op failed", log, re.IGNORECASE | re.MULTILINE):
        raise CrossingError(f"{name} {block}: ngspice failed, see {folder}/run.log")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CrossingError(f"{name} {block}: unreadable figure {line.strip()}") from None
    if not figures:
        raise CrossingError(f"{name} {block}: no figure printed")
    return figures


def judge(figures, rows):
    verdicts = []
    for figure, kind, bound in rows:
        if figure not in figures:
            raise CrossingError(f"figure {figure} missing")
        value = figures[figure]
        met = value <= bound if kind == "max" else value >= bound
        verdicts.append((figure, value, kind, bound, met))
    return verdicts


def main():
    blocks = [block for block in BLOCKS if len(sys.argv) < 2 or block[0] in sys.argv[1:]]
    table = []
    status = 0
    for crossing in CROSSINGS:
        for block, bench, rows in blocks:
            try:
                figures = run(crossing, block, bench)
                verdicts = judge(figures, rows)
            except CrossingError as error:
                print(f"crossings: {error}", file=sys.stderr)
                table.append((crossing[0], block, "failed to run", ""))
                status = 1
                continue
            for figure, value, kind, bound, met in verdicts:
                word = "met" if met else "missed"
                table.append((crossing[0], block, f"{figure} {value:.4g}", f"{kind} {bound:g}, {word}"))
                print(f"{crossing[0]:12s} {block:9s} {figure} = {value:.4g} ({kind} {bound:g}, {word})")
            shown = ", ".join(f"{key} {value:.4g}" for key, value in figures.items()
                              if key not in {row[0] for row in rows})
            table.append((crossing[0], block, "printed", shown))
    write_record(table)
    return status


def write_record(table):
    widths = [max(len(row[index]) for row in table + [("Crossing", "Block", "Figure", "Bound")])
              for index in range(4)]
    rule = "  ".join("=" * width for width in widths)
    lines = [
        "==============================",
        "kakdif crossings of the ranges",
        "==============================",
        "",
        "This file is generated by benches/crossings.py (make crossings) and is",
        "not edited by hand. Each block testbench ran once on the schematic at",
        "each crossing of the supply, temperature and passive ranges, outside",
        "the sign-off run. The table gives each judged figure against its bound",
        "and then every other figure that the testbench printed.",
        "",
        rule,
        "  ".join(title.ljust(width) for title, width in zip(("Crossing", "Block", "Figure", "Bound"), widths)),
        rule,
    ]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in table]
    lines += [rule, ""]
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    sys.exit(main())
