#!/usr/bin/env python3
# ==============================================================================
# drift.py                 Lock held across the temperature range
# ==============================================================================

import bisect
import dataclasses
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from calring.measure import MeasureError                     # noqa: E402
from calring.model import CODES, Loop, ModelError, ParameterError   # noqa: E402
import characterise                                          # noqa: E402
import lock                                                  # noqa: E402
import osc                                                   # noqa: E402

ENDS         = (-40.0, 125.0)
TARGETS      = (400.0, 800.0)               # MHz, N = 16 to 32
RATIOS       = range(16, 33)
F_REF        = 25.0                         # MHz
FINE         = characterise.FINE            # V, vint - vrefi at the band table's ends

# The ramp crosses the whole range in 100 us, far faster than any die can
# heat, yet 2500 reference cycles against a loop of about 1 MHz bandwidth,
# so the loop follows it as it would a slow drift and the run is on the
# safe side. The phase error that drives vint along the ramp grows with the
# ramp's rate, so the worst error printed is that of this ramp alone.
RAMP_CYCLES  = 2500
BEFORE       = 32                           # reference cycles at the start end
AFTER        = 64                           # at the other end, four lock windows
LOCK_WINDOW  = 16                           # reference cycles, count must be exact
WIDE_LOSS    = 4                            # wide cycles in a row that end lock


def header_at(header, temp, path):
    text = pathlib.Path(header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M)
    if count != 1:
        raise osc.BenchError(f"{header}: no single .temp line to set")
    path.write_text(text)
    return str(path)


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF),
                             resource.getrusage(resource.RUSAGE_CHILDREN)))


# ------------------------------------------------------------------------------
# Code held from one end to the other
# ------------------------------------------------------------------------------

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


# ------------------------------------------------------------------------------
# Oscillator between the temperature ends
# ------------------------------------------------------------------------------

def checked_table(name, table):
    table = np.asarray(table, dtype=float)
    if table.shape != (CODES, 3):
        raise MeasureError(f"{name} band table has shape {table.shape}, not ({CODES}, 3)")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError(f"{name} band table holds a value that is not a positive number")
    if np.any(np.diff(table, axis=1) <= 0):
        raise MeasureError(f"{name} band table has a code whose frequency does not rise with vint")
    return table


def parabolas(table):
    """Coefficients (a, b, c) in Hz of f = c + b x + a x^2, x = vint - vrefi in V.

    The parabola passes through the lowest, middle and highest fine settings
    (x = -FINE, 0 and +FINE), as the loop bench's preset takes it.
    """
    low, middle, high = (table[:, column] * 1e6 for column in range(3))
    return np.column_stack([(high + low - 2 * middle) / (2 * FINE * FINE),
                            (high - low) / (2 * FINE), middle])


class BandOscillator:
    """Ring frequency from the band tables of both ends, for Loop(oscillator=...).

    Each of the three fine settings of a code is taken as linear in the
    temperature between the two ends, and f against vint as the parabola
    through them. The ring current is read back as the vint offset whose
    integral converter current would give it, so at balance the band is the
    table's, and the proportional converter's current moves the ring as the
    same integral current would.
    """

    def __init__(self, parameters, cold, hot):
        cold = parabolas(checked_table("cold", cold))
        hot = parabolas(checked_table("hot", hot))
        self.cold, self.rise = cold.tolist(), (hot - cold).tolist()
        self.centre = [float(value) for value in parameters.centre_current]
        self.balance = parameters.prop_at(0.0)
        self.offsets = [float(value) for value in parameters.int_offset]
        self.currents = [float(value) for value in parameters.int_current]
        if any(b <= a for a, b in zip(self.currents, self.currents[1:])):
            raise MeasureError("integral converter current does not rise at every offset")
        self.temperature = ENDS[0]

    @property
    def temperature(self):
        return self._temperature

    @temperature.setter
    def temperature(self, value):
        if not math.isfinite(value):
            raise MeasureError("temperature is not finite")
        self._temperature = float(value)
        self._weight = (value - ENDS[0]) / (ENDS[1] - ENDS[0])

    def coefficients(self, code):
        weight = self._weight
        return [cold + weight * rise for cold, rise in zip(self.cold[code], self.rise[code])]

    def band(self, code):
        """Lowest, middle and highest fine settings of a code at the present temperature, MHz."""
        a, b, c = self.coefficients(code)
        return tuple((c + x * (b + a * x)) / 1e6 for x in (-FINE, 0.0, FINE))

    def __call__(self, code, current):
        extra = current - self.centre[code] - self.balance
        index = min(max(bisect.bisect_right(self.currents, extra) - 1, 0), len(self.currents) - 2)
        slope = ((self.currents[index + 1] - self.currents[index])
                 / (self.offsets[index + 1] - self.offsets[index]))
        offset = self.offsets[index] + (extra - self.currents[index]) / slope
        a, b, c = self.coefficients(code)
        frequency = c + offset * (b + a * offset)
        gain = (b + 2 * a * offset) / slope
        if not (frequency > 0 and gain > 0):
            raise ModelError(f"code {code} has no rising band at vint {offset:+.3f} V "
                             f"and {self._temperature:g} C")
        return frequency, gain


