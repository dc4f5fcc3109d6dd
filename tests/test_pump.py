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
                  pick_code, power_law, read_table, ring_frequency, spur_dbc, zero_crossing)

CASES = os.path.join(os.path.dirname(__file__), "cases")

F_REF  = 25e6
PERIOD = 1 / F_REF


def uneven_time(stop, seed=3, count=4000):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, size=count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


# ------------------------------------------------------------------------------
# Ring runs
# ------------------------------------------------------------------------------

def write_ring(path, f, stop, step=25e-12, vring=0.9110, vdd=1.8):
    time = np.arange(0.0, stop, step)
    phase = (time - 0.3e-9) * f
    clk = np.where((phase >= 0) & (phase % 1 < 0.5), vdd, 0.0)
    with open(path, "w") as handle:
        handle.write("time v(clk) v(vring)\n")
        np.savetxt(handle, np.column_stack([time, clk, np.full_like(time, vring)]), fmt="%.9e")


def test_ring_frequency_and_vring_on_a_coarse_grid(tmp_path):
    # Window ends fall between samples, where a sum over the samples inside reads low
    write_ring(tmp_path / "ring.txt", 812.3e6, 12e-9)
    value = ring_frequency(tmp_path / "ring.txt", 1.8)
    assert value["f"] == pytest.approx(812.3e6, rel=2e-3)
    assert value["vring"] == pytest.approx(0.9110, rel=1e-9)


def test_ring_run_too_short_asks_again(tmp_path):
    write_ring(tmp_path / "short.txt", 812.3e6, 4e-9)
    assert ring_frequency(tmp_path / "short.txt", 1.8) is None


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

def charge_wave(path, zero, vdd=1.8, offsets=(0.0, 0.0, 150e-12, 150e-12), skew=0.0):
    """Clocks and pump current of a charge run whose net charge is zero at zero.

    skew delays the divider clock at the detector against its source, as a
    mismatched input buffer does.
    """
    ref = [10e-9 + k * PERIOD for k in range(len(offsets))]
    div = [edge + offset for edge, offset in zip(ref, offsets)]
    seen = [edge + skew for edge in div]
    time = np.arange(0, ref[-1] + 0.8 * PERIOD, 5e-12)
    clock = {}
    for name, rises in (("ref", ref), ("div", seen)):
        wave = np.zeros_like(time)
        for rise in rises:
            wave += vdd * np.clip((time - rise) / 50e-12, 0, 1)
            wave -= vdd * np.clip((time - rise - PERIOD / 2) / 50e-12, 0, 1)
        clock[name] = wave
    current = np.zeros_like(time)
    for rise, offset in zip(ref, offsets):
        net = piecewise([offset + skew], zero)[0]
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


@pytest.mark.parametrize("zero, side, skew", [(45e-12, 150e-12, 12e-12), (-70e-12, -150e-12, -9e-12),
                                              (-130e-12, -150e-12, -20e-12)])
def test_phase_error_source_zero_takes_out_the_buffer_skew(tmp_path, zero, side, skew):
    # Detector offset = source offset + skew, so the sources must sit at zero - skew
    run = charge_wave(tmp_path / "charge.txt", zero, offsets=(0.0, 0.0, side, side), skew=skew)
    found, detail = phase_error(run, 1.8)
    assert found == pytest.approx(zero, abs=0.5e-12)
    assert detail["source"] == pytest.approx(zero - skew, abs=0.5e-12)


def test_phase_error_source_zero_reads_the_side_from_the_waveform(tmp_path):
    # The deck picked the early variant; the run lists both
    run = charge_wave(tmp_path / "charge.txt", -60e-12, offsets=(0.0, 0.0, -150e-12, -150e-12), skew=-7e-12)
    run["early"] = list(run["div"])
    run["div"] = [edge + offset for edge, offset in zip(run["ref"], (0.0, 0.0, 150e-12, 150e-12))]
    found, detail = phase_error(run, 1.8)
    assert found == pytest.approx(-60e-12, abs=0.5e-12)
    assert detail["source"] == pytest.approx(-53e-12, abs=0.5e-12)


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


