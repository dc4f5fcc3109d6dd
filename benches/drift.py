#!/usr/bin/env python3
# ==============================================================================
# drift.py                 Lock held across the temperature range
# ==============================================================================

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from calring.measure import MeasureError    # noqa: E402
import characterise                         # noqa: E402
import osc                                  # noqa: E402

ENDS    = (-40.0, 125.0)
TARGETS = (400.0, 800.0)                    # MHz, N = 16 to 32


def header_at(header, temp, path):
    text = pathlib.Path(header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
    if count != 1:
        raise osc.BenchError(f"{header}: no single .temp line to set")
    path.write_text(text)
    return str(path)


def hold_margins(calibrated, held):
    """Fine range left, in % of f, when a code chosen at one end is held to the other.

    A target between the centres of codes c and c + 1 at calibration ends on
    code c, so the held band must still reach from f_mid(c) up to f_mid(c + 1)
    of the calibration temperature. Only codes that a 400 to 800 MHz target
    can select are judged.
    """
    margins = []
    for code in range(63):
        low, high = calibrated[code, 1], calibrated[code + 1, 1]
        if high < TARGETS[0] or low > TARGETS[1]:
            continue
        below = (low - held[code, 0]) / low * 100
        above = (held[code, 2] - high) / low * 100
        margins.append(min(below, above))
    if not margins:
        raise MeasureError("no code reaches the 400 to 800 MHz targets")
    return min(margins)


def main():
    # Yields to the lock bench's transistor runs, the longest chain in CI
    os.nice(10)
    header, netlist, folder, vdd = osc.environment()
    work = pathlib.Path(folder)
    tables = {}
    for temp in ENDS:
        run = work / f"t{temp:g}"
        run.mkdir(parents=True, exist_ok=True)
        at = header_at(header, temp, run / "header.spice")
        tables[temp] = characterise.band_table(at, netlist, run, vdd)

    cold, hot = tables[ENDS[0]], tables[ENDS[1]]
    figures = {
        "hold_cold_to_hot_pct": hold_margins(cold, hot),
        "hold_hot_to_cold_pct": hold_margins(hot, cold),
        "drift_code_32_pct": (hot[32, 1] / cold[32, 1] - 1) * 100,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {characterise.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (osc.BenchError, characterise.CharacteriseError, MeasureError, OSError,
            ValueError) as error:
        print(f"drift.py: {error}", file=sys.stderr)
        sys.exit(1)
