import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("check_rules", SCRIPT)
check_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_rules)

# Layer numbers typed from sg13g2.map, not taken from the script
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("TOP")

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, size=1.0, contact=True):
        self.box(ACTIV, left, bottom, left + size, bottom + size)
        self.box(PSD, left - 0.2, bottom - 0.2, left + size + 0.2, bottom + size + 0.2)
        if contact:
            middle_x, middle_y = left + size / 2, bottom + size / 2
            self.box(CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)

    def write(self, path):
        self.layout.write(str(path))
        return path


def run(capsys, path, *extra):
    sys.argv = ["check_rules.py", str(path), *extra]
    code = check_rules.main()
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def summary(out, key):
    for line in out.splitlines():
        if line.startswith(f"{key} = "):
            return line.split(" = ", 1)[1]
    raise AssertionError(f"{key} missing from output:\n{out}")


# LU.B

def latchup_drawing():
    drawing = Drawing()
    drawing.box(METAL[1], -5, -5, -4, -4)
    drawing.tie(0, 0)
    return drawing


@pytest.mark.parametrize("far_edge, violations", [(19.9, 0), (20.1, 1)])
def test_nplus_beside_a_tie(tmp_path, capsys, far_edge, violations):
    drawing = latchup_drawing()
    drawing.box(ACTIV, 1.0 + far_edge - 1.0, 0, 1.0 + far_edge, 1.0)
    code, out, _ = run(capsys, drawing.write(tmp_path / "lu.gds"))
    assert summary(out, "substrate_ties") == "1"
    assert summary(out, "nplus_areas") == "1"
    assert summary(out, "lu_b_violations") == str(violations)
    assert code == (1 if violations else 0)


@pytest.mark.parametrize("far_edge, violations", [(-19.9, 0), (-20.1, 1)])
def test_nplus_left_of_and_below_a_tie(tmp_path, capsys, far_edge, violations):
    drawing = latchup_drawing()
    drawing.box(ACTIV, far_edge, 0, far_edge + 1.0, 1.0)
    drawing.box(ACTIV, 0, far_edge, 1.0, far_edge + 1.0)
    code, out, _ = run(capsys, drawing.write(tmp_path / "lu.gds"))
    assert summary(out, "lu_b_violations") == str(2 * violations)


@pytest.mark.parametrize("corner, violations", [(14.0, 0), (14.3, 1)])
def test_nplus_on_the_diagonal_is_measured_as_a_euclidean_distance(tmp_path, capsys, corner, violations):
    # Corner offsets of 19.80 um and 20.22 um, where a square reach would pass both
    drawing = latchup_drawing()
    drawing.box(ACTIV, 1.0 + corner - 0.5, 1.0 + corner - 0.5, 1.0 + corner, 1.0 + corner)
    _, out, _ = run(capsys, drawing.write(tmp_path / "lu.gds"))
    assert summary(out, "lu_b_violations") == str(violations)


@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_nplus_off_the_axes_and_diagonals(tmp_path, capsys, distance, violations):
    # At 22.5 degrees a reach drawn as an octagon falls 1.5 um short
    along_x = round(distance * math.cos(math.pi / 8), 3)
    along_y = round(distance * math.sin(math.pi / 8), 3)
    drawing = latchup_drawing()
    drawing.box(ACTIV, 1.0 + along_x - 0.3, 1.0 + along_y - 0.3, 1.0 + along_x, 1.0 + along_y)
    _, out, _ = run(capsys, drawing.write(tmp_path / "lu.gds"))
    assert summary(out, "lu_b_violations") == str(violations)


def test_every_part_of_a_long_nplus_area_must_be_near_a_tie(tmp_path, capsys):
    drawing = latchup_drawing()
    drawing.box(ACTIV, 2.0, 0, 21.1, 0.5)
    code, out, _ = run(capsys, drawing.write(tmp_path / "lu.gds"))
    assert code == 1
    violation = [line for line in out.splitlines() if line.startswith("LU.b ")]
    assert len(violation) == 1
    assert "x=21.050" in violation[0]


