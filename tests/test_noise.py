# ==============================================================================
# test_noise.py  known answers for the noise figures
# ==============================================================================

import math

import numpy as np
import pytest

from measure import noise
from measure.waveform import MeasurementError

DEMODULATION = math.pi / (2 * math.sqrt(2))
FREQUENCY = 10 ** (np.arange(110) / 20)
PAIR = "n.xpair.xmp_p.nsg13_lv_pmos"
SERVO = "n.xservo.xintegrator.xin_p.nsg13_lv_pmos"
CORE = "n.xservo.xcore.xin_p.nsg13_lv_pmos"
STAGE2 = "n.xstage2.xdrive_p.nsg13_lv_nmos"


def write_raw(path, frequency, vectors):
    names = ["frequency"] + list(vectors)
    lines = ["Title: * noise testbench of the amplifier", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        lines.append(f" {point}\t{value:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def bend(frequency, corner=15.0):
    """Gain shape that droops below a corner, as the testbench's DC helpers make it."""
    return frequency / np.hypot(frequency, corner)


def run_vectors(gain=100.0, stage2_gain=0.25, servo_core=False, probe_scale=1.0):
    """Densities of a run, each given at the input and taken to the output by the gain."""
    flat = np.ones_like(FREQUENCY)
    closed_loop = gain * bend(FREQUENCY)
    closed_loop[FREQUENCY >= 100] = gain
    stage2_loop = stage2_gain * bend(FREQUENCY, 100.0)
    stage2_loop[FREQUENCY >= 500] = stage2_gain

    # stage 2 falls off above the band, so it is absent from the floor
    stage2_loop[FREQUENCY > 1e3] *= (1e3 / FREQUENCY[FREQUENCY > 1e3]) ** 3

    # input-referred: pair 19.2 nV/rtHz, servo 14.4, electrodes 10.2 each
    pair, servo = 19.2e-9 * flat, 14.4e-9 * flat
    electrode = math.sqrt((28 ** 2 - 24 ** 2) / 2) * 1e-9 * flat
    devices = {PAIR: pair * closed_loop, SERVO: servo * closed_loop,
               "rep": electrode * closed_loop, "ren": electrode * closed_loop}
    if servo_core:
        devices[CORE] = 1e-8 * flat * closed_loop

    # stage 2: 300 uVrms over the band at its own input, white; probe of 1 ohm at 27 C
    devices[STAGE2] = 300e-6 / math.sqrt(999) * stage2_loop
    devices["rx2"] = probe_scale * math.sqrt(4 * 1.380649e-23 * 300.15) * stage2_loop

    total = sum(value ** 2 for value in devices.values())
    vectors = {"inoise_spectrum": np.sqrt(total) / closed_loop, "onoise_spectrum": np.sqrt(total)}
    for name, value in devices.items():
        vectors["onoise_" + name] = value
        vectors["onoise_" + name + "_thermal"] = value
        vectors["onoise_" + name + "_flicker"] = 0 * value
    return vectors


def run_folder(folder, **options):
    write_raw(folder / "noise.raw", FREQUENCY, run_vectors(**options))
    return folder


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------

def test_raw_file_is_read_by_name(tmp_path):
    write_raw(tmp_path / "noise.raw", np.array([1.0, 10.0]),
              {"inoise_spectrum": np.array([2.0, 3.0]), "onoise_spectrum": np.array([4.0, 5.0])})
    frequency, vectors = noise.read_raw(tmp_path / "noise.raw")
    assert list(frequency) == [1.0, 10.0]
    assert list(vectors["onoise_spectrum"]) == [4.0, 5.0]
    assert list(vectors["inoise_spectrum"]) == [2.0, 3.0]


def test_device_densities_leave_out_the_parts():
    devices = noise.device_densities(run_vectors())
    assert sorted(devices) == sorted([PAIR, SERVO, STAGE2, "rep", "ren", "rx2"])


def test_group_sums_powers_of_its_devices_only():
    devices = {PAIR: np.array([3.0]), SERVO: np.array([4.0]), CORE: np.array([12.0])}
    assert noise.group_density(devices, "xservo")[0] == pytest.approx(160.0)
    assert noise.group_density(devices, "xservo", exclude="xservo.xcore")[0] == pytest.approx(16.0)
    with pytest.raises(MeasurementError):
        noise.group_density(devices, "xstage3")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_band_power_of_white_and_flicker_noise():
    frequency = np.logspace(0, 3, 61)
    assert noise.band_power(frequency, np.full_like(frequency, 1e-16), 1, 1e3) == pytest.approx(999e-16, rel=1e-9)
    assert noise.band_power(frequency, 1e-12 / frequency, 1, 1e3) == pytest.approx(1e-12 * math.log(1e3), rel=1e-9)
    assert noise.band_power(frequency, 1e-12 / frequency, 10 ** 1.5, 1e3) == pytest.approx(1e-12 * math.log(10 ** 1.5), rel=1e-9)


def test_band_edge_outside_the_run_fails():
    frequency = np.logspace(0, 3, 61)
    with pytest.raises(MeasurementError):
        noise.band_power(frequency, np.ones_like(frequency), 1, 5e3)


def test_chopped_power_keeps_white_and_moves_flicker():
    # 10 nV/rtHz white and 1e-13 V^2 of 1/f coefficient, given by their two band powers
    white, flicker = 1e-16, 1e-13
    split = 10 ** 1.5
    low = white * (split - 1) + flicker * math.log(split)
    high = white * (1000 - split) + flicker * math.log(1000 / split)
    expected = DEMODULATION ** 2 * white * 999 + flicker * 999 / 1e5
    assert noise.chopped_power(low, high) == pytest.approx(expected, rel=1e-6)


def test_chopped_power_with_more_power_at_the_top_than_white_allows_fails():
    with pytest.raises(MeasurementError):
        noise.chopped_power(1e-12, 1e-14)


def test_command_prints_every_figure(tmp_path, capsys):
    assert noise.main(["noise", str(run_folder(tmp_path))]) == 0
    printed = capsys.readouterr().out

    # the servo's 14.4 nV/rtHz is taken out of both floors
    amplifier = 19.2e-9 * DEMODULATION * math.sqrt(999) * 1e6
    assert f"vn_uvrms = {amplifier:.4f}" in printed
    source = math.sqrt(28e-9 ** 2 - 14.4e-9 ** 2) * DEMODULATION * math.sqrt(999) * 1e6
    assert f"vn_source_uvrms = {source:.4f}" in printed

    # 14.4 nV/rtHz over 999 Hz at the input
    servo = 14.4e-9 * math.sqrt(999) * 1e6
    assert f"servo_uvrms = {servo:.4f}" in printed

    # 300 uVrms at stage 2's input, over a first-stage gain of 100/0.25
    assert "stage2_uvrms = 0.7500" in printed
    total = math.sqrt(amplifier ** 2 + servo ** 2 + 0.75 ** 2)
    assert f"total_uvrms = {total:.4f}" in printed


def test_probe_is_left_out_of_the_floor(tmp_path, capsys):
    # a probe as loud as the pair at the chopping frequency
    write_raw(tmp_path / "noise.raw", FREQUENCY, run_vectors(probe_scale=1e11))
    assert noise.main(["noise", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert f"vn_uvrms = {19.2e-9 * DEMODULATION * math.sqrt(999) * 1e6:.4f}" in printed
    assert "stage2_uvrms = 0.7500" in printed


def test_servo_core_is_chopped():
    frequency = FREQUENCY
    vectors = run_vectors(servo_core=True)
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    devices = noise.device_densities(vectors)
    # 14.4 nV/rtHz plain, 10 nV/rtHz white in the core
    expected = 14.4e-9 ** 2 * 999 + DEMODULATION ** 2 * 1e-16 * 999
    assert noise.servo_power(frequency, gain, devices) == pytest.approx(expected, rel=1e-3)


def test_stage2_follows_its_own_transfer_and_not_the_inputs(tmp_path, capsys):
    assert noise.main(["noise", str(run_folder(tmp_path, gain=100.0, stage2_gain=0.5))]) == 0
    assert "stage2_uvrms = 1.5000" in capsys.readouterr().out


def test_stage2_scales_with_the_inverse_of_the_input_gain(tmp_path, capsys):
    assert noise.main(["noise", str(run_folder(tmp_path, gain=50.0, stage2_gain=0.25))]) == 0
    assert "stage2_uvrms = 1.5000" in capsys.readouterr().out


def test_stage2_is_referred_by_the_probe_shape():
    vectors = run_vectors()
    devices = noise.device_densities(vectors)
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    flat = dict(devices, rx2=np.full_like(FREQUENCY, devices["rx2"][-1]))
    bent = noise.stage2_power(FREQUENCY, gain, devices)
    assert math.sqrt(bent) == pytest.approx(0.75e-6, rel=1e-3)
    assert math.sqrt(noise.stage2_power(FREQUENCY, gain, flat)) < 0.72e-6


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_run_fails_the_command(tmp_path):
    assert noise.main(["noise", str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path):
    path = run_folder(tmp_path) / "noise.raw"
    lines = path.read_text().splitlines()
    lines[lines.index("Values:") + 5] = "\tnan-ish"
    path.write_text("\n".join(lines) + "\n")
    assert noise.main(["noise", str(tmp_path)]) == 1


def test_short_run_fails(tmp_path):
    path = run_folder(tmp_path) / "noise.raw"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert noise.main(["noise", str(tmp_path)]) == 1


def test_run_without_the_probe_fails(tmp_path):
    vectors = {name: value for name, value in run_vectors().items() if "rx2" not in name}
    write_raw(tmp_path / "noise.raw", FREQUENCY, vectors)
    assert noise.main(["noise", str(tmp_path)]) == 1


def test_run_without_the_electrodes_fails(tmp_path):
    vectors = {name: value for name, value in run_vectors().items() if "rep" not in name}
    write_raw(tmp_path / "noise.raw", FREQUENCY, vectors)
    assert noise.main(["noise", str(tmp_path)]) == 1


def test_servo_above_the_floor_fails(tmp_path):
    vectors = run_vectors()
    vectors["onoise_" + SERVO] = vectors["onoise_" + SERVO] * 10
    write_raw(tmp_path / "noise.raw", FREQUENCY, vectors)
    assert noise.main(["noise", str(tmp_path)]) == 1
