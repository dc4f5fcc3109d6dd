# ==============================================================================
# test_lock.py             Lock judgement and vint preset of the loop bench
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import lock                               # noqa: E402
from calring.measure import MeasureError  # noqa: E402

VDD = 1.8


def square(time, edges, width):
    """A 0 to VDD clock with 20 ps ramps rising at the given edges."""
    value = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / 20e-12, 0, 1)
        fall = np.clip((time - edge - width) / 20e-12, 0, 1)
        value += VDD * (rise - fall)
    return value


def write_wave(path, error, ppm=0.0, current=2e-3, cycles=40):
    """Reference and divider clocks where the divider lags by error(k) at edge k."""
    period = 1 / lock.F_REF
    ref_edges = 45e-9 + period * np.arange(cycles)
    div_edges = ref_edges * (1 - ppm * 1e-6) + np.array([error(k) for k in range(cycles)])
    # The divider edge before the start, as the loop bench sees it
    div_edges = np.concatenate([[div_edges[0] - period], div_edges])
    time = np.arange(0, ref_edges[-1] + period, 5e-12)
    columns = [time, square(time, ref_edges, 20e-9), square(time, div_edges, 1.25e-9),
               np.full_like(time, 1.08), np.full_like(time, 1.08), np.full_like(time, -current)]
    with open(path, "w") as handle:
        handle.write("time v(ref_clk) v(div_clk) v(xcore.vint) v(xcore.vprop) i(vdd)\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")
    return ref_edges


def test_settled_loop_is_locked(tmp_path):
    wave = tmp_path / "lock.dat"
    write_wave(wave, lambda k: 2e-9 * 0.7 ** k)
    figures, table = lock.lock_figures(wave, VDD, 40e-9)
    assert figures["locked"] == 1
    assert figures["error_first_ps"] == pytest.approx(2000, abs=1)
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)
    # The error fell under 300 ps at the sixth edge (2 ns x 0.7^6 = 235 ps)
    assert figures["settle_us"] == pytest.approx((45e-9 + 6 * 40e-9 - 40e-9) * 1e6, abs=2e-5)
    assert table.shape[1] == 4


def test_leading_divider_gives_negative_error(tmp_path):
    wave = tmp_path / "lock.dat"
    write_wave(wave, lambda k: -150e-12)
    figures, _ = lock.lock_figures(wave, VDD, 40e-9)
    assert figures["error_last_ps"] == pytest.approx(-150, abs=1)
    assert figures["locked"] == 1


def test_error_over_window_is_not_locked(tmp_path):
    wave = tmp_path / "lock.dat"
    write_wave(wave, lambda k: 320e-12 if k == 35 else 100e-12)
    figures, _ = lock.lock_figures(wave, VDD, 40e-9)
    assert figures["locked"] == 0
    assert figures["error_last_ps"] == pytest.approx(320, abs=1)


def test_frequency_offset_is_not_locked(tmp_path):
    wave = tmp_path / "lock.dat"
    # 800 ppm fast, with the phase error kept small by a constant offset
    write_wave(wave, lambda k: -100e-12, ppm=800)
    figures, _ = lock.lock_figures(wave, VDD, 40e-9)
    assert figures["freq_error_ppm"] == pytest.approx(800, rel=0.02)
    assert figures["locked"] == 0


def test_garbled_or_missing_wave_fails(tmp_path):
    wave = tmp_path / "lock.dat"
    wave.write_text("time v(ref_clk)\n0 0\n1e-9 zz\n")
    with pytest.raises(MeasureError):
        lock.lock_figures(wave, VDD, 40e-9)
    with pytest.raises(MeasureError):
        lock.lock_figures(tmp_path / "absent.dat", VDD, 0.0)


def test_vint_preset_on_a_straight_band():
    assert lock.vint_preset(700, 800, 900, 850, 1.0) == pytest.approx(1.175)
    assert lock.vint_preset(700, 800, 900, 750, 1.0) == pytest.approx(0.825)


def test_vint_preset_on_a_bent_band():
    # f = 800 + 400 v - 400 v^2 through -0.35, 0, 0.35 V; 850 MHz at v = 0.1464 V
    bend = [800 + 400 * v - 400 * v * v for v in (-0.35, 0.0, 0.35)]
    assert lock.vint_preset(*bend, 850, 0.0) == pytest.approx((1 - np.sqrt(0.5)) / 2, abs=1e-9)


def test_vint_preset_outside_band_fails():
    with pytest.raises(MeasureError):
        lock.vint_preset(700, 800, 900, 950, 1.0)
