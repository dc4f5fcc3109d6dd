# ==============================================================================
# test_lock.py             Lock judgement, preset and N step of the loop bench
# ==============================================================================

import math
import pathlib
import shutil
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import lock                               # noqa: E402
from calring.measure import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 1 / lock.F_REF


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
    ref_edges = 45e-9 + PERIOD * np.arange(cycles)
    div_edges = ref_edges * (1 - ppm * 1e-6) + np.array([error(k) for k in range(cycles)])
    # The divider edge before the start, as the loop bench sees it
    div_edges = np.concatenate([[div_edges[0] - PERIOD], div_edges])
    time = np.arange(0, ref_edges[-1] + PERIOD, 10e-12)
    columns = [time, square(time, ref_edges, 20e-9), square(time, div_edges, 1.25e-9),
               np.full_like(time, 1.08), np.full_like(time, 1.08), np.full_like(time, -current)]
    with open(path, "w") as handle:
        handle.write("time v(ref_clk) v(div_clk) v(xcore.vint) v(xcore.vprop) i(vdd)\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9e")
    return ref_edges


# ------------------------------------------------------------------------------
# Lock judgement
# ------------------------------------------------------------------------------

def test_settled_loop_is_locked(tmp_path):
    wave = tmp_path / "lock.dat"
    write_wave(wave, lambda k: 2e-9 * 0.7 ** k)
    figures, table = lock.lock_figures(wave, VDD, 40e-9)
    assert figures["locked"] == 1
    assert figures["error_first_ps"] == pytest.approx(2000, abs=1)
    assert figures["power_mw"] == pytest.approx(3.6, rel=1e-3)
    # The error fell under 300 ps at the sixth edge (2 ns x 0.7^6 = 235 ps)
    assert figures["settle_us"] == pytest.approx((45e-9 + 6 * PERIOD - 40e-9) * 1e6, abs=2e-5)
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
    assert math.isnan(figures["settle_us"]) is False


@pytest.mark.parametrize("first, second", [(-350e-12, 320e-12), (320e-12, -350e-12)])
def test_worst_error_in_both_orders(tmp_path, first, second):
    wave = tmp_path / "lock.dat"
    write_wave(wave, lambda k: first if k == 33 else second if k == 36 else 50e-12)
    figures, _ = lock.lock_figures(wave, VDD, 40e-9)
    assert figures["error_last_ps"] == pytest.approx(-350, abs=1)
    assert figures["locked"] == 0


def test_frequency_offset_is_not_locked(tmp_path):
    wave = tmp_path / "lock.dat"
    # 800 ppm fast, with the phase error kept small by a constant offset
    write_wave(wave, lambda k: -100e-12, ppm=800)
    figures, _ = lock.lock_figures(wave, VDD, 40e-9)
    assert figures["freq_error_ppm"] == pytest.approx(800, rel=0.02)
    assert figures["locked"] == 0


def test_judge_from_edges_with_a_slow_divider():
    ref = 45e-9 + PERIOD * np.arange(14)
    # 400 ppm slow: the divider drifts later by 16 ps a cycle
    div = np.concatenate([[ref[0] - PERIOD], ref + 16e-12 * np.arange(14)])
    figures, used, errors = lock.judge(ref, div, 40e-9)
    assert figures["freq_error_ppm"] == pytest.approx(-400, rel=0.01)
    assert figures["locked"] == 1
    assert errors[-1] == pytest.approx(13 * 16e-12)
    # 700 ppm fast is out of the 500 ppm window with every error in bounds
    div = np.concatenate([[ref[0] - PERIOD], ref + 150e-12 - 28e-12 * np.arange(14)])
    figures, _, _ = lock.judge(ref, div, 40e-9)
    assert figures["freq_error_ppm"] == pytest.approx(700, rel=0.01)
    assert figures["locked"] == 0


def test_judge_never_settled_gives_nan():
    ref = 45e-9 + PERIOD * np.arange(15)
    div = np.concatenate([[ref[0] - PERIOD], ref + 400e-12])
    figures, _, _ = lock.judge(ref, div, 40e-9)
    assert figures["locked"] == 0
    assert math.isnan(figures["settle_us"])


def test_judge_with_too_few_edges_fails():
    ref = 45e-9 + PERIOD * np.arange(6)
    with pytest.raises(MeasureError):
        lock.judge(ref, ref, 40e-9)


def test_garbled_or_missing_wave_fails(tmp_path):
    wave = tmp_path / "lock.dat"
    wave.write_text("time v(ref_clk)\n0 0\n1e-9 zz\n")
    with pytest.raises(MeasureError):
        lock.lock_figures(wave, VDD, 40e-9)
    with pytest.raises(MeasureError):
        lock.lock_figures(tmp_path / "absent.dat", VDD, 0.0)


