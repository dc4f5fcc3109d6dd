#!/usr/bin/env python3
# ==============================================================================
# lock.py                  Whole transistor loop, lock from a preset code
# ==============================================================================

import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from calring import measure          # noqa: E402
import osc                           # noqa: E402
import search                        # noqa: E402

F_REF           = 25e6
N_LOCK          = 32
SKEW            = 2e-9
LOCK_PS         = 300.0
LOCK_PPM        = 500.0
LOCK_CYCLES     = 10
PROBE_STOP      = 100e-9
SETTLE          = {"tt": 2.4e-6, "ss": 2.8e-6, "ff": 2.4e-6}
STEPS_PER_CYCLE = 50
REFBUF_DELAY    = 0.4e-9
DIVIDER         = str(ROOT / "cells" / "divider.spice")
RING_KICK       = "v(xcore.xico.n0)=0"

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

DECK = """\
* lock: calring core at N = {n}, code {code}, {skew_ns:g} ns phase error
.include {header}
.include {netlist}
.include {divider}
.include {core}

* Supply with its package resistance
Vdd       vdd_pin 0   {vdd}
Rpkg      vdd_pin vdd 0.2
Vss       vss     0   0

* Reference from a 50 ohm source, first compared edge {skew_ns:g} ns before the divider's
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

{ic}
.option method=trap
.control
set num_threads=1
save v(ref_clk) v(div_clk) v(xcore.vint) v(xcore.vprop) i(vdd)
tran {tstep} {tstop} 0 {tmax}
set wr_singlescale
set wr_vecnames
wrdata {wave} v(ref_clk) v(div_clk) v(xcore.vint) v(xcore.vprop) i(vdd)
.endc
.end
"""


def logic_sources(vdd, code, n, release):
    """Bench drivers for the control pins, each through 1 kohm.

    vint is preset by an initial condition, so int_preset stays low.
    """
    levels = {"core_en": 1, "div_rst": 0, "s0": 0, "s1": 0, "out_en": 1, "int_preset": 0}
    for bit in range(6):
        levels[f"d{bit}"] = (code >> bit) & 1
        levels[f"n{bit}"] = (n >> bit) & 1
    lines = []
    for pin, level in levels.items():
        lines.append(f"V{pin:<10s} {pin}_drv 0 {vdd * level:g}")
        lines.append(f"R{pin:<10s} {pin}_drv {pin} 1k")
    lines.append(f"Vpump_en    pump_en_drv 0 pwl(0 0 {release:.4e} 0 "
                 f"{release + 100e-12:.4e} {vdd:g})")
    lines.append("Rpump_en    pump_en_drv pump_en 1k")
    return "\n".join(lines)


def write_deck(path, env, code, f_osc, vint, ref_delay, release, tstop, wave):
    """Loop deck from a settled operating point, vint preset and the ring kicked."""
    period = 1.0 / F_REF
    tmax = 1.0 / (f_osc * STEPS_PER_CYCLE)
    preset = f".ic v(xcore.vint)={vint:.5f} {env.get('kick', RING_KICK)}"
    text = DECK.format(
        n=N_LOCK, code=code, skew_ns=SKEW * 1e9, header=env["header"], netlist=env["netlist"],
        divider=env.get("divider", DIVIDER), core=ROOT / "cells" / "calring_core.spice", vdd=env["vdd"],
        ref_delay=f"{ref_delay:.5e}", ref_high=f"{period / 2 - 200e-12:.5e}",
        ref_period=f"{period:.5e}", logic=logic_sources(env["vdd"], code, N_LOCK, release),
        ic=preset, tstep=f"{tmax:.3e}", tstop=f"{tstop:.5e}", tmax=f"{tmax:.3e}", wave=wave)
    path.write_text(text)


