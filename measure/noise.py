#!/usr/bin/env python3
# ==============================================================================
# noise.py  chopped input-noise estimate from the noise testbench
# ==============================================================================
"""Prints vn_uvrms and vn_total_uvrms from the noise testbench's spectra.

The white floor is read near the chopping frequency, multiplied by the
square-wave demodulation factor and integrated from 1 Hz to 1 kHz.
Usage: python3 -m measure.noise [FOLDER]  (default $SIGNOFF_DIR)
"""

import os
import sys

from measure.waveform import MeasurementError, chopped_noise_uvrms, floor_density, read_wrdata

CHOP_HZ = 1e5


def estimate(path):
    frequency, (density,) = read_wrdata(path, ["inoise_spectrum"])
    return chopped_noise_uvrms(floor_density(frequency, density, CHOP_HZ))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        amplifier = estimate(os.path.join(folder, "noise.txt"))
        total = estimate(os.path.join(folder, "noise_source.txt"))
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"vn_uvrms = {amplifier:.4f}")
    print(f"vn_total_uvrms = {total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
