Design review
=============

The design plan, Emmlox architecture, was reviewed before design work by
reviewers who had no part in it. Each finding below is kept with its failing case, its severity, the fix that
the plan took, and the test or run that now covers it. A figure names the run
that made it. The figures of the first two sections are from the schematic
(transistors with estimated wire loads), made before the core was drawn, and
those of the third section from the extracted core. Where nothing covers a
finding yet, the table says so.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 1
     - The 3f output was computed with the differential tank resistance, so
       the gain row failed even at typical.
     - tt, 28 GHz, 2 mA of tail gave about -4 dB at 0 dBm.
     - serious
     - V3 = 0.42 I_tail Q_eff w L_side, inputs terminated in 100 ohm, gm1
       tail 5 mA per channel held flat over temperature, gain budgeted midway
       between codes.
     - Rows ``function_typical``, ``function`` and ``gain_3f`` (band bench at
       0 dBm on every point). ``function_typical`` and ``function`` are met
       on the extracted core (11.49 dB worst). ``gain_3f`` misses at slow,
       29.5 GHz (2.82 dB), where the band bench keeps the code whose
       flatness misses by less, and at slow, 26 GHz (2.91 dB). Listed.
   * - 2
     - Unterminated inputs forward-bias the input pair's base-collector
       junction at the slow corner.
     - slow, 1.14 V, -40 C, 0 dBm: V_BC 0.46 to 0.55 V.
     - serious
     - 100 ohm termination with vb1 at its centre tap, V_BC budget +0.4 V.
     - The band bench prints ``vbc_max_v`` at 0 dBm on every point and
       corner. The largest is 0.47 V at slow, 28 GHz on the extracted core,
       over the 0.4 V budget, which no row judges. Listed.
       ``make crossings`` keeps the crossings in ``runs/crossings.md``.
   * - 3
     - The bank did not cover the band at the corners, and binary weights
       left suppression under 25 dB between codes.
     - 30 GHz 7 dB down at slow. 29.5 GHz at tt 1.8 % off a code.
     - serious
     - Codes from 24.7 to 31.4 GHz at tt with non-binary weights, Q_eff of
       at least 28 at the operating swing.
     - Rows ``gain_3f`` and ``suppression`` on nine points and three
       corners. Every function, band and regen run prints the AC centre of
       each code (``codeN_fpeak_ghz``). Both rows are met in the sign-off run of the trap
       revision, with the trap doing the suppression.
   * - 4
     - One gm2 current cannot hold gm2 R on every code.
     - gm2 R of 1.2 at code 0 at fast, or Q_eff of 12 at code 7 at slow.
     - serious
     - gm2 tail legs switched by band[2:0] in he_bias.
     - Rows ``stability`` (regen bench, loop gain of every code) and
       ``ringdown`` (every code and corner).
   * - 5
     - The gm2 R window was narrower than its corner spread, and the
       ring-down ceiling contradicted itself.
     - re of npn13G2 moves by 27 % with the hbt corner.
     - serious
     - Small-signal Q_eff of at most 65 at fast, base divider instead of
       rppd degeneration, PTAT gm2 tail.
     - Rows ``ringdown`` and ``stability``. The design notes hold the window
       table of every code at tt, slow and fast from the ``signoff run``.
   * - 6
     - The I/Q phase budget did not close against 16 samples at three
       corners.
     - sigma of 1.3 to 1.7 deg against a 3 deg limit.
     - serious
     - sigma_phi = w Z sigma_C, Z of at most 136 ohm, devices as Nx = 1
       instances, mixer replica on nominal models, phase row named as the
       one at risk.
     - Row ``phase_error`` (16 samples at each corner). The 16-sample run at
       tt and the contributor breakdown are in the design notes.
   * - 7
     - The power figure did not measure Emmlox.
     - The collector current enters through the bench inductors, so the vcc
       pin read 0.4 mW.
     - moderate
     - Power = vdd (vcc pin + tank inductor DC + iptat), the mixer replicas on
       their own source.
     - Row ``power``. The function bench prints the three parts, and the
       README shows them.
   * - 8
     - The phase-error sign came from an unwrapped difference.
     - phi1,I = -135 deg read 180 deg for a perfect pair.
     - moderate
     - s = sign(wrap180(phi1,I - phi1,Q)), and the tool fails more than 10 deg
       away from quadrature or without a fundamental.
     - tcltest cases at -95 and -135 deg, with and without a 2 deg skew, and
       the in-phase case, which must fail (``tests/harmonics.test``).
   * - 9
     - The CPU ceilings contradicted the 30-minute CI aim, and the search for
       the best code was unbounded.
     - 110 runs at 60 s, and 24 transients per band run.
     - moderate
     - A table of runs per bench, best code by AC and then two transients.
     - The CPU time of each bench at tt is in the design notes. The per-run
       budget is replaced by the 180 CPU-minutes of a whole sign-off, which
       the trap revision meets at 167.

