# ==============================================================================
# test_osc.py              Known-answer tests of the oscillator bench
# ==============================================================================

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import osc  # noqa: E402
from calring.measure import MeasureError  # noqa: E402

VDD      = 1.71
FREQ_MHZ = 612.3
EDGE     = 30e-12
DUTY     = 0.3


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def clock(periods, duty=DUTY, step=2e-12):
    """Trapezoid clock with the given periods, sampled finely enough for exact edges."""
    starts = np.concatenate(([40e-12], 40e-12 + np.cumsum(periods)))
    time = np.arange(0.0, starts[-1] + 0.3 * periods[-1], step)
    value = np.zeros_like(time)
    for start, period in zip(starts[:-1], periods):
        fall = start + duty * period
        value = np.maximum(value, np.clip((time - start) / EDGE, 0, 1)
                           * np.clip((fall + EDGE - time) / EDGE, 0, 1))
    return time, VDD * value, starts


def write_run(path, time, clk, vring=1.1, vrefi=1.0, irp=50e-6, ico=-2e-3):
    with open(path, "w") as handle:
        handle.write("time v(clk) v(vring) v(vrefi) i(virp) i(vico)\n")
        for t, v in zip(time, clk):
            handle.write(f"{t:.9e} {v:.6e} {vring:.6e} {vrefi:.6e} {irp:.6e} {ico:.6e}\n")


def run_of(tmp_path, periods, lower=560.0, upper=660.0, skip=1, **levels):
    run = osc.plan((20, "mid"), lower, upper, skip, str(tmp_path), osc.band_steps)
    time, clk, starts = clock(periods)
    write_run(run["file"], time, clk, **levels)
    return run, starts


# ------------------------------------------------------------------------------
# Frequency from one run
# ------------------------------------------------------------------------------

def test_steady_clock_known_answer(tmp_path):
    period = 1e-6 / FREQ_MHZ
    run, _ = run_of(tmp_path, [1.4 * period] + [period] * 6)
    value, again = osc.evaluate(run, VDD)
    assert again is None
    assert value["f"] == pytest.approx(FREQ_MHZ, rel=1e-5)


def test_power_and_replica_current(tmp_path):
    period = 1e-6 / FREQ_MHZ
    run, _ = run_of(tmp_path, [period] * 7, irp=37e-6, ico=-1.9e-3, vring=1.234)
    value, _ = osc.evaluate(run, VDD)
    assert value["power"] == pytest.approx(VDD * 1.9e-3, rel=1e-3)
    assert value["irp"] == pytest.approx(37e-6, rel=1e-3)
    assert value["vring"] == pytest.approx(1.234, rel=1e-3)


def test_means_exact_on_a_coarse_grid(tmp_path):
    # Window ends fall between samples, where a sum over the samples inside reads 0.2 % low
    period = 1e-6 / FREQ_MHZ
    run = osc.plan((20, "mid"), 560.0, 660.0, 1, str(tmp_path), osc.band_steps)
    time, clk, _ = clock([period] * 7, step=25e-12)
    write_run(run["file"], time, clk, vrefi=1.134, irp=31.3e-6)
    value, _ = osc.evaluate(run, VDD)
    assert value["vrefi"] == pytest.approx(1.134, rel=1e-9)
    assert value["irp"] == pytest.approx(31.3e-6, rel=1e-9)


def counted(starts, pulses, skip):
    """Mean frequency in MHz from rising edge skip to the last pulse."""
    crossing = starts[:pulses] + EDGE / 2
    return (pulses - 1 - skip) / (crossing[-1] - crossing[skip]) / 1e6


def test_start_up_cycle_left_out(tmp_path):
    # The first cycle is half as slow again and the later ones unequal, so
    # counting it, or counting falling edges, moves the answer by over 1e-3.
    period = 1e-6 / FREQ_MHZ
    periods = [1.5 * period, period, 1.02 * period, period, 0.98 * period, period, period]
    run, starts = run_of(tmp_path, periods)
    value, _ = osc.evaluate(run, VDD)
    assert value["f"] == pytest.approx(counted(starts, len(periods), 1), rel=1e-5)
    assert value["f"] != pytest.approx(counted(starts, len(periods), 0), rel=1e-3)


def test_skip_follows_the_plan(tmp_path):
    period = 1e-6 / FREQ_MHZ
    periods = [1.09 * period, 1.06 * period, 1.03 * period] + [period] * 6
    run, starts = run_of(tmp_path, periods, skip=2)
    value, _ = osc.evaluate(run, VDD)
    assert value["f"] == pytest.approx(counted(starts, len(periods), 2), rel=1e-5)
    assert value["f"] != pytest.approx(counted(starts, len(periods), 1), rel=1e-3)


