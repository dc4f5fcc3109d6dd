#!/usr/bin/env python3
# ==============================================================================
# noise.py                 Loop noise sources and ring phase noise
# ==============================================================================

import dataclasses
import json
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from calring.measure import MeasureError, edges, read_wrdata   # noqa: E402
from calring.model import NoiseSource                          # noqa: E402
from characterise import JOBS, CharacteriseError, Job, Step, run_steps  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_REF         = 25e6
CARRIER       = 800e6        # Hz, carrier of ring_noise_1mhz
SWEEP         = "dec 10 1e4 1e8"
NODE_SWEEP    = "dec 1 1e4 1e8"   # the node runs are read at the sweep's ends only
STAGES        = 5            # equal ring nodes, each with the same ISF shifted
KICKS         = 20
NODE_RUNS     = 2            # node noise decks side by side
KICK_SPACING  = 2            # ring cycles from one kick to the next
KICK_CHARGE   = 2e-15        # C, under 1 % of a ring node's charge swing
KICK_WIDTH    = 2e-12        # s, triangular pulse
WARM_CYCLES   = 5
STEPS         = 200          # time steps a cycle
CYCLE_SETTLE  = 6            # ring cycles before the free-running cycle is read
CYCLE_READ    = 7            # ring cycles read after that
HINT_SPREAD   = (0.80, 1.25) # ring frequency over the hint, lowest and highest

# Devices of each source at the ring node, by instance path. The ring stages
# and restorer front ends are the ring's own noise and are left out of the
# DAC by ring_groups, which finds them in the netlist.
RING_NODE_GROUPS = {
    "dac":   r"^xico\.",
    "bias":  r"^xbias\.",
    "v2i_p": r"^xvp\.",
    "v2i_i": r"^xvi\.",
}

# Nets of the ring's own instances: the ring nodes, and on an extracted
# (flat) netlist the nets inside the restorer front ends. An extracted net
# with no schematic name (net_...), such as the joint of a resistor drawn in
# two bars, belongs to the instances that reach it.
RING_NETS = re.compile(r"^(n\d+|xf\d+_\w+)$")
UNNAMED   = re.compile(r"^net_")


class NoiseError(Exception):
    pass


@dataclasses.dataclass
class NoiseResult:
    sources:             list    # calring.model.NoiseSource entries
    ring_noise_1mhz:     float   # ring's own L(1 MHz) scaled to 800 MHz, dBc/Hz
    ring_flicker_corner: float   # 1/f^3 corner of the ring's own phase noise, Hz
    ring_frequency:      float   # ring frequency at the code, Hz
    vring:               float   # mean ring supply node voltage, V
    cpu_seconds:         float   # ngspice CPU time of the noise decks


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def read_raw(path):
    """Plots of an ASCII raw file as a list of (plot name, {vector: values})."""
    try:
        with open(path, encoding="ascii", errors="strict") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseError(f"{path}: cannot read ({error})") from None

    plots, row = [], 0
    while row < len(lines):
        if not lines[row].startswith("Plotname:"):
            row += 1
            continue
        name = lines[row].split(":", 1)[1].strip()
        count = points = None
        while row < len(lines) and not lines[row].startswith("Variables:"):
            key, _, value = lines[row].partition(":")
            if key == "No. Variables":
                count = int(value)
            elif key == "No. Points":
                points = int(value)
            row += 1
        if count is None or points is None or row >= len(lines):
            raise NoiseError(f"{path}: plot '{name}' has no variable or point count")
        names = [lines[row + 1 + index].split()[1] for index in range(count)]
        row += 1 + count
        if row >= len(lines) or not lines[row].startswith("Values:"):
            raise NoiseError(f"{path}: plot '{name}' has no values")
        row += 1
        values = []
        while len(values) < count * points and row < len(lines):
            fields = lines[row].split()
            row += 1
            if not fields:
                continue
            if len(values) % count == 0:
                fields = fields[1:]
            try:
                values += [float(field.split(",")[0]) for field in fields]
            except ValueError:
                raise NoiseError(f"{path}:{row}: '{lines[row - 1].strip()}' is not a value") from None
        if len(values) != count * points:
            raise NoiseError(f"{path}: plot '{name}' holds {len(values)} of {count * points} values")
        table = np.array(values).reshape(points, count).T
        if not np.all(np.isfinite(table)):
            raise NoiseError(f"{path}: plot '{name}' holds a value that is not finite")
        plots.append((name, dict(zip(names, table))))
    if not plots:
        raise NoiseError(f"{path}: no plot")
    return plots


