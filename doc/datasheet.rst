Emmlox datasheet
================

Emmlox is a quadrature third-harmonic extractor in IHP SG13G2. It takes the
I and Q outputs of a class-F oscillator at 8.67 to 10 GHz and delivers their
third harmonic, 26 to 30 GHz, as quadrature LO to two mixers. Each channel is
one regenerative stage. A switched npn13G2 input pair (gm1) drives an LC
tank, and a cross-coupled npn13G2 pair (gm2) on the same tank cancels part of
its loss, which raises the tank's effective Q and selects the third harmonic.
A series trap across each tank shorts the fundamental at the output. A 3-bit
MIM bank tunes both tanks, and the gm2 current follows the bank code.
Tripling reverses the quadrature sequence, so the Q output leads I at 3f.
A serial control block, emmlox_ctrl, sets the bank code and the two enables.

Block diagram
-------------

::

                 +----------------------------- emmlox_core ------------------------------+
    ini_p/n ---->| he_input (2 pF, 100 ohm, gm1) --+--> outi_p/n ----------------------------+--> tank L --> mixer
                 |                                 +-- he_regen (gm2)   he_bank <-- band[2:0] |
                 |                                 +-- he_trap ----------> trapi_p/n --------+--> trap L
    inq_p/n ---->| he_input (2 pF, 100 ohm, gm1) --+--> outq_p/n ----------------------------+--> tank L --> mixer
                 |                                 +-- he_regen (gm2)   he_bank <-- band[2:0] |
                 |                                 +-- he_trap ----------> trapq_p/n --------+--> trap L
    iptat ------>| he_bias: gm1 tails, gm2 tails switched by band, vb1 and vb2 from an npn replica |<-- en, qe_en
                 +-------------------------------------------------------------------------+
                                                                          ^
    sclk, sdi, sle, rst_n ---> emmlox_ctrl ---> band[2:0], en, qe_en -----+

The tank inductors, the trap inductors and the mixers stand outside the
core. The I and Q channels are mirror images about the shared bias block.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - ini_p, ini_n, inq_p, inq_n
     - input
     - Oscillator I and Q, 100 ohm differential, AC-coupled inside
   * - outi_p, outi_n, outq_p, outq_n
     - output
     - Tank nodes at DC level vcc. Each pair takes a centre-tapped inductor
       to vcc and a mixer LO port.
   * - trapi_p, trapi_n, trapq_p, trapq_n
     - analog
     - Trap nodes. Each pair takes a centre-tapped trap inductor to vcc.
   * - band0, band1, band2
     - input
     - Bank code, CMOS, shared by I and Q. Code 0 is the highest frequency.
   * - en
     - input
     - 1 enables all bias, 0 powers the core down, slowly (see
       power-down). The pin sinks about 6.5 uA when high.
   * - qe_en
     - input
     - 1 enables gm2 (Q enhancement), 0 leaves the plain tank.
   * - iptat
     - input
     - PTAT reference current into the core, 50 uA at 27 C. The pin sits
       near 0.8 V.
   * - vcc, gnd
     - supply
     - 1.14 to 1.26 V. gnd is also the substrate.
   * - sclk, sdi, sle, rst_n
     - input
     - Serial control of emmlox_ctrl (see the control word below)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply vcc
     - 1.14
     - 1.2
     - 1.26
     - V
     -
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - Output frequency, 3f
     - 26
     - 28
     - 30
     - GHz
     - by bank code
   * - Input fundamental frequency
     - 8.67
     - 9.33
     - 10
     - GHz
     - fout / 3
   * - Input fundamental level, available power per channel
     - -10
     -
     - 0
     - dBm
     - from 100 ohm differential
   * - iptat
     -
     - 50
     -
     - uA
     - at 27 C, proportional to absolute temperature
   * - Digital inputs band0 to band2, en, qe_en
     - 0
     -
     - vcc
     - V
     - CMOS levels

