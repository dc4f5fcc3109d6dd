#!/usr/bin/env python3
# ==============================================================================
# pump.py                  Detector and pump bench: static phase error, spur
# ==============================================================================

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from calring.measure import MeasureError, edges, mean  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_REF           = 25e6
PERIOD          = 1.0 / F_REF
TARGETS         = {16: 400e6, 32: 800e6}
FINE            = {"lo": -0.35, "mid": 0.0, "hi": 0.35}     # vint - vrefi, V
PROBE           = {0: (250e6, 450e6), 40: (700e6, 1300e6)}   # code: Hz either side
UNITS           = 15                                         # DAC minimum current, LSBs
ATTEMPTS        = 3                                          # reruns of a ring point
BRACKETS        = 6                                          # bracket runs
FIRST_GUESS     = {"tt": {16: 3, 32: 28},                    # nominal band codes
                   "ss": {16: 4, 32: 33},
                   "ff": {16: 2, 32: 23}}

RING_STEPS      = 40                                         # per ring cycle
RING_SKIP       = 2                                          # start-up cycles
RING_COUNTED    = 4
RING_SPREAD     = 0.10                                       # period spread allowed
RING_MARGIN     = 0.15                                       # either side of a guess
K_ICO_STEP      = 40e-6                                      # A, either side

SIDE            = 150e-12                                    # div after ref, second offset
REPEATS         = 2                                          # cycles per offset
SIDE_TOLERANCE  = 2e-18                                      # C, aligned charge
EXTRAPOLATION   = 4                                          # spans, zero crossing
WIDENINGS       = 2                                          # reruns of a far zero
WIDE_MARGIN     = 1.25                                       # side beyond the far zero
WIDEST          = 4e-9                                       # s, largest side
FIRST_EDGE      = 10e-9
EDGE_TIME       = 200e-12
PUMP_TMAX       = 2e-9
BREAK_STEP      = 40e-12                                     # after each rising edge
BREAK_COUNT     = 35
HOLD_OHMS       = 100                                        # vint hold, charge run
FLOAT_OHMS      = 10e6                                       # vint hold, spur run
SPUR_CYCLES     = 4                                          # first spur run
SPUR_ATTEMPTS   = 3                                          # cycles double each time
SPUR_AGREEMENT  = 0.15                                       # last two cycles

# Every deck skips the plain Newton attempt at the operating point (noopiter).
# It failed on every run of the bench in CI, about 100 iterations each time,
# and the gmin stepping that follows starts afresh either way. The ring and
# charge waveforms compared with and without it were equal to the last digit.


class BenchError(Exception):
    pass


class FarZero(MeasureError):
    """A zero of the net charge too far outside the offsets run to trust."""

    def __init__(self, zero, message):
        super().__init__(message)
        self.zero = zero


# ------------------------------------------------------------------------------
# Measurement routines
# ------------------------------------------------------------------------------