def run_ngspice(deck, log):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = pathlib.Path(log).read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or failed:
        tail = "\n".join(text.splitlines()[-20:])
        raise SystemExit(f"lock: ngspice failed on {deck.name}\n{tail}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def lock_figures(wave, vdd, start):
    data = measure.read_wrdata(wave)
    time = data["time"]
    level = vdd / 2
    ref_edges = measure.edges(time, data["v(ref_clk)"], level)
    div_edges = measure.edges(time, data["v(div_clk)"], level)
    ref_edges = ref_edges[ref_edges > start]
    # One divider edge before the start, so the first reference edge is paired
    div_edges = div_edges[div_edges > start - 1.5 / F_REF]
    if len(ref_edges) < LOCK_CYCLES + 2 or len(div_edges) < LOCK_CYCLES + 2:
        raise measure.MeasureError("too few reference or divider edges after the start")

    errors = measure.phase_errors(ref_edges, div_edges)
    ref_used = ref_edges[-len(errors):]
    last = errors[-LOCK_CYCLES:]
    window = (ref_used[-LOCK_CYCLES - 1], ref_used[-1])
    f_div = measure.frequency(time, data["v(div_clk)"], level, window[0] - 0.5 / F_REF, window[1] + 0.5 / F_REF)
    f_ref = measure.frequency(time, data["v(ref_clk)"], level, window[0] - 1e-12, window[1] + 1e-12)
    ppm = (f_div / f_ref - 1.0) * 1e6
    locked = int(np.all(np.abs(last) * 1e12 < LOCK_PS) and abs(ppm) < LOCK_PPM)

    outside = np.nonzero(np.abs(errors) * 1e12 >= LOCK_PS)[0]
    settle = (ref_used[outside[-1] + 1] - start) if len(outside) and outside[-1] + 1 < len(ref_used) else 0.0

    inside = (time >= window[0]) & (time <= window[1])
    current = -data["i(vdd)"][inside]
    power = vdd * np.trapezoid(current, time[inside]) / (time[inside][-1] - time[inside][0])

    table = np.column_stack([ref_used - start, errors,
                             np.interp(ref_used, time, data["v(xcore.vint)"]),
                             np.interp(ref_used, time, data["v(xcore.vprop)"])])
    return {
        "locked": locked,
        "power_mw": power * 1e3,
        "settle_us": settle * 1e6,
        "error_first_ps": errors[0] * 1e12,
        "error_last_ps": measure.worst(last) * 1e12,
        "freq_error_ppm": ppm,
    }, table


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_loop(work, env, code, f_osc, vint, settle):
    """Place the first compared edges, run the whole loop and judge lock."""
    work.mkdir(parents=True, exist_ok=True)

    # Pre-run with the detector held off, to find the divider's edges
    deck = work / "probe.spice"
    write_deck(deck, env, code, f_osc, vint, 1.0, PROBE_STOP, PROBE_STOP, "probe.dat")
    run_ngspice(deck, work / "probe.log")
    data = measure.read_wrdata(work / "probe.dat")
    div_edges = measure.edges(data["time"], data["v(div_clk)"], env["vdd"] / 2)
    div_edges = div_edges[div_edges > PROBE_STOP - 1.5 / F_REF]
    if len(div_edges) == 0:
        raise SystemExit("lock: the divider gave no edge in the pre-run")
    target = div_edges[0]
    ref_delay = target - SKEW - REFBUF_DELAY
    ref_delay -= np.floor(ref_delay * F_REF) / F_REF
    release = target - 10e-9
    start = target - 5e-9

    # Whole loop
    tstop = start + settle
    deck = work / "lock.spice"
    write_deck(deck, env, code, f_osc, vint, ref_delay, release, tstop, "lock.dat")
    cpu = run_ngspice(deck, work / "lock.log")
    figures, table = lock_figures(work / "lock.dat", env["vdd"], start)
    np.savetxt(work / "lock_transient.csv", table, delimiter=",",
               header="time_s,phase_error_s,vint_v,vprop_v", comments="")
    figures["cpu_s_per_us"] = cpu / (tstop * 1e6)
    return figures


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


def preset(work, env):
    """Band table and search at this corner, then the vint that meets the target."""
    bands = work / "bands"
    bands.mkdir(parents=True, exist_ok=True)
    table, results = osc.band_table(env["header"], env["netlist"], str(bands), env["vdd"])
    bands_file = work / "bands.txt"
    bands_file.write_text("".join(f"{code} {row[1]:.4f}\n" for code, row in enumerate(table)))
    found = search.run_search(str(bands_file), N_LOCK, 1, str(work / "search"))
    code = int(found["code"])

    target = N_LOCK * F_REF / 1e6
    f_lo, f_mid, f_hi = table[code]
    vint = vint_preset(f_lo, f_mid, f_hi, target, results[(code, "mid")]["vrefi"])
    print(f"code = {code}")
    print(f"band_mhz = {f_mid:.2f}")
    print(f"vint_preset_v = {vint:.4f}")
    return code, vint, target


def main():
    env = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
    }
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])

    code, vint, target = preset(work, env)
    figures = run_loop(work, env, code, target * 1e6, vint, SETTLE.get(env["corner"], 2e-6))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, search.SearchError, osc.BenchError) as error:
        raise SystemExit(f"lock: {error}")
