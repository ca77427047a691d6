# ==============================================================================
# test_waveform.py  known answers for the waveform measurements
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from measure import ripple
from measure.waveform import (MeasurementError, band_rms_uv, baseband_change, chopped_noise_uvrms,
                              floor_density, harmonics, period_means, read_wrdata, ripple_figures,
                              tone_figures, window)

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, time, outp, outn, current=-8e-6):
    rows = "\n".join(f" {t:.12e} {p:.12e} {n:.12e} 1.2 {current:.6e}" for t, p, n in zip(time, outp, outn))
    path.write_text(" time v(outp) v(outn) v(vdd) i(vdd)\n" + rows + "\n")


def write_mismatch(path, time, outp, outn, gp, gn, vg, names=("v(xdut.gp)", "v(xdut.gn)", "v(xdut.vg)")):
    columns = np.column_stack([time, outp, outn, gp, gn, vg])
    rows = "\n".join(" " + " ".join(f"{value:.12e}" for value in row) for row in columns)
    path.write_text(" time v(outp) v(outn) " + " ".join(names) + "\n" + rows + "\n")


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

def test_gain_and_thd_known_answer():
    time = np.arange(8000) * 2.5e-7
    output = 0.25 * np.sin(2 * math.pi * 1e3 * time) + 0.25e-3 * np.sin(2 * math.pi * 3e3 * time) + 0.02
    gain_db, thd_db, _ = tone_figures(time, output, 1e3, 2.5e-3)
    assert gain_db == pytest.approx(40.0, abs=0.01)
    assert thd_db == pytest.approx(-60.0, abs=0.05)


def test_half_amplitude_reads_six_db_lower():
    time = np.arange(8000) * 2.5e-7
    gain_db, _, _ = tone_figures(time, 0.125 * np.sin(2 * math.pi * 1e3 * time), 1e3, 2.5e-3)
    assert gain_db == pytest.approx(40.0 - 6.02, abs=0.01)


def test_inverted_output_shows_in_phase():
    time = np.arange(8000) * 2.5e-7
    _, _, upright = tone_figures(time, 0.25 * np.cos(2 * math.pi * 1e3 * time), 1e3, 2.5e-3)
    _, _, inverted = tone_figures(time, -0.25 * np.cos(2 * math.pi * 1e3 * time), 1e3, 2.5e-3)
    assert abs(upright) < 0.01
    assert abs(abs(inverted) - math.pi) < 0.01


def test_chopping_ripple_and_drift_do_not_move_the_tone():
    time = np.arange(8000) * 2.5e-7
    square = np.sign(np.sin(2 * math.pi * 1e5 * time + 0.1))
    output = 0.25 * np.sin(2 * math.pi * 1e3 * time) + 0.03 * square + 0.5 * time
    gain_db, thd_db, _ = tone_figures(time, output, 1e3, 2.5e-3)
    assert gain_db == pytest.approx(40.0, abs=0.01)
    assert thd_db < -70


def test_fractional_window_is_refused():
    time = np.arange(7000) * 2.5e-7
    with pytest.raises(MeasurementError):
        harmonics(time, np.sin(2 * math.pi * 1e3 * time), 1e3)


# ------------------------------------------------------------------------------
# Ripple and offset
# ------------------------------------------------------------------------------

def triangle(time, period, peak_to_peak):
    phase = (time / period) % 1.0
    return peak_to_peak * (2 * np.abs(phase - 0.5) - 0.5)


@pytest.mark.parametrize("offset", [5e-3, -5e-3])
def test_ripple_and_signed_offset(offset):
    time = np.linspace(0, 0.6e-3, 60001)
    output = offset + triangle(time, 10e-6, 30e-3)
    offset_uv, ripple_mvpp = ripple_figures(time, output, 10e-6, 20, 100.0)
    assert offset_uv == pytest.approx(offset / 100 * 1e6, abs=0.5)
    assert ripple_mvpp == pytest.approx(30.0, rel=0.02)


def test_ripple_window_too_long_is_refused():
    time = np.linspace(0, 0.1e-3, 1001)
    with pytest.raises(MeasurementError):
        ripple_figures(time, np.zeros_like(time), 10e-6, 20, 100.0)


def test_ripple_command_reads_file(tmp_path, capsys):
    time = np.linspace(0, 0.6e-3, 60001)
    half = triangle(time, 10e-6, 20e-3) / 2
    vg = 0.45 + 0 * time
    write_mismatch(tmp_path / "mismatch.txt", time, 0.6 + half + 1e-3, 0.6 - half, vg + 3e-3, vg - 2e-3, vg)
    assert ripple.main(["ripple", str(tmp_path / "mismatch.txt")]) == 0
    printed = capsys.readouterr().out
    assert "offset_uv = 10.0" in printed
    assert "ripple_mvpp = 20.0" in printed or "ripple_mvpp = 19.9" in printed
    assert "gpgn_change_uv = 0.000" in printed
    assert "gp_shift_mv = 3.0000" in printed
    assert "gn_shift_mv = -2.0000" in printed


# ------------------------------------------------------------------------------
# Summing nodes
# ------------------------------------------------------------------------------