# ------------------------------------------------------------------------------
# Spur settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, settled", [
    ((31.3e-9, 32.3e-9), True),
    ((32.3e-9, 31.3e-9), True),
    ((11.66e-9, 7.475e-9), False),
    ((7.475e-9, 11.66e-9), False),
    ((20e-9, 40e-9), False),
    ((40e-9, 20e-9), False),
    ((22.5e-9, 20.0e-9), True),
    ((20.0e-9, 23.4e-9), True),
    ((24.0e-9, 20.0e-9), False),
])
def test_spur_settled_judges_the_last_two_cycles(values, settled):
    from pump import spur_settled
    assert spur_settled(values) is settled


@pytest.mark.parametrize("values", [(), (30e-9,), (30e-9, 31e-9, 32e-9), (30e-9, float("nan")),
                                    (0.0, 30e-9), (-30e-9, -30e-9)])
def test_spur_settled_garbled_input_fails(values):
    from pump import spur_settled
    with pytest.raises(MeasureError):
        spur_settled(values)


def test_spur_runs_longer_until_settled(tmp_path, monkeypatch):
    import pump
    readings = iter([([11.66e-9, 7.475e-9], -1e-12, 0.0), ([7.5e-9, 7.6e-9], -1e-12, 0.0)])
    lengths = []
    monkeypatch.setattr(pump, "simulate", lambda env, name, text, outputs: None)
    monkeypatch.setattr(pump, "spur_current", lambda run, vdd: (lengths.append(len(run["ref"])), next(readings))[1])
    env = {"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "vdd": 1.8}
    point = {"code": 28, "fine": 0.02, "vring": 1.0}
    found = pump.spur(env, point, -1e-12)
    assert lengths == [4, 8] and found["cycles"] == 8
    assert found["current"] == pytest.approx(7.6e-9)


def test_spur_that_never_settles_fails(tmp_path, monkeypatch):
    import pump
    lengths = []
    monkeypatch.setattr(pump, "simulate", lambda env, name, text, outputs: None)
    monkeypatch.setattr(pump, "spur_current",
                        lambda run, vdd: (lengths.append(len(run["ref"])), ([10e-9, 20e-9], 0.0, 0.0))[1])
    env = {"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "vdd": 1.8}
    with pytest.raises(MeasureError):
        pump.spur(env, {"code": 28, "fine": 0.02, "vring": 1.0}, 0.0)
    assert lengths == [4, 8, 16]


# ------------------------------------------------------------------------------
# Band search from the corner's codes
# ------------------------------------------------------------------------------

def ring_law(scale):
    """Centre frequency of a code and fine offset, as a ring with power-law DAC."""
    return lambda code, fine: scale * 38.8e6 * (15 + code) ** 0.8 * (1 + 0.6 * fine)


def fake_rings(monkeypatch, law, fail=()):
    import pump
    labels = []

    def ring_runs(env, label, requests, known):
        labels.append(label)
        if label in fail:
            raise MeasureError(f"no steady ring clock in {label}")
        for code, fine, extra in requests:
            known[(code, fine, extra)] = {"f": law(code, fine), "vring": 1.0}

    monkeypatch.setattr(pump, "ring_runs", ring_runs)
    return labels


def true_codes(law):
    from pump import TARGETS
    return {n: pick_code(lambda code: law(code, 0.0), target) for n, target in TARGETS.items()}


def test_search_confirms_the_corner_codes_without_the_probe(monkeypatch):
    import pump
    law = ring_law(1.0)
    codes = true_codes(law)
    monkeypatch.setitem(pump.FIRST_GUESS, "tt", dict(codes))
    labels = fake_rings(monkeypatch, law)
    known = {}
    assert pump.search_codes({}, known, ends=False, corner="tt") == codes
    assert labels == ["first"]
    assert sorted(code for code, fine, extra in known) == sorted([codes[16], codes[16] + 1,
                                                                  codes[32], codes[32] + 1])


def test_decks_skip_the_plain_newton_attempt(tmp_path):
    import pump
    env = {"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "vdd": 1.8}
    ring = pump.ring_deck(env, "first pass 1", [{"code": 28, "fine": 0.0, "extra": 0.0, "fmin": 680e6,
                                                 "fmax": 920e6, "file": tmp_path / "ring.txt"}])
    charge = pump.pump_deck(env, "charge", [pump.charge_run(env, 28, 0.0, 1.0, "n32_mid")], pump.HOLD_OHMS)
    for deck in (ring, charge):
        assert ".option method=trap klu noopiter\n" in deck


@pytest.mark.parametrize("scale", [0.93, 1.08])
def test_search_moves_off_a_wrong_corner_code(monkeypatch, scale):
    import pump
    law = ring_law(scale)
    codes = true_codes(law)
    assert codes != true_codes(ring_law(1.0))
    monkeypatch.setitem(pump.FIRST_GUESS, "tt", true_codes(ring_law(1.0)))
    labels = fake_rings(monkeypatch, law)
    assert pump.search_codes({}, {}, ends=False, corner="tt") == codes
    assert labels[0] == "first" and "probe" not in labels


def test_search_runs_the_probe_for_an_unknown_corner(monkeypatch):
    import pump
    law = ring_law(1.0)
    labels = fake_rings(monkeypatch, law)
    assert pump.search_codes({}, {}, ends=False, corner="nokit") == true_codes(law)
    assert labels[0] == "probe"


def test_search_falls_back_to_the_probe_when_the_first_bracket_fails(monkeypatch):
    import pump
    law = ring_law(1.0)
    monkeypatch.setitem(pump.FIRST_GUESS, "tt", true_codes(law))
    labels = fake_rings(monkeypatch, law, fail=("first",))
    assert pump.search_codes({}, {}, ends=False, corner="tt") == true_codes(law)
    assert labels[:2] == ["first", "probe"]


def test_search_runs_the_fine_ends_with_the_first_bracket(monkeypatch):
    import pump
    law = ring_law(1.0)
    codes = true_codes(law)
    monkeypatch.setitem(pump.FIRST_GUESS, "tt", dict(codes))
    labels = fake_rings(monkeypatch, law)
    known = {}
    pump.search_codes({}, known, ends=True, corner="tt")
    assert labels == ["first"]
    assert (codes[32], pump.FINE["lo"], 0.0) in known and (codes[32], pump.FINE["hi"], 0.0) in known


def spur_wave(path, amplitude, offset=-8e-12, cycles=4, vdd=1.8, columns=None):
    """Clocks and a converter current with a known 25 MHz component."""
    ref = [10e-9 + k * PERIOD for k in range(cycles)]
    time = np.arange(0, ref[-1] + 0.8 * PERIOD, 20e-12)
    data = {"time": time}
    for name, rises in (("v(ref_clk)", ref), ("v(div_clk)", [edge + offset for edge in ref])):
        wave = np.zeros_like(time)
        for rise in rises:
            wave += vdd * np.clip((time - rise) / 50e-12, 0, 1)
            wave -= vdd * np.clip((time - rise - PERIOD / 2) / 50e-12, 0, 1)
        data[name] = wave
    data["i(vconv)"] = 18e-6 + amplitude * np.cos(2 * np.pi * F_REF * time + 0.4)
    data["i(vfine)"] = np.zeros_like(time)
    names = columns or list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]))
    return {"file": path, "ref": ref}


