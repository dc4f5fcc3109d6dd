# ==============================================================================
# test_model.py            Known-answer tests of the edge-by-edge loop model
# ==============================================================================

import dataclasses
import math
import os
import time

import numpy as np
import pytest

from calring.model import (Loop, LoopParameters, ModelError, ParameterError, centre_currents,
                           step_response)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def load(name):
    return LoopParameters.from_json(os.path.join(CASES, f"model_{name}.json"))


@pytest.fixture(scope="module")
def typical():
    return load("typical")


def constant_loop(parameters, code, n, seed=0):
    """A running loop with the pumps off and vint at its preset."""
    loop = Loop(parameters, seed=seed)
    loop.set_controls(0.0, core_en=1, code=code, n=n, int_preset=1, pump_en=0)
    return loop


def rises(events):
    return [event.time for event in events if event.kind == "div_clk" and event.value == 1]


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_json_round_trip(typical, tmp_path):
    path = tmp_path / "parameters.json"
    typical.to_json(path)
    again = LoopParameters.from_json(path)
    assert again.to_dict() == typical.to_dict()
    assert again.noise[0].name == "dac"


@pytest.mark.parametrize("name, message", [("missing", "c_i"), ("garbled", "NaN")])
def test_broken_case_fails(name, message):
    with pytest.raises(ParameterError, match=message):
        load(name)


@pytest.mark.parametrize("field, value, message", [
    ("r_p", float("nan"), "r_p is not finite"),
    ("c_r", -1e-12, "c_r must be positive"),
    ("f_ref", "25e6", "f_ref is not a number"),
    ("centre_current", [1e-3] * 63, "63 values"),
    ("pump_p_current", [1e-5] * 63 + [float("inf")], "not finite"),
    ("ring_frequency", [1e9] * 20, "increasing"),
    ("vint_preset", 1.5, "outside"),
    ("divider_latency", 2.5, "whole number"),
    ("label", "", "label"),
    ("int_offset", [-0.1, 0.0, 0.1], "span vint_min"),
])
def test_bad_field_fails(typical, field, value, message):
    data = typical.to_dict()
    data[field] = value
    with pytest.raises(ParameterError, match=message):
        LoopParameters.from_dict(data)


def test_unknown_field_fails(typical):
    data = typical.to_dict()
    data["r_q"] = 1.0
    with pytest.raises(ParameterError, match="unknown field r_q"):
        LoopParameters.from_dict(data)


def test_noise_unit_must_match_point(typical):
    data = typical.to_dict()
    data["noise"][0]["unit"] = "V^2/Hz"
    with pytest.raises(ParameterError, match="unit"):
        LoopParameters.from_dict(data)


def test_centre_currents_from_bits():
    currents = centre_currents(1e-4, [1e-6 * 2 ** bit for bit in range(6)])
    assert currents[0] == pytest.approx(1e-4)
    assert currents[1] == pytest.approx(1.01e-4)
    assert currents[32] == pytest.approx(1.32e-4)
    assert currents[63] == pytest.approx(1.63e-4)
    with pytest.raises(ParameterError):
        centre_currents(1e-4, [1e-6] * 5)


def test_ring_gain_of_a_power_law(typical):
    # The typical case's ring is f = 512 MHz (I / 1 mA)^0.8
    current = 1.3e-3
    assert typical.ring_at(current) == pytest.approx(512e6 * 1.3 ** 0.8, rel=1e-9)
    assert typical.gamma(current) == pytest.approx(0.8, rel=1e-9)
    assert typical.k_ico(current) == pytest.approx(0.8 * typical.ring_at(current) / current,
                                                   rel=1e-9)


def test_band_table_known_answers():
    slow = load("slow")
    assert slow.band_table()[63] == pytest.approx(1134.6e6, rel=1e-6)
    fast = load("fast")
    assert fast.band_table()[0] == pytest.approx(424e6, rel=1e-6)
    low, high = slow.fine_limits()
    assert (low, high) == pytest.approx((-0.35, 0.35))
    # v2i_i gives 0.7 mS, so the top of the fine range is 245 uA above the centre
    top = slow.ring_at(slow.ring_current_at(63) + 0.245e-3)
    assert slow.band_table(high)[63] == pytest.approx(top, rel=1e-9)
    assert np.all(np.diff(slow.band_table()) > 0)