The figures of this datasheet hold for the source and loads below, which are
the bench elements of every testbench.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Element
     - Value
   * - Source, each channel
     - 100 ohm differential (50 ohm a side). The third harmonic is 10 dB below
       the fundamental and opposes it at its peak, as a class-F waveform
       has. The Q source is the I source delayed by a quarter of the
       fundamental period.
   * - Tank inductor, each channel
     - 148.6 pH per side, centre tap to vcc, Q = 12 at 28 GHz (2.18 ohm in
       series)
   * - Trap inductor, each channel
     - 35 pH per side, centre tap to vcc, Q = 12 at 9.33 GHz and 20 at
       28 GHz
   * - Mixer load, each channel
     - An npn13G2 switching pair (Nx = 1) with its bases on the tank nodes,
       emitters to gnd through rppd for 1 mA at tt and rppd collector loads,
       on its own supply and on nominal models
   * - Digital pins
     - CMOS-level sources with 20 ps edges behind 1 kohm

The corners are tt (1.2 V, 27 C), slow (ss, wcs resistors, capacitors and
HBTs, 1.14 V, -40 C) and fast (ff, bcs, 1.26 V, 85 C). Note that at 0 dBm
the input pair's base-collector voltage reaches 0.47 V at slow, 28 GHz on
the extracted core (band bench, clean-clone CI of ad4f377), over the 0.4 V
that the design budgets. No row of the specification judges it.

Normal operation
----------------

With en and qe_en high, choose the bank code for your output frequency and
drive both inputs. The bank codes move with the corners, so the code that
serves a frequency depends on process and temperature. The table gives the
AC centre of each code with gm2 on (ring-down bench, small signal) and the
code that the band bench chose at each frequency, both from the signoff run
on the extracted core, clean-clone CI of ad4f377.

.. list-table::
   :header-rows: 1

   * - Code
     - Centre at tt (GHz)
     - Centre at slow (GHz)
     - Centre at fast (GHz)
   * - 0
     - 31.43
     - 30.60
     - 32.40
   * - 1
     - 29.95
     - 29.05
     - 31.00
   * - 2
     - 28.51
     - 27.60
     - 29.60
   * - 3
     - 27.50
     - 26.53
     - 28.65
   * - 4
     - 26.40
     - 25.40
     - 27.54
   * - 5
     - 25.55
     - 24.52
     - 26.70
   * - 6
     - 24.79
     - 23.78
     - 25.91
   * - 7
     - 24.11
     - 23.10
     - 25.30

.. list-table::
   :header-rows: 1

   * - fout (GHz)
     - 26.0
     - 26.5
     - 27.0
     - 27.5
     - 28.0
     - 28.5
     - 29.0
     - 29.5
     - 30.0
   * - Code at tt
     - 4
     - 4
     - 3
     - 3
     - 2
     - 2
     - 1
     - 1
     - 1
   * - Code at slow
     - 3
     - 3
     - 2
     - 2
     - 2
     - 1
     - 1
     - 0
     - 0
   * - Code at fast
     - 6
     - 5
     - 4
     - 4
     - 3
     - 3
     - 2
     - 2
     - 1

The band bench tries the code whose centre lies nearest fout and, when fout
lies more than a quarter of the local code step from it, its neighbour as
well. It keeps the one with the larger worst margin over the gain and
flatness limits. The function bench keeps the one with the higher gain
instead, so the two benches can choose different codes at one frequency
(code 3 and code 2 at tt, 28 GHz).

Both channels draw 19.92 mW at tt on code 7, the hungriest code, at 28 GHz
and -5 dBm, and 20.69 mW at 0 dBm (function bench, same run). At -5 dBm,
19.52 mW is the tank inductor current, 0.34 mW the vcc pin and 0.06 mW the
PTAT reference, and the trap inductors carry almost none. The gm1 tail
current rises with the drive, and the bench reads the power 0.9 to 1.5 ns
after the drive starts, while the sink gates still settle, so the figure
lies above the settled power. A 100 ns study run at tt and 0 dBm settles
near 20.5 mW (``runs/power_attempts.md``). The bias block alone draws
0.23 mA at tt (bias bench on the extracted bias block, same run).

