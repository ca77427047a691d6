.. ============================================================================
.. failures.rst  design failures met and their fixes
.. ============================================================================

=========================
lieu-chop design failures
=========================

1. Failures
===========

Each failure below was seen in a simulation of the first cut. The cause and
the fix are given, and the fix is in the netlists.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Block
     - Failure and cause
     - Fix
   * - bias
     - The first start-up circuit (three PMOS diodes against a unit NMOS on
       NB) never started on a 1 ms ramp at ss_cold. NB stayed at 53 mV and
       the reference at 0.07 nA, because the diode chain's leakage lost to
       the pull-down's leakage.
     - A chain of twelve 0.15u/10u PMOS devices gated by NB holds the
       start-up node high in the dead state.
   * - bias
     - VG was planned as I x R alone, a pure resistor ratio, but the NB
       diode sits in moderate inversion. VG came out at 0.36 V at ss_cold
       and 0.58 V at ff_hot, too low for the first stage's bottom tail.
     - VG is one NMOS diode plus rhigh segments, which holds 0.43 to 0.48 V
       over the corners.
   * - clockgen bench
     - "Timestep too small" at an RST_N edge at ss_cold with a 20 ns step
       limit.
     - The clock testbench runs with a 5 ns step limit.
   * - clockgen bench
     - ngspice echoes each ``meas`` of a control section as
       ``name = value``, which sign-off would judge as figures.
     - Every such ``meas`` is sent to /dev/null.
   * - ota_pair
     - A 50 um PMOS drawn as one finger, beyond the model's 10 um per
       finger, gave a Vgs of 0.466 V instead of 0.317 V.
     - The device is drawn as five fingers.
   * - ota_stage1
     - With only a quarter of the top tail under the continuous-time CMFB,
       X1P and X1N sat 35 mV from the replica level.
     - Two thirds of the tail current is controlled (8 of 12 units), which
       brings the error to 6 mV.
   * - ota_stage2
     - Cc of 8.7 pF gave fc of 3.79 kHz at ss_cold, below 4.1 kHz.
     - Cc is 8.0 pF per side.
   * - loop, cmloop
     - ``.op`` was numerically singular at GP and GN, where over 2000 S of
       MIM series resistance meets 0.2 pS of pseudo-resistor, and the
       open-loop OTA parked its outputs wherever the solver tolerance put
       them.
     - The linear testbenches add 1 Gohm from GP and GN to VG and 100 Gohm
       across each Cfb for the operating point only. Both corners lie
       below 20 Hz, far under the loop crossover.
   * - cmfb
     - Pseudo-resistors alone cannot hold the VCM to PB level shift at
       zero current, so the output common mode had no DC value.
     - A weak two-pair transconductor (62 nA) compares each output with VCM
       and integrates on CMC. The budget's "no static current" is missed by
       that amount.
   * - pseudo_res
     - With the wells at VG, the first device's junction alone set 88 Gohm
       at ff_hot, whatever the number of devices in series.
     - Each device's well is tied to its GP-side end, which gives 125 Gohm.
   * - servo
     - Each chopping edge swapped Cdsl faster than the integrator OTA could
       answer, and SOP - SON jumped by about 0.5 V.
     - A 4 pF reservoir capacitor between SOP and SON.
   * - servo
     - DIBL across a 0.7 V drain difference raised the copied current of
       the OTA's NMOS-to-PMOS mirror by 1.5 times.
     - The mirror is cascoded at the vx level.
   * - servo
     - A long-channel NMOS pA sink still drew about 15 pA at Vgs = 0,
       because of its low threshold.
     - Its source sits at a 0.18 V node, so its gate can go below it.
   * - servo
     - An R-2R ladder ending at a voltage node looked like about 1 Mohm to
       ground at the integrating node.
     - Every ladder termination is a saturated drain, so the ladder's end
       is a current-source output.
   * - servo, cmloop
     - With the servo in place, Newton, gmin stepping and source stepping
       all failed at the operating point, and ngspice's 10 us transient
       fallback left the summing nodes 130 to 160 mV above VG and gave a
       25 degree margin at 255 kHz for the integrator loop.
     - ``cmloop`` takes its operating point from a 5 ms transient, and its
       summing-node stand-in to VG is 10 Mohm, so those nodes settle in
       that time. 1 Tohm across each Cdsl gives the servo loop its DC path.
   * - whole amplifier
     - Whole-amplifier transients stopped with "timestep too small" at
       chopping edges, about 2 ns into the CLK edge where clockgen switches
       the chop_in gates in about 0.2 ns. The stop came at the same instant
       with trapezoidal integration and any iteration limit, and gear
       integration at the default limit of 10 iterations stopped at other
       edges.
     - A transient iteration limit of 100 in the configuration's
       ``[spice]`` options, and 1 pF of pad and ESD capacitance on each
       input pin in the whole-amplifier testbenches.
   * - whole amplifier
     - With a reltol of 1e-4 and the 50 ns step limit, tone, polarity and
       fault runs at tt still stopped with "timestep too small" about 2 ns
       into a CLK edge, with the trouble at node INP (tone at +50 mV at
       1.1525 ms under gear, tone at -50 mV at 0.9025 ms and the
       swapped-servo polarity run at 47.5 us under trapezoidal
       integration). Just before each stop every node was in range and
       only CLK was moving, so Newton's voltage test on INP, a node that
       holds still at 1 uV tolerance, was failing on rounding as the step
       shrank after the edge's breakpoint.
     - Gear integration with vntol 1e-5 in the configuration's ``[spice]``
       options. Node tolerance is then 10 uV against a reltol share of
       60 uV on a 0.6 V node, so accuracy is set by reltol as before. The
       +50 mV tone run gives the same gain within 0.001 dB as with abstol
       1e-11, and the stopped polarity run completes.
   * - noise
     - With CLK static, the operating point settled the clockgen
       flip-flops in reset, so GP and GN sat on VG, the outputs were
       shorted, and the gain from the electrodes was -114 dB. The guard
       passed, because the shorted outputs have no differential voltage,
       and the bench printed 22 uVrms.
     - ``noise`` is built from the cells with the clock-derived controls
       held static in the released state.
   * - noise
     - The operating point of ``noise`` was ngspice's 10 us transient
       fallback, where the servo had not settled and its pA sinks still
       carried about 20 nA each.
     - The operating point comes from a 20 ms transient. The chopped
       estimate moved from 1.55 to 1.62 uVrms at tt.
   * - tone
     - With the servo preset to SOP - SON = -10 eoff, 50 mV of electrode
       offset left 0.6 V of output offset. Cin/Cdsl is 10.2, and the servo
       outputs droop after each chopping edge while they recharge Cdsl, so
       they deliver less charge than their settled level.
     - The preset was set to SOP - SON = -11.3 eoff, the level that a tone
       run at tt with -10 eoff pointed to. That fitted the droop at tt
       only, and the droop itself was the fault (next row).
   * - tone, servo
     - THD of -43.5 dB at tt and -19 dB at ss_cold, and 34.6 dB of gain at
       ss_cold, at +-50 mV. These were first put down to the output
       offset driving the OTA into its nonlinear range, which the
       waveforms do not show. A 0.3 ms scratch copy of ``tone`` at tt and
       +50 mV that saved the internal nodes shows SOP - SON at -537 mV
       drooping to -442 mV at every chopping edge and ramping back over
       the whole half-period, GP - GN kicked to 161 mV for tens of ns at
       the edge and then ramping to -6.5 mV, X1P - X1N jumping by 205 mV,
       and the output walking from -34 mV to +301 mV in 300 us with
       130 mVpp of ripple. The walk still bends when the measured window
       opens at 0.2 ms, so the tone fit's straight line cannot take it
       out. The integrator's output sources at most 125 nA into its 4 pF
       reservoir while each edge moves 0.42 pC, and chop_srv switches
       about 40 ns ahead of chop_in.
     - The servo is reworked (servo rows below) with a class-AB buffer
       that drives chop_srv, and chop_srv switches on chop_in's edges.
       ``tone`` prints the output drift and the GP - GN residue after the
       edges.
   * - whole amplifier
     - Every tone run of a complete sign-off run reached the bench's
       30-minute time-out. Model evaluation of the 400 PSP devices took
       about 6 ms of each Newton iteration, and a 1.2 ms tone run needs
       about 250 000 iterations.
     - The parallel units of ota_stage1, ota_stage2 and the servo are one
       instance each with ``m``. That leaves 324 devices and cuts the load
       time by a third at the same iteration count, and ``polarity`` and
       ``cmloop`` give the same figures at tt (0.895 1/s, 81.48 deg). The
       tone time-out is 25 minutes. A reltol of 1e-3 would halve the
       iterations, but the +50 mV tone run at tt then walked the output to
       the rail within 300 us, so reltol stays at 1e-4.
   * - clockgen
     - With the parallel units merged, the +50 mV tone run at tt stopped
       again with "timestep too small" 2.5 ns into the CLK edge at
       1.1025 ms, with the trouble at node INP. At a reltol of 1e-3 the same
       run stopped at 92.5 us, and the Sparse solver in place of KLU, an
       iteration limit of 500 and a 50 ns step all stopped at that instant
       too. clockgen alone, at a reltol of 1e-3, stopped in the same way at
       the first CLK edge after a reset release. Without the weak
       cross-coupled pair of its phase split it ran 1.2 ms clean at tt
       (reltol 1e-3 and 1e-4) and at ss_cold (1e-3).
     - The pair is removed. The +50 mV tone run at tt then gives the same
       gain (39.665 dB), THD and power as before, and every tone run at
       +-50 mV completes at the four corners in the sign-off run of
       2026-12-25. CH and CHB edges slow from 0.5 to 1.5 ns at tt, so RSTQ,
       which falls on the CH edge at which CHB falls, reaches the hold flop
       through two long-channel inverters to keep its hold margin.

