# ==============================================================================
# test_noise.py  known answers for the noise figures
# ==============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def write_spectrum(path, columns, frequency, values):
    rows = "\n".join(" ".join(f"{number:.6e}" for number in row) for row in zip(frequency, *values))
    path.write_text(" frequency " + " ".join(columns) + "\n" + rows + "\n")


def write_run(folder, gain=100.0, stage2_gain=0.25):
    frequency = np.logspace(0, np.log10(3e5), 111)
    write_spectrum(folder / "noise.txt", ["inoise_spectrum"], frequency, [np.full_like(frequency, 24e-9)])
    write_spectrum(folder / "noise_source.txt", ["inoise_spectrum"], frequency, [np.full_like(frequency, 28e-9)])

    # gain droops below 15 Hz as the bench's DC helpers make it
    band = np.logspace(0, 3, 61)
    source = np.full_like(band, 50e-9)
    closed_loop = gain * band / np.hypot(band, 15.0)
    closed_loop[band >= 100] = gain
    write_spectrum(folder / "noise_band.txt", ["onoise_spectrum", "inoise_spectrum"], band,
                   [source * closed_loop, source])
    shutil.copy(CASES / "noise_devices.txt", folder / "noise_devices.txt")
    shutil.copy(CASES / "noise_low_devices.txt", folder / "noise_low_devices.txt")

    # the same spectra referred to the source in series with stage 2's input
    write_spectrum(folder / "noise_stage2.txt", ["onoise_spectrum", "inoise_spectrum"], band,
                   [source * closed_loop, source * gain / stage2_gain])
    shutil.copy(CASES / "noise_stage2_devices.txt", folder / "noise_stage2_devices.txt")
    shutil.copy(CASES / "noise_chop_devices.txt", folder / "noise_chop_devices.txt")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_servo_sums_device_totals_only():
    values = noise.read_summary(CASES / "noise_devices.txt")
    power = noise.group_power(values, "inoise_total", "xservo", exclude="xservo.xcore")
    assert math.sqrt(power) == pytest.approx(0.5e-6, rel=1e-9)


def test_chopped_power_keeps_white_and_moves_flicker():
    # 10 nV/rtHz white and 1e-13 V^2 of 1/f coefficient, given by their two band powers
    white, flicker = 1e-16, 1e-13
    split = 10 ** 1.5
    low = white * (split - 1) + flicker * math.log(split)
    high = white * (1000 - split) + flicker * math.log(1000 / split)
    expected = (math.pi / (2 * math.sqrt(2))) ** 2 * white * 999 + flicker * 999 / 1e5
    assert noise.chopped_power(low, high) == pytest.approx(expected, rel=1e-6)


def test_chopped_power_of_pure_flicker_is_its_density_at_the_chopping_frequency():
    flicker = 1e-12
    split = 10 ** 1.5
    low, high = flicker * math.log(split), flicker * math.log(1000 / split)
    assert noise.chopped_power(low, high) == pytest.approx(flicker * 999 / 1e5, rel=1e-6)


def test_chopped_power_with_more_power_at_the_top_than_white_allows_fails():
    with pytest.raises(MeasurementError):
        noise.chopped_power(1e-12, 1e-14)


def test_servo_power_chops_only_the_core():
    low = noise.read_summary(CASES / "noise_low_devices.txt")
    high = noise.read_summary(CASES / "noise_devices.txt")
    # 0.2 and 0.5 uV plain, 1e-16 V^2/Hz and 1e-13 V^2 chopped
    expected = 0.04e-12 + 0.25e-12 + 1.2337006 * 1e-16 * 999 + 1e-13 * 999 / 1e5
    assert noise.servo_power(low, high) == pytest.approx(expected, rel=1e-6)


def test_servo_core_in_one_band_only_fails(tmp_path):
    path = tmp_path / "noise_low_devices.txt"
    text = (CASES / "noise_low_devices.txt").read_text()
    path.write_text("".join(line for line in text.splitlines(keepends=True) if "xcore" not in line))
    with pytest.raises(MeasurementError):
        noise.servo_power(noise.read_summary(path), noise.read_summary(CASES / "noise_devices.txt"))


