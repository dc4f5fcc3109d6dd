# ==============================================================================
# test_layout_plot.py      Layout plot on small layouts
# ==============================================================================

import os
import pathlib
import struct
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "plot.py"

# KLayout's module is in the tools' Python, not in .venv
PYTHON = os.environ.get("PYTHON_EXE") or "/usr/bin/python3"

WRITE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ring_stage")
top.shapes(layout.layer(65, 20)).insert(db.DBox(0, 0, 4, 2))
top.shapes(layout.layer(66, 20)).insert(db.DBox(1.5, -0.5, 1.8, 2.5))
top.shapes(layout.layer(68, 20)).insert(db.DBox(0, 2.5, 4, 3))
top.shapes(layout.layer(67, 44)).insert(db.DBox(0.2, 0.2, 0.37, 0.37))
if "two" in sys.argv:
    layout.create_cell("other").shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 1, 1))
if "unplotted" in sys.argv:
    top.clear_shapes()
    top.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, 4, 3))
layout.write(sys.argv[1])
"""


def gds(path, *kinds):
    subprocess.run([PYTHON, "-c", WRITE, str(path), *kinds], check=True)
    return path


def plot(*words):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, words)], capture_output=True, text=True)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_plot_of_a_small_layout(tmp_path):
    out = tmp_path / "plots" / "layout.png"
    run = plot(gds(tmp_path / "stage.gds"), "-o", out, "--width", "600")
    assert run.returncode == 0, run.stderr
    assert "ring_stage, 4 key entries" in run.stdout
    width, height = png_size(out)
    assert width == 600 and 0 < height < 1000
    assert out.stat().st_size < 200_000


def test_two_top_cells_need_a_name(tmp_path):
    layout = gds(tmp_path / "two.gds", "two")
    run = plot(layout, "-o", tmp_path / "a.png")
    assert run.returncode != 0 and "2 top cells" in run.stderr
    assert not (tmp_path / "a.png").exists()
    run = plot(layout, "-o", tmp_path / "b.png", "--cell", "ring_stage")
    assert run.returncode == 0, run.stderr
    run = plot(layout, "-o", tmp_path / "c.png", "--cell", "absent")
    assert run.returncode != 0 and "no cell absent" in run.stderr


def test_layout_without_plotted_layers_fails(tmp_path):
    run = plot(gds(tmp_path / "boundary.gds", "unplotted"), "-o", tmp_path / "a.png")
    assert run.returncode != 0 and "draws none of the plotted layers" in run.stderr


def test_missing_layout_fails(tmp_path):
    run = plot(tmp_path / "absent.gds", "-o", tmp_path / "a.png")
    assert run.returncode != 0 and "no layout" in run.stderr
