# ==============================================================================
# test_jitter.py           Known-answer tests of the jitter estimator
# ==============================================================================

import dataclasses
import math
import os

import numpy as np
import pytest

from calring import jitter
from calring.jitter import JitterError, estimate, integrated_jitter
from calring.linear import LinearLoop
from calring.model import LoopParameters, NoiseSource, ParameterError

CASES = os.path.join(os.path.dirname(__file__), "cases")
F0 = 800e6


@pytest.fixture(scope="module")
def typical():
    return LoopParameters.from_json(os.path.join(CASES, "model_typical.json"))


def first_order_loop(crossing, k_ico=6e11, n=32):
    """L = 2 pi f_c / s: the integral path and every pole pushed out of the way."""
    i_p = 2 * math.pi * crossing * n / (k_ico * 20e3 * 0.3e-3)
    loop = LinearLoop.from_values(k_ico=k_ico, n=n, i_p=i_p, r_p=20e3, g_p=0.3e-3, i_i=1e-30,
                                  g_i=1e-30, c_i=1.0, ripple_pole=1e15, pole_p=1e15,
                                  pole_i=1e15, delay=0.0)
    loop.code = 44
    return loop


def quiet(parameters, sources):
    return dataclasses.replace(parameters, ring_noise_1mhz=-300.0, ring_flicker_corner=0.0,
                               noise=sources)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_flat_phase_noise():
    frequency = np.logspace(3, 8, 40)
    sigma = integrated_jitter(frequency, np.full(40, -100.0), F0)
    expected = math.sqrt(2 * 1e-10 * (12.5e6 - 1e4)) / (2 * math.pi * F0)
    assert sigma == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(9.94e-12, rel=1e-3)
    assert integrated_jitter(frequency, np.full(40, -100.0), 2 * F0) == pytest.approx(sigma / 2)


def test_one_over_f_squared():
    frequency = np.logspace(3, 8, 11)
    level = -100 + 20 * np.log10(1e6 / frequency)
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 1e4 - 1 / 12.5e6)) / (2 * math.pi * F0)
    assert integrated_jitter(frequency, level, F0) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency, level, f0", [
    (np.logspace(5, 8, 10), np.full(10, -100.0), F0),
    (np.logspace(3, 8, 10), np.r_[np.full(9, -100.0), np.nan], F0),
    (np.logspace(8, 3, 10), np.full(10, -100.0), F0),
    (np.logspace(3, 8, 10), np.full(9, -100.0), F0),
    (np.logspace(3, 8, 10), np.full(10, -100.0), 0.0),
])
def test_bad_integration_inputs(frequency, level, f0):
    with pytest.raises(JitterError):
        integrated_jitter(frequency, level, f0)


# ------------------------------------------------------------------------------
# Transfers
# ------------------------------------------------------------------------------

def test_white_current_through_a_first_order_loop(typical):
    # S_phi = (K/f)^2 S_I f^2/(f^2 + f_c^2), so sigma^2 (2 pi f0)^2 = K^2 S_I/f_c [atan]
    crossing, k_ico, density = 0.5e6, 6e11, (100e-12) ** 2
    parameters = quiet(typical, [NoiseSource("white", "ring_node", "A^2/Hz", [1e3, 1e8],
                                             [density, density])])
    result = estimate(parameters, loop=first_order_loop(crossing, k_ico), points=300)
    area = k_ico ** 2 * density / crossing * (math.atan(12.5e6 / crossing)
                                              - math.atan(1e4 / crossing))
    expected = math.sqrt(area) / (2 * math.pi * F0)
    assert result.shares["white"] == pytest.approx(expected, rel=2e-3)
    assert result.shares["ring"] < 1e-18


def test_ring_noise_is_high_passed(typical):
    parameters = quiet(typical, [])
    parameters = dataclasses.replace(parameters, ring_noise_1mhz=-100.0)
    loop = first_order_loop(0.5e6)
    result = estimate(parameters, loop=loop)
    frequency = result.frequency
    ring = -100 + 20 * np.log10(1e6 / frequency)
    expected = ring + 10 * np.log10(frequency ** 2 / (frequency ** 2 + 0.5e6 ** 2))
    assert np.allclose(result.output["ring"], expected, atol=1e-6)


def test_reference_noise_is_multiplied_by_n(typical):
    parameters = quiet(typical, [NoiseSource("reference", "reference", "dBc/Hz", [1e3, 1e8],
                                             [-150.0, -150.0])])
    result = estimate(parameters, loop=first_order_loop(0.5e6))
    low = result.output["reference"][0]
    assert low == pytest.approx(-150 + 20 * math.log10(32), abs=0.01)
    assert result.output["reference"][-1] < low - 25


def test_shares_add_in_quadrature(typical):
    result = estimate(typical, n=32, code=44)
    assert set(result.shares) == {"ring", "dac", "v2i_p", "r_p", "reference"}
    total = math.sqrt(sum(value ** 2 for value in result.shares.values()))
    assert result.total == pytest.approx(total)
    assert result.shares["dac"] > result.shares["v2i_p"]
    assert result.f0 == 800e6


def test_plot(typical, tmp_path):
    result = estimate(typical, n=32, code=44)
    path = tmp_path / "phase_noise.png"
    jitter.plot_phase_noise(result, path)
    assert path.stat().st_size > 10000


def test_bad_sources(typical):
    with pytest.raises(ParameterError):
        dataclasses.replace(typical, noise=[NoiseSource("dac", "ring_node", "V^2/Hz", [1e3, 1e8],
                                                        [1e-20, 1e-20])])
    with pytest.raises(ParameterError):
        dataclasses.replace(typical, noise=[NoiseSource("dac", "ring_node", "A^2/Hz", [1e3],
                                                        [1e-20])])
    with pytest.raises(ParameterError):
        dataclasses.replace(typical, noise=[NoiseSource("dac", "gate", "A^2/Hz", [1e3, 1e8],
                                                        [1e-20, 1e-20])])
    with pytest.raises(ParameterError):
        dataclasses.replace(typical, noise=[{"name": "dac", "point": "ring_node"}])


def test_source_must_cover_the_band(typical):
    parameters = dataclasses.replace(typical, noise=[
        NoiseSource("dac", "ring_node", "A^2/Hz", [1e5, 1e8], [1e-20, 1e-20])])
    with pytest.raises(JitterError, match="dac covers"):
        estimate(parameters, n=32, code=44)


def test_unmeasured_ring_noise_refused(typical):
    quiet = dataclasses.replace(typical, ring_noise_1mhz=None, ring_flicker_corner=None)
    with pytest.raises(JitterError, match="not measured"):
        estimate(quiet)
