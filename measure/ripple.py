#!/usr/bin/env python3
# ==============================================================================
# ripple.py  input offset and chopping ripple of the mismatch testbench
# ==============================================================================
"""Prints offset_uv, ripple_mvpp, gpgn_change_uv, gp_shift_mv and gn_shift_mv.

The offset and ripple come from the differential output. The summing-node
figures are the change of GP - GN over the measured window, and the mean
distance of GP and GN from VG, which is the shift that gate leakage leaves
across the pseudo-resistors.

Usage: python3 -m measure.ripple [FILE]  (default $SIGNOFF_DIR/mismatch.txt)
"""

import os
import sys

import numpy as np

from measure.waveform import MeasurementError, baseband_change, period_means, read_wrdata, ripple_figures

CHOP_PERIOD = 10e-6
PERIODS = 20
GAIN = 100.0
COLUMNS = ["v(outp)", "v(outn)", "v(xdut.gp)", "v(xdut.gn)", "v(xdut.vg)"]


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mismatch.txt")
    try:
        time, (outp, outn, gp, gn, vg) = read_wrdata(path, COLUMNS)
        offset_uv, ripple_mvpp = ripple_figures(time, outp - outn, CHOP_PERIOD, PERIODS, GAIN)
        change_uv = baseband_change(time, gp - gn, CHOP_PERIOD, PERIODS) * 1e6
        gp_shift_mv = float(np.mean(period_means(time, gp - vg, CHOP_PERIOD, PERIODS))) * 1e3
        gn_shift_mv = float(np.mean(period_means(time, gn - vg, CHOP_PERIOD, PERIODS))) * 1e3
    except MeasurementError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    print(f"offset_uv = {offset_uv:.3f}")
    print(f"ripple_mvpp = {ripple_mvpp:.3f}")
    print(f"gpgn_change_uv = {change_uv:.3f}")
    print(f"gp_shift_mv = {gp_shift_mv:.4f}")
    print(f"gn_shift_mv = {gn_shift_mv:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
