#!/usr/bin/env python3
# ==============================================================================
# whole_loop.py            Recorded whole transistor loop at tt
# ==============================================================================

import argparse
import hashlib
import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import textwrap
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from calring import measure          # noqa: E402
import header                        # noqa: E402
import lock                          # noqa: E402
import osc                           # noqa: E402
import results                       # noqa: E402
import search                        # noqa: E402

CORNER      = "tt"
VDD         = 1.8
TEMP        = 27
SCHEMATIC   = ROOT / "cells" / "ico.spice"
# The kit's settings, as the Makefile's SPICE_INIT gives the other benches,
# because they change the models' results
SPICE_INIT  = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
INCLUDE     = re.compile(r"^\s*\.(include|inc|lib)\s+(.*\S)\s*$", re.IGNORECASE)


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def lock_cells(config=ROOT / "signoff" / "calring.toml"):
    with open(config, "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    cells = [bench["cell"] for bench in benches if bench["name"] == "lock"]
    if len(cells) != 1 or not cells[0]:
        raise RecordError(f"{config} gives no cells for the lock bench")
    return cells[0]


def netlist(cells, ico, cells_dir=ROOT / "cells"):
    """The lock bench's cells joined, with ico taken from its own file."""
    if "ico" not in cells:
        raise RecordError("the lock bench has no ico cell to take from another file")
    parts = []
    for cell in cells:
        path = pathlib.Path(ico) if cell == "ico" else cells_dir / f"{cell}.spice"
        if not path.is_file():
            raise RecordError(f"no netlist {path} for cell {cell}")
        parts.append(path.read_text())
    return "\n".join(parts)


def prepare(folder, ico):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header.header(CORNER))
    (folder / "cells.spice").write_text(netlist(lock_cells(), ico))
    (folder / ".spiceinit").write_text(SPICE_INIT)
    return {"header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"),
            "vdd": VDD, "corner": CORNER}


# ------------------------------------------------------------------------------
# What ngspice read
# ------------------------------------------------------------------------------

def flattened(deck, folder=None, depth=0):
    """Deck text with every .include put in place of its line, and the files read.

    A path is looked up beside the file that names it, then in the deck's
    folder, as ngspice does. A .lib line with a section is refused, because
    no deck of this bench uses one and its sections are not followed here.
    """
    deck = pathlib.Path(deck)
    folder = deck.parent if folder is None else folder
    if depth > 20:
        raise RecordError(f"includes nested over 20 deep at {deck}")
    lines, files = [], [deck]
    for line in deck.read_text(errors="strict").splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        words = match.group(2).split()
        if match.group(1).lower() == "lib":
            if len(words) == 1:
                lines.append(line)
                continue
            raise RecordError(f"{deck}: library section not followed: {line.strip()}")
        name = match.group(2).strip("'\"")
        for place in (deck.parent, folder):
            path = place / name
            if path.is_file():
                break
        else:
            raise RecordError(f"{deck}: included file {name} not found")
        text, read = flattened(path, folder, depth + 1)
        lines.append(text)
        files += read
    return "\n".join(lines), files


def sha256(text):
    return hashlib.sha256(text.encode()).hexdigest()


def options(spice_init, text):
    """Settings ngspice takes apart from the circuit: .spiceinit, .option cards and
    the set and option commands of the control blocks, in the order read."""
    lines = [line.strip() for line in spice_init.splitlines() if line.strip()]
    control = False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif re.match(r"\.options?\b", word) or (control and re.match(r"(set|option)\b", word)):
            lines.append(line.strip())
    return "\n".join(lines) + "\n"


def ngspice_version():
    run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", run.stdout)
    if run.returncode != 0 or not found:
        raise RecordError(f"ngspice -v gave no version: {run.stdout.strip()} {run.stderr.strip()}")
    return found.group(0)


def kit_version(pdk_root=None, pdk=None):
    """open_pdks build and commit, and the sky130_fd_pr commit, from the kit's own record."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = pdk or os.environ.get("PDK", "sky130A")
    path = pathlib.Path(pdk_root) / pdk / ".config" / "nodeinfo.json"
    try:
        info = json.loads(path.read_text())
        return (f"{info['node']}, open_pdks {info['build']['open_pdks']} "
                f"(commit {info['commit']['open_pdks'][:12]}), "
                f"sky130_fd_pr {info['reference']['sky130_fd_pr'][:12]}")
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"no kit version in {path}: {error!r}") from None


def commit_state(root, outputs=()):
    """Commit of the tree and the files that differ from it, outputs left out."""
    def git(*words):
        run = subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True)
        if run.returncode != 0:
            raise RecordError(f"git {' '.join(words)}: {run.stderr.strip()}")
        return run.stdout

    commit = git("rev-parse", "HEAD").strip()
    skipped = {pathlib.Path(path).resolve() for path in outputs}
    changed = []
    for line in git("status", "--porcelain").splitlines():
        name = line[3:].split(" -> ")[-1].strip('"')
        if (pathlib.Path(root) / name).resolve() not in skipped:
            changed.append(name)
    return commit, changed


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def last_cycles(table, cycles=lock.LOCK_CYCLES):
    """Compared edges of the lock check: the opening edge and the judged ones."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < cycles + 1:
        raise RecordError(f"{table.shape[0] if table.ndim == 2 else 0} compared edges, "
                          f"{cycles + 1} needed")
    return table[-cycles - 1:]


