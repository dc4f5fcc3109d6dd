# ==============================================================================
# test_measure.py          Known-answer tests of the frequency counter
# ==============================================================================

import os
import shutil
import subprocess

import numpy as np
import pytest

from calring.measure import (MeasureError, edges, frequency, mean, periods, phase_errors,
                             read_wrdata, worst)

CASES = os.path.join(os.path.dirname(__file__), "cases")

VDD       = 1.8
LEVEL     = 0.9
FREQUENCY = 0.8123e9
PERIOD    = 1.0 / FREQUENCY
DUTY      = 0.30
EDGE      = 20e-12
OFFSET    = 0.37e-9


# ------------------------------------------------------------------------------
# Synthetic clock
# ------------------------------------------------------------------------------

def square_wave(cycles=60, seed=7):
    """Trapezoid clock sampled at random steps of 1 to 8 ps.

    The steps stay below half an edge, so no sample interval that holds a
    crossing also holds a corner and interpolation is exact.
    """
    generator = np.random.default_rng(seed)
    steps = generator.uniform(1e-12, 8e-12, size=int(cycles * PERIOD / 4.5e-12) + 1000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < cycles * PERIOD]
    phase = np.mod(time - OFFSET, PERIOD)
    fall_start = DUTY * PERIOD
    value = np.zeros_like(time)
    value[phase < EDGE] = VDD * phase[phase < EDGE] / EDGE
    value[(phase >= EDGE) & (phase < fall_start)] = VDD
    falling = (phase >= fall_start) & (phase < fall_start + EDGE)
    value[falling] = VDD * (1.0 - (phase[falling] - fall_start) / EDGE)
    return time, value


def expected_edges(time, first):
    times = first + PERIOD * np.arange(-1, int(time[-1] / PERIOD) + 2)
    return times[(times > time[0]) & (times < time[-1])]


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def test_rising_edges_known_answer():
    time, value = square_wave()
    found = edges(time, value, LEVEL, "rise")
    want = expected_edges(time, OFFSET + EDGE / 2)
    assert len(found) == len(want)
    assert np.max(np.abs(found - want)) < 1e-17


def test_falling_edges_known_answer():
    time, value = square_wave()
    found = edges(time, value, LEVEL, "fall")
    want = expected_edges(time, OFFSET + DUTY * PERIOD + EDGE / 2)
    assert len(found) == len(want)
    assert np.max(np.abs(found - want)) < 1e-17


def test_high_time_is_thirty_percent():
    time, value = square_wave()
    rise = edges(time, value, LEVEL, "rise")
    fall = edges(time, value, LEVEL, "fall")
    fall = fall[fall > rise[0]]
    high = fall[:10] - rise[:10]
    assert np.allclose(high, DUTY * PERIOD, rtol=0, atol=1e-17)


def test_frequency_known_answer():
    time, value = square_wave()
    for edge in ("rise", "fall"):
        assert frequency(time, value, LEVEL, edge=edge) == pytest.approx(FREQUENCY, rel=1e-9)


def test_frequency_window():
    time, value = square_wave()
    start = OFFSET + 10.5 * PERIOD
    stop = OFFSET + 20.5 * PERIOD
    assert frequency(time, value, LEVEL, start, stop) == pytest.approx(FREQUENCY, rel=1e-9)
    assert len(periods(time, value, LEVEL, start, stop)) == 9
    with pytest.raises(MeasureError):
        frequency(time, value, LEVEL, start, OFFSET + 12.5 * PERIOD)


def test_periods():
    time, value = square_wave()
    found = periods(time, value, LEVEL, edge="fall")
    assert np.allclose(found, PERIOD, rtol=0, atol=1e-17)


def test_mean_interpolates_its_ends():
    time = np.arange(0, 10.01e-9, 25e-12)
    assert mean(time, np.full_like(time, 1.134), 1.01e-9, 7.99e-9) == pytest.approx(1.134, rel=1e-12)
    assert mean(time, 1e8 * time, 1.01e-9, 7.99e-9) == pytest.approx(0.45, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(7e-9, 7e-9), (8e-9, 7e-9), (1e-9, 11e-9), (-1e-9, 5e-9)])
def test_mean_outside_or_empty_window_raises(start, stop):
    time = np.arange(0, 10.01e-9, 25e-12)
    with pytest.raises(MeasureError):
        mean(time, 1e8 * time, start, stop)


