import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from akeleakscreen import layout_rules

LAYERS = layout_rules.kit_layers(layout_rules.default_layer_file())


def draw(path, boxes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, box in boxes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def rules_of(path, top="top"):
    return [violation.rule for violation in layout_rules.measure(path, top, layout_rules.default_layer_file())]


def beside(layer, width, space, run, length=None, neighbour=0.2):
    """A line of the given width and, at the given space, a narrow neighbour over the given run."""
    length = length or run + 2
    return [(layer, (0, 0, width, length)), (layer, (width + space, 0, width + space + neighbour, run))]


# wide-line spacing

SPACING_CASES = [
    ("Metal1", 0.31, 0.215, 2.0, ["M1.e"]),
    ("Metal1", 0.31, 0.22, 2.0, []),
    ("Metal1", 0.30, 0.19, 2.0, []),
    ("Metal1", 0.31, 0.19, 1.0, []),
    ("Metal1", 0.31, 0.19, 1.01, ["M1.e"]),
    ("Metal2", 0.40, 0.235, 2.0, ["Mn.e"]),
    ("Metal2", 0.40, 0.24, 2.0, []),
    ("Metal2", 0.39, 0.22, 2.0, []),
    ("Metal2", 0.40, 0.22, 1.0, []),
    ("Metal2", 0.40, 0.22, 1.01, ["Mn.e"]),
    ("Metal3", 0.40, 0.22, 2.0, ["Mn.e"]),
    ("Metal4", 0.40, 0.22, 2.0, ["Mn.e"]),
    ("Metal5", 0.40, 0.22, 2.0, ["Mn.e"]),
    ("Metal5", 0.40, 0.24, 2.0, []),
    ("TopMetal2", 5.01, 4.99, 50.01, ["TM2.bR"]),
    ("TopMetal2", 5.01, 5.0, 50.01, []),
    ("TopMetal2", 5.0, 4.0, 60.0, []),
    ("TopMetal2", 5.01, 4.0, 50.0, []),
]


TEN_MICRON_CASES = [
    ("Metal1", 10.01, 0.59, 10.01, ["M1.f"]),
    ("Metal1", 10.01, 0.6, 10.01, []),
    ("Metal1", 10.0, 0.59, 12.0, []),
    ("Metal1", 10.01, 0.59, 10.0, []),
    ("Metal2", 10.01, 0.59, 10.01, ["Mn.f"]),
    ("Metal4", 10.01, 0.6, 10.01, []),
    ("Metal2", 10.0, 0.59, 12.0, []),
    ("Metal2", 10.01, 0.59, 10.0, []),
]


@pytest.mark.parametrize("layer, width, space, run, expected", SPACING_CASES + TEN_MICRON_CASES)
def test_wide_line_spacing(tmp_path, layer, width, space, run, expected):
    path = draw(tmp_path / "case.gds", beside(layer, width, space, run))
    assert rules_of(path) == expected


def test_ten_micron_line_close_breaks_both_rules(tmp_path):
    path = draw(tmp_path / "case.gds", beside("Metal3", 10.01, 0.23, 10.01))
    assert sorted(rules_of(path)) == ["Mn.e", "Mn.f"]


def test_two_wide_lines_count_once(tmp_path):
    path = draw(tmp_path / "case.gds", [("Metal2", (0, 0, 0.4, 5)), ("Metal2", (0.63, 0, 1.03, 5))])
    assert rules_of(path) == ["Mn.e"]


def test_wide_line_between_two_neighbours(tmp_path):
    boxes = [("Metal2", (0, 0, 0.4, 5)), ("Metal2", (-0.43, 0, -0.23, 3)), ("Metal2", (0.63, 0, 0.83, 3))]
    assert rules_of(draw(tmp_path / "case.gds", boxes)) == ["Mn.e", "Mn.e"]


def test_line_ends_facing_have_no_run(tmp_path):
    boxes = [("Metal2", (0, 0, 0.4, 5)), ("Metal2", (0, 5.1, 0.2, 8))]
    assert rules_of(draw(tmp_path / "case.gds", boxes)) == []


def test_notch_of_one_wide_line(tmp_path):
    # a u-shape of 0.5 um arms around a 0.22 um slot, drawn as three boxes that merge into one line
    boxes = [("Metal3", (0, 0, 1.22, 0.5)), ("Metal3", (0, 0, 0.5, 3)), ("Metal3", (0.72, 0, 1.22, 3))]
    assert rules_of(draw(tmp_path / "case.gds", boxes)) == ["Mn.e"]


def test_spacing_reported_with_place(tmp_path):
    path = draw(tmp_path / "case.gds", beside("Metal2", 0.4, 0.22, 2.0))
    (violation,) = layout_rules.measure(path, "top", layout_rules.default_layer_file())
    assert violation.layer == "Metal2"
    assert (violation.box.left, violation.box.right) == pytest.approx((0.4, 0.62))
    assert (violation.box.bottom, violation.box.top) == pytest.approx((0.0, 2.0))
    assert "0.220 um" in str(violation)


# latch-up tie distance

TIE = ("Activ", (0, 0, 1, 1))
TIE_IMPLANT = ("pSD", (-0.2, -0.2, 1.2, 1.2))


def nplus(x, y, size=1.0):
    return ("Activ", (x, y, x + size, y + size))


TIE_CASES = [
    ("19.99 um to the right", [nplus(1 + 18.99, 0)], []),
    ("20.01 um to the right", [nplus(1 + 19.01, 0)], ["LU.b"]),
    ("far corner 19.94 um away", [nplus(1 + 14.1 - 1, 1 + 14.1 - 1)], []),
    ("far corner 20.08 um away", [nplus(1 + 14.2 - 1, 1 + 14.2 - 1)], ["LU.b"]),
    ("two far apart", [nplus(40, 0), nplus(0, 40)], ["LU.b", "LU.b"]),
    ("inside a well", [nplus(50, 0), ("NWell", (49, -1, 52, 2))], []),
]


@pytest.mark.parametrize("name, extra, expected", TIE_CASES, ids=[case[0] for case in TIE_CASES])
def test_tie_distance(tmp_path, name, extra, expected):
    path = draw(tmp_path / "case.gds", [TIE, TIE_IMPLANT] + extra)
    assert rules_of(path) == expected


def test_strip_partly_out_of_reach(tmp_path):
    path = draw(tmp_path / "case.gds", [TIE, TIE_IMPLANT, ("Activ", (2, 0, 30, 0.5))])
    (violation,) = layout_rules.measure(path, "top", layout_rules.default_layer_file())
    assert violation.rule == "LU.b"
    assert violation.box.left == pytest.approx(21.0, abs=0.01)
    assert violation.box.right == pytest.approx(30.0)
    assert "up to 29.0" in str(violation)


def test_tie_inside_a_well_does_not_count(tmp_path):
    boxes = [TIE, TIE_IMPLANT, ("NWell", (-1, -1, 2, 2)), nplus(5, 0)]
    assert rules_of(draw(tmp_path / "case.gds", boxes)) == ["LU.b"]


def test_no_tie_at_all(tmp_path):
    assert rules_of(draw(tmp_path / "case.gds", [nplus(0, 0), nplus(5, 0)])) == ["LU.b", "LU.b"]


# command line

def run(*args):
    return subprocess.run([sys.executable, "-m", "akeleakscreen.layout_rules", *map(str, args)],
                          capture_output=True, text=True)


def test_clean_layout_passes(tmp_path):
    path = draw(tmp_path / "case.gds", [TIE, TIE_IMPLANT, nplus(5, 0)] + beside("Metal2", 0.4, 0.24, 2.0))
    result = run(path, "top")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "violations = 0"


def test_violations_fail_with_total(tmp_path):
    boxes = [TIE, TIE_IMPLANT, nplus(25, 0)] + beside("Metal1", 0.31, 0.2, 2.0)
    result = run(draw(tmp_path / "case.gds", boxes), "top")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[-1] == "violations = 2"
    assert any(line.startswith("LU.b") for line in lines)
    assert any(line.startswith("M1.e") for line in lines)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds", "top")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a stream file" * 20)
    result = run(path, "top")
    assert result.returncode == 2
    assert "cannot be read" in result.stderr


