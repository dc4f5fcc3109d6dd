# ==============================================================================
# test_noise.py            Measurement routines of the noise bench
# ==============================================================================

import math
import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

from calring.measure import MeasureError                      # noqa: E402
from noise import (NoiseError, cycle_weights, group_psd, kick_phases, ring_groups,  # noqa: E402
                   kick_shifts, node_noise, read_raw, ring_phase_noise, spectrum,
                   sweep_frequencies)

CASES = os.path.join(ROOT, "tests", "cases")


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def test_raw_file_values():
    plots = read_raw(os.path.join(CASES, "noise_spectrum.txt"))
    assert [name.split()[0] for name, _ in plots] == ["Noise", "Integrated"]
    vectors = spectrum(os.path.join(CASES, "noise_spectrum.txt"))
    assert vectors["frequency"].tolist() == [1e4, 1e5, 1e6]
    assert vectors["onoise_spectrum"].tolist() == [5e-12, 4e-12, 3e-12]
    assert plots[1][1]["onoise_total"].tolist() == [7e-6]


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_spectrum_short.txt",
                                  "missing.txt"])
def test_raw_file_refused(name):
    with pytest.raises(NoiseError):
        read_raw(os.path.join(CASES, name))


def test_raw_file_without_spectrum(tmp_path):
    text = open(os.path.join(CASES, "noise_spectrum.txt")).read()
    path = tmp_path / "integrated.raw"
    path.write_text(text.replace("Noise Spectral Density Curves", "Noise Curves"))
    with pytest.raises(NoiseError):
        spectrum(str(path))


# ------------------------------------------------------------------------------
# Node noise runs
# ------------------------------------------------------------------------------

def test_node_noise_floor_and_flicker():
    # Density W + F / f with W = 1e-22 A^2/Hz and F = 2.4e-17 A^2
    white, flicker = node_noise(os.path.join(CASES, "noise_node.txt"))
    assert white == pytest.approx(1e-22 + 2.4e-17 / 1e8, rel=1e-6)
    assert flicker == pytest.approx((2.4e-21 + 1e-22 - white) * 1e4, rel=1e-6)


@pytest.mark.parametrize("name", ["noise_node_range.txt", "noise_node_garbled.txt",
                                  "noise_spectrum_short.txt", "missing.txt"])
def test_node_noise_refused(name):
    with pytest.raises(NoiseError):
        node_noise(os.path.join(CASES, name))


def test_node_noise_refuses_a_reversed_sweep(tmp_path):
    lines = open(os.path.join(CASES, "noise_node.txt")).read().splitlines()
    path = tmp_path / "reversed.txt"
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    with pytest.raises(NoiseError):
        node_noise(str(path))


def test_sweep_frequencies():
    frequency = sweep_frequencies("dec 10 1e4 1e8")
    assert len(frequency) == 41
    assert frequency[[0, 20, 40]] == pytest.approx([1e4, 1e6, 1e8], rel=1e-12)
    assert sweep_frequencies("dec 1 1e4 1e8").tolist() == pytest.approx([1e4, 1e5, 1e6, 1e7, 1e8])
    with pytest.raises(NoiseError):
        sweep_frequencies("lin 10 1e4 1e8")


# ------------------------------------------------------------------------------
# Groups of device contributions
# ------------------------------------------------------------------------------

def test_groups_sum_device_totals_only():
    vectors = {
        "frequency": np.array([1e4, 1e6]),
        "onoise_spectrum": np.array([5.0, 5.0]),
        "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8": np.array([3.0, 1.0]),
        "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id": np.array([2.0, 1.0]),
        "onoise.m.xa.xr0.xm2.msky130_fd_pr__pfet_01v8": np.array([4.0, 2.0]),
        "onoise_r.xb.xr1.rbody": np.array([1.0, 3.0]),
        "onoise_r.xb.xr1.rbody_thermal": np.array([1.0, 3.0]),
        "onoise_r.xb.xr1.rhead": np.array([2.0, 0.0]),
        "onoise_total": np.array([9.0, 9.0]),
    }
    groups = group_psd(vectors, {"a": r"^xa\.(?!xr\d\.)", "b": r"^xb\."})
    assert groups["a"].tolist() == [9.0, 1.0]
    assert groups["b"].tolist() == [5.0, 9.0]