# ------------------------------------------------------------------------------
# Preset
# ------------------------------------------------------------------------------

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


def test_band_slope_of_a_bent_band():
    bend = [800 + 400 * v - 400 * v * v for v in (-0.35, 0.0, 0.35)]
    assert lock.band_slope(*bend, 0.0) == pytest.approx(400)
    assert lock.band_slope(*bend, 0.25) == pytest.approx(200)


def test_correction_moves_vint_toward_the_target():
    # 2 GHz/V: a ring 0.35 % slow at 800 MHz needs +1.4 mV
    assert lock.vint_correction(797.2e6, 800e6, 2e9) == pytest.approx(1.4e-3)
    assert lock.vint_correction(802.8e6, 800e6, 2e9) == pytest.approx(-1.4e-3)


def test_correction_on_a_flat_or_falling_band_fails():
    with pytest.raises(MeasureError):
        lock.vint_correction(790e6, 800e6, 0.0)
    with pytest.raises(MeasureError):
        lock.vint_correction(790e6, 800e6, -1e9)


def test_search_path_on_a_straight_table():
    # 800 MHz at code 40; that code is too fast, so the search ends on 39
    tried, code = lock.sar_path(lambda c: 400 + 10 * c, 800)
    assert tried == [32, 48, 40, 36, 38, 39]
    assert code == 39
    tried, code = lock.sar_path(lambda c: 400 + 10 * c, 795)
    assert code == 39
    tried, code = lock.sar_path(lambda c: 400 + 10 * c, 805.5)
    assert code == 40


def test_filled_table_keeps_measured_codes():
    table = lock.filled_table({16: 500.0, 32: 800.0, 48: 1100.0})
    assert table[16] == pytest.approx(500)
    assert table[32] == pytest.approx(800)
    assert np.all(np.diff(table) > 0)
    assert table[24] == pytest.approx(math.sqrt(500 * 800))


def test_filled_table_from_one_code_fails():
    with pytest.raises(MeasureError):
        lock.filled_table({32: 800.0})


def test_first_code_gets_the_fixed_window():
    assert lock.search_window({}, 32) == lock.SEARCH_FIRST


def test_second_code_spans_the_band_steps_either_way():
    low, high = lock.search_window({32: 800.0}, 48)
    assert (low, high) == pytest.approx((920.0, 1240.0))
    low, high = lock.search_window({32: 800.0}, 16)
    assert (low, high) == pytest.approx((800 / 1.55, 800 / 1.15))
    low, high = lock.search_window({32: 800.0}, 24)
    assert (low, high) == pytest.approx((800 / math.sqrt(1.55), 800 / math.sqrt(1.15)))


def test_later_codes_are_placed_log_linear():
    low, high = lock.search_window({16: 500.0, 32: 800.0}, 24)
    guess = math.sqrt(500 * 800)
    assert (low, high) == pytest.approx((0.92 * guess, 1.08 * guess))
    # Past the measured codes the margin doubles
    low, high = lock.search_window({32: 800.0, 48: 1000.0}, 56)
    assert (low, high) == pytest.approx((0.84 * 1000 * 1.25 ** 0.5, 1.16 * 1000 * 1.25 ** 0.5))


def test_search_window_on_bad_input_fails():
    with pytest.raises(MeasureError):
        lock.search_window({32: 800.0}, 64)
    with pytest.raises(MeasureError):
        lock.search_window({32: 800.0}, 32)
    with pytest.raises(MeasureError):
        lock.search_window({32: -800.0}, 16)
    with pytest.raises(MeasureError):
        lock.search_window({32: 800.0, 16: float("nan")}, 24)


def test_fine_windows_of_a_code():
    assert lock.fine_window(800.0, "lo") == pytest.approx((544.0, 736.0))
    assert lock.fine_window(800.0, "hi") == pytest.approx((864.0, 1056.0))
    with pytest.raises(MeasureError):
        lock.fine_window(800.0, "mid2")
    with pytest.raises(MeasureError):
        lock.fine_window(0.0, "lo")


# ------------------------------------------------------------------------------
# Ring and divider counting
# ------------------------------------------------------------------------------

def ring_for(div_edges, counts):
    """Ring edges placed evenly inside each divider cycle, counts[k] in cycle k."""
    edges = []
    for k, count in enumerate(counts):
        width = (div_edges[k + 1] - div_edges[k]) / count
        edges.extend(div_edges[k] + (np.arange(count) + 0.5) * width)
    return np.array(edges)


def test_divider_counts_and_step_edge():
    div = 1e-9 + np.array([0, 32, 64, 96, 127, 158]) * 1.25e-9
    ring = ring_for(div, [32, 32, 32, 31, 31])
    counts = lock.divider_counts(ring, div)
    assert list(counts) == [32, 32, 32, 31, 31]
    # The first cycle counted with 31 ends at the fifth edge, not the fourth
    assert lock.step_edge(counts, div) == pytest.approx(div[4])


