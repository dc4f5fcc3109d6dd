# ==============================================================================
# test_ring.py             Known-answer tests of the ring bench
# ==============================================================================

import os
import re
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ring  # noqa: E402
from calring.measure import MeasureError  # noqa: E402
from osc import BenchError  # noqa: E402

VDD  = 1.8
EDGE = 20e-12

# Stand-in ico whose clock is a pulse source of exactly 1 ns
STAND_IN = """\
.subckt ico en d0 d1 d2 d3 d4 d5 ib irp iri vring clk vdd vss
Vclk  clk   vss  pulse(0 1.8 0.3n 20p 20p 0.46n 1n)
Vring vring vss  1.1
Rn0   n0    vss  1k
Rib   ib    vdd  10k
.ends ico
"""


def clock_file(path, periods, vring=1.1, step=2e-12):
    """wrdata file of a clock whose cycles start after the given periods."""
    starts = np.concatenate(([50e-12], 50e-12 + np.cumsum(periods)))
    time = np.arange(0.0, starts[-1], step)
    value = np.zeros_like(time)
    for start, period in zip(starts[:-1], periods):
        fall = start + period / 2
        value = np.maximum(value, np.clip((time - start) / EDGE, 0, 1)
                           * np.clip((fall + EDGE - time) / EDGE, 0, 1))
    with open(path, "w") as handle:
        handle.write("time v(clk) v(vring)\n")
        for row in zip(time, VDD * value, np.full_like(time, vring)):
            handle.write(" ".join(f"{item:.9e}" for item in row) + "\n")


def run_of(path, lower=400.0, upper=1700.0):
    return {"lower": lower, "upper": upper, "file": str(path)}


# ------------------------------------------------------------------------------
# Plan and deck
# ------------------------------------------------------------------------------

def test_plan_holds_the_window_at_the_lower_bound(tmp_path):
    run = ring.plan(500.0, 1000.0, str(tmp_path), 2)
    assert run["tmax"] == pytest.approx(1 / (ring.STEPS_PER_CYCLE * 1e9))
    assert run["tstop"] == pytest.approx((ring.SKIPPED + ring.COUNTED + ring.MARGIN) * 2e-9)
    assert run["file"].endswith("ring_2.txt")


@pytest.mark.parametrize("lower, upper", [(0.0, 100.0), (900.0, 800.0)])
def test_plan_refuses_bad_bounds(tmp_path, lower, upper):
    with pytest.raises(BenchError):
        ring.plan(lower, upper, str(tmp_path), 1)


def test_deck_sets_code_reference_and_kick(tmp_path):
    run = ring.plan(400.0, 1700.0, str(tmp_path), 1)
    text = ring.deck("h.spice", "n.spice", 1.71, run)
    for bit in range(6):
        assert re.search(rf"^Vd{bit}\s+d{bit} 0 1\.71$", text, re.M)
    assert re.search(r"^Iref\s+ib\s+0 dc 2e-05$", text, re.M)
    assert re.search(r"^Xico\s+en d0 d1 d2 d3 d4 d5 ib irp iri vring clk vdd 0\s+ico$", text, re.M)
    assert ".ic v(xico.n0)=0" in text and "set num_threads=1" in text
    assert not re.search(r"^[XV]\w*\s.*\b(vint|vprop)\b", text, re.M)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def test_counted_window_known_answer(tmp_path):
    # Start-up periods are longer and must be left out
    periods = [1.3e-9] * 3 + [1.1e-9] * 7 + [1e-9] * 25
    clock_file(tmp_path / "w.txt", periods, vring=1.05)
    result, again = ring.evaluate(run_of(tmp_path / "w.txt"), VDD)
    assert again is None
    assert result["ftop_mhz"] == pytest.approx(1000.0, rel=1e-6)
    assert result["vring_v"] == pytest.approx(1.05)


def test_short_run_asks_for_a_lower_bound(tmp_path):
    clock_file(tmp_path / "w.txt", [2e-9] * 12)
    result, again = ring.evaluate(run_of(tmp_path / "w.txt", 600.0, 1700.0), VDD)
    assert result is None
    assert again == (pytest.approx(400.0), 1700.0)


def test_fast_clock_asks_for_a_finer_step(tmp_path):
    clock_file(tmp_path / "w.txt", [1e-9] * 35)
    result, again = ring.evaluate(run_of(tmp_path / "w.txt", 400.0, 800.0), VDD)
    assert result is None
    assert again == (400.0, pytest.approx(1200.0))


def test_unsettled_window_fails(tmp_path):
    periods = [1e-9] * 10 + list(np.linspace(1e-9, 1.2e-9, 25))
    clock_file(tmp_path / "w.txt", periods)
    with pytest.raises(MeasureError, match="not settled"):
        ring.evaluate(run_of(tmp_path / "w.txt"), VDD)


# ------------------------------------------------------------------------------
# Whole bench in ngspice
# ------------------------------------------------------------------------------

def test_bench_on_a_stand_in(tmp_path, monkeypatch, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* stand-in header\n.param vdd=1.8\n")
    netlist.write_text(STAND_IN)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    ring.main()
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(printed["ftop_mhz"]) == pytest.approx(1000.0, rel=1e-4)
    assert float(printed["vring_v"]) == pytest.approx(1.1)
    assert "cpu_s" in printed


def test_failed_simulation_fails_the_bench(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* stand-in header\n")
    netlist.write_text("* no ico here\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(BenchError):
        ring.main()
