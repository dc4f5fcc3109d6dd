#!/usr/bin/env python3
# ==============================================================================
# lock.py                  Transistor loop: preset, lock, power and N step
# ==============================================================================

import json
import math
import os
import pathlib
import resource
import signal
import subprocess
import sys
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from calring import measure          # noqa: E402
import osc                           # noqa: E402
import search                        # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

F_REF           = 25e6
N_LOCK          = 32
N_STEP          = 31
SKEW            = 2e-9              # first compared reference edge ahead of the divider's
OFFSET          = 100e-12           # divider lag at the start of the run in lock
LOCK_PS         = 300.0
LOCK_PPM        = 500.0
LOCK_CYCLES     = 10
STEPS_PER_CYCLE = 50
RING_KICK       = "v(xcore.xico.n0)=0"

SEARCH_FIRST    = (650.0, 1150.0)    # MHz, code 32 window; 731 to 992 MHz over the osc conditions
SEARCH_STEP     = (1.15, 1.55)      # ratio of f over 16 codes, bounding the second code
SEARCH_MARGIN   = 0.08              # on a code placed from two or more measured codes
FINE_WINDOW     = {"lo": (0.68, 0.92), "hi": (1.08, 1.32)}     # of the code's middle setting
PROBE_STOP      = 60e-9             # pre-run with the detector held off
PROBE_FROM      = 16e-9             # ring counted from here to the end, one divider cycle at least
PROBE_PASSES    = 3                 # at most two corrections
PROBE_PPM       = 150.0             # preset good enough to stop correcting
FIRST_EDGE      = 40e-9             # first compared divider edge after the ring's start-up
DIV_RESTART     = 4e-9              # divider restart after the ring's kick
PREDICT_PS      = 20.0              # kept error of a predicted first compared divider edge
SIDE_NICE       = 10                # priority of runs beside the critical path
CHUNK_CYCLES    = 2                 # lock judged after each chunk of the whole loop
LOOP_MAX        = 3.0e-6            # whole loop, bounded

# The step moves vint by about 12 mV over the compared cycles, while a 150 ps
# error held as long moves it by about 0.7 mV (0.45 uV/ps a cycle at tt), so
# the 1 mV floor keeps a static error or a dead integral pump from passing.
STEP_IN_LOCK    = 0                 # divider cycles in lock before the one that switches the pins
STEP_CYCLES     = 10                # reference cycles compared after the step in CI
STEP_TAIL       = 0.15              # reference cycles run past the last compared cycle
STEP_MARGIN     = 2                 # reference cycles run past the model's window with --step
STEP_BAND       = 2.5e6             # model's settling band around the new frequency
STEP_VINT_FALL  = 1e-3              # least vint fall over the compared cycles

# Whole loop where its recorded length costs under 30 minutes at the CI rate.
# Lengths run to the lock judgement: tt on transistors, ss and ff from the
# behavioural settling run, which came within 0.16 us of the transistors at tt.
CI_RATE         = 1900.0            # CPU s per simulated us in CI
CI_LIMIT        = 1800.0            # s
RECORDED_LOOP   = {"tt": 1.44e-6, "ss": 1.50e-6, "ff": 1.44e-6}


class LockError(Exception):
    pass


# ------------------------------------------------------------------------------
# Loop deck
# ------------------------------------------------------------------------------

DECK = """\
* lock: calring core, {what}
.include {header}
.include {netlist}
.include {divider}
{core}

* Supply with its package resistance
Vdd       vdd_pin 0   {vdd}
Rpkg      vdd_pin vdd 0.2
Vss       vss     0   0

* Reference from a 50 ohm source
Vref_src  ref_src 0   pulse(0 {vdd} {ref_delay} 200p 200p {ref_high} {ref_period})
Rref_src  ref_src ref_in 50

* Logic levels through their driver resistance
{logic}

* Loads of the next stages
Cphy      clk_phy vss 200f
Caux      clk_aux vss 100f
Cref_clk  ref_clk vss 10f
Cdiv_clk  div_clk vss 10f
Cwide     wide    vss 5f

Xcore ref_in core_en d0 d1 d2 d3 d4 d5 n0 n1 n2 n3 n4 n5 div_rst s0 s1 int_preset
+ pump_en out_en ref_clk div_clk wide clk_phy clk_aux vdd vss calring_core

.ic v(xcore.vint)={vint:.5f} {kick}
.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
{run}
.endc
.end
"""

SAVES = ["v(ref_clk)", "v(div_clk)", "v(xcore.clk_ring)", "v(xcore.vint)", "v(xcore.vprop)",
         "v(xcore.vring)", "i(vdd)"]
JUDGED = ["v(ref_clk)", "v(div_clk)"]

# The DAC's gate line settles through Rf with about 87 us, so a line that
# starts off its DC value drifts the ring through the whole run. Every run on
# transistors starts from the operating point with core_en high throughout,
# and its log gives the line at the start and the end of the run.
GATE_LINE = "v(xcore.xico.gl)"
GATE_LINE_PRINT = (f"let gl_start_v = {GATE_LINE}[0]\n"
                   f"let gl_end_v = {GATE_LINE}[length({GATE_LINE}) - 1]\n"
                   "print gl_start_v gl_end_v")


def step_levels(value, vdd, switch):
    """Source value of a pin whose bit moves from value[0] to value[1] at switch."""
    before, after = (vdd * bit for bit in value)
    if switch is None or before == after:
        return f"{before:g}"
    return f"pwl(0 {before:g} {switch:.5e} {before:g} {switch + 100e-12:.5e} {after:g})"


def logic_sources(vdd, code, release, n_switch=None):
    """Bench drivers of the control pins, each through 1 kohm.

    vint is preset by an initial condition, so int_preset stays low. The
    ratio pins move from 32 to 31 at n_switch when it is given. div_rst rises
    at DIV_RESTART, as the sequencer restarts the divider, because the state
    in which the operating point leaves the divider's flops moved its first
    edge by 5 to 10 ns from one pre-run to the next.
    """
    pins = {"core_en": (1, 1), "div_rst": (0, 1), "s0": (0, 0), "s1": (0, 0), "out_en": (1, 1),
            "int_preset": (0, 0)}
    for bit in range(6):
        pins[f"d{bit}"] = ((code >> bit) & 1,) * 2
        pins[f"n{bit}"] = ((N_LOCK >> bit) & 1, (N_STEP >> bit) & 1)
    lines = []
    for pin, value in pins.items():
        switch = n_switch if pin.startswith("n") else DIV_RESTART if pin == "div_rst" else None
        lines.append(f"V{pin:<10s} {pin}_drv 0 {step_levels(value, vdd, switch)}")
        lines.append(f"R{pin:<10s} {pin}_drv {pin} 1k")
    if release is None:
        lines.append("Vpump_en    pump_en_drv 0 0")
    else:
        lines.append(f"Vpump_en    pump_en_drv 0 pwl(0 0 {release:.5e} 0 "
                     f"{release + 100e-12:.5e} {vdd:g})")
    lines.append("Rpump_en    pump_en_drv pump_en 1k")
    return "\n".join(lines)