def test_missing_cell_fails(tmp_path):
    result = run(draw(tmp_path / "case.gds", [TIE, TIE_IMPLANT]), "read_column")
    assert result.returncode == 2
    assert "no cell named read_column" in result.stderr


def test_no_measured_layer_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(*LAYERS["GatPoly"])).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    result = run(path, "top")
    assert result.returncode == 2
    assert "no shape on any measured layer" in result.stderr


def test_unreadable_layer_file_fails(tmp_path):
    path = draw(tmp_path / "case.gds", [TIE, TIE_IMPLANT])
    bad = tmp_path / "layers.lyp"
    bad.write_text("<layer-properties><properties><name>Activ.drawing</name>")
    result = run(path, "top", "--layers", bad)
    assert result.returncode == 2
    assert "layer file" in result.stderr


# the drawn column, and the planted strap fault applied to a copy of its script


def draw_column(folder, patch=None):
    root = pathlib.Path(__file__).resolve().parents[1]
    script = folder / "tools" / "draw_read_column.py"
    script.parent.mkdir(parents=True)
    shutil.copy(root / "tools" / "draw_read_column.py", script)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(root / patch)], cwd=folder, check=True)
    tech = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    gds = folder / "read_column.gds"
    subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"out={gds}"], cwd=folder, check=True,
                   env={**os.environ, "KLAYOUT_PATH": str(tech)}, capture_output=True)
    return gds


def test_drawn_column_is_clean(tmp_path):
    assert rules_of(draw_column(tmp_path), "read_column") == []


def test_planted_strap_spacing_is_caught(tmp_path):
    assert rules_of(draw_column(tmp_path, "tests/faults/rbl_spacing.patch"), "read_column") == ["Mn.e"]