def test_vint_offset_for_inverts_the_band(typical):
    offset = typical.vint_offset_for(44, 800e6)
    assert typical.ring_at(typical.ring_current_at(44, offset)) == pytest.approx(800e6, rel=1e-6)
    with pytest.raises(ModelError, match="not 800.0 MHz"):
        typical.vint_offset_for(0, 800e6)


# ------------------------------------------------------------------------------
# Divider and counts
# ------------------------------------------------------------------------------

def window_count(parameters, code, n, window, seed=0):
    period = 1 / parameters.f_ref
    loop = constant_loop(parameters, code, n, seed)
    opening = 10 * period
    loop.advance(opening, [k * period for k in range(1, 11)])
    loop.restart_divider(opening)
    closing = opening + window * period
    events = loop.advance(closing, [opening + k * period for k in range(1, window + 1)])
    return len(rises(events))


@pytest.mark.parametrize("window", [32, 64])
@pytest.mark.parametrize("n", [16, 32, 48])
def test_search_count_is_floor_of_ratio(typical, n, window):
    latency = typical.divider_latency
    bands = typical.band_table()
    checked = 0
    for code in range(0, 64, 3):
        ratio = window * bands[code] / n / typical.f_ref
        count = window_count(typical, code, n, window, seed=code)
        if ratio % 1 > (latency + 1) / n:
            assert count == math.floor(ratio), f"code {code}"
            checked += 1
        else:
            # Within the restart latency the last edge falls after the window
            assert count in (math.floor(ratio) - 1, math.floor(ratio)), f"code {code}"
    assert checked > 10


def test_restart_latency_costs_the_last_edge():
    # A ring at 32.5 f_ref puts 32 * 32 + 16 ring edges in the window, so the
    # count is 32 with a latency of 2 and 31 with a latency of 17
    parameters = load("typical")
    frequency = (32 * 32 + 16) / 32 * parameters.f_ref
    scale = frequency / parameters.band_table()[44]
    table = [value * scale for value in parameters.ring_frequency]
    short = dataclasses.replace(parameters, ring_frequency=table)
    long = dataclasses.replace(parameters, ring_frequency=table, divider_latency=17)
    assert window_count(short, 44, 32, 32) == 32
    assert window_count(long, 44, 32, 32) == 31


def test_divider_period_and_duty(typical):
    loop = constant_loop(typical, 20, 24)
    events = loop.advance(2e-6, [k * 40e-9 for k in range(1, 51)])
    period = 24 / typical.band_table()[20]
    times = rises(events)
    assert np.allclose(np.diff(times), period, rtol=1e-9)
    falls = [event.time for event in events if event.kind == "div_clk" and event.value == 0]
    high = [fall - rise for rise, fall in zip(times, [f for f in falls if f > times[0]])]
    assert np.allclose(high, 12 / typical.band_table()[20], rtol=1e-9)


def test_new_n_taken_at_the_cycle_boundary(typical):
    loop = constant_loop(typical, 30, 32)
    first = rises(loop.advance(1e-6))
    loop.set_controls(1e-6, n=20)
    after = rises(loop.advance(2e-6))
    ring = 1 / typical.band_table()[30]
    assert after[0] - first[-1] == pytest.approx(32 * ring, rel=1e-9)
    assert after[1] - after[0] == pytest.approx(20 * ring, rel=1e-9)


def test_restart_takes_new_n_at_once(typical):
    loop = constant_loop(typical, 30, 32)
    loop.advance(1e-6)
    loop.set_controls(1e-6, n=20)
    loop.restart_divider(1e-6)
    after = rises(loop.advance(2e-6))
    ring = 1 / typical.band_table()[30]
    assert after[0] - 1e-6 <= (20 + typical.divider_latency) * ring * (1 + 1e-9)
    assert after[0] - 1e-6 > (19 + typical.divider_latency) * ring


def test_seeded_start_phase(typical):
    first = rises(constant_loop(typical, 30, 32, seed=5).advance(1e-6))
    again = rises(constant_loop(typical, 30, 32, seed=5).advance(1e-6))
    other = rises(constant_loop(typical, 30, 32, seed=6).advance(1e-6))
    assert first == again
    assert first[0] != other[0]