2. Failures of the corner and mismatch work
===========================================

The rows below were met while the first stage, the summing-node bias, the
servo and the drawn core were reworked. Figures name the ``signoff sim``
run (bench and corner) that showed them, of 2026-12-25 and 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Block
     - Failure and cause
     - Fix
   * - ota_pair, ota_stage1
     - The first stage's gain was about 36 dB at tt, ss_cold and ss_hot.
       The NMOS input pair's gm/gds is about 50 at any channel length, and
       it sets the output resistance of the current-reuse stage.
     - The NMOS pair drains into cascodes in ota_stage1 (10u/2u), whose
       gate comes from a 125 nA replica on SN. ``loop`` reads
       ``stage1_gain_db`` of 60.8 dB at tt and 47.7 dB at ff_hot.
   * - ota_stage1, bias
     - The gain collapsed to 23 dB at ff_hot. The X1 level sat at 0.61 V
       and SP at 0.75 V, which left the PMOS pair 0.14 V.
     - VG is a wider copy of the stage-2 driver string and follows the X1
       level 40 to 80 mV below it.
   * - ota_pair
     - With the cascodes in, the transfer of a source at stage 2's input to
       the electrodes was still only 46 dB at tt and 42 dB at ff_hot.
       Stage 2's offset, which X1 carries as a chopped square wave,
       reached GP through the PMOS pair's Cgd.
     - Cross-coupled 5.5 um cap_cmim capacitors from GP and GN to the
       opposite X1 cancel that Cgd.
   * - pseudo_res
     - The summing nodes were held through about 1 Tohm against about
       20 pA of gate leakage.
     - Eight 0.5u/10u PMOS in series a side, wells at VG, with their gate
       drive from a diode copy fed by a 24 nA sink. The resistance is
       0.24 Gohm at tt, 0.47 at ss_cold, 0.35 at ss_hot and 0.11 Gohm at
       ff_hot, and ``loop`` reads the leakage shift of GP as 0.58 mV at tt
       and -3.7 mV at ff_hot.
   * - loop
     - At ff_hot and ss_cold GP came out at 0.69 V, or the output common
       mode 20 mV off, because Newton failed and ngspice fell back to its
       10 us transient.
     - Typical-level ``.nodeset`` lines, gmin of 1 fS, and a 20 ms
       settling transient when GP is still more than 20 mV from VG.
   * - mismatch
     - With GP and GN from the operating point, 6 of 24 samples stopped,
       five in ngspice's fallback transient with "timestep too small" and
       one at 312 us. The clockgen flip-flops stop Newton from converging,
       so no ``.ic`` holds, and most samples start in hold. When hold is
       released the Cin plates jump to VCM and move GP and GN together by
       60 to 110 mV, which decays through the pseudo-resistors over 1 to
       5 ms, and the pseudo-resistors' mismatch turns it into a GP - GN
       change of up to 400 uV.
     - The fallback transient ramps the supplies over 1 us, which passes
       the sample that stopped first. The common-mode step at the release
       of hold is open, and chop_in should hold the Cin plates at VCM
       during hold.
   * - cap_array
     - Cfb extracted 0.5 % high, so the extracted gain was 40.116 dB
       against 40.172 dB. With Cfb at the centre, its track ran about
       90 um beside the summing-node top plates.
     - Each Cfb unit sits beside its own bottom-plate bus, which gives
       40.173 dB. The single Cfb unit is then about 80 um from the array's
       centre.
   * - cap_array
     - Magic reported an untied substrate node of about 140 fF to each of
       CIP and CIN.
     - A substrate tie stacked up to the dummy ring's Metal5.
   * - ota_pair layout
     - The dummies' pSD sat 0.24 um from the devices' pSD (rule pSD.b),
       and LVS found VDD without a label.
     - One pSD over the whole PMOS row, and a labelled VDD strip.
   * - servo
     - A new servo was tried: a 10 nA NMOS pair whose outputs are divided
       by source-degenerated pA mirrors, a chopped two-stage Miller
       integrator, and class-AB unity-gain buffers (69 MOS). Its buffers
       settled each edge's step to 1 mV in 0.355 to 0.39 us at tt, ss_hot
       and ff_hot, but the whole amplifier's operating point no longer
       converged, so ``tone`` lost its presets and read -3.4 dB at tt.
       The integrator's input chopper swapped its gates across about
       2 mV and moved 1.4 to 2.5 pA between the integrating nodes, the
       buffers' small NMOS mirrors gave 12.2 uVrms of baseband noise at the
       input at tt, the output common-mode loop had 37.8 degrees, and
       ss_cold had no operating point.
     - Not adopted. The first-cut integrator is kept, and a class-AB
       unity-gain buffer per side after it now drives chop_srv (next
       rows). The attempt is the first of the servo noise row's recorded
       attempts.
   * - servo
     - A second new servo was tried: hand-written, 67 MOS, an
       undegenerated 10 nA NMOS pair whose currents a 3:1 PMOS mirror and
       three 1:16 splitter stages divide (5.8 pS at tt, 0.23 Hz), a
       single-stage unchopped integrator with the integrating nodes held at
       VDD/3 by PMOS sinks, and the class-AB buffers cut off while held.
       It met the offset (3.5 uV at 3 sigma over four samples) and its block
       bench ran in 55 s. Its pull-up gates, coupled to the pull-down gates
       and resting on PB through opposed diodes near 1 ms, pumped while the
       SON buffer sourced the edge charge (84 nA on average), so the
       buffer's offset crept by 4.8 mV/ms and ``tone`` at tt read 29.4 mV
       of drift and -54.9 dB THD. A 1.5 Mohm rest with a 4u pull-up gave
       drift within 0.07 mV and THD -61.1 and -60.0 dB, but settle_us of
       0.81 to 0.92 us. The pull-up gate on PB (class A, 8u/2u) gave drift
       within 0.11 mV and settle_us of 0.38 to 0.52 us, but THD -54.9 and
       -53.8 dB at tt, -37.0 dB at ff_hot, and 4.4 uA in the servo. THD
       follows the GP - GN residue area after the edges (1096 against 1817
       mV ns). ``cmloop`` printed no figure at any corner, because the
       integrating-node loop starts below 0 dB with its sinks off, and
       ``noise`` printed only at ss_cold (7.82 uVrms of servo noise, most of
       it the unchopped integrator pair and the buffers' mirrors), because
       pA imbalances of the Gm's outputs below ngspice's abstol put 22 to
       65 mV on the operating point's output.
     - Not adopted. It is the second of the servo noise row's recorded
       attempts and of the servo rework's. The first-cut integrator with
       its buffers stays.
   * - servo
     - The buffers' PMOS inputs keep their tail current only up to about
       0.63 V at ss_cold, while the integrator's outputs sit at VCM and
       swing to 0.80 V at 50 mV of offset.
     - The integrator's output common-mode reference is VDD/3 from an
       rhigh divider, so its outputs and SOP and SON swing from 0.105 to
       0.615 V at ss_cold.
   * - servo
     - With the buffers in, the whole amplifier's operating point failed
       at ss_cold. Newton, gmin and source stepping all failed, the
       fallback transient dropped every ``.ic``, the reset stayed on, and
       each buffer drew 5 uA because its pull-up gate settled 0.16 V below
       PB. Without the buffers the operating point converged, and so did
       the buffer alone.
     - The benches preset the buffers' inner nodes. A 20 Mohm rhigh from
       PB to the pull-up gate, in place of the two opposed diodes, did not
       mend the operating point and slowed the settling to 0.65 us at tt,
       so it was taken out again.
   * - servo bench
     - The leakage into the integrating nodes read 6.6 pA at first,
       because the integrator's outputs move with its gain of about 36 as
       the integrating nodes creep from their preset.
     - The testbench takes the change of charge on Cint from
       (xp - xn) - (iop - ion), and presets xp - xn with the OTA's input
       offset of 0.28 eoff.
   * - servo bench
     - The Gm run's operating point failed when it started at 0.3 V of
       input or with the clock held high, and the run then stopped with
       "timestep too small" at a 0.8 V step.
     - The input starts at zero and ramps over 0.1 ms with the clock held
       low, and the figures are printed only while iop - ion holds its
       preset.
   * - servo, mismatch
     - With the output buffers in, the offset over 24 samples rose to
       about 3.2 mV at 3 sigma. Two samples run again with their internal
       nodes saved (``signoff sim`` of ``mismatch`` at tt) read SOP - SON
       of 2.75 and 6.71 mV while the integrator outputs stayed within
       9 uV. Through Cdsl/Cin = 0.1 that gives 275 and 671 uV of their
       288 and 705 uV offsets. With the servo held off, its reset shorts
       the integrator outputs, and the buffers' own offsets stay on SOP
       and SON.
     - The reset must also short SOP to SON, or hold the Cdsl plates
       together, while the servo is held off, with the buffers made weak
       enough that the short wins. A scratch copy with 10 ohm across SOP
       and SON, on the netlists with chop_in's plates held at VCM during
       hold, read offsets of -5.2 to 7.7 uV over four samples, 19.6 uV at
       3 sigma (``signoff sim`` of ``mismatch`` at tt, four samples).
   * - tone, servo
     - THD of -51.9 dB and a drift of 15.4 mV at ff_hot. A 0.4 ms scratch
       copy of ``tone`` at ff_hot and +50 mV that saved the servo's nodes
       seemed to show SOP - SON at -455 mV against -509 mV on the integrator
       outputs, but that was a plain mean of ngspice's unevenly spaced time
       points, which crowd at the edges. Averaged over time, SOP - SON reads
       -508.0 mV against -509.2 mV, a transfer of 0.998. What moved was the
       buffers' pull-up gates: they rested at PB through two opposed diodes,
       which take milliseconds, and started 50 mV below PB at ff_hot, so
       they rose by 32 and 44 mV over the run and the servo drew 8.6 uA.
       With SOP and SON replaced by constant sources, the amplifier still
       read -54.8 dB and 8.5 mV, and -78.5 dB and -0.1 mV with GP and GN
       preset at the real VG (0.545 V at ff_hot) instead of 0.474 V. So the
       summing-node preset made most of the failure, as GP and GN crept to
       VG at about 25 mV/ms through the window. Without their preset, the
       operating point at ss_cold and -50 mV fell back to a transient that
       lost every other preset and left the clockgen in reset, and the
       output railed (-17.6 dB).
     - GP and GN are preset at 0.540 V where the supply is above 1.26 V
       (ff_hot) and 0.474 V elsewhere, and ``tone`` and ``polarity`` take
       a gmin of 1 fS. Each pull-up gate rests on a PMOS diode fed by about
       10 nA from NB, with a 14 um coupling capacitor, and settles within
       about 20 us. ``tone`` at ff_hot reads -63.9 and -63.1 dB and drifts
       by 1.9 and -1.9 mV (+50 and -50 mV), tt -83.2 dB and -0.01 mV at
       +50 mV, with 28.2 uW at ff_hot and 13.1 uW at tt (``signoff sim`` of
       ``tone``). A 20 Mohm rhigh rest was tried and cut the coupling to
       about 0.3 through its substrate capacitance (settling 0.73 to
       0.90 us); a class-A mirror buffer left a 26 to 33 mV offset at
       4.5 uA. The buffers now hold 10 MOS a side, so the servo holds
       80 MOS.
   * - chop_srv, mismatch, release
     - With the servo held off, the buffers' offsets (SOP - SON of 2.75 and
       6.71 mV in two samples) reached the summing nodes through Cdsl.
     - chop_srv opens its four switches while the servo is held off and
       ties both Cdsl bottom plates to VCM through transmission gates of
       the switches' size, as chop_in does with the Cin plates during
       hold. Its phases (SPS, SPX and their complements) come from copies
       of chop_in's phase gates in clockgen at a quarter of the width, with
       SRVB in place of HOLD, and lag chop_in's by at most 0.09 ns at the
       four corners. The running servo is not touched. Offsets over four
       samples read -1.08 to 1.26 uV (``signoff sim`` of ``mismatch`` at tt,
       four samples), and release reads 5.9 to 73.7 uV wherever it ran.
   * - clockgen, release
     - With the servo phase gates' inputs in chop_in's order, ``release`` at
       ss_hot stopped at CLK edges with "timestep too small", and ngspice's
       debug output showed a NaN solution. A 1 fS shunt on every node, a
       1 ohm or 1 pF drive on RST_N, or an input buffer did not help.
     - The gates' inputs are reversed. ``release`` at tt and +50 mV then has
       no figure, because its operating point turns to NaN. Gates as large
       as chop_in's ties (1u/2u) mended that run but stopped ss_hot at
       -50 mV and put ``noise`` at ff_hot 0.56 mV outside its guard, so
       they were taken back. The cause of the NaN is open.
   * - whole amplifier
     - With trtol 30 and a 250 ns step limit, the CLK edge at 272.5 us put
       a 0.7 mV step on GP - GN in mismatch samples 1 and 3, and tone at
       ff_hot and +50 mV stopped with "timestep too small" at INP at
       312.5 us (at 272.5 us with trtol 20). With trtol 20 and a 100 ns
       limit, mismatch's ripple rose 1.3 to 4.1 %, because the output ramp
       between edges steepened by about 3 %, release moved by 6.1 % and
       polarity at ss_cold by 7.9 %.
     - trtol 20 in the four whole-amplifier transients, a 100 ns step limit
       in ``tone`` and 50 ns in ``mismatch``, ``release`` and ``polarity``.
       In a whole run, tone at tt then stepped its output by about 50 mV at
       one CLK edge, once at -50 mV (-25.1 dB, signoff run of 5771636) and
       once at +50 mV (-26.3 dB, .ci/run of 5ad3dcb) with the same servo
       that reads -75.7 and -81.3 dB at the default tolerance, so tone is
       back at ngspice's trtol and a 50 ns limit. At first,
       tone's figures moved by at most 0.87 dB of THD and 0.03 mV of drift,
       mismatch's offsets by 0.02 uV, and their run times fell by 22 to 29 %
       and 13 to 17 % (``signoff sim`` at tt, ss_cold and ff_hot).
       ``release`` and ``polarity`` went back to the default tolerance
       too. At the default, release reads 134.3 and 21.9 uV at tt, 175.7
       and 185.3 uV at ss_cold, 25.6 and 168.4 uV at ss_hot, and 3.9 and
       35.3 uV at ff_hot (-50 and +50 mV), against 138.0, 170.3 and
       180.2, and 172.2 uV at trtol 20 where recorded, and polarity at
       ss_cold reads 0.641 against 0.588 1/s. The two benches took 14.0
       and 11.0 CPU-minutes over their corners (``signoff sim`` of
       ``release`` and ``polarity``).
   * - whole amplifier
     - Runs stopped with "timestep too small" about 1.5 to 2 ns into a CLK
       edge (mismatch samples 9, 11, 12, 15 and 20 of earlier netlists,
       release at ss_hot, tone at tt and -50 mV) with a NaN solution.
       A preload library that logged each OSDI evaluation showed the cause.
       A 2 ns step across the clock tree's switching was rejected, and
       ngspice then started the PSP devices from the rejected solution, not
       from the accepted one (its own devices predict from the accepted
       history). From there the clockgen flip-flops' Newton iteration ran
       past 1 MV, where PSP returns NaN, and every smaller retry started
       from NaN. Every one of the 509 devices evaluated finite at the last
       accepted state, and one PSP device stays finite up to 1e5 V on its
       drain. The trouble node that ngspice names (INP, RST_N) is the last
       one that failed the ordinary test, not the cause.
     - tone, mismatch, release and polarity draw each 5 ns CLK edge as ten
       0.5 ns segments, so ngspice crosses it in steps of at most 0.5 ns.
       The stored failing runs then ran to the end, and at tt release,
       mismatch and tone moved within their numerical noise (release 9.50
       against 9.30 uV, offsets within 0.006 uV, THD -80.70 against
       -80.81 dB). The runs hold 11 to 13 % more time points. The cause
       lies in ngspice's retry and in the model's lack of voltage limiting,
       and is not mended here. In the ``signoff run`` of b6537d6, with the
       stepped edges, mismatch sample 4 still stopped at the first CLK edge
       (2.51 us) and ``noise`` at ss_hot in its 40 ms operating-point
       transient, so the stepped edge makes the stop rarer but does not
       remove it.
   * - mismatch
     - Sample 12 stopped with "timestep too small" at INP at the CLK edge at
       372.5 us in every whole run since the chop_in plates went to VCM
       during hold. A copy of the run that saved INP, the Cin plates, the
       chop_in phases and CLK showed every node still, INP at 0.6 V, and
       CLK at 0.36 V when the step collapsed, so the node that ngspice names
       is not moving. Either a 45 ns step limit or a 1 fS shunt on every
       node (ngspice's rshunt) took the run past the edge.
     - ``mismatch`` sets rshunt to 1e15 ohm, as small as its gmin. Sample 12
       then runs to 0.4 ms and reads an offset of -360.1 uV and a ripple of
       1.96 mVpp (a copy of the sample's deck with the option added).
   * - servo
     - The servo was written again by hand in 78 MOS, with the same
       topology and currents, so that the whole-amplifier runs take less
       time. A single 1u/32u NMOS in place of a tail stack of eight 1u/4u
       drew 56.5 nA against 29.3 nA at tt, because long NMOS channels have
       a lower threshold, and 32 um lies past the model's 10 um range.
     - Each stack of eight became two 0.43u/10u devices in series (0.96 to
       1.07 of the stack's current over the four corners), each stack of
       four one 1.15u/10u PMOS.
   * - servo
     - The 2^11 R-2R ladder became three sections of 1:16, 1:16 and 1:8.
       With two fingers on the integrating node, the leakage there read
       0.101 pA at ss_hot against 0.063 pA with the R-2R ladder, because the
       gate and drain area on that node sets it.
     - One finger on the node, seven to VSS, and a wider series device
       ahead of it read 0.069 pA. The new ladder divides closer to 1/2048
       than the R-2R one, which lost 17 % of its current to its own gates at
       4 nA in at tt, so Gm rose by 4 to 10 % (6.88 pS and a 0.274 Hz corner
       at tt, 10.2 pS and 0.406 Hz at ff_hot), and the full-scale current
       by 2 to 17 %. ``tone`` at tt and +50 mV read the same figures in
       440 s against 628 s, and the servo bench's runs fell from about 130 s
       to about 88 s (``signoff sim`` at each corner).
   * - noise
     - With the first ladder above, ``noise`` at ss_cold gave no figure,
       because its operating point held 133 mV of differential output. A
       trace of the 20 ms transient showed the output at +0.67 V 1 ms after
       the start (-45 mV with the previous servo), decaying with about 9 ms
       through the testbench's 1 Gohm stand-ins, and still at 91 mV after
       20 ms.
     - With one finger on the integrating node the figure is back at
       1.826 uVrms. The testbench stays sensitive to the servo's start-up.
   * - servo, noise
     - The servo's baseband noise read 10.1 uVrms at ss_cold. The device
       lists of ``noise`` at tt and ss_cold put 73 % of its power in the
       buffers' 0.5u/1u load mirrors, in weak inversion, 7.6 to 8.2 % in the
       integrator's input pair and about as much in the buffers' inputs, all
       of it 1/f noise.
     - 0.5u/10u load mirrors and 20u/2u buffer inputs gave 5.11 uVrms at
       ss_cold, 5.23 at tt and 7.40 at ff_hot, where the integrating-node
       sinks lead the low band (``signoff sim`` of ``noise``), with the
       buffers' earlier pull-up rest. With the pull-ups on their biased
       diode (the tone and servo row above), the same sizes settled in
       0.635 us at ff_hot and 0.49 us at ss_hot, and 0.5u/5u, 0.5u/3u and
       0.5u/2u mirrors with 20u inputs in 0.53, 0.52 and 0.51 us at ff_hot,
       so the buffers keep their 0.5u/1u mirrors and 10u inputs, and the
       servo noise stays at 10.1 to 11.7 uVrms. A 1u/10u mirror settled in
       0.515 us at ss_hot, 20u/4u inputs in 0.815 us at ss_cold, and 1u/10u
       integrator mirrors, which gave 4.69 uVrms, in 0.66 us at ss_cold.
   * - servo, noise
     - A chopped integrator was tried in a scratch copy: the tail and pair
       in a subcircuit of their own, four matched 0.15u/0.13u NMOS switches
       at the input and four on the pair's drain currents, 86 MOS in all.
       The servo testbench at tt read -96.5 and 96.5 pA into the integrating
       nodes at +50 and -50 mV, with settling of 0.715 us. The sign follows
       eoff, so it is not unequal injection: the swapped gates carry about
       17 fF across the 14 mV that the integrator's gain of 36 leaves
       between xp and xn. The 2 x 20 Mohm output common-mode sense sets that
       gain.
     - Not adopted. It is the third recorded attempt at the servo noise
       row. A chopped integrator needs a gain above about 2000 with a few
       fF on its inputs, which is a new integrator and not a resize.
   * - servo bench
     - At ff_hot the servo testbench prints a leakage of -158.2 and
       158.2 pA at +50 and -50 mV, against 0.07 to 0.11 pA at the other
       corners and a full scale of 2.1 pA, with the previous servo too
       (-156.4 pA). It follows the sign of eoff. ``tone`` at ff_hot does not
       show it (drift within 1.9 mV, where 158 pA would move the output by
       tens of mV over the window), so it may be the integrator outputs
       still leaving their preset, whose swing the charge on the nodes'
       parasitic capacitance follows. The nodes have not been read.
     - Open. No row judges the leakage.
   * - servo bench
     - The edge run lasted 320 us to read the leakage between windows
       200 us apart, about 375 s of CPU a run.
     - The windows are 100 us apart in a 140 us run. At tt and +50 mV the
       leakage reads -0.0963 pA against -0.0960 pA and the run takes 118 s.
   * - noise
     - The second stage's baseband figure read 2.70 uVrms at ff_hot. The
       testbench referred stage 2's output noise through the in-band gain
       of the static loop, which the summing-node corner (about 130 Hz at
       ff_hot) bends, so the figure grew with the pseudo-resistors'
       conductance and not with stage 2's noise.
     - ``noise`` builds the OTA from its cells with a source, vx2, in series
       with stage 2's input, refers stage 2's devices to it, and divides by
       the first stage's gain at 1 kHz taken from the same runs. At ff_hot
       stage 2 carries 42.7 uVrms at its input, the first stage's gain is
       49.03 dB (``loop`` reads 49.15 dB), and the figure is 0.151 uVrms
       (``signoff sim`` of ``noise`` at ff_hot).
   * - noise
     - The chopped estimate read 2.39 uVrms at ss_cold against 1.90 uVrms
       before the servo buffers. A narrow noise run from 99 to 101 kHz at
       ss_cold splits the floor's power as 41.5 % servo (44 nV/rtHz at the
       input), 32.3 % input pair, 23.0 % stage 2 and 2.5 % chop_in. The
       servo's noise near the chopping frequency passes chop_srv and then
       chop_dm, which return it to the chopping frequency at the output, so
       it never reaches the band, while the static testbench counts it
       there. Its baseband noise is the servo figure of its own.
     - The estimate takes the servo's share of the floor out, read from the
       narrow run. ss_cold reads 1.826 uVrms and 1.876 uVrms with the
       electrodes (``signoff sim`` of ``noise`` at ss_cold).
   * - noise, cmloop, servo bench
     - In the ``.ci/run`` of 6e953a5, with the servo's output buffers in:
       ``noise`` at tt printed no figure, because its operating point had
       23.7 mV of differential output against the guard's 20 mV.
       ``cmloop`` printed none at tt (22.5 mV of differential output), nor
       at ss_cold and ss_hot, where the servo's integrating nodes sat 138
       and 52 mV below vx. The servo testbench at ss_cold and -50 mV lost
       its operating point (gmin and source stepping failed) and left
       SOP - SON at zero with 8 uA in the servo. The chopped noise floor
       rose from 1.90 and 1.98 uVrms to 2.39 and 2.42 uVrms at ss_cold and
       ss_hot. These were read from the runs' logs and figures only; the
       device behind each is not read yet.
     - Open. Later, copies of ``noise`` at tt that printed the servo's
       nodes after the operating point showed where the 23.4 mV comes
       from. Newton fails, so the operating point is the end of the
       testbench's 20 ms transient, and the servo, whose time constant is
       about a second, is still walking the output back. The differential
       output read -30.4, -23.4 and -18.9 mV after 10, 20 and 40 ms, with
       the integrating nodes within 5 uV of each other. Newton still failed
       when started from the 20 ms solution. ngspice's own short fallback
       with the servo's nodes set as .nodeset read -10.7 mV but left the
       integrating-node sinks on (vxc at 0.46 V), the fault that the 20 ms
       transient was chosen to avoid. A transient of 1 s or 5 s, or an
       abstol of 1e-14 or 1e-15 A, did not finish within 10 to 15 minutes.
       The earlier estimate, the servo's leakage over its Gm, is not what
       the runs show.
   * - release
     - The baseband GP - GN after a reset release reads 27 to 283 uV
       against 100 uV in the ``.ci/run`` of 6e953a5, and 129 uV at ss_hot
       in a whole run with the new first stage and the first-cut servo
       output, against 7.2 uV in the first cut. A copy of ``release`` at tt
       and +50 mV that saved the internal nodes shows two things. With the
       servo held off, SOP - SON sits at +0.5 mV after the release, in the
       nominal schematic, because nothing corrects the buffers' outputs
       under the chopped Cdsl load. During HOLD the Cin plates float at the
       summing-node level (0.477 V), and at the release of HOLD they jump to
       VCM, a common-mode step of 123 mV that moves GP and GN by 87 to
       94 mV and decays over about 1 ms. Imposed one at a time in scratch
       copies, the figure (282.7 uV) read 115.2 uV with an ideal 1 Tohm in
       place of each pseudo-resistor string, 197.0 uV with ideal switches
       taking the plates to the electrodes' common mode during HOLD,
       35.5 uV with 10 ohm across SOP and SON, and 23.4 uV with both of the
       last two.
     - chop_in gains a VCM pin and a transmission gate from each Cin plate
       to it, on while HOLD is high, drawn beside the hold short. With it
       alone the figure reads 21.9 uV at tt and +50 mV, and 25.6 and
       168.4 uV at ss_hot and -50 and +50 mV (``signoff sim`` of
       ``release``). SOP - SON must still be held at zero while the servo
       is held off, as for the offset row.
   * - servo, release
     - With the servo held off, the buffers' series gates opened and SOP
       was shorted to SON and to ion. The offset over four samples fell to
       -0.64 to 0.59 uV, but ``release`` rose to 134.7 and 188.6 uV at tt
       and -50 and +50 mV, and 174 uV at ss_hot. In a whole ``signoff run``
       of 5771636, ``tone`` at tt and -50 mV then read -25.1 dB of THD and
       -20.3 mV of drift, with a 50 mV step of the output at 1.09 ms, and
       ``noise`` lost its operating point at ss_hot and ff_hot (-0.12 and
       -0.61 V of differential output). The same tone run with the previous
       servo read -75.65 dB and -1.03 mV, and noise at ff_hot printed. The
       same output step later came at +50 mV with the previous servo (next
       rows), so the tone failure belongs to tone's time steps, and only the
       lost noise operating point to this servo change. Four
       attempts on the held-off state were run at tt and +50 mV in scratch
       copies. With the buffers left on and only the SOP-SON short, release
       read 18.6 uV but the offsets of two samples read -97.5 and 129.1 uV,
       because the buffers' offsets fight through the short. With SOP and
       SON both tied to ion through matched gates, release read 192.2 uV,
       so ion, the integrator's output in reset, is a poor level for the
       Cdsl plates. With only the SOP buffer cut and SON's buffer driving
       both, the offsets read -0.66 and -0.32 uV, but release's operating
       point failed ("timestep too small"), because the cut buffer's loop
       is open. With that buffer's feedback moved to its own output while
       cut, release passed its 6-minute time-out.
     - Taken back. The Cdsl plates are held at VCM instead while the
       servo is held off (chop_srv row above).
   * - noise
     - At ss_hot the 40 ms operating-point transient stopped with "timestep
       too small" within its first millisecond, so no noise row had a
       figure there. It is not the CLK-edge stop, because the testbench has
       no clock. In scratch copies of the run at ss_hot, direct Newton
       failed with the servo in place, with the servo replaced by fixed
       sources, and with 3000 iterations, so the static core alone keeps
       Newton from converging. A 10 us step stopped at 1, 5, 20 and 40 ms
       of stop time, with a supply ramp of 1 or 100 us, and with a gmin of
       1 fS. A 5 us or 2 us step ran to its end, and read +2.1 and
       -16.9 mV of differential output at 40 ms, so the end state follows
       the integration history as much as the servo. Each of the six
       analyses also repeated the transient, about 6.5 CPU-minutes at tt.
     - The transient takes a 5 us step. One noise run writes every
       device's density at every point, from which the floor, the servo's
       share, the two baseband figures and the in-band total are taken.
       The electrodes are noisy in it and left out by name for the
       amplifier's own figure, and a 1 ohm probe in series with stage 2's
       input traces that input's transfer in place of a second run with a
       source there. ``noise`` prints at every corner in 0.7 to
       2.5 CPU-minutes (``signoff sim`` of ``noise`` at each corner on 0a3ed56):
       1.486, 1.826, 1.845 and 1.280 uVrms at tt, ss_cold, ss_hot and
       ff_hot, against 1.486, 1.826, none and 1.281 before.
   * - ota_pair layout
     - Each row was first drawn as one diffusion in ABBA order, whose ends
       are A drains, with a dummy gate on the source net at each end and
       the dummy's outer side on the A drain. LVS found three devices of
       each kind against two, because only a dummy with every terminal on
       one net is dropped, and a dummy gate on the A drain would have put
       its whole gate capacitance on X1N and DNN alone.
     - The fingers come in drain-sharing twos (AABBBBAA), so both ends of
       a row are sources and each dummy has all its terminals on SP or SN.
       The PMOS devices are 8 fingers of 6.25 um and the NMOS devices 4 of
       2.5 um, common-centroid in both rows.
   * - ota_pair layout
     - The extracted load on GP was 0.79 fF below that on GN at every
       corner (``signoff sim`` of ``ota_pair_gm``, 2026-12-26), because the
       GN gate buses lay beside the VDD strip and the PMOS well tie. With
       the PMOS row's buses in the other order it was 1.00 fF above.
     - The VDD strip and the PMOS row are 1 um further from the GN buses,
       which gives -0.19 fF.
   * - cap_array layout
     - With Cfb beside the array's centre, Cin/Cfb extracts at 40.150 dB
       on GP and 40.125 dB on GN at tt, against 40.173 dB with Cfb beside
       its bus. The Cfb tracks run about 90 um to their buses, and the FBN
       track lies between two GN rows, so FBN couples 1.18 fF to GN against
       0.91 fF from FBP to GP.
     - Kept, within the 0.10 dB of the ratio row. Mirroring the GN rows'
       tracks above their row would balance the sides, but that gap
       carries the GP tracks of the row above.
   * - cap_ratio bench
     - Capacitances kept with ``let`` across ``reset`` were no longer
       defined in the next run's plot, and ngspice stopped with "RHS
       invalid".
     - Every value that outlives a run is kept with ``set``.
   * - rules check tests
     - Deleting the N-well exclusion from LU.b's ties, or moving a spacing
       threshold (10 to 0.39 um, 0.24 to 0.22 um on Metal3 to Metal5, 5 to
       3 um on TopMetal2), still passed every test.
     - Tests lie just either side of each width, space and run on every
       metal, of LU.b's 20 um, and a tap inside an N-well must not count as
       a tie. Each of 36 mutations of ``layout/rules.py`` now fails at
       least one test.
   * - chop_in, ota_pair rows
     - chop_in's on-resistance and ota_pair's gm1 came out the same from
       the C-only extraction as from the schematic, so neither row judged
       the drawing.
     - chop_in is also judged on its edge feedthrough, its OP-ON balance
       and its plate load (``chop_in_feed``), ota_pair on its load on GP
       and GN and their balance, and cap_array on its Cin match and its
       GP-GN load balance. A Metal3 wire from OP over the PS bus, a 30 um
       stub of GP's Metal2 bus, an unconnected PMOS finger, a missing Cin
       unit and a TopMetal1 band of GP along a whole row each fail a row.
   * - cmloop
     - ``cmloop`` printed no figure at any corner. In the signoff run of
       b6537d6 its operating point held -22.7 mV of differential output at
       tt and -20.5 mV at ff_hot, and at ss_cold and ss_hot the integrating
       nodes sat 138 and 52 mV below vx. Copies of the testbench that
       printed the servo's nodes after the 5 ms operating-point transient
       showed two causes. At tt SOP - SON was 28 uV and GP - GN 1 nV, so
       the servo did not set the output. A trace of the transient put a
       start-up kick of -44 mV on the output at 0.2 ms, which decayed with
       about 7 ms, the corner of the 100 Gohm stand-in across each Cfb,
       and still read -22.7 mV at 5 ms. With 10 Gohm it read -0.14 mV.
       The integrating nodes kept the common-mode charge that the start-up
       left on Cint, 16 mV below vx at tt with the sink gates at 30 mV, and
       only the ladder's pA can raise them, which takes seconds. A reset
       released at 1 ms still left them 16 mV low at ss_cold, because vx
       had not settled under the switches' 80 pF load and rose when they
       opened.
     - The stand-ins across Cfb are 1 Gohm, so Rfb/Rdc equals the gain of
       100 and their corner sits near 2 kHz. The servo is held in reset for
       the first 3 ms of the transient through an RC timer, because
       ngspice's transient operating point does not advance time-dependent
       sources. The differential output then reads -0.12 to 0.10 mV, the
       integrating nodes sit within 0.4 mV of vx at the slow corners and
       4.5 to 5.6 mV below it at the fast ones, and the integrating-node
       loop crosses at 1.7 Hz (ss_cold) to 40.7 Hz (ff_hot) with at least
       90 degrees. ``pm_deg`` reads 81.65 at tt, 83.29 at ss_cold, 83.62 at
       ss_hot and 81.41 at ff_hot, each time on the servo's output loop
       (``signoff sim`` of ``cmloop``). At the crossings ss_cold_high and
       ss_bcs, where the earlier testbench read -20.8 and -31.0 mV of
       differential output and integrating nodes 72 and 177 mV below vx,
       it reads 81.67 and 83.34, and 83.03 at ff_hot_low and 82.65 at
       ff_wcs (``signoff sim`` of ``crossings/ccia.toml``). A 2 us step
       gives the same margins as 1 us to 0.001 degrees, so a run takes 64
       to 95 s of CPU against about 116 s before.
   * - loop
     - At the crossing ss_bcs ``loop`` printed a phase margin of 449.16 deg.
       The phase of the loop gain is unwrapped from 0.1 Hz, and there it
       started a turn away from the other corners' start.
     - The margin is taken within -180 to 180 deg. ss_bcs reads 89.16 deg
       and ss_cold_high 90.15 deg as before (``signoff sim
       crossings/ccia.toml loop`` at both crossings).
   * - mismatch
     - Sample 4 stopped with "timestep too small" at INP at 2.51 us, about
       10 ns after the first CLK edge (``signoff sim`` of ``mismatch`` at tt,
       five samples). The operating point comes from ngspice's transient
       fallback, which left the reset flop set in samples 3, 4 and 5 and
       clear in samples 1 and 2. In sample 4 reset therefore cleared at the
       first CLK edge, and RSTQ reached the hold flop through the two
       long-channel inverters about 9 ns later. A copy of the run that saved
       every node showed CLK, INP, the chop_in phases, GP and GN still at
       the stop, with the hold flop's master latch flipping (node a falling
       through 0.59 V from 1.36 V, node bm rising). That flip falls after
       the stepped CLK edge, and the next step met the NaN restart of the
       stepped-edge row above. A 45 ns step limit stopped at the same
       instant. Where the operating point left reset clear, the summing
       nodes were never reset and started at 0.58 V, so GP and GN sat
       67 mV above VG through the window. That is the 68.5 mV of the
       summing-node finding.
     - ``mismatch`` holds RST_N low through the operating point and raises
       it at 1 us, so every sample starts from reset with GP and GN on VG,
       as after power-up, and reset clears at the first CLK edge. The
       released-state presets of ``clock_state.inc`` are no longer
       included, because they would fight the reset. With the reset held,
       gmin or source stepping finds the operating point in 22 of the 24
       samples, and the transient fallback in the other two. All 24
       samples run to 0.4 ms at tt. Samples 1, 2, 3 and 5 hold 0.2 to
       0.7 % more time points than before, and samples 1 and 5, run beside
       the previous deck, take 143 and 141 s of CPU against 154 s. The
       offsets read -1.40 to 1.93 uV (2.94 uV at 3 sigma), the ripple 0.15
       to 7.53 mVpp (9.20 mVpp at 3 sigma), GP and GN stay within 4.9 mV of
       VG through the window (1.9 mV in the mean over the window), and the
       change of GP - GN reads -34.1 to 30.4 uV (``signoff sim`` of
       ``mismatch`` at tt, 24 samples, 2026-12-26). The ripple of a sample
       still drifts through the window (sample 3 from 0.0 to 0.6 mVpp a
       period), so it follows the start. It moved from 22.3 to 6.84 mVpp
       in sample 2 and from 7.20 to 0.39 mVpp in sample 3. The NaN restart
       itself is not mended. Sample 4 ran the same time points as before
       up to 2.50978 us, and the next step passed.
   * - noise
     - With the drawn core's new extraction, the noise operating-point
       transient stopped with "timestep too small" at ss_cold in the
       ``signoff run`` of a0e732c. A scratch copy started from zero with
       ``uic`` stopped at 53.7 us, while the pseudo-resistors' gate drive
       fell from 0.58 to 0.25 V and their chains followed, and every other
       node was still. Steps of 2, 3, 4 and 6 us ran through, 5 us did not,
       and an iteration limit of 10 or 20 or trapezoidal integration did
       not help.
     - The transient starts from the typical levels of ``loop``'s
       ``.nodeset`` lines instead of from zero. With the 5 us step it runs
       at every corner (``signoff sim`` of ``noise`` at the four corners).
       At tt, ss_hot and ff_hot, where the run from zero had also ended,
       every figure reads the same to four digits as in that run (the
       servo figure 10.7182 against 10.7186 uVrms at tt).
   * - servo, noise
     - ``servo_noise`` and ``noise_total`` still miss at every corner
       (``.ci/run`` of 1da0445). The device densities of that run's noise
       file, integrated from 1 Hz to 1 kHz at the input, put 62 % of the
       servo's power at ff_hot and 74 % at ss_cold in the four 0.5u/1u load
       mirror devices of the two buffers (xbm, xbo), 7.6 to 7.8 % in the
       integrator's input pair and, at ff_hot, 9.6 % in the integrating
       nodes' pA sinks. Every one of them sits ahead of chop_srv. These are
       noise densities, not node waveforms, and no node was saved for this
       reading.
     - Open. The servo's rework moves chop_srv ahead of the buffers and
       chops the integrator; the three recorded attempts at resizing are
       the rows above.

3. Failures at the crossings
============================

The rows below were found when ``tone`` was run at the crossings of 1.08 to
1.32 V and 0 to 70 C. Figures name the ``signoff sim`` run (bench and
corner) that showed them, of 2026-12-26 and 2026-12-27. Runs with a
changed preset or extra saved nodes were made on copies of the testbench,
which are not kept.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Block
     - Failure and cause
     - Fix
   * - ota_stage2
     - THD read -52.7 and -52.4 dB at ff_hot_low at -50 and +50 mV, with
       GP and GN preset at that crossing's VG of 0.5346 V, and -58.8 and
       -58.4 dB at tt_hot_low. The saved nodes of the ff_hot_low runs over
       0.2 to 1.2 ms showed X2P - X2N carrying 8.6 mV at 1 kHz with 0.84 mV
       of third and 0.81 mV of second harmonic, and the demodulated GP - GN
       4.7 uV of third harmonic. The servo had not settled from its preset
       at this crossing, so the outputs sat 38 mV apart and OUTP swung
       down to 0.385 V. The drivers' gate sits at 0.59 V there and their
       long channels have a threshold of 0.13 V, so a string of two
       0.3u/10u devices left saturation at 0.44 V. A DC sweep of stage 2
       alone put its gain at 47 at the output common mode and at 13 at
       0.415 V.
     - Each string is a 1.2u/0.18u device over two 0.4u/10u devices in
       triode, and the replica in ota_stage1 is the same string. The short
       device's threshold of 0.35 to 0.47 V holds the string in saturation
       to about 0.35 V, and X1 moves by -20 to +15 mV. tone reads -62.4
       and -62.6 dB at ff_hot_low and -60.6 and -60.9 dB at tt_hot_low, and
       the third harmonic at ff_hot_low fell from -56.5 to -69.8 dB at
       -50 mV. Two first attempts kept a 0.13u top device. Over two
       0.35u/10u devices it raised X1 by up to 50 mV and took
       ``stage1_gain_db`` at ff_wcs from 52.7 to 46.6 dB. As 0.4u/0.13u it
       tripled stage 2's offset spread at tt in a 40-sample DC sweep.
   * - tone
     - The remaining distortion at 70 C is a second harmonic of -61 to
       -64 dB whose phase follows the sign of the electrode offset, with an
       output drift of about 2 mV over the window. It reads the same at
       1.32 V, where the outputs stay far from the drivers' knee
       (tt_hot_high -62.1 and -63.7 dB before the mend, ff_hot -63.5 and
       -64.6 dB after). At ff_hot and ff_hot_low it is the preset of the
       servo's integrating nodes above vx, as at ff_wcs (next row but one):
       with X preset at 0.287 V, ff_hot reads -79.70 and -84.63 dB and
       drifts by -0.25 and 0.25 mV, and with X at 0.2825 V ff_hot_low
       reads -76.73 and -76.59 dB.
     - Open, with the preset of the ff_wcs row. It is not the second
       stage's. The amplifier's own vx at tt_hot_low and tt_hot_high has
       not been read.
   * - loop
     - At ss_bcs Newton fails, and ngspice's own short transient left the
       output common mode 20.1 mV low with the mended stage 2 (15.1 mV
       before), past the 20 mV guard, so ``loop`` printed no figure. The
       Cs capacitors of the CMFB still carried 4 nA at the end of that
       transient.
     - ``loop`` takes its operating point again from its 20 ms transient
       when the outputs, and not only the summing nodes, come out more than
       20 mV off. The output common mode then reads -3.2 mV at ss_bcs.
       The bench took 172 s of CPU at ff_hot before the mend and 180 s
       after, against a 3 minute time-out, which is now 6 minutes.
   * - tone
     - THD reads -47.95 and -48.16 dB at ff_wcs, and the output drifts by
       -10.5 and 10.4 mV over the window, the same before the stage-2 mend.
       The saved nodes of the -50 mV run show GP - GN, X1P - X1N and
       X2P - X2N without drift, while iop - ion falls from 510.9 to
       507.4 mV, 0.85 mV of it inside the window, and Cdsl/Cfb of 10 puts
       that on the output as a decaying drift whose harmonics fall as 1/k.
       Presetting iop, ion, SOP and SON at their settled levels alone read
       -46.74 and -47.00 dB. Its saved vx falls from 0.365 V in the
       operating point to 0.233 V by 0.5 ms, and the integrating nodes,
       preset at 0.39 V, fall with it and move iop and ion through Cint.
       Presetting the integrating nodes at 0.234 V alone read -69.70 and
       -75.82 dB, with a drift of -0.39 and 0.30 mV and vx steady. The
       sinks on the
       integrating nodes pull them down to vx, and only the ladder's pA
       pulls them up, so a preset above vx settles through the window and
       one below it holds. At tt_cold_high the amplifier's vx is 0.426 V
       and X holds 46 mV under it. A preset at each crossing's vx from an
       operating point of the bias and servo alone helped the fast
       crossings (ff_hot_low -76.7 and -76.6 dB) but read 0.486 V at
       tt_cold_high, above the amplifier's own 0.426 V, and THD fell to
       -57.2 and -57.5 dB there, and to -53.7 and -54.1 dB at ss_hot_high.
     - Open, listed as ``design:thd_ff_wcs``. The preset must put the
       integrating nodes at or below the amplifier's own vx at every corner
       and crossing. At ff_hot this moves the THD row of the locked
       corners, so it waits for its own CI run.
   * - mismatch
     - Sample 6 of the 24 at ff_hot stopped with "timestep too small" at
       2.508 us, at the first CLK edge, with the mended stage 2, and again
       on 2026-12-27. Before the mend all 24 ran. The 24 samples at tt all
       run with the mend. A copy of sample 6 that saved every node and
       took steps of at most 1 ns ran past 3 us. In it, 0.5 ns after the
       CLK edge, RSTD and node a of the hold flop rose to 1.485 V, 0.165 V
       above VDD, while RSTD1 began to rise.
     - Open, listed as ``design:mismatch_ff_hot_stop``. Whether the NaN
       restart of the stepped-edge row of section 2 stops the run with its
       own step has not been read.
   * - tone at the crossings
     - With 14 runs sharing 8 cores, ``tone`` did not finish within its
       25 minute time-out at ff_wcs, ss_cold_high and tt_cold_low, and at
       ss_bcs at +50 mV.
     - The crossings configuration gives ``tone`` 60 minutes.
