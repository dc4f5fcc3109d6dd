# ==============================================================================
# test_drift.py            Hold margin across the temperature range
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import drift                              # noqa: E402
from calring.measure import MeasureError  # noqa: E402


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
