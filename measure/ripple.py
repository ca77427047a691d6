#!/usr/bin/env python3
# ==============================================================================
# ripple.py  input offset and chopping ripple of the mismatch testbench
# ==============================================================================
"""Prints offset_uv and ripple_mvpp from the mismatch testbench's wrdata file.

Usage: python3 -m measure.ripple [FILE]  (default $SIGNOFF_DIR/mismatch.txt)
"""

import os
import sys

from measure.waveform import MeasurementError, read_wrdata, ripple_figures

CHOP_PERIOD = 10e-6
PERIODS = 20
GAIN = 100.0


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mismatch.txt")
    try:
        time, (outp, outn) = read_wrdata(path, ["v(outp)", "v(outn)"])
        offset_uv, ripple_mvpp = ripple_figures(time, outp - outn, CHOP_PERIOD, PERIODS, GAIN)
    except MeasurementError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    print(f"offset_uv = {offset_uv:.3f}")
    print(f"ripple_mvpp = {ripple_mvpp:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