def spectrum(path):
    """The spectral plot of a noise run: frequency and its vectors."""
    for name, vectors in read_raw(path):
        if "Spectral" in name:
            if "frequency" not in vectors or "onoise_spectrum" not in vectors:
                raise NoiseError(f"{path}: spectral plot without frequency or onoise_spectrum")
            return vectors
    raise NoiseError(f"{path}: no noise spectral density plot")


def group_psd(vectors, groups):
    """One-sided PSD (unit^2/Hz) of each group of device contributions.

    ngspice names a device's contribution onoise.m.PATH or onoise_r.PATH and
    its parts PATH.id or PATH_thermal. Each device's total is the vector whose
    name no other vector extends, and its instance path is matched against
    the group's pattern. A group that matches no device is an error, because
    a renamed cell must not silently drop a source.
    """
    paths = {}
    for name in vectors:
        found = re.match(r"^onoise[._][a-z]+\.(.+)$", name)
        if found:
            paths[name] = found.group(1)
    # A name extends another when that one ends where the name has a '.' or '_'
    known = set(paths)
    totals = [name for name in paths
              if not any(name[:index] in known for index, letter in enumerate(name)
                         if letter in "._")]
    result = {}
    for group, pattern in groups.items():
        found = [name for name in totals if re.search(pattern, paths[name])]
        if not found:
            raise NoiseError(f"no device of source {group} in the noise output")
        result[group] = np.sum([np.asarray(vectors[name]) ** 2 for name in found], axis=0)
    return result


def ring_instances(netlist):
    """Instances of ico that belong to the ring itself, lower case.

    In the schematic these are the stages and front ends (xr0 to xr4, xf0 to
    xf4). An extracted ico is flat and its devices are renumbered, so they
    are found by their nets instead, which extraction names as the schematic
    does (the front end's inner net a of xf0 becomes xf0_a).
    """
    try:
        with open(netlist) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"{netlist}: cannot read ({error})") from None
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    instances, inside = {}, False
    for line in joined:
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == "ico"
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x"):
            positional = [field for field in fields[1:] if "=" not in field]
            instances[fields[0]] = set(positional[:-1])

    found = {name for name, nets in instances.items() if any(RING_NETS.match(net) for net in nets)}
    while True:
        reached = {net for name in found for net in instances[name] if UNNAMED.match(net)}
        more = {name for name, nets in instances.items() if nets & reached} - found
        if not more:
            break
        found |= more
    if not found:
        raise NoiseError(f"{netlist}: no ring stage found in subcircuit ico")
    return found


def ring_groups(netlist):
    """RING_NODE_GROUPS with the ring's own instances left out of the DAC."""
    own = "|".join(re.escape(name) for name in sorted(ring_instances(netlist)))
    return dict(RING_NODE_GROUPS, dac=rf"^xico\.(?!(?:{own})\.)")


def sweep_frequencies(sweep):
    """Frequencies of an ngspice 'dec POINTS START STOP' sweep."""
    fields = sweep.split()
    if len(fields) != 4 or fields[0] != "dec":
        raise NoiseError(f"'{sweep}' is not a decade sweep")
    points, start, stop = int(fields[1]), float(fields[2]), float(fields[3])
    count = int(round(points * math.log10(stop / start)))
    return start * 10.0 ** (np.arange(count + 1) / points)