Results
-------

The figures below come from the following runs, and each column of the
table names its run.

- ``make schematic`` runs every bench at the three corners on the schematic
  with estimated wire loads, without mismatch samples
  (``runs/schematic.toml``). It is the run behind the schematic column of
  the README's results.
- CI ad4f377 is the ``signoff run`` of ``signoff/emmlox.toml`` that
  ``.ci/run`` made on a clean clone of commit ad4f377. It runs the extracted
  core and bias block, with 16 mismatch samples per corner for the phase
  row. The circuits and the layout have not changed since.
- The model column and the model rows come from ``make model-maps``, which
  runs the model bench (``signoff sim`` of ``signoff/emmlox.toml``) at the
  three corners on the same extracted netlists, and from the model's band
  map of the same runs as ``tools/model_plot.tcl`` reads it. Each cell
  gives tt, slow and fast in that order.
- The logic rows come from ``make ctrl-bench`` and ``make ctrl-flow`` on the
  same design. They have no analog corners: the flow times the slow and
  fast library corners in one run, and the figure is the worse of the two.

Each figure is the worst over the points of its row at that corner. A row
that the specification sets at tt alone has no slow or fast figure. The
specification sets no typical values, so the Typ column is empty.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Row
     - Min
     - Typ
     - Max
     - Unit
     - tt, make schematic
     - slow, make schematic
     - fast, make schematic
     - tt, CI ad4f377 (extracted)
     - slow, CI ad4f377 (extracted)
     - fast, CI ad4f377 (extracted)
     - Model, model bench
     - Status (extracted)
   * - function_typical: 3f gain, 28 GHz, -5 dBm, both channels
     - 3
     -
     -
     - dB
     - 11.21
     -
     -
     - 11.63
     -
     -
     - 9.74
     - met
   * - function: the same at every corner
     - 3
     -
     -
     - dB
     - 11.21
     - 10.89
     - 11.56
     - 11.63
     - 11.49
     - 11.67
     - 9.74 / 9.92 / 9.77
     - met
   * - power: both channels, hungriest code, 28 GHz, -5 dBm
     -
     -
     - 21
     - mW
     - 20.02
     -
     -
     - 19.92
     -
     -
     - not modelled
     - met
   * - power_full_drive: the same at 0 dBm (the project's own row)
     -
     -
     - 21
     - mW
     - 20.84
     -
     -
     - 20.69
     -
     -
     - not modelled
     - met
   * - phase_error: I/Q phase error at 3f, 16 mismatch samples per corner
     -
     -
     - 3
     - deg
     - no samples
     - no samples
     - no samples
     - 4.77
     - 5.20
     - 3.73
     - not modelled
     - missed, 7 of 48 samples over
   * - gain_3f: 3f gain, 26 to 30 GHz, -10 to 0 dBm, chosen code
     - 3
     -
     -
     - dB
     - 4.09
     - 4.23
     - 6.01
     - 4.01
     - 2.82
     - 4.69
     - 5.79 / 4.61 / 6.34
     - missed at slow, 29.5 GHz
   * - suppression: 3f over fundamental at the output, same points
     - 25
     -
     -
     - dB
     - 33.96
     - 32.94
     - 37.45
     - 34.32
     - 30.38
     - 35.78
     - 35.77 / 32.30 / 37.29
     - met
   * - suppression_stretch (stretch)
     - 32
     -
     -
     - dB
     - 33.96
     - 32.94
     - 37.45
     - 34.32
     - 30.38
     - 35.78
     - 35.77 / 32.30 / 37.29
     - missed at slow (stretch)
   * - flatness: spread of the 3f output over -10 to 0 dBm, 26 to 30 GHz
     -
     -
     - 4
     - dB
     - 4.68
     - 5.28
     - 4.73
     - 4.85
     - 4.54
     - 5.09
     - 5.63 / 5.32 / 5.47
     - missed, 27 of 27 points over
   * - ringdown: input removed until the output stays below 1 mV, every code
     -
     -
     - 5
     - ns
     - 1.77
     - 1.71
     - 1.90
     - 1.73
     - 1.66
     - 1.83
     - not modelled
     - met
   * - stability: small-signal gm2 R at the tank peak, every code
     -
     -
     - 1
     -
     - 0.57
     - 0.56
     - 0.60
     - 0.59
     - 0.58
     - 0.60
     - not modelled
     - met
   * - bias_stability: worst phase margin of the bias loops, bias block
       alone on the bias bench
     - 45
     -
     -
     - deg
     - 81.6
     - 85.6
     - 74.1
     - 68.9
     - 72.4
     - 67.4
     - not modelled
     - met
   * - startup: bias block alone on the bias bench (tail drains held at
       0.25 V, vb1 loaded by an ideal 30 uA sink), from zero supply until
       both gm1 tails are within 5 %
     -
     -
     - 1000
     - ns
     - 362
     - 422
     - 301
     - 369
     - 430
     - 308
     - not modelled
     - met
   * - model_agreement: model 3f amplitude against the transistors, worst
       of 28 GHz at -5 dBm on the two codes nearest it, -10 dBm between the
       two codes nearest the top band edge and 0 dBm between the two nearest
       the bottom edge
     -
     -
     - 1.5
     - dB
     -
     -
     -
     - 0.58
     - 0.47
     - 0.54
     - 0.56 / 0.46 / 0.53
     - met (make model-maps)
   * - gain_ripple_stretch (stretch): model band map, spread of the best-code gain
     -
     -
     - 2
     - dB
     -
     -
     -
     - 4.32
     - 4.74
     - 2.74
     - 4.32 / 4.74 / 2.74
     - missed (stretch, make model-maps)
   * - logic_bench: failures of the control logic's self-checking bench
     -
     -
     - 0
     -
     -
     -
     -
     -
     -
     -
     - not modelled
     - 0, met (make ctrl-bench)
   * - logic_reset: X or Z outputs after reset
     -
     -
     - 0
     -
     -
     -
     -
     -
     -
     -
     - not modelled
     - 0, met (make ctrl-bench)
   * - logic_setup: worst setup slack, slow and fast, 5 % derate, 50 MHz sclk
     - 0
     -
     -
     - ns
     -
     -
     -
     -
     -
     -
     - not modelled
     - 3.99, met (make ctrl-flow, slow corner)
   * - logic_hold: worst hold slack, slow and fast, 5 % derate
     - 0
     -
     -
     - ns
     -
     -
     -
     -
     -
     -
     - not modelled
     - 0.18, met (make ctrl-flow, fast corner)
   * - logic_route: violations left by the router
     -
     -
     - 0
     -
     -
     -
     -
     -
     -
     -
     - not modelled
     - 0, met (make ctrl-flow)
   * - gm1_tail: gm1 tail current of each channel (the project's own row)
     - 5
     -
     -
     - mA
     - 5.65
     - 5.33
     - 5.93
     - 5.63
     - 5.31
     - 5.91
     - not modelled
     - met

The model column holds the model's own figures at the points of each row.
Each band point takes the one code whose worst level gives the most gain,
over -10, -5 and 0 dBm together, because the tank's centre moves with drive
and the best code can change with level. Rows that the model does not cover
(power, phase, ring-down, stability and the bias rows) read "not
modelled". The model's gain refers its output to the source's available 3f
voltage, while the transistor benches refer it to the core's pins, where the
input's capacitance lowers the 3f voltage by 1.35 dB at 28 GHz. So at equal
output the model's gain reads about 1.35 dB under the transistors', and its
3f amplitude, which the model_agreement row judges, reads within 0.58 dB of
theirs at the four check points (design notes, real-number model).

The startup and bias_stability rows come from the bias block alone on the
bias bench, with the four tail drains held at 0.25 V and vb1 loaded by an
ideal 30 uA sink. In the whole core the input pairs and their terminations
also load vb1, so the gm1 tails settle more slowly there, and no bench times
the whole core's start-up.

The drawn core has its own sign-off, ``signoff/emmlox_core.toml``, which ran
in the same CI run of ad4f377 and ended SIGNOFF PASS. Its rows are the
project's own.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - tt
     - slow
     - fast
     - Status
   * - DRC, the kit's KLayout deck, core and bias block
     - no error
     - 0
     -
     -
     - met
   * - LVS against the schematic, core (179 devices) and bias block (53 devices)
     - match
     - matched
     -
     -
     - met
   * - fmax: AC centre of code 0, extracted core (GHz)
     - at least 30.5
     - 31.45
     - 30.62
     - 32.39
     - met
   * - fmin: AC centre of code 7, extracted core (GHz)
     - at most 25.5
     - 24.14
     - 23.12
     - 25.32
     - met

Rows not met
------------

Three rows of the specification miss on the extracted core, and two
stretch rows miss. The model and logic rows are met. The figures are from
the signoff run on the extracted core, clean-clone CI of ad4f377, unless
the table names another run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Best figure
   * - phase_error
     - at most 3 deg
     - 5.20 deg at slow, sample 16. 7 of 48 samples exceed 3 deg (tt 4.77,
       slow 5.20, fast 3.73 deg), worst at -10 dBm at the centre of the
       code nearest 30 GHz.
     - 4.26 deg worst at slow with two gm2 devices per side, the best of
       three attempts, on the schematic of an earlier circuit (design notes,
       I/Q phase). Without mismatch the extracted core reads 0.015 to
       0.028 deg.
   * - gain_3f
     - at least 3 dB
     - 2.82 dB at slow, 29.5 GHz on code 0, which the band bench keeps
       because both candidate codes miss flatness there, and 2.91 dB at
       slow, 26 GHz
     - 9.4 dB on code 1 at 29.5 GHz. Every other point meets, as the bench
       reads 0 dBm 2.2 ns after the drive starts. Study runs of 30 ns on the
       circuit before the gm1 sink gates moved to 6 pF read 0.26 to 0.30 dB
       less at slow, 26 and 29.5 GHz, once the gm1 tail had settled
       (``runs/power_attempts.md``).
   * - flatness
     - at most 4 dB
     - 5.09 dB at fast, 30 GHz. All 27 points exceed 4 dB.
     - 4.01 dB at slow, 26.5 GHz. Trials A to O of the design notes moved
       the spread by at most 0.7 dB.
   * - suppression_stretch (stretch, gates nothing)
     - at least 32 dB
     - 30.38 dB at slow, 29.5 GHz on code 0
     - 34.32 dB at tt and 35.78 dB at fast, worst points. The suppression
       row itself (25 dB) is met everywhere.

The stretch row gain_ripple_stretch misses on the model: its spread of
best-code gain over 26 to 30 GHz is 4.32, 4.74 and 2.74 dB at tt, slow and
fast (make model-maps), worst at -10 dBm, against the 2 dB goal. The gain
falls between codes, where the spacing of the codes against Q_eff sets it,
and at -10 dBm gm2 has hardly compressed, so Q_eff is highest there.

Between the named corners, ``make crossings`` found two more misses on the
extracted core. At slow process, 1.14 V and 85 C with wcs passives, the gain
at 26 GHz is 2.71 dB and the bias bench finds no loop-gain crossover, so no
phase margin was measured there, because the gm2 tail falls at that
crossing. Flatness misses at seven of the eight crossing points.

Curves
------

Every curve below was drawn by ``make plots`` (``tools/plots.tcl``) from the
signoff run on the extracted core, clean-clone CI of ad4f377. To draw them
from another run, give its folder, for example
``make plots PLOT_RUN=build/signoff/emmlox``.

.. figure:: figures/band_gain.png

   3f gain against output frequency at tt, slow and fast on the code that
   the band bench chose, at the worst of -10, -5 and 0 dBm, which is 0 dBm
   at every point. This is the figure that the gain_3f row judges. Extracted
   layout, signoff run of the clean-clone CI of ad4f377.

.. figure:: figures/band_suppression.png

   Suppression of the output fundamental against output frequency on the
   same codes, at the worst of the three levels, which is -10 dBm at every
   point. Extracted layout, signoff run of the clean-clone CI of ad4f377.

.. figure:: figures/level.png

   3f output of the weaker channel (differential peak) against input level
   at 26, 28 and 30 GHz, band bench. The spread from -10 to 0 dBm is the
   flatness row, which allows 4 dB (a ratio of 1.58). Extracted layout,
   signoff run of the clean-clone CI of ad4f377.

.. figure:: figures/phase_samples.png

   I/Q phase error of the 48 mismatch samples of the function bench, 16 at
   each corner, each the worst of its three phase points. A sample has the
   same device draws at every corner. Extracted layout, signoff run of the
   clean-clone CI of ad4f377.

.. figure:: figures/ringdown.png

   Ring-down envelope of the slowest code at each corner (code 0), driven
   at 0 dBm at the code's centre, with the input removed at 0 ns. The
   envelope is the larger of the I and Q outputs in each 50 ps. Extracted
   layout, signoff run of the clean-clone CI of ad4f377.

.. figure:: figures/model_band.png

   The model's band map: 3f gain and suppression against output frequency
   on the model's best code, at the worst of -10, -5 and 0 dBm, at tt, slow
   and fast. Real-number model with the parameters of the model bench's
   block runs on the extracted core (make model-maps).

.. figure:: figures/model_amplitude.png

   The model's amplitude map: 3f output against input level at 26, 28 and
   30 GHz on the model's best code at each corner, from the same runs.

.. figure:: figures/layout.png

   The drawn core, I channel left and Q channel right of the shared bias
   block.

Power-down (en = 0)
-------------------

With en low, he_bias cuts its PTAT rail and pulls its flat rail to vcc,
which turns off the gm1 and gm2 tails of both channels. The gates of the
tail sinks have no pull-down devices, and the gm1 sink gates hold 6 pF
each, so the tails die away slowly: 450 ns after en falls, the bias block
and its four tails still draw 727 uA. The
iptat input stays a diode load with en low, so the reference current keeps
flowing until you turn it off at its source.

``make bias-dc`` runs he_bias alone on its schematic at tt, with the tail
sinks held at their drain levels. On the present design it gave the
following. No sign-off bench runs with en low, and no row judges these.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - en pin current, en high
     - 6.5 uA
   * - supply current with en low, bias block and tails, 27 C
     - 0.18 uA
   * - the same at -40 C and 85 C
     - 0.03 uA, 1.88 uA
   * - bias block and tails, 450 ns after en falls (transient)
     - 727 uA

Note that emmlox_ctrl comes out of reset with en low, so the core stays
powered down until you load a word with en set.

Q enhancement off (qe_en = 0)
-----------------------------

With qe_en low, the gm2 tails are off and each tank works as a plain LC
tank with the gm1 pair and the trap. The regen bench runs every code with
qe_en low to find the plain tank's peak and conductance, and the table gives
its figures from the signoff run on the extracted core, clean-clone CI of
ad4f377. The plain-tank Q in the last column is not measured. It is
estimated from the budget relation Q_eff = Q_t / (1 - g) of the design
notes, with g and Q_eff at tt from the same runs.

.. list-table::
   :header-rows: 1

   * - Code
     - Plain tank peak at tt (GHz)
     - at slow (GHz)
     - at fast (GHz)
     - g at tt, gm2 on
     - Q_eff at tt, gm2 on
     - Plain-tank Q at tt, estimated
   * - 0
     - 31.58
     - 30.77
     - 32.51
     - 0.587
     - 30.2
     - 12.5
   * - 1
     - 30.08
     - 29.19
     - 31.09
     - 0.560
     - 26.3
     - 11.5
   * - 2
     - 28.65
     - 27.71
     - 29.72
     - 0.540
     - 24.0
     - 11.0
   * - 3
     - 27.64
     - 26.66
     - 28.75
     - 0.538
     - 23.1
     - 10.7
   * - 4
     - 26.51
     - 25.52
     - 27.65
     - 0.551
     - 23.0
     - 10.3
   * - 5
     - 25.65
     - 24.65
     - 26.81
     - 0.545
     - 22.2
     - 10.1
   * - 6
     - 24.87
     - 23.86
     - 26.03
     - 0.538
     - 21.7
     - 10.0
   * - 7
     - 24.23
     - 23.21
     - 25.40
     - 0.538
     - 21.5
     - 9.9

Gain, suppression, flatness, phase and supply power with qe_en low were not
measured. With the effective Q at about half its normal value, you should
expect less 3f output and less suppression. By estimate from the gm2 tail
currents of the bias bench (1.09 mA a channel on code 0 and 2.18 mA on
code 7 at tt, same run), the supply power falls by about 2.6 mW on code 0
and 5.2 mW on code 7.

Control word
------------

emmlox_ctrl is a serial register that drives band[2:0], en and qe_en of the
core. Its user guide, ``doc/control.rst``, gives the timing and the
testbenches. On its own flow it is 38 cells with 10 flip-flops on a die
95.2 um square, with 3.99 ns of setup and 0.18 ns of hold slack at 50 MHz
(``make ctrl-flow``).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - sclk
     - input
     - Serial clock, at most 50 MHz
   * - sdi
     - input
     - Serial data
   * - sle
     - input
     - Load enable
   * - rst_n
     - input
     - Asynchronous reset, active low

Bits shift in MSB first on the rising edge of sclk while sle is low. A
rising edge of sclk with sle high loads the 5-bit word into the outputs.
The outputs change only at the load, so shifting a new word does not
disturb the core.

.. list-table::
   :header-rows: 1

   * - Bit
     - Output
     - Reset value
     - Meaning
   * - 4 (first shifted)
     - en
     - 0
     - 1 enables all bias
   * - 3
     - qe_en
     - 0
     - 1 enables gm2
   * - 2 to 0
     - band[2:0]
     - 4 (100)
     - Bank code, 0 is the highest frequency

For example, to run code 2 with Q enhancement on, shift 1, 1, 0, 1, 0 with
sle low, then give one rising edge of sclk with sle high.

Known limits
------------

No row of the specification judges the following, and the design notes
give the runs behind them.

- The input pair's largest base-collector voltage at 0 dBm reaches 0.47 V
  at slow, 28 GHz on the extracted core (band bench, clean-clone CI of
  ad4f377) and 0.45 V on the extracted core (make crossings) at the
  crossing of slow process with bcs passives at -40 C, over the 0.4 V
  budget of the design.
- The drawn core is signed off with its capacitance only. The resistance of
  the switch-node tracks and of the partly contacted switch and sink fingers
  is not in the extracted netlist, and a trial with resistance extracted
  gave an AC run with no tank peak, which was not investigated.
- The en pin sinks about 6.5 uA, and power-down is slow, because the sink
  gates have no pull-downs (see power-down above).
- The gm1 tail node extracts at 68 fF (``layout/node_caps.py``), against
  the 20 fF first assumed,
  and its effect on flatness is not measured.
