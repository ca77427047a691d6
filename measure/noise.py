#!/usr/bin/env python3
# ==============================================================================
# noise.py  input-noise figures from the noise testbench
# ==============================================================================
"""Input-noise figures of the noise testbench, from its noise.raw.

Usage: python3 -m measure.noise [FOLDER]  (default $SIGNOFF_DIR)
"""

import math
import os
import sys

import numpy as np

from measure.waveform import DEMODULATION, MeasurementError

RUN        = "noise.raw"
CHOP_HZ    = 1e5
SPAN       = 0.2
SERVO      = "xservo"
CHOPPED    = "xservo.xcore"
STAGE2     = "xstage2"
ELECTRODES = ("rep", "ren")
PROBE      = "rx2"
REFER_HZ   = 1e3
BAND       = (1.0, 10 ** 1.5, 1e3)


# ------------------------------------------------------------------------------
# Noise run
# ------------------------------------------------------------------------------

def read_raw(path):
    """Frequency and every density vector of an ngspice ASCII raw file of a noise run."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None

    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if colon:
            header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} is not an ngspice ASCII raw file") from None
    if count < 2 or points < 2 or index + count + 1 >= len(lines):
        raise MeasurementError(f"{path} holds too few variables or points")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise MeasurementError(f"{path} has a variable line that cannot be read: {line[:60]}")
        names.append(fields[1])
    index += count + 1
    if lines[index].strip() != "Values:":
        raise MeasurementError(f"{path} has no Values section")

    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        if len(numbers) % count == 0:
            if len(fields) != 2 or fields[0] != str(len(numbers) // count):
                raise MeasurementError(f"{path} has a point line that cannot be read: {line[:60]}")
            fields = fields[1:]
        if len(fields) != 1:
            raise MeasurementError(f"{path} has a value line that cannot be read: {line[:60]}")
        try:
            numbers.append(float(fields[0]))
        except ValueError:
            raise MeasurementError(f"{path} has a value that is not a number: {line[:60]}") from None
    if len(numbers) != count * points:
        raise MeasurementError(f"{path} holds {len(numbers)} values, not {count * points}")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise MeasurementError(f"{path} holds a density that is not finite and positive")
    if names[0] != "frequency" or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path} has no rising frequency scale")

    vectors = {}
    for column, name in enumerate(names[1:], start=1):
        vectors.setdefault(name, data[:, column])
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in vectors or np.any(vectors[name] <= 0):
            raise MeasurementError(f"{path} has no positive {name}")
    return data[:, 0], vectors


def device_densities(vectors):
    """Output density of each device, by instance path.

    ngspice lists each device's density followed by its parts, named as the
    device plus an underscore and the mechanism, so a name that extends another
    one is a part and is skipped.
    """
    prefix = "onoise_"
    names = {name for name in vectors if name.startswith(prefix) and name != "onoise_spectrum"}
    return {name[len(prefix):]: vectors[name] for name in names
            if not any(name[:index] in names for index, char in enumerate(name) if char == "_")}


def in_group(device, group, exclude=None):
    path = "." + device + "."
    return f".{group}." in path and not (exclude and f".{exclude}." in path)


def group_density(devices, group, exclude=None, required=True):
    """Sum of the squared output densities of the devices under one instance path."""
    chosen = [name for name in devices if in_group(name, group, exclude)]
    if not chosen and required:
        raise MeasurementError(f"no noisy device of {group}")
    return sum(devices[name] ** 2 for name in chosen) if chosen else 0.0


def band_power(frequency, power, low, high):
    """Integral of a power density between two points of the run, power law between points."""
    ends = [int(np.argmin(np.abs(np.log(frequency / edge)))) for edge in (low, high)]
    for end, edge in zip(ends, (low, high)):
        if abs(frequency[end] / edge - 1) > 1e-3:
            raise MeasurementError(f"the noise run has no point at {edge:g} Hz")
    total = 0.0
    for index in range(ends[0], ends[1]):
        f1, f2 = frequency[index], frequency[index + 1]
        p1, p2 = power[index], power[index + 1]
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


# ------------------------------------------------------------------------------
# Chopped floor
# ------------------------------------------------------------------------------

def estimates(frequency, vectors, devices):
    """Chopped figures without and with the electrodes, the servo's floor taken out of both."""
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    for name in ELECTRODES + (PROBE,):
        if name not in devices:
            raise MeasurementError(f"the noise run has no density of {name}")
    source = sum(devices[name] ** 2 for name in ELECTRODES) / gain ** 2
    probe = devices[PROBE] ** 2 / gain ** 2
    servo = group_density(devices, SERVO) / gain ** 2
    total = vectors["inoise_spectrum"] ** 2 - probe
    amplifier = total - source

    chosen = (frequency >= CHOP_HZ * (1 - SPAN)) & (frequency <= CHOP_HZ * (1 + SPAN))
    if np.count_nonzero(chosen) < 3:
        raise MeasurementError(f"fewer than three noise points near {CHOP_HZ:g} Hz")
    if np.any(servo[chosen] >= amplifier[chosen]) or np.any(amplifier[chosen] <= 0):
        raise MeasurementError("the servo's part of the floor is not below the amplifier's")
    floors = [float(np.median(np.sqrt(power[chosen] - servo[chosen]))) for power in (amplifier, total)]
    width = BAND[2] - BAND[0]
    return [floor * DEMODULATION * math.sqrt(width) * 1e6 for floor in floors]


