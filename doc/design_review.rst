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
       chopped estimate. At tt they read 4.5 and 0.83 uVrms, both over the
       0.2 uVrms goal, and the servo alone is over the whole budget. The
       finding stays open in ``signoff/pending`` until the servo OTA and the
       second stage are reworked.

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
       ``.ic`` on GP or GN). It reads 7.19 uV with the 50 ns step limit
       in the sign-off run of 2026-12-25 and 14.2 uV with 100 ns in a
       ``signoff sim`` run at tt of the same day. At this level the figure
       depends on the integration step, and both readings are far below
       the limit.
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
     - ``loop`` prints the leakage shift of GP, -5.1 to 0.6 mV over the
       corners in the ``.ci/run`` of 6e953a5. The GP - GN difference at
       3 sigma is not shown yet and stays listed in ``signoff/pending``.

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
       THD rows at +-50 mV. In the ``signoff run`` of b6537d6 the step
       settles in 0.265 to 0.385 us, the gain reads 39.70 to 39.92 dB at
       every corner, THD -63.1 to -82.8 dB, and the drift stays within
       1.92 mV.
   * - R13
     - chop_srv switches about 40 ns before chop_in, through a faster
       path. GP - GN reaches -112 mV for about 40 ns at each edge and the
       first-stage output jumps by 180 mV.
     - serious
     - chop_srv switches on copies of chop_in's phase gates, within
       0.09 ns of its edges, and the Cdsl path's time constant matches the
       Cin path's at the 5 kohm electrode.
     - ``tone`` prints ``gpgn_peak_mv`` and ``gpgn_area_mvns`` after the
       edges: 175 mV and 2697 mV ns in the first cut at tt, 32 to 38 mV and
       387 to 948 mV ns over the corners in the ``signoff run`` of
       b6537d6.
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
     - The CI times in the README. A ``signoff run`` of b6537d6 took 32.5
       minutes and 231 CPU-minutes, still over the aim, because the
       stepped CLK edges and the 40 ms noise operating point took back
       what the smaller servo saved.
   * - R21
     - The first stage's gain is about 36 dB at tt, ss_cold and ss_hot and
       23 dB at ff_hot, so stage 2's offset sets the offset spread
       (sigma 41.6 uV) and its noise the 0.83 uVrms.
     - serious
     - A first stage of at least 46 dB at every corner, with its headroom
       closed at both supply ends.
     - ``loop`` prints ``stage1_gain_db``, held by the row ``stage1_gain``
       (49.2 dB at ff_hot to 59.7 dB at tt in the ``.ci/run`` of 6e953a5),
       and the ``offset`` row.

Two minor points were also taken. The servo OTA keeps small inputs at its
integrating nodes, because their gate leakage must match within 0.1 pA.
One extracted summing-node capacitance serves the loop's feedback factor
and the noise budget's attenuation.
