#!/usr/bin/env python3
# ==============================================================================
# flow.py                  calring_ctrl through ORFS, timing and power
# ==============================================================================

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW, "config.mk")
SDC = os.path.join(FLOW, "calring_ctrl.sdc")
REPORT = os.path.join(FLOW, "report.tcl")

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK = os.path.join(PDK_ROOT, "sky130A")
RULES = os.path.join(PDK, "libs.tech", "openlane", "rules.openrcx.sky130A.{}.calibre")
TYPICAL_LIB = os.path.join(PDK, "libs.ref", "sky130_fd_sc_hd", "lib",
                           "sky130_fd_sc_hd__tt_025C_1v80.lib")

# Slow timing takes the largest wire RC and fast timing the smallest.
CORNERS = [("slow", "SLOW_LIB_FILES", "max"), ("fast", "FAST_LIB_FILES", "min")]

NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


class FlowError(Exception):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(command, log_path, folder, environment):
    with open(log_path, "w") as log:
        status = subprocess.call(command, cwd=folder, env=environment,
                                 stdout=log, stderr=subprocess.STDOUT)
    if status != 0:
        with open(log_path) as log:
            tail = log.readlines()[-30:]
        raise FlowError(f"{' '.join(command[:3])} exited with {status} "
                        f"(log {log_path}):\n{''.join(tail)}")


def find(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise FlowError(f"no {what} found")
    return matches[-1]


# ------------------------------------------------------------------------------
# ORFS
# ------------------------------------------------------------------------------

def make_command(work):
    return ["make", "-f", os.path.join(FLOW_HOME, "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]


def flow_variables(work, folder, environment, names):
    command = make_command(work) + ["-s"] + [f"print-{name}" for name in names]
    text = subprocess.run(command, cwd=folder, env=environment, check=True,
                          capture_output=True, text=True).stdout
    values = {}
    for name in names:
        value = find(rf"^{name}: (.*)$", text, f"value of {name}").strip()
        if not value:
            raise FlowError(f"{name} is empty in {CONFIG}")
        values[name] = value
    return values


def route_violations(log_dir):
    metrics_path = os.path.join(log_dir, "5_2_route.json")
    log_path = os.path.join(log_dir, "5_2_route.log")
    if not os.path.exists(metrics_path) or not os.path.exists(log_path):
        raise FlowError(f"detailed route left no metrics or log in {log_dir}")
    with open(metrics_path) as handle:
        metrics = json.load(handle)
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError(f"{metrics_path} has no detailedroute__route__drc_errors")
    count = int(metrics["detailedroute__route__drc_errors"])

    # The router's last iteration must agree with its metric.
    with open(log_path) as handle:
        log = handle.read()
    find(r"DRT-0198\] Complete detail routing", log, "end of detailed routing")
    last = int(find(r"DRT-0199\]\s+Number of violations = (\d+)", log, "violation count"))
    if last != count:
        raise FlowError(f"detailed route metric {count} and log {last} differ")
    return count


# ------------------------------------------------------------------------------
# Reports on the final database
# ------------------------------------------------------------------------------

def report(folder, environment, odb, name, mode, lib, rules):
    log_path = os.path.join(folder, f"report_{name}.log")
    session = dict(environment, CALRING_ODB=odb, CALRING_SDC=SDC, CALRING_LIB=lib,
                   CALRING_RCX=rules, CALRING_MODE=mode)
    run(["openroad", "-no_init", "-threads", "2", "-exit", REPORT], log_path, folder, session)
    with open(log_path) as handle:
        text = handle.read()

    # A constraint that matches nothing, or an endpoint left unconstrained,
    # would time less than the SDC says.
    warnings = re.findall(r"^(?:\[WARNING STA.*|Warning: .*)$", text, re.MULTILINE)
    if warnings:
        raise FlowError(f"{log_path}: " + "; ".join(warnings[:5]))
    find(r"RCX-0045\] Extract \d+ nets", text, "extraction")
    return text


def timing(folder, environment, odb, name, lib, rules):
    text = report(folder, environment, odb, name, "timing", lib, rules)
    setup = float(find(rf"^worst slack max {NUMBER}$", text, f"{name} setup slack"))
    hold = float(find(rf"^worst slack min {NUMBER}$", text, f"{name} hold slack"))
    return setup, hold


def power(folder, environment, odb):
    text = report(folder, environment, odb, "typical", "power", TYPICAL_LIB, RULES.format("nom"))
    total = float(find(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}",
                       text, "total power")[3])
    cells = int(find(r"^logic cells (\d+)$", text, "cell count"))
    area = float(find(rf"^Design area {NUMBER} um\^2", text, "design area"))
    width, height = (float(value) for value in find(rf"^die {NUMBER} {NUMBER}$", text, "die"))
    return total * 1e3, cells, area, width, height


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="calring_ctrl through the ORFS flow")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR",
                                                           os.path.join(ROOT, "build", "flow")))
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.folder)
    work = os.path.join(folder, "orfs")

    # ORFS skips a step whose outputs are newer than its inputs, and it does
    # not track config.mk or the hooks, so every run starts empty.
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    # Yosys's abc can hang under a long TMPDIR when TERM is unset, as in CI.
    environment = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=PDK_ROOT, FLOW_HOME=FLOW_HOME)

    try:
        for path in (os.path.join(FLOW_HOME, "Makefile"), TYPICAL_LIB):
            if not os.path.exists(path):
                raise FlowError(f"{path} is missing")
        run(make_command(work), os.path.join(folder, "flow.log"), folder, environment)

        names = ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
        variables = flow_variables(work, folder, environment, names)
        odb = os.path.join(variables["RESULTS_DIR"], "6_final.odb")
        if not os.path.exists(odb):
            raise FlowError(f"the flow left no {odb}")

        violations = route_violations(variables["LOG_DIR"])
        slacks = {}
        for name, lib_variable, rules in CORNERS:
            slacks[name] = timing(folder, environment, odb, name,
                                  variables[lib_variable], RULES.format(rules))
        power_mw, cells, area, width, height = power(folder, environment, odb)
    except (FlowError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for name, (setup, hold) in slacks.items():
        print(f"{name}_setup_slack_ns = {setup:.4f}")
        print(f"{name}_hold_slack_ns = {hold:.4f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.0f}")
    print(f"die_area_um2 = {width * height:.0f}")
    print(f"die_width_um = {width:.2f}")
    print(f"die_height_um = {height:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
