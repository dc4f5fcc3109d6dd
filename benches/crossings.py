#!/usr/bin/env python3
# ==============================================================================
# crossings.py             Record of the benches at the crossings
# ==============================================================================
"""Collect the runs of make crossings into one record.

A run is build/cross-BLOCK-CROSSING. A deck that failed leaves deck.log and no
run.log, and a bench that failed leaves its folder with a .tmp suffix. Every
missing or failed run is named in the record and makes the exit status 1.
"""

import argparse
import pathlib
import re
import sys

from results import revision

ROOT = pathlib.Path(__file__).resolve().parent.parent
ALARM = re.compile(r"^(FAIL|ERROR)\b.*")
# name = value, with the measure's own from=, to=, trig= or targ= after it
FIGURE = re.compile(r"^([a-z][a-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan|inf)(\s+[a-z]+=.*)?$")


def read_run(folder):
    """State ('ok', 'failed' or 'missing'), figures and FAIL or ERROR lines of one run."""
    candidates = [folder / "run.log", folder / "deck.log", folder.with_name(folder.name + ".tmp") / "run.log"]
    log = next((path for path in candidates if path.is_file()), None)
    if log is None:
        return "missing", {}, []
    figures, alarms = {}, []
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
        elif ALARM.match(line):
            alarms.append(line)
    state = "ok" if log == candidates[0] and not alarms and figures else "failed"
    if state == "failed" and not alarms:
        alarms = [f"last line: {lines[-1]}" if lines else "empty log"]
    return state, figures, alarms


def record(build, crossings, blocks):
    lines = [f"Benches at the crossings, written by benches/crossings.py from make crossings ({revision()})",
             "",
             "A crossing is corner_temperature_supply_passives: transistor corner, C, V and the",
             "resistor and capacitor corner of the kit.", ""]
    status = 0
    for block in blocks:
        runs = {crossing: read_run(build / f"cross-{block}-{crossing}") for crossing in crossings}
        lines.append(f"{block}")
        lines.append("  " + f"{'run':<34s}" + "".join(f"{crossing:>20s}" for crossing in crossings))
        lines.append("  " + f"{'state':<34s}" + "".join(f"{runs[c][0]:>20s}" for c in crossings))
        names = []
        for crossing in crossings:
            names += [name for name in runs[crossing][1] if name not in names]
        for name in names:
            lines.append("  " + f"{name:<34s}" + "".join(f"{runs[c][1].get(name, '-'):>20s}" for c in crossings))
        for crossing in crossings:
            state, figures, alarms = runs[crossing]
            if state != "ok":
                status = 1
            lines += [f"  {crossing}: {alarm}" for alarm in alarms]
        lines.append("")
    return "\n".join(lines), status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("crossings", nargs="+")
    parser.add_argument("--blocks", nargs="+", required=True)
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build")
    parser.add_argument("-o", "--output", type=pathlib.Path)
    args = parser.parse_args(argv)
    text, status = record(args.build, args.crossings, args.blocks)
    print(text)
    if args.output:
        args.output.write_text(text + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