def held(loop):
    """Lock check passed on cycles that open LOCK_CYCLES past the settling edge."""
    return loop["locked"] == 1 and loop["past_settling"] >= lock.LOCK_CYCLES


def paragraph(text):
    return textwrap.fill(text, width=78, initial_indent="  ", subsequent_indent="  ")


def record_text(name, facts, table):
    """Text of the record: the run, what ngspice read and the result."""
    judged = last_cycles(table)
    limit = lock.LOCK_PS
    rows = [(k + 1, time * 1e6, error * 1e12, "yes" if abs(error) * 1e12 < limit else "no")
            for k, (time, error) in enumerate(judged[1:, :2])]
    loop = facts["loop"]
    cut = facts["cutoff_us"]
    verdict = "yes" if held(loop) else "no"
    past = loop["past_settling"]

    lines = [
        "# " + "=" * 78,
        f"# {name:<24s} Whole transistor loop at tt, from its preset",
        "# " + "=" * 78,
        "# Written by make whole-loop (benches/whole_loop.py). Run it again rather",
        "# than edit it.",
        "",
        "1 Run",
        "",
        f"  {'commit':<24s} {facts['commit']}",
        textwrap.fill(f"{'uncommitted files':<24s} {', '.join(facts['changed']) or 'none'}", width=78,
                      initial_indent="  ", subsequent_indent=" " * 27),
        f"  {'corner':<24s} {CORNER}, {TEMP} C, {VDD:g} V",
        f"  {'ico netlist':<24s} {facts['ico']} ({facts['view']})",
        f"  {'ngspice':<24s} {facts['ngspice']}",
        f"  {'kit':<24s} {facts['kit']}",
    ]
    if cut is not None:
        lines += [
            f"  {'cut-off':<24s} {cut:g} us after the loop start",
            "",
            paragraph("The run was cut off for a test of the target, so it cannot show lock "
                      "and is no record of the loop."),
        ]
    lines += [
        "",
        "2 What ngspice read (sha256)",
        "",
        f"  {'flattened netlist':<24s} {facts['netlist_sha256']}",
        f"  {'deck':<24s} {facts['deck_sha256']}",
        f"  {'options':<24s} {facts['options_sha256']}",
        "",
        paragraph(f"The flattened netlist is the deck with each of its {facts['files']} included "
                  "files put in place, kit models among them. The deck is hashed with the "
                  "repository's path written as '.'. The options are the .spiceinit, the .option "
                  "cards and the set and option commands of the control block."),
        "",
        "3 Result",
        "",
        paragraph(f"The loop starts at N = {lock.N_LOCK} from the preset with the reference edge "
                  f"{lock.SKEW * 1e9:g} ns ahead of the divider's. Lock holds when every one of "
                  f"the last {lock.LOCK_CYCLES} phase errors is under {limit:g} ps and the mean "
                  f"divided frequency over them is within {lock.LOCK_PPM:g} ppm, with those cycles "
                  f"opening at least {lock.LOCK_CYCLES} reference cycles after the settling edge "
                  f"(the first edge after the last error of {limit:g} ps or more)."),
        "",
        f"  {'preset':<24s} code {facts['code']}, {facts['preset_ppm']:+.0f} ppm after "
        f"{facts['corrections']} {'correction' if facts['corrections'] == 1 else 'corrections'}, "
        f"vint {facts['vint']:.4f} V",
        f"  {'first compared error':<24s} {loop['error_first_ps']:.0f} ps",
        f"  {'settle time':<24s} {loop['settle_us']:.3f} us",
        f"  {'judged cycles open':<24s} {past} reference cycles after the settling edge",
        f"  {'worst of last ten':<24s} {loop['error_last_ps']:.0f} ps (limit {limit:g} ps)",
        f"  {'mean divided frequency':<24s} {loop['freq_error_ppm']:+.0f} ppm from the reference "
        f"(limit {lock.LOCK_PPM:g} ppm)",
        f"  {'lock held':<24s} {verdict}",
        f"  {'power':<24s} {loop['power_mw']:.2f} mW over the judged cycles",
        f"  {'run length':<24s} {loop['run_us']:.3f} us",
        f"  {'CPU time of the loop':<24s} {loop['cpu_s']:.0f} s ({loop['cpu_s_per_us']:.0f} s/us)",
        f"  {'CPU time in all':<24s} {facts['cpu_s']:.0f} s with the band search and pre-runs",
        "",
        paragraph(f"The last {lock.LOCK_CYCLES} phase errors are listed below, a lagging divider "
                  "positive, with time from the loop start."),
        "",
        f"  {'cycle':>5s}  {'time (us)':>10s}  {'error (ps)':>10s}  {f'under {limit:g} ps':>12s}",
    ]
    lines += [f"  {k:>5d}  {time:>10.4f}  {error:>10.1f}  {mark:>12s}" for k, time, error, mark in rows]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole transistor loop at tt with its record")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build" / "whole-loop")
    parser.add_argument("--ico", type=pathlib.Path, default=SCHEMATIC,
                        help="netlist of the ico cell, for example the extracted one")
    parser.add_argument("--record", type=pathlib.Path, required=True)
    parser.add_argument("--plot", type=pathlib.Path, required=True)
    parser.add_argument("--cutoff-us", type=float,
                        help="end the loop this long after its start, for a test of the target")
    args = parser.parse_args(argv)
    if args.cutoff_us is not None and not 0 < args.cutoff_us * 1e-6 <= lock.LOOP_MAX:
        parser.error(f"--cutoff-us must lie above 0 and at most {lock.LOOP_MAX * 1e6:g}")

    folder = args.folder.resolve()
    ico = args.ico.resolve()
    view = "schematic" if ico == SCHEMATIC else "extracted"
    env = prepare(folder, ico)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    before = children_cpu()

    # Tree, simulator and kit as the run starts
    commit, changed = commit_state(ROOT, (args.record, args.plot))
    versions = {"ngspice": ngspice_version(), "kit": kit_version()}

    # Preset and the whole loop
    band, probes = lock.preset(folder, env)
    probe = probes[-1]
    length = lock.LOOP_MAX if args.cutoff_us is None else args.cutoff_us * 1e-6
    loop = lock.whole_loop(folder, env, band["code"], probe, length=length)
    table = np.loadtxt(folder / "lock_transient.csv", delimiter=",", skiprows=1, ndmin=2)

    # What ngspice read
    deck = folder / "loop.spice"
    text, files = flattened(deck)
    settings = options((folder / ".spiceinit").read_text(), text)
    facts = {
        "commit": commit,
        "changed": changed,
        "ico": os.path.relpath(ico, ROOT),
        "view": view,
        **versions,
        "cutoff_us": args.cutoff_us,
        "netlist_sha256": sha256(text),
        "deck_sha256": sha256(deck.read_text().replace(str(ROOT), ".")),
        "options_sha256": sha256(settings),
        "files": len(files) - 1,
        "code": band["code"],
        "preset_ppm": probe["error_ppm"],
        "corrections": len(probes) - 1,
        "vint": probe["vint"],
        "loop": loop,
        "cpu_s": children_cpu() - before,
    }

    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text(record_text(args.record.name, facts, table))
    judged = last_cycles(table)[:, 0] * 1e6
    args.plot.parent.mkdir(parents=True, exist_ok=True)
    results.plot_transient(folder / "lock_transient.csv", args.plot,
                           f"Whole loop at tt from the preset with a {lock.SKEW * 1e9:g} ns phase error\n"
                           f"transistors, {view} ico (make whole-loop at {commit[:7]}"
                           f"{' with changes' if changed else ''})",
                           settle_us=loop["settle_us"], judged=(judged[0], judged[-1]))

    for key in ("locked", "settle_us", "error_first_ps", "error_last_ps", "freq_error_ppm",
                "past_settling", "power_mw", "run_us", "cpu_s", "cpu_s_per_us"):
        print(f"loop_{key} = {loop[key]:.6g}")
    print(f"cpu_s = {facts['cpu_s']:.1f}")
    print(f"record written to {args.record}, plot to {args.plot}")
    if not held(loop):
        print("whole_loop: the loop did not hold lock", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from calring.model import ModelError, ParameterError
    try:
        sys.exit(main())
    except (RecordError, lock.LockError, measure.MeasureError, search.SearchError, osc.BenchError,
            ModelError, ParameterError) as error:
        raise SystemExit(f"whole_loop: {error}")
