# ==============================================================================
# test_crossings.py        Record of the benches at the crossings
# ==============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

CROSSINGS = ["ss_-40_1.71_high", "ff_125_1.71_low"]


def run(build, name, log, text):
    folder = build / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def rows(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("  ")}


def test_both_runs_ok(tmp_path):
    run(tmp_path, "cross-pfd-ss_-40_1.71_high", "run.log", "reset_ps = 281\ncpu_s = 12.0\n")
    run(tmp_path, "cross-pfd-ff_125_1.71_low", "run.log", "reset_ps = 190\nwide = 1\ncpu_s = 9.5\n")
    text, status = crossings.record(tmp_path, CROSSINGS, ["pfd"])
    assert status == 0
    assert rows(text)["state"] == ["ok", "ok"]
    assert rows(text)["reset_ps"] == ["281", "190"]
    assert rows(text)["wide"] == ["-", "1"]


def test_failed_deck_and_missing_run(tmp_path):
    run(tmp_path, "cross-pfd-ss_-40_1.71_high", "deck.log", "reset_ps = 281\nFAIL: reset width\n")
    text, status = crossings.record(tmp_path, CROSSINGS, ["pfd"])
    assert status == 1
    assert "ss_-40_1.71_high: FAIL: reset width" in text
    assert rows(text)["state"] == ["failed", "missing"]


def test_fail_line_in_finished_run(tmp_path):
    for crossing in CROSSINGS:
        run(tmp_path, f"cross-osc-{crossing}", "run.log", "fmin_mhz = 165\n")
    (tmp_path / "cross-osc-ff_125_1.71_low" / "run.log").write_text("ERROR: no steady ring\n")
    text, status = crossings.record(tmp_path, CROSSINGS, ["osc"])
    assert status == 1
    assert "ff_125_1.71_low: ERROR: no steady ring" in text


def test_failed_bench_left_in_its_temporary_folder(tmp_path):
    run(tmp_path, "cross-model-ss_-40_1.71_high", "run.log", "jitter_ps = 10.5\n")
    run(tmp_path, "cross-model-ff_125_1.71_low.tmp", "run.log", "jitter_ps = 11.0\n")
    text, status = crossings.record(tmp_path, CROSSINGS, ["model"])
    assert status == 1
    assert rows(text)["state"] == ["ok", "failed"]
    assert "ff_125_1.71_low: last line: jitter_ps = 11.0" in text


def test_failed_bench_with_its_own_message(tmp_path):
    run(tmp_path, "cross-model-ss_-40_1.71_high.tmp", "run.log", "model: no steady ring after 3 attempts\n")
    run(tmp_path, "cross-model-ff_125_1.71_low", "run.log", "")
    text, status = crossings.record(tmp_path, CROSSINGS, ["model"])
    assert status == 1
    assert "ss_-40_1.71_high: last line: model: no steady ring after 3 attempts" in text
    assert "ff_125_1.71_low: empty log" in text


def test_header_passives_against_transistors():
    import header
    slow = header.header("ss", passives="low")
    assert "parameters_fet_ss.spice" in slow
    assert "parameters_res_low.spice" in slow and "parameters_cap_low.spice" in slow
    assert "rescap/res_low__cap_low.spice" in slow and "res_high" not in slow
    fast = header.header("ff", passives="high")
    assert "parameters_fet_ff.spice" in fast and "rescap/res_high__cap_high__lin.spice" in fast
    assert "res_low" not in fast
    assert "rescap/res_high__cap_high.spice" in header.header("ss")


def test_measure_lines_and_dotted_names(tmp_path):
    text = ("p_quiet             =  -1.370842e-05 from=  6.000000e-08 to=  8.000250e-08\n"
            "pump.i_phase_ps_worst = 82.9994\n"
            " Reference value :  4.40120e-10\n")
    for crossing in CROSSINGS:
        run(tmp_path, f"cross-pump-{crossing}", "run.log", text)
    record, status = crossings.record(tmp_path, CROSSINGS, ["pump"])
    assert status == 0
    table = rows(record)
    assert table["p_quiet"] == ["-1.370842e-05"] * 2
    assert table["pump.i_phase_ps_worst"] == ["82.9994"] * 2
    assert "Reference" not in table
