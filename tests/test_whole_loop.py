# ==============================================================================
# test_whole_loop.py       Whole-loop halt, hashes and record
# ==============================================================================

import json
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lock                               # noqa: E402
import whole_loop                         # noqa: E402
from calring.measure import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 1 / lock.F_REF
FIRST = 45e-9                   # first compared reference edge
START = FIRST - 5e-9            # loop start, as loop_timing places it
RAMP = 200e-12
GRID = 50e-12


def decaying(k):
    """2 ns falling by 0.7 a cycle, under 300 ps from edge 6 on (235 ps)."""
    return 2e-9 * 0.7 ** k


def trapezoid(time, edges, width):
    value = np.zeros_like(time)
    for edge in edges:
        value += np.clip((time - edge) / RAMP + 0.5, 0, 1) - np.clip((time - edge - width) / RAMP + 0.5, 0, 1)
    return VDD * value


def write_loop(path, error, until):
    """Loop wave to until, the divider late by error(k) at reference edge k."""
    count = int((until - FIRST) / PERIOD) + 2
    ref = FIRST + PERIOD * np.arange(count)
    div = np.concatenate([[ref[0] - PERIOD], ref + np.array([error(k) for k in range(count)])])
    time = np.arange(0, until, GRID)
    columns = {
        "v(ref_clk)": trapezoid(time, ref, 20e-9),
        "v(div_clk)": trapezoid(time, div, 1.25e-9),
        "v(xcore.clk_ring)": np.zeros_like(time),
        "v(xcore.vint)": np.full_like(time, 1.08),
        "v(xcore.vprop)": np.full_like(time, 1.0),
        "v(xcore.vring)": np.full_like(time, 0.9),
        "i(vdd)": np.full_like(time, -3e-3),
    }
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack([time, *columns.values()]), fmt="%.9e")


class FakeSession:
    """Stands in for ngspice on a pipe, writing the loop wave up to each halt."""

    error = staticmethod(decaying)
    halts = []

    def __init__(self, deck, log):
        self.time = 0.0

    def advance(self, until, tstop):
        assert until <= tstop + 1e-15
        self.time = until
        FakeSession.halts.append(until)

    def write(self, wave, vectors):
        write_loop(wave, self.error, self.time)

    def command(self, text):
        pass

    def close(self):
        return 10.0


@pytest.fixture
def fake_loop(monkeypatch, tmp_path):
    FakeSession.halts = []
    monkeypatch.setattr(lock, "Session", FakeSession)
    env = {"header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "cells.spice"),
           "vdd": VDD, "corner": "tt"}
    probe = {"div_edges": np.array([FIRST]), "f_ring": 800e6, "refbuf_delay": 150e-12,
             "vint": 1.08}
    return lambda **options: lock.whole_loop(tmp_path, env, 28, probe, **options)


# ------------------------------------------------------------------------------
# Cycles past the settling
# ------------------------------------------------------------------------------

def test_cycles_past_settling_known_answers():
    # Settled from edge 6; the judged cycles of 21 edges open at edge 10
    errors = np.array([decaying(k) for k in range(21)])
    assert lock.cycles_past_settling(errors) == 21 - 1 - lock.LOCK_CYCLES - 6
    assert lock.cycles_past_settling(np.full(11, 100e-12)) == 0
    assert lock.cycles_past_settling(np.full(30, 100e-12)) == 19


def test_cycles_past_settling_reaches_back_before_it():
    errors = np.full(15, 50e-12)
    errors[12] = -310e-12
    assert lock.cycles_past_settling(errors) == 15 - 1 - lock.LOCK_CYCLES - 13


def test_cycles_past_settling_of_too_few_edges_fails():
    with pytest.raises(MeasureError):
        lock.cycles_past_settling(np.zeros(lock.LOCK_CYCLES))


# ------------------------------------------------------------------------------
# Whole loop halt
# ------------------------------------------------------------------------------

def test_whole_loop_runs_ten_cycles_past_the_settling(fake_loop, tmp_path):
    figures = fake_loop()
    assert figures["locked"] == 1
    assert figures["past_settling"] >= lock.LOCK_CYCLES
    # Halted at the first chunk that put the judged cycles ten past edge 6
    assert figures["past_settling"] < lock.LOCK_CYCLES + lock.CHUNK_CYCLES
    assert figures["settle_us"] == pytest.approx((FIRST + 6 * PERIOD - START) * 1e6, abs=1e-4)
    table = np.loadtxt(tmp_path / "lock_transient.csv", delimiter=",", skiprows=1, ndmin=2)
    assert lock.cycles_past_settling(table[:, 1]) == figures["past_settling"]


