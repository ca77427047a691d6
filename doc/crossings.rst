.. ============================================================================
.. crossings.rst  block figures at the crossing corners
.. ============================================================================

=======================
lieu-chop crossings
=======================

1. Corners
==========

The locked corners pair slow devices with cold, low supply and the slow
passives, and fast devices with hot, high supply and the fast passives.
The crossings below take the other combinations that the specification's
ranges allow. They are defined in ``crossings/ccia.toml`` and run outside
CI, the first four by ``make crossings`` with each block's shortest
testbench and all eleven by ``make crossings-tone`` with the tone
testbench. Each crossing presets GP and GN in ``tone`` at the VG of
``loop``'s operating point there.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 12 18

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_high
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs
   * - tt_cold_low
     - tt
     - 1.08 V
     - 0 C
     - typical
   * - tt_cold_high
     - tt
     - 1.32 V
     - 0 C
     - typical
   * - tt_hot_low
     - tt
     - 1.08 V
     - 70 C
     - typical
   * - tt_hot_high
     - tt
     - 1.32 V
     - 70 C
     - typical
   * - ss_hot_high
     - ss
     - 1.32 V
     - 70 C
     - wcs
   * - ff_cold_low
     - ff
     - 1.08 V
     - 0 C
     - bcs
   * - ff_cold_high
     - ff
     - 1.32 V
     - 0 C
     - bcs

2. Results
==========

Each block's shortest testbench was run once at each of the first four
crossings by ``signoff sim crossings/ccia.toml`` on 2026-12-26, with
chop_in, cap_array and ota_pair simulated from their extraction and the
servo with its output buffers. ``loop``, ``cmloop`` and ``noise`` ran at
commit 11c547e. ``startup`` and the cell testbenches ran at commit d5a5c9a,
and the bias cell, chop_in, cap_array and ota_pair have changed in comments
alone since. The table gives the figures that the testbenches printed.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - ``loop.pm_deg`` (at least 55)
     - 90.40
     - 90.54
     - 89.96
     - 91.01
   * - ``loop.fc_hz``
     - 4421
     - 10279
     - 8263
     - 5533
   * - ``loop.stage1_gain_db`` (at least 46)
     - 54.48
     - 51.90
     - 58.79
     - 54.34
   * - ``loop.gp_shift_mv`` (under 10)
     - 0.87
     - -7.13
     - -0.84
     - -4.46
   * - ``cmloop.pm_deg`` (at least 45)
     - 81.67
     - 83.04
     - 83.35
     - 82.65
   * - ``noise.vn_uvrms`` (at most 2)
     - 1.668
     - 1.301
     - 1.293
     - 1.669
   * - ``noise.servo_uvrms`` (at most 0.3)
     - 10.29
     - 12.17
     - 10.60
     - 11.96
   * - ``noise.stage2_uvrms`` (at most 0.3)
     - 0.053
     - 0.094
     - 0.034
     - 0.064
   * - ``noise.total_uvrms`` (at most 2)
     - 10.42
     - 12.24
     - 10.68
     - 12.08
   * - ``startup.iref_na``, either ramp (at least 10)
     - 231.2
     - 579.3
     - 359.6
     - 360.1
   * - ``startup.settle_us``, 1 us ramp (at most 200)
     - 29.9
     - 17.5
     - 27.9
     - 21.4
   * - ``startup.settle_us``, 1 ms ramp (at most 200)
     - 10.0
     - 0
     - 11.0
     - 0
   * - ``chop_in_ron.ron_kohm`` (at most 5)
     - 1.240
     - 1.260
     - 3.238
     - 0.801
   * - ``cap_ratio.ratio_db``
     - 40.129 to 40.154
     - 40.120 to 40.150
     - 40.120 to 40.150
     - 40.129 to 40.154
   * - ``ota_pair_gm.gm1_us``
     - 49.80
     - 39.95
     - 49.80
     - 39.95

3. Tone at the crossings
========================

``tone`` was run at -50 and +50 mV of electrode offset at each of the
eleven crossings by ``signoff sim crossings/ccia.toml tone`` at commit
11c547e on 2026-12-26. The table gives the gain, THD and output drift that
it printed, each at -50 mV and then at +50 mV, against 39.5 to 40.5 dB,
-60 dB and +-5 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Crossing
     - ``tone.gain_db``
     - ``tone.thd_db``
     - ``tone.drift_mv``
   * - ss_cold_high
     - 39.738 and 39.742
     - -63.07 and -69.71
     - -0.316 and -0.014
   * - ff_hot_low
     - 39.852 and 39.848
     - -62.43 and -62.60
     - -1.946 and 1.902
   * - ss_bcs
     - 39.839 and 39.839
     - -73.90 and -78.74
     - 0.009 and 0.011
   * - ff_wcs
     - 39.773 and 39.741
     - -47.95 and -48.16
     - -10.538 and 10.449
   * - tt_cold_low
     - 39.806 and 39.807
     - -69.27 and -74.17
     - -0.004 and -0.033
   * - tt_cold_high
     - 39.855 and 39.858
     - -70.02 and -75.84
     - 0.014 and -0.032
   * - tt_hot_low
     - 39.825 and 39.819
     - -60.56 and -60.87
     - -2.260 and 2.255
   * - tt_hot_high
     - 39.866 and 39.860
     - -61.75 and -62.20
     - -1.977 and 1.973
   * - ss_hot_high
     - 39.786 and 39.788
     - -69.28 and -75.88
     - -0.027 and -0.050
   * - ff_cold_low
     - 39.890 and 39.888
     - -68.44 and -69.80
     - -0.802 and 0.793
   * - ff_cold_high
     - 39.917 and 39.917
     - -71.16 and -73.81
     - -0.539 and 0.538

THD is met at ten crossings and fails at ff_wcs, where the output also
drifts past 5 mV.

4. Ripple at the fast corner
============================

The ripple was run over 24 mismatch samples at ff_hot, where gm1/Cc is
largest, by ``signoff sim crossings/ccia.toml mismatch --corner ff_hot
--samples 24`` at commit 11c547e on 2026-12-26, with every sample started
from reset. Sample 6 stopped with "timestep too small" at the first CLK
edge, 2.508 us, so the run gives no statistic. The other 23 samples read
ripple of 0.34 to 16.1 mVpp, against 50 mVpp, and offsets of -17.2 to
12.9 uV. The offset row is judged at tt alone, and the spread at ff_hot
follows stage 2's offset through the lower first-stage gain there.

5. Open cases
=============

The following cases miss a row at the crossings, and each is listed in
``signoff/pending``.

- The servo's baseband share is 10.3 to 12.2 uVrms at every crossing, as
  at the locked corners, so the in-band total misses 2 uVrms there too.
  The servo's rework is listed as ``design:servo_rework``.
- THD fails at ff_wcs at -50 and +50 mV of electrode offset, and the
  output drifts by about 10 mV over the window there
  (``design:thd_ff_wcs``). ``tone`` presets the servo's integrating nodes
  157 mV above their level at ff_wcs, and they settle through the window.
- One of the 24 mismatch samples at ff_hot stops in the simulator at the
  first CLK edge (``design:mismatch_ff_hot_stop``).
- ``loop`` printed a phase margin of 449.16 deg at ss_bcs before its
  margin was taken within -180 to 180 deg, as section 2 of the design
  failures records. The table gives the mended figure.