def test_nplus_inside_nwell_is_not_checked(tmp_path, capsys):
    drawing = latchup_drawing()
    drawing.box(ACTIV, 30, 0, 31, 1)
    drawing.box(NWELL, 29, -1, 32, 2)
    code, out, _ = run(capsys, drawing.write(tmp_path / "lu.gds"))
    assert summary(out, "nplus_areas") == "0"
    assert code == 0


def test_pplus_inside_nwell_is_no_substrate_tie(tmp_path, capsys):
    drawing = latchup_drawing()
    drawing.box(NWELL, -1, -1, 2, 2)
    drawing.box(ACTIV, 4, 0, 5, 1)
    code, out, _ = run(capsys, drawing.write(tmp_path / "lu.gds"))
    assert summary(out, "substrate_ties") == "0"
    assert summary(out, "lu_b_violations") == "1"
    assert code == 1


def test_a_tie_needs_a_contact(tmp_path, capsys):
    drawing = Drawing()
    drawing.box(METAL[1], -5, -5, -4, -4)
    drawing.tie(0, 0, contact=False)
    drawing.box(ACTIV, 4, 0, 5, 1)
    code, out, _ = run(capsys, drawing.write(tmp_path / "lu.gds"))
    assert summary(out, "substrate_ties") == "0"
    assert code == 1


def test_shapes_in_instances_are_flattened(tmp_path, capsys):
    drawing = latchup_drawing()
    child = drawing.layout.create_cell("CHILD")
    drawing.box(ACTIV, 0, 0, 1, 1, cell=child)
    drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(20.5, 0))))
    code, out, _ = run(capsys, drawing.write(tmp_path / "lu.gds"))
    assert summary(out, "lu_b_violations") == "1"
    assert code == 1


# WIDE-LINE SPACING

def line_pair(layer, width, space, run, side=1, length=None, vertical=True):
    # A wide line from y=0 up and a 0.2 um wide neighbour (or the same width for long runs) beside it
    drawing = Drawing()
    drawing.box(ACTIV, -30, -30, -29, -29)
    drawing.box(PSD, -30.2, -30.2, -28.8, -28.8)
    length = length or run + 4.0
    neighbour = 0.2 if run < 10 else width

    if side > 0:
        wide = (0, 0, width, length)
        other = (width + space, 2.0, width + space + neighbour, 2.0 + run)
    else:
        wide = (neighbour + space, 0, neighbour + space + width, length)
        other = (0, 2.0, neighbour, 2.0 + run)
    for left, bottom, right, top in (wide, other):
        if vertical:
            drawing.box(layer, left, bottom, right, top)
        else:
            drawing.box(layer, bottom, left, top, right)
    return drawing


def wide_violations(tmp_path, capsys, drawing):
    code, out, err = run(capsys, drawing.write(tmp_path / "wide.gds"))
    assert not err
    count = int(summary(out, "wide_spacing_violations"))
    assert code == (1 if count else 0)
    return count, out


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("vertical", [True, False])
@pytest.mark.parametrize("width, space, run, violations", [
    (0.31, 0.21, 1.1, 1),
    (0.31, 0.23, 1.1, 0),
    (0.31, 0.21, 0.9, 0),
    (0.29, 0.21, 1.1, 0),
])
def test_metal1_wide_spacing(tmp_path, capsys, width, space, run, violations, side, vertical):
    drawing = line_pair(METAL[1], width, space, run, side, vertical=vertical)
    count, out = wide_violations(tmp_path, capsys, drawing)
    assert count == violations
    if violations:
        assert "M1.e " in out and "space 0.210 um" in out and "run of 1.100 um" in out


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("width, space, run, violations", [
    (0.40, 0.23, 1.1, 1),
    (0.40, 0.25, 1.1, 0),
    (0.40, 0.23, 0.9, 0),
    (0.38, 0.23, 1.1, 0),
])
def test_upper_metal_wide_spacing(tmp_path, capsys, number, width, space, run, violations, side):
    drawing = line_pair(METAL[number], width, space, run, side)
    count, out = wide_violations(tmp_path, capsys, drawing)
    assert count == violations
    if violations:
        assert f"M{number}.e " in out and f"Metal{number} " in out


