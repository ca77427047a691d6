# ==============================================================================
# test_tone.py  known answers for the tone testbench figures
# ==============================================================================

import math

import numpy as np
import pytest

from measure import tone
from measure.tone import chopping_edges, drift_mv, edge_residue
from measure.waveform import MeasurementError

EDGES = 2.5e-6 + 5e-6 * np.arange(20)


def write_wrdata(path, time, outp, outn, gp=None, gn=None, current=-8e-6):
    gp = np.full_like(time, 0.45) if gp is None else gp
    gn = np.full_like(time, 0.45) if gn is None else gn
    rows = "\n".join(f" {t:.12e} {p:.12e} {n:.12e} 1.2 {current:.6e} {a:.12e} {b:.12e}"
                     for t, p, n, a, b in zip(time, outp, outn, gp, gn))
    path.write_text(" time v(outp) v(outn) v(vdd) i(vdd) v(xdut.gp) v(xdut.gn)\n" + rows + "\n")


def residue(time, peaks, tau=20e-9):
    """Exponential kicks of alternating sign after each edge, one peak per edge."""
    signal = np.zeros_like(time)
    for edge, peak in zip(EDGES, peaks):
        after = time >= edge
        signal[after] += peak * np.exp(-(time[after] - edge) / tau)
    return signal


def edge_grid():
    coarse = np.arange(0, 102e-6, 50e-9)
    fine = np.concatenate([edge + np.arange(0, 200e-9, 1e-9) for edge in EDGES])
    return np.unique(np.concatenate([coarse, fine]))


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [4.0, -4.0])
def test_drift_is_signed_and_ignores_the_tone(slope):
    time = np.arange(4000) * 2.5e-7
    output = 0.25 * np.sin(2 * math.pi * 1e3 * time) + slope * time + 0.1
    assert drift_mv(time, output, 1e3) == pytest.approx(slope * 1e-3 * 1e3, rel=1e-3)


def test_chopping_ripple_reads_as_no_drift():
    time = np.arange(4000) * 2.5e-7
    square = np.sign(np.sin(2 * math.pi * 1e5 * time + 0.1))
    assert abs(drift_mv(time, 0.03 * square, 1e3)) < 0.05


# ------------------------------------------------------------------------------
# Edge residue
# ------------------------------------------------------------------------------

def test_edge_residue_known_answer():
    time = edge_grid()
    peaks = 2e-3 * (-1.0) ** np.arange(EDGES.size)
    peak_mv, area_mvns = edge_residue(time, residue(time, peaks), EDGES[1:-1])
    assert peak_mv == pytest.approx(2.0, rel=0.01)
    assert area_mvns == pytest.approx(2.0 * 20.0, rel=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_edge_residue_takes_the_worst_edge_in_either_order(order):
    time = edge_grid()
    peaks = np.where(np.arange(EDGES.size) % 2 == 0, 1e-3, -3e-3)[::order]
    peak_mv, _ = edge_residue(time, residue(time, peaks), EDGES[1:-1])
    assert peak_mv == pytest.approx(3.0, rel=0.01)


def test_slow_signal_is_not_residue():
    time = edge_grid()
    slow = 5e-3 * np.sin(2 * math.pi * 1e3 * time)
    peak_mv, area_mvns = edge_residue(time, slow, EDGES[1:-1])
    assert peak_mv < 0.05
    assert area_mvns < 0.05


def test_edges_of_the_tone_window():
    edges = chopping_edges(0.2e-3, 1.2e-3)
    assert edges[0] == pytest.approx(202.5e-6)
    assert edges[-1] == pytest.approx(1197.5e-6)
    assert edges.size == 200


def test_edge_outside_the_waveform_is_refused():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        edge_residue(time, np.zeros_like(time), np.array([9.5e-6]))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_tone_command_reads_file(tmp_path, capsys):
    time = np.linspace(0, 1.2e-3, 24001)
    signal = 0.125 * np.sin(2 * math.pi * 1e3 * time)
    write_wrdata(tmp_path / "tone.txt", time, 0.6 + signal + time, 0.6 - signal)
    assert tone.main(["tone", str(tmp_path / "tone.txt")]) == 0
    printed = capsys.readouterr().out
    assert "gain_db = 40.0" in printed
    assert "power_uw = 9.600" in printed
    assert "drift_mv = 1.000" in printed
    assert "gpgn_peak_mv = 0.000" in printed


def test_power_drawn_into_the_supply_is_refused(tmp_path):
    time = np.linspace(0, 1.2e-3, 12001)
    write_wrdata(tmp_path / "tone.txt", time, 0.6 + 0 * time, 0.6 + 0 * time, current=8e-6)
    assert tone.main(["tone", str(tmp_path / "tone.txt")]) == 1


def test_missing_summing_nodes_fail(tmp_path):
    time = np.linspace(0, 1.2e-3, 12001)
    rows = "\n".join(f" {t:.9e} 0.6 0.6 1.2 -8e-6" for t in time)
    (tmp_path / "tone.txt").write_text(" time v(outp) v(outn) v(vdd) i(vdd)\n" + rows + "\n")
    assert tone.main(["tone", str(tmp_path / "tone.txt")]) == 1


def test_missing_file_fails(tmp_path):
    assert tone.main(["tone", str(tmp_path / "absent.txt")]) == 1
