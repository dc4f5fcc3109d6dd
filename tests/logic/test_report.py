# ==============================================================================
# test_report.py           Case list and figures of the logic bench
# ==============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402


def passed(names):
    return {name: {"case": name, "passed": True, "detail": ""} for name in names}


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line and line.split(" = ")[0].isidentifier():
            name, value = line.split(" = ")
            values[name] = int(value)
    return values


def test_all_pass(capsys):
    assert logic.report(passed(logic.CASES), 0) == 0
    assert figures(capsys.readouterr().out) == {
        "failures": 0, "cases": len(logic.CASES), "unknown_outputs": 0}


def test_miss_stays_listed(capsys):
    recorded = passed(logic.CASES)
    recorded["held_off"] = {"case": "held_off", "passed": False, "detail": "lock rose"}
    assert logic.report(recorded, 0) == 1
    out = capsys.readouterr().out
    assert "held_off" in out and "miss" in out and "lock rose" in out
    assert figures(out)["failures"] == 1


def test_missing_case_is_a_miss(capsys):
    recorded = passed(logic.CASES[:-2])
    assert logic.report(recorded, 0) == 2
    out = capsys.readouterr().out
    assert "did not finish" in out
    assert figures(out)["cases"] == len(logic.CASES)


def test_unknown_case_counts(capsys):
    recorded = passed(logic.CASES + ["renamed_case"])
    assert logic.report(recorded, 0) == 1
    capsys.readouterr()


def test_reset_test_absent_counts_every_output(capsys):
    recorded = passed(logic.CASES)
    logic.report(recorded, None)
    assert figures(capsys.readouterr().out)["unknown_outputs"] == logic.OUTPUT_PORTS
