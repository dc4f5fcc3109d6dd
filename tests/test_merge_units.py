# ==============================================================================
# test_merge_units.py      Merging of parallel extracted units
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import header  # noqa: E402
import merge_units  # noqa: E402
from merge_units import MergeError  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8"
UNIT = "ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5"


def units(count, drain="d", gate="g", source="s", body="w", extra=UNIT, first=0):
    return "".join(f"X{first + index} {drain} {gate} {source} {body} {PFET} {extra}\n"
                   for index in range(count))


def wrap(body, ports="g d s w"):
    return f"* test, extracted by Magic\n.subckt test {ports}\n{body}.ends test\n"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_sixteen_units_become_one_line():
    text, before, after = merge_units.merge(wrap(units(16) + "Cw0 d g 3.4e-15\n"))
    assert (before, after) == (16, 1)
    assert devices(text) == [f"X0 d g s w {PFET} {UNIT} m=16 mult=16"]
    assert "Cw0 d g 3.4e-15" in text.splitlines()


def test_lines_outside_devices_kept_in_order():
    body = "Cw0 d g 1e-15\n" + units(2) + "Rsubstrate untied_substrate 0 1m\n" + units(2, first=2)
    lines = merge_units.merge(wrap(body))[0].splitlines()
    assert lines[0] == "* test, extracted by Magic"
    assert lines[1:5] == [".subckt test g d s w", "Cw0 d g 1e-15",
                          f"X0 d g s w {PFET} {UNIT} m=4 mult=4",
                          "Rsubstrate untied_substrate 0 1m"]
    assert lines[-1] == ".ends test"


def test_single_device_gets_no_multiplier():
    text = merge_units.merge(wrap(units(1)))[0]
    assert devices(text) == [f"X0 d g s w {PFET} {UNIT}"]


def test_swapped_drain_and_source_merge_with_their_areas():
    body = (f"X0 d g s w {PFET} ad=0.1 as=0.3 pd=1 ps=3 w=0.5 l=0.5\n"
            f"X1 s g d w {PFET} ad=0.3 as=0.1 pd=3 ps=1 w=0.5 l=0.5\n")
    text = merge_units.merge(wrap(body))[0]
    assert devices(text) == [f"X0 d g s w {PFET} ad=0.1 as=0.3 pd=1 ps=3 w=0.5 l=0.5 m=2 mult=2"]


def test_areas_are_averaged():
    body = (f"X0 d g s w {PFET} ad=0.1 as=0.2 pd=1 ps=2 w=0.5 l=0.5\n"
            f"X1 d g s w {PFET} ad=0.3 as=0.2 pd=3 ps=2 w=0.5 l=0.5\n")
    fields = devices(merge_units.merge(wrap(body))[0])[0].split()
    assert "ad=0.2" in fields and "pd=2" in fields and "m=2" in fields


@pytest.mark.parametrize("text, value", [("0.145", 0.145), ("5.05456k", 5054.56), ("2e-15", 2e-15),
                                         ("1meg", 1e6), ("3m", 3e-3), ("4.5u", 4.5e-6),
                                         ("1.2F", 1.2e-15), (".5", 0.5), ("2mil", 50.8e-6)])
def test_spice_numbers(text, value):
    assert merge_units.number(text, "x", "line") == pytest.approx(value, rel=1e-12)


def test_suffixed_areas_are_averaged():
    # Magic writes large shared areas with a suffix, such as ps=5.05456k
    body = (f"X0 vdd vdd vdd vdd {PFET} ad=0.0725 pd=0.79 as=466.28281 ps=5.05456k w=0.5 l=0.5\n"
            f"X1 vdd vdd vdd vdd {PFET} ad=0.0725 pd=0.79 as=0 ps=0 w=0.5 l=0.5\n")
    fields = devices(merge_units.merge(wrap(body, "vdd"))[0])[0].split()
    assert "as=233.141" in fields and "ps=2527.28" in fields


def test_existing_multipliers_add_up():
    body = units(1, extra=UNIT + " M=16") + units(2, first=1)
    text, before, after = merge_units.merge(wrap(body))
    assert devices(text) == [f"X0 d g s w {PFET} {UNIT} m=18 mult=18"]


@pytest.mark.parametrize("other", [
    dict(drain="n1"),
    dict(gate="g2"),
    dict(body="vdd"),
    dict(extra="ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=1"),
    dict(extra="ad=0.145 pd=1.58 as=0.145 ps=1.58 w=1 l=0.5"),
])
def test_different_devices_stay_apart(other):
    body = units(3) + units(2, first=3, **other)
    text, before, after = merge_units.merge(wrap(body, "g d s w n1 g2 vdd"))
    assert (before, after) == (5, 2)


