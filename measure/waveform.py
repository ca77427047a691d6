# ==============================================================================
# waveform.py  tone, ripple and noise figures from simulated waveforms
# ==============================================================================
"""Measurements of the amplifier's benches, from ngspice `wrdata` files."""

import math

import numpy as np


class MeasurementError(ValueError):
    """The input cannot give a figure."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not header or not rows:
        raise MeasurementError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    # ngspice can write a breakpoint's time twice; the later row is kept
    repeated = np.append(np.diff(data[:, 0]) == 0, False)
    data = data[~repeated]
    found = {name.lower(): index for index, name in enumerate(header)}
    missing = [name for name in columns if name.lower() not in found]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    return data[:, 0], [data[:, found[name.lower()]] for name in columns]


def window(time, values, start, stop):
    """Uniform resampling of a waveform over [start, stop), at least 20 points per chopping period."""
    if stop <= start:
        raise MeasurementError("empty window")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"waveform covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {stop:.3g} s")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    count = max(int(round((stop - start) / 2.5e-7)), 64)
    grid = start + (stop - start) * np.arange(count) / count
    return grid, [np.interp(grid, time, value) for value in values]


# ------------------------------------------------------------------------------
# Tone
# ------------------------------------------------------------------------------

def tone_fit(time, signal, frequency, count=5):
    """Least-squares offset, slope, and cosine and sine parts of the first `count` harmonics.

    The window must hold a whole number of periods of `frequency`.
    """
    periods = (time[-1] - time[0] + (time[1] - time[0])) * frequency
    if abs(periods - round(periods)) > 0.01 or round(periods) < 1:
        raise MeasurementError(f"window holds {periods:.3f} periods of {frequency:g} Hz")
    span = time - time[0]
    columns = [np.ones_like(span), span]
    for order in range(1, count + 1):
        phase = 2 * math.pi * order * frequency * span
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    return solution[0], solution[1], solution[2:].reshape(count, 2)


def harmonics(time, signal, frequency, count=5):
    """Amplitudes and phases of the first `count` harmonics, fitted with an offset and a linear drift."""
    _, _, pairs = tone_fit(time, signal, frequency, count)
    return np.hypot(pairs[:, 0], pairs[:, 1]), np.arctan2(-pairs[:, 1], pairs[:, 0])


def tone_figures(time, output, frequency, input_amplitude, count=5):
    """Gain in dB (signed by the fundamental's phase) and THD in dB of a differential output."""
    if input_amplitude <= 0:
        raise MeasurementError("input amplitude must be positive")
    amplitude, phase = harmonics(time, output, frequency, count)
    if amplitude[0] <= 0:
        raise MeasurementError("no fundamental")
    gain_db = 20 * math.log10(amplitude[0] / input_amplitude)
    distortion = math.sqrt(float(np.sum(amplitude[1:] ** 2)))
    thd_db = 20 * math.log10(max(distortion, 1e-30) / amplitude[0])
    return gain_db, thd_db, float(phase[0])


def average_power_uw(power):
    """Mean of an instantaneous supply power in W, in uW; a supply that absorbs power is refused."""
    mean = float(np.mean(power))
    if mean <= 0:
        raise MeasurementError(f"supply power is {mean:.3g} W, not positive")
    return mean * 1e6


# ------------------------------------------------------------------------------
# Ripple and offset
# ------------------------------------------------------------------------------

def ripple_figures(time, output, period, periods, gain):
    """Input offset in uV and mean peak-to-peak ripple in mVpp over the last whole chopping periods."""
    if periods < 1 or period <= 0 or gain == 0:
        raise MeasurementError("ripple needs a period, a gain and at least one whole period")
    stop = time[-1]
    start = stop - periods * period
    grid, (values,) = window(time, [output], start, stop)
    per_period = values.reshape(periods, -1)
    offset_uv = float(np.mean(values)) / gain * 1e6
    ripple_mvpp = float(np.mean(per_period.max(axis=1) - per_period.min(axis=1))) * 1e3
    return offset_uv, ripple_mvpp


def period_means(time, signal, period, periods):
    """Mean of a waveform over each of its last whole periods, oldest first."""
    if periods < 1 or period <= 0:
        raise MeasurementError("period means need a period and at least one whole period")
    stop = time[-1]
    grid, (values,) = window(time, [signal], stop - periods * period, stop)
    if values.size % periods:
        raise MeasurementError(f"{values.size} points do not split into {periods} periods")
    return values.reshape(periods, -1).mean(axis=1)


def baseband_change(time, signal, period, periods):
    """Mean over the last period less the mean over the first, across the last whole periods."""
    if periods < 2:
        raise MeasurementError("a change needs at least two periods")
    means = period_means(time, signal, period, periods)
    return float(means[-1] - means[0])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

DEMODULATION = math.pi / (2 * math.sqrt(2))


def floor_density(frequency, density, centre, span=0.2):
    """Median input-referred density within +-span of a centre frequency."""
    chosen = (frequency >= centre * (1 - span)) & (frequency <= centre * (1 + span))
    if np.count_nonzero(chosen) < 3:
        raise MeasurementError(f"fewer than three noise points near {centre:g} Hz")
    values = density[chosen]
    if np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise MeasurementError("noise density is not positive and finite")
    return float(np.median(values))


def chopped_noise_uvrms(floor, low=1.0, high=1000.0):
    """Integrated input noise of a chopped amplifier from its white floor, in uVrms."""
    if floor <= 0 or high <= low:
        raise MeasurementError("noise floor and band must be positive")
    return floor * DEMODULATION * math.sqrt(high - low) * 1e6


def band_rms_uv(frequency, density, low=1.0, high=1000.0):
    """RMS over a band of a density in V/rtHz, trapezoidal in frequency, in uVrms."""
    chosen = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(chosen) < 3:
        raise MeasurementError("fewer than three noise points in the band")
    if not np.all(np.isfinite(density[chosen])):
        raise MeasurementError("noise density is not finite")
    return math.sqrt(float(np.trapezoid(density[chosen] ** 2, frequency[chosen]))) * 1e6
