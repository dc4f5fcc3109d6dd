# ==============================================================================
# test_pump.py             Known-answer tests of the pump bench's measures
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from calring.measure import MeasureError  # noqa: E402
from pump import (charge, environment, fourier_component, largest, phase_error,  # noqa: E402
                  pick_code, power_law, read_table, spur_dbc, zero_crossing)

CASES = os.path.join(os.path.dirname(__file__), "cases")

F_REF  = 25e6
PERIOD = 1 / F_REF


def uneven_time(stop, seed=3, count=4000):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, size=count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


# ------------------------------------------------------------------------------
# Charge
# ------------------------------------------------------------------------------

def test_charge_of_a_pulse():
    # 2 uA for 300 ps inside a 0.1 uA leak: 0.6 fC plus 4 fC of leak over 40 ns
    time = np.linspace(0, 40e-9, 40001)
    current = np.full_like(time, 0.1e-6)
    current[(time >= 10e-9) & (time < 10.3e-9)] += 2e-6
    assert charge(time, current, 0, 40e-9) == pytest.approx(4.6e-15, rel=1e-3)
    assert charge(time, -current, 0, 40e-9) == pytest.approx(-4.6e-15, rel=1e-3)


def test_charge_window_is_clipped_exactly():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 1.0, 2.0, 3.0])
    assert charge(time, current, 0.5, 2.5) == pytest.approx(3.0)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 4.0), (2.0, 1.0)])
def test_charge_window_outside_or_empty_fails(start, stop):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        charge(time, time, start, stop)