@pytest.mark.parametrize("number", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("width, space, run, violations", [
    (10.1, 0.59, 10.1, 1),
    (10.1, 0.61, 10.1, 0),
    (9.9, 0.59, 10.1, 0),
    (10.1, 0.59, 9.9, 0),
])
def test_very_wide_spacing(tmp_path, capsys, number, width, space, run, violations):
    drawing = line_pair(METAL[number], width, space, run, side=-1)
    count, out = wide_violations(tmp_path, capsys, drawing)
    assert count == violations
    if violations:
        assert f"M{number}.f " in out


@pytest.mark.parametrize("width, space, run, violations", [
    (5.1, 4.9, 50.1, 1),
    (5.1, 5.1, 50.1, 0),
    (4.9, 4.9, 50.1, 0),
    (5.1, 4.9, 49.9, 0),
])
def test_topmetal2_wide_spacing(tmp_path, capsys, width, space, run, violations):
    drawing = line_pair(TOPMETAL2, width, space, run)
    count, out = wide_violations(tmp_path, capsys, drawing)
    assert count == violations
    if violations:
        assert "TM2.bR " in out and "TopMetal2" in out


def test_two_wide_lines_facing_each_other_are_one_violation(tmp_path, capsys):
    drawing = line_pair(METAL[1], 0.31, 0.21, 1.1)
    drawing.box(METAL[1], 0.52, 2.0, 0.83, 3.1)
    count, _ = wide_violations(tmp_path, capsys, drawing)
    assert count == 1


def test_neighbour_with_a_jog_counts_its_whole_run(tmp_path, capsys):
    drawing = line_pair(METAL[2], 0.40, 0.23, 0.6)
    drawing.box(METAL[2], 0.62, 2.6, 0.82, 3.2)
    count, out = wide_violations(tmp_path, capsys, drawing)
    assert count == 1
    assert "space 0.220 um" in out and "run of 1.200 um" in out


# UNUSABLE INPUT

def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert "no such file" in err
    assert "violations" not in out


def test_garbled_file_fails(capsys):
    code, out, err = run(capsys, CASES / "garbled.gds")
    assert code == 2
    assert "cannot read" in err
    assert "violations" not in out


def test_missing_activ_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.box(METAL[1], 0, 0, 1, 1)
    code, _, err = run(capsys, drawing.write(tmp_path / "no_activ.gds"))
    assert code == 2
    assert "Activ" in err


def test_missing_metal_fails(tmp_path, capsys):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(METAL[1], 0, 0, 1, 1)
    drawing.layout.clear_layer(drawing.layout.find_layer(*METAL[1]))
    code, _, err = run(capsys, drawing.write(tmp_path / "no_metal.gds"))
    assert code == 2
    assert "metal" in err


def test_missing_cell_fails(tmp_path, capsys):
    drawing = latchup_drawing()
    path = drawing.write(tmp_path / "cells.gds")
    code, _, err = run(capsys, path, "--cell", "NOPE")
    assert code == 2
    assert "NOPE" in err
    assert run(capsys, path, "--cell", "TOP")[0] == 0


def test_empty_layout_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.write(str(tmp_path / "empty.gds"))
    code, _, err = run(capsys, tmp_path / "empty.gds")
    assert code == 2
    assert "no cell" in err


def test_two_top_cells_need_a_choice(tmp_path, capsys):
    drawing = latchup_drawing()
    other = drawing.layout.create_cell("OTHER")
    drawing.box(ACTIV, 0, 0, 1, 1, cell=other)
    drawing.box(METAL[1], 0, 0, 1, 1, cell=other)
    path = drawing.write(tmp_path / "two.gds")
    assert run(capsys, path)[0] == 2
    assert run(capsys, path, "--cell", "TOP")[0] == 0
    assert run(capsys, path, "--cell", "OTHER")[0] == 1


def test_command_line_exit_codes(tmp_path):
    drawing = line_pair(METAL[1], 0.31, 0.21, 1.1)
    failing = drawing.write(tmp_path / "fail.gds")
    result = subprocess.run([sys.executable, str(SCRIPT), str(failing)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "wide_spacing_violations = 1" in result.stdout
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("check_rules: error:")
