#!/usr/bin/env python3
# ==============================================================================
# osc.py                   Oscillator bench: bands, fine range, converter gain
# ==============================================================================

import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from calring.measure import MeasureError, edges, frequency, mean, read_wrdata  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from search import SearchError, run_searches  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

CODES = range(64)
FINE = {"lo": -0.35, "mid": 0.0, "hi": 0.35}    # vint - vrefi, V
SKELETON = (16, 32, 48)
STEPS_PER_CYCLE = 50                            # single points for the loop bench
SKIPPED_EDGES = 1                               # start-up cycle left out
COUNTED_EDGES = 5
SPREAD = 0.10                                   # allowed period spread in a window
ATTEMPTS = 3                                    # per operating point

# First guesses of the end codes, MHz. A guess that misses costs one more pass.
# Code 63 keeps its wide window of 9 to 14 periods, which reads the top band
# closest to its settled frequency.
PROBE = {(0, "lo"):  (70, 240),   (0, "mid"):  (200, 560),  (0, "hi"):  (320, 800),
         (63, "lo"): (600, 1500), (63, "mid"): (650, 1600), (63, "hi"): (700, 1700)}

# Steps a cycle of the band table by the upper bound of a run, MHz. Below about
# 900 MHz the ring's own integration error follows the step pattern. At 30 to
# 32 steps a cycle single bands there moved by up to 0.6 %, against 0.25 % or
# less above 900 MHz.
BAND_STEPS = ((900, 32),
              (400, 40),
              (0,   50))

# Periods counted by a band-table run after its skipped cycle, by lowest code.
# The top codes still settle over the first periods (DR32), so they keep four.
BAND_PERIODS = ((24, 4),
                (0,  3))
SKELETON_PERIODS = 6                            # as many as the wide windows held
BAND_MARGIN = 0.03                              # on frequencies between measured codes
LEAD_MARGIN = 0.1                               # periods, on the first edge
GUARD = 0.05                                    # periods after the last counted edge

# Band over the straight line between the end codes. Every condition of the
# osc bench lies within 2.2 % of these.
BOW = {(16, "lo"): 1.126, (16, "mid"): 1.066, (16, "hi"): 1.041,
       (32, "lo"): 1.089, (32, "mid"): 1.056, (32, "hi"): 1.039,
       (48, "lo"): 1.042, (48, "mid"): 1.030, (48, "hi"): 1.024}
BOW_MARGIN = 0.05

GAIN_STEP = 0.01                                # V, converter sweep

CAL_RATIOS = range(16, 33)
CAL_REFUSED = 48                                # above code 63 at the slow corner
CAL_SEED = 1


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    header, netlist, folder = (os.path.abspath(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path} not found")
    os.makedirs(folder, exist_ok=True)

    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        with open(header) as handle:
            found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.M)
        if not found:
            raise BenchError("supply not given by SIGNOFF_VDD or the header")
        vdd = found.group(1)
    return header, netlist, folder, float(vdd)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def circuit(header, netlist, vdd):
    return f"""\
.include {header}
.include {netlist}

* Supplies, with the oscillator on its own source for its power
Vdd    vdd     0  {vdd}
Vico   vdd_ico 0  {vdd}

* Blocks as joined in the loop
Xbias  en ib_ico ib_vp ib_vi vrefp vrefi vdd 0                    bias
Xvp    en vprop vrefp ib_vp vring vdd 0                           v2i_p
Xvi    en vint vrefi ib_vi vring vdd 0                            v2i_i
Xico   en d0 d1 d2 d3 d4 d5 ib_ico irp iri vring clk vdd_ico 0    ico

* Proportional input held at vrefp through R_P
XRp    vprop vrefp 0  sky130_fd_pr__res_high_po  w=1 l=60

* Integral input at vrefi plus the fine setting
Efine  vcopy 0 vrefi 0 1
Vfine  vset vcopy dc 0
Rfine  vset vint 1k

* Pump input diodes as loads of the replica outputs
Virp   irp irp_d dc 0
XMirp  irp_d irp_d 0 0  sky130_fd_pr__nfet_01v8  w=8 l=2 m=4  ad=2.32 as=2.32 pd=16.6 ps=16.6
Viri   iri iri_d dc 0
XMiri  iri_d iri_d 0 0  sky130_fd_pr__nfet_01v8  w=4 l=2 m=3  ad=1.16 as=1.16 pd=8.58 ps=8.58

* Estimated load of the divider's first cell, postdiv and output gate
Cclk   clk 0 40f

* Enable and code through source resistance
Ven    en_s 0 {vdd}
Ren    en_s en 1k
""" + "".join(f"Vd{bit}    d{bit}_s 0 dc 0\nRd{bit}    d{bit}_s d{bit} 1k\n" for bit in range(6))


