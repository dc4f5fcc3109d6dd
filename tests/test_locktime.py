# ==============================================================================
# test_locktime.py         Search, verify and lock time on the loop model
# ==============================================================================

import dataclasses
import math
import os
import types

import pytest

from calring import locktime
from calring.locktime import LockTimeError, calibrate, lock_time, lock_times
from calring.model import LoopParameters

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 40e-9


def load(name):
    return LoopParameters.from_json(os.path.join(CASES, f"model_{name}.json"))


@pytest.fixture(scope="module")
def typical():
    return load("typical")


def midway(parameters):
    """Bands 10 MHz apart from 385 MHz, so every even N sits midway between codes."""
    centres = [385e6 + 10e6 * code for code in range(64)]
    gamma = 0.8
    frequency = [parameters.ring_at(current) for current in parameters.ring_current]
    balance = parameters.int_at(0.0) + parameters.prop_at(0.0)
    # Invert the ring's power law for the DAC currents that give those centres
    reference_current, reference_frequency = parameters.ring_current[0], frequency[0]
    centre = [reference_current * (f / reference_frequency) ** (1 / gamma) - balance
              for f in centres]
    return dataclasses.replace(parameters, label="midway bands", centre_current=centre,
                               pump_p_current=[c / 32 for c in centre],
                               pump_i_current=[c / 64 for c in centre])


# ------------------------------------------------------------------------------
# Search and verify
# ------------------------------------------------------------------------------

def test_search_counts_follow_the_band_table(typical):
    n = 24
    result = calibrate(typical, n)
    bands = typical.band_table()
    code = 32
    for bit, count in zip(range(5, -1, -1), result.counts):
        ratio = 32 * bands[code] / n / typical.f_ref
        assert count in (math.floor(ratio), math.floor(ratio) - 1)
        if (ratio % 1) > (typical.divider_latency + 1) / n:
            assert count == math.floor(ratio)
        if count >= 32:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    assert result.code == code
    # The end code is the fastest band below the target, or the slowest above it
    assert bands[result.code] <= n * typical.f_ref * 1.001 or result.code == 0


def test_slow_table_refuses_48():
    slow = load("slow")
    result = calibrate(slow, 48)
    assert result.code == 63
    assert result.verify == math.floor(64 * 1134.6e6 / 48 / 25e6)
    assert result.cal_fail
    locked = lock_time(slow, 48)
    assert locked.cal_fail and locked.state == "FAIL"
    assert math.isnan(locked.lock_bit) and math.isnan(locked.time)


def test_fast_hot_table_locks_16():
    fast = load("fast")
    result = lock_time(fast, 16)
    assert result.code == 0
    assert result.calibration.verify > 64
    assert not result.cal_fail and result.state == "LOCKED"
    assert result.time < locktime.LIMIT


def test_midway_targets_never_fail(typical):
    parameters = midway(typical)
    for n in (20, 32):
        codes = set()
        for seed in range(6):
            result = calibrate(parameters, n, seed=seed)
            assert not result.cal_fail
            codes.add(result.code)
        target = (n * 25e6 - 385e6) / 10e6
        assert codes <= {math.floor(target), math.ceil(target)}


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------

def test_lock_time_of_one_n(typical):
    result = lock_time(typical, 32)
    fewest = (locktime.START_CYCLES + locktime.BIAS_CYCLES + 6 * (6 + 32 + 2) + (6 + 64 + 2)
              + locktime.LOCK_WINDOWS * locktime.LOCK_WINDOW) * PERIOD
    assert result.state == "LOCKED"
    assert fewest < result.lock_bit <= result.time < locktime.BUDGET


def test_settled_edge_follows_the_last_large_error():
    comparisons = [(1.00e-6, 400e-12), (1.04e-6, 200e-12), (1.08e-6, -350e-12),
                   (1.12e-6, 100e-12), (1.16e-6, -299e-12)]
    sequencer = types.SimpleNamespace(loop=types.SimpleNamespace(comparisons=lambda: comparisons))
    assert locktime._settled(sequencer) == 1.12e-6
    comparisons.append((1.20e-6, -300e-12))
    assert locktime._settled(sequencer) == math.inf


def test_worst_n_in_both_orders(typical):
    forward = lock_times(typical, [17, 21, 32])
    backward = lock_times(typical, [32, 21, 17])
    times = {n: result.time for n, result in forward.results.items()}
    assert len(set(times.values())) == 3
    assert forward.worst_n == backward.worst_n == max(times, key=times.get)
    assert forward.worst_time == max(times.values())


def test_every_n_locks_within_budget(typical):
    result = lock_times(typical)
    assert result.failures == []
    assert sorted(result.results) == list(range(16, 33))
    assert result.worst_time < locktime.BUDGET


def test_failure_is_the_worst():
    slow = load("slow")
    result = lock_times(slow, [32, 48])
    assert result.failures == [48]
    assert result.worst_n == 48 and result.worst_time == math.inf


def test_bad_inputs(typical):
    with pytest.raises(LockTimeError):
        calibrate(typical, 15)
    with pytest.raises(LockTimeError):
        calibrate({"f_ref": 25e6}, 32)
    with pytest.raises(LockTimeError):
        lock_times(typical, [])