def node_noise(path):
    """White density (A^2/Hz) and flicker coefficient (A^2) of a node noise run.

    The file holds frequency and the noise current's density (A/sqrt(Hz))
    from 10 kHz to 100 MHz. The density at 100 MHz is taken as the white
    floor and the excess at 10 kHz as flicker noise.
    """
    try:
        with open(path) as handle:
            table = np.loadtxt(handle, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: cannot read ({error})") from None
    if table.shape[0] < 2 or table.shape[1] < 2 or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: short noise spectrum")
    frequency, density = table[:, 0], table[:, 1] ** 2
    if not (math.isclose(frequency[0], 1e4, rel_tol=1e-6)
            and math.isclose(frequency[-1], 1e8, rel_tol=1e-6)):
        raise NoiseError(f"{path}: spectrum runs from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz,"
                         f" not 10 kHz to 100 MHz")
    floor = density[-1]
    return float(floor), float(max(density[0] - floor, 0.0) * frequency[0])


# ------------------------------------------------------------------------------
# Ring phase noise
# ------------------------------------------------------------------------------

def kick_shifts(time, quiet, kicked, level, kick_times, period):
    """Phase shift (rad, a lead positive) caused by each kick.

    quiet and kicked are one ring node of two equal rings, only the second
    kicked. The shift of a kick is the change of the kicked ring's delay at
    the quiet ring's last edge before the kick to that at its last edge
    before the next kick (or the end). Kicks must lie more than two cycles
    apart, so that this is the second edge after a kick and the kicked
    ring's amplitude has settled again.
    """
    first = edges(time, quiet, level, "rise")
    second = edges(time, kicked, level, "rise")
    if len(first) < 3 or len(second) < 3:
        raise MeasureError(f"{len(first)} and {len(second)} ring edges, too few")
    kick_times = np.asarray(kick_times, dtype=float)
    if np.any(np.diff(kick_times) <= 2 * period):
        raise MeasureError("kicks closer than two ring cycles")

    def delay(stop):
        chosen = first[(first > stop - 1.5 * period) & (first < stop)][-1:]
        if len(chosen) == 0:
            raise MeasureError(f"no ring edge in the cycle before {stop:.4g} s")
        nearest = second[np.clip(np.searchsorted(second, chosen), 1, len(second) - 1)]
        before = second[np.clip(np.searchsorted(second, chosen) - 1, 0, len(second) - 1)]
        pick = np.where(np.abs(nearest - chosen) < np.abs(before - chosen), nearest, before)
        return float(pick[0] - chosen[0])

    stops = list(kick_times[1:]) + [time[-1]]
    shifts = [-2 * math.pi * (delay(stop) - delay(kick)) / period
              for kick, stop in zip(kick_times, stops)]
    return np.array(shifts)


def kick_phases(time, quiet, level, kick_times, period):
    """Position of each kick in the quiet ring's cycle, 0 to 1 from a rising edge."""
    rising = edges(time, quiet, level, "rise")
    index = np.searchsorted(rising, kick_times) - 1
    if np.any(index < 0):
        raise MeasureError("a kick comes before the first ring edge")
    return np.mod((kick_times - rising[index]) / period, 1.0)


def cycle_weights(phases):
    """Share of the cycle (0 to 1) that each point at the given phases stands for."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) < 2 or np.any((phases < 0) | (phases >= 1)):
        raise NoiseError("phases must be a list of two or more values in [0, 1)")
    order = np.argsort(phases)
    ring = phases[order]
    if np.any(np.diff(ring) <= 0):
        raise NoiseError("two points at the same phase")
    after = np.roll(ring, -1) + (np.arange(len(ring)) == len(ring) - 1)
    before = np.roll(ring, 1) - (np.arange(len(ring)) == 0)
    weights = np.empty(len(ring))
    weights[order] = (after - before) / 2
    return weights


def ring_phase_noise(sensitivity, white, flicker, offsets, weights=None, stages=STAGES):
    """L(f) in dBc/Hz of a ring from its impulse sensitivity and node noise.

    sensitivity: phase shift per injected charge (rad/C) at points of the
    cycle, each standing for its weight (equal when None); white (A^2/Hz) and
    flicker (A^2, the 1/f coefficient) are a node's noise current at the same
    points. Every node of the ring is alike, so the total is stages times one
    node. White noise is taken by the mean square of the effective
    sensitivity, flicker by the square of its mean, so
    S_phi(f) = stages * (<h^2 W> + <h sqrt(F)>^2 / f) / (2 pi f)^2 and
    L = S_phi / 2. Returns L(f) and the 1/f^3 corner in Hz.
    """
    sensitivity, white, flicker = (np.asarray(value, dtype=float)
                                   for value in (sensitivity, white, flicker))
    if not (sensitivity.shape == white.shape == flicker.shape) or sensitivity.ndim != 1:
        raise NoiseError("sensitivity and node noise differ in shape")
    if len(sensitivity) < 8:
        raise NoiseError(f"{len(sensitivity)} points of the cycle, at least 8 needed")
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(sensitivity)):
        raise NoiseError("negative node noise or a sensitivity that is not finite")
    weights = np.full(len(sensitivity), 1 / len(sensitivity)) if weights is None \
        else np.asarray(weights, dtype=float)
    if weights.shape != sensitivity.shape or np.any(weights <= 0):
        raise NoiseError("weights must be positive, one a point")
    weights = weights / np.sum(weights)
    white_part = float(np.sum(weights * sensitivity ** 2 * white))
    flicker_part = float(np.sum(weights * sensitivity * np.sqrt(flicker))) ** 2
    if white_part <= 0:
        raise NoiseError("the ring shows no sensitivity to its node noise")
    offsets = np.asarray(offsets, dtype=float)
    phase = stages * (white_part + flicker_part / offsets) / (2 * math.pi * offsets) ** 2
    return 10 * np.log10(phase / 2), flicker_part / white_part


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def blocks(tag, vdd, vring=None, pumps=None, converters=True):
    """Bias, converters and ico as joined in the loop, instance names tagged.

    With vring given the ring's supply node is held there (noise runs), else
    the DAC and the converters feed the running ring. pumps is None for the
    ring runs, "off" for the pumps between detector pulses and "on" for both
    pumps switched on with their outputs held at the references. The ring
    runs leave the converters out, because at balance they add only a few
    microamperes, and their bias outputs go to small resistors.
    """
    text = f"""
Xbias{tag}  en ib_ico{tag} ib_vp{tag} ib_vi{tag} vrefp{tag} vrefi{tag} vdd 0   bias
Xico{tag}   en d0 d1 d2 d3 d4 d5 ib_ico{tag} irp{tag} iri{tag} vring{tag} clk{tag} vdd 0  ico
Cclk{tag}   clk{tag} 0 40f
Evcopy{tag} vset{tag} 0 vrefi{tag} 0 1
"""
    if converters:
        text += f"""Xvp{tag}    en vprop{tag} vrefp{tag} ib_vp{tag} vring{tag} vdd 0        v2i_p
Xvi{tag}    en vint{tag} vrefi{tag} ib_vi{tag} vring{tag} vdd 0         v2i_i
"""
    else:
        text += f"""Rvp{tag}    ib_vp{tag} 0 10k
Rvi{tag}    ib_vi{tag} 0 10k
"""
    if vring is not None:
        text += f"Vring{tag}  vring{tag} 0 dc {vring:.4f} ac 1\nHring{tag}  nring{tag} 0 Vring{tag} 1\n"
    if pumps is None:
        text += f"""XRp{tag}    vprop{tag} vrefp{tag} 0  sky130_fd_pr__res_high_po  w=1 l=60
Rfine{tag}  vset{tag} vint{tag} 1k
XMirp{tag}  irp{tag} irp{tag} 0 0  sky130_fd_pr__nfet_01v8  w=8 l=2 m=4  ad=2.32 as=2.32 pd=16.6 ps=16.6
XMiri{tag}  iri{tag} iri{tag} 0 0  sky130_fd_pr__nfet_01v8  w=4 l=2 m=3  ad=1.16 as=1.16 pd=8.58 ps=8.58
"""
    elif pumps == "off":
        # 10 Mohm only sets vint's DC level; its noise is not counted
        text += f"""Xpp{tag}    en 0 vdd 0 vdd irp{tag} vprop{tag} vrefp{tag} vdd 0           pump_p
Xpi{tag}    en 0 vdd 0 vdd iri{tag} 0 vrefi{tag} vint{tag} vdd 0          pump_i
Rset{tag}   vset{tag} vint{tag} 10meg
"""
    else:
        text += f"""Xpp{tag}    en vdd 0 vdd 0 irp{tag} vprop{tag} vrefp{tag} vdd 0           pump_p
Xpi{tag}    en vdd 0 vdd 0 iri{tag} 0 vrefi{tag} vint{tag} vdd 0          pump_i
Ephold{tag} vph{tag} 0 vrefp{tag} 0 1
Vphold{tag} vprop{tag} vph{tag} 0
Hpump{tag}  npump{tag} 0 Vphold{tag} 1
Vihold{tag} vint{tag} vset{tag} 0
Hint{tag}   nint{tag} 0 Vihold{tag} 1
"""
    return text


def common(header, netlist, vdd, code):
    lines = [f".include {header}", f".include {netlist}", "", f"Vdd  vdd 0 {vdd}",
             f"Ven  en_s 0 {vdd}", "Ren  en_s en 1k"]
    for bit in range(6):
        level = vdd if (code >> bit) & 1 else 0
        lines += [f"Vd{bit}  d{bit}_s 0 {level}", f"Rd{bit}  d{bit}_s d{bit} 1k"]
    return "\n".join(lines) + "\n"


def cycle_deck(header, netlist, vdd, code, tstop, tmax, file):
    nodes = " ".join(f"v(xico.n{index})" for index in range(STAGES))
    return f"""noise bench: ring cycle at code {code}
{common(header, netlist, vdd, code)}{blocks("", vdd, converters=False)}
.ic v(xico.n0)=0
.option method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}
wrdata {file} {nodes} v(vring)
.endc
.end
"""


def kick_deck(header, netlist, vdd, code, kick_times, tstop, tmax, file):
    height = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for start in kick_times:
        points.append(f"{start:.6e} 0 {start + KICK_WIDTH / 2:.6e} {height:.4g} "
                      f"{start + KICK_WIDTH:.6e} 0")
    pwl = "\n+ ".join(points)
    return f"""noise bench: ring impulse sensitivity from {len(kick_times)} charge kicks, code {code}
{common(header, netlist, vdd, code)}{blocks("a", vdd, converters=False)}{blocks("b", vdd, converters=False)}
* Charge kicks into one node of the second ring only
Ikick  0 xicob.n0 pwl(
+ {pwl})
.ic v(xicoa.n0)=0 v(xicob.n0)=0
.option method=trap klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}
wrdata {file} v(xicoa.n0) v(xicob.n0)
.endc
.end
"""


def node_noise_deck(header, netlist, vdd, code, bias_points, files):
    holds = "\n".join(f"Vh{index}  xico.n{index} 0 dc 0 ac 1" for index in range(STAGES))
    control = []
    for number, (point, file) in enumerate(zip(bias_points, files)):
        control += [f"alter Vh{index} dc={point[index]:.5f}" for index in range(STAGES)]
        control += [f"alter Vring dc={point[STAGES]:.5f}",
                    f"noise v(nnode) Vh0 {NODE_SWEEP} 1",
                    f"setplot noise{2 * number + 1}",
                    f"wrdata {file} onoise_spectrum"]
    return f"""noise bench: ring node noise current at {len(files)} bias points of the cycle, code {code}
{common(header, netlist, vdd, code)}{blocks("", vdd, vring=1.0)}
* Every ring node held at its value at one point of the cycle
{holds}
Hnode  nnode 0 Vh0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(control)}
.endc
.end
"""


# The idle and switched-on copies of the blocks share no node but the
# supply and logic inputs, so each has its own deck and matrix.

def sources_deck(header, netlist, vdd, code, vring, files):
    return f"""noise bench: DAC, bias, converters and R_P at the loop's bias point, code {code}
{common(header, netlist, vdd, code)}
* Between detector pulses, ring supply node held at its mean
{blocks("", vdd, vring=vring, pumps="off")}