def test_models_stay_apart():
    body = units(2) + "X2 d g s w sky130_fd_pr__pfet_01v8_lvt " + UNIT + "\n"
    assert merge_units.merge(wrap(body))[1:] == (3, 2)


def test_two_terminal_devices_keep_their_order():
    # A MIM's plates are not interchangeable, so c0 and c1 are never swapped
    body = ("X0 t b sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n"
            "X1 b t sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n"
            "X2 t b sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n")
    text = merge_units.merge(wrap(body, "t b"))[0]
    assert devices(text) == ["X0 t b sky130_fd_pr__cap_mim_m3_1 l=5 w=5 m=2 mult=2",
                             "X1 b t sky130_fd_pr__cap_mim_m3_1 l=5 w=5"]


def test_continuation_lines_are_joined():
    body = f"X0 d g s w {PFET}\n+ {UNIT}\n" + units(1, first=1)
    assert devices(merge_units.merge(wrap(body))[0]) == [f"X0 d g s w {PFET} {UNIT} m=2 mult=2"]


def test_each_subcircuit_merged_on_its_own():
    text = wrap(units(2)) + wrap(units(3)).replace("subckt test", "subckt other")
    merged, before, after = merge_units.merge(text)
    assert (before, after) == (5, 2)
    assert [line.split()[-1] for line in devices(merged)] == ["mult=2", "mult=3"]


# ------------------------------------------------------------------------------
# Refused input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (wrap(units(1, extra=UNIT + " m=2 mult=3")), "m and mult differ"),
    (wrap(units(1, extra=UNIT + " m=1.5")), "whole number"),
    (wrap(units(1, extra=UNIT + " m=x")), "not a number"),
    (wrap(units(1, extra="ad=0.1x as=0.1 pd=1 ps=1 w=0.5 l=0.5")), "not a number"),
    (wrap(f"X0 d g s w {PFET} w=0.5 l=0.5 extra\n"), "after the parameters"),
    (wrap("X0 w=0.5\n"), "no nets or no model"),
    (wrap(f"X0 d g s w {PFET} w=0.5 W=0.6\n"), "given twice"),
    (wrap(units(1) + f"X1 d g s w {PFET} w=0.5 l=0.5\n"), "on some units only"),
    (".subckt test a\n" + units(1), "no .ends"),
    (units(1) + ".ends\n", ".ends with no .subckt"),
    ("+ w=1\n", "continuation"),
    (wrap("Cw0 d g 1f\n"), "no subcircuit device"),
])
def test_bad_netlists_raise(text, message):
    with pytest.raises(MergeError, match=re.escape(message)):
        merge_units.merge(text)


def test_command_line(tmp_path, capsys):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(wrap(units(5)))
    assert merge_units.main([str(source), "-o", str(target)]) == 0
    assert "5 devices written as 1" in capsys.readouterr().out
    assert devices(target.read_text()) == [f"X0 d g s w {PFET} {UNIT} m=5 mult=5"]

    source.write_text(units(1))
    assert merge_units.main([str(source), "-o", str(target)]) == 1
    assert "merge_units.py:" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Same currents in ngspice
# ------------------------------------------------------------------------------

def test_merged_units_draw_the_same_current(tmp_path):
    # Units with unequal junction areas, half of them drawn mirrored, so the
    # drain admittance at 1 GHz checks the averaged areas
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH")
    body = "".join(
        f"X{index} {'d g s' if index % 2 else 's g d'} w {PFET} "
        f"ad={0.1 + 0.02 * index:.3f} as=0.145 pd=1.58 ps={1.2 + 0.1 * index:.2f} w=0.5 l=0.5\n"
        for index in range(8))
    flat = wrap(body)
    merged = merge_units.merge(flat)[0]
    (tmp_path / "header.spice").write_text(header.header("tt"))

    currents = {}
    for label, netlist in (("flat", flat), ("merged", merged)):
        (tmp_path / f"{label}.spice").write_text(netlist)
        deck = tmp_path / f"{label}.cir"
        deck.write_text(f"""merge test: {label} units
.include header.spice
.include {label}.spice
Vw w 0 1.8
Vs s 0 1.8
Vg g 0 0.9
Vd d 0 dc 0.4 ac 1
Xtest g d s w test
.control
set num_threads=1
op
let dc_current = i(vd)
ac lin 1 1e9 1e9
let susceptance = imag(i(vd))
print op1.dc_current susceptance > {label}.txt
.endc
.end
""")
        subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        found = re.findall(r"=\s*(\S+)", (tmp_path / f"{label}.txt").read_text())
        currents[label] = [float(value) for value in found]
    assert len(currents["flat"]) == 2
    assert abs(currents["flat"][0]) > 1e-6 and abs(currents["flat"][1]) > 1e-6
    assert currents["merged"] == pytest.approx(currents["flat"], rel=1e-6)
