.. ============================================================================
.. design_review.rst  findings against the amplifier plan
.. ============================================================================

=======================
lieu-chop design review
=======================

1. Findings
===========

The plan was reviewed before any circuit existed, and each finding below was
worked as a concrete failing case. The table gives the case, its severity, the
fix taken into the design, and the run that covers it. No limit of the
specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 5 pS Gm into a bare 40 pF node cannot supply the 83 nA that the
       chopped Cdsl draws at 50 mV of electrode offset, so the preset servo
       state decays within about 120 us and the output rails.
     - serious
     - The Gm feeds an OTA-C (Miller) integrator whose low-impedance outputs
       drive chop_srv and Cdsl.
     - ``bench/servo.sp`` (drift with chop_srv and Cdsl at +-50 mV), run at
       tt, ss_cold and ff_hot while designing, and the ``function_typical``
       and ``thd`` rows over the 1.2 ms tone run.
   * - R2
     - Leakage of a reset switch on the integrating node and slew of a pA
       Gm swamp the servo, and a 3 ms preset run cannot show it.
     - serious
     - Only gates and MIM plates touch the integrating node, the reset is a
       T-switch, and the Gm is degenerated and linear over +-0.3 V.
     - ``bench/servo.sp`` at tt, ss_cold and ff_hot while designing. The
       model's servo rows, which take measured slew and leakage, are not
       built yet.
   * - R3
     - With fc = 3.2 kHz the loop alone loses 0.41 dB at 1 kHz, so the gain
       reaches 39.3 dB at ss_cold.
     - serious
     - fc of at least 4.1 kHz at ss_cold, and Cin centred at 102 units.
     - ``loop`` prints ``fc_hz`` beside ``pm_deg``; the gain rows.
   * - R4
     - gm1/Cc spreads from 0.68 to 1.64 of typical over corners, and with
       a 1.5 mV offset the ripple reaches 69 mVpp at ff_hot.
     - serious
     - Input devices of about 100 um2, and gm1/Cc centred at 5.2e6 1/s.
     - The ``ripple`` row; the ff_hot ripple run with the corners.
   * - R5
     - The switched-capacitor CMFB node touches only capacitors and gates,
       so ``.op`` puts the outputs at a rail and every linear bench
       linearises a saturated OTA.
     - serious
     - Pseudo-resistor sense paths define the CMFB node at DC, and every
       linear bench prints only with its operating point in range.
     - The guard in ``loop``, ``cmloop`` and ``noise``. A ``cmloop`` run at
       tt with the DC path removed put the output common mode 43 mV off and
       printed no figure.
   * - R6
     - Cin and Cfb pass no DC, so after power-up GP and GN keep a baseband
       difference that acts as OTA offset for about a second.
     - serious
     - RST_N switches GP and GN to VG and OUTP to OUTN, released on a
       chopping edge. Benches preset the charges by ``.ic``.
     - The presets of ``tone`` and ``mismatch``, and the ``release``
       testbench (row S1 below).
   * - R7
     - The mismatch rows seemed to run at every corner, at four times the
       CPU time.
     - none
     - No change, because rows with samples run at typical only. The
       mismatch run is cut to 0.4 ms anyway.
     - ``offset`` and ``ripple`` rows.
   * - R8
     - The noise budget left out the input switches and the electrodes.
     - minor
     - chop_in Ron of at most 5 kohm is budgeted, and the electrodes are
       left out of the row and kept in a second figure.
     - ``noise`` prints ``vn_uvrms`` and ``vn_source_uvrms``.
   * - R9
     - With CLK stopped at power-up, a reset synchronised to CLK never
       reaches the servo enable.
     - minor
     - Reset and servo-off are asserted asynchronously and released on a
       CLK edge.
     - ``bench/clockgen.sp`` with CLK stopped, run while designing (RST
       asserts 3.8 ns after RST_N falls). The logic's reset test comes with
       the logic.
   * - R10
     - With VG at 0.54 V the first stage's top tail keeps only 0.1 V at
       ss_cold and 1.08 V.
     - minor
     - VG is its own bias near 0.45 V.
     - Every row at ss_cold.
   * - R11
     - The servo OTA's output noise and the second stage's 1/f noise reach
       the input at baseband, outside the chopped estimate.
     - serious
     - First-stage gain of at least 46 dB and large PMOS inputs in the
       servo OTA.
     - ``noise`` prints ``servo_uvrms`` and ``stage2_uvrms`` beside the
       chopped estimate, held by the rows ``servo_noise`` and
       ``stage2_noise`` (R15, R16, R22).

2. Second review
================