.control
set num_threads=1
set filetype=ascii
noise v(nring) Vring {SWEEP} 1
write {files["ring_node"]} noise1.all
noise v(vprop,vrefp) Vring {SWEEP} 1
write {files["vprop"]} noise3.all
.endc
.end
"""


def pumps_deck(header, netlist, vdd, code, vring, files):
    return f"""noise bench: both pumps switched on at the loop's bias point, code {code}
{common(header, netlist, vdd, code)}
* Both pumps on, as during the detector's reset pulse
{blocks("on", vdd, vring=vring, pumps="on")}

.control
set num_threads=1
set filetype=ascii
noise v(npumpon) Vringon {SWEEP} 1
write {files["pump_p"]} noise1.all
noise v(ninton) Vringon {SWEEP} 1
write {files["pump_i"]} noise3.all
.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def cycle_plan(frequency_hint):
    """Time step, settling time and length of the free-running run."""
    if frequency_hint:
        slow, fast = HINT_SPREAD
        tmax = 1.0 / (STEPS * fast * frequency_hint)
        settle = CYCLE_SETTLE / frequency_hint
        tstop = settle + CYCLE_READ / (slow * frequency_hint)
        return tmax, settle, tstop
    return 1.0 / (STEPS * 1.6e9), 12e-9, 25e-9


