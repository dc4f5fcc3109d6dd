#!/usr/bin/env python3
# ==============================================================================
# results.py               Results table and plots of the typical benches
# ==============================================================================

import argparse
import csv
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(log):
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def runs(bench):
    base = ROOT / "build" / "signoff" / f"calring.sim.{bench}" / "spec" / bench
    if not base.is_dir():
        raise SystemExit(f"results: no runs of bench {bench} under {base}; run 'make' first")
    found = sorted(path.parent for path in base.glob("*/command.log"))
    if not found:
        raise SystemExit(f"results: bench {bench} left no command.log under {base}")
    return found


def table(bench):
    rows = []
    for folder in runs(bench):
        values = figures(folder / "command.log")
        if not values:
            raise SystemExit(f"results: {folder}/command.log holds no figures")
        rows.append((folder.name, values))
    names = sorted({name for _, values in rows for name in values})
    print(f"\nBench {bench} (schematic, signoff sim at the typical corner)")
    print(f"{'run':<28s}" + "".join(f"{name:>16s}" for name in names))
    for where, values in rows:
        print(f"{where:<28s}" + "".join(f"{values.get(name, float('nan')):>16.4g}" for name in names))
    return rows


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_bands(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = folder / "bands.csv"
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
    axes.set_title(f"Tuning curves, schematic, {folder.name}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def run_file(folder, name):
    """A file of the loop bench, in its run folder or, run from the model bench, in lock/."""
    for path in (folder / name, folder / "lock" / name):
        if path.is_file():
            return path
    raise SystemExit(f"results: no {name} in {folder}")


def plot_lock(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    data = np.loadtxt(run_file(folder, "lock_transient.csv"), delimiter=",", skiprows=1, ndmin=2)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), dpi=100, sharex=True)
    top.plot(data[:, 0] * 1e6, data[:, 1] * 1e9, ".-", ms=2, lw=0.8)
    top.axhspan(-0.3, 0.3, color="green", alpha=0.15)
    top.set_ylabel("phase error (ns)")
    top.set_title(f"Lock transient, transistor loop, schematic, {folder.name}", fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(data[:, 0] * 1e6, data[:, 2], label="vint")
    bottom.plot(data[:, 0] * 1e6, data[:, 3], label="vprop")
    bottom.set_xlabel("time from loop start (us)")
    bottom.set_ylabel("volts")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_step(folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the typical results and draw their plots.")
    parser.add_argument("--plots", type=pathlib.Path)
    args = parser.parse_args(argv)

    table("osc")
    lock_rows = table("lock")

    if args.plots:
        args.plots.mkdir(parents=True, exist_ok=True)
        nominal = [folder for folder in runs("osc") if folder.name == "tt_temp_27_vdd_1.8"]
        plot_bands(nominal[0] if nominal else runs("osc")[0], args.plots / "tuning_curves.png")
        plot_lock(runs("lock")[0], args.plots / "lock_transient.png")

        # The lock bench runs the N step only under make step
        step = ROOT / "build" / "step-tt"
        if any((folder / "step_response.csv").is_file() for folder in (step, step / "lock")):
            plot_step(step, args.plots / "step_response.png")
        else:
            print("results: no N step run at tt (make step CORNER=tt), step_response.png not redrawn")
        print(f"\nplots written to {args.plots}")
    return 0 if lock_rows else 1


if __name__ == "__main__":
    sys.exit(main())
