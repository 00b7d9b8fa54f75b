Design notes
============

These notes keep what the first transistor cut of Emmlox taught: the operating
point that was chosen, each design failure with its cause and fix, and the
early figures that later work builds on. Every figure names the run that made
it. All of them are from the schematic (transistors with estimated wire
loads), because no block is drawn yet.

Operating point at typical
--------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Choice
     - Reason
   * - he_input
     - 2 pF cap_cmim coupling, 2 x 50 ohm rppd termination centred on vb1,
       two npn13G2 Nx = 1 per side
     - Two instances per side share 5 mA at full switch and average two
       mismatch draws.
   * - he_regen
     - two npn13G2 Nx = 1 per side, bases fed from the opposite tank through
       a 55 fF / 25 fF cap_cmim divider (k about 0.5), 10 kohm rppd base feeds
     - A divider with 96 fF on top gave a small-signal Q_eff of 110 at code 3
       (see below).
   * - he_bank
     - 0.15 pF fixed across the tank, three switched branches of 164, 342 and
       712 fF per side, sg13_lv switches of 315, 658 and 1370 um
     - Each switch's off capacitance equals its series capacitance. A closed
       branch Q near 32 is estimated from the switch's own AC run (700 ohm um
       on, 0.52 fF/um off at 28 GHz).
   * - he_bias
     - gm1 tails 5.0 mA (PTAT plus VBE/rppd), gm2 tails 2.4 mA plus 0.14 mA
       per code step (PTAT), vb1 from an npn replica behind a PMOS regulator
     - The gm2 step is the largest that holds 21 mW on code 7.
   * - bench tank
     - 26 pH per side, Q = 12 at 28 GHz
     - Set by the I/Q phase budget (Emmlox architecture, Budgets, equation 4).

Design failures
---------------

Bank branches with small switches
   The first bank sized each switch for an off capacitance of half its series
   capacitance, for a closed branch Q near 16 by the same estimate. In
   one-channel scratch AC runs with ideal tail sources, the tank at code 3
   read 85 ohm differential against 110 ohm for the inductors alone. The
   switches were doubled, so the off capacitance equals the series
   capacitance. The bank Q at code 7 is now 37 (scratch AC run of he_bank
   alone at 28 GHz), and the tank reads 91 ohm at code 3 in the same
   one-channel runs. The bank remains the largest
   loss after the inductors at the low codes.

Divider too strong in the regenerative pair
   With 96 fF on top of the gm2 base divider, a 4 mA tail gave a small-signal
   Q_eff of 110 at code 3 for a Q_eff of 29 at the 0 dBm swing, so ring-down
   and stability had no margin. The top capacitor was cut to 55 fF. A 5 mA
   tail then gives 45 and 31 (one-channel scratch runs with ideal tail
   sources, tt, 28 GHz, 0 dBm).

Q_eff at the operating swing costs more current than the power limit allows
   In one-channel scratch transients with ideal tail sources (code 3, 28 GHz,
   0 dBm), the plain tank gave 0.091 V of 3f from the 5 mA gm1 pair, a tank
   resistance of about 46 ohm per side. The tank loss current at the required
   0.29 V of 3f is then about 6.3 mA, of which the gm1 pair supplies 2.1 mA. The gm2 pair must
   supply the rest while staying near linear, which takes about 5 mA per
   channel for Q_eff = 30 in the same runs and puts the core near 24.6 mW. The low-frequency
   codes need more, because the bank loss halves the tank resistance from
   code 0 to code 7. Within 21 mW the gm2 tail runs from 2.4 to 3.4 mA, and
   Q_eff at the swing stays near 20 to 25 in those runs. This is why suppression misses
   25 dB at tt. The fix needs an architecture change (the emitter trap in
   Emmlox architecture, Budgets, or another way to cut the tank loss or the required Q_eff), which
   must pass its own design review first. The row stays in the pending list.