# ------------------------------------------------------------------------------
# Baseband contributions
# ------------------------------------------------------------------------------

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


def gain_at(frequency, gain, point=REFER_HZ):
    index = int(np.argmin(np.abs(np.log(frequency / point))))
    if abs(frequency[index] / point - 1) > 1e-3:
        raise MeasurementError(f"the noise run has no point at {point:g} Hz")
    return float(gain[index])


def servo_power(frequency, gain, devices):
    """In-band input power of the servo: its unchopped devices as they are, its chopped ones chopped."""
    plain = group_density(devices, SERVO, exclude=CHOPPED) / gain ** 2
    core = group_density(devices, CHOPPED, required=False)
    power = band_power(frequency, plain, BAND[0], BAND[2])
    if np.ndim(core):
        core = core / gain ** 2
        power += chopped_power(band_power(frequency, core, BAND[0], BAND[1]),
                               band_power(frequency, core, BAND[1], BAND[2]))
    return power


def stage2_power(frequency, gain, devices):
    """In-band input power of stage 2, referred through its own input and the first stage.

    The probe's density is the transfer from stage 2's input times a constant,
    so stage 2's devices are referred to its input by the probe's shape, and
    to the electrodes by the ratio of the two transfers at 1 kHz.
    """
    if PROBE not in devices or np.any(devices[PROBE] <= 0):
        raise MeasurementError(f"the noise run has no positive density of {PROBE}")
    shape = devices[PROBE] / gain_at(frequency, devices[PROBE])
    referred = group_density(devices, STAGE2) / shape ** 2
    return band_power(frequency, referred, BAND[0], BAND[2]) / gain_at(frequency, gain) ** 2


def baseband(frequency, vectors, devices):
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]

    # The servo enters through Cdsl as the signal enters through Cin, so the
    # point-by-point input referral of ngspice holds for it.
    servo = math.sqrt(servo_power(frequency, gain, devices))

    # The first stage's gain at 1 kHz is the lowest in the band, and the static
    # loop's summing-node bend is absent in operation, where the summing nodes
    # carry the chopped signal.
    stage2 = math.sqrt(stage2_power(frequency, gain, devices))
    return servo * 1e6, stage2 * 1e6


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        frequency, vectors = read_raw(os.path.join(folder, RUN))
        devices = device_densities(vectors)
        amplifier, source = estimates(frequency, vectors, devices)
        servo, stage2 = baseband(frequency, vectors, devices)
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    total = math.sqrt(amplifier ** 2 + servo ** 2 + stage2 ** 2)
    print(f"vn_uvrms = {amplifier:.4f}")
    print(f"vn_source_uvrms = {source:.4f}")
    print(f"servo_uvrms = {servo:.4f}")
    print(f"stage2_uvrms = {stage2:.4f}")
    print(f"total_uvrms = {total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