def test_ring_stops_without_core_en(typical):
    loop = Loop(typical)
    assert loop.advance(1e-6, [k * 40e-9 for k in range(1, 26)]) == []
    loop.set_controls(1e-6, core_en=1)
    assert len(rises(loop.advance(2e-6))) > 10
    loop.set_controls(2e-6, core_en=0)
    assert rises(loop.advance(3e-6)) == []
    assert loop.state()["div_clk"] == 0


# ------------------------------------------------------------------------------
# Detector and loop
# ------------------------------------------------------------------------------

def locked_run(parameters, offset, cycles, code=44, n=32):
    period = 1 / parameters.f_ref
    loop = Loop(parameters)
    loop.place_in_lock(0.0, code, n)
    events = loop.advance((cycles + 0.5) * period, [k * period + offset for k in range(1, cycles + 1)])
    return loop, events


def test_locked_loop_stays_at_zero_error(typical):
    loop, events = locked_run(typical, 0.0, 50)
    errors = [error for _, error in loop.comparisons()]
    assert len(errors) == 50
    assert max(abs(error) for error in errors) < 1e-12
    assert [event for event in events if event.kind == "wide"] == []
    assert loop.frequency() == pytest.approx(800e6, rel=1e-6)


@pytest.mark.parametrize("offset", [2e-9, -2e-9])
def test_phase_step_sign_and_settling(typical, offset):
    # A late reference edge means the divider leads: negative error, ring slowed
    loop, events = locked_run(typical, offset, 300)
    errors = [error for _, error in loop.comparisons()]
    # An early reference starts the up pulse 2 ns ahead, so the ring gains a little
    assert errors[0] == pytest.approx(-offset, abs=5e-12)
    assert np.sign(errors[1] - errors[0]) == np.sign(offset)
    assert abs(errors[-1]) < 5e-12
    wide = [event.value for event in events if event.kind == "wide"]
    assert wide[:2] == [1, 0]
    assert loop.frequency() == pytest.approx(800e6, rel=1e-5)


def test_wide_is_set_at_the_end_of_the_pulse(typical):
    # The divider edge at 40 ns opens a dn pulse that ends 0.2 ns after the reference
    loop, events = locked_run(typical, 2e-9, 3)
    wide = [event for event in events if event.kind == "wide"]
    assert wide[0].value == 1
    assert wide[0].time == pytest.approx(40e-9 + 2e-9 + typical.pfd_reset_width, abs=1e-15)


def test_pumps_off_clear_wide(typical):
    loop, events = locked_run(typical, 2e-9, 1)
    assert loop.state()["wide"] == 1
    stop = loop.time
    loop.set_controls(stop, pump_en=0)
    events = loop.advance(stop + 1e-9)
    assert [(event.time, event.value) for event in events if event.kind == "wide"] == [(stop, 0)]


def test_small_error_is_not_wide(typical):
    # 0.5 ns of error and 0.2 ns of reset make 0.7 ns, under the 1 ns threshold
    loop, events = locked_run(typical, 0.5e-9, 20)
    assert [event for event in events if event.kind == "wide"] == []


def test_pumps_off_hold_the_frequency(typical):
    loop = Loop(typical)
    loop.place_in_lock(0.0, 44, 32)
    loop.set_controls(0.0, pump_en=0)
    loop.advance(1e-6, [k * 40e-9 + 3e-9 for k in range(1, 25)])
    assert loop.comparisons() == []
    assert loop.frequency() == pytest.approx(800e6, rel=1e-9)


def test_preset_holds_vint(typical):
    loop = Loop(typical)
    loop.place_in_lock(0.0, 44, 32)
    loop.set_controls(0.0, int_preset=1)
    loop.advance(2e-6, [k * 40e-9 + 3e-9 for k in range(1, 50)])
    assert loop.state()["vint"] == pytest.approx(typical.vint_preset)


def test_vint_stops_at_its_limits(typical):
    # A reference far too fast for the band drives vint to its upper limit
    loop = Loop(typical)
    loop.place_in_lock(0.0, 44, 32)
    period = 1 / 40e6
    loop.advance(20e-6, [k * period for k in range(1, int(20e-6 / period))])
    assert loop.state()["vint"] == pytest.approx(typical.vint_max, abs=1e-12)


