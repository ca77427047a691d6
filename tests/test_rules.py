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


@pytest.mark.parametrize("reach, expected", [(19.9, 0), (20.1, 1)])
def test_lub_distance(tmp_path, reach, expected):
    case = write(tmp_path / "case.gds", tie(0) + [(1, reach - 1, 0, 1 + reach, 1)])
    assert figures(run(case))["lub_violations"] == expected


def test_lub_ignores_well_and_tie_without_contact(tmp_path):
    inside_well = [(1, 40, 0, 42, 1), (31, 39, -1, 43, 2)]
    dead_tie = [(1, 0, 0, 1, 1), (14, -0.03, -0.03, 1.03, 1.03)]
    case = write(tmp_path / "case.gds", inside_well + dead_tie + [(1, 5, 0, 6, 1)])
    assert figures(run(case))["lub_violations"] == 1


def test_lub_counts_every_far_area(tmp_path):
    far = [(1, 30 + 5 * index, 0, 32 + 5 * index, 1) for index in range(3)]
    case = write(tmp_path / "case.gds", tie(0) + far)
    assert figures(run(case))["lub_violations"] == 3


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer, width, space, expected", [
    (8, 0.31, 0.21, 1), (8, 0.31, 0.22, 0), (8, 0.30, 0.21, 0),
    (10, 0.40, 0.23, 1), (10, 0.40, 0.24, 0), (67, 0.40, 0.23, 1), (67, 0.39, 0.23, 0),
])
def test_wide_line_space(tmp_path, layer, width, space, expected):
    line = (layer, 0, 0, width, 5)
    neighbour = (layer, width + space, 0, width + space + 0.2, 5)
    case = write(tmp_path / "case.gds", [line, neighbour])
    assert figures(run(case))["spacing_violations"] == expected


@pytest.mark.parametrize("run_um, expected", [(1.1, 1), (0.9, 0)])
def test_wide_line_run(tmp_path, run_um, expected):
    case = write(tmp_path / "case.gds", [(30, 0, 0, 0.5, 5), (30, 0.7, 2, 0.9, 2 + run_um)])
    assert figures(run(case))["spacing_violations"] == expected


@pytest.mark.parametrize("space, run_um, expected", [(0.55, 11, 1), (0.6, 11, 0), (0.55, 9, 0)])
def test_ten_micron_rule(tmp_path, space, run_um, expected):
    plate = (50, 0, 0, 11, 11)
    neighbour = (50, 11 + space, 0, 11 + space + 0.3, run_um)
    case = write(tmp_path / "case.gds", [plate, neighbour])
    assert figures(run(case))["spacing_violations"] == expected


@pytest.mark.parametrize("space, run_um, expected", [(4.9, 60, 1), (5.0, 60, 0), (4.9, 45, 0)])
def test_topmetal2_rule(tmp_path, space, run_um, expected):
    case = write(tmp_path / "case.gds", [(134, 0, 0, 6, 60), (134, 6 + space, 0, 8 + space, run_um)])
    assert figures(run(case))["spacing_violations"] == expected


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