A second reading of the plan and the specification gave four more cases.
Each was taken to the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With 50 mV of electrode offset and chop_in still chopping during
       reset, the release freezes one phase's charge on Cin. GP - GN then
       alternates between 0 and 85 mV, a 42 mV baseband term that the
       servo cannot remove and that saturates the OTA for seconds.
     - serious
     - While HOLD is high, chop_in opens all four switches, shorts the Cin
       input plates and holds them at VCM, so that the release of HOLD
       steps no common mode onto GP and GN. HOLD is released on the CLK
       falling edge after RST, so GP and GN are released first.
     - ``release`` testbench and the project row ``reset_release``
       (baseband GP - GN at most 100 uV, either sign of offset, no
       ``.ic`` on GP or GN), open under R31.
   * - S2
     - Nothing holds the common mode of the servo's integrating nodes. A
       0.15 pA imbalance of the Gm output currents into 40 pF drifts both
       nodes by about 4 mV/s, until the Gm or the OTA input pair leaves
       its range.
     - serious
     - A second common-mode loop in the servo senses the integrating nodes
       and steers the Gm's output sinks.
     - ``cmloop`` breaks both servo common-mode loops beside the OTA's and
       prints the smallest margin of all four. The integrating nodes sit at
       0.390 V at tt and 0.398 V at ss_hot in its operating point.
   * - S3
     - A servo wired with positive feedback passes every row, because
       ``tone`` presets the integrator and lasts milliseconds.
     - serious
     - A whole-amplifier run imposes an output offset of each sign and
       measures which way the servo moves.
     - ``polarity`` testbench, the project row ``servo_polarity``, and the
       planted fault ``tests/faults/swapped_servo_inputs.patch``, which
       swaps OUTP and OUTN at the servo's inputs and must fail that row.
       In the CI run of 2026-12-25 the figure reads +0.895 1/s, and
       -1.19 1/s in that run's fault run.
   * - S4
     - The mismatch run starts GP and GN at VG and lasts well under a
       millisecond, so a leakage difference between the summing nodes,
       which settles through the pseudo-resistors over seconds, never
       shows as offset or ripple.
     - serious
     - The pseudo-resistors are now 0.11 to 0.47 Gohm over the corners,
       driven from a replica (R18). The mismatch run takes GP and GN from
       its operating point.
     - ``loop`` prints the leakage shift of GP, and ``mismatch`` the change
       of GP - GN over its window. The 10 mV bound over the mismatch
       samples stays listed in ``signoff/pending`` until it is shown.

3. Review after the first cut
=============================

