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
``make crossings CROSSING_FLAGS="-j 2"`` at commit e756290 on 2026-12-25,
with chop_in, cap_array and ota_pair simulated from their extraction and
the first-cut servo, before its output buffers came in. The ``cmloop`` and
``noise`` figures have not been run again at the crossings since. The table gives the figures that the testbenches
printed.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - ``loop.pm_deg`` (at least 55)
     - 90.13
     - 90.20
     - 89.60
     - 90.71
   * - ``loop.fc_hz``
     - 4515
     - 10332
     - 8452
     - 5580
   * - ``loop.stage1_gain_db`` (at least 46)
     - 54.29
     - 49.53
     - 58.69
     - 52.66
   * - ``loop.gp_shift_mv`` (under 10)
     - 1.04
     - -5.40
     - -0.02
     - -2.45
   * - ``cmloop.pm_deg`` (at least 45)
     - no figure
     - 81.77
     - no figure
     - 82.89
   * - ``noise.vn_uvrms`` (at most 2)
     - 1.834
     - 1.561
     - 1.514
     - 1.873
   * - ``noise.servo_uvrms`` (at most 0.3)
     - 4.28
     - 6.26
     - 4.44
     - 5.90
   * - ``noise.stage2_uvrms`` (at most 0.3)
     - 0.142
     - 2.528
     - 0.218
     - 2.144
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
     - 40.172 to 40.174
     - 40.173 to 40.174
     - 40.173 to 40.174
     - 40.172 to 40.174
   * - ``ota_pair_gm.gm1_us``
     - 49.94
     - 39.79
     - 49.94
     - 39.79

3. Ripple at the fast corner
============================

The ripple was run over 24 mismatch samples at ff_hot, where gm1/Cc is
largest, by ``signoff sim crossings/ccia.toml mismatch --corner ff_hot
--samples 24`` at commit b28f406 on 2026-12-25, with the servo's output
buffers in place. It reads 5.14 mVpp on average and 13.05 mVpp as
abs(mean) + 3 sigma, against 50 mVpp. That run's offset spread (sigma
about 1 mV) is the servo buffers' offset, as at tt, and is listed under the
offset row.

4. Open cases
=============

The following cases miss a row or gave no figure, and each is listed in
``signoff/pending``.

- ``cmloop`` printed no figure at ss_cold_high and ss_bcs. With the servo's
  output buffers in, copies of the testbench of that time read -20.8 and
  -31.0 mV of differential output there, and integrating nodes 72 and
  177 mV below vx, for the causes in the cmloop row of section 2 of the
  design failures. The mended testbench reads 81.67 deg at ss_cold_high,
  83.03 at ff_hot_low, 83.34 at ss_bcs and 82.65 at ff_wcs (``signoff sim
  crossings/ccia.toml cmloop`` at each crossing). ``noise`` has not been
  run at the crossings since the buffers came in.
- The servo's baseband share is 4.3 to 6.3 uVrms at every crossing, as at
  the locked corners, because the first-cut servo is still in place.
- The second stage's share reads 2.1 to 2.5 uVrms at the two fast
  crossings. This figure comes from a static ``.noise`` run whose summing
  nodes are held through the pseudo-resistors (0.11 Gohm at ff_hot), which
  bends the loop below about 130 Hz, so it overstates the share that
  chopping leaves. The measurement is not settled yet.
