#!/usr/bin/env python3
# ==============================================================================
# logic.py                 Logic bench: calring_ctrl, model and bring-up code
# ==============================================================================

import argparse
import json
import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))

RTL = [os.path.join(ROOT, "rtl", "calring_ctrl.sv")]
TESTS = os.path.join(ROOT, "tests", "logic")
MODULE = "logic_cases"
# Corner and temperature of each model; ff is taken hot, where the centre of
# code 0 lies above 400 MHz and N = 16 needs the fine range below it.
CORNERS = {"tt": None, "ss": None, "ff": 125.0}
OUTPUT_PORTS = 12

# Every case of the test module, in its order; a case that leaves no result
# counts as a miss.
CASES = [
    "reset_unknown_outputs",
    "bringup_power_up",
    "bringup_new_ratio",
    "bringup_n48_slow",
    "bringup_reference_stop",
    "midway_repeated",
    "divider_fastest",
    "divider_slowest",
    "held_off",
    "reference_step",
    "no_reference_from_enable",
    "reference_gap",
    "stop_during_restart",
    "first_read_after_write",
    "refused_writes",
    "vcount_pclk_5mhz",
    "vcount_pclk_100mhz",
    "divn_high_bits_pclk_5mhz",
    "divn_high_bits_pclk_100mhz",
    "vcount_reference_stop",
    "jitter_in_lock",
    "lock_tt_n16",
    "lock_tt_n24",
    "lock_tt_n32",
    "lock_ss_n16",
    "lock_ss_n24",
    "lock_ss_n32",
    "lock_ff_n16",
    "lock_ff_n24",
    "lock_ff_n32",
    "gated_until_lock",
]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Loop parameters from the block simulations
# ------------------------------------------------------------------------------

def characterise_corners(folder, at_once=3):
    """Characterise the blocks at every corner; return the parameter files.

    at_once corners run side by side, each with the two ngspice processes of
    its own characterisation.
    """
    import header

    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not os.path.isfile(netlist):
        raise BenchError("no netlist of the analog blocks (SIGNOFF_NETLIST)")

    jobs = []
    for corner, temperature in CORNERS.items():
        work = os.path.join(folder, "characterise-" + corner)
        os.makedirs(work, exist_ok=True)
        header_path = os.path.join(work, "header.spice")
        with open(header_path, "w") as handle:
            handle.write(header.header(corner, temp=temperature))
        vdd = header.CORNERS[corner][5]
        output = os.path.join(work, "parameters.json")
        if os.path.exists(output):
            os.remove(output)
        script = ("import sys; sys.path.insert(0, %r); sys.path.insert(0, %r)\n"
                  "from characterise import characterise\n"
                  "characterise(%r, %r, %r, %r, %r, noise=False).to_json(%r)\n"
                  % (os.path.join(ROOT, "benches"), ROOT, header_path, netlist, work, vdd,
                     corner, output))
        jobs.append((corner, script, work, output))

    paths = {}
    for first in range(0, len(jobs), at_once):
        running = []
        for corner, script, work, output in jobs[first:first + at_once]:
            log_path = os.path.join(work, "characterise.log")
            log = open(log_path, "w")
            child = subprocess.Popen([sys.executable, "-c", script], cwd=work, stdout=log,
                                     stderr=subprocess.STDOUT)
            running.append((corner, child, log, log_path, output))
        failed = []
        for corner, child, log, log_path, output in running:
            code = child.wait()
            log.close()
            if code != 0 or not os.path.isfile(output):
                with open(log_path) as handle:
                    tail = handle.read().strip().splitlines()[-10:]
                failed.append(f"characterisation at {corner} failed:\n" + "\n".join(tail))
            paths[corner] = output
        if failed:
            raise BenchError("\n".join(failed))
    return paths


# ------------------------------------------------------------------------------
# Cases in Icarus under cocotb
# ------------------------------------------------------------------------------

def run_cases(folder, parameter_paths, rtl=RTL):
    """Build the bring-up library and the RTL, run every case; return results."""
    import bringup
    from cocotb_tools.runner import get_runner

    library = bringup.build(os.path.join(folder, "sw"))
    results = os.path.join(folder, "results.jsonl")
    unknown = os.path.join(folder, "unknown.txt")
    for path in (results, unknown):
        if os.path.exists(path):
            os.remove(path)

    environment = {
        "LOGIC_LIBRARY": library,
        "LOGIC_RESULTS": results,
        "LOGIC_UNKNOWN": unknown,
    }
    for corner, path in parameter_paths.items():
        environment["LOGIC_PARAMETERS_" + corner.upper()] = os.path.abspath(path)

    # The runner passes this interpreter's sys.path on, which holds TESTS and ROOT
    runner = get_runner("icarus")
    build_dir = os.path.join(folder, "sim")
    try:
        runner.build(sources=list(rtl), hdl_toplevel="calring_ctrl", build_dir=build_dir,
                     timescale=("1ps", "1ps"), always=True,
                     log_file=os.path.join(folder, "build.log"))
    except (Exception, SystemExit) as error:
        raise BenchError(f"Icarus build failed ({error}); see {folder}/build.log") from None
    try:
        runner.test(hdl_toplevel="calring_ctrl", test_module=MODULE, test_dir=TESTS,
                    build_dir=build_dir, extra_env=environment, seed=1,
                    results_xml=os.path.join(folder, "results.xml"),
                    log_file=os.path.join(folder, "cocotb.log"))
    except (Exception, SystemExit) as error:
        raise BenchError(f"simulation failed ({error}); see {folder}/cocotb.log") from None

    recorded = {}
    if os.path.isfile(results):
        with open(results) as handle:
            for line in handle:
                entry = json.loads(line)
                recorded[entry["case"]] = entry
    unknown_count = None
    if os.path.isfile(unknown):
        with open(unknown) as handle:
            unknown_count = int(handle.read().split()[0])
    return recorded, unknown_count


def report(recorded, unknown_count):
    failures = 0
    print("case                              result  detail")
    for name in CASES:
        entry = recorded.get(name)
        if entry is None:
            passed, detail = False, "no result (the case did not finish)"
        else:
            passed, detail = entry["passed"], entry["detail"]
        failures += not passed
        print(f"{name:33s} {'pass' if passed else 'miss':7s} {detail}")
    for name in sorted(set(recorded) - set(CASES)):
        print(f"{name:33s} {'':7s} result of a case not in the list")
        failures += 1
    if unknown_count is None:
        # The reset test did not run, so every output counts as unknown
        unknown_count = OUTPUT_PORTS
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"unknown_outputs = {unknown_count}")
    return failures


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="calring logic bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR",
                                                           os.path.join(ROOT, "build", "logic")))
    parser.add_argument("--rtl", nargs="+", default=RTL,
                        help="control logic sources (a patched copy for a fault run)")
    parser.add_argument("--at-once", type=int, default=3,
                        help="corners characterised side by side")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.folder)

    # Yields to the lock bench's transistor runs, the longest chain in CI, and
    # to the model bench, whose three corners share two slots under a fault
    os.nice(15)
    os.makedirs(folder, exist_ok=True)

    try:
        paths = characterise_corners(folder, args.at_once)
        recorded, unknown_count = run_cases(folder, paths, args.rtl)
    except BenchError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    report(recorded, unknown_count)
    print(f"cpu_s = {cpu_seconds():.1f}")

    # No result at all means the simulation never ran its cases
    if not recorded or unknown_count is None:
        print("logic.py: the simulation left no results", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