def test_step_edge_without_a_short_cycle_fails():
    with pytest.raises(MeasureError):
        lock.step_edge(np.array([32, 32, 32]), np.arange(4) * 40e-9)


def test_cycle_frequency_follows_the_ring():
    ring = np.concatenate([np.arange(400) / 800e6, 400 / 800e6 + np.arange(1, 400) / 775e6])
    bounds = np.array([20e-9, 60e-9, 100e-9, 700e-9, 740e-9])
    f = lock.cycle_frequency(ring, bounds)
    assert f[0] == pytest.approx(800e6, rel=1e-6)
    assert f[-1] == pytest.approx(775e6, rel=1e-6)


def test_cycle_frequency_outside_the_ring_fails():
    ring = np.arange(100) / 800e6
    with pytest.raises(MeasureError):
        lock.cycle_frequency(ring, np.array([0.0, 200e-9]))


# ------------------------------------------------------------------------------
# N step against the model
# ------------------------------------------------------------------------------

def settling(cycles=40):
    k = np.arange(cycles)
    return 775e6 - 25e6 * np.exp(-k / 8.0) * np.cos(k / 6.0)


def test_step_error_known_answers():
    transistor = settling()
    deviation = transistor - 775e6
    assert lock.step_error(transistor, transistor, 775e6) == pytest.approx(0.0)
    assert lock.step_error(775e6 + 1.1 * deviation, transistor, 775e6) == pytest.approx(10.0)
    assert lock.step_error(775e6 + 2 * deviation, transistor, 775e6) == pytest.approx(100.0)
    # A model stepping the wrong way is off by twice the deviation
    assert lock.step_error(775e6 - deviation, transistor, 775e6) == pytest.approx(200.0)


def test_step_error_is_relative_to_the_transistors():
    transistor = settling()
    model = 775e6 + 0.8 * (transistor - 775e6)
    # 20 % of the transistors' deviation, but 25 % of the model's
    assert lock.step_error(model, transistor, 775e6) == pytest.approx(20.0)
    assert lock.step_error(transistor, model, 775e6) == pytest.approx(25.0)


def test_step_error_on_bad_input_fails():
    transistor = settling()
    with pytest.raises(MeasureError):
        lock.step_error(transistor[:-1], transistor, 775e6)
    with pytest.raises(MeasureError):
        lock.step_error(np.where(transistor > 0, np.nan, 0), transistor, 775e6)
    with pytest.raises(MeasureError):
        lock.step_error(transistor, np.full(40, 775e6), 775e6)


# ------------------------------------------------------------------------------
# Run carrying the N step
# ------------------------------------------------------------------------------

def ring_through_step(switch_cycle, settle, cycles=16, lag=100e-12, counts=None):
    """Ring, divider and reference edges of a loop in lock at 800 MHz that steps to N = 31.

    The divider counts counts[k] ring cycles in cycle k (32 up to switch_cycle,
    then 31). After the step the ring runs at settle(t) Hz, t from the step
    edge. Reference edges lead the divider by lag in lock and keep their period.
    """
    counts = counts or [32] * switch_cycle + [31] * (cycles - switch_cycle)
    start = 60e-9
    ring = [start]
    div = [start]
    step = None
    for count in counts:
        for _ in range(count):
            t = ring[-1]
            f = 800e6 if step is None or t < step else settle(t - step)
            ring.append(t + 1 / f)
        div.append(ring[-1])
        if step is None and count == 31:
            step = div[-1]
    ring = np.array(ring)
    div = np.array(div)
    ref = div[0] - lag + PERIOD * np.arange(-1, cycles + 2)
    return ring, div, ref, step


def slowing(t):
    return 775e6 + 25e6 * np.exp(-t / 150e-9)


def step_case(vint_slope, counts=None, cycles=16, lag=100e-12, raw=False):
    ring, div, ref, step = ring_through_step(2, slowing, cycles=cycles, counts=counts, lag=lag)
    time = np.arange(0, ring[-1] + 1e-9, 0.1e-9)
    # vint still before the step, then a ramp
    vint = 1.1 + vint_slope * np.clip(time - (step if step else time[-1]), 0, None)
    data = {"time": time, "v(xcore.vint)": vint, "i(vdd)": np.full_like(time, -3e-3)}
    arguments = (data, ref, div, ring, {"target": div[0]}, VDD)
    if raw:
        return arguments
    return lock.step_judgement(*arguments)[0], div, step