Second review of the plan
-------------------------

These cases were found by reading the plan after the first review. Each was
checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 22 22

   * - #
     - Case
     - Result
     - Fix or status
     - Covered by
   * - 1
     - gm2 cannot hold Q_eff at slow without oscillating at fast within
       21 mW.
     - Holds at tt already. In one-channel scratch runs with ideal tail
       sources (28 GHz, 0 dBm), Q_eff at the swing is 24 with a 3 mA gm2
       tail and 31 with 5 mA, and 5 mA costs about 24.6 mW. The tank loss
       current at 0.29 V is about 6.3 mA, of which gm1 gives 2.1 mA. In the
       ``signoff run`` the gm2 R of code 0 reaches 0.92 at fast and gain
       falls to -0.16 dB at slow, 26 GHz.
     - Fixed by the series trap of the third revision, reviewed in the next
       section.
     - Rows ``gain_3f`` and ``suppression`` at slow, ``stability`` and
       ``ringdown`` at fast.
   * - 2
     - Power is measured only at 28 GHz, while the low-frequency codes draw
       more.
     - Holds. With gm2 steps of 0.16 mA, code 7 drew 21.13 mW at tt while
       the chosen code drew 19.7 mW (function bench, ``signoff sim`` at
       tt).
     - Fixed. The function bench reports the largest power over the eight
       codes, and the gm2 step is 0.14 mA.
     - Row ``power``.
   * - 3
     - The I/Q phase row is run at one frequency and level that are not the
       worst.
     - Holds. Over the 16 samples at tt of the ``signoff run``, the code
       nearest 30 GHz at -10 dBm gives a sigma of 1.95 deg against 1.34 deg
       at 28 GHz and -5 dBm, and both samples over 3 deg at slow come from
       that transient.
     - Fixed in the bench. Each run adds a transient at -10 dBm on the code
       nearest 30 GHz, and ``phase_error_deg`` is the larger of the two.
     - Row ``phase_error``.
   * - 4
     - The gm1 tail budget uses the required minimum as its typical value.
     - Holds. The bias bench reads 5.01 mA at tt and 4.59 mA at slow.
     - Fixed. The project's own row ``gm1_tail`` (at least 5 mA at every
       corner) reads 5.31 mA at slow on the extracted bias block
       (clean-clone CI of ad4f377).
     - Row ``gm1_tail`` (bias bench).

Review of the first cut and the third revision
----------------------------------------------