def test_group_without_device_fails():
    vectors = {"onoise.m.xa.xm1.m": np.array([1.0])}
    with pytest.raises(NoiseError):
        group_psd(vectors, {"a": r"^xa\.", "c": r"^xc\."})


# ------------------------------------------------------------------------------
# Ring phase noise from the impulse sensitivity
# ------------------------------------------------------------------------------

def test_white_noise_level():
    sensitivity = np.full(12, 1e12)
    white = np.full(12, 1e-22)
    level, corner = ring_phase_noise(sensitivity, white, np.zeros(12), [1e6], stages=5)
    expected = 10 * math.log10(5 * 1e24 * 1e-22 / (2 * math.pi * 1e6) ** 2 / 2)
    assert level[0] == pytest.approx(expected, abs=0.01)
    assert corner == 0
    doubled, _ = ring_phase_noise(sensitivity, 2 * white, np.zeros(12), [1e6], stages=5)
    assert doubled[0] - level[0] == pytest.approx(3.01, abs=0.01)


def test_flicker_corner_follows_the_mean_sensitivity():
    white = np.full(12, 1e-22)
    flicker = 1e5 * white
    even = np.full(12, 1e12)
    _, corner = ring_phase_noise(even, white, flicker, [1e6])
    assert corner == pytest.approx(1e5, rel=1e-9)

    # A sensitivity of zero mean upconverts no flicker noise
    odd = np.tile([1e12, -1e12], 6)
    _, corner = ring_phase_noise(odd, white, flicker, [1e6])
    assert corner == pytest.approx(0, abs=1e-6)

    # Below the corner the slope is 30 dB a decade
    level, _ = ring_phase_noise(even, white, 1e7 * white, [1e4, 1e5])
    assert level[0] - level[1] == pytest.approx(30, abs=0.5)


def test_weights_follow_the_spacing_of_the_points():
    weights = cycle_weights([0.9, 0.1, 0.2, 0.5])
    assert weights == pytest.approx([0.3, 0.15, 0.2, 0.35])
    assert cycle_weights([0.5, 0.0]) == pytest.approx([0.5, 0.5])
    with pytest.raises(NoiseError):
        cycle_weights([0.2, 0.2, 0.5])
    with pytest.raises(NoiseError):
        cycle_weights([0.2, 1.0])


def test_weighted_points():
    # Eight points, the sensitive one standing for half the cycle
    sensitivity = np.array([2e12] + [1e12] * 7)
    white = np.full(8, 1e-22)
    weights = np.array([0.5] + [0.5 / 7] * 7)
    level, _ = ring_phase_noise(sensitivity, white, np.zeros(8), [1e6], weights, stages=1)
    mean_square = 0.5 * 4e24 + 0.5 * 1e24
    expected = 10 * math.log10(mean_square * 1e-22 / (2 * math.pi * 1e6) ** 2 / 2)
    assert level[0] == pytest.approx(expected, abs=0.01)
    flat, _ = ring_phase_noise(sensitivity, white, np.zeros(8), [1e6], stages=1)
    assert level[0] - flat[0] == pytest.approx(10 * math.log10(2.5e24 / (11e24 / 8)), abs=0.01)


def test_ring_noise_refuses_bad_input():
    with pytest.raises(NoiseError):
        ring_phase_noise(np.ones(4), np.ones(4), np.zeros(4), [1e6])
    with pytest.raises(NoiseError):
        ring_phase_noise(np.ones(12), -np.ones(12), np.zeros(12), [1e6])
    with pytest.raises(NoiseError):
        ring_phase_noise(np.zeros(12), np.ones(12), np.zeros(12), [1e6])
    with pytest.raises(NoiseError):
        ring_phase_noise(np.ones(12), np.ones(12), np.zeros(12), [1e6], np.zeros(12))


# ------------------------------------------------------------------------------
# Phase shifts of charge kicks
# ------------------------------------------------------------------------------

def two_rings(steps):
    """Two 1 GHz sines, the second given phase steps (rad) at the listed times."""
    period = 1e-9
    time = np.arange(0, 40e-9, period / 400)
    phase = np.zeros_like(time)
    for moment, step in steps:
        phase[time >= moment] += step
    quiet = np.sin(2 * math.pi * time / period)
    kicked = np.sin(2 * math.pi * time / period + phase)
    return time, quiet, kicked, period


