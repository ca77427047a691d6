#!/usr/bin/env python3
# ==============================================================================
# tone.py  gain, THD, drift and edge residue of the tone testbench
# ==============================================================================
"""Prints tone gain_db, thd_db, power_uw, drift_mv, gpgn_peak_mv and gpgn_area_mvns.

Usage: python3 -m measure.tone [FILE]  (default $SIGNOFF_DIR/tone.txt)
"""

import os
import sys

import numpy as np

from measure.waveform import MeasurementError, average_power_uw, read_wrdata, tone_figures, tone_fit, window

TONE_HZ         = 1e3
INPUT_AMPLITUDE = 2.5e-3
START           = 0.2e-3
STOP            = 1.2e-3
CHOP_PERIOD     = 10e-6
FIRST_EDGE      = 2.5e-6
EDGE_SPAN       = 1e-6
BASELINE_SPAN   = 0.5e-6


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def drift_mv(time, output, frequency, period=CHOP_PERIOD):
    """Change of the output over the window, in mV, from a tone fit to its chopping-period means.

    The means take out the chopping ripple, which a straight line would
    otherwise mistake for a slope.
    """
    step = time[1] - time[0]
    per_period = int(round(period / step))
    if per_period < 2 or abs(per_period * step - period) > 1e-3 * period or time.size % per_period:
        raise MeasurementError("the window is not a whole number of chopping periods on a uniform grid")
    centres = time.reshape(-1, per_period).mean(axis=1)
    means = output.reshape(-1, per_period).mean(axis=1)
    _, line, _ = tone_fit(centres, means, frequency)
    return line * (time[-1] - time[0] + step) * 1e3


# ------------------------------------------------------------------------------
# Edge residue
# ------------------------------------------------------------------------------

def chopping_edges(start, stop, first=FIRST_EDGE, half_period=CHOP_PERIOD / 2):
    """Times of the CLK edges whose residue window lies wholly inside [start, stop)."""
    index = np.ceil((start + BASELINE_SPAN - first) / half_period)
    edges = first + half_period * np.arange(index, np.floor((stop - EDGE_SPAN - first) / half_period) + 1)
    if edges.size == 0:
        raise MeasurementError("no chopping edge inside the window")
    return edges


def edge_residue(time, difference, edges, span=EDGE_SPAN, baseline_span=BASELINE_SPAN):
    """Largest excursion in mV and mean absolute area in mV ns of a waveform after each edge.

    Each excursion is taken from a straight line fitted over the baseline span
    just before its edge, so a slow signal does not count as residue.
    """
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if edges[0] - baseline_span < time[0] or edges[-1] + span > time[-1]:
        raise MeasurementError("an edge window falls outside the waveform")
    peak, areas = 0.0, []
    for edge in edges:
        before = (time >= edge - baseline_span) & (time < edge)
        after = (time >= edge) & (time <= edge + span)
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 3:
            raise MeasurementError(f"too few points around the edge at {edge:.4g} s")
        slope, intercept = np.polyfit(time[before] - edge, difference[before], 1)
        excursion = difference[after] - (intercept + slope * (time[after] - edge))
        peak = max(peak, float(np.max(np.abs(excursion))))
        areas.append(abs(float(np.trapezoid(excursion, time[after]))))
    return peak * 1e3, float(np.mean(areas)) * 1e12


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tone.txt")
    try:
        time, (outp, outn, supply, current, gp, gn) = read_wrdata(
            path, ["v(outp)", "v(outn)", "v(vdd)", "i(vdd)", "v(xdut.gp)", "v(xdut.gn)"])
        grid, (difference, power) = window(time, [outp - outn, -supply * current], START, STOP)
        gain_db, thd_db, _ = tone_figures(grid, difference, TONE_HZ, INPUT_AMPLITUDE)
        power_uw = average_power_uw(power)
        drift = drift_mv(grid, difference, TONE_HZ)
        inside = (time >= START) & (time < STOP)
        peak_mv, area_mvns = edge_residue(time[inside], (gp - gn)[inside], chopping_edges(START, STOP))
    except MeasurementError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    print(f"gain_db = {gain_db:.4f}")
    print(f"thd_db = {thd_db:.2f}")
    print(f"power_uw = {power_uw:.3f}")
    print(f"drift_mv = {drift:.3f}")
    print(f"gpgn_peak_mv = {peak_mv:.3f}")
    print(f"gpgn_area_mvns = {area_mvns:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
