import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parent.parent

# sg13g2.lyp numbers, kept apart from rules.LAYERS so that a wrong number there fails
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# tie edge at x = 1 um
TIE = [("Activ", 0, 0, 1, 2), ("pSD", -0.2, -0.2, 1.2, 2.2)]


def write_layout(path, shapes, tops=("TOP",), children=()):
    """Shapes are (layer, x1, y1, x2, y2) in um in the first top cell; children are (shapes, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for name, *box in shapes:
        cells[0].shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    for number, (child_shapes, x, y) in enumerate(children):
        child = layout.create_cell(f"CHILD{number}")
        for name, *box in child_shapes:
            child.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
        cells[0].insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def latchup(tmp_path, shapes, children=()):
    regions, dbu = rules.read_regions(write_layout(tmp_path / "case.gds", shapes, children=children))
    return rules.lu_b_violations(regions, dbu)


def spacing(tmp_path, shapes):
    regions, dbu = rules.read_regions(write_layout(tmp_path / "case.gds", shapes))
    return rules.wide_space_violations(regions, dbu)


def nmos(x, y=0.0):
    return [("Activ", x, y, x + 0.6, y + 2)]


def boxes(violations):
    return [tuple(round(value, 3) for value in (v.box.left, v.box.bottom, v.box.right, v.box.top)) for v in violations]


def run_command(*args):
    return subprocess.run([sys.executable, "-m", "layout.rules", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# lu.b

def test_n_area_19_um_from_tie_passes(tmp_path):
    assert latchup(tmp_path, TIE + nmos(20)) == []


def test_n_area_21_um_from_tie_fails(tmp_path):
    found = latchup(tmp_path, TIE + nmos(22))
    assert [v.rule for v in found] == ["LU.b"]
    assert boxes(found) == [(22, 0, 22.6, 2)]


def test_n_areas_inside_nwell_pass(tmp_path):
    nwell = [("NWell", 19, -1, 25, 3)]
    assert latchup(tmp_path, TIE + nmos(20) + nmos(22) + nwell) == []


def test_n_area_under_pwell_block_is_not_checked(tmp_path):
    assert latchup(tmp_path, TIE + nmos(22) + [("PWell.block", 21, -1, 24, 3)]) == []


def test_n_area_under_nsd_block_is_not_checked(tmp_path):
    assert latchup(tmp_path, TIE + nmos(22) + [("nSD.block", 21, -1, 24, 3)]) == []


def test_tie_inside_nwell_does_not_count(tmp_path):
    found = latchup(tmp_path, TIE + nmos(20) + [("NWell", -1, -1, 2, 3)])
    assert boxes(found) == [(20, 0, 20.6, 2)]


def test_tie_without_psd_is_an_n_area(tmp_path):
    found = latchup(tmp_path, [("Activ", 0, 0, 1, 2)] + nmos(20))
    assert boxes(found) == [(0, 0, 1, 2), (20, 0, 20.6, 2)]


def test_diagonal_distance_is_euclidean(tmp_path):
    near = [("Activ", 14.7, 15.7, 14.9, 15.9)]
    far = [("Activ", 15.5, 16.5, 15.7, 16.7)]
    assert latchup(tmp_path, TIE + near) == []
    assert boxes(latchup(tmp_path, TIE + far)) == [(15.5, 16.5, 15.7, 16.7)]


def test_far_end_of_a_long_n_area_fails(tmp_path):
    found = latchup(tmp_path, TIE + [("Activ", 16, 0, 26, 2)])
    assert len(found) == 1
    assert found[0].box.left == pytest.approx(21, abs=0.01)
    assert found[0].box.right == pytest.approx(26)


def test_guard_ring_reaches_20_um_inwards(tmp_path):
    ring = [(0, 0, 60, 5), (0, 55, 60, 60), (0, 5, 5, 55), (55, 5, 60, 55)]
    shapes = [("Activ", *box) for box in ring] + [("pSD", *box) for box in ring]
    found = latchup(tmp_path, shapes + nmos(6, 6) + nmos(29.7, 29))
    assert boxes(found) == [(29.7, 29, 30.3, 31)]


def test_n_area_in_a_subcell_is_checked(tmp_path):
    assert boxes(latchup(tmp_path, TIE, children=[(nmos(0), 22, 0)])) == [(22, 0, 22.6, 2)]


# wide-metal spacing

def line_and_neighbour(layer, width, space, run=2.0, length=5.0, neighbour=0.2):
    return [(layer, 0, 0, width, length), (layer, width + space, 1, width + space + neighbour, 1 + run)]


@pytest.mark.parametrize("layer, width, space, expected", [
    ("Metal1", 0.35, 0.21, ["M1.e"]),
    ("Metal1", 0.35, 0.23, []),
    ("Metal2", 0.5, 0.21, ["M2.e"]),
    ("Metal2", 0.5, 0.23, ["M2.e"]),
    ("Metal2", 0.5, 0.25, []),
    ("Metal3", 0.5, 0.23, ["M3.e"]),
    ("Metal4", 0.5, 0.23, ["M4.e"]),
    ("Metal5", 0.5, 0.23, ["M5.e"]),
])
def test_space_beside_a_wide_line(tmp_path, layer, width, space, expected):
    found = spacing(tmp_path, line_and_neighbour(layer, width, space))
    assert [v.rule for v in found] == expected
    assert all(v.layer == layer for v in found)


def test_violation_box_covers_the_gap(tmp_path):
    # the box runs 66 nm past each end of the neighbour, where the corner distance is below 0.22
    assert boxes(spacing(tmp_path, line_and_neighbour("Metal1", 0.4, 0.21))) == [(0.4, 0.934, 0.61, 3.066)]


@pytest.mark.parametrize("layer, width", [("Metal1", 0.3), ("Metal2", 0.39)])
def test_line_at_the_width_limit_is_not_wide(tmp_path, layer, width):
    assert spacing(tmp_path, line_and_neighbour(layer, width, 0.21)) == []


@pytest.mark.parametrize("layer, width", [("Metal1", 0.28), ("Metal2", 0.36)])
def test_narrow_pair_is_not_this_rules_concern(tmp_path, layer, width):
    assert spacing(tmp_path, line_and_neighbour(layer, width, 0.19, neighbour=width)) == []


@pytest.mark.parametrize("run", [0.9, 1.0])
def test_run_of_1_um_or_less_passes(tmp_path, run):
    assert spacing(tmp_path, line_and_neighbour("Metal1", 0.4, 0.21, run=run)) == []
    assert spacing(tmp_path, line_and_neighbour("Metal2", 0.5, 0.21, run=run)) == []


def test_two_wide_lines_give_one_violation(tmp_path):
    assert [v.rule for v in spacing(tmp_path, line_and_neighbour("Metal1", 0.4, 0.21, neighbour=0.4))] == ["M1.e"]
    assert spacing(tmp_path, line_and_neighbour("Metal1", 0.4, 0.23, neighbour=0.4)) == []


def test_notch_inside_a_wide_shape_fails(tmp_path):
    shapes = [("Metal1", 0, 0, 0.4, 5), ("Metal1", 0.61, 0, 1.01, 5), ("Metal1", 0, -1, 1.01, 0)]
    assert boxes(spacing(tmp_path, shapes)) == [(0.4, 0, 0.61, 5)]


@pytest.mark.parametrize("layer", ["Metal1", "Metal2"])
@pytest.mark.parametrize("width, run, space, fails", [
    (10.5, 11, 0.5, True),
    (10.5, 11, 0.6, False),
    (9.5, 11, 0.5, False),
    (10.5, 9, 0.5, False),
])
def test_space_beside_a_very_wide_line(tmp_path, layer, width, run, space, fails):
    shapes = [(layer, 0, 0, width, 11), (layer, width + space, 0, width + space + 0.2, run)]
    expected = [layer.replace("Metal", "M") + ".f"] if fails else []
    assert [v.rule for v in spacing(tmp_path, shapes)] == expected


@pytest.mark.parametrize("width, length, space, marked, fails", [
    (6, 60, 4.5, False, True),
    (6, 60, 5.0, False, False),
    (4.5, 60, 4.5, False, False),
    (6, 45, 4.5, False, False),
    (6, 60, 4.5, True, False),
])
def test_space_beside_a_wide_top_metal2_line(tmp_path, width, length, space, marked, fails):
    shapes = [("TopMetal2", 0, 0, width, length), ("TopMetal2", width + space, 0, width + space + 3, length)]
    if marked:
        shapes.append(("IND", -1, -1, width + 1, length + 1))
    assert [v.rule for v in spacing(tmp_path, shapes)] == (["TM2.bR"] if fails else [])


# command line

def test_command_line_prints_figures_and_violations(tmp_path):
    path = write_layout(tmp_path / "case.gds", TIE + nmos(22) + line_and_neighbour("Metal1", 0.4, 0.21))
    done = run_command(path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "lu_b_violations = 1",
        "wide_space_violations = 1",
        "LU.b Activ (22.000,0.000;22.600,2.000)",
        "M1.e Metal1 (0.400,0.934;0.610,3.066)",
    ]


def test_clean_layout_exits_0(tmp_path):
    done = run_command(write_layout(tmp_path / "case.gds", TIE + nmos(20)))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["lu_b_violations = 0", "wide_space_violations = 0"]


def test_missing_file_fails(tmp_path):
    done = run_command(tmp_path / "missing.gds")
    assert done.returncode != 0
    assert "missing.gds: no such layout file" in done.stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_text("not a layout\n")
    done = run_command(path)
    assert done.returncode != 0
    assert "not a readable layout" in done.stderr


def test_two_top_cells_need_a_cell_name(tmp_path):
    path = write_layout(tmp_path / "case.gds", TIE + nmos(22), tops=("TOP", "SPARE"))
    done = run_command(path)
    assert done.returncode != 0
    assert "2 top cells (SPARE, TOP)" in done.stderr and "--cell" in done.stderr

    done = run_command(path, "--cell", "TOP")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "lu_b_violations = 1"


def test_unknown_cell_fails(tmp_path):
    done = run_command(write_layout(tmp_path / "case.gds", TIE), "--cell", "nokit_top")
    assert done.returncode != 0
    assert "no cell named nokit_top" in done.stderr