def test_stage2_leaves_out_stage1_and_the_parts():
    values = noise.read_summary(CASES / "noise_stage2_devices.txt")
    assert noise.group_rms(values, "inoise_total", "xstage2") == pytest.approx(3e-4, rel=1e-9)


def test_gain_is_read_at_one_kilohertz(tmp_path):
    write_run(tmp_path, gain=100.0, stage2_gain=0.25)
    assert noise.gain_at(tmp_path / "noise_band.txt") == pytest.approx(100.0, rel=1e-6)
    assert noise.gain_at(tmp_path / "noise_stage2.txt") == pytest.approx(0.25, rel=1e-6)


def test_gain_at_a_frequency_outside_the_run_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(MeasurementError):
        noise.gain_at(tmp_path / "noise_band.txt", frequency=5e3)


def test_servo_share_of_the_floor():
    # 0.96 and 0.72 of 2 uV: 0.36 of the power
    assert noise.servo_share(CASES / "noise_chop_devices.txt") == pytest.approx(0.36, rel=1e-9)


def test_servo_share_above_one_fails(tmp_path):
    path = tmp_path / "noise_chop_devices.txt"
    text = (CASES / "noise_chop_devices.txt").read_text()
    path.write_text(text.replace("inoise_total = 2.0000000000e-06", "inoise_total = 1.0000000000e-06"))
    with pytest.raises(MeasurementError):
        noise.servo_share(path)


def test_command_prints_all_four_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert noise.main(["noise", str(tmp_path)]) == 0
    printed = capsys.readouterr().out

    # the servo's 0.36 of the power is taken out of both floors as 14.4 nV/rtHz
    assert f"vn_uvrms = {19.2e-9 * 1.110721 * math.sqrt(999) * 1e6:.4f}" in printed
    total = math.sqrt(28e-9 ** 2 - 14.4e-9 ** 2)
    assert f"vn_total_uvrms = {total * 1.110721 * math.sqrt(999) * 1e6:.4f}" in printed
    assert "servo_uvrms = 0.6436" in printed
    # 300 uVrms at stage 2's input, over a first-stage gain of 100/0.25
    assert "stage2_uvrms = 0.7500" in printed


def test_stage2_follows_its_own_transfer_and_not_the_inputs(tmp_path, capsys):
    write_run(tmp_path, gain=100.0, stage2_gain=0.5)
    assert noise.main(["noise", str(tmp_path)]) == 0
    assert "stage2_uvrms = 1.5000" in capsys.readouterr().out


def test_stage2_scales_with_the_inverse_of_the_input_gain(tmp_path, capsys):
    write_run(tmp_path, gain=50.0, stage2_gain=0.25)
    assert noise.main(["noise", str(tmp_path)]) == 0
    assert "stage2_uvrms = 1.5000" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_garbled_summary_fails():
    with pytest.raises(MeasurementError):
        noise.read_summary(CASES / "garbled_noise_devices.txt")


def test_summary_without_totals_fails(tmp_path):
    path = tmp_path / "noise_devices.txt"
    path.write_text("onoise_n.xservo.xin_p.nsg13_lv_pmos = 1e-6\n")
    with pytest.raises(MeasurementError):
        noise.read_summary(path)


def test_absent_group_fails():
    values = noise.read_summary(CASES / "noise_devices.txt")
    with pytest.raises(MeasurementError):
        noise.group_rms(values, "onoise_total", "xstage3")


@pytest.mark.parametrize("name", ["noise_devices.txt", "noise_low_devices.txt", "noise_band.txt",
                                  "noise_stage2.txt", "noise_stage2_devices.txt",
                                  "noise_chop_devices.txt"])
def test_missing_baseband_file_fails_the_command(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert noise.main(["noise", str(tmp_path)]) == 1


def test_empty_summary_fails_the_command(tmp_path):
    write_run(tmp_path)
    (tmp_path / "noise_devices.txt").write_text("")
    assert noise.main(["noise", str(tmp_path)]) == 1
