#!/usr/bin/env python3
# ==============================================================================
# search.py                Search and verify in Icarus against a band table
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SOURCES = [
    os.path.join(ROOT, "tests", "rtl", "search_tb.sv"),
    os.path.join(ROOT, "rtl", "calring_ctrl.sv"),
]

DEFAULT_WORKDIR = os.path.join(ROOT, "build", "work", "search")
RESULTS         = ("code", "count", "done", "fail")
RUN_TIMEOUT     = 120


class SearchError(Exception):
    pass


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise SearchError(f"{name} not found on PATH")
    return path


def _tail(text, lines=8):
    return "\n".join(text.strip().splitlines()[-lines:])


def run_searches(bands_path, ratios, seed=1, workdir=None):
    """Calibrate at each ratio in turn and return {n: {code, count, done, fail}}."""
    ratios = [int(n) for n in ratios]
    if not ratios:
        raise SearchError("no division ratio given")
    iverilog = _tool("iverilog")
    vvp = _tool("vvp")
    workdir = os.path.abspath(workdir or DEFAULT_WORKDIR)
    os.makedirs(workdir, exist_ok=True)
    image = os.path.join(workdir, "search.vvp")

    # Compile
    build = subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", image, *SOURCES],
                           cwd=workdir, capture_output=True, text=True)
    if build.returncode != 0 or build.stdout.strip() or build.stderr.strip():
        raise SearchError(f"iverilog failed or warned:\n{_tail(build.stdout + build.stderr)}")

    # Simulate
    listed = ",".join(str(n) for n in ratios)
    command = [vvp, "-n", image, f"+bands={os.path.abspath(bands_path)}", f"+n={listed}",
               f"+seed={int(seed)}"]
    try:
        run = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                             timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SearchError(f"vvp did not finish in {RUN_TIMEOUT} s") from None
    name = f"search_n{ratios[0]}" + (f"_to_n{ratios[-1]}" if len(ratios) > 1 else "")
    with open(os.path.join(workdir, f"{name}_seed{int(seed)}.log"), "w") as log:
        log.write(run.stdout + run.stderr)

    # Results
    error = re.search(r"^error = (.*)$", run.stdout, re.M)
    if error:
        raise SearchError(f"testbench error: {error.group(1)}")
    if run.returncode != 0:
        raise SearchError(f"vvp exited with {run.returncode}:\n{_tail(run.stdout + run.stderr)}")
    results = {}
    pattern = r"result n = (\d+) code = (\d+) count = (\d+) done = ([01]) fail = ([01])"
    for line in run.stdout.splitlines():
        if line.startswith("result"):
            match = re.fullmatch(pattern, line.strip())
            if not match:
                raise SearchError(f"unparsed testbench line: {line}")
            values = [int(field) for field in match.groups()]
            results[values[0]] = dict(zip(RESULTS, values[1:]))
    if list(results) != ratios:
        raise SearchError(f"results for N = {list(results)}, asked for {ratios}:\n{_tail(run.stdout)}")
    for n, result in results.items():
        if result["done"] == result["fail"]:
            raise SearchError(f"N = {n} ended with done = {result['done']} and fail = {result['fail']}")
    return results


def run_search(bands_path, n, seed=1, workdir=None):
    """Calibrate at one ratio and return its code, count, done and fail."""
    return run_searches(bands_path, [n], seed, workdir)[int(n)]


def main():
    parser = argparse.ArgumentParser(description="Run the band search against a band table.")
    parser.add_argument("--bands", required=True, help="band table, lines of 'code f_mhz'")
    parser.add_argument("--n", type=int, nargs="+", required=True, help="feedback division ratios")
    parser.add_argument("--seed", type=int, default=1, help="seed of the ring start phase")
    parser.add_argument("--workdir", default=DEFAULT_WORKDIR, help="folder for the build and log")
    arguments = parser.parse_args()

    try:
        results = run_searches(arguments.bands, arguments.n, arguments.seed, arguments.workdir)
    except SearchError as error:
        print(f"error = {error}")
        return 1
    for n, result in results.items():
        print(f"n = {n}  " + "  ".join(f"{name} = {result[name]}" for name in RESULTS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