The first cut's waveforms were read at tt with 50 mV of electrode offset
over 0.3 ms (summing nodes, first-stage outputs, servo outputs and the Cdsl
plates), and the revised plan was read against them. The table gives each
case with its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Each chopping edge moves 0.42 pC between SOP and SON at 50 mV of
       offset. The integrator sources at most 125 nA into a 4 pF
       reservoir, so SOP - SON droops by 80 mV and recovers over the whole
       half-period. GP - GN then ramps to 6.5 mV, the output ripples by
       about 100 mVpp and walks by 0.3 V in 300 us, which the tone reads as
       distortion (-43.5 dB at tt, -19 dB at ss_cold) and as a gain of
       34.6 dB at ss_cold.
     - serious
     - A unity-gain class-AB buffer after the integrator drives chop_srv,
       and each edge's step settles to 1 mV within 0.5 us. The servo is
       preset to SOP - SON = -(Cin/Cdsl) eoff at every corner.
     - The servo testbench's ``settle_us`` (row ``servo_settling_step``),
       ``tone``'s ``drift_mv`` (row ``drift``), and the function, gain and
       THD rows at +-50 mV.
   * - R13
     - chop_srv switches about 40 ns before chop_in, through a faster
       path. GP - GN reaches -112 mV for about 40 ns at each edge and the
       first-stage output jumps by 180 mV.
     - serious
     - chop_srv switches on copies of chop_in's phase gates, within
       0.09 ns of its edges, and the Cdsl path's time constant matches the
       Cin path's at the 5 kohm electrode.
     - ``tone`` prints ``gpgn_peak_mv`` and ``gpgn_area_mvns`` after the
       edges.
   * - R14
     - A class-AB output inside the Miller integrator still drops by about
       0.13 V at each edge, Cint copies it onto the integrating nodes, and
       the integrator's input chopper then moves 2 to 16 pA between them,
       against a Gm full scale of 1.5 pA.
     - serious
     - The buffer after the integrator keeps every edge off Cint.
     - The servo testbench's ``leak_pa`` at +-50 mV with chop_srv and
       Cdsl loaded.
   * - R15
     - The servo's unchopped 1/f noise adds 4.5 uVrms at the input at tt.
       The Gm's shot noise, integrated on Cint, adds 0.54 uVrms for 1.5 pA
       into 40 pF.
     - serious
     - A chopped integrator OTA with small matched inputs, a buffer with
       large inputs, and a Gm whose full-scale current is what the slew
       needs.
     - ``noise`` prints ``servo_uvrms``, held to 0.3 uVrms at every corner
       by the row ``servo_noise``. Devices in the servo's chopped core are
       split into white and 1/f parts from two sub-bands and counted as
       chopped. The servo's noise near the chopping frequency is left out
       of the chopped estimate, since chop_srv and chop_dm keep it out of
       the band.
   * - R16
     - The second stage's 1/f noise adds 0.83 uVrms at the input at tt,
       divided only by the first stage's gain.
     - serious
     - More first-stage gain and more driver area.
     - ``noise`` prints ``stage2_uvrms``, held to 0.3 uVrms at every corner
       by the row ``stage2_noise``. It refers stage 2's devices to a source
       in series with its input and divides by the first stage's gain at
       1 kHz, which the static loop's summing-node corner leaves unbent.
   * - R17
     - The common mode of the servo's integrating nodes integrates every
       common-mode leakage current.
     - serious
     - The integrating nodes keep their own common-mode loop.
     - ``cmloop`` breaks it with the other common-mode loops.
   * - R18
     - The input pairs' gates leak about 20 pA (NMOS) and 6 pA (PMOS) into
       summing nodes held through about 1 Tohm, so a leakage difference
       settles over seconds into an offset that a 0.4 ms run never sees.
     - serious
     - A summing-node bias of at least 0.1 Gohm, low enough that leakage
       moves each node by under 10 mV and GP - GN by under 0.3 mV at
       3 sigma.
     - ``mismatch`` takes GP and GN from its operating point and prints
       their shift and the change of GP - GN over its window.
   * - R19
     - A mismatch run that starts wholly from its operating point begins
       at a rail, because the choppers are static there and Cfb blocks
       DC. Cfb's charge then leaves 5 to 8 mV on GP - GN and the ripple
       reads 120 to 210 mVpp.
     - serious
     - ``mismatch`` keeps its presets on OUTP, OUTN and the servo and takes
       only GP and GN from the operating point.
     - The ``offset`` and ``ripple`` rows, and ``gpgn_change_uv``.
   * - R20
     - CI takes 41 to 60 minutes, because of twelve tone runs, a servo
       divider that holds half the amplifier's devices, and a fault that
       reruns two tone runs.
     - serious
     - The divider in few devices (an 8:1 mirror and a three-section MOS
       ladder, 80 MOS in the whole servo), gain and power judged on the
       +-50 mV tone runs, and each fault aimed at its shortest testbench.
     - The CI times in the README.
   * - R21
     - The first stage's gain is about 36 dB at tt, ss_cold and ss_hot and
       23 dB at ff_hot, so stage 2's offset sets the offset spread
       (sigma 41.6 uV) and its noise the 0.83 uVrms.
     - serious
     - A first stage of at least 46 dB at every corner, with its headroom
       closed at both supply ends.
     - ``loop`` prints ``stage1_gain_db``, held by the row ``stage1_gain``,
       and the ``offset`` row.

Two minor points were also taken. The servo OTA keeps small inputs at its
integrating nodes, because their gate leakage must match within 0.1 pA.
One extracted summing-node capacitance serves the loop's feedback factor
and the noise budget's attenuation.

4. Review after the corners work
================================

