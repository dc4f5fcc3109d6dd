# ==============================================================================
# test_drift.py            Hold margin and lock across the temperature range
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import drift                              # noqa: E402
from calring.measure import MeasureError  # noqa: E402
from calring.model import LoopParameters  # noqa: E402


def bands(scale, fine=0.10, step=1.03):
    middle = 300.0 * scale * step ** np.arange(64)
    return np.column_stack([middle * (1 - fine), middle, middle * (1 + fine)])


def test_known_margins():
    cold, hot = bands(1.0), bands(1.05)
    # Held hot, the band starts 5.5 % below the cold centre
    assert drift.hold_margins(cold, hot) == pytest.approx(5.5, abs=1e-9)
    # Held cold, it reaches only 1.76 % above the next hot centre
    assert drift.hold_margins(hot, cold) == pytest.approx((1.10 - 1.05 * 1.03) / 1.05 * 100, abs=1e-9)


def test_drift_past_fine_range_is_negative():
    cold, hot = bands(1.0), bands(1.15)
    assert drift.hold_margins(cold, hot) == pytest.approx(-3.5, abs=1e-9)
    assert drift.hold_margins(hot, cold) < 0


def test_worst_code_is_found_in_either_place():
    cold, hot = bands(1.0), bands(1.0)
    early, late = hot.copy(), hot.copy()
    # Codes 10 to 33 reach 400 to 800 MHz here
    early[20, 0] = cold[20, 1] * 0.99
    late[30, 0] = cold[30, 1] * 0.98
    assert drift.hold_margins(cold, early) == pytest.approx(1.0, abs=1e-9)
    assert drift.hold_margins(cold, late) == pytest.approx(2.0, abs=1e-9)


def test_no_code_in_range_fails():
    with pytest.raises(MeasureError):
        drift.hold_margins(bands(10.0), bands(10.0))


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(drift.osc.BenchError):
        drift.header_at(str(header), 125, tmp_path / "out.spice")


class RisingBlocks:
    """Ring current rises with the code and vint, frequency 1 GHz per mA."""

    def operating_point(self, code, int_offset=0.0, prop_offset=0.0):
        current = (0.3 + 0.01 * code) * 1e-3 * (1 + int_offset)
        return current, 1.0, current

    def frequency(self, current):
        return current * 1e12


def test_fine_bands_order_and_unit():
    table = drift.characterise.fine_bands(RisingBlocks())
    assert table.shape == (64, 3)
    assert table[0] == pytest.approx([300 * 0.65, 300, 300 * 1.35])
    assert table[63, 1] == pytest.approx(930)


def test_fine_band_failure_is_raised():
    class Broken(RisingBlocks):
        def frequency(self, current):
            raise MeasureError("outside the measured range")

    with pytest.raises(MeasureError):
        drift.characterise.fine_bands(Broken())


def test_band_table_without_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(drift.characterise.CharacteriseError):
        drift.characterise.band_table(tmp_path / "missing.spice", netlist, tmp_path / "run", 1.8)


# ------------------------------------------------------------------------------
# Temperature ramp on the model
# ------------------------------------------------------------------------------

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def typical():
    # The pump of the case stops at the fine range's ends, so the ramps get 50 mV
    # more to show vint leaving the range rather than being clipped there.
    data = LoopParameters.from_json(CASES / "model_typical.json").to_dict()
    data["vint_min"], data["vint_max"] = data["vrefi"] - 0.4, data["vrefi"] + 0.4
    return LoopParameters.from_dict(data)


@pytest.fixture(scope="module")
def own_bands(typical):
    return np.column_stack([typical.band_table(offset) for offset in (-drift.FINE, 0.0, drift.FINE)]) / 1e6


def test_oscillator_gives_the_table_at_balance(typical, own_bands):
    oscillator = drift.BandOscillator(typical, own_bands, own_bands * 1.1)
    code = 30
    for temperature, scale in ((-40, 1.0), (125, 1.1), (42.5, 1.05)):
        oscillator.temperature = temperature
        for column, offset in enumerate((-drift.FINE, 0.0, drift.FINE)):
            current = typical.ring_current_at(code, offset)
            frequency, gain = oscillator(code, current)
            assert frequency / 1e6 == pytest.approx(own_bands[code, column] * scale, rel=1e-9)
            assert gain > 0
        assert oscillator.band(code) == pytest.approx(tuple(own_bands[code] * scale), rel=1e-9)


def test_oscillator_slope_matches_its_frequency(typical, own_bands):
    oscillator = drift.BandOscillator(typical, own_bands, own_bands * 1.1)
    oscillator.temperature = 60
    current = typical.ring_current_at(20, 0.1)
    low, high = oscillator(20, current - 1e-7), oscillator(20, current + 1e-7)
    assert oscillator(20, current)[1] == pytest.approx((high[0] - low[0]) / 2e-7, rel=1e-3)