def test_charge_garbled_input_fails():
    with pytest.raises(MeasureError):
        charge([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.0, 1.0)
    with pytest.raises(MeasureError):
        charge([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0], 0.0, 1.0)
    with pytest.raises(MeasureError):
        charge([0.0, 1.0], [0.0, 1.0, 2.0], 0.0, 1.0)


# ------------------------------------------------------------------------------
# Zero crossing of net charge
# ------------------------------------------------------------------------------

def piecewise(offsets, zero, up=3.0e-6, down=2.0e-6):
    """Net charge with the up current beyond zero offset and the down current below."""
    offsets = np.asarray(offsets)
    base = -up * zero if zero > 0 else -down * zero
    return base + np.where(offsets > 0, up * offsets, down * offsets)


@pytest.mark.parametrize("zero", [37e-12, -52e-12, 0.0])
def test_zero_crossing_known_answer(zero):
    offsets = [-150e-12, 0.0, 150e-12]
    assert zero_crossing(offsets, piecewise(offsets, zero)) == pytest.approx(zero, abs=1e-15)


def test_zero_crossing_order_of_points_does_not_matter():
    offsets = np.array([150e-12, -150e-12, 0.0])
    charges = piecewise(offsets, 61e-12)
    assert zero_crossing(offsets, charges) == pytest.approx(61e-12, abs=1e-15)


def test_zero_crossing_extrapolates_four_spans_at_most():
    offsets = [-150e-12, 0.0, 150e-12]
    assert zero_crossing(offsets, piecewise(offsets, 240e-12)) == pytest.approx(240e-12, abs=1e-15)
    assert zero_crossing(offsets, piecewise(offsets, -200e-12)) == pytest.approx(-200e-12, abs=1e-15)
    assert zero_crossing(offsets, piecewise(offsets, 1.3e-9)) == pytest.approx(1.3e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        zero_crossing(offsets, piecewise(offsets, 1.4e-9))


def test_zero_crossing_sign_follows_the_charge():
    # Negative charge at zero offset needs a later divider edge
    offsets = [-150e-12, 0.0, 150e-12]
    assert zero_crossing(offsets, [-0.5e-15, -0.1e-15, 0.35e-15]) > 0
    assert zero_crossing(offsets, [-0.35e-15, 0.1e-15, 0.5e-15]) < 0


def test_zero_crossing_swapped_sign_fails():
    offsets = [-150e-12, 0.0, 150e-12]
    with pytest.raises(MeasureError):
        zero_crossing(offsets, -piecewise(offsets, 20e-12))


@pytest.mark.parametrize("offsets, charges", [
    ([], []),
    ([0.0], [1e-15]),
    ([0.0, 1e-12], [1e-15]),
    ([0.0, 0.0], [-1e-15, 1e-15]),
    ([0.0, float("nan")], [-1e-15, 1e-15]),
    ([-1e-12, 0.0, 1e-12], [-1e-15, 2e-15, 1e-15]),
])
def test_zero_crossing_garbled_input_fails(offsets, charges):
    with pytest.raises(MeasureError):
        zero_crossing(offsets, charges)


# ------------------------------------------------------------------------------
# Fourier component at the reference rate
# ------------------------------------------------------------------------------

def test_fourier_component_known_answer():
    time = uneven_time(2 * PERIOD)
    wave = 5e-6 + 30e-9 * np.cos(2 * np.pi * F_REF * time + 0.7) \
        + 80e-9 * np.sin(2 * np.pi * 2 * F_REF * time)
    value = fourier_component(time, wave, F_REF, 0.25 * PERIOD, 1.25 * PERIOD)
    assert value == pytest.approx(30e-9, rel=2e-3)


def test_fourier_component_removes_linear_drift():
    time = uneven_time(2 * PERIOD)
    wave = 40e-9 * np.sin(2 * np.pi * F_REF * time) + 3e-6 + 2e-6 * time / PERIOD
    value = fourier_component(time, wave, F_REF, 0.5 * PERIOD, 1.5 * PERIOD)
    assert value == pytest.approx(40e-9, rel=2e-3)


def test_fourier_component_of_an_exponential_pulse_train():
    # Kick of 1 at every period decaying with tau: a_1 = 2 (tau/T) / |1 + j w tau|
    tau = 0.6 * PERIOD
    time = np.linspace(0, 3 * PERIOD, 30001)
    phase = np.mod(time, PERIOD)
    wave = np.exp(-phase / tau) / (1 - np.exp(-PERIOD / tau))
    value = fourier_component(time, wave, F_REF, PERIOD, 2 * PERIOD)
    omega = 2 * np.pi * F_REF
    assert value == pytest.approx(2 * (tau / PERIOD) / abs(1 + 1j * omega * tau), rel=2e-3)


def test_fourier_component_needs_whole_periods():
    time = uneven_time(2 * PERIOD)
    with pytest.raises(MeasureError):
        fourier_component(time, np.cos(2 * np.pi * F_REF * time), F_REF, 0.0, 0.7 * PERIOD)
    with pytest.raises(MeasureError):
        fourier_component(time, np.cos(2 * np.pi * F_REF * time), F_REF, 0.5 * PERIOD, 2.5 * PERIOD)
    with pytest.raises(MeasureError):
        fourier_component(time, np.cos(2 * np.pi * F_REF * time), 0.0, 0.0, PERIOD)


def test_fourier_component_garbled_input_fails():
    time = uneven_time(2 * PERIOD)
    wave = np.cos(2 * np.pi * F_REF * time)
    wave[100] = np.inf
    with pytest.raises(MeasureError):
        fourier_component(time, wave, F_REF, 0.0, PERIOD)
    with pytest.raises(MeasureError):
        fourier_component(time[::-1], wave, F_REF, 0.0, PERIOD)


# ------------------------------------------------------------------------------
# Spur
# ------------------------------------------------------------------------------

def test_spur_known_answer():
    # 5e11 Hz/A * 100 nA = 50 kHz peak deviation, beta/2 = 1e-3, -60 dBc
    assert spur_dbc(5e11, 100e-9, F_REF) == pytest.approx(-60.0, abs=1e-9)
    assert spur_dbc(5e11, -100e-9, F_REF) == pytest.approx(-60.0, abs=1e-9)
    assert spur_dbc(1e12, 100e-9, F_REF) == pytest.approx(-60.0 + 20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("k_ico, current", [(0.0, 1e-7), (-5e11, 1e-7), (5e11, 0.0),
                                            (float("nan"), 1e-7), (5e11, float("inf")), ("5e11", 1e-7)])
def test_spur_bad_input_fails(k_ico, current):
    with pytest.raises(MeasureError):
        spur_dbc(k_ico, current, F_REF)


# ------------------------------------------------------------------------------
# Worst case and band codes
# ------------------------------------------------------------------------------

def test_largest_magnitude_in_both_orders():
    assert largest([12e-12, -40e-12]) == pytest.approx(40e-12)
    assert largest([-40e-12, 12e-12]) == pytest.approx(40e-12)
    assert largest([40e-12, -12e-12]) == pytest.approx(40e-12)
    with pytest.raises(MeasureError):
        largest([])
    with pytest.raises(MeasureError):
        largest([1e-12, float("nan")])


def test_pick_code_is_the_highest_centre_below_target():
    centres = {code: 300e6 * (1 + code / 15) ** 0.8 for code in range(64)}
    code = pick_code(centres.get, 800e6)
    assert centres[code] < 800e6 <= centres[code + 1]
    assert pick_code(lambda code: 900e6, 800e6) == 0
    assert pick_code(lambda code: 500e6, 800e6) == 63


def test_power_law_interpolation_is_exact_for_a_power_law():
    law = {code: 300e6 * (15 + code) ** 0.8 / 15 ** 0.8 for code in (0, 40)}
    assert power_law(law, 28) == pytest.approx(300e6 * (43 / 15) ** 0.8, rel=1e-9)
    assert power_law(law, 50) == pytest.approx(300e6 * (65 / 15) ** 0.8, rel=1e-9)


# ------------------------------------------------------------------------------
# A whole charge run from a waveform file
# ------------------------------------------------------------------------------

def charge_wave(path, zero, vdd=1.8, offsets=(0.0, 0.0, 150e-12, 150e-12)):
    """Clocks and pump current of a charge run whose net charge is zero at zero."""
    ref = [10e-9 + k * PERIOD for k in range(len(offsets))]
    div = [edge + offset for edge, offset in zip(ref, offsets)]
    time = np.arange(0, ref[-1] + 0.8 * PERIOD, 5e-12)
    clock = {}
    for name, rises in (("ref", ref), ("div", div)):
        wave = np.zeros_like(time)
        for rise in rises:
            wave += vdd * np.clip((time - rise) / 50e-12, 0, 1)
            wave -= vdd * np.clip((time - rise - PERIOD / 2) / 50e-12, 0, 1)
        clock[name] = wave
    current = np.zeros_like(time)
    for rise, offset in zip(ref, offsets):
        net = piecewise([offset], zero)[0]
        current[(time >= rise + 1e-9) & (time < rise + 2e-9)] += net / 1e-9
    with open(path, "w") as handle:
        handle.write("time v(ref_clk) v(div_clk) i(vfine)\n")
        np.savetxt(handle, np.column_stack([time, clock["ref"], clock["div"], current]))
    return {"file": path, "ref": ref, "div": div}


@pytest.mark.parametrize("zero, side", [(45e-12, 150e-12), (-70e-12, -150e-12),
                                        (260e-12, 150e-12), (-20e-12, -150e-12)])
def test_phase_error_from_a_charge_run(tmp_path, zero, side):
    run = charge_wave(tmp_path / "charge.txt", zero, offsets=(0.0, 0.0, side, side))
    found, detail = phase_error(run, 1.8)
    assert found == pytest.approx(zero, abs=0.5e-12)
    assert detail["settling"] < 0.01e-15


def test_phase_error_with_three_offsets(tmp_path):
    offsets = (-150e-12, -150e-12, 0.0, 0.0, 150e-12, 150e-12)
    run = charge_wave(tmp_path / "charge.txt", -52e-12, offsets=offsets)
    assert phase_error(run, 1.8)[0] == pytest.approx(-52e-12, abs=0.5e-12)


@pytest.mark.parametrize("zero, side", [(45e-12, -150e-12), (-70e-12, 150e-12)])
def test_phase_error_on_the_wrong_side_fails(tmp_path, zero, side):
    run = charge_wave(tmp_path / "charge.txt", zero, offsets=(0.0, 0.0, side, side))
    with pytest.raises(MeasureError):
        phase_error(run, 1.8)


def test_phase_error_with_a_missing_edge_fails(tmp_path):
    run = charge_wave(tmp_path / "charge.txt", 45e-12)
    run["ref"] = run["ref"] + [run["ref"][-1] + PERIOD]
    with pytest.raises(MeasureError):
        phase_error(run, 1.8)


def test_read_table_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", ["v(clk)"])
    garbled = os.path.join(CASES, "wrdata_garbled.txt")
    with pytest.raises(MeasureError):
        read_table(garbled, ["v(clk)"])
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("time v(a)\n0 1\n1 2\n2 3\n")
    with pytest.raises(MeasureError):
        read_table(wrong, ["v(clk)"])


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("switch, seed, sample", [("1", "7", True), ("0", "7", False),
                                                  ("1", "", False)])
def test_environment_marks_a_mismatch_sample(tmp_path, monkeypatch, switch, seed, sample):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.param MC_MM_SWITCH={switch}\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    env = environment()
    assert env["sample"] is sample
    assert env["vdd"] == pytest.approx(1.8)


def test_charge_run_schedules_both_sides(tmp_path):
    from pump import SIDE, charge_run, clock_points, pump_deck
    env = {"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "vdd": 1.8}
    run = charge_run(env, 3, 0.0, 0.9, "t")
    ref, late, early = (np.array(run[key]) for key in ("ref", "div", "early"))
    assert np.allclose(late - ref, [0, 0, SIDE, SIDE], rtol=0, atol=1e-15)
    assert np.allclose(early - ref, [0, 0, -SIDE, -SIDE], rtol=0, atol=1e-15)
    start, stop = run["window"]
    assert start < ref[1] < stop < early[2]
    corners = list(zip(run["div"], run["early"]))
    shapes = [clock_points(1.8, run[key], (), corners).split() for key in ("div", "early")]
    assert shapes[0][0::2] == shapes[1][0::2]
    assert shapes[0][1::2] != shapes[1][1::2]
    deck = pump_deck(env, "test", [run], 100)
    assert deck.count("stop when time") == 1 and "if aligned0 < 0" in deck
    assert deck.index("resume") < deck.index("wrdata")