The corners work was read at tt device by device in the noise testbench,
cell by cell in the netlists, and line by line in the layout script and its
rules. The servo's rework was then read by a reviewer who had no part in it.
The table gives each case with its severity, the fix, and the rows and runs
that cover it. Figures are kept in the README's results table and in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The servo's baseband noise is about five times the whole noise
       limit, while the chopped estimate alone reads under 2 uVrms. Every
       servo device sits ahead of chop_srv, and the buffers' load mirrors
       make most of it.
     - serious
     - The in-band total, the chopped estimate with the servo's and
       stage 2's baseband terms in root sum of squares, is a row of its
       own. chop_srv moves ahead of the buffers and the integrator is
       chopped. The total is built. The servo's rework is not.
     - ``noise`` prints ``total_uvrms`` and ``servo_uvrms``, held by the
       rows ``noise_total`` and ``servo_noise`` at every corner. Both are
       listed in ``signoff/pending`` until the servo is rebuilt.
   * - R23
     - A buffer that ramps 0.51 V in 100 ns behind chop_srv leaves about
       52 mV of GP - GN after each edge, because the Cin path settles with
       a time constant near 13 ns.
     - serious
     - Buffer edges within 12 ns of the Cin path's mean delay. Not built,
       it comes with the servo's rework.
     - ``tone`` prints the peak and area of GP - GN after the edges. The
       servo testbench's edge-delay figure is not built yet.
   * - R24
     - Behind chop_srv a buffer's floor near 100 kHz folds into the band.
     - serious
     - At most 31 nV/rtHz a buffer, counted in the chopped estimate. Not
       built. Today the servo's floor is taken out of the estimate,
       because every servo device sits ahead of chop_srv.
     - ``noise``, once the buffers sit behind chop_srv.
   * - R25
     - The buffers' gates kick the integrator's outputs at each edge, and
       Cint carries the kick to the integrating nodes while a shared-phase
       integrator chopper switches.
     - serious
     - The integrator's choppers lag chop_srv's edges by at least 100 ns.
       Not built.
     - The servo testbench's leakage with chop_srv on time and 1 ns
       early, once the integrator is chopped.
   * - R26
     - The chopped integrator's leakage counts both edges and both gates,
       and the pair's Cgd carries the first stage's swing, above the
       linear full scale of an undegenerated pair.
     - serious
     - A cascoded integrator pair with at least 80 dB of DC gain, and its
       leakage held to 0.26 pA. Not built.
     - The servo testbench's ``leak_pa`` and DC gain, with a row, once the
       integrator is chopped.
   * - R27
     - The servo's noise budget added up to more than its own row, and the
       static testbench counted devices at baseband that chopping keeps
       out of the band.
     - serious
     - 0.25 uVrms for the integrator and 0.15 uVrms of shot noise, each
       group measured as it reaches the band. Not built.
     - ``noise`` at every corner. Its measurement already splits a chopped
       servo core into white and 1/f parts.
   * - R28
     - At 1.08 V the buffers' inputs swing from 0.285 to 0.795 V, beyond
       the PMOS tail's range.
     - serious
     - Complementary input stages. Not built. The integrator's outputs sit
       at VDD/3 meanwhile.
     - The servo testbench at ss_cold and +-50 mV.
   * - R29
     - Each Cint unit was 6642 um2, above MIM.g's 5625 um2.
     - serious
     - Five 72.9 um units a side, 8 pF each, which keep the 39.9 pF.
     - The netlist's unit size. DRC comes when the servo is drawn.
   * - R30
     - The servo testbench biased the servo from ideal 250 nA sources, so
       its settling and Gm did not follow the corner.
     - serious
     - The testbench takes NB and PB from the bias cell.
     - The servo testbench's ``settle_us`` (row ``servo_settling_step``),
       ``gm_ps`` and ``hp_hz`` at every corner.
   * - R31
     - ``release`` holds the servo off at +-50 mV, so the output rails and
       the figure is the period mean of a square wave on GP - GN.
     - serious
     - Open. RST_N low holds the servo off and resets its integrator, as
       the reset sequence requires, so no working loop exists after a
       release at +-50 mV until the servo has walked back over about a
       second. A release with the servo at its preset needs a reset that
       keeps the integrator's charge.
     - The ``reset_release`` row, still on the railed amplifier, and its
       entry in ``signoff/pending``.
   * - R32
     - Rows once met (ripple, common-mode phase margin) lost their figures
       to a stopped mismatch sample and an operating-point guard.
     - serious
     - A row once met is mended, not listed. ``cmloop`` holds the servo in
       reset through the first 3 ms of its operating-point transient and
       closes Cfb with 1 Gohm, and ``noise`` takes every figure from one
       noise run after a 5 us-step transient that starts from typical
       levels.
     - The ``cm_phase_margin``, ``noise``, ``offset`` and ``ripple`` rows
       at every run.
   * - R33
     - ota_pair's dummies were separate diffusions, and cap_array's Cfb
       units lay about 83 um from the Cin centroids, with the two Cin
       centroids 3.3 um apart and two empty spare sites.
     - serious
     - Each ota_pair row is one diffusion with tied dummy gates at its
       ends. Both Cin groups share the array's centre, Cfb sits beside it,
       and every spare site holds a dummy unit.
     - ``tests/test_layout.py`` reads the centroids from the GDS and fails
       above 1 um for Cin and the input pairs.
   * - R34
     - The own rules' tests passed with a threshold moved or the N-well
       exclusion removed, and the drawn cells' rows did not depend on the
       drawing.
     - serious
     - Rules tests just either side of every threshold, and a P+ tap in an
       N-well. Each drawn cell is judged on figures that its extraction
       moves (edge feedthrough and plate load of chop_in, gate load and
       GP/GN balance of ota_pair, Cin match and summing-node load balance
       of cap_array).
     - ``tests/test_rules.py`` and the rows of the three analog
       configurations.

5. Crossings
============

The crossing runs of ``tone`` gave the case in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - At fast devices, 1.08 V and 70 C, the stage-2 driver strings left
       saturation inside the output swing, and THD missed -60 dB at either
       offset sign.
     - serious
     - A short top device in each driver string and its replica.
     - The ``thd`` row of the crossings configuration.
