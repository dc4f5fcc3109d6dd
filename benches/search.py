#!/usr/bin/env python3
# ==============================================================================
# search.py                Band search in Icarus against a band table
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SOURCES = [
    os.path.join(ROOT, "tests", "rtl", "band_search_tb.sv"),
    os.path.join(ROOT, "rtl", "band_search.sv"),
]

DEFAULT_WORKDIR = os.path.join(ROOT, "build", "work", "band_search")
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


def run_search(bands_path, n, seed=1, workdir=None):
    """Run one band search and return its code, count, done and fail."""
    iverilog = _tool("iverilog")
    vvp = _tool("vvp")
    workdir = os.path.abspath(workdir or DEFAULT_WORKDIR)
    os.makedirs(workdir, exist_ok=True)
    image = os.path.join(workdir, "band_search.vvp")

    # Compile
    build = subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", image, *SOURCES],
                           cwd=workdir, capture_output=True, text=True)
    if build.returncode != 0:
        raise SearchError(f"iverilog failed:\n{_tail(build.stdout + build.stderr)}")

    # Simulate
    command = [vvp, "-n", image, f"+bands={os.path.abspath(bands_path)}", f"+n={int(n)}",
               f"+seed={int(seed)}"]
    try:
        run = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                             timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SearchError(f"vvp did not finish in {RUN_TIMEOUT} s") from None
    with open(os.path.join(workdir, f"search_n{int(n)}_seed{int(seed)}.log"), "w") as log:
        log.write(run.stdout + run.stderr)

    # Results
    found = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (.*?)\s*", line)
        if match:
            found[match.group(1)] = match.group(2)
    if "error" in found:
        raise SearchError(f"testbench error: {found['error']}")
    if run.returncode != 0:
        raise SearchError(f"vvp exited with {run.returncode}:\n{_tail(run.stdout + run.stderr)}")
    results = {}
    for name in RESULTS:
        if not re.fullmatch(r"\d+", found.get(name, "")):
            raise SearchError(f"no {name} in the testbench output:\n{_tail(run.stdout)}")
        results[name] = int(found[name])
    if results["done"] != 1:
        raise SearchError(f"search ended with done = {results['done']}")
    return results


def main():
    parser = argparse.ArgumentParser(description="Run the band search against a band table.")
    parser.add_argument("--bands", required=True, help="band table, lines of 'code f_mhz'")
    parser.add_argument("--n", type=int, required=True, help="feedback division ratio")
    parser.add_argument("--seed", type=int, default=1, help="seed of the ring start phase")
    parser.add_argument("--workdir", default=DEFAULT_WORKDIR, help="folder for the build and log")
    arguments = parser.parse_args()

    try:
        results = run_search(arguments.bands, arguments.n, arguments.seed, arguments.workdir)
    except SearchError as error:
        print(f"error = {error}")
        return 1
    for name in RESULTS:
        print(f"{name} = {results[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