def tran_deck(title, body, runs, vdd):
    lines = [title, body, ".ic v(xico.n0)=0", ".option method=trap klu", "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for run in runs:
        for bit in range(6):
            lines.append(f"alter Vd{bit} dc={vdd if (run['code'] >> bit) & 1 else 0}")
        lines.append(f"alter Vfine dc={FINE[run['fine']]}")
        lines.append(f"tran {run['tmax']:.4g} {run['tstop']:.4g} 0 {run['tmax']:.4g}")
        lines.append(f"wrdata {run['file']} v(clk) v(vring) v(vrefi) i(virp) i(vico)")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def gain_deck(header, netlist, vdd, vring, file):
    return f"""\
osc bench: integral converter gain over the fine range
.include {header}
.include {netlist}

Vdd    vdd 0 {vdd}
Xbias  en ib_ico ib_vp ib_vi vrefp vrefi vdd 0   bias
Xvp    en vprop vrefp ib_vp out vdd 0           v2i_p
Xvi    en vint vrefi ib_vi out vdd 0            v2i_i
XRp    vprop vrefp 0  sky130_fd_pr__res_high_po  w=1 l=60

* Reference diode of the oscillator's DAC
XMref  ib_ico ib_ico vdd vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=0.5 m=46  ad=0.15 as=0.15 pd=1.58 ps=1.58

* Output held at the running vring of the middle band
Vhold  out 0 {vring:.4f}

Efine  vcopy 0 vrefi 0 1
Vfine  vset vcopy dc 0
Rfine  vset vint 1k

Ven    en_s 0 {vdd}
Ren    en_s en 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vfine -0.36 0.36 {GAIN_STEP}
wrdata {file} i(vhold)
.endc

.end
"""


def simulate(folder, name, text, outputs):
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    for path in outputs:
        if os.path.exists(path):
            os.remove(path)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    with open(log, errors="replace") as handle:
        text = handle.read()
    trouble = re.search(r"^.*(error|timestep too small|singular matrix|aborted).*$", text,
                        re.I | re.M)
    if result.returncode != 0 or trouble:
        detail = trouble.group(0).strip() if trouble else result.stderr.strip()[-300:]
        raise BenchError(f"ngspice failed on {name}.sp: {detail or 'exit ' + str(result.returncode)}")
    for path in outputs:
        if not os.path.isfile(path):
            raise BenchError(f"{name}.sp wrote no {os.path.basename(path)}")


# ------------------------------------------------------------------------------
# Operating point guess
# ------------------------------------------------------------------------------
# Without a guess the operating point of every transient needs dynamic gmin
# stepping of about 500 iterations, a fifth of the run. The balanced point of
# code 32 (op ignores .ic) is given to every later run as .nodeset. Each run
# still starts from the ring stalled by its .ic, and its initial solution and
# frequency are unchanged, but Newton then needs about 50 iterations.

NODES_BEGIN = "osc nodes begin"
NODES_END = "osc nodes end"


def op_deck(body, vdd):
    code = 32
    lines = ["osc bench: operating point of the middle band", body, ".option klu", "",
             ".control", "set num_threads=1"]
    lines += [f"alter Vd{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(6)]
    lines += ["alter Vfine dc=0", "op", f"echo {NODES_BEGIN}", "print all", f"echo {NODES_END}",
              ".endc", "", ".end", ""]
    return "\n".join(lines)


def driven_nodes(body):
    """Nodes on a terminal of a voltage source of the deck, which need no guess."""
    nodes = set()
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0][0].upper() in "VE":
            nodes.update(field.lower() for field in fields[1:3])
    nodes.discard("0")
    return nodes


def node_guesses(log, skipped=()):
    """Node voltages printed between the markers of op_deck, as .nodeset lines.

    Branch currents and the nodes in skipped are left out. KLU cannot add the
    matrix entry that a guess on a source-driven node needs, and the run aborts.
    """
    try:
        with open(log, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"{log}: cannot read ({error})") from None
    begin, end = text.find(NODES_BEGIN), text.find(NODES_END)
    if begin < 0 or end < begin:
        raise BenchError(f"{log}: no node listing")

    guesses = {}
    for line in text[begin + len(NODES_BEGIN):end].splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*([\w.#:]+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise BenchError(f"{log}: unparsed node line '{line.strip()}'")
        name, value = found.group(1).lower(), found.group(2)
        try:
            voltage = float(value)
        except ValueError:
            raise BenchError(f"{log}: '{value}' of {name} is not a number") from None
        if not math.isfinite(voltage):
            raise BenchError(f"{log}: {name} is not finite")
        if "#" in name or name in skipped:
            continue
        guesses[name] = voltage
    if "vring" not in guesses or "xico.n1" not in guesses:
        raise BenchError(f"{log}: node listing lacks the ring")
    return "".join(f".nodeset v({name})={voltage:.6g}\n" for name, voltage in sorted(guesses.items()))


def with_guesses(folder, body, vdd):
    """The deck body with the operating point of the middle band as a guess."""
    simulate(folder, "osc_op", op_deck(body, vdd), [])
    skipped = driven_nodes(body) | {"xico.n0"}
    guesses = node_guesses(os.path.join(folder, "osc_op.log"), skipped)
    path = os.path.join(folder, "nodeset.spice")
    with open(path, "w") as handle:
        handle.write("* Operating point of the middle band, written by osc.py\n" + guesses)
    return body + f"\n* Operating point guess\n.include {path}\n"


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def band_steps(upper):
    """Steps a cycle of a band-table run whose clock stays below upper, MHz."""
    if not upper > 0:
        raise BenchError(f"upper bound {upper} MHz is not positive")
    return next(steps for bound, steps in BAND_STEPS if upper >= bound)


def band_periods(code):
    """Periods a band-table run of code counts after its skipped cycle."""
    if not 0 <= code <= 63:
        raise BenchError(f"code {code} is outside 0 to 63")
    return next(periods for lowest, periods in BAND_PERIODS if code >= lowest)


def plan(point, lower, upper, skip, folder, steps=STEPS_PER_CYCLE, shape=None):
    """One run of a point whose frequency lies between lower and upper, MHz.

    Without a shape the run holds COUNTED_EDGES edges after skip at the lower
    bound, and every period in it is counted. A shape (periods, lead) counts
    exactly that many periods, with the first edge lead periods in, and ends
    GUARD periods after the last counted edge at the lower bound.
    """
    code, fine = point
    if callable(steps):
        steps = steps(upper)
    if shape is None:
        periods, cycles = None, skip + COUNTED_EDGES + 0.5
    else:
        periods, lead = shape
        cycles = lead + skip + periods + GUARD
    return {"code": code, "fine": fine, "lower": lower, "upper": upper, "skip": skip,
            "periods": periods,
            "tmax": 1.0 / (steps * upper * 1e6),
            "tstop": cycles / (lower * 1e6),
            "file": os.path.join(folder, f"wave_{code:02d}_{fine}.txt")}


def evaluate(run, vdd):
    """Frequency, mean replica current and mean supply power of one run.

    Returns None with a new plan when the window or the time step did not fit.
    """
    wave = read_wrdata(run["file"], ["v(clk)", "v(vring)", "v(vrefi)", "i(virp)", "i(vico)"])
    time, clk = wave["time"], wave["v(clk)"]
    rising = edges(time, clk, vdd / 2, "rise")
    skip, periods = run["skip"], run["periods"]
    needed = skip + (COUNTED_EDGES if periods is None else periods + 1)
    if len(rising) < needed:
        if len(rising) >= 2:
            guess = 1e-6 / np.max(np.diff(rising))
        else:
            guess = run["lower"] / 3
        return None, (min(run["lower"] / 1.5, 0.8 * guess), run["upper"], skip)
    counted = rising[skip:] if periods is None else rising[skip:skip + periods + 1]

    # An uneven window is a ring still settling or a restorer adding edges, so
    # it is run again longer and never averaged into a frequency.
    start, stop = counted[0], counted[-1]
    cycles = np.diff(counted)
    if np.ptp(cycles) > SPREAD * np.mean(cycles):
        return None, (run["lower"] / 2, run["upper"], 2 * skip + 2)

    hertz = frequency(time, clk, vdd / 2, start=start, stop=stop)
    mhz = hertz / 1e6
    if mhz > run["upper"]:
        return None, (run["lower"], 1.2 * mhz, skip)

    means = {name: mean(time, wave[name], start, stop)
             for name in ("v(vring)", "v(vrefi)", "i(virp)", "i(vico)")}
    return {"f": mhz, "vring": means["v(vring)"], "vrefi": means["v(vrefi)"],
            "irp": means["i(virp)"], "power": -vdd * means["i(vico)"],
            "lead": float(rising[0] * hertz)}, None


def measure(points, bounds, folder, vdd, body, results, label, steps=STEPS_PER_CYCLE,
            shapes=None):
    pending = {point: (*bounds[point], SKIPPED_EDGES) for point in points}
    for attempt in range(1, ATTEMPTS + 1):
        if not pending:
            return
        runs = [plan(point, *pending[point], folder, steps, shapes[point] if shapes else None)
                for point in sorted(pending)]
        name = f"osc_{label}_{attempt}"
        simulate(folder, name,
                 tran_deck(f"osc bench: ico bands, {label} pass {attempt}", body, runs, vdd),
                 [run["file"] for run in runs])
        retry = {}
        for run in runs:
            point = (run["code"], run["fine"])
            value, again = evaluate(run, vdd)
            if value is None:
                retry[point] = again
            else:
                results[point] = value
        pending = retry
    if pending:
        missing = ", ".join(f"code {code} {fine}" for code, fine in sorted(pending))
        raise MeasureError(f"no steady clock after {ATTEMPTS} attempts at {missing}")


def interpolated(results, fine, codes, known):
    """Frequencies expected at codes from the measured codes of one fine setting.

    f is close to linear in the code. A fit of log f put the low codes of the
    lowest fine setting 8 to 14 % low, and every such run was repeated.
    """
    known = sorted(known)
    curve = PchipInterpolator(known, [results[(code, fine)]["f"] for code in known])
    return curve(codes)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def converter_gain(folder, header, netlist, vdd, vring):
    file = os.path.join(folder, "gain.txt")
    simulate(folder, "osc_gain", gain_deck(header, netlist, vdd, vring, file), [file])
    with open(file) as handle:
        names = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if names[:2] != ["v-sweep", "i(vhold)"] or table.shape[0] < 10 or table.shape[1] < 2:
        raise MeasureError(f"{file}: unexpected converter sweep ({' '.join(names)})")
    offset, current = table[:, 0], table[:, 1]
    slope = np.gradient(current, offset)
    inside = np.abs(offset) <= 0.35 + 1e-9
    centre = float(np.interp(0.0, offset, slope))
    if not centre > 0:
        raise MeasureError(f"converter gain at the centre is {centre:.3g} S")
    deviation = float(np.max(np.abs(slope[inside] / centre - 1.0)))
    return centre * 1e3, deviation * 100


def band_table(header, netlist, folder, vdd):
    """Frequencies of every code at its three fine settings, in MHz."""
    body = with_guesses(folder, circuit(header, netlist, vdd), vdd)
    results = {}

    # End codes from wide first guesses
    measure(list(PROBE), PROBE, folder, vdd, body, results, "ends", band_steps)

    # Codes 16, 32 and 48 on the usual bow between the end codes
    bounds, shapes = {}, {}
    for fine in FINE:
        low, high = results[(0, fine)], results[(63, fine)]
        for code in SKELETON:
            guess = BOW[(code, fine)] * (low["f"] + (high["f"] - low["f"]) * code / 63)
            lead = low["lead"] + (high["lead"] - low["lead"]) * code / 63
            bounds[(code, fine)] = ((1 - BOW_MARGIN) * guess, (1 + BOW_MARGIN) * guess)
            shapes[(code, fine)] = (SKELETON_PERIODS, lead + LEAD_MARGIN)
    measure(list(bounds), bounds, folder, vdd, body, results, "skeleton", band_steps, shapes)

    # The remaining codes, bounded tightly
    known = [0, *SKELETON, 63]
    rest = [code for code in CODES if code not in known]
    bounds, shapes = {}, {}
    for fine in FINE:
        leads = np.interp(rest, known, [results[(code, fine)]["lead"] for code in known])
        guesses = interpolated(results, fine, rest, known)
        for code, guess, lead in zip(rest, guesses, leads):
            bounds[(code, fine)] = ((1 - BAND_MARGIN) * guess, (1 + BAND_MARGIN) * guess)
            shapes[(code, fine)] = (band_periods(code), lead + LEAD_MARGIN)
    measure(list(bounds), bounds, folder, vdd, body, results, "bands", band_steps, shapes)

    table = np.array([[results[(code, fine)]["f"] for fine in FINE] for code in CODES])
    with open(os.path.join(folder, "bands.csv"), "w") as handle:
        handle.write("code,f_lo_mhz,f_mid_mhz,f_hi_mhz\n")
        for code in CODES:
            handle.write(f"{code},{table[code, 0]:.3f},{table[code, 1]:.3f},{table[code, 2]:.3f}\n")
    return table, results


def main():
    header, netlist, folder, vdd = environment()
    table, results = band_table(header, netlist, folder, vdd)
    low, middle, high = table[:, 0], table[:, 1], table[:, 2]

    width = high - low
    if np.any(width <= 0):
        raise MeasureError("a band has no width: the fine setting does not move f")
    overlap = (high[:-1] - low[1:]) / width[:-1] * 100

    gain, deviation = converter_gain(folder, header, netlist, vdd, results[(32, "mid")]["vring"])
    figures = {
        "fmin_mhz": low[0],
        "fmax_mhz": high[63],
        "overlap_pct": np.min(overlap),
        "dac_span": results[(63, "mid")]["irp"] / results[(0, "mid")]["irp"],
        "gi_ms": gain,
        "gi_dev_pct": deviation,
        "fine_lo_pct": np.min((middle - low) / middle) * 100,
        "fine_hi_pct": np.min((high - middle) / middle) * 100,
        "ring_mw": results[(63, "mid")]["power"] * 1e3,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")

    for name, value in calibration(folder, middle).items():
        print(f"{name} = {value}")

    spent = os.times()
    print(f"cpu_s = {spent.children_user + spent.children_system:.1f}")


# ------------------------------------------------------------------------------
# Calibration of every ratio
# ------------------------------------------------------------------------------

def calibration(folder, middle):
    """Search and verify of calring_ctrl in Icarus against this band table."""
    bands = os.path.join(folder, "bands.txt")
    with open(bands, "w") as handle:
        handle.write("# code f_mhz, band centres of this run\n")
        handle.writelines(f"{code} {f:.4f}\n" for code, f in enumerate(middle))

    before = os.times()
    ratios = [*CAL_RATIOS, CAL_REFUSED]
    results = run_searches(bands, ratios, CAL_SEED, os.path.join(folder, "search"))
    after = os.times()

    with open(os.path.join(folder, "calibration.txt"), "w") as handle:
        handle.write("n code count done fail\n")
        for n, result in results.items():
            handle.write(f"{n} {result['code']} {result['count']} {result['done']} {result['fail']}\n")

    missed = [n for n in CAL_RATIOS if results[n]["done"] != 1 or results[n]["fail"] != 0]
    if missed:
        print("calibration failed at N = " + ", ".join(str(n) for n in missed))
    refused = results[CAL_REFUSED]
    return {
        "cal_misses": len(missed),
        "n48_refused": int(refused["fail"] == 1 and refused["done"] == 0),
        "cal_cpu_s": round(after.children_user + after.children_system
                           - before.children_user - before.children_system, 2),
    }


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SearchError, OSError, KeyError, ValueError) as error:
        print(f"osc.py: {error}", file=sys.stderr)
        sys.exit(1)