def loop_deck(env, what, code, vint, ref_delay, release, run, n_switch=None,
              core=(ROOT / "cells" / "calring_core.spice",), saves=SAVES, probes=(GATE_LINE,)):
    period = 1.0 / F_REF
    return DECK.format(
        what=what, header=env["header"], netlist=env["netlist"],
        divider=env.get("divider", ROOT / "cells" / "divider.spice"),
        core="\n".join(f".include {path}" for path in core), vdd=env["vdd"],
        ref_delay=f"{ref_delay:.5e}", ref_high=f"{period / 2 - 200e-12:.5e}",
        ref_period=f"{period:.5e}", logic=logic_sources(env["vdd"], code, release, n_switch),
        vint=vint, kick=env.get("kick", RING_KICK), saves=" ".join([*saves, *probes]), run=run)


def time_step():
    return 1.0 / (N_LOCK * F_REF * STEPS_PER_CYCLE)


def batch_run(tstop, wave):
    step = f"{time_step():.3e}"
    return (f"tran {step} {tstop:.5e} 0 {step}\n"
            f"wrdata {wave} {' '.join(SAVES)}\n"
            f"{GATE_LINE_PRINT}")


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def log_trouble(text):
    lines = [line for line in text.splitlines()
             if line.lstrip().lower().startswith("error")
             or "timestep too small" in line.lower() or "aborted" in line.lower()]
    return lines


def cpu_of(usage):
    return usage.ru_utime + usage.ru_stime


def lowered(nice):
    """Child set-up that lowers its scheduling priority by nice."""
    if not nice:
        return None
    return lambda: os.nice(nice)


def start_batch(deck, log, nice=0):
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                               stderr=subprocess.STDOUT, preexec_fn=lowered(nice))
    return process, handle


def finish_batch(job, deck, log):
    process, handle = job
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    handle.close()
    text = pathlib.Path(log).read_text(errors="replace")
    trouble = log_trouble(text)
    if process.returncode != 0 or trouble:
        tail = "\n".join(text.splitlines()[-20:])
        raise LockError(f"ngspice failed on {deck.name}\n{tail}")
    return cpu_of(usage)


def stop_batch(job):
    process, handle = job
    if process.poll() is None:
        process.terminate()
        process.wait()
    handle.close()


def run_batch(deck, log, nice=0):
    return finish_batch(start_batch(deck, log, nice), deck, log)


class Session:
    """ngspice on a pipe, so a transient can be halted, read and resumed."""

    MARK = "lock_session_mark"

    def __init__(self, deck, log):
        self.deck = deck
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.started = False
        self.command("")

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line)
        else:
            raise LockError(f"ngspice ended while running '{text}' on {self.deck.name}")
        output = "".join(lines)
        trouble = log_trouble(output)
        if trouble:
            raise LockError(f"ngspice on {self.deck.name}: {trouble[0].strip()}")
        return output

    def advance(self, until, tstop):
        """Run the transient to 'until' and halt there."""
        self.command("delete all")
        self.command(f"stop when time > {until:.5e}")
        if self.started:
            self.command("resume")
        else:
            step = f"{time_step():.3e}"
            self.command(f"tran {step} {tstop:.5e} 0 {step}")
            self.started = True

    def write(self, wave, vectors):
        if os.path.exists(wave):
            os.remove(wave)
        self.command(f"wrdata {wave} {' '.join(vectors)}")
        if not os.path.isfile(wave):
            raise LockError(f"ngspice wrote no {wave}")

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        for line in self.process.stdout:
            self.log.write(line)
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        return cpu_of(usage)


# ------------------------------------------------------------------------------
# Edges, lock judgement and ring frequency
# ------------------------------------------------------------------------------

def clock_edges(wave, vdd, names=("v(ref_clk)", "v(div_clk)")):
    data = measure.read_wrdata(wave, list(names))
    return data, [measure.edges(data["time"], data[name], vdd / 2) for name in names]


def judge(ref_edges, div_edges, start):
    """Lock check over the last LOCK_CYCLES compared reference edges after start.

    Returns the figures and the compared reference edges with their errors.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    ref_edges = ref_edges[ref_edges > start]
    # One divider edge before the start, so the first reference edge is paired
    div_edges = div_edges[div_edges > start - 1.5 / F_REF]
    if len(ref_edges) < LOCK_CYCLES + 1 or len(div_edges) < LOCK_CYCLES + 1:
        raise measure.MeasureError(f"{len(ref_edges)} reference and {len(div_edges)} divider "
                                   f"edges after the start, {LOCK_CYCLES + 1} needed")
    errors = measure.phase_errors(ref_edges, div_edges)
    ref_used = ref_edges[-len(errors):]
    if len(errors) < LOCK_CYCLES + 1:
        raise measure.MeasureError(f"{len(errors)} compared edges, {LOCK_CYCLES + 1} needed")

    # Mean divided frequency over the last ten cycles, from the paired edges
    last_ref = ref_used[-LOCK_CYCLES - 1:]
    last_div = last_ref + errors[-LOCK_CYCLES - 1:]
    ppm = ((last_ref[-1] - last_ref[0]) / (last_div[-1] - last_div[0]) - 1.0) * 1e6
    last = errors[-LOCK_CYCLES:]
    locked = int(bool(np.all(np.abs(last) * 1e12 < LOCK_PS)) and abs(ppm) < LOCK_PPM)

    outside = np.nonzero(np.abs(errors) * 1e12 >= LOCK_PS)[0]
    if len(outside) == 0:
        settle = ref_used[0] - start
    elif outside[-1] + 1 < len(ref_used):
        settle = ref_used[outside[-1] + 1] - start
    else:
        settle = math.nan
    return {
        "locked": locked,
        "settle_us": settle * 1e6,
        "error_first_ps": errors[0] * 1e12,
        "error_last_ps": measure.worst(last) * 1e12,
        "freq_error_ppm": ppm,
    }, ref_used, errors


def cycles_past_settling(errors):
    """Reference cycles from the settling edge to the first edge of the judged cycles.

    The settling edge is the first compared edge after the last error of
    LOCK_PS or more. A negative count means the judged cycles reach back
    before it.
    """
    errors = np.asarray(errors, dtype=float)
    if len(errors) < LOCK_CYCLES + 1:
        raise measure.MeasureError(f"{len(errors)} compared edges, {LOCK_CYCLES + 1} needed")
    outside = np.nonzero(np.abs(errors) * 1e12 >= LOCK_PS)[0]
    settled = outside[-1] + 1 if len(outside) else 0
    return int(len(errors) - 1 - LOCK_CYCLES - settled)


def mean_power(time, current, vdd, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("no supply samples in the power window")
    return -vdd * np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def lock_figures(wave, vdd, start):
    """Lock figures, supply power over the judged cycles and the transient table."""
    data = measure.read_wrdata(wave)
    time = data["time"]
    ref_edges = measure.edges(time, data["v(ref_clk)"], vdd / 2)
    div_edges = measure.edges(time, data["v(div_clk)"], vdd / 2)
    figures, ref_used, errors = judge(ref_edges, div_edges, start)
    figures["power_mw"] = mean_power(time, data["i(vdd)"], vdd, ref_used[-LOCK_CYCLES - 1],
                                     ref_used[-1]) * 1e3
    table = np.column_stack([ref_used - start, errors,
                             np.interp(ref_used, time, data["v(xcore.vint)"]),
                             np.interp(ref_used, time, data["v(xcore.vprop)"])])
    return figures, table


def cycle_frequency(ring_edges, bounds):
    """Mean ring frequency between consecutive bounds, from interpolated ring phase."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    bounds = np.asarray(bounds, dtype=float)
    if len(ring_edges) < 2 or np.any(np.diff(ring_edges) <= 0):
        raise measure.MeasureError("ring edges are too few or not increasing")
    if bounds[0] < ring_edges[0] or bounds[-1] > ring_edges[-1]:
        raise measure.MeasureError("cycle bounds reach past the ring edges")
    phase = np.interp(bounds, ring_edges, np.arange(len(ring_edges), dtype=float))
    return np.diff(phase) / np.diff(bounds)