def test_whole_loop_without_a_wait_stops_at_the_first_pass(fake_loop):
    first = fake_loop(past=0)
    waited = fake_loop()
    assert first["locked"] == 1
    assert 0 <= first["past_settling"] < lock.LOCK_CYCLES
    assert waited["run_us"] - first["run_us"] >= (lock.LOCK_CYCLES - lock.CHUNK_CYCLES) * PERIOD * 1e6


def test_whole_loop_cut_off_ends_at_its_length(fake_loop):
    FakeSession.error = staticmethod(lambda k: 400e-12)
    try:
        figures = fake_loop(length=0.6e-6)
    finally:
        FakeSession.error = staticmethod(decaying)
    assert figures["locked"] == 0
    assert max(FakeSession.halts) == pytest.approx(START + 0.6e-6)
    assert figures["run_us"] == pytest.approx((START + 0.6e-6) * 1e6)


# ------------------------------------------------------------------------------
# What ngspice read
# ------------------------------------------------------------------------------

def test_flattened_puts_each_include_in_place(tmp_path):
    (tmp_path / "kit" / "corners").mkdir(parents=True)
    (tmp_path / "kit" / "models.spice").write_text("* models\n.model n1 nmos\n")
    (tmp_path / "kit" / "corners" / "tt.spice").write_text('.include "../models.spice"\n.param a=1\n')
    (tmp_path / "cells.spice").write_text(".subckt inv a y\n.ends\n")
    deck = tmp_path / "run" / "deck.spice"
    deck.parent.mkdir()
    deck.write_text(f"* deck\n.include {tmp_path}/kit/corners/tt.spice\n.INC ../cells.spice\n.end\n")
    text, files = whole_loop.flattened(deck)
    assert text.splitlines() == ["* deck", "* models", ".model n1 nmos", ".param a=1",
                                 ".subckt inv a y", ".ends", ".end"]
    assert [path.name for path in files] == ["deck.spice", "tt.spice", "models.spice", "cells.spice"]