def band_run(tmp_path, periods, counted, lead=0.8, lower=560.0, upper=660.0):
    run = osc.plan((20, "mid"), lower, upper, 1, str(tmp_path), osc.band_steps, (counted, lead))
    time, clk, starts = clock(periods)
    write_run(run["file"], time, clk)
    return run, starts


def test_band_run_counts_its_own_periods(tmp_path):
    # Later periods run slower, so counting the whole window reads 1e-3 low
    period = 1e-6 / FREQ_MHZ
    periods = [1.5 * period, period, period, period, 1.02 * period, 1.04 * period, 1.06 * period]
    run, starts = band_run(tmp_path, periods, 3)
    value, again = osc.evaluate(run, VDD)
    assert again is None
    assert value["f"] == pytest.approx(counted(starts, 5, 1), rel=1e-5)
    assert value["f"] != pytest.approx(counted(starts, len(periods), 1), rel=1e-3)


def test_band_run_short_of_counted_edges_asks_again(tmp_path):
    period = 1e-6 / FREQ_MHZ
    run, _ = band_run(tmp_path, [period] * 3, 4)
    value, again = osc.evaluate(run, VDD)
    assert value is None
    assert again[0] == pytest.approx(560.0 / 1.5, rel=1e-9)
    assert again[1:] == (660.0, 1)


def test_first_edge_in_periods(tmp_path):
    period = 1e-6 / FREQ_MHZ
    run, starts = band_run(tmp_path, [period] * 7, 4)
    value, _ = osc.evaluate(run, VDD)
    assert value["lead"] == pytest.approx((starts[0] + EDGE / 2) / period, rel=1e-4)


def test_double_period_is_not_read_as_f(tmp_path):
    period = 2e-6 / FREQ_MHZ
    run, _ = run_of(tmp_path, [period] * 7, lower=250.0, upper=400.0)
    value, _ = osc.evaluate(run, VDD)
    assert value["f"] == pytest.approx(FREQ_MHZ / 2, rel=1e-5)


# ------------------------------------------------------------------------------
# Retry decisions
# ------------------------------------------------------------------------------

def test_too_few_edges_asks_for_a_longer_run(tmp_path):
    period = 1e-6 / 300.0
    run, _ = run_of(tmp_path, [period] * 3, lower=560.0, upper=660.0)
    value, again = osc.evaluate(run, VDD)
    assert value is None
    lower, upper, skip = again
    assert lower == pytest.approx(0.8 * 300.0, rel=1e-3)
    assert (upper, skip) == (660.0, 1)


def test_uneven_window_asks_for_more_skipped_edges(tmp_path):
    period = 1e-6 / FREQ_MHZ
    run, _ = run_of(tmp_path, [period, period, 1.3 * period, period, period, period])
    value, again = osc.evaluate(run, VDD)
    assert value is None
    assert again == (560.0 / 2, 660.0, 4)


def test_even_window_within_spread_is_kept(tmp_path):
    period = 1e-6 / FREQ_MHZ
    run, _ = run_of(tmp_path, [period, period, 1.08 * period, period, period, period])
    value, again = osc.evaluate(run, VDD)
    assert again is None and value is not None


def test_clock_above_upper_bound_asks_for_a_finer_step(tmp_path):
    period = 1e-6 / 700.0
    run, _ = run_of(tmp_path, [period] * 7, lower=560.0, upper=660.0)
    value, again = osc.evaluate(run, VDD)
    assert value is None
    lower, upper, skip = again
    assert lower == 560.0 and skip == 1
    assert upper == pytest.approx(1.2 * 700.0, rel=1e-4)


def test_missing_run_fails(tmp_path):
    run = osc.plan((20, "mid"), 560.0, 660.0, 1, str(tmp_path), osc.band_steps)
    with pytest.raises(MeasureError):
        osc.evaluate(run, VDD)


def test_garbled_run_fails(tmp_path):
    period = 1e-6 / FREQ_MHZ
    run, _ = run_of(tmp_path, [period] * 7)
    with open(run["file"]) as handle:
        lines = handle.readlines()
    lines[40] = lines[40].replace("e", "x", 1)
    with open(run["file"], "w") as handle:
        handle.writelines(lines)
    with pytest.raises(MeasureError):
        osc.evaluate(run, VDD)


def test_run_without_clock_vector_fails(tmp_path):
    run = osc.plan((20, "mid"), 560.0, 660.0, 1, str(tmp_path), osc.band_steps)
    with open(run["file"], "w") as handle:
        handle.write("time v(vring)\n0 1.1\n1e-9 1.1\n")
    with pytest.raises(MeasureError):
        osc.evaluate(run, VDD)


# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