def divider_counts(ring_edges, div_edges):
    """Ring rising edges in each divider cycle (div_edges[k], div_edges[k + 1]]."""
    index = np.searchsorted(np.asarray(ring_edges, dtype=float), np.asarray(div_edges, dtype=float),
                            side="right")
    return np.diff(index)


def step_edge(counts, div_edges, ratio=N_STEP):
    """First divider edge that ends a cycle counted with the new ratio."""
    found = np.nonzero(np.asarray(counts) == ratio)[0]
    if len(found) == 0:
        raise measure.MeasureError(f"no divider cycle counted {ratio}")
    return float(div_edges[found[0] + 1])


def step_error(f_model, f_transistor, f_final):
    """RMS model error as a percentage of the transistors' RMS deviation from f_final."""
    f_model = np.asarray(f_model, dtype=float)
    f_transistor = np.asarray(f_transistor, dtype=float)
    if f_model.shape != f_transistor.shape or f_model.size < 2:
        raise measure.MeasureError("model and transistor frequencies differ in length or are too few")
    if not (np.all(np.isfinite(f_model)) and np.all(np.isfinite(f_transistor))):
        raise measure.MeasureError("a frequency is not finite")
    spread = math.sqrt(np.mean((f_transistor - f_final) ** 2))
    if not spread > 0:
        raise measure.MeasureError("the transistors do not move from the final frequency")
    return 100.0 * math.sqrt(np.mean((f_model - f_transistor) ** 2)) / spread


def vint_correction(f_measured, f_target, slope):
    """vint step that moves the ring from f_measured to f_target along slope (Hz/V)."""
    if not slope > 0:
        raise measure.MeasureError(f"band slope {slope:.3g} Hz/V is not positive")
    return (f_target - f_measured) / slope


def vint_preset(f_lo, f_mid, f_hi, target, vrefi):
    """vint that puts the band on the target, from its three fine settings.

    The band is taken as a parabola through the fine settings at vrefi - 0.35,
    vrefi and vrefi + 0.35 V, and the root nearest the centre is used.
    """
    step = osc.FINE["hi"]
    a = (f_hi + f_lo - 2 * f_mid) / (2 * step * step)
    b = (f_hi - f_lo) / (2 * step)
    c = f_mid - target
    if abs(a) < 1e-12 * abs(b):
        roots = [-c / b]
    else:
        roots = [root.real for root in np.roots([a, b, c]) if abs(root.imag) < 1e-12]
    roots = [root for root in roots if -step <= root <= step]
    if not roots:
        raise measure.MeasureError(f"target {target:.2f} MHz is outside the band "
                                   f"{f_lo:.2f} to {f_hi:.2f} MHz")
    return vrefi + min(roots, key=abs)


def band_slope(f_lo, f_mid, f_hi, offset):
    """Slope in MHz/V of the parabola through the fine settings, at vint - vrefi = offset."""
    step = osc.FINE["hi"]
    a = (f_hi + f_lo - 2 * f_mid) / (2 * step * step)
    b = (f_hi - f_lo) / (2 * step)
    return b + 2 * a * offset


# ------------------------------------------------------------------------------
# Band search on the codes it visits
# ------------------------------------------------------------------------------

def sar_path(frequency_of, target_mhz):
    """Codes tried by the six-step search from code 32, MSB first, and the end code.

    A code at or above the target is too fast and its bit is cleared.
    """
    code = 0
    tried = []
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        tried.append(trial)
        if frequency_of(trial) < target_mhz:
            code = trial
    return tried, code


def filled_table(known):
    """Frequencies of all 64 codes from the measured ones, log-linear between them."""
    codes = sorted(known)
    if len(codes) < 2:
        raise measure.MeasureError("at least two measured codes are needed for a table")
    logs = np.log([known[code] for code in codes])
    every = np.arange(64)
    table = np.interp(every, codes, logs)
    # Outside the measured codes, extend the end slopes
    below = every < codes[0]
    above = every > codes[-1]
    table[below] = logs[0] + (every[below] - codes[0]) * (logs[1] - logs[0]) / (codes[1] - codes[0])
    table[above] = logs[-1] + (every[above] - codes[-1]) * (logs[-1] - logs[-2]) / (codes[-1] - codes[-2])
    return np.exp(table)


def search_window(known, code):
    """Window in MHz of a code's middle setting, from the codes measured so far.

    The first code gets SEARCH_FIRST and the second the spread of SEARCH_STEP
    about the first. Later codes are placed log-linear in the code, as in
    filled_table, with SEARCH_MARGIN, doubled outside the measured codes.
    """
    if not 0 <= code <= 63:
        raise measure.MeasureError(f"code {code} is outside 0 to 63")
    values = list(known.values())
    if not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in values):
        raise measure.MeasureError(f"measured frequencies {values} are not all positive numbers")
    if code in known:
        raise measure.MeasureError(f"code {code} is measured already")
    if not known:
        return SEARCH_FIRST
    if len(known) == 1:
        ((only, f),) = known.items()
        span = (code - only) / 16
        low, high = sorted(f * ratio ** span for ratio in SEARCH_STEP)
        return low, high
    guess = filled_table(known)[code]
    margin = SEARCH_MARGIN if min(known) < code < max(known) else 2 * SEARCH_MARGIN
    return (1 - margin) * guess, (1 + margin) * guess