Power above the limit on code 7
   With gm2 steps of 0.16 mA the function bench read 19.7 mW on code 3 and
   21.13 mW on code 7 (``signoff sim`` at tt). The step was cut to 0.14 mA,
   which gives 20.82 mW on code 7 in the ``signoff run``.

Flatness over the input range
   The 3f output rose from 0.14 V at -10 dBm to 0.25 V at 0 dBm at 28 GHz, a
   spread of 5.2 dB (band bench by ``signoff sim`` at tt, and the same
   figure in the ``signoff run``). The emitter resistance of the Nx = 1
   input devices, about 14 ohm per side with two in parallel, keeps the pair
   nearly linear up to about 0.24 V of differential drive, so it does not
   switch at -10 dBm. Two trials did not close it: two Nx = 2 devices per
   side gave 4.3 dB, and three Nx = 1 devices per side gave 4.5 dB at 28 GHz (band
   bench at tt, 26 and 28 GHz, scratch copies). Both add collector
   capacitance, which costs I/Q phase, so the first cut keeps two Nx = 1
   devices and the row stays open.

Code choice by AC alone
   Choosing the band bench's code by the largest small-signal response at
   fout (``signoff sim`` at tt on a trial copy of the deck) picked code 2 at
   29.5 GHz, with 22.3 dB of suppression and 6.2 dB of
   flatness. The transient comparison picks code 1, with 24.6 dB and 4.7 dB,
   because compression of the gm2 pair moves the tuning. The band bench now
   compares the two codes at 0 dBm by transient whenever fout lies more than
   a quarter of a code step from the nearest AC peak.

gm1 tail low at slow
   The bias bench reads 5.01 mA at tt, 4.59 mA at slow and 5.48 mA at fast.
   Over temperature alone the tail holds within 0.1 % (``make bias-dc``), but
   two thirds of its reference is VBE over rppd, so the rppd corner goes
   almost straight into the tail. The second review asked for a typical tail
   of the minimum over 0.9, which would cost about 1.2 mW that the power row
   does not have. The row ``gm1_tail`` stays open.

I/Q phase over 3 deg at slow
   Two of the 16 samples at slow read 3.02 and 3.19 deg, both on the code
   nearest 30 GHz at -10 dBm. The spread comes from the gm2 pair (see the
   early measurements below). The row stays open for the corner and mismatch
   work.

gm2·R window
------------

The table gives the small-signal gm2 R of each code from the regen bench, and
the small-signal Q_eff from the 3 dB width of the function bench's AC
response. Both come from the ``signoff run`` whose figures the README shows.

.. list-table::
   :header-rows: 1

   * - Code
     - Plain tank peak at tt (GHz)
     - gm2 R at tt
     - gm2 R at slow
     - gm2 R at fast
     - Small-signal Q_eff at tt
     - Small-signal Q_eff at fast
   * - 0
     - 31.79
     - 0.792
     - 0.665
     - 0.919
     - 53.8
     - 117.9
   * - 1
     - 30.47
     - 0.718
     - 0.596
     - 0.839
     - 37.8
     - 67.2
   * - 2
     - 29.21
     - 0.655
     - 0.538
     - 0.770
     - 29.3
     - 44.7
   * - 3
     - 28.19
     - 0.614
     - 0.502
     - 0.725
     - 25.0
     - 36.0
   * - 4
     - 27.03
     - 0.561
     - 0.455
     - 0.665
     - 20.4
     - 27.5
   * - 5
     - 26.21
     - 0.536
     - 0.433
     - 0.638
     - 18.7
     - 24.8
   * - 6
     - 25.39
     - 0.512
     - 0.411
     - 0.611
     - 17.2
     - 22.3
   * - 7
     - 24.71
     - 0.494
     - 0.396
     - 0.591
     - 16.1
     - 20.6

