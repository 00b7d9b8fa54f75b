Design notes
============

These notes keep what the design of Emmlox taught: the equations that size
it, the operating point that was chosen, each design failure with its cause
and fix, and the trials behind the rows that are still open. Every figure
names the run that made it. The locked rows run on the extracted core and
bias block (see the extracted netlist below), so every figure of the present
design comes from the extracted layout unless it says that it comes from the
schematic, which carries wire loads estimated from the extraction. A figure
that names no other run comes from the sign-off run: the ``signoff run``
that ``.ci/run`` made on a clean clone of commit ad4f377, whose circuits
and layout are those of the present design. The tables of the band and
flatness sections give the run of f1cc3c0, before the gm1 sink gates moved
to 6 pF and the gm1 tail to 5.55 mA (see power at full drive), and say so.
The trials
of earlier sections ran on the schematic of their time, as each says.

Budget equations
----------------

A switched pair with tail current I_tail puts a differential 3f current of
(4/3 pi) I_tail into the tank. Across one side's impedance
Z = Q_eff w L_eq it develops V3 = 0.42 I_tail Z, where L_eq is the tank
inductor in parallel with the trap branch at 3f (the trap branch is
inductive there and carries most of the tank's inductive current), and
Q_eff = Q_t / (1 - g) with Q_t the plain tank's Q and g the small-signal
gm2 R.

Band coverage
   The cap corners move every code by about -4.7 % (slow) and +5.4 % (fast),
   so the codes must span about 24.7 to 31.4 GHz at tt to cover 26 to 30 GHz
   at every corner. Eight codes spaced evenly in frequency are 3.5 % apart,
   and halfway between two codes the tank is detuned by 1.75 %, which costs
   10 log(1 + (0.035 Q_eff)^2) of 3f output.

Suppression
   At the output the fundamental current of a switched pair is three times
   its 3f current. The trap shorts the fundamental: with N the trap's depth,
   ``20 log(|Z_tank(f)| / |Z_tank || Z_trap(f)|)``, the suppression is
   20 log(0.89 Q_eff) - 10 log(1 + (0.035 Q_eff)^2) + N at a between-code
   point. N must hold over 8.67 to 10 GHz at both cap corners, because the
   trap's series resonance moves with the MIM corner.

Gain
   At 0 dBm the terminated pins carry 0.141 V of 3f, so 3 dB of gain needs
   V3 of at least 0.2 V at every between-code point and corner. The binding
   case is 26 GHz at slow, where the bank loss is largest and Q_eff lowest.

I/Q phase
   Two terms add as squares. The capacitive term is w Z sigma_C, with sigma_C
   the random capacitance per tank node. Each npn13G2 instance carries one
   area draw (sigma 10 %) that scales its 2.6 fF of collector capacitance,
   so N devices on a node give at least sqrt(N) 0.26 fF, and a gm2 device
   counts again through its base divider. The Q_eff term is
   [2 Q_eff d / (1 + (2 Q_eff d)^2)] [g / (1 - g)] sigma_g, with d the
   detuning from the code centre and sigma_g the I-to-Q spread of gm2's
   degenerated transconductance. It vanishes at a code centre and peaks
   between codes. Sixteen samples at each of three corners all stay under
   3 deg with a probability of about 0.74 when sigma is 1.1 deg, which is
   the target at the worst point: -10 dBm near 30 GHz, where Z and Q_eff are
   highest.

Flatness
   The 3f output at -10 dBm must lie within 4 dB of that at 0 dBm. The gm1
   pair must switch on 0.141 V of differential fundamental at -10 dBm,
   against about 4 V_T plus I_tail r_E, and gm2 compresses at 0 dBm, which
   lowers Q_eff at the larger swing and flattens the output. Incomplete
   switching at -10 dBm, excess charge current at 0 dBm and a collector
   capacitance that falls as the pair switches all widen the spread.

Ring-down
   The envelope decays with tau = Q_eff / (pi f). From 0.4 V to 1 mV in 5 ns
   allows a small-signal Q_eff of about 65 at 26 GHz and 75 at 30 GHz, so
   each code's fast bound is g of at most 1 - Q_t / 65.

Stability
   The degenerated transconductance gm / (1 + gm r_e) of an Nx = 1 device
   sets g. r_e of one Nx = 1 is about 28.5 ohm at tt, 40 ohm at slow and
   19 ohm at fast, so a PTAT tail alone spreads g by 35 % over the corners.
   The bias block holds the degenerated value instead, and the band legs hold
   g flat over the codes.

Supply power
   Both channels draw P = vdd (2 I_1(a) + 2 I_2(code) + I_bias), where
   I_2 grows with the code and code 7 draws most. The gm1 tail I_1 follows
   the drive, because the pair's emitters follow the higher base and lift
   the tail node by up to 2a/pi, a being the fundamental's peak at each
   base. The sink's output resistance r_o turns
   that rise dV into a lasting dI = dV / r_o, and its gate-drain
   capacitance lifts its gate by C_gd dV / C_G when the drive starts, which
   decays with a tau of the order of (1/g_m,master + R_f/2) C_G,total, R_f
   being the 5 kohm gate filter resistor. With 1 pF on each gate, at tt on
   code 7 and 0 dBm, dV = 0.116 V, dI = 0.48 mA per sink (8 %), the gate
   rose by 7 mV and tau was about 20 ns, so a reading 1.5 ns after the
   drive starts lay about 1 mW above the settled power. The 6 pF of the
   present design cut the lift to about a third, and the power row is judged
   on that early reading, which bounds the settled power from above.

Operating point at typical
--------------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Choice
     - Reason
   * - he_input
     - 2 pF cap_cmim coupling, 2 x 50 ohm rppd termination centred on vb1,
       eight npn13G2 Nx = 1 per side, the gm1 tail sink (he_sink, 160
       fingers of 2.5 um by 0.3 um)
     - Eight devices lower the pair's emitter resistance so that it switches
       on the -10 dBm drive (see the flatness trials). The sink sits beside
       the pair, so the tail node stays small.
   * - he_regen
     - four npn13G2 Nx = 1 per side, bases fed from the opposite tank through
       a 96 fF / 24 fF cap_cmim divider, 10 kohm rppd base feeds, the gm2
       tail sink (he_sink, 70 fingers)
     - Four devices degenerate less than two, so g follows the tail current
       on every code, and the stronger divider compresses gm2 at 0 dBm.
   * - he_bank
     - 38 fF fixed across the tank, three switched branches of 99, 192 and
       386 fF per side with sg13_lv switches of 256, 512 and 1024 um (4 um
       fingers)
     - Sized on the extracted core so that code 0 stays above 30.5 GHz at
       slow and code 7 below 25.5 GHz at fast (see the bank trials). The
       codes sit at 31.6 to 24.2 GHz at tt (regen bench, sign-off run,
       extracted).
   * - he_trap
     - two 55.2 um cap_cmim per side, 9.14 pF per side, bottom plates on the
       trap nodes
     - 35 pH per side of trap inductor resonates with it at 8.9 GHz.
   * - he_bias
     - gm1 tails 5.55 mA from a flat VBE/rppd rail, gm2 tails 1.07 mA plus
       legs of 0.143, 0.286 and 0.75 mA switched by band0 to band2 from a
       PTAT and flat mix, vb1 from a shunt-regulated npn replica, the sink
       masters and their filtered gates (6 pF on each gm1 gate), 31 MOS
       devices
     - The flat gm1 tail holds the gain over temperature, the mix holds the
       degenerated gm2 transconductance over the corners, and the lean block
       cuts the transient CPU. The MSB leg lifts g on the low codes, where
       the bank's loss is largest.
   * - bench inductors
     - tank 148.6 pH per side (Q 12 at 28 GHz), trap 35 pH per side (Q 12 at
       9.33 GHz, 20 at 28 GHz)
     - The trap branch carries most of the tank's inductive current at 3f, so
       its Q at 28 GHz sets the tank loss.

The wire loads of the schematic come from the extraction of the drawn
core (``layout/node_caps.py``): 80 fF per tank node, 68 fF per trap node,
40 fF per gm1 base, 20 fF per gm2 base, 68 fF on the gm1 tail and 32 fF on
the gm2 tail, and 75 to 96 fF to ground on each switch node with 17 to
59 fF across each open switch. The schematic serves the trials and the
schematic column of the README. The locked rows run on the extraction.

The extracted netlist
---------------------

The locked rows run on the drawn core. ``make pex`` extracts the core and
the bias block with ``signoff extract`` (Magic, capacitance only) and passes
each netlist through ``layout/pex_netlist.py``, which makes three changes.

Fingers joined into devices
   Magic writes every finger of a MOS as a device of its own. The script
   joins the fingers that share their four nets and length into one device
   with ng fingers and the summed widths, areas and perimeters, which is how
   the schematic and the kit's multi-finger model describe them. The kit's
   model divides the outer fringe capacitance by ng, so the two forms differ.
   In a single-device AC run at 28 GHz (tt, gate at 0 V, pre_layout=0), 256
   separate fingers of 5.7 um read 857 fF at the drain against 567 fF for one
   256-finger device of the same total, and 656 against 365 fF with the
   junctions taken out, so the difference is the gate fringe. The
   schematic's device reads 712 fF (pre_layout=1). On the drawn core before
   the tail sinks moved, finger by finger put code 0 at 27.92 GHz at tt
   against 28.37 GHz joined (regen bench), and took 258 s of CPU for the
   regen bench against 43 s.

Floating nets folded
   Nets that carry only capacitors (unconnected pieces of the bias block,
   each held by a 1e15 ohm resistor) are eliminated node by node, which is
   exact for a capacitor network. Each one otherwise forced gmin stepping in
   every operating point.

Couplings of DC nets grounded (core only)
   A coupling between two DC nets, or from any net to vcc, is moved to
   ground on both sides. The DC nets are the supplies, en, qe_en, iptat, the
   sink gates, the bias block's inner nets and the bank feeds. The band
   lines stay coupled, because they reach the switch gates through nothing
   but wire. With the band lines and vb1 grounded as well, the 0 dBm gain at
   slow, 28 GHz fell from 13.02 to 12.64 dB, while the rule above gave
   12.96 dB and a phase error of 0.461 against 0.462 deg (function bench at
   slow without samples, on the drawn core before the tail sinks moved).

A one-nanosecond transient of the whole core at slow took 13.97 s of CPU
with every coupling kept, 10.44 s on the schematic and 10.71 s with the
couplings under 1 fF grounded, so the couplings, not the devices, set the
extra cost. The bias bench runs the bias block's own extraction
(``build/layout/he_bias_pex.spice``) with every coupling kept.

Bank on the extracted core
--------------------------

With the tail sinks beside their pairs and the switch strips apart, the
drawn bank with switches at 0.55 of their old width (2.9 to 3.1 um fingers)
covered the band, but its code steps ran from 2.6 to 6.6 % and its Q_eff at
code 7 fell to 16.7. The 0 dBm gain then missed at tt, 26 GHz (2.39 dB) and
slow, 26.5 GHz (2.77 dB), and at tt, 30 GHz it read 2.79 dB, because 30 GHz
sat 2.1 % from the nearest code (band bench at the three corners). The trials
below changed the bank in both the schematic and the layout script and ran
the regen bench at tt on the extracted core. A binary bank gives even steps
in 1/f^2, so the steps in frequency fall from the top code to the bottom one.

.. list-table::
   :header-rows: 1

   * - Trial
     - Switch fingers (um)
     - Branch sides (um)
     - Fixed halves (um)
     - Code 0 / code 7 at tt (GHz)
     - Steps, code 0 to 7 (%)
     - Q_eff at code 7
   * - a
     - 3.6
     - 11.2, 16.19, 23.37
     - 2.6
     - 32.55 / 24.19
     - 5.2, 6.2, 3.7, 5.9, 3.2, 3.7, 2.5
     - 18.4
   * - b
     - 3.6
     - 11.8, 15.96, 22.45
     - 3.2
     - 32.33 / 24.40
     - 5.8, 4.9, 4.2, 3.8, 3.8, 3.1, 3.0
     - 19.3
   * - c
     - 3.6
     - 11.6, 15.96, 23.0
     - 3.2
     - 32.24 / 24.20
     - 5.6, 5.2, 4.0, 5.1, 3.6, 3.1, 2.8
     - 18.9
   * - d
     - 3.6
     - 11.49, 15.64, 22.45
     - 3.4
     - 32.29 / 24.51
     - 5.4, 4.8, 4.0, 4.6, 3.6, 3.0, 2.8
     - 19.7
   * - e
     - 3.6
     - 11.49, 15.64, 22.45
     - 4.0
     - 31.84 / 24.34
     - 5.3, 4.7, 3.9, 4.5, 3.5, 2.9, 2.7
     - 19.8
   * - f
     - 3.6
     - 11.49, 15.64, 22.9
     - 4.0
     - 31.75 / 24.14
     - 5.2, 4.6, 3.9, 5.3, 3.4, 2.8, 2.7
     - 19.3
   * - g
     - 3.6
     - 11.49, 16.0, 22.7
     - 4.0
     - 31.73 / 24.12
     - 5.2, 5.2, 3.8, 4.4, 3.4, 3.2, 2.7
     - 19.3
   * - h
     - 4.0
     - 11.49, 16.0, 22.7
     - 4.0
     - 31.29 / 24.11
     - 4.9, 4.9, 3.6, 4.2, 3.3, 3.1, 2.6
     - 21.5
   * - i
     - 4.0
     - 11.49, 16.0, 22.7
     - 3.6
     - 31.58 / 24.23
     - 5.0, 5.0, 3.7, 4.3, 3.3, 3.2, 2.6
     - 21.4

Trials h and i also carry the gm2 MSB leg of 0.75 mA and the gm1 tail of
5.75 mA below. Code 0 must stay at or above 30.5 GHz at slow and code 7 at
or below 25.5 GHz at fast. Trial g gave 30.91 and 25.29 GHz, trial h 30.47
GHz at slow, which misses, and trial i 30.76 and 25.40 GHz, which is the
design.

The band bench on trial g, at the three corners, met the gain everywhere but
at slow, 26 GHz (2.79 dB on code 3, which lies 2.4 % above 26 GHz). Three
changes were tried there, each with ``signoff sim`` of the band bench at
slow, 26 and 27 GHz:

.. list-table::
   :header-rows: 1

   * - Change
     - Gain at slow, 26 GHz (dB)
     - Power at tt (mW), function bench without samples
   * - Trial g as it was
     - 2.79
     - 19.81
   * - gm2 MSB leg from 0.571 to 0.75 mA
     - 2.79 (code 3 still chosen, which the leg does not reach)
     - 20.16
   * - and the gm1 tail from 5.5 to 5.75 mA
     - 2.95
     - 20.70
   * - and the bank of trial i (the sign-off run)
     - 3.00
     - 20.71

The margin at slow, 26 GHz was therefore only a few thousandths of a dB.
The design kept all three changes, at 20.71 mW against the 21 mW limit. The
later trim of the gm1 tail to 5.55 mA for the power at full drive gave that
margin up: slow, 26 GHz reads 2.91 dB in the clean-clone CI of ad4f377.

The trap
--------

The regen bench measures the trap's depth N at the fundamental from the
differential tank impedance with the trap in and out, on code 0 and code 7,
and prints the smallest value over 8.67 to 10 GHz. The figures are from the
sign-off run on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - N on code 0 (dB)
     - N on code 7 (dB)
   * - tt
     - 33.0
     - 44.3
   * - slow
     - 31.6
     - 38.1
   * - fast
     - 31.8
     - 37.8

The trap inductor's Q at 28 GHz sets much of the tank loss at 3f, because the
trap branch carries most of the tank's inductive current there. ``make
trap-q12`` repeats the band bench at tt with that Q lowered from 20 to 12
(a parallel R for Q = 17.2 at 28 GHz beside the series R).

.. list-table::
   :header-rows: 1

   * - fout (GHz)
     - gain, Q 20 (dB)
     - gain, Q 12 (dB)
     - suppression, Q 20 (dB)
     - suppression, Q 12 (dB)
     - flatness, Q 20 (dB)
     - flatness, Q 12 (dB)
   * - 26
     - 6.54
     - 3.99
     - 42.4
     - 38.4
     - 4.02
     - 4.58
   * - 28
     - 8.61
     - 5.54
     - 41.5
     - 37.3
     - 4.27
     - 4.74
   * - 30
     - 8.44
     - 5.96
     - 37.1
     - 33.3
     - 4.06
     - 4.60

The lossier trap costs 2.5 to 3 dB of gain and about 4 dB of suppression,
and widens the flatness spread by about 0.5 dB. Gain and suppression still
hold at tt.

gm2 R window
------------

The small-signal gm2 R (g) of each code comes from the regen bench, and the
small-signal Q_eff from the 3 dB width of the tank's response with gm2 on.

.. list-table::
   :header-rows: 1

   * - Code
     - Plain tank peak at tt (GHz)
     - g at tt
     - g at slow
     - g at fast
     - Q_eff at tt
     - Q_eff at fast
   * - 0
     - 31.58
     - 0.584
     - 0.582
     - 0.601
     - 29.9
     - 32.4
   * - 1
     - 30.07
     - 0.559
     - 0.551
     - 0.575
     - 26.1
     - 28.1
   * - 2
     - 28.65
     - 0.538
     - 0.527
     - 0.554
     - 23.8
     - 25.5
   * - 3
     - 27.63
     - 0.536
     - 0.522
     - 0.553
     - 23.0
     - 24.6
   * - 4
     - 26.51
     - 0.550
     - 0.530
     - 0.568
     - 22.9
     - 24.5
   * - 5
     - 25.65
     - 0.544
     - 0.521
     - 0.562
     - 22.1
     - 23.7
   * - 6
     - 24.87
     - 0.537
     - 0.510
     - 0.556
     - 21.6
     - 23.2
   * - 7
     - 24.23
     - 0.537
     - 0.506
     - 0.558
     - 21.4
     - 23.0

g stays within 0.51 to 0.61 over every code and corner, so the small-signal
Q_eff stays at or under 33, far under the 65 that ring-down allows. The
ring-down bench, at a 0.5 ps step, gives these settle times.

.. list-table::
   :header-rows: 1

   * - Code
     - tt (ns)
     - slow (ns)
     - fast (ns)
   * - 0
     - 1.72
     - 1.65
     - 1.82
   * - 1
     - 1.55
     - 1.47
     - 1.65
   * - 2
     - 1.48
     - 1.40
     - 1.55
   * - 3
     - 1.47
     - 1.38
     - 1.54
   * - 4
     - 1.52
     - 1.42
     - 1.58
   * - 5
     - 1.50
     - 1.39
     - 1.56
   * - 6
     - 1.50
     - 1.39
     - 1.57
   * - 7
     - 1.52
     - 1.39
     - 1.58

Band figures
------------

Each cell gives the chosen code, then gain (dB), suppression (dB) and
flatness (dB), the worst over -10, -5 and 0 dBm, from the sign-off run of
f1cc3c0, before the gm1 tail trim. The clean-clone CI of ad4f377 chose the
same code at every point and reads 2.82 dB of gain at slow, 29.5 GHz,
2.91 dB at slow, 26 GHz, 30.38 dB of suppression at slow, 29.5 GHz and
5.09 dB of flatness at fast, 30 GHz at worst.

.. list-table::
   :header-rows: 1

   * - fout (GHz)
     - tt: code: gain / suppression / flatness
     - slow
     - fast
   * - 26.0
     - 4: 4.35 / 40.1 / 4.15
     - 3: 3.00 / 39.1 / 4.18
     - 6: 6.60 / 36.9 / 4.34
   * - 26.5
     - 4: 6.78 / 42.7 / 4.28
     - 3: 5.66 / 40.1 / 4.05
     - 5: 5.95 / 38.4 / 4.18
   * - 27.0
     - 3: 4.42 / 40.3 / 4.36
     - 2: 3.60 / 36.7 / 4.28
     - 4: 4.71 / 38.7 / 4.40
   * - 27.5
     - 3: 7.15 / 41.5 / 4.34
     - 2: 6.40 / 38.0 / 4.14
     - 4: 7.39 / 42.6 / 4.32
   * - 28.0
     - 2: 5.18 / 38.3 / 4.47
     - 2: 7.96 / 36.7 / 4.60
     - 3: 4.88 / 40.6 / 4.60
   * - 28.5
     - 2: 8.01 / 39.3 / 4.46
     - 1: 5.13 / 34.5 / 4.34
     - 3: 7.68 / 42.9 / 4.45
   * - 29.0
     - 1: 4.05 / 34.1 / 4.84
     - 1: 7.91 / 36.1 / 4.16
     - 2: 5.84 / 39.8 / 4.69
   * - 29.5
     - 1: 6.82 / 36.1 / 4.47
     - 0: 2.97 / 30.1 / 4.54
     - 2: 8.63 / 41.0 / 4.55
   * - 30.0
     - 1: 9.54 / 37.1 / 4.47
     - 0: 5.50 / 32.3 / 4.13
     - 1: 4.92 / 35.6 / 5.02

At slow, 29.5 GHz both candidates miss flatness (4.54 dB on code 0 and
4.62 dB on code 1), so the bench keeps code 0, whose worst margin is the
smaller, and its 0 dBm gain of 2.97 dB misses the gain row. Code 1 there
gives 9.45 dB (the same run's waveforms, read by ``tools/harmonics.tcl``).
The gain row therefore follows the flatness row at that point.

The band bench also prints the input pair's largest base-collector voltage
at 0 dBm. It reaches 0.47 V at slow, 28 GHz, over the 0.4 V budget of the
design. No row judges it, and ``signoff/pending`` lists it.

I/Q phase
---------

Each mismatch sample runs three phase points: 28 GHz at -5 dBm on the chosen
code, -10 dBm at the centre of the code nearest 30 GHz, and -10 dBm halfway
between the two codes nearest 30 GHz. The table gives the signed errors in
degrees of the extracted core, recomputed from the waveforms of the
sign-off run of f1cc3c0, before the gm1 tail trim, with the same Fourier
integral. In the clean-clone CI of ad4f377 the worst sample is 16, with
5.20 deg at slow, and 7 of 48 samples exceed 3 deg. A sample has the same device draws at every
corner, which is why the rows agree across corners.

   .. list-table::
      :header-rows: 1

      * - Sample
        - tt 28 GHz
        - tt centre
        - tt between
        - slow 28 GHz
        - slow centre
        - slow between
        - fast 28 GHz
        - fast centre
        - fast between
      * - 1
        - 3.13
        - 4.65
        - 3.29
        - 3.48
        - 5.64
        - 2.33
        - 2.67
        - 4.15
        - 3.09
      * - 2
        - -2.48
        - -3.77
        - -1.95
        - -2.86
        - -4.91
        - -2.34
        - -2.00
        - -3.56
        - -2.02
      * - 3
        - 0.64
        - 0.74
        - 0.91
        - 0.73
        - 1.10
        - 0.38
        - 0.27
        - 0.90
        - 0.85
      * - 4
        - 0.43
        - 0.24
        - 0.32
        - 0.41
        - 0.21
        - -0.03
        - 0.15
        - 0.39
        - 0.57
      * - 5
        - -1.16
        - -1.53
        - -1.03
        - -1.43
        - -1.99
        - -0.66
        - -0.80
        - -1.59
        - -1.01
      * - 6
        - -0.37
        - -0.44
        - -0.46
        - -0.46
        - -0.59
        - -0.07
        - 0.07
        - -0.38
        - -0.33
      * - 7
        - -1.70
        - -2.03
        - -1.70
        - -1.89
        - -2.40
        - -0.43
        - -1.15
        - -1.96
        - -1.41
      * - 8
        - -1.25
        - -2.41
        - -1.60
        - -1.56
        - -3.18
        - -1.26
        - -1.22
        - -1.96
        - -1.20
      * - 9
        - 2.03
        - 2.91
        - 2.56
        - 2.01
        - 3.08
        - 0.73
        - 1.86
        - 2.26
        - 1.54
      * - 10
        - 0.92
        - 1.77
        - 0.95
        - 0.90
        - 1.77
        - 0.80
        - 0.94
        - 1.38
        - 0.44
      * - 11
        - 1.25
        - 2.68
        - 1.32
        - 1.49
        - 3.43
        - 1.91
        - 1.31
        - 2.15
        - 1.15
      * - 12
        - 0.53
        - 0.95
        - 0.63
        - 0.66
        - 1.35
        - 0.69
        - 0.35
        - 0.88
        - 0.64
      * - 13
        - -1.08
        - -2.05
        - -1.04
        - -1.18
        - -2.41
        - -1.35
        - -0.87
        - -1.67
        - -0.80
      * - 14
        - -2.93
        - -4.45
        - -2.93
        - -3.14
        - -5.33
        - -2.09
        - -2.60
        - -3.65
        - -2.42
      * - 15
        - -0.96
        - -1.43
        - -0.54
        - -1.29
        - -2.21
        - -1.30
        - -0.79
        - -1.53
        - -1.06
      * - 16
        - -0.77
        - -0.80
        - -0.69
        - -0.86
        - -0.92
        - -0.18
        - -0.87
        - -0.95
        - -0.99

The centre point near 30 GHz is the worst, as the budget predicts. In the
run of f1cc3c0 its standard deviation over the 16 samples is 2.50 deg at
tt, 3.06 at slow and 2.18 at fast, against the 1.1 deg target, and 12 of
the 48 samples exceed 3 deg. The worst is sample 1 at slow, 5.64 deg, where
the code nearest 30 GHz is code 0 with a small-signal Q_eff of 29. Without
mismatch the extracted core reads 0.015, 0.028 and 0.028 deg at tt, slow
and fast in the clean-clone CI of ad4f377 (the worst of the three points),
far under the 0.3 deg that the mirror-symmetric wiring was meant to hold.

``make phase-split`` ran on the schematic of the circuit before the tail
sinks moved and the bank was re-centred on the extracted core (8 samples at
tt, ``runs/phase_split.md``). At the centre point the gm2 pair's area draws
gave 1.94 deg rms, the gm1 pair's 1.55 deg, the bank 0.29 deg, and every
other group under 0.1 deg, against 2.58 deg for the whole circuit. The
groups' signed errors add up to the whole circuit's within 0.1 deg in every
sample, so the npn collector capacitance on the tank is the source. Per
device, a gm2 device counts about three times a gm1 device (0.94 against
0.30 deg squared), more than the twice that the budget assumed, which points
to the Miller effect on its collector-base capacitance, because its base
swings against its collector.

Three attempts took area draws off the tank nodes of that circuit
(``runs/phase_attempts.md``, schematic, 16 samples, the removed devices kept
as grounded dummies so that the draws pair sample by sample):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst at tt / slow / fast (deg)
     - Samples over 3 deg
     - Cost
   * - the circuit as it was
     - 4.25 / 4.71 / 4.10
     - 11 of 48
     -
   * - two gm2 devices per side
     - 3.77 / 4.26 / 3.60
     - 5 of 48
     - flatness 0.06 to 0.26 dB worse
   * - four gm1 devices per side, 2 x 100 ohm termination
     - 4.02 at tt
     - 2 of 16 at tt
     - gain at slow, 26 GHz from 6.60 to 3.44 dB
   * - both
     - 3.75 at tt
     - 1 of 16 at tt
     - gain at slow, 26 GHz 3.40 dB, flatness 4.64 dB

None reaches the 1.1 deg sigma that the row needs, because taking draws off
helps only as the square root of the device count. On the extracted core
the phase follows the tank's Q_eff near 30 GHz. The first bank that
covered the band on the extracted core (switches at 0.55 of their old
width), with a Q_eff of 24 at code 1, gave 3.43 deg worst at tt with 2 of 16 samples over 3 deg (``signoff sim`` function at
tt, 16 samples), and bank trial g gave 4.11 deg with 3 over, while the
design (trial i) gives 4.65 deg with 3 over. The wider switches of trial i
are what the 0 dBm gain at slow, 26 GHz needs, so gain and phase pull the
bank's Q in opposite directions, as they pull the tank impedance. The row is
listed as open with these records.

Crossings
---------

``make crossings`` ran the bias, regen and band benches (26 and 30 GHz) once
at four crossings of the specification's ranges on the extracted core, and
``runs/crossings.md`` keeps every figure. Flatness misses at seven of the
eight band points, as it does at the named corners. Beside it:

.. list-table::
   :header-rows: 1

   * - Crossing
     - What else missed or was not measured
     - Cause, as far as traced
   * - slow_hot (ss, 1.14 V, 85 C, wcs)
     - gain 2.79 dB at 26 GHz (flatness 5.55 dB there); the bias bench's AC
       run finds no loop-gain crossover, so no phase margin was measured
     - the gm2 tail falls there (g of 0.36 to 0.44 against 0.51 to 0.58 at
       slow), because the PTAT and flat mix holds only the named corners,
       and the wcs passives lower the tank Q
   * - ss_bcs_cold (ss, 1.14 V, -40 C, bcs)
     - nothing; the largest V_BC of the input pair reaches 0.45 V at
       30 GHz, above the 0.4 V budget, and g rises to 0.71
     - bcs resistors at cold lift the gm2 tail
   * - fast_hot_low (ff, 1.14 V, 85 C, bcs)
     - nothing
     -
   * - ff_wcs_hot (ff, 1.26 V, 85 C, wcs)
     - nothing (gain 3.08 dB at 26 GHz)
     -

The slow_hot items are listed in ``signoff/pending``. They call for a gm2
tail that tracks r_e at hot as well as at the named corners. On the
schematic of the circuit before the bank was re-centred, ff_wcs_hot missed
the gain at 26 GHz (2.12 dB), which the extracted core now meets.

Flatness trials
---------------

Flatness missed by 0.2 to 1 dB at every point of the trap's starting point.
Each trial below changed one thing on a copy of the circuits and ran the band
bench by ``signoff sim`` at three points. The figures are flatness in dB, and
the last column is the 0 dBm gain at slow, 26 GHz, which binds the gain row.
Trials A to J ran with the first cut's estimated wire loads (12 fF per tank
node, 10 fF per trap node), K to N with the loads of the drawn channel.

.. list-table::
   :header-rows: 1

   * - Trial
     - Change
     - tt, 28 GHz
     - slow, 26 GHz
     - fast, 30 GHz
     - gain at slow, 26 GHz (dB)
   * - A
     - 4 gm1 and 4 gm2 devices per side, gm2 tail 1.07 mA plus 0.143 mA a
       step
     - 4.73
     - 4.57
     -
     - 2.97
   * - B
     - A with gm1 tail 5.6 mA and gm2 tail 0.70 mA plus 0.23 mA a step, so
       that the tank impedance is flat over the codes
     - 4.88
     - 4.63
     - 5.23
     - 2.62
   * - C
     - A with 6 gm1 devices per side
     - 4.31
     - 4.16
     -
     - 3.74
   * - D
     - A with gm2 tail 1.3 mA
     - 4.61
     - 4.49
     -
     - 3.17
   * - E
     - A with a 2 x 60 ohm termination
     - 4.64
     - 4.49
     -
     - 2.60
   * - F
     - C with gm2 tail 1.3 mA
     - 4.17
     - 4.07
     - 4.52
     - 3.93
   * - G
     - A with 8 gm1 devices per side and gm2 tail 1.3 mA
     - 4.00
     - 3.89
     - 4.24
     - 4.48
   * - H
     - G with a 73 fF divider top and gm2 tail 1.07 mA
     - 3.90
     - 3.75
     - 4.11
     - 4.62
   * - I
     - G with a 96 fF divider top and gm2 tail 0.9 mA
     - 3.91
     - 3.72
     - 4.08
     - 4.70
   * - J
     - G with a 122 fF divider top and gm2 tail 0.75 mA
     - 3.97
     - 3.76
     - 4.12
     - 4.72
   * - K
     - I with the drawn channel's wire loads, 20 fF tails and the bank
       re-centred
     - 4.45
     - 4.44
     - 4.37
     - 6.66
   * - L
     - K with the drawn tails, 250 fF (gm1) and 200 fF (gm2)
     - 5.08
     -
     - 5.04
     -
   * - M
     - K with gm1 tail 5.0 mA
     - 4.40
     - 4.42
     - 4.39
     - 5.99
   * - N
     - M with gm2 tail 1.07 mA
     - 4.24
     -
     - 4.21
     -
   * - O
     - K with gm1 tail 5.5 mA and gm2 tail 1.07 mA (sign-off run of the
       schematic, before the drawn core)
     - 4.27
     - 4.35
     - 4.20
     - 6.60
   * - P
     - O on the extracted core, tail sinks beside their pairs, bank trial g
       (band bench at the three corners)
     - 4.49
     - 4.19
     - 5.11
     - 2.79
   * - Q
     - P with the gm2 MSB leg at 0.75 mA, the gm1 tail at 5.75 mA and bank
       trial i, the design (sign-off run, extracted)
     - 4.47
     - 4.18
     - 5.02
     - 3.00

Four things follow. The gm1 device count is the strongest lever (A, C, G),
because a lower emitter resistance lets the pair switch at -10 dBm. A
stronger gm2 divider at the same small-signal g helps a little, by
compressing gm2 at 0 dBm (H, I). A large tail capacitance undoes the
limiting (L), so the tail sinks must sit beside their pairs. The gm1 tail
current and the termination barely move the spread (E, M). At 26 to 30 GHz
the spread is smallest where fout lies about 1.5 % below the chosen code's
small-signal peak, because the tank peak rises with level as the gm1
collectors switch. Trial I at slow, 30 GHz read 5.43 dB because 30 GHz then
lay 2.5 % above the highest code, which the re-centred bank of K mends.

On the extracted core the spread grew by up to 0.8 dB (P against O at fast,
30 GHz). The extracted gm1 tail of 68 fF, against the 20 fF that K to O
assumed, and the lower Q of the re-centred bank both act in that direction,
and neither has been measured alone. The design is Q with its gm1 tail
trimmed to 5.55 mA and 6 pF on the sink gates (power at full drive). Its
worst point is 5.09 dB at fast, 30 GHz in the clean-clone CI of ad4f377,
and all 27 points miss 4 dB, so the row is open.

Real-number model
-----------------

The model (``model/emmlox_model.sv``) treats each channel as its switched
pair driving the selected code's tank, with gm2 cancelling part of the
tank's loss. The tank of a code is a parallel resonance with the plain
tank's R_p and Q_t, and with g = gm2 R it has R_eff = R_p / (1 - g) and
Q_eff = Q_t / (1 - g). The 3f swing is ``a3 = I3 |Z(3f, a3)|``, where I3 is
the switched pair's 3f current at the drive level, read from a table in dB,
and a3 is solved as a fixed point by bisection. A code with a small-signal
g0 of 1 or more raises ``regen``, and its swing is sought above the point
where g falls to 1. The fundamental residue is ``a1 = I1 |Z1(f)|``, with Z1
the impedance that the fundamental sees with the trap in place. The outputs
approach each new value with tau = Q_eff / (pi 3f), in steps of tau / 8.

Under drive the tank tunes and gm2 compresses, and both follow the swing.
The centre of a code moves as

   f_c = f_0 / sqrt(1 + dC(a3) / C),  C = Q_t / (w_0 R_p),

where f_0 is the code's small-signal centre with gm2 on and dC the change of
tank capacitance. dC is taken as the same for every code, because it belongs
to the gm1 and gm2 devices rather than to the bank. gm2 compresses as

   g = g0 G(s(a3) k a3) / G(0),

where G is the describing function of the degenerated pair with a constant
tail (four devices per side, the code's gm2 tail), k the base divider ratio
and s the share of the swing that compresses the pair. The real pair
compresses far less than G says, so s is well under 1. Its base divider
holds k within 1 % under drive (0.547 to 0.552 from -12 to +2 dBm, code 3
at tt, hand runs of the model bench's point deck with the base and tail
nodes saved), while its tail node swings from 0.26 to 0.33 V at -5 dBm, so
the constant tail of G is the likely cause. It was not measured further.

dC and s are taken from the tank under drive: the whole core at the AC
centre of the code nearest 28 GHz, at -8.5 and -1.5 dBm. There the 3f
output over the held-tank 3f current at the same level is the impedance
under drive,

   Z = R_eff / (1 + j Q_eff d),  d = f / f_c - f_c / f,  Q_eff / Q_t = R_eff / R_p,

so its magnitude and phase give R_eff, hence g, and the moved centre f_c.
The held-tank current is read at a 9.33 GHz drive, while the loaded code's
centre asks for about 9.17 to 9.19 GHz. At tt and -8.5 dBm a held-tank run
at 9.17 GHz read I3 0.1 % lower and 0.1 deg later than the one at 9.33 GHz
(hand runs of the model bench's held-tank deck), which moves the centre by
under 0.01 %.
At each point s is where G gives that g, and dC = C ((f_0 / f_c)^2 - 1).
Between the points both run straight in swing. dC starts from zero at zero
swing and keeps its last slope past the last point, and s holds its end
values.

The model bench (``benches/model.tcl``) measures every parameter at its
corner on the extracted core and bias block, runs the model in Icarus and
in Verilator, and then runs the whole core at four check points that no
block run used: 28 GHz at -5 dBm on the code nearest 28 GHz and on its
neighbour on 28 GHz's side, -10 dBm halfway between the two codes nearest
the top band edge, and 0 dBm halfway between the two nearest the bottom
edge (of the pairs of neighbouring codes whose midpoint lies in the band).
``error_db`` is the worst of the eight outputs, I and Q at four points.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - plain centre, R_p, Q_t
     - AC of the core with a test current across the I tank, qe_en low; the
       centre is where the admittance turns capacitive, Q_t comes from the
       slope of the susceptance
   * - g0, centre with gm2
     - the same AC with qe_en high, g0 = 1 - G_on / G_off at the plain
       centre, as in the regen bench
   * - k
     - the gm2 base swing over the tank swing in the same run
   * - Z1(f)
     - AC from 7.9 to 10.8 GHz with the trap in place, every code
   * - I1 and I3 with their phases
     - 0.75 ns transients of the core with the tank nodes held at vcc and
       qe_en low, -12 to +2 dBm at 9.33 GHz, 1 ps step (no tank rings, so
       Gear-2's loss does not enter), last three periods, phases against the
       input's fundamental
   * - dC and s against the swing
     - 1.4 ns transients of the whole core at the AC centre of the code
       nearest 28 GHz, -8.5 and -1.5 dBm, last three periods of the I output
   * - gm2 tail and r_e
     - DC of he_bias for each code with the sinks at 0.25 V, and the gm of
       one npn13G2 at an eighth of that tail

In ``make model-maps`` (``signoff sim`` of the model bench at the three
corners, on the extracted netlists of ad4f377), the tank under drive and
the check points read as below. The centre is given against the AC centre with gm2
on.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loaded code
     - -8.5 dBm: swing, g, centre
     - -1.5 dBm: swing, g, centre
     - g0
   * - tt
     - 3 (27.52 GHz)
     - 0.218 V, 0.510, +0.46 %
     - 0.308 V, 0.476, +0.72 %
     - 0.537
   * - slow
     - 2 (27.58 GHz)
     - 0.215 V, 0.504, +0.53 %
     - 0.297 V, 0.464, +0.70 %
     - 0.529
   * - fast
     - 4 (27.54 GHz)
     - 0.221 V, 0.527, +0.36 %
     - 0.313 V, 0.490, +0.67 %
     - 0.569

.. list-table::
   :header-rows: 1

   * - Corner
     - 28 GHz, -5 dBm, nearest code
     - 28 GHz, -5 dBm, next code
     - top edge, -10 dBm
     - bottom edge, 0 dBm
     - error_db
   * - tt
     - code 3: 0.244 V against 0.261 V, 0.58 dB
     - code 2: 0.209 against 0.212 V, 0.10 dB
     - code 1, 29.24 GHz: 0.151 against 0.158 V, 0.42 dB
     - code 4, 26.96 GHz: 0.284 against 0.291 V, 0.21 dB
     - 0.58 dB
   * - slow
     - code 2: 0.249 against 0.263 V, 0.47 dB
     - code 1: 0.151 against 0.154 V, 0.21 dB
     - code 0, 29.82 GHz: 0.150 against 0.153 V, 0.16 dB
     - code 3, 27.06 GHz: 0.276 against 0.285 V, 0.30 dB
     - 0.47 dB
   * - fast
     - code 4: 0.245 against 0.261 V, 0.54 dB
     - code 3: 0.196 against 0.196 V, 0.01 dB
     - code 2, 29.13 GHz: 0.170 against 0.181 V, 0.50 dB
     - code 6, 26.32 GHz: 0.294 against 0.291 V, 0.11 dB
     - 0.54 dB

Each cell gives the model's output against the transistors' worse channel
where they differ. Icarus and Verilator wrote identical tables. On the
circuit of 8ebe0e4 the bench took 115, 135 and 121 s of CPU at tt, slow and fast with the three corners
running side by side. At tt the tank AC took 10 s, the held-tank runs 16 s,
the tank under drive 30 s, Icarus 6 s and the four check points 53 s.

The model still reads about 0.5 dB low at 28 GHz on the code nearest it,
at every corner, where 28 GHz lies above that code's moved centre. On the
next code, where 28 GHz lies below the centre, it agrees within 0.21 dB.
The single resonance with one Q_eff is symmetric about its centre, and the
tank with its trap branch may not be, but that cause was not measured.

Two loaded levels in place of five cost 0.04 dB of agreement at tt and fast
(the same runs with parameter lines left out), and the pair -8.5 and
-1.5 dBm did better than -12 and +2 dBm (0.85 and 0.76 dB) or -12 and -5 dBm
(0.58 and 0.52 dB), so the bench runs two. A 1.4 ns record read over its
last three periods gives the 3f output within 0.5 % and 0.3 deg of a
2.5 ns record read over nine (four recorded runs at tt, codes 2 and 3,
27.5 to 29 GHz, -12 to +2 dBm).

The model's spread of best-code gain over 26 to 30 GHz, gain_ripple_stretch,
is 4.32, 4.74 and 2.74 dB, worst at -10 dBm, against the 2 dB stretch goal.
With gm2 compressing as little as the transistors' does, Q_eff at -10 dBm is
about 22, so a point between codes loses more against one on a code than
the constant-tail describing function had it, which read 2.59, 2.66 and
2.32 dB. The model's gain refers the output to the source's available 3f
voltage (0.0795 V at -5 dBm), while the transistor benches refer it to the
core's pins, where the input's capacitance lowers it to 0.068 V at 28 GHz
(I input of the check point at tt), so the model's gain column reads
1.35 dB under the transistors' at equal output.

The planted fault gm2_gate_q feeds the Q channel's gm2 gate filter from the
gm1 master, in the schematic and the layout script alike. The Q channel's
gm2 tail then carries about 2.5 mA on every code, and the model, built
from the I channel's runs, misses the Q output by 2.42 to 2.80 dB over the
three corners, worst at slow (fault check of the clean-clone CI of
ad4f377). Three other model faults were tried before it
and are not carried. Ten times the gm2 leg current pushed the check codes
past oscillation (g0 1.036 at tt, 1.089 at fast), but the core locked to
the injected 3f and the model, which flags regen and finds the locked
swing, still agreed within 0.15 and 0.60 dB. Ten times the band1 leg moved
error_db by 0.24 dB, and a vb1 reference resistor of 28.2 um instead of
18.2 um gave 1.09 dB. Those three were tried on the earlier model at its
single check point.

Control logic
-------------

emmlox_ctrl (``rtl/emmlox_ctrl.sv``) is a 5-bit shift register and a 5-bit
output register, both reset asynchronously to the reset word 00100. The
shift register is reset too, so that a load straight after reset keeps the
reset state. The user guide, ``doc/control.rst``, gives the word and its
timing.

The constraints take SPI mode 0: sdi, sle and the release of rst_n change
1 to 5 ns after the falling edge of sclk, so the release is timed for
recovery and removal, and the outputs carry a 15 ns output delay, so that
they settle within 5 ns of the load edge. A 0.2 ns clock uncertainty made
the flow add 14 hold buffers to a 10-register block and was dropped. At a
core utilisation of 25 % the stock power grid stopped with PDN-0185 (its
TopMetal1 stripes need a core about 55 um wide), so the floorplan uses 20 %.
In ``make ctrl-flow`` the block has 38 cells with 10 flip-flops on a die
95.2 um square. The worst setup slack was 3.99 ns (slow corner, band[2] to
its output), the worst hold slack 0.18 ns (fast corner, inside the shift
register), the router left no violation, and the flow took 78 s of user and
20 s of system CPU. ``make ctrl-bench`` gave 0 failures and 0 unknown
outputs with the model and ``model/params_tt.txt``; with the planted fault
ctrl_load_edge applied to a copy, the load bench counted 84 failures with
the earlier model and 82 with the present one (clean-clone CI of ad4f377).

Known limits
------------

No row of the specification judges these, and each is stated in the
datasheet as well.

V_BC of the input pair
   The input pair's largest base-collector voltage at 0 dBm reaches 0.47 V
   at slow, 28 GHz on code 2 (band bench on the extracted core, in the
   clean-clone run of ad4f377) and 0.45 V at the
   ss_bcs_cold crossing (``make crossings``, ``runs/crossings.md``), over the
   0.4 V budget of the design.

Resistance of the drawn core
   The drawn core is signed off with capacitance only. The switch-node
   tracks (0.3 um Metal3, about 170 um a half) add an estimated tens of ohms
   in series with a closed bank branch, and the bank switches and tail sinks
   have diffusion contacts over only 30 % of each finger. A trial with
   ``parasitics = "rc"`` gave an AC run with no tank peak and warnings of
   excess voltage on the rppd, which was not investigated.

Bias interface
   The lean he_bias draws 6.5 uA from the en pin and holds iptat at
   0.80 V (he_bias alone on its schematic at tt, ``make bias-dc`` with
   v(iptat) printed). Its power-down is slow because the gates of its sinks
   have no pull-downs, and the gm1 sink gates hold 6 pF each: 450 ns after
   en falls the block and its four tails still draw 727 uA in the same
   bench. No sign-off bench judges these.

gm1 tail capacitance
   The gm1 tail node extracts at 68 fF against the 20 fF first assumed
   (``layout/node_caps.py`` on the extracted core). A
   third of it is the sink's own strips and gate strap, and one of the two
   Metal4 links that join its halves may go. Its effect on flatness is not
   measured.

Design failures of the extracted core
-------------------------------------

Mismatch samples told by I/Q symmetry
   The function bench took a run whose I and Q tanks differed in AC for a
   mismatch sample, and skipped its power transient. The extracted core is
   not exactly symmetric, so its nominal run at slow skipped the power too
   (``signoff sim`` function at slow without samples). A pair of equal rppd
   resistors at the end of the deck now tells a sample, because only a
   sample draws them apart. Placed last, they leave every other draw as it
   was: sample 1 at tt read 1.7339 deg with and without them.

Start-up window across the code step
   The bias bench steps to code 7 at 2.2 us, and on the drawn bias block the
   gm1 tails moved by more than 5 % for about 12 ns after the step, so
   ``startup_ns`` read 2212 ns at tt (``signoff sim`` bias at tt on the
   extracted bias block, before the sinks moved). The start-up window now
   ends at 2.1 us, and the same run reads 43 ns.

Extraction finger by finger
   Signoff's own netlist of the drawn core has one device per finger, 1544
   MOS in all. A 3 ns transient of the whole core at slow took 419 s of CPU
   against 20 s on the schematic, which no sign-off within 180 CPU-minutes
   could carry. ``layout/pex_netlist.py`` joins the fingers (see the
   extracted netlist).

Bank steps on the extracted core
   The bank that first covered the band on the extracted core had switches
   at 0.55 of their old width, steps of 2.6 to 6.6 % and a Q_eff of 16.7 at
   code 7, and the 0 dBm gain missed at three points. The bank trials above
   re-centred it with 4 um fingers and a larger LSB.

Systematic I/Q phase of the tail straps
   With the tails strapped from the central bias, the I and Q tail nets
   differed by 9 to 21 fF and their sink gates by 79 to 93 fF, and the
   extracted core showed 0.46 deg of I/Q phase at slow, 28 GHz without
   mismatch (``signoff sim`` function at slow). With the sinks in the
   channels every channel net of I extracts exactly as its Q twin, and the
   sink gates differ by 1.5 fF at most (``make pex``, read by a comparison
   of the extracted net totals).

Model agreement judged near a code's centre
   The model bench compared the model with the whole core at one point,
   27.3 GHz and -7 dBm, 0.2 GHz from code 3's centre, and read 1.04, 1.10
   and 0.70 dB. With the four check points the same model read 2.66 dB low
   at 28 GHz and -5 dBm on code 3 and 2.36 dB low at 26.95 GHz and 0 dBm on
   code 4 (``signoff sim`` of the model bench at tt). The model held each
   code's AC centre at every level and compressed gm2 as a pair with a
   constant tail, while the transistors' centre moves up by 0.3 to 0.8 %
   with drive and their gm2 R falls only to 0.49 at -5 dBm, where the model
   had it at 0.36. A centre moved by the gm1 pair's collector capacitance
   alone (4.5 to 6.6 fF less under drive, 0.35 %) had been tried earlier
   and made error_db worse, because the height stayed wrong. The bench now
   judges four points, and the model takes the moved centre and the
   compression together from the tank under drive (see the real-number
   model).

Design failures of the trap revision
------------------------------------

Ring-down passed by numerical damping
   The first cut's ring-down deck stepped at up to 2 ps, where Gear-2 adds a
   loss equal to a Q of about 44 at 31.8 GHz, so the row read 3.03 ns at fast
   on code 0 while the tank really decayed with a Q_eff near 124. Every
   transient that judges gain, Q or ring-down now steps at 0.5 ps at most.
   With the trap at its starting point, fast, code 0 read 2.40 ns
   (``signoff sim`` ringdown at fast, band 0).

Power estimated on the wrong code
   The first cut added operating-point current differences between codes to
   the chosen code's transient. The function bench now runs a transient with
   input applied on the code that draws most (code 7) and measures the vcc
   pin, the tank and trap inductors and the PTAT reference.

Trap that the bench could not open
   The bench's ``trap = 0`` first opened only the trap inductors' centre
   taps. Differential current does not flow through a centre tap, so the
   trap stayed in circuit and its depth read 0 dB. The switch now opens both
   legs at the core's trap pins.

Trap depth against the hand figure
   The hand budget gave 9.7 dB of depth at the starting values, and the
   regen bench measures 31.5 to 42 dB. The hand figure took the tank's
   impedance at the fundamental as that of the inductor alone. The tank's
   capacitance lifts it, because the tank alone resonates near 11.7 GHz, so
   the trap shorts a much higher impedance.

Bias regulator that worked at one corner only
   A PMOS pass device driven by a five-transistor amplifier needed full drive
   at 30 mV of headroom at slow and a gate near 0.9 V at fast, above the
   amplifier's ceiling. A shunt regulator fed by a wide PMOS source in weak
   inversion works at both.

Band switches without drive at slow
   NMOS band switches with their sources at the master gate, near 0.5 V, had
   only threshold-level drive at slow, and code 7 gave 1.22 mA instead of
   about 1.55 mA. The legs now enter below the master's shift device, where
   the source sits near 0.2 V.

Start-up overshoot of the bias
   The VBE loop started with its collector at vcc, so its gain device ran at
   full drive and the tails reached 1.75 (gm1) and 2.1 (gm2) times their
   final current for about 50 ns. The collector load now hangs from en, so
   the collector rises from zero, and the overshoot is 6 %.

Mirror drain mismatch
   A master diode at VGS against a sink at 0.25 V read 14 % low, and an rppd
   shift left -4 % and +3.5 % at slow and fast. A wide NMOS shift device in
   weak inversion tracks the threshold and leaves about 1.5 %.

Constant-gm loop on VT over rppd
   Such a loop makes gm follow the rppd corner, which moves the same way as
   r_e at slow and fast, so by estimate it spreads g more than a plain PTAT
   tail. A cell that senses r_e itself needs about 0.3 mA. The gm2 tail
   mixes the PTAT rail with the flat rail instead, which holds the named
   corners within 1.5 % but falls 22 % at the slow-process, hot crossing.

Raised vb1 reference at slow
   Raising the vb1 reference by 19 % to give the gm1 tail sink more headroom
   at slow put vb1 above what a 1.14 V supply allows, and the regulator's
   loop lost its unity-gain crossing (``signoff sim`` bias at slow). The
   reference was restored. At slow the gm1 emitters sit at 0.19 V and the
   tail gives about 5 % less than at the bench's 0.25 V.

gm2 R falling at the low codes
   With two gm2 devices per side, adding tail current at code 7 barely
   raised g (0.435 at 1.73 mA, 0.463 at 2.07 mA), because each device's
   emitter resistance degenerates it at the higher current. Four devices per
   side at the same current hold g within 0.51 to 0.54 over the codes at tt
   (regen bench at tt).

Tank impedance flattened by gm2 R
   Lowering g at the high codes so that the tank impedance is the same on
   every code (trial B of the flatness table) lowered the phase sensitivity
   but widened the flatness spread at every point, so it was not kept.

Tail capacitance of the drawn core
   With the tail wire loads of the drawn core (about 250 fF on the gm1 tail)
   the flatness rose from 4.45 to 5.08 dB at tt, 28 GHz and the gain rose
   4 dB (trial L), because the emitter node is then an AC ground at 2f and
   the pair stops limiting. The tail sinks now sit beside their pairs (see
   the layout failures), and the gm1 tail extracts at 68 fF.

Codes below the band after the drawn wire loads
   The drawn channel's extraction put code 0 at 25.9 GHz at tt against
   31.35 GHz on the schematic (``signoff run signoff/emmlox_core.toml``,
   extracted). About 4 GHz of that is wiring: 78 fF per tank node and 75 fF
   per trap node, which raises the trap branch's inductance at 3f. The
   schematic now carries those loads, and the bank was re-centred against
   them (fixed capacitor from 150 to 20 fF, branches 6.4 % larger), which
   puts the codes at 31.6 to 24.7 GHz at tt on the schematic. The drawn
   bank follows these sizes, and the extracted core puts code 0 at 27.8 GHz
   at tt (the sign-off run of ``signoff/emmlox_core.toml``, extracted). The
   rest of the gap was the bank switches' finger straps and the tail straps,
   which the layout failures and the bank trials mend.

Layout
------

The core is drawn by ``layout/emmlox_core.tcl`` and ``layout/he_bias.tcl``
in Magic from the kit's generators, and signed off by
``signoff/emmlox_core.toml``: DRC clean in the kit's KLayout deck and LVS
matched against ``circuits/`` without the estimated wire loads, for the core
and for the bias block alone. Its two rows run ``benches/core_ac.spice`` on
the extracted core with its own bias and meet at every corner (see the
README). These failures were met on the way.

Guard ring against the gate
   A MOS guard ring with gate contacts at one end only sat too close to the
   open poly end (pSD.i, pSD.j). Gates are contacted at both ends without
   gate vias, and the ring's top side is left open.

Unlabelled contacts
   The generator leaves the last diffusion contact unlabelled, and a
   single-finger device has a bottom gate pad under the Metal1 minimum area
   (M1.d). The script adds the pin and grows the pad.

Labels unreadable in batch
   Magic's ``port`` and ``findlabel`` need a window, which batch mode does
   not have. Each generated cell is saved and its labels are read from its
   ``.mag`` file.

Flattened core without rppd
   A second ``gds write`` in one Magic session left pSD out of the rppd
   cells, so the flattened core extracted no rppd. The script writes only
   ``emmlox_core.gds``, and ``layout/subcell.py`` cuts the channel and bias
   cells out of it with KLayout.

rppd drawn in segments
   A long resistor drawn in 33.5 um segments extracted 132 um against 134 um.
   It is drawn in whole-micron segments, which the match merges in series.

Same-net notch and pin shorts
   Two stubs of one net 0.3 um apart left a notch (M2.b, V2.b), and Metal5
   pin strips crossed the band, vcc and gnd straps. Such stubs are joined by
   one via, and the pins moved to Metal4.

Switch fingers coupling the switch nodes
   One Metal2 stub per bank-switch finger, 0.3 um from the next, coupled
   sw_p to sw_n by 168, 343 and 699 fF for bits 0 to 2, which held code 0
   about 2.25 GHz low. The fingers were joined over each device by two
   Metal3 bars with three links each, and 120, 243 and 506 fF remained,
   because the generator's Metal1 and Metal2 strips over every contact still
   ran drain beside source over the whole finger. The drain vias now sit on
   the near 40 % of each contact and the source vias on the far 40 %, each
   under its own bar, with contacts over 30 % of the finger. With the 3 um
   fingers of that time the open switches coupled 17, 29 and 59 fF
   (``layout/node_caps.py`` on the extracted core, as every capacitance of
   this section).

Tail nodes strapped from the bias
   With the tail sinks in the central bias block each tail node carried 250
   to 350 fF of strap, which undoes the pair's limiting (flatness trial L).
   The four sinks moved into the channels as he_sink instances (160 fingers
   in he_input, 70 in he_regen), with the filtered gates as the ports
   between bias and channel. The bias bench places the same he_sink cells
   and printed the same figures as before at tt. Half of each sink stands over its
   pair's devices, the emitters and sink drains meet on a short Metal3 track,
   and Metal4 links join the two halves across the tank tracks. The gm1 tail
   fell from 344 to 68 fF and the gm2 tail from 247 to 32 fF. A third of the
   gm1 tail is the sink's own strips and gate strap. The base tracks moved
   with the tails, and both gm1 bases now measure 39.9 fF, where base_n had
   carried 18 fF more than base_p.

Design failures of the first cut
--------------------------------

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
   25 dB at tt. The fix was the series trap of the present design, which
   takes the fundamental off the tank so that suppression no longer needs a
   high Q_eff.

Power above the limit on code 7
   With gm2 steps of 0.16 mA the function bench read 19.7 mW on code 3 and
   21.13 mW on code 7 (``signoff sim`` at tt). The step was cut to 0.14 mA,
   which gave 20.82 mW on code 7 in the first cut's ``signoff run``.

Power at full drive
   The function bench read the power at -5 dBm only, where it met with
   20.70 mW. At 0 dBm on code 7 it read 21.89 mW (``signoff sim`` function
   at tt of 66f73f4), 0.9 to 1.5 ns after the drive starts. Study runs with
   the four sinks' currents read (``runs/power_attempts.md``) showed the
   cause: the drive lifts the gm1 tail nodes by 0.116 V, which raises each
   sink by 0.48 mA through its output conductance and, for about 20 ns, by a
   further 0.43 mA through its gate, which the gate-drain capacitance lifted
   by 7 mV on 1 pF. A 100 ns run settled near 20.9 mW, and the same settling
   lowered the 0 dBm gain by 0.26 to 0.30 dB between 2 and 30 ns at slow. A
   servo on the gm1 master's drain acts only as fast as the gates settle,
   and met the power only with larger gate capacitors and a trim, for a new
   loop and sense resistors at the tail nodes. The gate capacitors are now
   6 pF and the gm1 tail 5.55 mA instead of 5.75 mA, which reads 20.69 mW
   (``signoff sim`` function at tt of ad4f377) and costs 0.15 dB of gain at
   slow, 29.5 GHz and 0.07 dB of flatness at fast, 30 GHz. A 100 ns run
   settles near 20.5 mW. The lasting rise of 8 % with the drive remains.

Flatness over the input range
   The 3f output rose from 0.14 V at -10 dBm to 0.25 V at 0 dBm at 28 GHz, a
   spread of 5.2 dB (band bench by ``signoff sim`` at tt, and the same
   figure in the ``signoff run``). The emitter resistance of the Nx = 1
   input devices, about 14 ohm per side with two in parallel, keeps the pair
   nearly linear up to about 0.24 V of differential drive, so it does not
   switch at -10 dBm. Two trials did not close it: two Nx = 2 devices per
   side gave 4.3 dB, and three Nx = 1 devices per side gave 4.5 dB at 28 GHz (band
   bench at tt, 26 and 28 GHz, scratch copies). Both add collector
   capacitance, which costs I/Q phase, so the first cut kept two Nx = 1
   devices. The trials of the present design are in the flatness section.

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
   did not have. The lean bias block of the present design makes the gm1
   tail from a flat VBE/rppd rail and meets the row.

I/Q phase over 3 deg at slow
   Two of the 16 samples at slow read 3.02 and 3.19 deg, both on the code
   nearest 30 GHz at -10 dBm, in the first cut's ``signoff run``.

CPU time
--------

The whole ``.ci/run`` on a clean clone of the committed design took
23 minutes on the 8-core machine and 164 CPU-minutes, measured by
``time`` around it with the machine otherwise idle. A second clean-clone
run, after the tail sink became a cell of its own (which leaves the
extracted netlists and every figure unchanged), took 25 minutes and
180 CPU-minutes, so the spread between runs alone spans the margin. The 180 CPU-minutes that
a 2-core machine can finish inside CI's limit are the budget. A ``make
signoff`` of the same design on a machine shared with other runs took
196.7 CPU-minutes, which reads high because runs that share the cores each
run slower. The
single runs below were made by ``signoff sim`` on the extracted core while
other runs shared the machine, so they read high.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a sign-off
     - CPU per run (s)
   * - function
     - 51 (3 corners, 48 samples)
     - 78 (16 samples at tt, lightly loaded) to 125 (heavily loaded)
   * - band
     - 27
     - 120 to 150 (9 points at one corner, heavily loaded)
   * - ringdown
     - 24
     - 60 to 75 (schematic, earlier design, under load)
   * - regen
     - 3
     - 25
   * - bias
     - 3
     - 8
   * - emmlox_core (DRC, LVS, extraction, core_ac, fault)
     - 1
     - about 120

Three things hold the extracted sign-off near the schematic's cost. The
fingers of each MOS are joined into one device, the couplings between DC
nets are grounded (see the extracted netlist), and the function and band
transients are short. From a 2.5 to a 3 ns record the figures moved by
0.01 dB and 0.012 deg at most (the waveforms of a function run on the
extracted core at slow, read over the last 9 periods of each).

To make room for the model and the control logic, the function and band
transients were then cut to 2.2 ns, read over their last 6 periods instead
of 9, and the ring-down record ends 3.1 ns after removal unless the output
is still above 0.5 mV over its last 0.5 ns, in which case the run goes on to
the full 5.1 ns. The window starts at the same point, about 1.55 ns, so only
the later, better settled periods are dropped. The waveforms of the clean-clone
sign-off run of commit f1cc3c0, cut at 2.2 ns and read over
6 periods, gave figures within 0.006 dB of gain, 0.03 dB of suppression,
0.004 dB of flatness and 0.009 deg of phase of the recorded ones, over all
129 band transients (27 points, one or two candidate codes, three levels),
and over all 306 transients of the 48 samples and 3 nominal function runs
(the 28 GHz candidates and the two -10 dBm phase points). Rerun by ``signoff sim``, the band bench at slow and 29.5 GHz gave
2.973 dB, 30.105 dB and 4.541 dB against 2.970, 30.110 and 4.539, in 167 s
of CPU, and the ring-down of code 0 at fast gave 1.818 ns in 62 s, the same
figure as the 7.1 ns record, with 0.08 mV left at its end. Profiled at slow,
the model evaluation of the 50 npn13G2 (VBIC with self-heating) and 53 MOS
takes 73 % of each transient step and the matrix factorisation 17 %, and a
relative tolerance of 1e-3 in place of 1e-4 saved only 6 %, so the benches keep
1e-4.
The lean bias block cut a 0.6 ns transient of the whole core from 7.3 s to
2.8 s of CPU earlier, and the power transient stops at 1.5 ns and runs on the
nominal run alone.

With these cuts, and with the model bench, the control logic's two benches,
its flow and two more planted faults added, the whole ``.ci/run`` on a
clean clone of commit bef4ad6 took 26.3 minutes and 175.5 CPU-minutes
(174.0 user and 1.5 system), measured by ``time`` around it with the
machine otherwise idle. The spec check ran for 1323 s and the faults for
127 s. The earlier spread of 16 CPU-minutes between runs of one design
means that a run on a busier machine can still reach the budget.

With the model bench's four check points and its tank under drive, the
whole ``.ci/run`` on a clean clone of commit 8ebe0e4 took 24.8 minutes and
151.3 CPU-minutes (150.0 user and 1.2 system), measured the same way. The
spec check ran for 1124 s and the faults for 257 s, because the planted
fault gm2_gate_q reruns the model bench at every corner. In that run the
model bench's steps added up to 98, 111 and 108 s of CPU at tt, slow and
fast, against 67 s at tt for the single check point before (``signoff
sim`` of the model bench at tt on the same machine, before the change). The
run did more work than the one of bef4ad6 in 24 fewer CPU-minutes, so the
spread between runs, not the model bench, decides the margin. A second
clean-clone run, of d0774df, which differs only in how the model bench
writes its decks, gave identical figures in 26.0 minutes and
161.7 CPU-minutes.

KLU as the solver gave the same figures on single runs and saved about 10 %,
but 5 of the 48 mismatch samples then failed their transient operating point
('timestep too small') at fast, so the benches keep the default solver.