def test_plan_step_and_length():
    band = osc.plan((5, "lo"), 400.0, 500.0, 1, "/tmp", osc.band_steps)
    point = osc.plan((5, "lo"), 400.0, 500.0, 1, "/tmp")
    assert band["tmax"] == pytest.approx(1 / (40 * 500e6))
    assert point["tmax"] == pytest.approx(1 / (50 * 500e6))
    assert band["tstop"] == pytest.approx((1 + osc.COUNTED_EDGES + 0.5) / 400e6)


def test_band_plan_window():
    run = osc.plan((40, "hi"), 970.0, 1030.0, 1, "/tmp", osc.band_steps, (4, 1.1))
    assert run["periods"] == 4
    assert run["tstop"] == pytest.approx((1.1 + 1 + 4 + osc.GUARD) / 970e6)
    assert run["tmax"] == pytest.approx(1 / (32 * 1030e6))
    assert osc.plan((40, "hi"), 970.0, 1030.0, 1, "/tmp")["periods"] is None


@pytest.mark.parametrize("code, periods", [(0, 3), (23, 3), (24, 4), (63, 4)])
def test_band_periods_by_code(code, periods):
    assert osc.band_periods(code) == periods


@pytest.mark.parametrize("code", [-1, 64])
def test_band_periods_refuse_a_bad_code(code):
    with pytest.raises(osc.BenchError):
        osc.band_periods(code)


@pytest.mark.parametrize("upper, steps", [(1500.0, 32), (900.0, 32), (899.9, 40), (400.0, 40),
                                          (399.9, 50), (60.0, 50)])
def test_band_steps_by_upper_bound(upper, steps):
    assert osc.band_steps(upper) == steps


@pytest.mark.parametrize("upper", [0.0, -700.0, float("nan")])
def test_band_steps_refuse_a_bad_bound(upper):
    with pytest.raises(osc.BenchError):
        osc.band_steps(upper)


# ------------------------------------------------------------------------------
# Operating point guess
# ------------------------------------------------------------------------------

def test_node_guesses_known_answer():
    skipped = {"vdd", "en_s", "d0_s"}
    text = osc.node_guesses(os.path.join(CASES, "osc_op.log"), skipped)
    lines = text.splitlines()
    assert ".nodeset v(vring)=1.61381" in lines
    assert ".nodeset v(xico.gl)=0.644848" in lines
    assert ".nodeset v(xico.xf0.xr.rb)=0.806917" in lines
    assert not any("#" in line for line in lines)
    assert not any(f"v({name})" in line for line in lines for name in skipped)
    assert len(lines) == 9


def test_driven_nodes_of_the_bench():
    nodes = osc.driven_nodes(osc.circuit("header.spice", "cells.spice", VDD))
    assert {"vdd", "vdd_ico", "vcopy", "vset", "en_s", "irp", "irp_d", "iri", "iri_d"} <= nodes
    assert {f"d{bit}_s" for bit in range(6)} <= nodes
    assert not nodes & {"0", "vring", "clk", "vint", "d0", "en"}


@pytest.mark.parametrize("name", ["osc_op_garbled.log", "osc_op_truncated.log"])
def test_bad_node_listing_fails(name):
    with pytest.raises(osc.BenchError):
        osc.node_guesses(os.path.join(CASES, name))


def test_missing_node_listing_fails(tmp_path):
    with pytest.raises(osc.BenchError):
        osc.node_guesses(str(tmp_path / "osc_op.log"))


def test_listing_without_ring_fails(tmp_path):
    path = tmp_path / "osc_op.log"
    path.write_text("osc nodes begin\nvdd = 1.71\nclk = 0.0\nosc nodes end\n")
    with pytest.raises(osc.BenchError):
        osc.node_guesses(str(path))


# ------------------------------------------------------------------------------
# Guesses between measured codes
# ------------------------------------------------------------------------------

def test_guess_between_codes_known_answer():
    results = {}
    for code in (0, 16, 32, 48, 63):
        results[(code, "lo")] = {"f": 100.0 + 15.0 * code}
        results[(code, "hi")] = {"f": 400.0 + 14.0 * code}
    guess = osc.interpolated(results, "lo", [5, 40, 62], [63, 0, 48, 16, 32])
    assert guess == pytest.approx([175.0, 700.0, 1030.0], rel=1e-9)
    guess = osc.interpolated(results, "hi", [5], [0, 16, 32, 48, 63])
    assert guess == pytest.approx([470.0], rel=1e-9)


def test_guess_without_a_measured_code_fails():
    results = {(0, "mid"): {"f": 300.0}, (63, "mid"): {"f": 1200.0}}
    with pytest.raises(KeyError):
        osc.interpolated(results, "mid", [10], [0, 32, 63])