The window is wide at the high-frequency codes and narrow at the low ones.
At fast, code 0 reaches 0.92 and a small-signal Q_eff of 118, above the 65
that Emmlox architecture (Budgets, equation 5) sets for ring-down. The ring-down bench still reads 3.03 ns on
that code, faster than a Q of 118 would allow, so the tank decays with a
lower Q once the input is removed than this AC figure shows. The cause is not
traced yet. At slow, codes 4 to 7 sit between 0.40 and 0.46, which is why
gain and suppression fall at the low end of the band there.

Early measurements
------------------

I/Q phase error with mismatch
   The function bench ran with 16 mismatch samples at each corner in that
   ``signoff run``. Each sample reports the larger of two errors, one at
   28 GHz and -5 dBm on the chosen code, and one at -10 dBm on the code
   nearest 30 GHz at its own centre. The sigma below comes from the signed
   errors, which were recomputed from the samples' waveforms with the same
   Fourier integral.

   .. list-table::
      :header-rows: 1

      * - Corner
        - sigma at 28 GHz (deg)
        - sigma near 30 GHz, -10 dBm (deg)
        - worst sample (deg)
        - samples over 3 deg
      * - tt
        - 1.34
        - 1.95
        - 2.98
        - 0
      * - slow
        - 1.46
        - 2.13
        - 3.19
        - 2
      * - fast
        - 1.07
        - 1.88
        - 2.76
        - 0

   The 16 samples at tt read 2.34, 0.83, 2.55, 2.70, 1.82, 2.34, 1.07,
   0.31, 2.87, 0.37, 2.98, 2.32, 0.59, 2.50, 1.42 and 1.06 deg, in seed
   order. Emmlox architecture (Budgets, equation 4) targets a sigma of
   1.1 deg.

   The contributors were found with scratch decks that are not kept in the
   project. They ran both channels at tt with ideal tail sources, at an
   earlier operating point with a 5 mA gm2 tail, on code 3 at 28 GHz and
   -5 dBm. With every device family mismatched, 16 seeds gave a sigma of
   1.68 deg. With the kit's mismatch libraries turned on for one family at a
   time, 8 seeds each, HBT mismatch gave 1.9 deg, cap_cmim 0.39 deg, MOS
   0.06 deg and rppd 0.01 deg. With HBT mismatch on one pair at a time, the
   gm2 pair gave 1.5 deg and the gm1 pair 0.46 deg. A single-device trial
   with nominal models at the same point explains why. A 10 % larger area on one gm2 device
   moved the I/Q phase by 0.49 deg, and on one gm1 device by 0.20 deg.
   0.26 fF added at one collector (10 % of an Nx = 1 collector) moved it by
   0.23 deg, and 1.5 fF at one gm2 base (10 % of its base capacitance) by
   0.24 deg. The kit's area factor scales every junction capacitance of an
   instance, so the gm2 devices move the tank twice, once at the collector
   and once through the base divider. Moving gm2 to two Nx = 2 or four
   Nx = 1 devices per side did not lower the sigma in these trials. Both
   also raised the 3f output, a sign of a higher Q_eff, so the two trials do
   not isolate the device count.

CPU time
   Each bench was run once at tt by ``signoff sim``, five at a time on the
   8-core machine. Repeats under the same load differed by about 20 %. A transient of 3 ns of both channels costs 30 to 35 s,
   most of it in evaluating the bias block's 114 MOS devices. The function
   and band runs are over the 60 s budget of Emmlox architecture (Benches and rows),
   which is listed as pending.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Runs at tt
        - CPU (s)
      * - function
        - eight AC sweeps, two transients
        - 96
      * - band (29.5 GHz)
        - eight AC sweeps, four transients
        - 158
      * - ringdown (code 0)
        - one AC sweep, one 7.5 ns transient
        - 54
      * - regen
        - three AC sweeps per code
        - 27
      * - bias
        - one 2 us transient of he_bias
        - 9

   The whole ``signoff run`` took 21 minutes on 8 cores, 158 CPU minutes.