def test_counts_32_then_31():
    figures, div, step = step_case(-3e4)
    assert figures["step_counted"] == 1
    assert (figures["step_count_before_min"], figures["step_count_before_max"]) == (32, 32)
    assert (figures["step_count_after_min"], figures["step_count_after_max"]) == (31, 31)
    assert figures["step_power_cycles"] == 2
    # The divider leads by the ring cycle that it dropped, 1.25 ns at 800 MHz
    assert figures["step_phase_at_step_ps"] == pytest.approx(100 - 1250, abs=1)
    assert figures["step_phase_first_ps"] == pytest.approx(100, abs=0.5)
    assert figures["step_power_mw"] == pytest.approx(5.4, rel=1e-6)


def test_step_edge_ends_the_first_cycle_counted_31():
    _, div, step = step_case(-3e4)
    _, edge = lock.step_judgement(*step_case(-3e4, raw=True))
    assert edge == pytest.approx(div[3])
    assert edge == pytest.approx(step)


@pytest.mark.parametrize("counts", [
    [32, 33] + [31] * 14,           # a cycle in lock miscounted
    [32, 32] + [31] * 6 + [32] * 8,  # the step undone
    [32, 32, 30] + [31] * 13,       # first cycle after the switch counted short
])
def test_wrong_counts_are_found(counts):
    figures, _, _ = step_case(-3e4, counts=counts)
    assert figures["step_counted"] == 0


def test_vint_must_fall_after_the_step():
    # vint is read half a cycle before the step edge and half a cycle after the
    # tenth compared edge, so a ramp of 30 mV/us from the step edge falls 11.4 mV
    figures, _, _ = step_case(-3e4)
    assert figures["step_vint_moved_mv"] == pytest.approx(-11.4, rel=1e-6)
    assert figures["step_right_sign"] == 1
    # Rising, or falling less than a static phase error could move it
    assert step_case(3e4)[0]["step_right_sign"] == 0
    assert step_case(-2e3)[0]["step_vint_moved_mv"] == pytest.approx(-0.76, rel=1e-6)
    assert step_case(-2e3)[0]["step_right_sign"] == 0


def test_a_static_error_either_way_leaves_the_sign():
    for lag in (-140e-12, 140e-12):
        figures, _, _ = step_case(-3e4, lag=lag)
        assert figures["step_right_sign"] == 1
        assert figures["step_phase_first_ps"] == pytest.approx(lag * 1e12, abs=0.5)


def test_run_short_of_ten_cycles_after_the_step_fails():
    with pytest.raises(MeasureError):
        step_case(-3e4, cycles=10)


def test_run_without_a_cycle_in_lock_fails():
    with pytest.raises(MeasureError):
        step_case(-3e4, counts=[31] * 16)


def test_run_without_the_step_fails():
    with pytest.raises(MeasureError):
        step_case(-3e4, counts=[32] * 16)


# ------------------------------------------------------------------------------
# Step against the model over ten reference cycles
# ------------------------------------------------------------------------------

def pulses(edges, widths):
    """Corner points of a 0 to VDD clock with 20 ps ramps."""
    times, values = [0.0], [0.0]
    for edge, width in zip(edges, widths):
        times += [edge - 10e-12, edge + 10e-12, edge + width - 10e-12, edge + width + 10e-12]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def write_step_wave(path, ring, div, ref, step, vint_slope=-3e4, stop=None):
    stop = stop or ring[-1]
    signals = {
        "v(ref_clk)": pulses(ref, [PERIOD / 2] * len(ref)),
        "v(div_clk)": pulses(div, [1.25e-9] * len(div)),
        "v(xcore.clk_ring)": pulses(ring[:-1], np.diff(ring) / 2),
    }
    time = np.unique(np.concatenate([corner for corner, _ in signals.values()]))
    time = time[(time >= 0) & (time <= stop)]
    columns = {name: np.interp(time, *corners) for name, corners in signals.items()}
    columns["v(xcore.vint)"] = 1.1 + vint_slope * np.clip(time - step, 0, None)
    columns["i(vdd)"] = np.full_like(time, -3e-3)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([time] + [columns[name] for name in names]), fmt="%.12e")


def model_on(ring, ref, step, scale, late=0):
    """A model whose deviation from 775 MHz is scale times the transistors', late cycles behind."""
    ends = ref[(ref > step + PERIOD / 2) & (ref <= ring[-1])]
    f_transistor = lock.cycle_frequency(ring, np.concatenate([[ends[0] - PERIOD], ends]))
    f_transistor = np.concatenate([[800e6] * late, f_transistor])[:len(ends)]
    # The model's own time, with its step edge 0.4 us in
    shift = step - 0.4e-6
    return types.SimpleNamespace(time=ends - shift, frequency=775e6 + scale * (f_transistor - 775e6),
                                 step_time=0.4e-6, window_end=ends[-1] - shift)