The first transistor cut was read as at a design review, and its four missed
rows led to the third revision of the plan: a series trap at the fundamental
across each tank. That revision was reviewed by hand by one reviewer who had
no part in it. Findings 1 to 3 come from the first cut, 4 to 9 from the
reviewer. The figures in the last column are from the extracted core and
bias block in the sign-off run that ``doc/design_notes.rst`` names.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 8 22 22

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - 1
     - The ring-down row passed only because Gear-2 damps the tank
       numerically at the deck's 2 ps step.
     - fast, code 0: 3.03 ns at a 2 ps step, a decay with Q_eff near 124 at
       0.2 ps.
     - serious
     - Every transient that judges gain, Q or ring-down steps at 0.5 ps at
       most. With the trap the plain tank Q is lower and gm2 R is held flat
       over the codes.
     - Row ``ringdown`` at every code and corner, now at a 0.5 ps step:
       1.82 ns worst (fast, code 0).
   * - 2
     - Suppression from the tank alone needs a Q_eff at the swing that
       21 mW cannot buy.
     - tt: 22.95 dB worst, slow 26 GHz: 20.7 dB.
     - serious
     - Series trap across each tank (he_trap, trap inductor outside the
       core).
     - Rows ``suppression`` and ``suppression_stretch`` at nine points and
       three corners: 30.1 dB worst (slow, 29.5 GHz), so the stretch row
       misses there.
   * - 3
     - The power row was estimated, not measured, on the hungriest code.
     - Operating-point differences were added to the chosen code's
       transient.
     - moderate
     - The function bench runs a transient with input applied on the code
       with the largest supply current and measures the vcc pin, tank
       inductor, trap inductor and PTAT parts.
     - Row ``power``, with ``power_trap_mw`` printed beside the other
       parts: 19.92 mW at tt.
   * - 4
     - Gain at 0 dBm between codes at slow did not close at the study's
       currents.
     - slow, 26.7 GHz: 0.7 dB at a 5 mA tail.
     - serious
     - A 6 mA gm1 tail on eight Nx = 1 per side, and gm2 R held near 0.55
       on every code by four gm2 devices per side and wider code steps.
     - Row ``gain_3f`` at 0 dBm on nine points and three corners. It misses
       at slow, 29.5 GHz (2.82 dB), where the band bench keeps code 0
       because both candidates miss flatness, and code 1 would give about
       9.4 dB, and at slow, 26 GHz (2.91 dB), since the gm1 tail was trimmed
       for the power. Listed, with the crossings in ``runs/crossings.md``.
   * - 5
     - A PTAT tail does not hold gm2 R, because r_e of the Nx = 1 device
       moves with the corner.
     - A 35 % spread of the degenerated transconductance.
     - serious
     - The gm2 tail mixes the PTAT rail with a flat VBE/rppd rail, which
       holds the degenerated transconductance of one device within 1.5 %
       at slow and fast. The slow-process, hot crossing falls 22 %, which
       the crossings record shows.
     - Rows ``stability`` (0.60 worst) and ``ringdown``, the window table in
       the design notes, ``make crossings``.
   * - 6
     - The gm1 collectors set a floor under the phase sigma.
     - sigma_C of at least 0.58 fF with three gm1 and one gm2 Nx = 1 per
       side.
     - serious
     - Counted. Eight gm1 devices per side are needed for the flatness row,
       so the phase budget is met, where it is met, by a lower tank
       impedance rather than by fewer devices.
     - Row ``phase_error``, which misses (5.20 deg worst, 7 of 48 samples
       over 3 deg). ``make phase-split`` split the sigma by device group on
       the schematic of the circuit before the bank was re-centred on the
       extracted core: gm2 1.94 deg rms and gm1 1.55 deg rms of 2.58 deg,
       every other group under 0.3 deg (``runs/phase_split.md``). Three
       attempts with fewer devices are in ``runs/phase_attempts.md``.
   * - 7
     - The phase budget left out the I-to-Q mismatch of Q_eff, which
       dominates between codes.
     - tt, 30 GHz, halfway between codes: 1.76 deg from that term alone.
     - serious
     - Each phase sample also runs -10 dBm halfway between the two codes
       nearest 30 GHz, and gm2 R is held flat and low over the codes.
     - Row ``phase_error`` (``phase_error_between_deg`` in every run).
   * - 8
     - The trap notch sat inside the band, and its depth at slow was below
       the plan's figure.
     - 8.48 GHz at slow, N = 7.4 dB at 10 GHz.
     - moderate
     - Measured, the depth is far larger than the hand figure, because the
       tank's own impedance at the fundamental is high. The regen bench
       prints the smallest depth over 8.67 to 10 GHz on codes 0 and 7.
     - ``trap_depth_db`` of the regen bench at every corner (31.6 dB
       worst), rows ``suppression`` and ``suppression_stretch``.
   * - 9
     - The CPU target did not add up to the 30-minute CI aim.
     - About 208 CPU-minutes of transient before layout checks.
     - moderate
     - The bias block went from 114 to 31 MOS devices (the four tail sinks
       now sit in the channels). The function and band transients step at
       0.5 ps and run 2.2 ns, the ring-down record ends 3.1 ns after removal
       once the output has died out, and the extracted core is simulated
       with each multi-finger MOS as one device.
     - Each bench's CPU time in the design notes and the README. The whole
       ``.ci/run`` with the model, the control logic's flow and four faults
       took 151.3 CPU-minutes on a clean clone of 8ebe0e4, within the
       180 CPU-minute budget.
   * - 10
     - The model was judged at one point near a code's centre.
     - tt, 28 GHz, -5 dBm, code 3: 2.66 dB low.
     - serious
     - Four check points, and the tank's drive-dependent centre and gm2
       compression from a run under drive.
     - Row ``model_agreement``, 0.58 dB worst (make model-maps).
   * - 11
     - The power was read at -5 dBm only.
     - tt, code 7, 28 GHz, 0 dBm: 21.89 mW.
     - minor
     - 6 pF on each gm1 sink gate, so that the drive lifts the gate less,
       and the gm1 tail trimmed from 5.75 to 5.55 mA.
     - Row ``power_full_drive``, 20.69 mW (``runs/power_attempts.md``).