def test_flattened_looks_in_the_deck_folder_last(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text("* beside the deck\n")
    deck = tmp_path / "deck.spice"
    deck.write_text(f".include {tmp_path}/lib/a.spice\n")
    text, _ = whole_loop.flattened(deck)
    assert text == "* beside the deck"


def test_flattened_text_follows_every_file(tmp_path):
    (tmp_path / "cell.spice").write_text("R1 a b 1k\n")
    deck = tmp_path / "deck.spice"
    deck.write_text(".include cell.spice\n")
    first = whole_loop.sha256(whole_loop.flattened(deck)[0])
    (tmp_path / "cell.spice").write_text("R1 a b 1.1k\n")
    assert whole_loop.sha256(whole_loop.flattened(deck)[0]) != first


@pytest.mark.parametrize("line", [".include absent.spice", ".lib models.lib tt"])
def test_flattened_refuses_what_it_cannot_follow(tmp_path, line):
    (tmp_path / "models.lib").write_text(".lib tt\n.endl\n")
    deck = tmp_path / "deck.spice"
    deck.write_text(f"* deck\n{line}\n")
    with pytest.raises(whole_loop.RecordError):
        whole_loop.flattened(deck)


def test_netlist_takes_ico_from_its_own_file(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for cell in ("bias", "ico"):
        (cells / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    extracted = tmp_path / "ico_extracted.spice"
    extracted.write_text(".subckt ico\n* extracted\n.ends\n")
    text = whole_loop.netlist(["bias", "ico"], extracted, cells)
    assert "* extracted" in text and ".subckt bias" in text
    with pytest.raises(whole_loop.RecordError):
        whole_loop.netlist(["bias", "ico"], tmp_path / "absent.spice", cells)
    with pytest.raises(whole_loop.RecordError):
        whole_loop.netlist(["bias"], extracted, cells)


def test_lock_cells_of_the_configuration():
    cells = whole_loop.lock_cells()
    assert "ico" in cells and "div23" in cells


def test_kit_version_from_its_record(tmp_path):
    folder = tmp_path / "sky130A" / ".config"
    folder.mkdir(parents=True)
    (folder / "nodeinfo.json").write_text(json.dumps({
        "node": "sky130A", "build": {"open_pdks": "1.0.493"},
        "commit": {"open_pdks": "3e0e31dcce8519a7dbb82590346db16d91b7244f"},
        "reference": {"sky130_fd_pr": "afc63d29f811b65b9888b2133fd3348eefc92046"}}))
    assert whole_loop.kit_version(tmp_path, "sky130A") == \
        "sky130A, open_pdks 1.0.493 (commit 3e0e31dcce85), sky130_fd_pr afc63d29f811"
    with pytest.raises(whole_loop.RecordError):
        whole_loop.kit_version(tmp_path, "nokit")
    (folder / "nodeinfo.json").write_text(json.dumps({"node": "sky130A"}))
    with pytest.raises(whole_loop.RecordError):
        whole_loop.kit_version(tmp_path, "sky130A")


def test_commit_state_lists_changes_but_the_outputs(tmp_path):
    def git(*words):
        subprocess.run(["git", "-C", str(tmp_path), *words], check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "cell.spice").write_text("R1 a b 1k\n")
    (tmp_path / "record.txt").write_text("old\n")
    git("add", ".")
    git("-c", "user.name=test", "-c", "user.email=test@localhost", "commit", "-q", "-m", "cells")
    commit, changed = whole_loop.commit_state(tmp_path, [tmp_path / "record.txt"])
    assert len(commit) == 40 and changed == []

    (tmp_path / "cell.spice").write_text("R1 a b 2k\n")
    (tmp_path / "record.txt").write_text("new\n")
    (tmp_path / "new.spice").write_text("* new\n")
    _, changed = whole_loop.commit_state(tmp_path, [tmp_path / "record.txt"])
    assert sorted(changed) == ["cell.spice", "new.spice"]
    with pytest.raises(whole_loop.RecordError):
        whole_loop.commit_state(tmp_path / "absent")


def test_options_are_the_settings_outside_the_circuit():
    text = ("* deck\n.option scale=1.0u\nR1 a 0 1k\n.OPTIONS method=gear klu\n.control\n"
            "set num_threads=1\nsave v(a)\noption reltol=1e-4\ntran 1n 10n\n.endc\nset x\n.end\n")
    assert whole_loop.options("set ngbehavior=hsa\n\nset num_threads=1\n", text).splitlines() == [
        "set ngbehavior=hsa", "set num_threads=1", ".option scale=1.0u", ".OPTIONS method=gear klu",
        "set num_threads=1", "option reltol=1e-4"]


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def facts(locked=1, cutoff=None):
    return {
        "commit": "0123456789abcdef0123456789abcdef01234567", "changed": [],
        "ico": "cells/ico.spice", "view": "schematic", "ngspice": "ngspice-45",
        "kit": "sky130A, open_pdks 1.0.493", "cutoff_us": cutoff,
        "netlist_sha256": "a" * 64, "deck_sha256": "b" * 64, "options_sha256": "c" * 64,
        "files": 121, "code": 28, "preset_ppm": -49.0, "corrections": 1, "vint": 1.0812,
        "cpu_s": 2500.0,
        "loop": {"locked": locked, "settle_us": 1.043, "error_first_ps": 2000.0,
                 "error_last_ps": -288.0, "freq_error_ppm": 176.0, "past_settling": 10,
                 "power_mw": 5.65, "run_us": 1.913, "cpu_s": 2024.0, "cpu_s_per_us": 1058.0},
    }


def table(count=25):
    time = START + FIRST + PERIOD * np.arange(count)
    errors = np.array([decaying(k) for k in range(count)])
    errors[-3] = -288e-12
    return np.column_stack([time - START, errors, np.full(count, 1.08), np.full(count, 1.0)])


def test_record_holds_the_run_hashes_and_last_ten_errors():
    text = whole_loop.record_text("whole_loop_tt.txt", facts(), table())
    assert "0123456789abcdef0123456789abcdef01234567" in text
    for key in ("a", "b", "c"):
        assert key * 64 in text
    assert "sky130A, open_pdks 1.0.493" in text
    assert "lock held                yes" in text
    assert "cut-off" not in text
    rows = [line.split() for line in text.splitlines()[-lock.LOCK_CYCLES:]]
    assert [int(row[0]) for row in rows] == list(range(1, lock.LOCK_CYCLES + 1))
    assert float(rows[-3][2]) == pytest.approx(-288.0)
    assert all(row[3] == "yes" for row in rows)


def test_record_wraps_a_long_list_of_changes():
    record = facts()
    record["changed"] = [f"benches/file_{k}.py" for k in range(12)]
    lines = whole_loop.record_text("record.txt", record, table()).splitlines()
    listed = [line for line in lines if "file_" in line]
    assert len(listed) > 1 and all(len(line) <= 78 for line in listed)
    assert listed[1].startswith(" " * 27 + "benches/")


def test_record_of_a_cut_off_run_says_so():
    errors = table()
    errors[-1, 1] = 400e-12
    text = whole_loop.record_text("record.txt", facts(locked=0, cutoff=0.5), errors)
    assert "0.5 us after the loop start" in text
    assert "no record of the loop" in text
    assert "lock held                no" in text
    assert text.splitlines()[-1].split()[3] == "no"


def test_lock_passed_too_soon_after_the_settling_is_not_held():
    record = facts()
    record["loop"]["past_settling"] = lock.LOCK_CYCLES - 1
    assert "lock held                no" in whole_loop.record_text("record.txt", record, table())


def test_record_of_too_few_edges_fails():
    with pytest.raises(whole_loop.RecordError):
        whole_loop.record_text("record.txt", facts(), table(lock.LOCK_CYCLES))