def test_ten_cycle_error_known_answers(tmp_path):
    ring, div, ref, step = ring_through_step(2, slowing, cycles=16)
    wave = tmp_path / "step.dat"
    write_step_wave(wave, ring, div, ref, step)
    timing = {"target": div[0]}
    figures, table = lock.step_figures(wave, VDD, timing, model_on(ring, ref, step, 1.0))
    assert figures["step_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["step_cycles"] == 10
    assert figures["step_edge_us"] == pytest.approx(step * 1e6, abs=2e-6)
    # Ten reference cycles, the last ending where the reference leads the step edge's by 1.15 ns
    assert figures["step_window_us"] == pytest.approx((10 * PERIOD + 1.15e-9) * 1e6, abs=2e-5)
    assert table.shape == (10, 3)
    assert table[0, 1] == pytest.approx(775e6 + 25e6 * np.exp(-20e-9 / 150e-9), rel=2e-3)

    figures, _ = lock.step_figures(wave, VDD, timing, model_on(ring, ref, step, 1.1))
    assert figures["step_error_pct"] == pytest.approx(10.0, abs=0.05)
    figures, _ = lock.step_figures(wave, VDD, timing, model_on(ring, ref, step, 0.5))
    assert figures["step_error_pct"] == pytest.approx(50.0, abs=0.1)
    # A model one reference cycle late is far out
    figures, _ = lock.step_figures(wave, VDD, timing, model_on(ring, ref, step, 1.0, late=1))
    assert figures["step_error_pct"] > 20


def test_whole_window_error_and_its_first_ten_cycles(tmp_path):
    ring, div, ref, step = ring_through_step(2, slowing, cycles=16)
    wave = tmp_path / "step.dat"
    write_step_wave(wave, ring, div, ref, step)
    model = model_on(ring, ref, step, 1.2)
    figures, table = lock.step_figures(wave, VDD, {"target": div[0]}, model, cycles=None)
    assert figures["step_cycles"] == len(model.time) > 10
    assert figures["step_error_pct"] == pytest.approx(20.0, abs=0.05)
    assert figures["step_error_ten_pct"] == pytest.approx(20.0, abs=0.05)
    # A window that reaches past the run fails
    model.window_end += PERIOD
    with pytest.raises(MeasureError):
        lock.step_figures(wave, VDD, {"target": div[0]}, model, cycles=None)


def test_ten_cycle_error_on_a_short_wave_fails(tmp_path):
    ring, div, ref, step = ring_through_step(2, slowing, cycles=16)
    wave = tmp_path / "step.dat"
    write_step_wave(wave, ring, div, ref, step, stop=step + 8 * PERIOD)
    with pytest.raises(MeasureError):
        lock.step_figures(wave, VDD, {"target": div[0]}, model_on(ring, ref, step, 1.0))
    with pytest.raises(MeasureError):
        lock.step_figures(tmp_path / "absent.dat", VDD, {"target": div[0]},
                          model_on(ring, ref, step, 1.0))
    wave.write_text("time v(ref_clk)\n0 0\n1e-9 zz\n")
    with pytest.raises(MeasureError):
        lock.step_figures(wave, VDD, {"target": div[0]}, model_on(ring, ref, step, 1.0))


# ------------------------------------------------------------------------------
# Timing of the runs
# ------------------------------------------------------------------------------

def probe_at(f_ring, edges=(20e-9, 60e-9)):
    edges = np.array(edges)
    return {"f_ring": f_ring, "div_edges": edges, "refbuf_delay": 150e-12}


def test_in_lock_plan_ends_half_a_cycle_after_its_cycles():
    timing = lock.in_lock_plan(probe_at(800e6, (20e-9, 20e-9 + 32 / 800e6)), 10)
    assert timing["target"] == pytest.approx(60e-9)
    assert timing["in_lock_end"] == pytest.approx(60e-9 + 10.5 * PERIOD)
    assert timing["tstop"] == timing["in_lock_end"]
    assert "n_switch" not in timing


def test_first_edge_placed_past_a_short_pre_run():
    # A 60 ns pre-run with its last divider edge at 22.6 ns
    timing = lock.loop_timing(probe_at(800e6, (22.6e-9,)), 100e-12)
    assert timing["target"] == pytest.approx(62.6e-9)
    timing = lock.loop_timing(probe_at(790e6, (5e-9,)), 100e-12)
    assert timing["target"] == pytest.approx(5e-9 + 32 / 790e6)
    with pytest.raises(lock.LockError):
        lock.loop_timing(probe_at(800e6, ()), 100e-12)


def test_step_plan_ends_ten_cycles_after_the_step():
    timing = lock.step_plan(probe_at(800e6), 1, 10 * PERIOD, 0.15 * PERIOD)
    assert timing["n_switch"] == pytest.approx(timing["in_lock_end"])
    assert timing["n_switch"] == pytest.approx(60e-9 + 1.5 * PERIOD)
    assert timing["step_guess"] == pytest.approx(60e-9 + 2 * PERIOD + 31 / 800e6)
    assert timing["tstop"] == pytest.approx(timing["step_guess"] + 10.15 * PERIOD)


def test_bench_without_its_netlist_fails(tmp_path):
    with pytest.raises(lock.LockError):
        lock.run_lock(tmp_path, {"corner": "tt"}, None, step=True)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(lock.LockError):
        lock.run_lock(tmp_path, {"corner": "tt", "header": str(header),
                                 "netlist": str(tmp_path / "absent.spice"), "vdd": 1.8})


# ------------------------------------------------------------------------------
# ngspice on a pipe
# ------------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the path")
def test_session_halts_and_resumes(tmp_path):
    deck = tmp_path / "rc.spice"
    deck.write_text("* lock test: rc halted and resumed\nV1 a 0 sin(0 1 100meg)\nR1 a b 1k\n"
                    "C1 b 0 1p\n.control\nset num_threads=1\nset wr_singlescale\n"
                    "set wr_vecnames\n.endc\n.end\n")
    session = lock.Session(deck, tmp_path / "rc.log")
    session.advance(20e-9, 100e-9)
    session.write(tmp_path / "a.dat", ["v(b)"])
    session.advance(50e-9, 100e-9)
    session.write(tmp_path / "b.dat", ["v(b)"])
    session.close()
    first = np.loadtxt(tmp_path / "a.dat", skiprows=1)
    second = np.loadtxt(tmp_path / "b.dat", skiprows=1)
    assert first[-1, 0] == pytest.approx(20e-9, abs=0.5e-9)
    assert second[-1, 0] == pytest.approx(50e-9, abs=0.5e-9)


# ------------------------------------------------------------------------------
# Pre-run figures and the step run started on a predicted timing
# ------------------------------------------------------------------------------

def write_probe(path, f_ring=790e6, start=1e-9, refbuf=150e-12, first_count=10):
    """Pre-run wave of a ring from start, divided by 32, and a reference pin late by refbuf."""
    time = np.arange(0, lock.PROBE_STOP, 5e-12)
    ring = start + np.arange(int((lock.PROBE_STOP - start) * f_ring)) / f_ring
    div = ring[first_count::lock.N_LOCK]
    ref = lock.PROBE_REF_DELAY + 100e-12 + refbuf + np.arange(2) * PERIOD
    columns = {
        "v(ref_clk)": square(time, ref, 20e-9),
        "v(div_clk)": square(time, div, 1.25e-9),
        "v(xcore.clk_ring)": square(time, ring, 0.5 / f_ring),
        "v(xcore.vint)": np.full_like(time, 1.1),
        "v(xcore.vprop)": np.full_like(time, 1.0),
        "v(xcore.vring)": np.full_like(time, 0.9),
        "i(vdd)": np.full_like(time, -3e-3),
    }
    with open(path, "w") as handle:
        handle.write("time " + " ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack([time, *columns.values()]), fmt="%.9e")
    return ring, div


def test_probe_figures_known_answers(tmp_path):
    ring, div = write_probe(tmp_path / "probe.dat")
    probe = lock.probe_figures(tmp_path / "probe.dat", VDD, 1.1, 0)
    assert probe["f_ring"] == pytest.approx(790e6, rel=1e-4)
    assert probe["ring_start"] == pytest.approx(1e-9 + 0.5 * 20e-12, abs=2e-12)
    assert probe["refbuf_delay"] == pytest.approx(150e-12 + 10e-12, abs=2e-12)
    assert probe["div_edges"] == pytest.approx(div + 10e-12, abs=2e-12)


def test_probe_figures_of_a_garbled_wave_fail(tmp_path):
    wave = tmp_path / "probe.dat"
    wave.write_text("time v(ref_clk) v(div_clk)\n0 0 0\n1e-9 zz 0\n")
    with pytest.raises(MeasureError):
        lock.probe_figures(wave, VDD, 1.1, 0)
    with pytest.raises(MeasureError):
        lock.probe_figures(tmp_path / "absent.dat", VDD, 1.1, 0)


def pre_run_at(f_ring, first_count=33, start=0.9e-9, refbuf=150e-12, index=0, vint=1.1):
    edges = start + (first_count + lock.N_LOCK * np.arange(2)) / f_ring
    return {"index": index, "vint": vint, "f_ring": f_ring, "ring_start": start,
            "div_edges": edges, "refbuf_delay": refbuf}


def test_prediction_scales_edges_about_the_ring_start():
    predicted = lock.predicted_probe(pre_run_at(799e6), 1.12, 800e6)
    assert predicted["div_edges"] == pytest.approx(pre_run_at(800e6)["div_edges"], abs=1e-15)
    assert predicted["vint"] == 1.12
    assert predicted["refbuf_delay"] == 150e-12
    # Scaled about t = 0 instead, the first compared edge would move by 40 ns x 1250 ppm
    edge = lock.loop_timing(predicted, lock.OFFSET)["target"]
    assert edge == pytest.approx(0.9e-9 + 33 / 800e6, abs=1e-15)


def test_prediction_from_a_bad_pre_run_fails():
    with pytest.raises(lock.LockError):
        lock.predicted_probe(dict(pre_run_at(799e6), div_edges=np.array([])), 1.1, 800e6)
    with pytest.raises(lock.LockError):
        lock.predicted_probe(dict(pre_run_at(799e6), ring_start=math.nan), 1.1, 800e6)
    with pytest.raises(lock.LockError):
        lock.predicted_probe(pre_run_at(799e6), 1.1, 0.0)
    with pytest.raises(lock.LockError):
        lock.predicted_probe(dict(pre_run_at(799e6), ring_start=50e-9), 1.1, 800e6)


@pytest.mark.parametrize("confirmed_f, kept", [(800e6, True), (800.3e6, True), (799.7e6, True),
                                               (800.8e6, False), (799.2e6, False)])
def test_predicted_edge_within_20_ps_is_kept(confirmed_f, kept):
    # 0.3 MHz moves the edge at 42 ns by 16 ps, 0.8 MHz by 42 ps, either way
    predicted = lock.predicted_probe(pre_run_at(799e6), 1.1, 800e6)
    result, edge_ps, lag_ps = lock.prediction_kept(predicted, pre_run_at(confirmed_f))
    assert result is kept
    expected = (0.9e-9 + 33 / 800e6 - (0.9e-9 + 33 / confirmed_f)) * 1e12
    assert edge_ps == pytest.approx(expected, abs=0.01)
    assert lag_ps == pytest.approx(-expected, abs=0.01)


def test_divider_starting_elsewhere_is_started_again():
    predicted = lock.predicted_probe(pre_run_at(799e6), 1.1, 800e6)
    kept, edge_ps, _ = lock.prediction_kept(predicted, pre_run_at(800e6, first_count=18))
    assert not kept
    # Edges of a 22.6 ns divider edge and the next past 40 ns: 32 - 15 ring cycles late
    assert edge_ps == pytest.approx(-17 / 800e6 * 1e12, abs=0.01)


def test_slower_reference_buffer_counts_in_the_lag():
    predicted = lock.predicted_probe(pre_run_at(800e6), 1.1, 800e6)
    kept, edge_ps, lag_ps = lock.prediction_kept(predicted, pre_run_at(800e6, refbuf=175e-12))
    assert edge_ps == pytest.approx(0, abs=1e-3)
    assert lag_ps == pytest.approx(-25, abs=1e-3)
    assert not kept


class FakeRuns:
    """Pre-runs at given frequencies and first divider counts, and a record of the step runs."""

    def __init__(self, passes):
        self.passes = passes
        self.events = []

    def install(self, monkeypatch):
        band = {"code": 23, "f_lo": 650.0, "f_mid": 790.0, "f_hi": 930.0, "vrefi": 1.0}
        monkeypatch.setattr(lock, "search_code", lambda work, env: band)
        monkeypatch.setattr(lock, "start_pre_run",
                            lambda work, env, code, vint, index, nice=0: ("deck", index))
        monkeypatch.setattr(lock, "finish_pre_run", self.finish)
        monkeypatch.setattr(lock, "stop_batch", lambda job: self.events.append(("stop", job)))

    def finish(self, work, env, vint, index, started):
        f_ring, first_count = self.passes[index]
        self.events.append(("pre-run", index))
        return dict(pre_run_at(f_ring, first_count, index=index, vint=vint), cpu=1.0)

    def launch(self, code, probe):
        job = len([event for event in self.events if event[0] == "start"])
        self.events.append(("start", job))
        return {"job": job, "timing": lock.loop_timing(probe, lock.OFFSET)}


def test_preset_met_at_once_starts_on_its_own_timing(monkeypatch, tmp_path):
    runs = FakeRuns([(800.05e6, 33)])
    runs.install(monkeypatch)
    _, probes, run = lock.preset_and_start(tmp_path, {}, runs.launch)
    assert len(probes) == 1
    assert runs.events == [("pre-run", 0), ("start", 0)]
    assert (run["predicted_from"], run["kept"], run["starts"]) == (0, 0, 1)


def test_confirmed_prediction_keeps_the_run(monkeypatch, tmp_path):
    runs = FakeRuns([(799e6, 33), (800.05e6, 33)])
    runs.install(monkeypatch)
    _, probes, run = lock.preset_and_start(tmp_path, {}, runs.launch)
    assert len(probes) == 2
    assert runs.events == [("pre-run", 0), ("start", 0), ("pre-run", 1)]
    assert (run["predicted_from"], run["kept"], run["starts"]) == (0, 1, 1)
    assert abs(run["edge_ps"]) < 5


def test_misplaced_prediction_starts_again(monkeypatch, tmp_path):
    runs = FakeRuns([(799e6, 33), (800.05e6, 18)])
    runs.install(monkeypatch)
    _, _, run = lock.preset_and_start(tmp_path, {}, runs.launch)
    assert runs.events == [("pre-run", 0), ("start", 0), ("pre-run", 1), ("stop", 0), ("start", 1)]
    assert (run["predicted_from"], run["kept"], run["starts"]) == (1, 0, 2)


def test_preset_missed_again_corrects_and_keeps_the_last_pass(monkeypatch, tmp_path):
    # The second pass misses by 500 ppm, so its run stops; the third is the last and
    # stands at 200 ppm, its first compared edge 8 ps from the prediction
    runs = FakeRuns([(799e6, 33), (799.6e6, 33), (800.16e6, 33)])
    runs.install(monkeypatch)
    _, probes, run = lock.preset_and_start(tmp_path, {}, runs.launch)
    assert len(probes) == 3
    assert runs.events == [("pre-run", 0), ("start", 0), ("pre-run", 1), ("stop", 0),
                           ("start", 1), ("pre-run", 2)]
    assert (run["predicted_from"], run["kept"], run["starts"]) == (1, 1, 2)


def test_preset_without_a_launch_starts_nothing(monkeypatch, tmp_path):
    runs = FakeRuns([(799e6, 33), (800.05e6, 33)])
    runs.install(monkeypatch)
    _, probes = lock.preset(tmp_path, {})
    assert len(probes) == 2
    assert runs.events == [("pre-run", 0), ("pre-run", 1)]


def test_side_work_runs_at_a_lower_priority():
    import subprocess
    code = "import os; print(os.nice(0))"
    own = int(subprocess.run([sys.executable, "-c", code], capture_output=True, text=True).stdout)
    lowered = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                             preexec_fn=lock.lowered(lock.SIDE_NICE)).stdout
    assert int(lowered) == min(own + lock.SIDE_NICE, 19)
    assert lock.lowered(0) is None


# ------------------------------------------------------------------------------
# Start of the transistor decks and the gate line
# ------------------------------------------------------------------------------

def transistor_deck(tmp_path):
    env = {"header": str(tmp_path / "header.spice"), "netlist": str(tmp_path / "cells.spice"),
           "vdd": VDD}
    return lock.loop_deck(env, "pre-run 0, detector held off", 28, 0.65, lock.PROBE_REF_DELAY, None,
                          lock.batch_run(lock.PROBE_STOP, "probe_0.dat"))


def test_transistor_deck_starts_enabled_from_the_operating_point(tmp_path):
    lines = transistor_deck(tmp_path).splitlines()
    enable = [line for line in lines if line.startswith("Vcore_en")]
    assert len(enable) == 1 and enable[0].split()[-1] == f"{VDD:g}"
    tran = [line for line in lines if line.startswith("tran ")]
    assert len(tran) == 1 and "uic" not in tran[0].lower()


def test_transistor_deck_prints_the_gate_line_after_its_run(tmp_path):
    text = transistor_deck(tmp_path)
    save = next(line for line in text.splitlines() if line.startswith("save "))
    assert lock.GATE_LINE in save.split()
    assert text.index(lock.GATE_LINE_PRINT) > text.index("wrdata probe_0.dat")
    assert "gl_start_v" in lock.GATE_LINE_PRINT and "gl_end_v" in lock.GATE_LINE_PRINT


def test_behavioural_deck_has_no_gate_line(tmp_path):
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": VDD}
    text = lock.loop_deck(env, "behavioural", 28, 0.65, 5e-9, 50e-9, "tran 1p 1n",
                          saves=lock.BEHAV_SAVES, probes=())
    assert lock.GATE_LINE not in text


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on the path")
def test_gate_line_print_runs_in_ngspice(tmp_path):
    deck = tmp_path / "line.spice"
    deck.write_text("* lock test: gate line printed at start and end\n"
                    ".subckt ico a\nR1 a gl 1k\nC1 gl 0 1p\n.ends ico\n"
                    ".subckt core a\nXico a ico\n.ends core\n"
                    "V1 a 0 pwl(0 0 1n 1)\nXcore a core\n"
                    f".control\nset num_threads=1\nsave {lock.GATE_LINE}\ntran 0.1n 20n\n"
                    f"{lock.GATE_LINE_PRINT}\n.endc\n.end\n")
    log = tmp_path / "line.log"
    lock.run_batch(deck, log)
    values = dict(line.split(" = ") for line in log.read_text().splitlines()
                  if line.startswith("gl_"))
    assert float(values["gl_start_v"]) == pytest.approx(0.0, abs=1e-9)
    assert float(values["gl_end_v"]) == pytest.approx(1.0, abs=1e-3)