def square(time, period, amplitude):
    return amplitude * np.sign(np.sin(2 * math.pi * time / period + 0.1))


@pytest.mark.parametrize("sign", [1, -1])
def test_change_of_a_ramp_under_chopping_ripple(sign):
    # 1 uV a period for 20 periods, read from the first to the last period
    time = np.linspace(0, 0.4e-3, 40001)
    signal = sign * 0.1 * time + square(time, 10e-6, 2e-3)
    assert baseband_change(time, signal, 10e-6, 20) == pytest.approx(sign * 19e-6, abs=0.2e-6)


def test_period_means_are_oldest_first():
    time = np.linspace(0, 0.4e-3, 40001)
    means = period_means(time, 10.0 * time, 10e-6, 20)
    assert means[0] < means[-1]
    assert means[-1] - means[0] == pytest.approx(10.0 * 19 * 10e-6, rel=0.01)


def test_change_needs_two_periods():
    time = np.linspace(0, 0.4e-3, 40001)
    with pytest.raises(MeasurementError):
        baseband_change(time, time, 10e-6, 1)


@pytest.mark.parametrize("gp_shift, gn_shift", [(4e-3, -1e-3), (-1e-3, 4e-3)])
def test_shifts_and_change_are_read_per_node(tmp_path, capsys, gp_shift, gn_shift):
    # GP ramps by 5 uV over 0.4 ms, so the last 20 periods see 2.375 uV of
    # change between their first and last period, and a mean 3.75 uV high
    time = np.linspace(0, 0.4e-3, 40001)
    vg = 0.47 + 0 * time
    ramp = 5e-6 * time / 0.4e-3
    write_mismatch(tmp_path / "mismatch.txt", time, 0.6 + 0 * time, 0.6 + 0 * time,
                   vg + gp_shift + ramp, vg + gn_shift, vg)
    assert ripple.main(["ripple", str(tmp_path / "mismatch.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gp_shift_mv"]) == pytest.approx(gp_shift * 1e3 + 3.75e-3, abs=2e-4)
    assert float(printed["gn_shift_mv"]) == pytest.approx(gn_shift * 1e3, abs=2e-4)
    assert float(printed["gpgn_change_uv"]) == pytest.approx(2.375, abs=0.01)


def test_ripple_command_needs_the_summing_nodes(tmp_path):
    time = np.linspace(0, 0.6e-3, 60001)
    write_wrdata(tmp_path / "mismatch.txt", time, 0.6 + 0 * time, 0.6 + 0 * time)
    assert ripple.main(["ripple", str(tmp_path / "mismatch.txt")]) == 1


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_chopped_noise_known_answer():
    assert chopped_noise_uvrms(24e-9) == pytest.approx(24e-9 * 1.1107 * math.sqrt(999) * 1e6, rel=1e-3)


def test_floor_density_takes_the_points_near_the_centre():
    frequency = np.logspace(0, 6, 121)
    density = np.where(frequency > 5e4, 30e-9, 300e-9)
    assert floor_density(frequency, density, 1e5) == pytest.approx(30e-9)


def test_band_rms_of_white_noise():
    frequency = np.linspace(1, 1000, 500)
    assert band_rms_uv(frequency, np.full_like(frequency, 1e-6)) == pytest.approx(math.sqrt(999), rel=1e-3)


def test_negative_density_is_refused():
    frequency = np.logspace(4, 6, 41)
    with pytest.raises(MeasurementError):
        floor_density(frequency, -np.ones_like(frequency), 1e5)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "garbled_tone.txt", ["v(outp)", "v(outn)"])


def test_missing_column_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "missing_column.txt", ["v(outp)", "v(outn)"])


def test_missing_file_fails_the_commands(tmp_path):
    assert ripple.main(["ripple", str(tmp_path / "absent.txt")]) == 1


def test_short_waveform_fails_the_window():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasurementError):
        window(time, [time], 1e-3, 3e-3)


def test_noise_command_fails_on_a_spectrum_without_its_devices(tmp_path):
    from measure import noise
    frequency = np.logspace(0, 5.5, 111)
    rows = "\n".join(f" {f:.6e} 2.4e-08" for f in frequency)
    (tmp_path / "noise.txt").write_text(" frequency inoise_spectrum\n" + rows + "\n")
    assert noise.main(["noise", str(tmp_path)]) == 1


def test_repeated_time_keeps_the_later_row(tmp_path):
    path = tmp_path / "repeated.txt"
    path.write_text(" time v(outp)\n 0.0 1.0\n 1.0 2.0\n 1.0 5.0\n 2.0 3.0\n")
    time, (outp,) = read_wrdata(path, ["v(outp)"])
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(outp) == [1.0, 5.0, 3.0]


def test_time_going_back_fails_the_window(tmp_path):
    path = tmp_path / "backwards.txt"
    path.write_text(" time v(outp)\n 0.0 1.0\n 2.0 2.0\n 1.0 5.0\n 3.0 3.0\n")
    time, values = read_wrdata(path, ["v(outp)"])
    with pytest.raises(MeasurementError):
        window(time, values, 0.0, 3.0)