def _samples(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise MeasureError(f"time and value differ in shape ({time.shape}, {value.shape})")
    if len(time) < 3:
        raise MeasureError(f"{len(time)} samples, at least 3 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def _clip(time, value, start, stop):
    """Samples inside [start, stop], with both ends interpolated in."""
    if not start < stop:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    clipped = np.concatenate(([start], time[inside], [stop]))
    return clipped, np.interp(clipped, time, value)


def charge(time, current, start, stop):
    """Charge in coulombs carried by current over [start, stop], trapezoidal."""
    time, current = _samples(time, current)
    time, current = _clip(time, current, start, stop)
    return float(np.sum((current[1:] + current[:-1]) * np.diff(time)) / 2)


def fourier_component(time, value, frequency, start, stop):
    """Peak amplitude of the component at frequency over [start, stop].

    The window must hold a whole number of periods. Between samples the
    waveform is taken as linear, so the integral is exact for that shape.
    A settled waveform ends the window where it began, so the line between
    the two ends is taken as drift and removed first.
    """
    time, value = _samples(time, value)
    if not frequency > 0:
        raise MeasureError(f"frequency {frequency} is not positive")
    periods = (stop - start) * frequency
    if periods < 0.999 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"window holds {periods:.4f} periods, not a whole number")
    time, value = _clip(time, value, start, stop)
    value = value - (value[0] + (value[-1] - value[0]) * (time - start) / (stop - start))
    omega = 2 * math.pi * frequency
    step = np.diff(time)
    slope = np.diff(value) / step
    # Exact integral of (a + b t) exp(-j w t) over each interval
    left = np.exp(-1j * omega * time[:-1])
    right = np.exp(-1j * omega * time[1:])
    piece = (1j / omega) * (value[1:] * right - value[:-1] * left) \
        + (slope / omega ** 2) * (right - left)
    return 2 * abs(np.sum(piece)) / (stop - start)


def zero_crossing(offsets, charges):
    """Offset at which the net charge per cycle is zero.

    The charge must rise with the offset (a later divider edge gives more up
    current). The zero is interpolated between the two points that bracket it,
    or extrapolated from the two end points nearest it. A zero more than
    EXTRAPOLATION spans outside the offsets run is refused.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or len(offsets) < 2:
        raise MeasureError("at least two offsets with one charge each are needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("offsets or charges are not finite")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two runs share one offset")
    if np.any(np.diff(charges) <= 0):
        raise MeasureError("net charge does not rise with the divider's delay")

    above = np.nonzero(charges >= 0)[0]
    if len(above) and 0 < above[0]:
        low, high = above[0] - 1, above[0]
    elif len(above) == 0:
        low, high = len(offsets) - 2, len(offsets) - 1
    else:
        low, high = 0, 1
    zero = offsets[low] - charges[low] * (offsets[high] - offsets[low]) / (charges[high] - charges[low])
    span = offsets[-1] - offsets[0]
    if zero < offsets[0] - EXTRAPOLATION * span or zero > offsets[-1] + EXTRAPOLATION * span:
        raise FarZero(float(zero), f"zero at {zero * 1e12:.0f} ps lies over {EXTRAPOLATION} spans "
                      "outside the offsets run")
    return float(zero)


def spur_dbc(k_ico, current, f_ref=F_REF):
    """Reference sideband in dBc from a narrow-band FM of peak K_ico * |I_1|."""
    for name, value in (("K_ico", k_ico), ("I_1", current), ("f_ref", f_ref)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise MeasureError(f"{name} is not a finite number")
    if k_ico <= 0:
        raise MeasureError(f"K_ico of {k_ico:.3g} Hz/A is not positive")
    if f_ref <= 0:
        raise MeasureError(f"f_ref of {f_ref:.3g} Hz is not positive")
    if current == 0:
        raise MeasureError("I_1 is zero")
    return 20 * math.log10(k_ico * abs(current) / (2 * f_ref))


def largest(values):
    """Largest magnitude of a set of signed values."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(np.max(np.abs(values)))


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not header or header[0] != "time" or table.shape[1] != len(header) or table.shape[0] < 3:
        raise MeasureError(f"{path}: unexpected table ({' '.join(header)})")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    return {name: table[:, header.index(name)] for name in ["time", *names]}


# ------------------------------------------------------------------------------
# Environment and ngspice
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    header, netlist, folder = (pathlib.Path(os.environ[name]).resolve() for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} not found")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header.read_text(), re.M)
        if not found:
            raise BenchError("supply not given by SIGNOFF_VDD or the header")
        vdd = found.group(1)
    switch = re.search(r"^\s*\.param\s+mc_mm_switch\s*=\s*([0-9.]+)", header.read_text(), re.I | re.M)
    sample = bool(os.environ.get("SIGNOFF_SEED")) and switch is not None and float(switch.group(1)) == 1
    return {"header": header, "netlist": netlist, "folder": folder, "vdd": float(vdd), "cpu": 0.0,
            "sample": sample, "corner": os.environ.get("SIGNOFF_CORNER", "")}


def simulate(env, name, text, outputs):
    deck = env["folder"] / f"{name}.sp"
    log = env["folder"] / f"{name}.log"
    deck.write_text(text)
    for path in outputs:
        if path.exists():
            path.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=env["folder"],
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    env["cpu"] += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    text = log.read_text(errors="replace") if log.exists() else ""
    trouble = re.search(r"^\s*error.*$|^.*(timestep too small|singular matrix|aborted).*$", text,
                        re.I | re.M)
    if result.returncode != 0 or trouble:
        detail = trouble.group(0).strip() if trouble else result.stderr.strip()[-300:]
        raise BenchError(f"ngspice failed on {name}.sp: {detail or 'exit ' + str(result.returncode)}")
    for path in outputs:
        if not path.is_file():
            raise BenchError(f"{name}.sp wrote no {path.name}")


def code_lines(vdd):
    return "".join(f"Vd{bit}  d{bit}_s 0 dc 0\nRd{bit}  d{bit}_s d{bit} 1k\n" for bit in range(6))


def code_alters(code, vdd):
    return [f"alter Vd{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(6)]


# ------------------------------------------------------------------------------
# Ring runs: band codes, the 800 MHz setting and K_ico
# ------------------------------------------------------------------------------

def ring_deck(env, title, runs):
    vdd = env["vdd"]
    lines = [f"pump bench: ring frequency, {title}", f"""\
.include {env['header']}
.include {env['netlist']}

Vdd    vdd 0 {vdd}

* Blocks as joined in the core, pumps idle
Xbias  en ib_ico ib_vp ib_vi vrefp vrefi vdd 0                  bias
Xvp    en vprop vrefp ib_vp vring vdd 0                         v2i_p
Xvi    en vint vrefi ib_vi vring vdd 0                          v2i_i
Xico   en d0 d1 d2 d3 d4 d5 ib_ico irp iri vring clk vdd 0      ico
Xpp    en up upb dn dnb irp vprop vrefp vdd 0                   pump_p
Xpi    en up upb dn dnb iri preset vrefi vint vdd 0             pump_i

* Detector outputs and preset at rest
Vup    up  0 0
Vupb   upb 0 {vdd}
Vdn    dn  0 0
Vdnb   dnb 0 {vdd}
Vpre   preset 0 0

* Integral input at vrefi plus the fine setting
Efine  vcopy 0 vrefi 0 1
Vfine  vset vcopy dc 0
Rfine  vset vint 1k

* Test current into the ring supply, for K_ico
Ik     vdd vring dc 0

* Estimated loads: divider, post divider and output gate on clk, wires
Cclk   clk   0 40f
Cvr    vring 0 10f
Cvp    vprop 0 6f
Cvi    vint  0 6f
Cirp   irp   0 6f
Ciri   iri   0 6f

Ven    en_s 0 {vdd}
Ren    en_s en 1k
{code_lines(vdd)}
.ic v(xico.n0)=0
.option method=trap klu noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames"""]
    for run in runs:
        tmax = 1.0 / (RING_STEPS * run["fmax"])
        tstop = (RING_SKIP + RING_COUNTED + 1.5) / run["fmin"]
        lines += code_alters(run["code"], vdd)
        lines.append(f"alter Vfine dc={run['fine']:.5f}")
        lines.append(f"alter Ik dc={run['extra']:.5e}")
        lines.append(f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}")
        lines.append(f"wrdata {run['file'].name} v(clk) v(vring)")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def ring_frequency(path, vdd):
    """Frequency and mean vring over the counted cycles of one ring run."""
    wave = read_table(path, ["v(clk)", "v(vring)"])
    time = wave["time"]
    rising = edges(time, wave["v(clk)"], vdd / 2, "rise")
    if len(rising) < RING_SKIP + RING_COUNTED + 1:
        return None
    counted = rising[RING_SKIP:RING_SKIP + RING_COUNTED + 1]
    cycles = np.diff(counted)
    if np.ptp(cycles) > RING_SPREAD * np.mean(cycles):
        return None
    vring = mean(time, wave["v(vring)"], counted[0], counted[-1])
    return {"f": len(cycles) / (counted[-1] - counted[0]), "vring": vring}


def ring_runs(env, label, requests, known):
    """Ring frequency at each (code, fine offset, extra current) point.

    requests maps each point to the lowest and highest frequency expected,
    which set the run length and time step. A run too short for its count,
    or faster than its step allows, is run again with wider bounds. Results
    are added to known.
    """
    pending = {point: bounds for point, bounds in requests.items() if point not in known}
    for attempt in range(1, ATTEMPTS + 1):
        if not pending:
            return
        runs = [{"code": code, "fine": fine, "extra": extra, "fmin": low, "fmax": high,
                 "file": env["folder"] / f"ring_{label}_{attempt}_{index}.txt"}
                for index, ((code, fine, extra), (low, high)) in enumerate(pending.items())]
        simulate(env, f"ring_{label}_{attempt}", ring_deck(env, f"{label} pass {attempt}", runs),
                 [run["file"] for run in runs])
        again = {}
        for point, run in zip(pending, runs):
            value = ring_frequency(run["file"], env["vdd"])
            if value is None:
                again[point] = (run["fmin"] / 2, run["fmax"])
            elif value["f"] > 1.2 * run["fmax"]:
                again[point] = (run["fmin"], 1.5 * value["f"])
            else:
                known[point] = value
        pending = again
    if pending:
        raise MeasureError(f"no steady ring clock at {sorted(pending)}")


def power_law(centres, code):
    """Centre frequency of a code, from the nearest measured codes.

    The ring's frequency follows a power of its current, and the DAC current
    is the minimum current plus the code, so log f is interpolated linearly
    in log(UNITS + code).
    """
    order = sorted(centres)
    position = np.log(UNITS + np.array(order, dtype=float))
    here = np.log(UNITS + code)
    index = int(np.clip(np.searchsorted(position, here), 1, len(order) - 1))
    x0, x1 = position[index - 1], position[index]
    y0, y1 = np.log(centres[order[index - 1]]), np.log(centres[order[index]])
    return float(np.exp(y0 + (y1 - y0) * (here - x0) / (x1 - x0)))


def pick_code(frequency_of, target):
    """Code the band search ends on: the highest whose centre is below target."""
    below = [code for code in range(64) if frequency_of(code) < target]
    return max(below) if below else 0


def search_codes(env, known, ends=True, corner=None):
    """Codes for N = 16 and 32, confirmed by a bracket run at mid fine.

    The first bracket is run at the nominal codes of the corner, and the
    probe codes are run only when the corner has none or that bracket fails.
    Each later bracket is placed from the centres measured so far. A stale
    nominal code costs one more bracket, never a wrong code, because a code
    is kept only when it and the code above it have been run. The lowest
    and highest fine settings of the N = 32 code are run with the bracket
    when ends is set, because the 800 MHz setting needs them.
    """
    guess = FIRST_GUESS.get(corner)
    if guess is not None:
        requests = {}
        for n, target in TARGETS.items():
            for code in (guess[n], guess[n] + 1):
                requests[(code, 0.0, 0.0)] = ((1 - RING_MARGIN) * target, (1 + RING_MARGIN) * target)
        if ends:
            requests[(guess[32], FINE["lo"], 0.0)] = (0.6 * TARGETS[32], 1.0 * TARGETS[32])
            requests[(guess[32], FINE["hi"], 0.0)] = (1.0 * TARGETS[32], 1.4 * TARGETS[32])
        try:
            ring_runs(env, "first", requests, known)
        except MeasureError as error:
            print(f"First bracket at the {corner} codes failed ({error}), probe codes run")
            guess = None
    if guess is None:
        ring_runs(env, "probe", {(code, 0.0, 0.0): bounds for code, bounds in PROBE.items()}, known)

    for attempt in range(BRACKETS):
        centres = {code: value["f"] for (code, fine, extra), value in known.items()
                   if fine == 0.0 and extra == 0.0}
        estimate = lambda code: centres.get(code, power_law(centres, code))  # noqa: E731
        guess = {n: pick_code(estimate, target) for n, target in TARGETS.items()}
        requests = {}
        for n, target in TARGETS.items():
            for code in (guess[n], guess[n] + 1):
                if code <= 63:
                    centre = estimate(code)
                    requests[(code, 0.0, 0.0)] = ((1 - RING_MARGIN) * centre,
                                                  (1 + RING_MARGIN) * centre)
        if ends:
            requests[(guess[32], FINE["lo"], 0.0)] = (0.6 * TARGETS[32], 1.0 * TARGETS[32])
            requests[(guess[32], FINE["hi"], 0.0)] = (1.0 * TARGETS[32], 1.4 * TARGETS[32])
        if all(point in known for point in requests):
            return guess
        ring_runs(env, f"bracket{attempt}", requests, known)
    raise MeasureError(f"band codes not settled after {BRACKETS} bracket runs")


def fine_for(levels, target):
    """Fine offset (vint - vrefi) that puts a band on target, from three settings."""
    offsets = np.array(sorted(levels))
    freqs = np.array([levels[offset] for offset in offsets])
    if np.any(np.diff(freqs) <= 0):
        raise MeasureError("the band's frequency does not rise with vint")
    if not freqs[0] <= target <= freqs[-1]:
        raise MeasureError(f"{target / 1e6:.1f} MHz lies outside the band "
                           f"({freqs[0] / 1e6:.1f} to {freqs[-1] / 1e6:.1f} MHz)")
    return float(PchipInterpolator(freqs, offsets)(target))


def operating_point(env, code, known):
    """Fine setting, vring and K_ico with the N = 32 code at 800 MHz."""
    target = TARGETS[32]
    fine = fine_for({offset: known[(code, offset, 0.0)]["f"] for offset in FINE.values()}, target)
    points = [(code, fine, -K_ICO_STEP), (code, fine, K_ICO_STEP)]
    ring_runs(env, "gain", {point: (0.9 * target, 1.1 * target) for point in points}, known)
    slow, fast = (known[point] for point in points)
    if not slow["f"] < target < fast["f"]:
        raise MeasureError(f"{target / 1e6:.0f} MHz is not between {slow['f'] / 1e6:.2f} and "
                           f"{fast['f'] / 1e6:.2f} MHz either side of the operating point")
    return {"code": code, "fine": fine, "f": (slow["f"] + fast["f"]) / 2,
            "vring": (slow["vring"] + fast["vring"]) / 2,
            "k_ico": (fast["f"] - slow["f"]) / (2 * K_ICO_STEP)}


# ------------------------------------------------------------------------------
# Detector and pump runs
# ------------------------------------------------------------------------------

def clock_points(vdd, rises, measured=(), corners=()):
    """Clock with the given rising edges, high for half a reference period.

    Flat points after the rising edges listed in measured are breakpoints,
    which hold the time step short while the detector and pumps switch. The
    other cycles only settle the pumps, so they run on the coarse step.

    corners holds, for each rising edge, the start of every ramp that another
    variant of this clock has there. Their points are added on this clock's
    own waveform, so that all variants share one list of times. ngspice keeps
    a PWL source's next breakpoint across an alter, and a variant with other
    times would lose its later breakpoints and run over its edges.
    """
    def level(time, start, rising):
        ramp = min(max((time - start) / EDGE_TIME, 0.0), 1.0)
        return vdd * (ramp if rising else 1.0 - ramp)

    points = ["0 0"]
    for index, rise in enumerate(rises):
        starts = set(corners[index]) if corners else set()
        for shift, rising in ((0.0, True), (PERIOD / 2, False)):
            edge = rise + shift
            times = {start + shift + step * EDGE_TIME for start in starts | {rise} for step in (0, 1)}
            if rising and index in measured:
                times |= {edge + EDGE_TIME + step * BREAK_STEP for step in range(1, BREAK_COUNT + 1)}
            times = sorted({round(time, 15) for time in times})
            points += [f"{time:.6e} {round(level(time, edge, rising), 9):.6g}" for time in times]
    return " ".join(points)


def pump_deck(env, title, runs, hold_ohms):
    vdd = env["vdd"]
    if any(run["ref"] != runs[0]["ref"] or run["div"] != runs[0]["div"]
           or run["measured"] != runs[0]["measured"] for run in runs):
        raise BenchError("runs of one deck must share their clock edges")
    corners = list(zip(runs[0]["div"], runs[0]["early"])) if "early" in runs[0] else ()
    divider = clock_points(vdd, runs[0]["div"], (), corners)
    lines = [f"pump bench: {title}", f"""\
.include {env['header']}
.include {env['netlist']}

Vdd    vdd 0 {vdd}

* Blocks as joined in the core
Xbias  en ib_ico ib_vp ib_vi vrefp vrefi vdd 0                        bias
Xrr    ref_in ref_clk vdd 0                                           refbuf
Xrd    div_in div_clk vdd 0                                           refbuf
Xpfd   pen ref_clk div_clk up upb dn dnb wide vdd 0                   pfd
Xpp    en up upb dn dnb irp vprop vrefp vdd 0                         pump_p
Xpi    en up upb dn dnb iri preset vrefi vint vdd 0                   pump_i
Xvp    en vprop vrefp ib_vp vconv vdd 0                               v2i_p
Xvi    en vint vrefi ib_vi vconv vdd 0                                v2i_i
Xico   en d0 d1 d2 d3 d4 d5 ib_ico irp iri vstop clk vdd 0            ico

* The ring is held stopped, because only its replica outputs and the
* converters' current are wanted here. The converters feed a source at the
* running vring, which reads their output current.
Vstop  vstop 0 0
Vconv  vconv 0 dc 0

* vint held at vrefi plus the fine setting through a resistor
Efine  vcopy 0 vrefi 0 1
Vfine  vset vcopy dc 0
Rhold  vset vint {hold_ohms:g}

* Clocks from 50 ohm sources with 200 ps edges; the divider side goes
* through a second reference buffer for real edges
Vref   ref_src 0 PWL({clock_points(vdd, runs[0]["ref"], runs[0]["measured"])})
Rref   ref_src ref_in 50
Vdiv   div_src 0 PWL({divider})
Rdiv   div_src div_in 50

* Estimated loads: lock-window flop on wide, wires as in the core
Cwide  wide    0 5f
Cref   ref_clk 0 10f
Cdiv   div_clk 0 10f
Cup    up      0 8f
Cupb   upb     0 8f
Cdn    dn      0 8f
Cdnb   dnb     0 8f
Cvp    vprop   0 6f
Cvi    vint    0 6f
Cirp   irp     0 6f
Ciri   iri     0 6f

* Detector released 5 ns before the first reference edge
Ven    en_s 0 {vdd}
Ren    en_s en 1k
Vpen   pen_s 0 PWL(0 0 {FIRST_EDGE - 5e-9:.4e} 0 {FIRST_EDGE - 4.9e-9:.4e} {vdd})
Rpen   pen_s pen 1k
Vpre   pre_s 0 0
Rpre   pre_s preset 1k
{code_lines(vdd)}
.option method=trap klu noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames"""]
    for index, run in enumerate(runs):
        lines += code_alters(run["code"], vdd)
        lines.append(f"alter Vfine dc={run['fine']:.5f}")
        lines.append(f"alter Vconv dc={run['vring']:.5f}")
        if "early" not in run:
            lines.append(f"tran {PUMP_TMAX:.4g} {run['tstop']:.4g} 0 {PUMP_TMAX:.4g}")
        else:
            # The run pauses after the aligned pair, and the sign of its
            # charge picks the side of the second pair. phase_error checks
            # the pick again from the waveform.
            start, stop = run["window"]
            name = f"aligned{index}"
            corners = list(zip(run["div"], run["early"]))
            lines += [f"stop when time = {stop + 1e-9:.6e}",
                      f"tran {PUMP_TMAX:.4g} {run['tstop']:.4g} 0 {PUMP_TMAX:.4g}",
                      f"meas tran {name} integ i(vfine) from={start:.6e} to={stop:.6e}",
                      f"if {name} < 0",
                      f"alter @vdiv[pwl] = [ {clock_points(vdd, run['div'], (), corners)} ]",
                      "else",
                      f"alter @vdiv[pwl] = [ {clock_points(vdd, run['early'], (), corners)} ]",
                      "end",
                      "resume",
                      "delete all"]
        lines.append(f"wrdata {run['file'].name} v(ref_clk) v(div_clk) i(vfine) i(vconv) v(vprop) v(vint)")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def cycle_edges(wave, vdd, count):
    """Rising edges at the detector's inputs, one a cycle, checked for count."""
    found = []
    for name in ("v(ref_clk)", "v(div_clk)"):
        rising = edges(wave["time"], wave[name], vdd / 2, "rise")
        if len(rising) != count:
            raise MeasureError(f"{len(rising)} rising edges on {name[2:-1]}, {count} expected")
        found.append(rising)
    return found


def charge_run(env, code, fine, vring, tag, side=SIDE):
    """Aligned pair, then a pair on the side that the aligned charge picks.

    div holds the late side and early the early side. The second cycle of
    each pair is measured, and the first settles the pumps after the change.
    """
    ref = [FIRST_EDGE + k * PERIOD for k in range(2 * REPEATS)]
    late = [0.0] * REPEATS + [side] * REPEATS
    measured = tuple(range(REPEATS - 1, len(ref), REPEATS))
    start = ref[REPEATS - 1] - PERIOD / 4
    return {"code": code, "fine": fine, "vring": vring, "ref": ref,
            "div": [edge + offset for edge, offset in zip(ref, late)],
            "early": [edge - offset for edge, offset in zip(ref, late)],
            "measured": measured, "window": (start, start + PERIOD),
            "tstop": ref[-1] + 0.8 * PERIOD, "file": env["folder"] / f"charge_{tag}.txt"}


def phase_error(run, vdd):
    """Static phase error of one charge run, with the charges it rests on.

    The offset nearest zero is the aligned one. When its charge is clear of
    zero, another offset must lie on the side where the charge changes sign.
    """
    wave = read_table(run["file"], ["v(ref_clk)", "v(div_clk)", "i(vfine)"])
    ref, div = cycle_edges(wave, vdd, len(run["ref"]))
    offsets, charges, first = [], [], []
    for index in range(REPEATS - 1, len(ref), REPEATS):
        start = ref[index] - PERIOD / 4
        offsets.append(div[index] - ref[index])
        charges.append(charge(wave["time"], wave["i(vfine)"], start, start + PERIOD))
        early = ref[index - 1] - PERIOD / 4
        first.append(charge(wave["time"], wave["i(vfine)"], early, early + PERIOD))
    aligned = int(np.argmin(np.abs(offsets)))
    if charges[aligned] > SIDE_TOLERANCE and min(offsets) >= offsets[aligned]:
        raise MeasureError("aligned charge is positive, but no earlier divider edge was run")
    if charges[aligned] < -SIDE_TOLERANCE and max(offsets) <= offsets[aligned]:
        raise MeasureError("aligned charge is negative, but no later divider edge was run")
    zero = zero_crossing(offsets, charges)
    settling = max(abs(a - b) for a, b in zip(charges, first))
    slope = np.polyfit(offsets, charges, 1)[0]

    # Zero in the sources' own offsets, which a spur run needs. Each measured
    # edge picks the nearer of the two variants, so the deck's choice of
    # side is read back from the waveform.
    planned = []
    for index in range(REPEATS - 1, len(ref), REPEATS):
        lag = div[index] - ref[index]
        choices = [run[key][index] - run["ref"][index] for key in ("div", "early") if key in run]
        planned.append(min(choices, key=lambda choice: abs(choice - lag)))
    source = zero_crossing(planned, charges)
    return zero, {"offsets": offsets, "charges": charges, "settling": settling, "slope": slope,
                  "source": source}


def static_errors(env, runs, names):
    """Static phase error of each charge run, with far zeros run again.

    A zero far outside the offsets of its run is run again with the side
    placed WIDE_MARGIN beyond it, so that the zero is bracketed, at most
    WIDENINGS times.
    """
    found, pending = {}, list(zip(names, runs))
    for attempt in range(WIDENINGS + 1):
        far = []
        for name, run in pending:
            try:
                found[name] = phase_error(run, env["vdd"])
            except FarZero as error:
                if attempt == WIDENINGS:
                    raise
                far.append((name, run, error.zero))
        if not far:
            break

        pending = []
        for name, run, zero in far:
            side = max(WIDE_MARGIN * abs(zero), SIDE)
            if side > WIDEST:
                raise MeasureError(f"{name}: zero at {zero * 1e12:.0f} ps needs a side beyond "
                                   f"{WIDEST * 1e12:.0f} ps")
            tag = f"{name}_wide{attempt + 1}"
            wide = charge_run(env, run["code"], run["fine"], run["vring"], tag, side)
            print(f"Charge run {name} repeated with the divider {side * 1e12:.0f} ps to one side")
            simulate(env, f"charge_{tag}", pump_deck(env, f"static phase error, {name} with a "
                                                     f"{side * 1e12:.0f} ps side", [wide], HOLD_OHMS),
                     [wide["file"]])
            pending.append((name, wide))
    return {name: found[name] for name in names}


def spur_run(env, point, offset, cycles, tag):
    ref = [FIRST_EDGE + k * PERIOD for k in range(cycles)]
    div = [edge + offset for edge in ref]
    return {"code": point["code"], "fine": point["fine"], "vring": point["vring"], "ref": ref,
            "div": div, "measured": tuple(range(cycles)),
            "tstop": ref[-1] + 0.8 * PERIOD, "file": env["folder"] / f"spur_{tag}.txt"}


def spur_current(run, vdd):
    """Reference-rate component of the converters' current in the last two cycles."""
    wave = read_table(run["file"], ["v(ref_clk)", "v(div_clk)", "i(vconv)", "i(vfine)"])
    ref, div = cycle_edges(wave, vdd, len(run["ref"]))
    values = []
    for index in (-2, -1):
        start = ref[index] - PERIOD / 4
        values.append(fourier_component(wave["time"], wave["i(vconv)"], F_REF, start, start + PERIOD))
    start = ref[-1] - PERIOD / 4
    net = charge(wave["time"], wave["i(vfine)"], start, start + PERIOD)
    return values, float(np.mean(div - ref)), net


def spur_settled(values):
    """True when I_1 of the last two cycles agrees within SPUR_AGREEMENT of the last."""
    values = np.asarray(values, dtype=float)
    if values.shape != (2,) or not np.all(np.isfinite(values)):
        raise MeasureError("I_1 of exactly two cycles is needed")
    if np.any(values <= 0):
        raise MeasureError("I_1 is not positive")
    return bool(abs(values[1] - values[0]) <= SPUR_AGREEMENT * values[1])


def spur(env, point, offset):
    """I_1 at the operating point, run longer until the last two cycles agree."""
    cycles = SPUR_CYCLES
    for attempt in range(1, SPUR_ATTEMPTS + 1):
        run = spur_run(env, point, offset, cycles, f"n32_{attempt}")
        simulate(env, f"spur_{attempt}", pump_deck(env, "converter current at the reference rate "
                                                   f"in lock, 800 MHz, {cycles} cycles", [run],
                                                   FLOAT_OHMS), [run["file"]])
        values, applied, net = spur_current(run, env["vdd"])
        if spur_settled(values):
            return {"current": values[1], "offset": applied, "net": net, "cycles": cycles}
        print(f"Spur run of {cycles} cycles not settled: I_1 {values[0] * 1e9:.4g} "
              f"then {values[1] * 1e9:.4g} nA")
        cycles *= 2
    raise MeasureError(f"I_1 not settled after {cycles // 2} cycles: "
                       f"{values[0]:.4g} then {values[1]:.4g} A")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    env = environment()

    # Band codes, and the 800 MHz setting outside mismatch samples
    known = {}
    codes = search_codes(env, known, ends=not env["sample"], corner=env["corner"])
    point = None if env["sample"] else operating_point(env, codes[32], known)

    # Static phase error at both codes over the fine range, and at the 800 MHz
    # setting outside mismatch samples
    runs, names = [], []
    for n in sorted(codes):
        for name, fine in FINE.items():
            vring = known[(codes[n], 0.0, 0.0)]["vring"]
            runs.append(charge_run(env, codes[n], fine, vring, f"n{n}_{name}"))
            names.append(f"n{n}_{name}")
    if point is not None:
        runs.append(charge_run(env, point["code"], point["fine"], point["vring"], "n32_op"))
        names.append("n32_op")
    simulate(env, "charge", pump_deck(env, "static phase error, net integral charge per cycle "
                                      "against edge offset", runs, HOLD_OHMS),
             [run["file"] for run in runs])
    errors = static_errors(env, runs, names)
    for name, (zero, detail) in errors.items():
        print(f"phase_error_{name}_ps = {zero * 1e12:.2f}")
        print(f"settling_{name}_fc = {detail['settling'] * 1e15:.4f}")
        print(f"slope_{name}_ua = {detail['slope'] * 1e6:.4f}")

    worst = largest([zero for zero, detail in errors.values()])
    print(f"code_n16 = {codes[16]}")
    print(f"code_n32 = {codes[32]}")
    print(f"phase_error_ps = {worst * 1e12:.6g}")

    # A mismatch sample is judged on the static phase error alone
    if point is None:
        print(f"Mismatch sample (seed {os.environ['SIGNOFF_SEED']}): spur and K_ico not run")
        print(f"cpu_s = {env['cpu']:.6g}")
        return

    # Spur at 800 MHz, with the sources offset to the zero of that setting
    found = spur(env, point, errors["n32_op"][1]["source"])
    level = spur_dbc(point["k_ico"], found["current"])

    figures = {
        "f_op_mhz": point["f"] / 1e6,
        "vint_fine_mv": point["fine"] * 1e3,
        "k_ico_hz_per_a": point["k_ico"],
        "i1_na": found["current"] * 1e9,
        "spur_cycles": found["cycles"],
        "spur_offset_ps": found["offset"] * 1e12,
        "spur_net_fc": found["net"] * 1e15,
        "spur_dbc": level,
        "cpu_s": env["cpu"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"pump.py: {error}", file=sys.stderr)
        sys.exit(1)
