# ==============================================================================
# test_results.py          Figures and plots of the typical benches
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import results  # noqa: E402


def bands(path, codes=64):
    lines = ["code,f_lo_mhz,f_mid_mhz,f_hi_mhz"]
    for code in range(codes):
        middle = 170 * 1.03 ** code
        lines.append(f"{code},{0.9 * middle:.3f},{middle:.3f},{1.1 * middle:.3f}")
    path.write_text("\n".join(lines) + "\n")


def transient(path, cycles=30):
    time = np.arange(cycles) / 25e6
    errors = 2e-9 * 0.7 ** np.arange(cycles)
    np.savetxt(path, np.column_stack([time, errors, np.full(cycles, 1.08), np.full(cycles, 1.0)]),
               delimiter=",", header="time_s,phase_error_s,vint_v,vprop_v", comments="")


def typical_runs(folder):
    (folder / "osc").mkdir(parents=True)
    (folder / "lock" / "lock").mkdir(parents=True)
    bands(folder / "osc" / "bands.csv")
    (folder / "osc" / "run.log").write_text("fmin_mhz = 165.5\nn48_refused = 0\ncpu_s = 420.0\n")
    (folder / "lock" / "run.log").write_text("lock: step run started\nlocked = 1\npower_mw = 5.67\n")
    transient(folder / "lock" / "lock" / "behav_transient.csv")
    return folder


def test_figures_are_read_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("osc.py: note\nfmax_mhz = 1335\n  cal_misses = 0\nnot = a figure\nratio = nan\n")
    assert results.figures(log) == {"fmax_mhz": 1335.0, "cal_misses": 0.0, "ratio": pytest.approx(np.nan,
                                                                                                 nan_ok=True)}


def test_table_of_a_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        results.table("osc", tmp_path / "absent.log")
    (tmp_path / "empty.log").write_text("osc.py: failed\n")
    with pytest.raises(SystemExit):
        results.table("osc", tmp_path / "empty.log")


def test_typical_plots_from_the_run_folders(tmp_path, capsys):
    runs = typical_runs(tmp_path / "typical")
    plots = tmp_path / "plots"
    assert results.main(["--runs", str(runs), "--plots", str(plots)]) == 0
    for name in ("tuning_curves.png", "lock_settling.png"):
        assert (plots / name).read_bytes()[:4] == b"\x89PNG"
    out = capsys.readouterr().out
    assert "n48_refused" in out and "power_mw" in out


def test_band_table_short_of_codes_fails(tmp_path):
    bands(tmp_path / "bands.csv", codes=63)
    with pytest.raises(SystemExit):
        results.plot_bands(tmp_path / "bands.csv", tmp_path / "out.png", "short")


def test_loop_run_without_its_settling_table_fails(tmp_path):
    runs = typical_runs(tmp_path / "typical")
    (runs / "lock" / "lock" / "behav_transient.csv").unlink()
    with pytest.raises(SystemExit):
        results.main(["--runs", str(runs), "--plots", str(tmp_path / "plots")])


def test_transient_with_marks(tmp_path):
    transient(tmp_path / "lock_transient.csv")
    results.plot_transient(tmp_path / "lock_transient.csv", tmp_path / "lock.png", "whole loop",
                           settle_us=0.24, judged=(0.6, 1.0))
    assert (tmp_path / "lock.png").stat().st_size > 1000
    (tmp_path / "bad.csv").write_text("time_s,phase_error_s\n0,1e-9\n4e-8,1e-9\n")
    with pytest.raises(SystemExit):
        results.plot_transient(tmp_path / "bad.csv", tmp_path / "bad.png", "bad")


def test_revision_outside_git(tmp_path):
    assert results.revision(tmp_path) == "tree outside git"
    assert len(results.revision().split()[0]) == 7