def kick_schedule(period):
    """Start times of the kicks, each 1/KICKS of a cycle later in its slot than the one before."""
    return WARM_CYCLES * period + period * (KICK_SPACING * np.arange(KICKS) + np.arange(KICKS) / KICKS)


def noise_steps(header, netlist, folder, vdd, corner, code_step, reset_step):
    """Steps of the noise runs for characterise.run_steps, ending in step 'noise'.

    The result of step code_step is the centre code and the expected ring
    frequency there (or None), that of reset_step the detector's reset
    width. Step 'noise' gives the NoiseResult of noise_sources() and writes
    noise.json.
    """
    folder = os.path.abspath(folder)
    path = lambda name: os.path.join(folder, name)
    names = [f"v(xico.n{index})" for index in range(STAGES)] + ["v(vring)"]
    made = []

    def job(name, text, outputs):
        made.append(Job(folder, name, text, outputs))
        return [made[-1]]

    # Free-running cycle at the code
    def cycle_jobs(results):
        os.makedirs(folder, exist_ok=True)
        code, hint = results[code_step]
        tmax, _, tstop = cycle_plan(hint)
        return job("noise_cycle", cycle_deck(header, netlist, vdd, code, tstop, tmax, path("cycle.txt")),
                   ["cycle.txt"])

    def cycle_then(results, logs):
        code, hint = results[code_step]
        settle = cycle_plan(hint)[1]
        wave = read_wrdata(path("cycle.txt"), names)
        time, node = wave["time"], wave["v(xico.n0)"]
        settled = time > settle
        level = 0.5 * (np.max(node[settled]) + np.min(node[settled]))
        rising = edges(time, node, level, "rise")
        rising = rising[rising > settle]
        if len(rising) < 6:
            raise NoiseError(f"{len(rising)} ring edges after {settle * 1e9:.3g} ns at code {code}")
        period = float(np.mean(np.diff(rising[-5:])))
        if np.ptp(np.diff(rising[-5:])) > 0.02 * period:
            raise NoiseError(f"ring period not settled at code {code}")
        span = (time >= rising[-5]) & (time <= rising[-1])
        vring = float(np.mean(wave["v(vring)"][span]))
        return dict(code=code, wave=wave, level=level, rising=rising, period=period, vring=vring)

    # Impulse sensitivity from charge kicks in one transient. ngspice devices
    # are silent in transient, so the ring's noise is an estimate from these
    # simulated sensitivities and the .noise device noise below. The kicks
    # stay in one run, because two runs side by side put the second run's
    # kicks 0.001 cycle earlier, on a steep part of the sensitivity, and
    # moved ring_l1mhz by 0.76 dB at tt.
    def kick_jobs(results):
        cycle = results["noise_cycle"]
        period = cycle["period"]
        kick_times = kick_schedule(period)
        tstop = kick_times[-1] + KICK_SPACING * period
        return job("noise_kicks", kick_deck(header, netlist, vdd, cycle["code"], kick_times, tstop,
                                            period / STEPS, path("kicks.txt")), ["kicks.txt"])

    def kick_then(results, logs):
        cycle = results["noise_cycle"]
        period, level = cycle["period"], cycle["level"]
        kick_times = kick_schedule(period)
        first = WARM_CYCLES * period
        wave = read_wrdata(path("kicks.txt"), ["v(xicoa.n0)", "v(xicob.n0)"])
        quiet, kicked = wave["v(xicoa.n0)"], wave["v(xicob.n0)"]
        own = edges(wave["time"], quiet, level, "rise")
        own = float(np.mean(np.diff(own[own > first - period])))
        centre = kick_times + KICK_WIDTH / 2
        shifts = kick_shifts(wave["time"], quiet, kicked, level, centre, own)
        phases = kick_phases(wave["time"], quiet, level, centre, own)
        return shifts / KICK_CHARGE, phases

    # Node noise current at the kicks' points of the free-running cycle, in
    # NODE_RUNS decks side by side. Each .noise run starts from its own
    # operating point, so a point gives the same file in any deck.
    def node_numbers(part):
        return range(part, KICKS, NODE_RUNS)

    def node_jobs(part):
        def make(results):
            cycle = results["noise_cycle"]
            _, phases = results["noise_kicks"]
            times = cycle["rising"][-2] + cycle["period"] * phases
            bias_points = [[float(np.interp(times[number], cycle["wave"]["time"], cycle["wave"][name]))
                            for name in names] for number in node_numbers(part)]
            files = [f"node_{number:02d}.txt" for number in node_numbers(part)]
            return job(f"noise_node_{part}",
                       node_noise_deck(header, netlist, vdd, cycle["code"], bias_points,
                                       [path(file) for file in files]), files)
        return make

    def node_then(results, logs):
        white, flicker = [], []
        for number in range(KICKS):
            floor, coefficient = node_noise(path(f"node_{number:02d}.txt"))
            white.append(floor)
            flicker.append(coefficient)
        return white, flicker

    # DAC, bias, converters and pumps
    files = {point: path(f"sources_{point}.raw") for point in ("ring_node", "vprop", "pump_p", "pump_i")}

    def sources_jobs(results):
        cycle = results["noise_cycle"]
        return job("noise_sources", sources_deck(header, netlist, vdd, cycle["code"], cycle["vring"],
                                                 files),
                   [os.path.basename(files["ring_node"]), os.path.basename(files["vprop"])])

    def sources_then(results, logs):
        node_plot = spectrum(files["ring_node"])
        sources = []
        frequency = node_plot["frequency"]
        for name, psd in group_psd(node_plot, ring_groups(netlist)).items():
            sources.append(NoiseSource(name, "ring_node", "A^2/Hz", list(frequency), list(psd)))
        vprop = spectrum(files["vprop"])
        sources.append(NoiseSource("r_p", "vprop", "V^2/Hz", list(vprop["frequency"]),
                                   list(group_psd(vprop, {"r_p": r"^xpp\."})["r_p"])))
        return sources

    def pumps_jobs(results):
        cycle = results["noise_cycle"]
        return job("noise_pumps", pumps_deck(header, netlist, vdd, cycle["code"], cycle["vring"], files),
                   [os.path.basename(files["pump_p"]), os.path.basename(files["pump_i"])])

    def pumps_then(results, logs):
        return {name: spectrum(files[name]) for name in ("pump_p", "pump_i")}

    def result(results, logs):
        cycle = results["noise_cycle"]
        period = cycle["period"]
        sensitivity, phases = results["noise_kicks"]
        white, flicker = results["noise_node"]
        offsets = sweep_frequencies(SWEEP)
        ring_level, corner_hz = ring_phase_noise(sensitivity, white, flicker, offsets,
                                                 cycle_weights(phases))
        ring_level = ring_level + 20 * math.log10(CARRIER / (1 / period))
        ring_1mhz = float(np.interp(6.0, np.log10(offsets), ring_level))

        sources = list(results["noise_sources"])
        reset_width = results[reset_step]
        duty = reset_width * F_REF
        if not 0 < duty < 0.5:
            raise NoiseError(f"reset width {reset_width:.3g} s gives a pump duty of {duty:.3g}")
        for name, plot in results["noise_pumps"].items():
            sources.append(NoiseSource(name, name, "A^2/Hz", list(plot["frequency"]),
                                       list(duty * plot["onoise_spectrum"] ** 2)))
        sources.append(NoiseSource("ring", "ring", "dBc/Hz", list(offsets), list(ring_level)))
        for source in sources:
            source.validate()

        found = NoiseResult(sources=sources, ring_noise_1mhz=ring_1mhz,
                            ring_flicker_corner=corner_hz, ring_frequency=1 / period,
                            vring=cycle["vring"], cpu_seconds=sum(run.cpu for run in made))
        record = dataclasses.asdict(found)
        record.update(corner=corner, code=cycle["code"], phases=list(phases),
                      sensitivity=list(sensitivity), white=white, flicker=flicker)
        with open(path("noise.json"), "w") as handle:
            json.dump(record, handle, indent=1)
        return found

    return [Step("noise_cycle", (code_step,), jobs=cycle_jobs, then=cycle_then),
            Step("noise_kicks", ("noise_cycle",), jobs=kick_jobs, then=kick_then),
            Step("noise_sources", ("noise_cycle",), jobs=sources_jobs, then=sources_then),
            Step("noise_pumps", ("noise_cycle",), jobs=pumps_jobs, then=pumps_then),
            *[Step(f"noise_node_{part}", ("noise_cycle", "noise_kicks"), jobs=node_jobs(part))
              for part in range(NODE_RUNS)],
            Step("noise_node", tuple(f"noise_node_{part}" for part in range(NODE_RUNS)),
                 then=node_then),
            Step("noise", ("noise_cycle", "noise_kicks", "noise_node", "noise_sources",
                           "noise_pumps", reset_step), then=result)]


