# ==============================================================================
# test_layout.py  matching of the drawn core cells
# ==============================================================================
import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import centroids  # noqa: E402

CASES = ROOT / "tests" / "cases"
LIMIT_UM = 1.0
EDGE_UM = 1.0


def write(path, rectangles, labels=()):
    cell = gdstk.Cell("case")
    for layer, x0, y0, x1, y1 in rectangles:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer))
    for layer, text, x, y in labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=25))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def unit(x, y):
    """A 4 um MIM on its own Metal5, top plate up to a TopMetal1 strip at y + 5."""
    return [(67, x - 1, y - 1, x + 5, y + 5), (36, x, y, x + 4, y + 4),
            (129, x + 1.8, y + 1.8, x + 2.2, y + 2.2), (126, x + 0.5, y + 0.5, x + 3.5, y + 6)]


def test_capacitor_groups(tmp_path):
    shapes = unit(0, 0) + unit(20, 0) + unit(0, 20)
    shapes += [(126, 0.5, 5, 23.5, 6), (126, 0.5, 25, 3.5, 26), (67, 4, 1, 21, 2)]
    labels = [(126, "GP", 10, 5.5), (67, "CIP", 10, 1.5), (126, "GN", 2, 25.5), (67, "CIN", 0, 20)]
    _, result = centroids.groups(write(tmp_path / "case.gds", shapes, labels))
    assert result[("GP", "CIP")]["count"] == 2
    assert result[("GP", "CIP")]["x"] == pytest.approx(12.0)
    assert result[("GP", "CIP")]["y"] == pytest.approx(2.0)
    assert result[("GN", "CIN")]["area"] == pytest.approx(16.0)
    assert centroids.distances(result)["Cin"] == pytest.approx(500 ** 0.5)


def gate(x, net_x):
    """A 1 um by 2 um gate of poly over Activ, contacted to Metal1 above the row."""
    return [(5, x, -0.5, x + 1, 3), (6, x + 0.4, 2.5, x + 0.6, 2.7), (8, min(x + 0.3, net_x), 2.4, max(x + 0.7, net_x), 2.8)]


@pytest.mark.parametrize("shift", [0.0, 2.0])
def test_gate_groups(tmp_path, shift):
    shapes = [(1, 0, 0, 10, 2), (31, -1, -1, 11, 4)] + gate(1, 0.8) + gate(3 + shift, 3.8 + shift)
    shapes += [(8, 0.3, 2.4, 0.9, 3.6)]
    labels = [(8, "GP", 0.5, 3.4), (8, "GN", 3.5 + shift, 2.6)]
    _, result = centroids.groups(write(tmp_path / "case.gds", shapes, labels))
    assert set(result) == {("pmos", "GP"), ("pmos", "GN")}
    assert result[("pmos", "GP")]["x"] == pytest.approx(1.5)
    assert result[("pmos", "GP")]["area"] == pytest.approx(2.0)
    assert result[("pmos", "GP")]["edge"] == pytest.approx(1.0)
    assert result[("pmos", "GN")]["edge"] == pytest.approx(min(3.0 + shift, 6.0 - shift))
    assert centroids.distances(result)["pmos"] == pytest.approx(2.0 + shift)


def test_gate_outside_well_is_nmos(tmp_path):
    shapes = [(1, 0, 0, 10, 2)] + gate(1, 0.8)
    _, result = centroids.groups(write(tmp_path / "case.gds", shapes, [(8, "GN", 1.0, 2.6)]))
    assert set(result) == {("nmos", "GN")}


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit):
        centroids.groups(tmp_path / "absent.gds")


def test_garbled_gds_fails():
    with pytest.raises(SystemExit):
        centroids.groups(CASES / "garbled_layout.gds")


# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn():
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "draw.py"), "ota_pair", "cap_array"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: centroids.groups(ROOT / "build" / "gds" / f"{name}.gds")[1] for name in ("ota_pair", "cap_array")}


def report(name, result):
    for (first, second), value in sorted(result.items()):
        edge = f", {value['edge']:.2f} um from a diffusion end" if "edge" in value else ""
        print(f"{name} {first} {second}: ({value['x']:.3f}, {value['y']:.3f}) um, {value['count']} shapes{edge}")
    found = centroids.distances(result)
    for pair, distance in found.items():
        print(f"{name} {pair} halves {distance:.3f} um apart")
    return found


def test_ota_pair_halves(drawn):
    result = drawn["ota_pair"]
    found = report("ota_pair", result)
    for kind, fingers in (("pmos", 8), ("nmos", 4)):
        assert result[(kind, "GP")]["count"] == fingers
        assert result[(kind, "GN")]["count"] == fingers
        assert found[kind] <= LIMIT_UM
        assert min(result[(kind, "GP")]["edge"], result[(kind, "GN")]["edge"]) >= EDGE_UM


def test_cap_array_input_capacitors(drawn):
    result = drawn["cap_array"]
    found = report("cap_array", result)
    expected = {("GP", "CIP"): 102, ("GN", "CIN"): 102, ("GP", "FBP"): 1, ("GN", "FBN"): 1,
                ("GP", "DSP"): 10, ("GN", "DSN"): 10, ("VSS", "VSS"): 68}
    assert {key: value["count"] for key, value in result.items()} == expected
    assert found["Cin"] <= LIMIT_UM
