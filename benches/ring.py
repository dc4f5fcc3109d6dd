#!/usr/bin/env python3
# ==============================================================================
# ring.py                  Ring bench: ico alone at its top code
# ==============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from calring.measure import MeasureError, edges, frequency, mean, read_wrdata  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from osc import BenchError, environment, simulate  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CODE            = 63
REFERENCE       = 20e-6                 # A, sunk from ib as the bias does
REPLICA_V       = 0.65                  # V, pump diodes' level on irp and iri
CLOCK_LOAD      = 40e-15                # F, divider's first cell, postdiv and gate
STEPS_PER_CYCLE = 50

# vring settles over the first periods after the kick. From the tenth period
# on, the schematic's period stays within 0.1 % of its final value.
SKIPPED         = 10
COUNTED         = 20
MARGIN          = 1.5                   # periods past the last counted edge
SPREAD          = 0.02                  # allowed period spread in the window

# First bounds, MHz, wide enough for a drawn ring at half the schematic's speed
BOUNDS          = (400.0, 1700.0)
ATTEMPTS        = 3


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def plan(lower, upper, folder, attempt):
    """Time step and stop time of a run whose clock lies between lower and upper, MHz."""
    if not 0 < lower < upper:
        raise BenchError(f"bounds {lower:g} to {upper:g} MHz are not ordered and positive")
    return {"lower": lower, "upper": upper,
            "tmax": 1.0 / (STEPS_PER_CYCLE * upper * 1e6),
            "tstop": (SKIPPED + COUNTED + MARGIN) / (lower * 1e6),
            "file": os.path.join(folder, f"ring_{attempt}.txt")}


def deck(header, netlist, vdd, run):
    code = "".join(f"Vd{bit}   d{bit} 0 {vdd if (CODE >> bit) & 1 else 0}\n" for bit in range(6))
    return f"""\
ring bench: ico alone at code {CODE}, {REFERENCE * 1e6:g} uA reference, no converter current
.include {header}
.include {netlist}

Vdd   vdd 0 {vdd}
Ven   en  0 {vdd}
{code}
Iref  ib  0 dc {REFERENCE:g}
Virp  irp 0 dc {REPLICA_V}
Viri  iri 0 dc {REPLICA_V}
Cclk  clk 0 {CLOCK_LOAD:g}

Xico  en d0 d1 d2 d3 d4 d5 ib irp iri vring clk vdd 0  ico

.ic v(xico.n0)=0
.option method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {run['tmax']:.4g} {run['tstop']:.4g} 0 {run['tmax']:.4g}
wrdata {run['file']} v(clk) v(vring)
.endc

.end
"""


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def evaluate(run, vdd):
    """Frequency (MHz) and mean vring over the counted window.

    Returns None with new bounds when the run was too short or its step too
    coarse for the clock it found.
    """
    wave = read_wrdata(run["file"], ["v(clk)", "v(vring)"])
    time, clock = wave["time"], wave["v(clk)"]
    rising = edges(time, clock, vdd / 2, "rise")
    if len(rising) < SKIPPED + COUNTED + 1:
        if len(rising) >= 2:
            guess = 1e-6 / np.max(np.diff(rising))
        else:
            guess = run["lower"] / 3
        return None, (min(run["lower"] / 1.5, 0.8 * guess), run["upper"])

    counted = rising[SKIPPED:SKIPPED + COUNTED + 1]
    cycles = np.diff(counted)
    if np.ptp(cycles) > SPREAD * np.mean(cycles):
        raise MeasureError(f"periods in the window spread by {np.ptp(cycles) * 1e12:.1f} ps "
                           f"around {np.mean(cycles) * 1e12:.1f} ps: the ring has not settled")

    mhz = frequency(time, clock, vdd / 2, start=counted[0], stop=counted[-1]) / 1e6
    if mhz > run["upper"]:
        return None, (run["lower"], 1.2 * mhz)
    return {"ftop_mhz": mhz,
            "vring_v": mean(time, wave["v(vring)"], counted[0], counted[-1])}, None


def measure(header, netlist, folder, vdd):
    bounds = BOUNDS
    for attempt in range(1, ATTEMPTS + 1):
        run = plan(*bounds, folder, attempt)
        simulate(folder, f"ring_{attempt}", deck(header, netlist, vdd, run), [run["file"]])
        result, bounds = evaluate(run, vdd)
        if result is not None:
            return result
    raise MeasureError(f"no {COUNTED} settled periods after {ATTEMPTS} attempts")


def main():
    header, netlist, folder, vdd = environment()
    result = measure(header, netlist, folder, vdd)
    for name, value in result.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.5g}")
    spent = os.times()
    print(f"cpu_s = {spent.children_user + spent.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"ring.py: {error}", file=sys.stderr)
        sys.exit(1)