def fine_window(f_mid, fine):
    """Window in MHz of a code's lo or hi setting from its middle setting."""
    if fine not in FINE_WINDOW:
        raise measure.MeasureError(f"no window for the fine setting '{fine}'")
    if not (math.isfinite(f_mid) and f_mid > 0):
        raise measure.MeasureError(f"middle setting {f_mid} MHz is not a positive number")
    return tuple(ratio * f_mid for ratio in FINE_WINDOW[fine])


def search_code(work, env):
    """Oscillator bench at the codes the search visits, then the RTL's search on them."""
    folder = work / "bands"
    folder.mkdir(parents=True, exist_ok=True)
    body = osc.circuit(env["header"], env["netlist"], env["vdd"])
    target = N_LOCK * F_REF / 1e6
    results = {}

    def measured():
        return {point[0]: value["f"] for point, value in results.items() if point[1] == "mid"}

    def frequency_of(code):
        if (code, "mid") not in results:
            point = (code, "mid")
            osc.measure([point], {point: search_window(measured(), code)}, str(folder),
                        env["vdd"], body, results, f"c{code:02d}_mid")
        return results[(code, "mid")]["f"]

    # Both ends of the fine range in one deck
    def fine_settings(code):
        points = [(code, fine) for fine in ("lo", "hi") if (code, fine) not in results]
        if points:
            f_mid = frequency_of(code)
            osc.measure(points, {point: fine_window(f_mid, point[1]) for point in points},
                        str(folder), env["vdd"], body, results, f"c{code:02d}_fine")

    tried, code = sar_path(frequency_of, target)
    fine_settings(code)
    if code == 0:
        frequency_of(0)

    # The RTL's search against a table holding the measured codes
    for attempt in range(3):
        known = measured()
        table = filled_table(known)
        bands_file = work / "bands.txt"
        bands_file.write_text("# code f_mhz, measured codes: "
                              + " ".join(str(c) for c in sorted(known)) + "\n"
                              + "".join(f"{c} {f:.4f}\n" for c, f in enumerate(table)))
        found = int(search.run_search(str(bands_file), N_LOCK, 1, str(work / "search"))["code"])
        if found in known:
            break
        frequency_of(found)
    else:
        raise LockError(f"the RTL's search ended on code {found}, which was never measured")
    fine_settings(found)
    mid = results[(found, "mid")]
    return {
        "code": found,
        "visited": tried,
        "f_lo": results[(found, "lo")]["f"],
        "f_mid": mid["f"],
        "f_hi": results[(found, "hi")]["f"],
        "vrefi": mid["vrefi"],
        "vring": mid["vring"],
        "irp": mid["irp"],
    }


# ------------------------------------------------------------------------------
# Preset from the joined loop's own pre-run
# ------------------------------------------------------------------------------

PROBE_REF_DELAY = 5e-9


def start_pre_run(work, env, code, vint, index, nice=0):
    """Joined loop with the detector held off, as a batch job."""
    deck = work / f"probe_{index}.spice"
    wave = work / f"probe_{index}.dat"
    if wave.exists():
        wave.unlink()
    deck.write_text(loop_deck(env, f"pre-run {index}, detector held off, vint {vint:.4f} V",
                              code, vint, PROBE_REF_DELAY, None, batch_run(PROBE_STOP, wave.name)))
    return deck, start_batch(deck, work / f"probe_{index}.log", nice)


def finish_pre_run(work, env, vint, index, started):
    deck, job = started
    cpu = finish_batch(job, deck, work / f"probe_{index}.log")
    probe = probe_figures(work / f"probe_{index}.dat", env["vdd"], vint, index)
    probe["cpu"] = cpu
    return probe


def pre_run(work, env, code, vint, index, nice=0):
    """Joined loop with the detector held off: ring frequency, divider edges, refbuf delay."""
    return finish_pre_run(work, env, vint, index,
                          start_pre_run(work, env, code, vint, index, nice))