@pytest.mark.parametrize("steps", [[(10.3e-9, 0.01), (20.6e-9, -0.02)],
                                   [(10.3e-9, -0.02), (20.6e-9, 0.01)]])
def test_kick_shifts(steps):
    time, quiet, kicked, period = two_rings(steps)
    kicks = [moment for moment, _ in steps]
    shifts = kick_shifts(time, quiet, kicked, 0.0, kicks, period)
    assert shifts == pytest.approx([step for _, step in steps], abs=2e-4)


def test_kick_shifts_read_the_settled_edge():
    # The first cycle after a kick shows only 70 % of its shift, as the kicked
    # ring's amplitude recovers; kicks come 2.05 cycles apart.
    period = 1e-9
    time = np.arange(0, 16e-9, period / 400)
    kicks = [5.3e-9, 7.35e-9, 9.4e-9]
    steps = [0.02, -0.01, 0.015]
    phase = np.zeros_like(time)
    for moment, step in zip(kicks, steps):
        phase += np.where(time >= moment, step, 0.0)
        phase -= np.where((time >= moment) & (time < moment + period), 0.3 * step, 0.0)
    quiet = np.sin(2 * math.pi * time / period)
    kicked = np.sin(2 * math.pi * time / period + phase)
    shifts = kick_shifts(time, quiet, kicked, 0.0, kicks, period)
    assert shifts == pytest.approx(steps, abs=2e-4)


def test_kick_phases():
    time, quiet, _, period = two_rings([])
    phases = kick_phases(time, quiet, 0.0, [10.25e-9, 20.75e-9], period)
    assert phases == pytest.approx([0.25, 0.75], abs=1e-3)


def test_kicks_without_edges_fail():
    time = np.linspace(0, 10e-9, 1000)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        kick_shifts(time, flat, flat, 0.5, [5e-9], 1e-9)
    time, quiet, kicked, period = two_rings([])
    with pytest.raises(MeasureError):
        kick_shifts(time, quiet, kicked, 0.0, [10e-9, 10.5e-9], period)


# ------------------------------------------------------------------------------
# Ring's own instances in the schematic and the extracted netlist
# ------------------------------------------------------------------------------

def test_schematic_ring_instances_are_stages_and_front_ends():
    groups = ring_groups(os.path.join(ROOT, "cells", "ico.spice"))
    paths = ["xico.xr0.xmp", "xico.xf4.xr", "xico.xm5", "xico.xgate.xmpa", "xico.xrf",
             "xico.xe0.xma", "xico.xsbp", "xico.xr10.xm"]
    assert [bool(re.search(groups["dac"], path)) for path in paths] == [
        False, False, True, True, True, True, True, True]
    assert groups["bias"] == r"^xbias\."


def test_extracted_ring_instances_found_by_their_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* ico, extracted by Magic
.subckt ico en d0 d1 d2 d3 d4 d5 ib irp iri vring clk vdd vss
X0 n1 n0 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=8 mult=8
X1 xf0_a n0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X2 b0 xf0_a vhead vdd
+ sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 vring gl vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 m=960 mult=960
X4 xe0_dlb d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
X10 c0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X11 net_n119_59_59_92 xf0_a vss sky130_fd_pr__res_high_po_0p35 l=15
X12 vtrip net_n119_59_59_92 vss sky130_fd_pr__res_high_po_0p35 l=15
X13 gl net_n20_10_5_5 vss sky130_fd_pr__res_high_po_0p35 l=100
Cw0 n0 vss 1e-15
.ends ico
.subckt bias en ib_ico ib_vp ib_vi vrefp vrefi vdd vss
X0 n0 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends bias
""")
    dac = ring_groups(str(netlist))["dac"]
    found = [path for path in ("xico.x0.m", "xico.x1.c", "xico.x2.m", "xico.x3.m", "xico.x4.m",
                               "xico.x10.m", "xico.x00.m", "xico.x11.r", "xico.x12.r", "xico.x13.r")
             if re.search(dac, path)]
    assert found == ["xico.x3.m", "xico.x4.m", "xico.x10.m", "xico.x00.m", "xico.x13.r"]


def test_netlist_without_ring_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ico a b\nX0 a b vdd vdd p w=1 l=1\n.ends ico\n")
    with pytest.raises(NoiseError, match="no ring stage"):
        ring_groups(str(netlist))
    with pytest.raises(NoiseError, match="cannot read"):
        ring_groups(str(tmp_path / "missing.spice"))