def test_refused_inputs(typical):
    loop = Loop(typical)
    loop.advance(1e-6)
    with pytest.raises(ModelError):
        loop.set_controls(0.5e-6, code=3)
    with pytest.raises(ModelError):
        loop.set_controls(2e-6, code=64)
    with pytest.raises(ModelError):
        loop.set_controls(2e-6, pump_en=2)
    with pytest.raises(ModelError):
        loop.advance(2e-6, [1.5e-6, 1.2e-6])
    with pytest.raises(ModelError):
        loop.advance(2e-6, [2.5e-6])
    with pytest.raises(ModelError):
        loop.advance(0.5e-6)
    with pytest.raises(ModelError):
        Loop({"f_ref": 25e6})


def test_copy_is_independent(typical):
    loop, _ = locked_run(typical, 1e-9, 10)
    trial = loop.copy()
    trial.advance(1e-6, [0.5e-6])
    assert loop.time < trial.time
    assert len(loop.comparisons()) == 10


def test_long_run_is_fast(typical):
    start = time.process_time()
    locked_run(typical, 2e-9, 1500)
    assert time.process_time() - start < 3.0


# ------------------------------------------------------------------------------
# Step of N
# ------------------------------------------------------------------------------

def test_step_response(typical):
    response = step_response(typical, 32, 31, step_time=1e-6, code=44)
    period = 1 / typical.f_ref

    # The first edge counted with 31 comes 31 ring cycles after the last with 32
    assert response.step_time == pytest.approx(1e-6 - period / 32, abs=1e-12)
    before = response.frequency[response.time < response.step_time - period]
    assert np.allclose(before, 800e6, rtol=1e-6)
    assert response.frequency[-1] == pytest.approx(775e6, rel=1e-4)

    # Undershoot below 775 MHz, then the window ends inside +-2.5 MHz
    assert response.frequency.min() < 775e6 - 2.5e6
    after = response.time > response.window_end
    assert np.all(np.abs(response.frequency[after] - 775e6) <= 2.5e6)
    assert 1e-6 < response.window_end - response.step_time < 3e-6


def test_step_response_up(typical):
    response = step_response(typical, 31, 32, step_time=1e-6, code=44)
    assert response.frequency[-1] == pytest.approx(800e6, rel=1e-4)
    assert response.frequency.max() > 800e6 + 2.5e6


def test_step_response_refuses_an_early_step(typical):
    with pytest.raises(ModelError):
        step_response(typical, 32, 31, step_time=20e-9, code=44)


def test_step_response_follows_the_linear_loop(typical):
    # Mean frequency of each reference cycle against L/(1+L) stepped by -f_ref
    from calring.linear import LinearLoop

    response = step_response(typical, 32, 31, step_time=1e-6, code=44, stop=4e-6)
    period = 1 / typical.f_ref
    step = 1 / 64 * period
    frequency = np.fft.rfftfreq(2 ** 16, step)
    frequency[0] = 1.0
    closed = LinearLoop(typical, 32, 44).closed_loop(frequency)
    closed[0] = 1.0
    settled = np.cumsum(np.fft.irfft(closed, 2 ** 16))
    times = np.arange(2 ** 16) * step

    window = (response.time > response.step_time + 0.3e-6) & (response.time < 3.5e-6)
    for end, value in zip(response.time[window], response.frequency[window]):
        inside = np.linspace(end - period, end, 65) - response.step_time
        expected = 800e6 - typical.f_ref * np.interp(inside, times, settled, left=0).mean()
        assert value == pytest.approx(expected, abs=1.5e6)


def test_unmeasured_ring_noise_round_trip(typical, tmp_path):
    quiet = dataclasses.replace(typical, ring_noise_1mhz=None, ring_flicker_corner=None, noise=[])
    path = tmp_path / "parameters.json"
    quiet.to_json(path)
    assert LoopParameters.from_json(path).ring_noise_1mhz is None


def test_half_measured_ring_noise_fails(typical):
    with pytest.raises(ParameterError, match="both"):
        dataclasses.replace(typical, ring_noise_1mhz=None)
