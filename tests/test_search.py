# ==============================================================================
# test_search.py           Search and verify against synthetic band tables
# ==============================================================================

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))

from search import SearchError, run_search, run_searches  # noqa: E402

REF_MHZ = 25.0

# Codes closer than this to the target can resolve either way, because the
# divider restart adds a fixed latency and the ring phase is random.
MARGIN = 0.005


def bands(name):
    path = os.path.join(CASES, name)
    table = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("#")[0].split()
            if fields:
                table[int(fields[0])] = float(fields[1])
    assert sorted(table) == list(range(64))
    return path, [table[code] for code in range(64)]


def expected_code(frequencies, n):
    """The highest code whose frequency is below N times 25 MHz, or 0."""
    target = n * REF_MHZ
    assert all(abs(f / target - 1.0) > MARGIN for f in frequencies)
    below = [code for code, f in enumerate(frequencies) if f < target]
    return max(below) if below else 0


def check_verify_count(result, frequencies, n):
    ratio = 64.0 * frequencies[result["code"]] / (n * REF_MHZ)
    assert result["count"] in (math.floor(ratio) - 1, math.floor(ratio))


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("n", [16, 20, 27, 32])
def test_step5_table(n, tmp_path):
    path, frequencies = bands("bands_step5.txt")
    result = run_search(path, n, seed=1, workdir=tmp_path)
    assert result["code"] == expected_code(frequencies, n)
    assert result["done"] == 1
    assert result["fail"] == 0
    check_verify_count(result, frequencies, n)


@pytest.mark.parametrize("n", [16, 20, 26, 32])
def test_target_midway(n, tmp_path):
    path, frequencies = bands("bands_midway.txt")
    code = expected_code(frequencies, n)
    assert frequencies[code] + frequencies[code + 1] == pytest.approx(2 * n * REF_MHZ)
    result = run_search(path, n, seed=3, workdir=tmp_path)
    assert result["code"] == code
    assert result["fail"] == 0
    check_verify_count(result, frequencies, n)


def test_midway_repeated_seeds(tmp_path):
    # Without the divider restart, a count of 31.8 reads 31 or 32 at random.
    path, frequencies = bands("bands_midway.txt")
    code = expected_code(frequencies, 32)
    for seed in range(1, 21):
        result = run_search(path, 32, seed=seed, workdir=tmp_path)
        assert (seed, result["code"], result["fail"]) == (seed, code, 0)
        assert result["count"] == 63


# ------------------------------------------------------------------------------
# Pinned codes
# ------------------------------------------------------------------------------

def test_target_above_top_band(tmp_path):
    path, frequencies = bands("bands_low.txt")
    result = run_search(path, 32, seed=1, workdir=tmp_path)
    assert result["code"] == 63
    assert result["fail"] == 1
    assert result["done"] == 0
    check_verify_count(result, frequencies, 32)


def test_pinned_top_inside_fine_range(tmp_path):
    path, frequencies = bands("bands_low.txt")
    result = run_search(path, 29, seed=1, workdir=tmp_path)
    assert result["code"] == 63
    assert result["fail"] == 0
    check_verify_count(result, frequencies, 29)


def test_target_below_lowest_band(tmp_path):
    # Code 0 has about +-60 % of fine range, so a target 11 % below it is kept.
    path, frequencies = bands("bands_high.txt")
    result = run_search(path, 32, seed=1, workdir=tmp_path)
    assert result["code"] == 0
    assert (result["done"], result["fail"]) == (1, 0)
    check_verify_count(result, frequencies, 32)


def test_slow_corner_refuses_48(tmp_path):
    # Band centres at ss, 125 C, 1.71 V put 1200 MHz 5.8 % above code 63.
    path, frequencies = bands("bands_ss_hot_low.txt")
    results = run_searches(path, [16, 24, 32, 48], seed=1, workdir=tmp_path)
    assert results[48]["code"] == 63
    assert (results[48]["done"], results[48]["fail"]) == (0, 1)
    check_verify_count(results[48], frequencies, 48)
    for n in (16, 24, 32):
        assert (n, results[n]["done"], results[n]["fail"]) == (n, 1, 0)
        check_verify_count(results[n], frequencies, n)


def test_fast_hot_keeps_16_below_code_0(tmp_path):
    # Band centres at ff, 125 C, 1.89 V put code 0 above 400 MHz.
    path, frequencies = bands("bands_ff_hot_high.txt")
    assert frequencies[0] > 16 * REF_MHZ
    result = run_search(path, 16, seed=1, workdir=tmp_path)
    assert (result["code"], result["done"], result["fail"]) == (0, 1, 0)
    assert result["count"] > 64
    check_verify_count(result, frequencies, 16)


@pytest.mark.parametrize("end_mhz, n, pinned, count, fail", [
    (781.25, 32, 63, 62, 0),
    (768.75, 32, 63, 61, 1),
    (868.75, 32, 0, 69, 0),
    (634.375, 16, 0, 101, 0),
    (1700.00, 16, 0, 255, 1),
])
def test_verify_bound(end_mhz, n, pinned, count, fail, tmp_path):
    # Counts land midway between integers, except the saturated one.
    path = tmp_path / "bands.txt"
    if pinned == 63:
        frequencies = [300.0 + code * (end_mhz - 300.0) / 63 for code in range(64)]
    else:
        frequencies = [end_mhz + 10.0 * code for code in range(64)]
    path.write_text("".join(f"{code} {f:.4f}\n" for code, f in enumerate(frequencies)))
    result = run_search(path, n, seed=2, workdir=tmp_path)
    assert (result["code"], result["count"], result["fail"]) == (pinned, count, fail)
    assert result["done"] == 1 - fail


# ------------------------------------------------------------------------------
# Several ratios in one run
# ------------------------------------------------------------------------------

def test_ratio_list_matches_single_runs(tmp_path):
    path, frequencies = bands("bands_step5.txt")
    ratios = [32, 16, 27, 20]
    together = run_searches(path, ratios, seed=1, workdir=tmp_path)
    assert list(together) == ratios
    for n in ratios:
        assert together[n]["code"] == expected_code(frequencies, n)
        check_verify_count(together[n], frequencies, n)


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "bands_garbled.txt",
    "bands_short.txt",
    "bands_repeated.txt",
    "bands_missing.txt",
])
def test_bad_table_fails(name, tmp_path):
    with pytest.raises(SearchError):
        run_search(os.path.join(CASES, name), 32, seed=1, workdir=tmp_path)


@pytest.mark.parametrize("ratios", [[12], [16, 64], []])
def test_ratio_out_of_range_fails(ratios, tmp_path):
    with pytest.raises(SearchError):
        run_searches(os.path.join(CASES, "bands_midway.txt"), ratios, seed=1, workdir=tmp_path)
