# ==============================================================================
# test_linear.py           Known-answer tests of the linear loop
# ==============================================================================

import math
import os

import numpy as np
import pytest
from scipy.optimize import brentq

from calring import linear
from calring.linear import LinearError, LinearLoop, LoopPoint, figures_of, loop_figures
from calring.model import LoopParameters

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture(scope="module")
def typical():
    return LoopParameters.from_json(os.path.join(CASES, "model_typical.json"))


def type_two(natural, zeta):
    omega = 2 * math.pi * natural
    return lambda f: (2 * zeta * omega * 2j * math.pi * f + omega ** 2) / (2j * math.pi * f) ** 2


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("zeta", [1.0, 0.707])
def test_ideal_type_two_bandwidth(zeta):
    # w_3dB = w_n sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)), 2.48 w_n at zeta = 1
    natural = 137e3
    factor = math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    if zeta == 1.0:
        assert factor == pytest.approx(2.48, abs=0.005)
    assert linear.bandwidth(type_two(natural, zeta)) == pytest.approx(factor * natural, rel=1e-4)


def test_first_order_loop_with_delay():
    # L = w_c/s: crossover f_c, bandwidth f_c; the delay takes 360 f_c tau degrees
    crossing, delay = 0.5e6, 20e-9
    gain = lambda f: 2 * math.pi * crossing / (2j * math.pi * f) * np.exp(-2j * math.pi * f * delay)
    frequency, margin = linear.crossover(gain)
    assert frequency == pytest.approx(crossing, rel=1e-6)
    assert margin == pytest.approx(90 - 360 * crossing * delay, abs=1e-3)
    plain = lambda f: 2 * math.pi * crossing / (2j * math.pi * f)
    assert linear.bandwidth(plain) == pytest.approx(crossing, rel=1e-4)


@pytest.mark.parametrize("crossing, bandwidth, margin", [
    (0.45e6, 0.68e6, 64), (0.6e6, 0.90e6, 66), (0.9e6, 1.42e6, 65)])
def test_architecture_table(crossing, bandwidth, margin):
    # Zero 0.15 MHz, ripple pole 6 MHz, half a 25 MHz period of delay
    def shaped(gain):
        return lambda f: (gain * (1 + 0.15e6 / (1j * f)) / (1j * f) / (1 + 1j * f / 6e6)
                          * np.exp(-2j * math.pi * f * 20e-9))
    gain = brentq(lambda k: linear.crossover(shaped(k))[0] - crossing, 0.3 * crossing, 3 * crossing)
    frequency, phase_margin = linear.crossover(shaped(gain))
    assert linear.bandwidth(shaped(gain)) == pytest.approx(bandwidth, rel=0.06)
    assert phase_margin == pytest.approx(margin, abs=1.5)


def test_loop_from_values_matches_its_formula():
    loop = LinearLoop.from_values(k_ico=6e11, n=32, i_p=40e-6, r_p=20e3, g_p=0.3e-3, i_i=20e-6,
                                  g_i=0.7e-3, c_i=60e-12, ripple_pole=8e6, pole_p=50e6,
                                  pole_i=5e6, delay=20e-9)
    f = 1e5
    s = 2j * math.pi * f
    expected = (6e11 / 32 * (40e-6 * 20e3 * 0.3e-3 / ((1 + s / (2 * math.pi * 8e6))
                                                     * (1 + s / (2 * math.pi * 50e6)))
                             + 20e-6 * 0.7e-3 / (s * 60e-12 * (1 + s / (2 * math.pi * 5e6))))
                / s * np.exp(-s * 20e-9))
    assert loop.open_loop(np.array([f]))[0] == pytest.approx(expected, rel=1e-12)
    assert loop.closed_loop(np.array([f]))[0] + loop.error(np.array([f]))[0] == pytest.approx(1)


def test_model_crossover_near_closed_form(typical):
    # f_c ~ gamma (I_P / I_total) R_P G_p f_ref / 2 pi with the converters' share of the current
    code, n = 44, 32
    offset = typical.vint_offset_for(code, n * typical.f_ref)
    total = typical.ring_current_at(code, offset)
    estimate = (0.8 * typical.pump_p_current[code] / total * typical.r_p * typical.g_p
                * typical.f_ref / (2 * math.pi))
    point = linear.loop_point(LinearLoop(typical, n, code))
    assert point.crossover == pytest.approx(estimate, rel=0.1)
    assert point.bandwidth > point.crossover


def test_loop_figures_over_n(typical):
    figures = loop_figures(typical, [16, 24, 32])
    assert sorted(figures.points) == [16, 24, 32]
    bandwidths = [point.bandwidth for point in figures.points.values()]
    assert figures.bw_min == min(bandwidths) and figures.bw_max == max(bandwidths)
    assert 0.4e6 < figures.bw_min < figures.bw_max < 1.6e6
    assert figures.pm_min > 50


# ------------------------------------------------------------------------------
# Worst picks and bad inputs
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    points = {16: LoopPoint(16, 1, 0.4e6, 0.6e6, 62.0, 2.0),
              24: LoopPoint(24, 20, 0.5e6, 0.8e6, 58.0, 2.2),
              32: LoopPoint(32, 44, 0.6e6, 0.7e6, 64.0, 1.7)}
    for order in ([16, 24, 32], [32, 24, 16]):
        figures = figures_of({n: points[n] for n in order})
        assert (figures.bw_min, figures.bw_min_n) == (0.6e6, 16)
        assert (figures.bw_max, figures.bw_max_n) == (0.8e6, 24)
        assert (figures.pm_min, figures.pm_min_n) == (58.0, 24)
        assert (figures.crossover_min, figures.crossover_max) == (0.4e6, 0.6e6)


def test_bad_inputs(typical):
    with pytest.raises(LinearError):
        LinearLoop.from_values(k_ico=float("nan"), n=32, i_p=40e-6, r_p=20e3, g_p=0.3e-3,
                               i_i=20e-6, g_i=0.7e-3, c_i=60e-12, ripple_pole=8e6,
                               pole_p=50e6, pole_i=5e6, delay=20e-9)
    with pytest.raises(LinearError):
        linear.bandwidth(lambda f: 1e12 / (1j * f))
    with pytest.raises(LinearError):
        linear.crossover(lambda f: np.full(len(f), np.nan))
    with pytest.raises(LinearError):
        figures_of({})
