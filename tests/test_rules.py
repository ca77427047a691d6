# ==============================================================================
# test_rules.py  LU.b and wide-metal spacing script
# ==============================================================================
import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases"


def write(path, rectangles):
    cell = gdstk.Cell("case")
    for layer, x0, y0, x1, y1 in rectangles:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    return values


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def tie(x):
    return [(1, x, 0, x + 1, 1), (14, x - 0.03, -0.03, x + 1.03, 1.03), (6, x + 0.4, 0.4, x + 0.56, 0.56)]


@pytest.mark.parametrize("reach, expected", [(19.98, 0), (20.02, 1)])
def test_lub_distance(tmp_path, reach, expected):
    case = write(tmp_path / "case.gds", tie(0) + [(1, reach - 1, 0, 1 + reach, 1)])
    assert figures(run(case))["lub_violations"] == expected


def test_lub_ignores_well_and_tie_without_contact(tmp_path):
    inside_well = [(1, 40, 0, 42, 1), (31, 39, -1, 43, 2)]
    dead_tie = [(1, 0, 0, 1, 1), (14, -0.03, -0.03, 1.03, 1.03)]
    case = write(tmp_path / "case.gds", inside_well + dead_tie + [(1, 5, 0, 6, 1)])
    assert figures(run(case))["lub_violations"] == 1


@pytest.mark.parametrize("well, expected", [(True, 1), (False, 0)])
def test_lub_well_tap_is_no_tie(tmp_path, well, expected):
    shapes = tie(0) + [(1, 10, 0, 12, 1)]
    if well:
        shapes.append((31, -1, -1, 2, 2))
    case = write(tmp_path / "case.gds", shapes)
    assert figures(run(case))["lub_violations"] == expected


def test_lub_counts_every_far_area(tmp_path):
    far = [(1, 30 + 5 * index, 0, 32 + 5 * index, 1) for index in range(3)]
    case = write(tmp_path / "case.gds", tie(0) + far)
    assert figures(run(case))["lub_violations"] == 3


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

# layer, wider than, space
THIN_METALS = [(8, 0.30, 0.22), (10, 0.39, 0.24), (30, 0.39, 0.24), (50, 0.39, 0.24), (67, 0.39, 0.24)]


def pair(layer, width, space, run_um, height=20.0, neighbour=0.2):
    """A line of the given width and, beside it, a neighbour alongside over run_um."""
    bottom = (height - run_um) / 2
    return [(layer, 0, 0, width, height),
            (layer, width + space, bottom, width + space + neighbour, bottom + run_um)]


def spacing(tmp_path, shapes):
    return figures(run(write(tmp_path / "case.gds", shapes)))["spacing_violations"]


@pytest.mark.parametrize("layer, wide, space", THIN_METALS)
@pytest.mark.parametrize("width_step, expected", [(0.01, 1), (0.0, 0)])
def test_wide_line_width(tmp_path, layer, wide, space, width_step, expected):
    assert spacing(tmp_path, pair(layer, wide + width_step, space - 0.01, 5.0)) == expected


@pytest.mark.parametrize("layer, wide, space", THIN_METALS)
@pytest.mark.parametrize("space_step, expected", [(-0.01, 1), (0.0, 0)])
def test_wide_line_space(tmp_path, layer, wide, space, space_step, expected):
    assert spacing(tmp_path, pair(layer, wide + 0.01, space + space_step, 5.0)) == expected


@pytest.mark.parametrize("layer, wide, space", THIN_METALS)
@pytest.mark.parametrize("run_um, expected", [(1.02, 1), (0.98, 0)])
def test_wide_line_run(tmp_path, layer, wide, space, run_um, expected):
    assert spacing(tmp_path, pair(layer, wide + 0.01, space - 0.01, run_um)) == expected


@pytest.mark.parametrize("layer", [layer for layer, _, _ in THIN_METALS])
@pytest.mark.parametrize("width, space, run_um, expected", [
    (10.02, 0.59, 11.0, 1), (10.0, 0.59, 11.0, 0), (10.02, 0.6, 11.0, 0),
    (10.02, 0.59, 10.02, 1), (10.02, 0.59, 9.98, 0), (0.5, 0.5, 19.0, 0),
])
def test_ten_micron_rule(tmp_path, layer, width, space, run_um, expected):
    assert spacing(tmp_path, pair(layer, width, space, run_um, neighbour=0.3)) == expected


@pytest.mark.parametrize("width, space, run_um, expected", [
    (5.02, 4.99, 60.0, 1), (5.0, 4.99, 60.0, 0), (4.0, 4.0, 60.0, 0), (5.02, 5.0, 60.0, 0),
    (5.02, 4.99, 50.02, 1), (5.02, 4.99, 49.98, 0),
])
def test_topmetal2_rule(tmp_path, width, space, run_um, expected):
    assert spacing(tmp_path, pair(134, width, space, run_um, height=80.0, neighbour=2.0)) == expected


def test_counts_each_neighbour(tmp_path):
    line = (10, 0, 0, 0.5, 20)
    neighbours = [(10, 0.7, 6 * index, 0.9, 6 * index + 4) for index in range(3)]
    case = write(tmp_path / "case.gds", [line] + neighbours)
    values = figures(run(case))
    assert values["spacing_violations"] == 3
    assert values["violations"] == 3


def test_total_adds_both_rules(tmp_path):
    shapes = tie(0) + [(1, 30, 0, 32, 1), (8, 0, 10, 0.4, 15), (8, 0.6, 10, 0.8, 15)]
    case = write(tmp_path / "case.gds", shapes)
    assert figures(run(case)) == {"lub_violations": 1, "spacing_violations": 1, "violations": 2}


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_garbled_gds_fails():
    result = run(CASES / "garbled_layout.gds")
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_one_bad_file_fails_the_run(tmp_path):
    good = write(tmp_path / "good.gds", tie(0))
    result = run(good, CASES / "garbled_layout.gds")
    assert result.returncode != 0
    assert "violations" not in result.stdout
