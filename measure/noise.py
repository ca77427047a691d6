#!/usr/bin/env python3
# ==============================================================================
# noise.py  input-noise figures from the noise testbench
# ==============================================================================
"""Prints vn_uvrms, vn_total_uvrms, servo_uvrms and stage2_uvrms.

The chopped figures take the white floor near the chopping frequency,
multiplied by the square-wave demodulation factor and integrated from 1 Hz
to 1 kHz. The servo and stage-2 figures are the baseband noise of those
blocks, which chopping leaves in place, from 1 Hz to 1 kHz.
Usage: python3 -m measure.noise [FOLDER]  (default $SIGNOFF_DIR)
"""

import math
import os
import sys

import numpy as np

from measure.waveform import MeasurementError, chopped_noise_uvrms, floor_density, read_wrdata

CHOP_HZ = 1e5
SERVO   = "xservo"
STAGE2  = "xota.xstage2"


# ------------------------------------------------------------------------------
# Chopped floor
# ------------------------------------------------------------------------------

def estimate(path):
    frequency, (density,) = read_wrdata(path, ["inoise_spectrum"])
    return chopped_noise_uvrms(floor_density(frequency, density, CHOP_HZ))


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


def group_rms(values, kind, group):
    """Root sum of squares of the device totals of one kind whose instance path holds the group.

    ngspice lists each device's total followed by its parts, named as the total
    plus an underscore and the mechanism, so a name that extends another one is
    a part and is skipped.
    """
    prefix = kind + "_"
    names = {name for name in values if name.startswith(prefix)}
    totals = [name for name in names
              if not any(name[:index] in names for index, char in enumerate(name) if char == "_")]
    chosen = [name for name in totals if f".{group}." in name]
    if not chosen:
        raise MeasurementError(f"no {kind} device of {group}")
    return math.sqrt(sum(values[name] ** 2 for name in chosen))


def band_gain(path, low=100.0, high=1000.0):
    """Median closed-loop gain over the flat top of the band."""
    frequency, (output, source) = read_wrdata(path, ["onoise_spectrum", "inoise_spectrum"])
    chosen = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(chosen) < 3:
        raise MeasurementError(f"fewer than three gain points from {low:g} to {high:g} Hz")
    if np.any(source[chosen] <= 0) or np.any(output[chosen] <= 0):
        raise MeasurementError("noise density is not positive")
    return float(np.median(output[chosen] / source[chosen]))


def baseband(folder):
    values = read_summary(os.path.join(folder, "noise_devices.txt"))
    gain = band_gain(os.path.join(folder, "noise_band.txt"))

    # The servo enters through Cdsl as the signal enters through Cin, so the
    # point-by-point input referral of ngspice holds for it.
    servo = group_rms(values, "inoise_total", SERVO)

    # Stage 2 is referred through the in-band gain, not point by point. In
    # operation it sees the first stage's gain at 100 kHz, which equals the
    # DC gain because the Miller network sits behind xchop_dm, while the
    # bench's 1 Gohm and 100 Gohm helpers bend H below 15 Hz.
    stage2 = group_rms(values, "onoise_total", STAGE2) / gain

    return servo * 1e6, stage2 * 1e6


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        amplifier = estimate(os.path.join(folder, "noise.txt"))
        total = estimate(os.path.join(folder, "noise_source.txt"))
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