def test_bad_waveforms_raise():
    time, value = square_wave(cycles=5)
    with pytest.raises(MeasureError):
        edges(time, value, LEVEL, "both")
    with pytest.raises(MeasureError):
        edges(time, value, LEVEL, "Rise")
    with pytest.raises(MeasureError):
        edges(time[:-1], value, LEVEL)
    with pytest.raises(MeasureError):
        edges(time[:1], value[:1], LEVEL)
    with pytest.raises(MeasureError):
        edges(time[::-1], value, LEVEL)
    broken = value.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        edges(time, broken, LEVEL)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        frequency(time, flat, LEVEL)


# ------------------------------------------------------------------------------
# Phase error and worst case
# ------------------------------------------------------------------------------

def test_phase_error_sign():
    ref = 1e-9 + 40e-9 * np.arange(20)
    lagging = ref[2:] + 150e-12
    leading = ref[2:] - 80e-12
    found = phase_errors(ref, lagging)
    assert len(found) == 17
    assert np.allclose(found, 150e-12, rtol=0, atol=1e-18)
    found = phase_errors(ref, leading)
    assert len(found) == 18
    assert np.allclose(found, -80e-12, rtol=0, atol=1e-18)


def test_phase_error_picks_nearest_edge():
    ref = 40e-9 * np.arange(1, 6)
    divider = np.sort(np.concatenate((ref - 3e-9, ref + 15e-9)))
    assert np.allclose(phase_errors(ref, divider), -3e-9, rtol=0, atol=1e-18)


def test_phase_error_empty_raises():
    with pytest.raises(MeasureError):
        phase_errors([], [1e-9])
    with pytest.raises(MeasureError):
        phase_errors([1e-9], [])
    with pytest.raises(MeasureError):
        phase_errors([1e-9, 2e-9], [5e-9])


@pytest.mark.parametrize("values, want", [
    ([2.0, -5.0], -5.0),
    ([-5.0, 2.0], -5.0),
    ([5.0, -2.0], 5.0),
    ([-2.0, 5.0], 5.0),
    ([0.1, -0.3, 0.2], -0.3),
])
def test_worst_keeps_sign(values, want):
    assert worst(values) == want


def test_worst_empty_raises():
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, np.nan])


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def test_read_ngspice_file():
    # wrdata_pulse.txt is written by ngspice -b wrdata_pulse.cir in tests/cases
    data = read_wrdata(os.path.join(CASES, "wrdata_pulse.txt"))
    assert list(data) == ["time", "v(clk)", "v(out)"]
    assert len(data["time"]) == 191
    assert frequency(data["time"], data["v(clk)"], LEVEL) == pytest.approx(200e6, rel=1e-9)
    rise = edges(data["time"], data["v(clk)"], LEVEL, "rise")
    fall = edges(data["time"], data["v(clk)"], LEVEL, "fall")
    assert np.allclose(rise, [1.05e-9, 6.05e-9, 11.05e-9, 16.05e-9, 21.05e-9], atol=1e-15)
    assert np.allclose(fall, [2.55e-9, 7.55e-9, 12.55e-9, 17.55e-9], atol=1e-15)


def test_read_selected_names():
    data = read_wrdata(os.path.join(CASES, "wrdata_pulse.txt"), names=["v(out)"])
    assert list(data) == ["time", "v(out)"]
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "wrdata_pulse.txt"), names=["v(clk_n)"])


@pytest.mark.parametrize("name", [
    "wrdata_missing.txt",
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_short_row.txt",
    "wrdata_garbled.txt",
    "wrdata_time_back.txt",
    "wrdata_no_singlescale.txt",
])
def test_bad_files_raise(name):
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, name))


def test_read_non_finite_raises(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time v(clk)\n 0.0 0.0\n 1e-9 nan\n 2e-9 1.8\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_read_what_ngspice_writes(tmp_path):
    # Guards against a change in the wrdata layout of the installed ngspice.
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH")
    deck = tmp_path / "probe.cir"
    deck.write_text("\n".join([
        "wrdata layout probe",
        "V1 clk 0 PULSE(0 1.8 1n 100p 100p 1.4n 5n)",
        "R1 clk out 1k",
        "C1 out 0 100f",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 0.25n 22n",
        "wrdata probe.txt v(clk) v(out) i(v1)",
        ".endc",
        ".end",
        "",
    ]))
    subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    data = read_wrdata(tmp_path / "probe.txt")
    assert list(data) == ["time", "v(clk)", "v(out)", "i(v1)"]
    assert frequency(data["time"], data["v(clk)"], LEVEL) == pytest.approx(200e6, rel=1e-9)
