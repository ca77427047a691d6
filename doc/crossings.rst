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
ranges allow. They are defined in ``crossings/ccia.toml`` and run by
``make crossings``, outside CI.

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

2. Results
==========

Each block's shortest testbench was run once at each crossing by
``signoff sim crossings/ccia.toml`` on 2026-12-26, with chop_in, cap_array
and ota_pair simulated from their extraction and the servo with its output
buffers. ``noise``, ``startup`` and the cell testbenches ran at commit
d5a5c9a, and ``loop`` and ``cmloop`` at 8d2314e, which differs from it in
``loop``'s phase-margin wrap alone. The table gives the figures that the
testbenches printed.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - ``loop.pm_deg`` (at least 55)
     - 90.15
     - 90.23
     - 89.16
     - 90.70
   * - ``loop.fc_hz``
     - 4476
     - 10279
     - 8483
     - 5553
   * - ``loop.stage1_gain_db`` (at least 46)
     - 54.43
     - 49.28
     - 59.24
     - 52.70
   * - ``loop.gp_shift_mv`` (under 10)
     - 0.83
     - -6.78
     - -8.56
     - -4.19
   * - ``cmloop.pm_deg`` (at least 45)
     - 81.67
     - 83.04
     - 83.35
     - 82.65
   * - ``noise.vn_uvrms`` (at most 2)
     - 1.743
     - 1.319
     - 1.314
     - 1.722
   * - ``noise.servo_uvrms`` (at most 0.3)
     - 10.29
     - 12.17
     - 10.60
     - 11.96
   * - ``noise.stage2_uvrms`` (at most 0.3)
     - 0.061
     - 0.142
     - 0.037
     - 0.085
   * - ``noise.total_uvrms`` (at most 2)
     - 10.44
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

3. Ripple at the fast corner
============================

The ripple was run over 24 mismatch samples at ff_hot, where gm1/Cc is
largest, by ``signoff sim crossings/ccia.toml mismatch --corner ff_hot
--samples 24`` at commit c2cb037 on 2026-12-26, with every sample started
from reset. All 24 samples ran to their end. The ripple reads 5.85 mVpp on
average and 17.6 mVpp as abs(mean) + 3 sigma, against 50 mVpp. The offset
reads -28.8 to 16.9 uV, 41.1 uV as abs(mean) + 3 sigma, against 3.2 uV at
tt. The offset row is judged at tt alone, and the spread at ff_hot follows
stage 2's offset through the lower first-stage gain there (48.8 dB against
60.2 dB at tt).

4. Open cases
=============

The following cases miss a row at the crossings, and each is listed in
``signoff/pending``.

- The servo's baseband share is 10.3 to 12.2 uVrms at every crossing, as
  at the locked corners, so the in-band total misses 2 uVrms there too.
  The servo's rework is listed as ``design:servo_rework``.
- THD fails at ff_hot_low, at -50 and +50 mV of electrode offset.
- ``loop`` printed a phase margin of 449.16 deg at ss_bcs before its
  margin was taken within -180 to 180 deg, as section 2 of the design
  failures records. The table gives the mended figure.