def noise_sources(header, netlist, folder, vdd, corner, code, reset_width=200e-12,
                  frequency_hint=None, slots=JOBS):
    """Noise sources of the loop and the ring's own phase noise at one corner.

    header and netlist are the corner's model header and the cells (as given
    to a bench by signoff); folder takes the decks; vdd is the supply; corner
    only labels the result; code is the centre code the loop runs on;
    reset_width is the detector's up and down pulse width in lock (both
    pumps on), which sets the pumps' duty. frequency_hint, when given, is the
    expected ring frequency at the code (within -20 and +25 %); it sets the
    time step and length of the free-running run, which otherwise allows
    for any ring up to 1.6 GHz.

    Writes noise.json (the result with the sensitivity and node noise at
    each bias point) in folder and returns a NoiseResult whose sources are
    calring.model.NoiseSource entries, each a one-sided PSD from 10 kHz to
    100 MHz at 10 points a decade:

    | name  | point     | unit    | contents |
    |-------|-----------|---------|----------|
    | dac   | ring_node | A^2/Hz  | centre DAC with its diode and gate-line filter |
    | bias  | ring_node | A^2/Hz  | bias cell, through the DAC and both converters |
    | v2i_p | ring_node | A^2/Hz  | proportional converter's own devices |
    | v2i_i | ring_node | A^2/Hz  | integral converter's own devices |
    | r_p   | vprop     | V^2/Hz  | R_P with C_r and the idle proportional pump, vprop - vrefp |
    | pump_p| pump_p    | A^2/Hz  | proportional pump on, times its duty |
    | pump_i| pump_i    | A^2/Hz  | integral pump on, times its duty |
    | ring  | ring      | dBc/Hz  | ring's own L(f), scaled to 800 MHz |

    ring_noise_1mhz and ring_flicker_corner give the same ring noise as the
    fields of LoopParameters. ngspice devices are silent in transient, so
    the ring's noise is an estimate: its impulse sensitivity comes from
    charge kicks in one transient, and its device noise from .noise with the
    ring nodes held at points of the simulated cycle. The pumps' noise is
    their on-state PSD times the duty reset_width * f_ref, which holds for
    noise wider than f_ref.
    """
    steps = [Step("code", then=lambda results, logs: (code, frequency_hint)),
             Step("reset", then=lambda results, logs: reset_width),
             *noise_steps(header, netlist, folder, vdd, corner, "code", "reset")]
    return run_steps(steps, slots)["noise"]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    import argparse
    parser = argparse.ArgumentParser(description="Loop noise sources and ring phase noise")
    parser.add_argument("--code", type=int, default=28)
    parser.add_argument("--reset-width", type=float, default=200e-12)
    args = parser.parse_args()
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NoiseError(f"{', '.join(missing)} not set")
    header, netlist, folder = (os.path.abspath(os.environ[name]) for name in names)
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        with open(header) as handle:
            found = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.M)
        if not found:
            raise NoiseError("supply not given by SIGNOFF_VDD or the header")
        vdd = found.group(1)
    corner = os.environ.get("SIGNOFF_CORNER", "")

    result = noise_sources(header, netlist, folder, float(vdd), corner, args.code, args.reset_width)
    for source in result.sources:
        level = float(np.interp(6.0, np.log10(source.frequency), source.psd))
        if source.unit == "dBc/Hz":
            print(f"{source.name}_dbc_1mhz = {level:.4g}")
        else:
            scale, unit = (1e12, "pa") if source.unit == "A^2/Hz" else (1e9, "nv")
            print(f"{source.name}_{unit}_1mhz = {scale * math.sqrt(level):.4g}")
    print(f"ring_noise_1mhz = {result.ring_noise_1mhz:.4g}")
    print(f"ring_flicker_corner_khz = {result.ring_flicker_corner / 1e3:.4g}")
    print(f"ring_mhz = {result.ring_frequency / 1e6:.4g}")
    print(f"vring_v = {result.vring:.4g}")
    print(f"cpu_s = {result.cpu_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, MeasureError, CharacteriseError, OSError, ValueError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        sys.exit(1)
