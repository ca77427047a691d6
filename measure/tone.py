#!/usr/bin/env python3
# ==============================================================================
# tone.py  gain and THD of the tone testbench
# ==============================================================================
"""Prints tone gain_db, thd_db and power_uw from the tone testbench's wrdata file.

Usage: python3 -m measure.tone [FILE]  (default $SIGNOFF_DIR/tone.txt)
"""

import os
import sys

from measure.waveform import MeasurementError, average_power_uw, read_wrdata, tone_figures, window

TONE_HZ = 1e3
INPUT_AMPLITUDE = 2.5e-3
START = 0.2e-3
STOP = 1.2e-3


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tone.txt")
    try:
        time, (outp, outn, supply, current) = read_wrdata(path, ["v(outp)", "v(outn)", "v(vdd)", "i(vdd)"])
        grid, (difference, power) = window(time, [outp - outn, -supply * current], START, STOP)
        gain_db, thd_db, _ = tone_figures(grid, difference, TONE_HZ, INPUT_AMPLITUDE)
        power_uw = average_power_uw(power)
    except MeasurementError as error:
        print(f"tone: {error}", file=sys.stderr)
        return 1
    print(f"gain_db = {gain_db:.4f}")
    print(f"thd_db = {thd_db:.2f}")
    print(f"power_uw = {power_uw:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