def test_spur_current_known_answer(tmp_path):
    from pump import spur_current
    run = spur_wave(tmp_path / "spur.txt", 30e-9)
    values, applied, net = spur_current(run, 1.8)
    assert values == pytest.approx([30e-9, 30e-9], rel=2e-3)
    assert applied == pytest.approx(-8e-12, abs=0.2e-12)
    assert net == pytest.approx(0.0, abs=1e-21)


def test_spur_current_with_a_missing_edge_fails(tmp_path):
    from pump import spur_current
    run = spur_wave(tmp_path / "spur.txt", 30e-9)
    run["ref"] = run["ref"] + [run["ref"][-1] + PERIOD]
    with pytest.raises(MeasureError):
        spur_current(run, 1.8)


def test_spur_current_missing_column_fails(tmp_path):
    from pump import spur_current
    run = spur_wave(tmp_path / "spur.txt", 30e-9, columns=["time", "v(ref_clk)", "v(div_clk)", "i(vfine)"])
    with pytest.raises(MeasureError):
        spur_current(run, 1.8)


# ------------------------------------------------------------------------------
# Far zeros run again with a wider side
# ------------------------------------------------------------------------------

def test_far_zero_carries_its_estimate():
    from pump import FarZero
    offsets = [-150e-12, 0.0, 150e-12]
    with pytest.raises(FarZero) as caught:
        zero_crossing(offsets, piecewise(offsets, 1.4e-9))
    assert caught.value.zero == pytest.approx(1.4e-9, rel=1e-6)
    with pytest.raises(FarZero) as caught:
        zero_crossing(offsets, piecewise(offsets, -1.4e-9))
    assert caught.value.zero == pytest.approx(-1.4e-9, rel=1e-6)