# ------------------------------------------------------------------------------
# Lock through a temperature ramp
# ------------------------------------------------------------------------------

class LockWatch:
    """calring_ctrl's loss-of-lock rule, fed once a reference cycle.

    Windows of LOCK_WINDOW cycles between falling reference edges must each
    count exactly LOCK_WINDOW divider edges, and wide sampled on the rising
    edges must not stay set for WIDE_LOSS cycles in a row.
    """

    def __init__(self):
        self.count = 0
        self.cycles = 0
        self.wide_run = 0
        self.lost = None

    def rising(self, wide):
        self.wide_run = self.wide_run + 1 if wide else 0
        if self.wide_run >= WIDE_LOSS and self.lost is None:
            self.lost = f"wide for {WIDE_LOSS} cycles"

    def falling(self, rises):
        self.count += rises
        self.cycles += 1
        if self.cycles == LOCK_WINDOW:
            if self.count != LOCK_WINDOW and self.lost is None:
                self.lost = f"window count {self.count}"
            self.count = self.cycles = 0


@dataclasses.dataclass
class Hold:
    n:       int
    start:   float     # C, calibration end
    code:    int
    lost:    str       # how lock or the fine range was lost, None when held
    error:   float     # worst phase error at the detector, s
    margin:  float     # least vint distance to the fine range's ends, V


def ramp_temperature(cycle, start, end, ramp=RAMP_CYCLES, before=BEFORE):
    if cycle <= before:
        return start
    return start + (end - start) * min((cycle - before) / ramp, 1.0)


def hold_through_ramp(parameters, oscillator, n, start, end, ramp=RAMP_CYCLES):
    """Calibrate n at start (C), place the loop in lock and ramp to end (C)."""
    oscillator.temperature = start
    centres = np.array([oscillator.band(code)[1] for code in range(CODES)])
    code = characterise.search_code(centres, n, F_REF)
    low, middle, high = oscillator.band(code)
    try:
        offset = lock.vint_preset(low, middle, high, n * F_REF, 0.0)
    except MeasureError as error:
        return Hold(n, start, code, f"code {code} misses the target ({error})", math.nan, math.nan)

    period = 1.0 / parameters.f_ref
    loop = Loop(parameters, oscillator=oscillator)
    loop.place_in_lock(0.0, code, n, vint_offset=offset)
    loop.advance(0.5 * period)
    watch, wide, margin = LockWatch(), 0, FINE - abs(offset)
    for cycle in range(1, BEFORE + ramp + AFTER + 1):
        oscillator.temperature = ramp_temperature(cycle, start, end, ramp)
        edge = cycle * period
        rises = 0
        for until, references in ((edge, [edge]), (edge + 0.5 * period, [])):
            for event in loop.advance(until, references):
                if event.kind == "wide":
                    wide = event.value
                elif event.value == 1:
                    rises += 1
            if references:
                watch.rising(wide)
        watch.falling(rises)
        margin = min(margin, FINE - abs(loop.state()["vint"] - parameters.vrefi))
        if margin < 0 and watch.lost is None:
            watch.lost = "vint left the fine range"
        if watch.lost is not None:
            break

    errors = [abs(error) for _, error in loop.comparisons()]
    if not errors:
        raise MeasureError(f"n = {n}: no phase comparison in the ramp")
    return Hold(n, start, code, watch.lost, max(errors), margin)


