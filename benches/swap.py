#!/usr/bin/env python3
# ==============================================================================
# swap.py                  Loop bring-up with behavioural stand-ins
# ==============================================================================
"""Run the lock bench's loop at one corner with chosen blocks behavioural.

Used while bringing the loop up one transistor block at a time; it is not a
signoff bench.
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import header     # noqa: E402
import lock       # noqa: E402

CELLS = ["bias", "refbuf", "pfd", "pump_p", "pump_i", "v2i_p", "v2i_i", "ico", "div23", "postdiv", "outbuf"]
STAND_INS = {"bias": "bias", "pfd": "pfd", "pump_p": "pumps", "pump_i": "pumps",
             "v2i_p": "v2i", "v2i_i": "v2i", "ico": "ico", "divider": "divider"}


def netlist(behavioural):
    parts = []
    for cell in CELLS:
        if cell not in behavioural:
            parts.append((ROOT / "cells" / f"{cell}.spice").read_text())
    for name in sorted({STAND_INS[block] for block in behavioural}):
        parts.append((ROOT / "benches" / "behav" / f"{name}.spice").read_text())
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(header.CORNERS))
    parser.add_argument("--code", type=int, help="preset code; without it the band search picks one")
    parser.add_argument("--vint", type=float, default=1.08)
    parser.add_argument("--behavioural", default="")
    parser.add_argument("--settle", type=float, default=4e-6)
    parser.add_argument("--work", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)

    behavioural = [name for name in args.behavioural.split(",") if name]
    unknown = [name for name in behavioural if name not in STAND_INS]
    if unknown:
        raise SystemExit(f"swap: no stand-in for {', '.join(unknown)}")

    args.work.mkdir(parents=True, exist_ok=True)
    head = args.work / "header.spice"
    head.write_text(header.header(args.corner))
    cells = args.work / "cells.spice"
    cells.write_text(netlist(set(behavioural) - {"divider"}))
    env = {"header": str(head), "netlist": str(cells), "vdd": header.CORNERS[args.corner][5],
           "corner": args.corner}
    if "divider" in behavioural:
        # The stand-in divider sits in place of cells/divider.spice
        env["divider"] = str(ROOT / "benches" / "behav" / "divider.spice")
    if "ico" in behavioural:
        env["kick"] = "v(xcore.xico.cycles)=0"
    lock.LOOP_MAX = args.settle
    if args.code is None:
        band, probes = lock.preset(args.work, env)
        code, probe = band["code"], probes[-1]
    else:
        code, probe = args.code, lock.pre_run(args.work, env, args.code, args.vint, 0)
    figures = lock.whole_loop(args.work, env, code, probe)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