def test_placed_loop_with_oscillator_stays_still(typical, own_bands):
    oscillator = drift.BandOscillator(typical, own_bands, own_bands)
    code = drift.characterise.search_code(own_bands[:, 1], 32, drift.F_REF)
    offset = drift.lock.vint_preset(*own_bands[code], 800.0, 0.0)
    loop = drift.Loop(typical, oscillator=oscillator)
    loop.place_in_lock(0.0, code, 32, vint_offset=offset)
    assert loop.frequency() == pytest.approx(800e6, rel=1e-9)
    period = 1 / typical.f_ref
    for cycle in range(1, 65):
        loop.advance(cycle * period, [cycle * period])
    assert max(abs(error) for _, error in loop.comparisons()) < 1e-13
    assert loop.state()["vint"] - typical.vrefi == pytest.approx(offset, abs=1e-9)


def test_vint_offset_outside_the_pump_range_is_refused(typical, own_bands):
    loop = drift.Loop(typical, oscillator=drift.BandOscillator(typical, own_bands, own_bands))
    with pytest.raises(drift.ModelError):
        loop.place_in_lock(0.0, 30, 32, vint_offset=0.5)
    with pytest.raises(drift.ModelError):
        drift.Loop(typical, oscillator="ring")


def test_ramp_inside_the_fine_range_holds(typical, own_bands):
    holds = drift.temperature_hold(typical, own_bands, own_bands * 1.03, ratios=[16, 32])
    assert [(hold.n, hold.start) for hold in holds] == [(16, -40), (32, -40), (16, 125), (32, 125)]
    held, error, margin = drift.worst_of(holds)
    assert held
    assert 0 < error < 300e-12
    assert 0.1 < margin < drift.FINE


def test_drift_past_the_fine_range_fails(typical, own_bands):
    # 30 % is past the case's fine range at N = 32 from either end
    holds = drift.temperature_hold(typical, own_bands, own_bands * 1.3, ratios=[32], ramp=5000)
    assert [hold.lost for hold in holds] == ["vint left the fine range"] * 2
    held, _, margin = drift.worst_of(holds)
    assert not held
    assert margin < 0


def test_ramp_profile():
    assert drift.ramp_temperature(drift.BEFORE, -40, 125) == -40
    assert drift.ramp_temperature(drift.BEFORE + drift.RAMP_CYCLES // 2, -40, 125) == pytest.approx(42.5)
    assert drift.ramp_temperature(drift.BEFORE + drift.RAMP_CYCLES + 1, 125, -40) == -40


def hold(n=32, start=-40.0, lost=None, error=100e-12, margin=0.2):
    return drift.Hold(n, start, 30, lost, error, margin)


def test_worst_ramp_is_found_in_either_order():
    early = hold(n=16, error=300e-12, margin=0.25)
    late = hold(n=32, error=100e-12, margin=0.05)
    for holds in ([early, late], [late, early]):
        assert drift.worst_of(holds) == (True, 300e-12, 0.05)


def test_one_lost_ramp_fails_the_hold():
    lost = hold(lost="window count 17", error=2e-9, margin=0.3)
    for holds in ([hold(), lost], [lost, hold()]):
        assert drift.worst_of(holds) == (False, 2e-9, 0.2)


def test_missed_target_fails_the_hold_and_keeps_the_others():
    missed = hold(lost="code 0 misses the target", error=math.nan, margin=math.nan)
    assert drift.worst_of([missed, hold()]) == (False, 100e-12, 0.2)
    with pytest.raises(MeasureError):
        drift.worst_of([missed])


def test_held_ramp_without_figures_fails():
    with pytest.raises(MeasureError):
        drift.worst_of([hold(error=math.nan)])
    with pytest.raises(MeasureError):
        drift.worst_of([])


def test_lock_watch_counts_windows():
    watch = drift.LockWatch()
    for _ in range(3 * drift.LOCK_WINDOW):
        watch.rising(0)
        watch.falling(1)
    assert watch.lost is None
    for cycle in range(drift.LOCK_WINDOW):
        watch.rising(0)
        watch.falling(2 if cycle == 5 else 1)
    assert watch.lost == "window count 17"


def test_lock_watch_slipped_edge_between_windows_fails():
    watch = drift.LockWatch()
    for cycle in range(2 * drift.LOCK_WINDOW):
        watch.rising(0)
        watch.falling(0 if cycle == drift.LOCK_WINDOW - 1 else 1)
    assert watch.lost == "window count 15"


def test_lock_watch_wide_run():
    watch = drift.LockWatch()
    for level in [1, 1, 1, 0, 1, 1, 1, 0]:
        watch.rising(level)
    assert watch.lost is None
    for level in [1, 1, 1, 1]:
        watch.rising(level)
    assert watch.lost == "wide for 4 cycles"


@pytest.mark.parametrize("change", ["nan", "short", "flat", "negative"])
def test_garbled_band_table_fails(typical, own_bands, change):
    table = own_bands.copy()
    if change == "nan":
        table[12, 1] = np.nan
    elif change == "short":
        table = table[:-1]
    elif change == "flat":
        table[40, 2] = table[40, 1]
    else:
        table[3] *= -1
    with pytest.raises(MeasureError):
        drift.BandOscillator(typical, own_bands, table)
    with pytest.raises(MeasureError):
        drift.BandOscillator(typical, table, own_bands)


def test_loop_parameters_without_filter_run_fails(tmp_path, typical):
    with pytest.raises(MeasureError):
        drift.loop_parameters(tmp_path, typical.to_dict(), 1.8)
