#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# light_share.py   Largest light share on p1's well, each corner
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
import textwrap

CONFIG = "signoff/kakdif.toml"
STEP = 0.001
TARGET = 0.005
FIRST_UP = 5
LAST_UP = 160
MAX_RUNS = 12
DELAY_LIMIT_MS = 5.0
RECORD = "doc/light.rst"
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class SearchError(Exception):
    pass


LEVELS = set()


def netlist_level(text, corner):
    # signoff sim names the netlists that it simulated on its last line
    line = next((row for row in text.splitlines() if row.startswith("Not a sign-off.")), None)
    if line is None:
        raise SearchError(f"no netlist line from the light testbench at {corner}")
    return "schematic" if line.startswith("Not a sign-off. Schematic of") else "extracted core"


# ---------------------------------------------------------------------------
# One light testbench run
# ---------------------------------------------------------------------------

def figures(text, corner):
    line = next((row for row in text.splitlines() if row.startswith(f"light {corner} ")), None)
    if line is None:
        raise SearchError(f"no figure line from the light testbench at {corner}")
    values = {}
    for name, low, high in re.findall(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?", line.split(":", 1)[1]):
        values[name] = (float(low), float(high or low))
    return values


def holds(corner, step, flags, log):
    share = round(step * STEP, 6)
    command = ["signoff", "sim", CONFIG, "light", "--corner", corner, "--samples", "0",
               "--at", f"share={share}", *flags]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}\n")
    values = figures(result.stdout, corner)
    LEVELS.add(netlist_level(result.stdout, corner))
    if "flagged" not in values or "evt_delay_ms" not in values:
        raise SearchError(f"{corner}, share {share}: flagged or evt_delay_ms missing")
    kept = values["flagged"][0] == 2 and values["evt_delay_ms"][1] < DELAY_LIMIT_MS
    print(f"light_share.py: {corner} share {share * 100:.1f}%: "
          f"flagged {values['flagged'][0]:g}, worst delay {values['evt_delay_ms'][1]:.3g} ms, "
          f"{'kept' if kept else 'lost'}", flush=True)
    return kept


# ---------------------------------------------------------------------------
# Search in steps of 0.1%
# ---------------------------------------------------------------------------

def search(corner, flags, log):
    runs = 0

    def run(step):
        nonlocal runs
        runs += 1
        return holds(corner, step, flags, log)

    if not run(0):
        return None, 0, runs

    # Upward by doubling, then halving between the last kept and the first lost share
    kept, lost = 0, None
    step = FIRST_UP
    while step <= LAST_UP and runs < MAX_RUNS:
        if run(step):
            kept, step = step, step * 2
        else:
            lost = step
            break
    while lost is not None and lost - kept > 1 and runs < MAX_RUNS:
        middle = (kept + lost) // 2
        if run(middle):
            kept = middle
        else:
            lost = middle
    return kept, lost, runs


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------

def percent(step):
    return f"{step * STEP * 100:.1f}%"


def write_record(results, netlist):
    rows = []
    for corner, (kept, lost, runs) in results.items():
        if kept is None:
            largest, failing = "none", "0.0% (no light)"
        else:
            largest = percent(kept)
            failing = percent(lost) if lost is not None else f"none up to {percent(LAST_UP)}"
            if lost is not None and lost - kept > 1:
                largest += " (run limit)"
        meets = "yes" if kept is not None and kept * STEP >= TARGET - 1e-12 else "no"
        rows.append((corner, largest, failing, str(runs), meets))

    header = ("Corner", "Largest share kept", "First share lost", "Runs", "At least 0.5%")
    widths = [max(len(row[index]) for row in [header, *rows]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    table = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    table += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    table.append(rule)
    lost_dark = [corner for corner, (kept, _, _) in results.items() if kept is None]
    dark_note = ""
    if lost_dark:
        dark_note = "\n" + textwrap.fill(f"At {' and '.join(lost_dark)} the main function is lost already "
                                         "without light on the well, so no share is kept there.", 76) + "\n"

    text = f""".. Generated by make light (benches/light_share.py). Edits are overwritten.

==================
Light on p1's well
==================

1. Share of the photocurrent drawn from G
=========================================

p1's n-well is tied to G, so light on the well makes a junction photocurrent
that pulls G towards VSS. The light testbench is the step testbench with a
current from G to VSS that is a fixed share of the photocurrent (parameter
share). The main function is kept when both steps are flagged and both event
delays are under 5 ms. The share was searched in steps of 0.1% by doubling
from 0.5% and then halving the interval, with at most {MAX_RUNS} runs a corner,
so the result assumes that a larger share never restores the main function.
The table below lists the light testbench on the {netlist}, with no mismatch.

{chr(10).join(table)}
{dark_note}
The shield and the VDD n-well ring of the drawn core must keep the light on
p1's well under the share kept at every corner. The design budget asks for a
share of at least 0.5% at every corner.
"""
    with open(RECORD, "w") as handle:
        handle.write(text)


def main():
    parser = argparse.ArgumentParser(description="Largest light share on p1's well that keeps the main function")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic of the core")
    parser.add_argument("--log", default="build/light.log")
    options = parser.parse_args()
    flags = ["--schematic"] if options.schematic else []

    results = {}
    with open(options.log, "w") as log:
        try:
            for corner in options.corners.split(","):
                results[corner] = search(corner, flags, log)
        except SearchError as error:
            print(f"light_share.py: error: {error} (see {options.log})", file=sys.stderr)
            return 1
    if len(LEVELS) != 1:
        print(f"light_share.py: error: runs on more than one netlist level: {', '.join(sorted(LEVELS))}",
              file=sys.stderr)
        return 1
    write_record(results, LEVELS.pop())
    for corner, (kept, lost, runs) in results.items():
        largest = "none" if kept is None else percent(kept)
        print(f"{corner}: largest share kept {largest}, in {runs} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