def probe_figures(wave, vdd, vint, index):
    """Ring frequency, ring start, divider edges, refbuf delay and vring of a pre-run."""
    data = measure.read_wrdata(wave, SAVES)
    ring, div, ref = (measure.edges(data["time"], data[name], vdd / 2)
                      for name in ("v(xcore.clk_ring)", "v(div_clk)", "v(ref_clk)"))
    ring_start = float(ring[0]) if len(ring) else math.nan
    ring = ring[ring >= PROBE_FROM]
    if len(ring) < 20 or len(ref) < 1:
        raise LockError(f"pre-run {index}: {len(ring)} ring, {len(div)} divider and {len(ref)} "
                        f"reference edges")
    # Whole divider cycles only, since the divider's load ripples the ring once a cycle
    if len(ring) <= N_LOCK:
        raise LockError(f"pre-run {index}: {len(ring)} ring edges, over {N_LOCK} needed")
    counted = N_LOCK * ((len(ring) - 1) // N_LOCK)
    f_ring = counted / (ring[-1] - ring[-1 - counted])
    pins = PROBE_REF_DELAY + 100e-12 + np.round((ref - PROBE_REF_DELAY) * F_REF) / F_REF
    inside = (data["time"] >= ring[0]) & (data["time"] <= ring[-1])
    return {
        "index": index,
        "vint": vint,
        "f_ring": f_ring,
        "ring_start": ring_start,
        "div_edges": div,
        "refbuf_delay": float(np.median(ref - pins)),
        "vring": float(np.mean(data["v(xcore.vring)"][inside])),
    }


def predicted_probe(probe, vint, f_ring):
    """Pre-run expected at vint from an earlier one at another frequency.

    The divider edges are scaled by the frequency ratio about the ring's
    first edge. The divider's own starting state can move with vint, so the
    prediction holds only once a pre-run at vint confirms it.
    """
    edges = np.asarray(probe["div_edges"], dtype=float)
    origin = probe["ring_start"]
    if not (f_ring > 0 and probe["f_ring"] > 0 and math.isfinite(origin)):
        raise LockError(f"no prediction from pre-run {probe.get('index')}: ring start {origin}, "
                        f"{probe['f_ring']:.6g} Hz to {f_ring:.6g} Hz")
    if len(edges) == 0 or np.any(edges < origin):
        raise LockError(f"no prediction from pre-run {probe.get('index')}: divider edges "
                        f"missing or ahead of the ring's start")
    return {
        "index": probe.get("index"),
        "predicted": True,
        "vint": vint,
        "f_ring": f_ring,
        "ring_start": origin,
        "div_edges": origin + (edges - origin) * probe["f_ring"] / f_ring,
        "refbuf_delay": probe["refbuf_delay"],
    }


def prediction_error(predicted, confirmed):
    """First compared divider edge and starting lag of the predicted timing against the confirmed, s."""
    edge = loop_timing(predicted, OFFSET)["target"] - loop_timing(confirmed, OFFSET)["target"]
    # The reference pin follows the predicted delay through the confirmed buffer
    lag = -edge - (confirmed["refbuf_delay"] - predicted["refbuf_delay"])
    return edge, lag


def prediction_kept(predicted, confirmed, tolerance=PREDICT_PS):
    """Whether a run started on the predicted timing may stand, with the edge difference in ps."""
    edge, lag = prediction_error(predicted, confirmed)
    worst = max(abs(edge), abs(lag)) * 1e12
    return worst <= tolerance, edge * 1e12, lag * 1e12


def preset(work, env):
    """Searched code, and vint corrected from the pre-run until the ring meets 800 MHz."""
    band, probes, _ = preset_and_start(work, env, None)
    return band, probes


def preset_and_start(work, env, launch):
    """The preset, with the run on transistors started by launch(code, probe) beside it.

    The run starts as soon as a corrected vint is known, on timing predicted
    from the last pre-run, and the pre-run at that vint confirms it beside
    the run. A preset that still misses stops it and corrects again, and a
    predicted first compared edge or starting lag off by more than
    PREDICT_PS starts it again on the confirming pre-run's own timing.
    Returns the band, the pre-runs and the run with how it was started.
    """
    band = search_code(work, env)
    code = band["code"]
    f_target = N_LOCK * F_REF
    vint = vint_preset(band["f_lo"], band["f_mid"], band["f_hi"], f_target / 1e6, band["vrefi"])

    probes = []
    run = None
    predicted = None
    starts = 0
    try:
        for index in range(PROBE_PASSES):
            started = start_pre_run(work, env, code, vint, index)
            if launch is not None and predicted is not None:
                run = launch(code, predicted)
                run["predicted_from"] = predicted["index"]
                starts += 1
            probe = finish_pre_run(work, env, vint, index, started)
            probe["error_ppm"] = (probe["f_ring"] / f_target - 1) * 1e6
            probes.append(probe)
            if abs(probe["error_ppm"]) < PROBE_PPM or index == PROBE_PASSES - 1:
                break
            if run is not None:
                stop_batch(run["job"])
                run = None
            if len(probes) == 1:
                slope = band_slope(band["f_lo"], band["f_mid"], band["f_hi"],
                                   vint - band["vrefi"]) * 1e6
            else:
                slope = (probes[-1]["f_ring"] - probes[-2]["f_ring"]) / (probes[-1]["vint"]
                                                                         - probes[-2]["vint"])
            vint += vint_correction(probe["f_ring"], f_target, slope)
            predicted = predicted_probe(probe, vint, f_target)

        if launch is not None:
            if run is not None:
                kept, edge_ps, lag_ps = prediction_kept(predicted, probe)
                run.update(edge_ps=edge_ps, lag_ps=lag_ps, kept=int(kept))
                print(f"lock: step run started on pre-run {predicted['index']} scaled to "
                      f"vint {vint:.5f} V; pre-run {probe['index']} puts its first compared "
                      f"divider edge {edge_ps:+.1f} ps and its starting lag {lag_ps:+.1f} ps "
                      f"off ({'kept' if kept else 'started again'}, {PREDICT_PS:g} ps allowed)",
                      file=sys.stderr)
                if not kept:
                    stop_batch(run["job"])
                    run = None
            if run is None:
                run = launch(code, probe)
                run.update(predicted_from=probe["index"], edge_ps=0.0, lag_ps=0.0, kept=0)
                starts += 1
                print(f"lock: step run started on pre-run {probe['index']}'s own timing",
                      file=sys.stderr)
            run["starts"] = starts
    except BaseException:
        if run is not None:
            stop_batch(run["job"])
        raise
    return band, probes, run


def loop_timing(probe, lead):
    """First compared divider edge, reference delay and detector release."""
    edges = np.asarray(probe["div_edges"], dtype=float)
    if len(edges) == 0:
        raise LockError("the pre-run gave no divider edge")
    later = edges[edges > FIRST_EDGE]
    if len(later):
        target = float(later[0])
    else:
        # The pre-run ends before that edge, so it is placed at the ring's measured period
        period = N_LOCK / probe["f_ring"]
        target = float(edges[-1] + (math.floor((FIRST_EDGE - edges[-1]) / period) + 1) * period)
    ref_delay = target - lead - probe["refbuf_delay"] - 100e-12
    ref_delay -= math.floor(ref_delay * F_REF) / F_REF
    return {"target": target, "ref_delay": ref_delay, "release": target - 0.5 / F_REF,
            "start": target - 5e-9}


# ------------------------------------------------------------------------------
# Whole loop, halted once lock has held past the settling
# ------------------------------------------------------------------------------

def whole_loop(work, env, code, probe, length=LOOP_MAX, past=LOCK_CYCLES):
    """Whole loop from the preset until the lock check passes on cycles that open
    past reference cycles after the settling edge, or for length at most."""
    timing = loop_timing(probe, SKEW)
    start = timing["start"]
    tstop = start + length
    deck = work / "loop.spice"
    deck.write_text(loop_deck(env, f"whole loop at N = {N_LOCK}, code {code}, "
                              f"{SKEW * 1e9:g} ns phase error", code, probe["vint"],
                              timing["ref_delay"], timing["release"], ""))
    session = Session(deck, work / "loop.log")
    wall = clock.time()
    try:
        halt = timing["target"] + (LOCK_CYCLES + 0.25) / F_REF
        figures = None
        for _ in range(int(length * F_REF / CHUNK_CYCLES) + 1):
            halt = min(halt, tstop)
            session.advance(halt, tstop)
            session.write(work / "judge.dat", JUDGED)
            _, (ref, div) = clock_edges(work / "judge.dat", env["vdd"])
            try:
                figures, _, errors = judge(ref, div, start)
            except measure.MeasureError:
                figures = None
            if (figures and figures["locked"] and cycles_past_settling(errors) >= past) \
                    or halt >= tstop:
                break
            halt += CHUNK_CYCLES / F_REF
        session.write(work / "loop.dat", SAVES)
        session.command(GATE_LINE_PRINT)
    finally:
        cpu = session.close()
    figures, table = lock_figures(work / "loop.dat", env["vdd"], start)
    np.savetxt(work / "lock_transient.csv", table, delimiter=",",
               header="time_s,phase_error_s,vint_v,vprop_v", comments="")
    figures.update({"run_us": halt * 1e6, "cpu_s": cpu, "cpu_s_per_us": cpu / (halt * 1e6),
                    "wall_s": clock.time() - wall,
                    "past_settling": cycles_past_settling(table[:, 1])})
    return figures


# ------------------------------------------------------------------------------
# Run on transistors carrying the N step
# ------------------------------------------------------------------------------

def in_lock_plan(probe, cycles):
    """Timing of the run in lock, ending half a divider cycle after its cycles in lock."""
    timing = loop_timing(probe, OFFSET)
    period = N_LOCK / probe["f_ring"]
    timing["in_lock_end"] = timing["target"] + (cycles + 0.5) * period
    timing["tstop"] = timing["in_lock_end"]
    return timing


def step_plan(probe, in_lock, window, tail):
    """Ratio pins switched in the divider cycle after in_lock cycles, run to window + tail after the step."""
    timing = in_lock_plan(probe, in_lock)
    period = N_LOCK / probe["f_ring"]
    timing["n_switch"] = timing["in_lock_end"]
    # Latched at the next divider edge, so the first cycle counted with 31 ends one cycle later
    timing["step_guess"] = timing["target"] + (in_lock + 1) * period + N_STEP / probe["f_ring"]
    timing["tstop"] = timing["step_guess"] + window + tail
    return timing


def start_step_run(work, env, code, probe, timing):
    """Run started in lock at N = 32 with the ratio pins set to 31, as a batch job."""
    what = f"started in lock at N = {N_LOCK}, {OFFSET * 1e12:g} ps lag, N set to {N_STEP}"
    deck = work / "step.spice"
    if (work / "step.dat").exists():
        (work / "step.dat").unlink()
    deck.write_text(loop_deck(env, what, code, probe["vint"], timing["ref_delay"],
                              timing["release"], batch_run(timing["tstop"], "step.dat"),
                              timing["n_switch"]))
    return deck, start_batch(deck, work / "step.log")


def nearest(ref, edges):
    """Nearest reference edge to each divider edge."""
    # Paired from the divider side, since a lagging divider has no edge before
    # the first compared reference edge
    ref = np.asarray(ref, dtype=float)
    if len(ref) < 2:
        raise measure.MeasureError(f"{len(ref)} reference edges in the run")
    index = np.clip(np.searchsorted(ref, edges), 1, len(ref) - 1)
    before, after = ref[index - 1], ref[index]
    return np.where(edges - before < after - edges, before, after)


def step_judgement(data, ref, div, ring, timing, vdd, cycles=STEP_CYCLES):
    """Counts around the step, vint's fall after it and power in lock before it.

    Returns the figures and the step edge, the divider edge that ends the first
    cycle counted with 31.
    """
    time = data["time"]
    period = 1.0 / F_REF
    edges = np.asarray(div, dtype=float)
    edges = edges[edges >= timing["target"] - 1e-9]
    counts = divider_counts(ring, edges)
    edge = step_edge(counts, edges)
    first = int(np.nonzero(counts == N_STEP)[0][0])
    if first < 1:
        raise measure.MeasureError("no divider cycle in lock before the step")
    end = edge + cycles * period
    if len(ring) == 0 or min(ring[-1], time[-1]) < end:
        raise measure.MeasureError(f"the run ends before {cycles} reference cycles after the "
                                   f"step at {edge * 1e6:.4f} us")

    # Cycles counted before the step, and from the step to the end of the compared cycles
    before = counts[:first]
    after = counts[first:][edges[first + 1:] <= end + period / 4]
    counted = int(len(after) >= cycles and bool(np.all(before == N_LOCK))
                  and bool(np.all(after == N_STEP)))

    # Phase errors, a lagging divider positive
    paired = edges[:first + 1 + len(after)]
    errors = paired - nearest(ref, paired)

    # vint read mid-cycle, before the step's first compared edge and after the tenth
    vint = data["v(xcore.vint)"]
    moved = np.interp(end - period / 2, time, vint) - np.interp(edge - period / 2, time, vint)
    power = mean_power(time, data["i(vdd)"], vdd, edges[0], edges[first])
    return {
        "step_count_before_min": int(np.min(before)),
        "step_count_before_max": int(np.max(before)),
        "step_count_after_min": int(np.min(after)),
        "step_count_after_max": int(np.max(after)),
        "step_counted": counted,
        "step_phase_first_ps": errors[0] * 1e12,
        "step_phase_at_step_ps": errors[first + 1] * 1e12,
        "step_phase_peak_ps": measure.worst(errors[first + 1:]) * 1e12,
        "step_vint_moved_mv": moved * 1e3,
        "step_right_sign": int(moved <= -STEP_VINT_FALL),
        "step_power_mw": power * 1e3,
        "step_power_cycles": first,
    }, edge


def step_figures(wave, vdd, timing, model, cycles=STEP_CYCLES):
    """Transistor step against the model over cycles reference cycles, or the model's window when None."""
    data = measure.read_wrdata(wave)
    time = data["time"]
    ref, div, ring = (measure.edges(time, data[name], vdd / 2)
                      for name in ("v(ref_clk)", "v(div_clk)", "v(xcore.clk_ring)"))
    figures, edge = step_judgement(data, ref, div, ring, timing, vdd)

    # Model shifted onto the transistors' step edge
    shift = edge - model.step_time
    model_end = np.asarray(model.time) + shift
    if cycles is None:
        window_end = model.window_end + shift
        if window_end > ring[-1]:
            raise measure.MeasureError(f"the run ends at {ring[-1] * 1e6:.3f} us, before the "
                                       f"window at {window_end * 1e6:.3f} us")
    else:
        window_end = edge + (cycles + 0.5) / F_REF
    chosen = (model_end > edge + 0.5 / F_REF) & (model_end <= window_end + 1e-12)
    if np.count_nonzero(chosen) < 3 or (cycles is not None and np.count_nonzero(chosen) != cycles):
        raise measure.MeasureError(f"{np.count_nonzero(chosen)} reference cycles in the step window")
    ends = model_end[chosen]
    f_transistor = cycle_frequency(ring, np.concatenate([[ends[0] - 1 / F_REF], ends]))
    f_model = np.asarray(model.frequency)[chosen]
    f_final = N_STEP * F_REF
    figures.update({
        "step_error_pct": step_error(f_model, f_transistor, f_final),
        "step_edge_us": edge * 1e6,
        "step_window_us": (ends[-1] - edge) * 1e6,
        "step_cycles": len(ends),
        "step_peak_mhz": float(np.min(f_transistor)) / 1e6,
        "model_peak_mhz": float(np.min(f_model)) / 1e6,
    })
    if cycles is None:
        figures["step_error_ten_pct"] = step_error(f_model[:STEP_CYCLES], f_transistor[:STEP_CYCLES],
                                                   f_final)
    table = np.column_stack([ends - edge, f_transistor, f_model])
    return figures, table


# ------------------------------------------------------------------------------
# Settling run with the behavioural oscillator and dividers
# ------------------------------------------------------------------------------

BEHAV_STEP = 100e-12
FIT_SPAN   = 8.0                    # MHz between the stand-in's two fitted points
BEHAV_SAVES = ["v(ref_clk)", "v(div_clk)", "v(xcore.vint)", "v(xcore.vprop)", "v(xcore.vring)",
               "i(vdd)"]

OP_DECK = """\
* lock: converter and replica currents into a held vring, {what}
.include {header}
.include {netlist}
Vdd       vdd_pin 0   {vdd}
Rpkg      vdd_pin vdd 0.2
Vss       vss     0   0
Vcore_en  core_en_drv 0 {vdd}
Rcore_en  core_en_drv core_en 1k
Vpump_en  pump_en 0 0
Vpreset   int_preset 0 0
Vref      ref_in 0 0
Xbias    core_en ib_ico ib_vp ib_vi vrefp vrefi vdd vss               bias
Xpfd     pump_en ref_clk div_clk up upb dn dnb wide vdd vss            pfd
Xrefbuf  ref_in ref_clk vdd vss                                        refbuf
Vdiv     div_clk 0 0
Xpump_p  core_en up upb dn dnb irp vprop vrefp vdd vss                 pump_p
Xpump_i  core_en up upb dn dnb iri int_preset vrefi vint vdd vss       pump_i
Xv2i_p   core_en vprop vrefp ib_vp vring vdd vss                       v2i_p
Xv2i_i   core_en vint vrefi ib_vi vring vdd vss                        v2i_i
Birp     vdd irp I = {irep}
Biri     vdd iri I = {irep_half}
Vhold    vring 0 {vring:.5f}
Vvint    vint 0 {vint:.6f}
.control
set num_threads=1
op
print i(vhold) v(vprop) v(vrefp)
.endc
.end
"""


def converter_current(work, env, vint, vring, irep, index):
    """Converter current into vring held at the pre-run's level, vint held by its capacitor."""
    deck = work / f"fit_{index}.spice"
    deck.write_text(OP_DECK.format(what=f"vint {vint:.4f} V, vring {vring:.4f} V",
                                   header=env["header"], netlist=env["netlist"],
                                   vdd=env["vdd"], irep=irep, irep_half=irep / 2, vring=vring,
                                   vint=vint))
    run_batch(deck, work / f"fit_{index}.log", SIDE_NICE)
    text = (work / f"fit_{index}.log").read_text(errors="replace")
    found = [line.split("=")[1] for line in text.splitlines() if line.strip().startswith("i(vhold)")]
    if len(found) != 1:
        raise LockError(f"fit_{index}: no i(vhold) in the log")
    # What the converters push into vring flows on through Vhold
    return float(found[0])


def fit_oscillator(work, env, band, probes):
    """Load line and gain of the stand-in from two pre-runs of the joined loop, anchored on the first."""
    first, second = probes
    irep = abs(band["irp"])
    currents = [converter_current(work, env, probe["vint"], probe["vring"], irep, index)
                for index, probe in enumerate((first, second))]
    idac = N_LOCK * irep
    delta = currents[1] - currents[0]
    if abs(delta) < 1e-9:
        raise LockError("the two pre-runs give the same converter current")
    fit = {
        "f0": first["f_ring"],
        "i0": idac + currents[0],
        "v0": first["vring"],
        "rinc": (second["vring"] - first["vring"]) / delta,
        "kico": (second["f_ring"] - first["f_ring"]) / delta,
        "idac": idac,
        "irep": irep,
    }
    if not (fit["rinc"] > 0 and fit["kico"] > 0):
        raise LockError(f"stand-in fit is not physical: {fit}")
    return fit


def behavioural_loop(work, env, code, probe, fit, tstop):
    """Settling run of the substitute, from the same preset and phase error."""
    timing = loop_timing(probe, SKEW)
    phase0 = -(fit["f0"] / N_LOCK * timing["target"]) % 1.0
    params = " ".join(f"{name}={value:.6g}" for name, value in fit.items())
    behav = ROOT / "benches" / "behav"
    text = loop_deck(dict(env, kick="v(xcore.xosc.phase)=0"),
                     f"behavioural oscillator and dividers, {SKEW * 1e9:g} ns phase error",
                     code, probe["vint"], timing["ref_delay"], timing["release"],
                     f"tran {BEHAV_STEP:.3e} {timing['start'] + tstop:.5e} 0 {BEHAV_STEP:.3e}\n"
                     f"wrdata behav.dat {' '.join(BEHAV_SAVES)}",
                     core=(behav / "osc_divider.spice", behav / "core.spice"), saves=BEHAV_SAVES,
                     probes=())
    text = text.replace(".option method=trap klu",
                        f".param {params} phase0={phase0:.6f}\n.option method=trap klu")
    deck = work / "behav.spice"
    deck.write_text(text)
    cpu = run_batch(deck, work / "behav.log", SIDE_NICE)
    figures, table = lock_figures(work / "behav.dat", env["vdd"], timing["start"])
    np.savetxt(work / "behav_transient.csv", table, delimiter=",",
               header="time_s,phase_error_s,vint_v,vprop_v", comments="")
    length = timing["start"] + tstop
    figures.update({"run_us": length * 1e6, "cpu_s": cpu, "cpu_s_per_us": cpu / (length * 1e6)})
    return figures


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

MODEL_LEAD = 0.4e-6

CHARACTERISE = """\
import sys
sys.path[:0] = [{root!r}, {benches!r}]
from characterise import characterise
characterise({header!r}, {netlist!r}, {folder!r}, {vdd!r}, {corner!r},
             noise=False).to_json({output!r})
"""


def start_characterise(work, env):
    """Block characterisation of the corner without noise, in a process of its own."""
    output = work / "parameters.json"
    if output.exists():
        output.unlink()
    script = CHARACTERISE.format(root=str(ROOT), benches=str(ROOT / "benches"),
                                 header=str(env["header"]), netlist=str(env["netlist"]),
                                 folder=str(work / "characterise"), vdd=float(env["vdd"]),
                                 corner=env.get("corner", "tt"), output=str(output))
    handle = open(work / "characterise.log", "w")
    # A session of its own, so a failed bench can end it with its ngspice runs
    process = subprocess.Popen([sys.executable, "-c", script], cwd=work, stdout=handle,
                               stderr=subprocess.STDOUT, start_new_session=True,
                               preexec_fn=lowered(SIDE_NICE))
    return process, handle


def finish_characterise(job, work):
    """Parameters and CPU time of the characterisation."""
    from calring.model import LoopParameters
    process, handle = job
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    handle.close()
    if process.returncode != 0:
        tail = "\n".join((work / "characterise.log").read_text(errors="replace").splitlines()[-10:])
        raise LockError(f"characterisation failed\n{tail}")
    return LoopParameters.from_json(work / "parameters.json"), cpu_of(usage)


def stop_characterise(job):
    process, handle = job
    if process.returncode is None:
        os.killpg(process.pid, signal.SIGTERM)
        os.waitpid(process.pid, 0)
        process.returncode = -signal.SIGTERM
    handle.close()


def model_step(params, code):
    """The model's response to N = 32 to 31 at the same corner, on the searched code."""
    from calring import model
    return model.step_response(params, N_LOCK, N_STEP, step_time=MODEL_LEAD, code=code,
                               band=STEP_BAND / ((N_LOCK - N_STEP) * F_REF))


def whole_loop_fits(corner):
    """Whole loop where its recorded length costs under the limit at the CI rate.

    The recorded lengths of 1.44 to 1.50 us cost 45 to 48 minutes at every
    corner, tt included, so the two-run substitute stands in everywhere.
    """
    return RECORDED_LOOP.get(corner, math.inf) * 1e6 * CI_RATE < CI_LIMIT


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_lock(work, env, params=None, step=False):
    """Preset, lock (whole loop or substitute), power and the N step against the model.

    The model's parameters are characterised beside the preset when params is
    None. The step is compared over STEP_CYCLES reference cycles, or with step
    over the model's whole settling window.
    """
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    corner = env.get("corner", "tt")
    for name in ("header", "netlist"):
        if not (env.get(name) and pathlib.Path(env[name]).is_file()):
            raise LockError(f"no {name} file {env.get(name, '')}")
    figures = {}
    model_job = start_characterise(work, env) if params is None else None
    job = None

    # The ten-cycle window needs no model, so that run starts with the first
    # corrected preset, and the pre-runs, the fit and the characterisation
    # finish beside it
    def launch(code, probe):
        timing = step_plan(probe, STEP_IN_LOCK, STEP_CYCLES / F_REF, STEP_TAIL / F_REF)
        deck, job = start_step_run(work, env, code, probe, timing)
        return {"timing": timing, "deck": deck, "job": job}

    try:
        # Preset
        band, probes, run = preset_and_start(work, env, None if step else launch)
        probe = probes[-1]
        code = band["code"]
        figures.update({
            "code": code,
            "preset_band_error_ppm": probes[0]["error_ppm"],
            "preset_error_ppm": probe["error_ppm"],
            "preset_corrections": len(probes) - 1,
            "preset_vint_v": probe["vint"],
            "prerun_cpu_s": sum(item["cpu"] for item in probes),
            "prerun_us": len(probes) * PROBE_STOP * 1e6,
        })
        if run is not None:
            timing, deck, job = run["timing"], run["deck"], run["job"]
            figures.update({
                "step_timing_prerun": run["predicted_from"],
                "step_timing_kept": run["kept"],
                "step_timing_edge_ps": run["edge_ps"],
                "step_timing_lag_ps": run["lag_ps"],
                "step_starts": run["starts"],
            })

        whole = whole_loop_fits(corner)

        fit = None
        if not whole:
            # A second point FIT_SPAN away, since the preset's own passes lie too close
            slope = band_slope(band["f_lo"], band["f_mid"], band["f_hi"],
                               probe["vint"] - band["vrefi"])
            extra = pre_run(work, env, code, probe["vint"] + FIT_SPAN / slope, len(probes),
                            SIDE_NICE)
            figures["prerun_cpu_s"] += extra["cpu"]
            figures["prerun_us"] += PROBE_STOP * 1e6
            fit = fit_oscillator(work, env, band, [probe, extra])

        if model_job is not None:
            params, figures["model_cpu_s"] = finish_characterise(model_job, work)
        response = model_step(params, code)
        model_window = response.window_end - response.step_time
        if step:
            timing = step_plan(probe, STEP_IN_LOCK, model_window, STEP_MARGIN / F_REF)
            deck, job = start_step_run(work, env, code, probe, timing)
    except BaseException:
        if job is not None:
            stop_batch(job)
        raise
    finally:
        if model_job is not None:
            stop_characterise(model_job)
    started = {} if run is None else {key: run[key] for key in ("predicted_from", "kept", "edge_ps",
                                                                "lag_ps", "starts")}
    (work / "step_timing.json").write_text(json.dumps({**timing, "code": code, **started},
                                                      indent=1))

    # Behavioural settling run or whole loop beside the run carrying the step
    try:
        if whole:
            loop = whole_loop(work, env, code, probe)
        else:
            loop = behavioural_loop(work, env, code, probe, fit, LOOP_MAX)
    finally:
        run_cpu = finish_batch(job, deck, work / "step.log")
    step_run, table = step_figures(work / "step.dat", env["vdd"], timing, response,
                                   None if step else STEP_CYCLES)
    np.savetxt(work / "step_response.csv", table, delimiter=",",
               header="time_from_step_s,f_transistor_hz,f_model_hz", comments="")

    # Figures, each named by its run
    prefix = "loop" if whole else "behav"
    for name in ("settle_us", "error_first_ps", "error_last_ps", "freq_error_ppm", "run_us",
                 "cpu_s", "cpu_s_per_us"):
        figures[f"{prefix}_{name}"] = loop[name]
    figures[f"{prefix}_locked"] = loop["locked"]
    figures.update(step_run)
    figures["step_run_us"] = timing["tstop"] * 1e6
    figures["step_cpu_s"] = run_cpu
    figures["step_cpu_s_per_us"] = run_cpu / (timing["tstop"] * 1e6)
    figures["model_window_us"] = model_window * 1e6
    if whole:
        figures["locked"] = loop["locked"]
        figures["locked_run"] = 1
        figures["power_mw"] = loop["power_mw"]
        figures["power_run"] = 1
    else:
        figures["locked"] = int(loop["locked"] and step_run["step_counted"]
                                and step_run["step_right_sign"])
        figures["locked_run"] = 2
        figures["power_mw"] = step_run["step_power_mw"]
        figures["power_run"] = 2
        for name, value in fit.items():
            figures[f"fit_{name}"] = value
    return figures


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LockError(f"{', '.join(missing)} not set")
    env = {
        "header": os.path.abspath(os.environ["SIGNOFF_HEADER"]),
        "netlist": os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
    }
    return env, pathlib.Path(os.environ["SIGNOFF_DIR"])


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Transistor loop at one corner")
    parser.add_argument("--step", action="store_true",
                        help="compare the N step over the model's whole settling window")
    args = parser.parse_args(argv)
    env, work = environment()
    before = cpu_of(resource.getrusage(resource.RUSAGE_CHILDREN))
    figures = run_lock(work, env, step=args.step)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    total = cpu_of(resource.getrusage(resource.RUSAGE_CHILDREN)) - before
    print(f"cpu_s = {total:.1f}")


if __name__ == "__main__":
    from calring.model import ModelError, ParameterError
    try:
        main()
    except (LockError, measure.MeasureError, search.SearchError, osc.BenchError, ModelError,
            ParameterError) as error:
        raise SystemExit(f"lock: {error}")