def worst_of(holds):
    """Whether every ramp held, the worst phase error (s) and the least vint margin (V)."""
    holds = list(holds)
    if not holds:
        raise MeasureError("no ramp to judge")
    for hold in holds:
        if not (hold.lost is not None or (math.isfinite(hold.error) and math.isfinite(hold.margin))):
            raise MeasureError(f"n = {hold.n} from {hold.start:g} C: a figure is not finite")
    held = all(hold.lost is None and hold.margin >= 0 for hold in holds)
    judged = [hold for hold in holds if math.isfinite(hold.error)]
    if not judged:
        raise MeasureError("no ramp reached its first phase comparison")
    return (held, max(hold.error for hold in judged), min(hold.margin for hold in judged))


def temperature_hold(parameters, cold, hot, ratios=RATIOS, ramp=RAMP_CYCLES):
    """Every ratio calibrated at each end and ramped to the other; a Hold each."""
    oscillator = BandOscillator(parameters, cold, hot)
    return [hold_through_ramp(parameters, oscillator, n, start, end, ramp)
            for start, end in (ENDS, ENDS[::-1]) for n in ratios]


# ------------------------------------------------------------------------------
# Loop blocks at one end
# ------------------------------------------------------------------------------
# The pumps, filter and detector are run with the model bench's decks at the
# end nearest the corner's own temperature, beside that end's band decks.
# The divider decks are left out because the ramp never restarts the
# divider, so its latency is set to zero and never read.

EXTRA_DECKS = ("pump", "comply", "filter", "pfd")


def loop_parameters(folder, fields, vdd):
    """NoiselessParameters from the band step's fields and the filter and detector runs."""
    return characterise.NoiselessParameters(**dict(
        fields, **characterise.filter_and_detector(folder, vdd), divider_latency=0,
        ring_noise_1mhz=None, ring_flicker_corner=None, noise=[]))


def loop_end_run(header, netlist, folder, vdd, corner, spent):
    """Band table (MHz) and loop parameters at one end, in one schedule."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = (str(pathlib.Path(path).resolve()) for path in (header, netlist))
    chain, rest = characterise.block_steps(header, netlist, folder, vdd, corner)
    steps = chain + [step for step in rest if step.name in ("filter", "pfd")]
    results = characterise.run_steps(steps, characterise.JOBS, spent)
    fields, extra = results["band"]
    return extra["bands"] / 1e6, loop_parameters(folder, fields, vdd)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    # Yields to the lock bench's transistor runs, the longest chain in CI
    os.nice(10)
    header, netlist, folder, vdd = osc.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    work = pathlib.Path(folder)
    loop_end = min(ENDS, key=lambda temp: abs(temp - characterise.temperature_of(header)))

    tables, spent = {}, {}
    for temp in ENDS:
        run = work / f"t{temp:g}"
        run.mkdir(parents=True, exist_ok=True)
        at = header_at(header, temp, run / "header.spice")
        if temp == loop_end:
            tables[temp], parameters = loop_end_run(at, netlist, run, vdd, corner, spent)
            parameters.to_json(run / "parameters.json")
        else:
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

    model_start = cpu_seconds()
    holds = temperature_hold(parameters, cold, hot)
    for hold in holds:
        if hold.lost is not None:
            print(f"drift.py: n = {hold.n} on code {hold.code} from {hold.start:g} C: {hold.lost}",
                  file=sys.stderr)
    held, error, margin = worst_of(holds)
    model_cpu = cpu_seconds() - model_start
    print(f"temperature_hold = {int(held)}")
    print(f"hold_error_ps = {error * 1e12:.4g}")
    print(f"hold_vint_margin_mv = {margin * 1e3:.4g}")
    print(f"hold_loop_end_c = {loop_end:g}")
    print(f"hold_decks_cpu_s = {sum(spent.get(name, 0.0) for name in EXTRA_DECKS):.0f}")
    print(f"hold_model_cpu_s = {model_cpu:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (osc.BenchError, characterise.CharacteriseError, MeasureError, ModelError,
            ParameterError, OSError, ValueError) as error:
        print(f"drift.py: {error}", file=sys.stderr)
        sys.exit(1)
