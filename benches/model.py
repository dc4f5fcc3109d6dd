#!/usr/bin/env python3
# ==============================================================================
# model.py                 Model bench: loop figures from the block benches
# ==============================================================================

import argparse
import math
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from calring import jitter, linear, locktime                  # noqa: E402
from calring.measure import MeasureError                      # noqa: E402
from calring.model import ModelError, ParameterError          # noqa: E402
import characterise                                           # noqa: E402
import lock                                                   # noqa: E402
import osc                                                    # noqa: E402
import search                                                 # noqa: E402

JITTER_N = 32
JOBS     = 3                 # ngspice processes side by side
PLOT     = ROOT / "doc" / "plots" / "phase_noise.png"

# Jitter shares printed, each the root sum of squares of its model sources
SHARES = {
    "ring":      ("ring",),
    "dac":       ("dac",),
    "bias":      ("bias",),
    "v2i_p":     ("v2i_p",),
    "v2i_i":     ("v2i_i",),
    "pumps":     ("pump_p", "pump_i", "r_p"),
}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    env = {
        "header": str(pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()),
        "netlist": str(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
    }
    for name in ("header", "netlist"):
        if not pathlib.Path(env[name]).is_file():
            raise BenchError(f"{env[name]} not found")
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    return env, work


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def show(name, value, digits=5):
    if isinstance(value, int):
        print(f"{name} = {value}")
    elif not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    else:
        print(f"{name} = {value:.{digits}g}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def loop_figures(parameters):
    figures = linear.loop_figures(parameters)
    show("bw_min_mhz", figures.bw_min / 1e6)
    show("bw_max_mhz", figures.bw_max / 1e6)
    show("pm_min_deg", figures.pm_min)
    show("bw_min_n", figures.bw_min_n)
    show("bw_max_n", figures.bw_max_n)
    show("pm_min_n", figures.pm_min_n)
    show("crossover_min_mhz", figures.crossover_min / 1e6)
    show("crossover_max_mhz", figures.crossover_max / 1e6)
    return figures


def lock_figures(parameters):
    times = locktime.lock_times(parameters)
    if times.failures:
        raise BenchError(f"the model does not lock at N = {', '.join(map(str, times.failures))}")
    show("lock_time_us", times.worst_time * 1e6)
    show("lock_worst_n", times.worst_n)
    return times


def jitter_figures(parameters, plot):
    estimate = jitter.estimate(parameters, n=JITTER_N)
    show("jitter_ps", estimate.total * 1e12)
    show("ring_l1mhz_dbc", parameters.ring_noise_1mhz)
    listed = set()
    for share, sources in SHARES.items():
        present = [name for name in sources if name in estimate.shares]
        if not present:
            raise BenchError(f"no noise source for the {share} share")
        listed.update(present)
        show(f"jitter_{share}_ps", math.sqrt(sum(estimate.shares[name] ** 2
                                                 for name in present)) * 1e12)
    unlisted = sorted(set(estimate.shares) - listed)
    if unlisted:
        raise BenchError(f"noise sources outside the printed shares: {', '.join(unlisted)}")
    if plot:
        PLOT.parent.mkdir(parents=True, exist_ok=True)
        jitter.plot_phase_noise(estimate, str(PLOT),
                                title=f"{parameters.label}, N = {JITTER_N} (model)")
    return estimate


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop model figures at one corner")
    parser.add_argument("--loop", action="store_true",
                        help="go on to the transistor loop of benches/lock.py")
    parser.add_argument("--step", action="store_true",
                        help="with --loop, run the N step against the model as well")
    parser.add_argument("--plot", action="store_true",
                        help=f"draw {PLOT.relative_to(ROOT)} by noise source")
    args = parser.parse_args(argv)
    if args.step and not args.loop:
        parser.error("--step goes with --loop")
    if not args.loop:
        # Below the lock bench's transistor runs, which set the length of CI
        os.nice(10)
    start = cpu_seconds()
    env, work = environment()

    # The loop without the N step needs no model, so it skips the characterisation
    if args.loop:
        parameters = None
        if args.step:
            parameters = characterise.characterise(env["header"], env["netlist"],
                                                   work / "characterise", env["vdd"],
                                                   env["corner"], noise=False)
            parameters.to_json(work / "parameters.json")
        figures = lock.run_lock(work / "lock", env, parameters, step=args.step)
        for name, value in figures.items():
            show(name, value, 6)
        show("cpu_s", cpu_seconds() - start, 4)
        return 0

    # Noise runs start as soon as the band table gives their code
    run = characterise.characterisation(env["header"], env["netlist"], work / "characterise",
                                        env["vdd"], env["corner"], noise=True, slots=JOBS)
    run.parameters.to_json(work / "parameters.json")
    loop_figures(run.parameters)
    lock_figures(run.parameters)

    # A failure of the noise runs still leaves the other figures
    failure = None
    try:
        if run.noise_error is not None:
            raise run.noise_error
        run.noisy.to_json(work / "parameters.json")
        jitter_figures(run.noisy, args.plot)
        show("noise_cpu_s", run.noise_cpu, 4)
    except Exception as error:      # noqa: BLE001 - any failure of the noise runs
        failure = f"{type(error).__name__}: {error}"

    show("characterise_cpu_s", run.block_cpu, 4)
    show("cpu_s", cpu_seconds() - start, 4)
    if failure:
        print(f"model: no jitter estimate ({failure})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, ModelError, ParameterError, characterise.CharacteriseError,
            linear.LinearError, locktime.LockTimeError, lock.LockError, search.SearchError,
            osc.BenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
