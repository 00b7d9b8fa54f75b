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
     - A divider with 80 fF on top gave a small-signal Q_eff of 110 at code 3
       (see below).
   * - he_bank
     - 0.15 pF fixed across the tank, three switched branches of 164, 342 and
       712 fF per side, sg13_lv switches of 315, 658 and 1370 um
     - Each switch's off capacitance equals its series capacitance, which
       gives a closed branch Q near 32.
   * - he_bias
     - gm1 tails 5.0 mA (PTAT plus VBE/rppd), gm2 tails 2.4 mA plus 0.14 mA
       per code step (PTAT), vb1 from an npn replica behind a PMOS regulator
     - The gm2 step is the largest that holds 21 mW on code 7.
   * - bench tank
     - 26 pH per side, Q = 12 at 28 GHz
     - Set by the phase budget of the plan.

Design failures
---------------

Bank branches with small switches
   The first bank sized each switch for an off capacitance of half its series
   capacitance. Its closed branches had a Q near 16, and the tank at code 3
   read 85 ohm differential against 110 ohm for the inductors alone. The
   switches were doubled, so the off capacitance equals the series
   capacitance. The bank Q at code 7 is now 37 (AC run of he_bank alone at
   28 GHz), and the tank reads 91 ohm at code 3. The bank remains the largest
   loss after the inductors at the low codes.

Divider too strong in the regenerative pair
   With 80 fF on top of the gm2 base divider, a 4 mA tail gave a small-signal
   Q_eff of 110 at code 3 for a Q_eff of 29 at the 0 dBm swing, so ring-down
   and stability had no margin. The top capacitor was cut to 55 fF. A 5 mA
   tail then gives 45 and 31 (one-channel scratch runs with ideal tail
   sources, tt, 28 GHz, 0 dBm).

Q_eff at the operating swing costs more current than the power limit allows
   At 28 GHz and 0 dBm the tank loss current at the required 0.29 V of 3f is
   about 6.3 mA, of which the 5 mA gm1 pair supplies 2.1 mA. The gm2 pair must
   supply the rest while staying near linear, which takes about 5 mA per
   channel for Q_eff = 30 and puts the core near 24.6 mW. The low-frequency
   codes need more, because the bank loss halves the tank resistance from
   code 0 to code 7. Within 21 mW the gm2 tail runs from 2.4 to 3.4 mA, and
   Q_eff at the swing stays near 20 to 25. This is why suppression misses
   25 dB at tt. The fix needs an architecture change (the emitter trap of the
   plan, or another way to cut the tank loss or the required Q_eff), which
   must pass its own design review first. The row stays in the pending list.

Power above the limit on code 7
   With gm2 steps of 0.16 mA the function bench read 19.7 mW on code 3 and
   21.13 mW on code 7. The step was cut to 0.14 mA, which gives 20.82 mW on
   code 7 (function bench, tt).

Flatness over the input range
   The 3f output rose from 0.14 V at -10 dBm to 0.25 V at 0 dBm at 28 GHz, a
   spread of 5.2 dB (band bench, tt). The emitter resistance of the Nx = 1
   input devices, about 14 ohm per side with two in parallel, keeps the pair
   nearly linear up to about 0.24 V of differential drive, so it does not
   switch at -10 dBm. Two trials did not close it: two Nx = 2 devices per
   side gave 4.3 dB, and three Nx = 1 devices per side gave 4.5 dB (band
   bench at tt, 26 and 28 GHz, scratch copies). Both add collector
   capacitance, which costs I/Q phase, so the first cut keeps two Nx = 1
   devices and the row stays open.

Code choice by AC alone
   Choosing the band bench's code by the largest small-signal response at
   fout picked code 2 at 29.5 GHz, with 22.3 dB of suppression and 6.2 dB of
   flatness. The transient comparison picks code 1, with 24.6 dB and 4.7 dB,
   because compression of the gm2 pair moves the tuning. The band bench now
   compares the two codes at 0 dBm by transient whenever fout lies more than
   a quarter of a code step from the nearest AC peak.

gm2·R window at typical
-----------------------

Small-signal gm2·R of each code from the regen bench at tt, with the AC
centre of the plain tank and of the enhanced one (function bench, tt).

REGEN_TABLE

Early measurements
------------------

I/Q phase error with mismatch
   RUN_PHASE

CPU time
   CPU_TABLE
