#!/usr/bin/env python3
# ==============================================================================
# noise.py  input-noise figures from the noise testbench
# ==============================================================================
"""Prints vn_uvrms, vn_total_uvrms, servo_uvrms and stage2_uvrms.

The chopped figures take the white floor near the chopping frequency,
less the servo's part of it, multiplied by the square-wave demodulation
factor and integrated from 1 Hz to 1 kHz. The servo and stage-2 figures are the baseband noise of those
blocks, which chopping leaves in place, from 1 Hz to 1 kHz. Stage 2's noise
is taken at its own input and divided by the first stage's gain at 1 kHz.
Usage: python3 -m measure.noise [FOLDER]  (default $SIGNOFF_DIR)
"""

import math
import os
import sys

import numpy as np

from measure.waveform import DEMODULATION, MeasurementError, chopped_noise_uvrms, floor_density, read_wrdata

CHOP_HZ  = 1e5
SERVO    = "xservo"
CHOPPED  = "xservo.xcore"
STAGE2   = "xstage2"
REFER_HZ = 1e3
BAND     = (1.0, 10 ** 1.5, 1e3)


# ------------------------------------------------------------------------------
# Chopped floor
# ------------------------------------------------------------------------------

def floor(path):
    frequency, (density,) = read_wrdata(path, ["inoise_spectrum"])
    return floor_density(frequency, density, CHOP_HZ)


def servo_share(path):
    """Fraction of the noise power near the chopping frequency that comes from the servo."""
    values = read_summary(path)
    share = (group_rms(values, "inoise_total", SERVO) / values["inoise_total"]) ** 2
    if not 0 <= share < 1:
        raise MeasurementError(f"{path}: the servo's share of the floor is {share:g}")
    return share


def estimates(folder):
    """Chopped figures without and with the electrodes, the servo's floor taken out of both."""
    amplifier = floor(os.path.join(folder, "noise.txt"))
    total = floor(os.path.join(folder, "noise_source.txt"))
    servo = amplifier * math.sqrt(servo_share(os.path.join(folder, "noise_chop_devices.txt")))
    if total <= servo:
        raise MeasurementError("the floor with the electrodes is below the servo's part")
    return (chopped_noise_uvrms(math.sqrt(amplifier ** 2 - servo ** 2)),
            chopped_noise_uvrms(math.sqrt(total ** 2 - servo ** 2)))


# ------------------------------------------------------------------------------
# Baseband contributions
# ------------------------------------------------------------------------------

def read_summary(path):
    """Name and value of every line of an ngspice `print all` of an integrated-noise plot."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    values = {}
    for line in lines:
        name, equals, text = line.rpartition(" = ")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name or not math.isfinite(value) or value < 0:
            raise MeasurementError(f"{path} has a line that is not a noise total: {line[:60]}")
        values.setdefault(name.strip(), value)
    for name in ("inoise_total", "onoise_total"):
        if name not in values:
            raise MeasurementError(f"{path} has no {name}")
    return values


def group_power(values, kind, group, exclude=None, required=True):
    """Sum of squares of the device totals of one kind whose instance path holds the group.

    ngspice lists each device's total followed by its parts, named as the total
    plus an underscore and the mechanism, so a name that extends another one is
    a part and is skipped. Devices under the excluded path are left out.
    """
    prefix = kind + "_"
    names = {name for name in values if name.startswith(prefix)}
    totals = [name for name in names
              if not any(name[:index] in names for index, char in enumerate(name) if char == "_")]
    chosen = [name for name in totals
              if f".{group}." in name and not (exclude and f".{exclude}." in name)]
    if not chosen and required:
        raise MeasurementError(f"no {kind} device of {group}")
    return sum(values[name] ** 2 for name in chosen)


def group_rms(values, kind, group):
    return math.sqrt(group_power(values, kind, group))


def chopped_power(low, high, band=BAND, chop=CHOP_HZ):
    """In-band power that chopping leaves of a white plus 1/f noise.

    The noise is known by its power in the two bands band[0:2] and band[1:3],
    which fix its white density and its 1/f coefficient. Chopping keeps the
    white part, times the demodulation factor, and moves the 1/f part to its
    density at the chopping frequency.
    """
    width_low, width_high = band[1] - band[0], band[2] - band[1]
    log_low, log_high = math.log(band[1] / band[0]), math.log(band[2] / band[1])
    determinant = width_low * log_high - width_high * log_low
    white = (low * log_high - high * log_low) / determinant
    flicker = (width_low * high - width_high * low) / determinant
    if min(white, flicker) < -1e-3 * max(white, flicker, 0.0):
        raise MeasurementError("the chopped devices' noise is not white plus 1/f over the band")
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    width = band[2] - band[0]
    return DEMODULATION ** 2 * white * width + flicker * width / chop


def gain_at(path, frequency=REFER_HZ):
    """Closed-loop gain from a noise source to the output at one frequency of the run."""
    points, (output, source) = read_wrdata(path, ["onoise_spectrum", "inoise_spectrum"])
    index = int(np.argmin(np.abs(np.log(points / frequency))))
    if abs(points[index] / frequency - 1) > 0.01:
        raise MeasurementError(f"{path} has no point at {frequency:g} Hz")
    if source[index] <= 0 or output[index] <= 0:
        raise MeasurementError(f"{path}: noise density is not positive at {frequency:g} Hz")
    return float(output[index] / source[index])


def servo_power(low, high):
    """In-band input power of the servo: its unchopped devices as they are, its chopped ones chopped."""
    plain = sum(group_power(values, "inoise_total", SERVO, exclude=CHOPPED) for values in (low, high))
    core = [group_power(values, "inoise_total", CHOPPED, required=False) for values in (low, high)]
    if (core[0] > 0) != (core[1] > 0):
        raise MeasurementError("the servo's chopped devices are in one band only")
    return plain + (chopped_power(*core) if core[0] > 0 else 0.0)


def baseband(folder):
    low = read_summary(os.path.join(folder, "noise_low_devices.txt"))
    high = read_summary(os.path.join(folder, "noise_devices.txt"))
    stage2_values = read_summary(os.path.join(folder, "noise_stage2_devices.txt"))

    # The servo enters through Cdsl as the signal enters through Cin, so the
    # point-by-point input referral of ngspice holds for it.
    servo = math.sqrt(servo_power(low, high))

    # Stage 2's devices are referred to its own input, where the static loop
    # bends them exactly as it bends the source there. The first stage's gain
    # at 1 kHz then refers them to the electrodes. It is the lowest first-stage
    # gain in the band, and the static loop's summing-node bend is absent in
    # operation, where the summing nodes carry the chopped signal.
    stage2_input = group_rms(stage2_values, "inoise_total", STAGE2)
    gain_input = gain_at(os.path.join(folder, "noise_band.txt"))
    gain_stage2 = gain_at(os.path.join(folder, "noise_stage2.txt"))
    stage2 = stage2_input * gain_stage2 / gain_input

    return servo * 1e6, stage2 * 1e6


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        amplifier, total = estimates(folder)
        servo, stage2 = baseband(folder)
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"vn_uvrms = {amplifier:.4f}")
    print(f"vn_total_uvrms = {total:.4f}")
    print(f"servo_uvrms = {servo:.4f}")
    print(f"stage2_uvrms = {stage2:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
