import io
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import kit_rules  # noqa: E402

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def gds(folder, boxes, name="nokit_case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for spec, (x1, y1, x2, y2) in boxes:
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def run(path):
    out = io.StringIO()
    return kit_rules.check(path, out=out), out.getvalue()


def tie(x, y, contact=True):
    boxes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]
    return boxes + ([(CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56))] if contact else [])


def nplus(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size))]


# LU.b

@pytest.mark.parametrize("reach, violations", [(19.9, 0), (20.1, 1)])
def test_tie_reach(tmp_path, reach, violations):
    # the far edge of the N+ area lies reach beyond the tie
    path = gds(tmp_path, tie(0, 0) + nplus(1 + reach - 0.5, 0, 0.5))
    assert run(path)[0] == violations


@pytest.mark.parametrize("reach, violations", [(19.9, 0), (20.1, 1)])
def test_tie_reach_diagonal(tmp_path, reach, violations):
    corner = 1 + reach / 2 ** 0.5
    assert run(gds(tmp_path, tie(0, 0) + nplus(corner - 0.5, corner - 0.5, 0.5)))[0] == violations


def test_part_of_a_long_area(tmp_path):
    # the area touches the tie's reach, but its far end does not
    path = gds(tmp_path, tie(0, 0) + [(ACTIV, (5, 0, 30, 1))])
    count, text = run(path)
    assert count == 1 and "LU.b: FAIL" in text


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_tie_reach_either_order(tmp_path, order):
    areas = [nplus(10, 0), nplus(25, 0)]
    if order == "far first":
        areas.reverse()
    assert run(gds(tmp_path, tie(0, 0) + areas[0] + areas[1]))[0] == 1


def test_nwell_and_contact(tmp_path):
    inside_nwell = nplus(40, 0) + [(NWELL, (39, -1, 42, 2))]
    assert run(gds(tmp_path, tie(0, 0) + inside_nwell))[0] == 0
    assert run(gds(tmp_path, tie(0, 0, contact=False) + nplus(3, 0), "bare"))[0] == 1


# space beside wide metal

def pair(spec, width_left, width_right, space, run_length):
    left = (spec, (0, 0, width_left, run_length))
    right = (spec, (width_left + space, 0, width_left + space + width_right, run_length))
    return [left, right]


@pytest.mark.parametrize("spec, wide, space, violations", [
    (M1, 0.4, 0.21, 1), (M1, 0.4, 0.23, 0), (M1, 0.3, 0.2, 0),
    (M2, 0.5, 0.23, 1), (M2, 0.5, 0.25, 0), (M2, 0.39, 0.22, 0),
])
def test_wide_space(tmp_path, spec, wide, space, violations):
    assert run(gds(tmp_path, pair(spec, wide, 0.2, space, 5.0)))[0] == violations


@pytest.mark.parametrize("run_length, violations", [(0.9, 0), (1.1, 1)])
def test_wide_run(tmp_path, run_length, violations):
    assert run(gds(tmp_path, pair(M1, 0.4, 0.2, 0.2, run_length)))[0] == violations


@pytest.mark.parametrize("order", ["wide left", "wide right"])
def test_wide_either_side(tmp_path, order):
    widths = (0.5, 0.2) if order == "wide left" else (0.2, 0.5)
    assert run(gds(tmp_path, pair(M2, *widths, 0.23, 5.0)))[0] == 1


@pytest.mark.parametrize("space, run_length, violations", [(0.55, 12.0, 1), (0.65, 12.0, 0), (0.55, 9.0, 0)])
def test_very_wide(tmp_path, space, run_length, violations):
    assert run(gds(tmp_path, pair(M3, 11.0, 11.0, space, run_length)))[0] == violations


@pytest.mark.parametrize("space, run_length, violations", [(4.9, 60.0, 1), (5.1, 60.0, 0), (4.9, 49.0, 0)])
def test_top_metal2(tmp_path, space, run_length, violations):
    assert run(gds(tmp_path, pair(TM2, 6.0, 6.0, space, run_length)))[0] == violations


@pytest.mark.parametrize("order", ["closer first", "closer last"])
def test_worst_of_two(tmp_path, order):
    spaces = [0.20, 0.23] if order == "closer first" else [0.23, 0.20]
    boxes = [(M2, (0, 0, 0.5, 5)), (M2, (0.5 + spaces[0], 0, 0.9 + spaces[0], 5)),
             (M2, (0, 10, 0.5, 15)), (M2, (0.5 + spaces[1], 10, 0.9 + spaces[1], 15))]
    count, text = run(gds(tmp_path, boxes))
    assert count == 2 and "worst 0.200 um" in text


# inputs it cannot read

def script(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "layout/kit_rules.py"), *args],
                          capture_output=True, text=True)


def test_clean_exit(tmp_path):
    assert script(gds(tmp_path, pair(M1, 0.4, 0.2, 0.23, 5.0))).returncode == 0
    assert script(gds(tmp_path, pair(M1, 0.4, 0.2, 0.21, 5.0), "tight")).returncode == 1


def test_missing_input(tmp_path):
    assert script(os.path.join(tmp_path, "absent.gds")).returncode == 2


def test_garbled_input(tmp_path):
    good = gds(tmp_path, pair(M1, 0.4, 0.2, 0.23, 5.0))
    garbled = os.path.join(tmp_path, "garbled.gds")
    with open(good, "rb") as source, open(garbled, "wb") as target:
        target.write(source.read()[:40] + b"\x00\xff" * 16)
    assert script(garbled).returncode == 2
    with open(garbled, "w") as target:
        target.write("not a layout\n")
    assert script(garbled).returncode == 2


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*M1)).insert(db.DBox(0, 0, 1, 1))
    path = os.path.join(tmp_path, "two.gds")
    layout.write(path)
    assert script(path).returncode == 2
    assert script(path, "--cell", "one").returncode == 0
    assert script(path, "--cell", "three").returncode == 2
