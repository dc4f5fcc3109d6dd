#!/usr/bin/env python3
# ==============================================================================
# results.py               Figures and plots of the typical benches
# ==============================================================================

import argparse
import csv
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "typical"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def table(title, log):
    if not log.is_file():
        raise SystemExit(f"results: no {log}; run 'make' first")
    values = figures(log)
    if not values:
        raise SystemExit(f"results: {log} holds no figures")
    print(f"\n{title}")
    for name, value in values.items():
        print(f"  {name:<28s} {value:>14.6g}")
    return values


def revision(root=ROOT):
    """Short commit of the tree, marked when tracked files differ from it."""
    def git(*words):
        run = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)
        return run.stdout.strip() if run.returncode == 0 else None

    commit = git("rev-parse", "--short=7", "HEAD")
    if commit is None:
        return "tree outside git"
    changed = git("status", "--porcelain", "--untracked-files=no")
    return f"{commit} with changes" if changed else commit


def run_file(folder, name):
    """A file of the loop bench, in its run folder or, run from the model bench, in lock/."""
    for path in (folder / name, folder / "lock" / name):
        if path.is_file():
            return path
    raise SystemExit(f"results: no {name} in {folder}")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_bands(path, out, title):
    plt = pyplot()
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle)]
    if len(rows) != 64:
        raise SystemExit(f"results: {path} holds {len(rows)} codes, not 64")
    code = [int(row["code"]) for row in rows]
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for key, label in (("f_lo_mhz", "lowest fine"), ("f_mid_mhz", "centre"), ("f_hi_mhz", "highest fine")):
        axes.plot(code, [float(row[key]) for row in rows], label=label)
    axes.axhline(400, color="grey", lw=0.6, ls="--")
    axes.axhline(800, color="grey", lw=0.6, ls="--")
    axes.set_xlabel("centre code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_transient(path, out, title, settle_us=None, judged=None):
    """Phase error, vint and vprop at each compared reference edge.

    settle_us marks the settling edge, and judged shades the cycles of the
    lock check, both in microseconds from the loop start.
    """
    import numpy as np
    plt = pyplot()

    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 4:
        raise SystemExit(f"results: {path} holds no transient table")
    time = data[:, 0] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), dpi=100, sharex=True)
    top.plot(time, data[:, 1] * 1e9, ".-", ms=2, lw=0.8)
    top.axhspan(-0.3, 0.3, color="green", alpha=0.15)
    top.set_ylabel("phase error (ns)")
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(time, data[:, 2], label="vint")
    bottom.plot(time, data[:, 3], label="vprop")
    bottom.set_xlabel("time from loop start (us)")
    bottom.set_ylabel("volts")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)
    for axes in (top, bottom):
        if settle_us is not None:
            axes.axvline(settle_us, color="grey", lw=0.8, ls="--", label="settling edge")
        if judged is not None:
            axes.axvspan(*judged, color="orange", alpha=0.15, label="judged cycles")
    if settle_us is not None or judged is not None:
        top.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_step(folder, out):
    import numpy as np
    plt = pyplot()

    data = np.loadtxt(run_file(folder, "step_response.csv"), delimiter=",", skiprows=1, ndmin=2)
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axes.plot(data[:, 0] * 1e6, data[:, 1] / 1e6, ".-", ms=3, lw=0.8, label="transistors")
    axes.plot(data[:, 0] * 1e6, data[:, 2] / 1e6, ".-", ms=3, lw=0.8, label="model")
    axes.axhspan(772.5, 777.5, color="green", alpha=0.15)
    axes.set_xlabel("time from the first divider edge counted with 31 (us)")
    axes.set_ylabel("ring frequency each reference cycle (MHz)")
    axes.set_title(f"N step 32 to 31, schematic against the model, {folder.name}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the typical results and draw their plots.")
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS,
                        help="folder holding the osc and lock run folders of make")
    parser.add_argument("--plots", type=pathlib.Path)
    args = parser.parse_args(argv)
    osc, loop = args.runs / "osc", args.runs / "lock"

    table("Oscillator bench, schematic, tt, 27 C, 1.8 V", osc / "run.log")
    table("Loop bench, two-run substitute, tt", loop / "run.log")

    if args.plots:
        args.plots.mkdir(parents=True, exist_ok=True)
        commit = revision()
        plot_bands(osc / "bands.csv", args.plots / "tuning_curves.png",
                   f"Tuning curves, osc bench, schematic, tt, 27 C, 1.8 V\nmake at {commit}")
        plot_transient(run_file(loop, "behav_transient.csv"), args.plots / "lock_settling.png",
                       f"Lock bench settling run at tt, 2 ns phase error (make at {commit})\n"
                       f"behavioural ring and divider, fitted to pre-runs on transistors")

        # The N step over the model's whole window runs only under make step
        step = ROOT / "build" / "step-tt"
        if any((folder / "step_response.csv").is_file() for folder in (step, step / "lock")):
            plot_step(step, args.plots / "step_response.png")
        else:
            print("results: no N step run at tt (make step CORNER=tt), step_response.png not redrawn")
        print(f"\nplots written to {args.plots}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