def widening(monkeypatch, zeros):
    """Fake phase_error that reads the zero of each run from its side."""
    import pump
    sides, decks = [], []

    def phase_error(run, vdd):
        side = run["div"][-1] - run["ref"][-1]
        sides.append(side)
        zero = zeros(side) if run["fine"] > 0.3 else -20e-12
        if abs(zero) > 5 * side:
            raise pump.FarZero(zero, "far")
        return zero, {"source": zero}

    monkeypatch.setattr(pump, "phase_error", phase_error)
    monkeypatch.setattr(pump, "simulate", lambda env, name, text, outputs: decks.append(name))
    return sides, decks


def test_far_zero_is_run_again_beyond_its_estimate(tmp_path, monkeypatch):
    import pump
    sides, decks = widening(monkeypatch, lambda side: 1011e-12 if side < 1e-9 else 1020e-12)
    env = {"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "vdd": 1.89}
    runs = [pump.charge_run(env, 2, 0.35, 1.0, "n16_hi"), pump.charge_run(env, 2, 0.0, 1.0, "n16_mid")]
    found = pump.static_errors(env, runs, ["n16_hi", "n16_mid"])
    assert list(found) == ["n16_hi", "n16_mid"]
    assert found["n16_hi"][0] == pytest.approx(1020e-12)
    assert decks == ["charge_n16_hi_wide1"]
    assert sides[-1] == pytest.approx(1.25 * 1011e-12, rel=1e-9)


def test_far_zero_that_stays_far_fails(tmp_path, monkeypatch):
    import pump
    sides, decks = widening(monkeypatch, lambda side: 40 * side)
    env = {"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "vdd": 1.89}
    with pytest.raises(MeasureError):
        pump.static_errors(env, [pump.charge_run(env, 2, 0.35, 1.0, "n16_hi")], ["n16_hi"])
    assert len(decks) <= pump.WIDENINGS


def test_far_zero_beyond_the_widest_side_fails(tmp_path, monkeypatch):
    import pump
    sides, decks = widening(monkeypatch, lambda side: 5e-9)
    env = {"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "vdd": 1.89}
    with pytest.raises(MeasureError):
        pump.static_errors(env, [pump.charge_run(env, 2, 0.35, 1.0, "n16_hi")], ["n16_hi"])
    assert decks == []
