# Power at full drive

The function bench reads the supply power on code 7, the hungriest code, at 28 GHz and 0 dBm over the last 6 input periods of a 1.5 ns transient. On the circuit of eed54f0 (gm1 sink gates on 1 pF, gm1 tail 5.75 mA) it read 21.89 mW at tt on the extracted core (`signoff sim signoff/emmlox.toml function --corner tt --samples 0` of 66f73f4), against 20.70 mW at -5 dBm and the specification's 21 mW. The present circuit holds the sink gates on 6 pF and trims the gm1 tail to 5.55 mA, and reads 20.69 mW there (the same command on ad4f377).

## Cause

The runs below, on the circuit of eed54f0, put 0 V sources in series with the sources of the four tail sinks of a copy of `build/layout/emmlox_core_pex.spice` (`make pex` of eed54f0), so that each sink's current is read. The deck is built from `benches/lib.spice`, `benches/core_pins.spice` and `benches/core_loads.spice` with the tt models, code 7, 28 GHz, and is not part of the project. Each figure is the mean over 6 input periods. The gm2 sinks stay at 2.18 mA in every run.

| drive | run | read at | power (mW) | each gm1 sink (mA) | gm1 tail node (V) | gm1 sink gate (V) |
|---|---|---|---|---|---|---|
| none | 1 ns at 1 ps | 0 to 0.6 ns | 19.70 | 5.87 | 0.262 | 0.5006 |
| 0 dBm | 2 ns at 0.5 ps | 1.3 to 1.9 ns | 21.88 | 6.77 | 0.378 | 0.5076 |
| 0 dBm | 100 ns at 2 ps | 8.4 to 9.0 ns | 21.62 | 6.64 | 0.377 | 0.5056 |
| 0 dBm | 100 ns at 2 ps | 44.4 to 45.0 ns | 21.01 | 6.40 | 0.378 | 0.5016 |
| 0 dBm | 100 ns at 2 ps | 95.8 to 96.4 ns | 20.94 | 6.35 | 0.380 | 0.5007 |
| -5 dBm | 40 ns at 1 ps | 39.2 to 39.9 ns | 20.34 | 6.13 | 0.314 | 0.5012 |
| -10 dBm | 40 ns at 1 ps | 39.2 to 39.9 ns | 19.93 | 5.97 | 0.281 | 0.5008 |

The drive lifts the mean of the gm1 tail node by 0.116 V at 0 dBm, because the pair's emitters follow the higher base. Two effects follow.

- The sink's output conductance raises its current by 0.48 mA (8 %), which stays.
- The step couples through the sink's gate-drain capacitance into its gate, which sits behind 5 kohm and 2.2 pF (the 1 pF filter capacitor and the sink's own gate capacitance) and is held by a 35 uA master. The gate rises by 7 mV and returns with a time constant of about 20 ns, which adds another 0.43 mA per sink at 1.5 ns.

A 1 ps and a 2 ps run agree within 0.002 mW at 24 ns. The same 100 ns run of the present circuit (`make pex` of ad4f377) reads 20.75 mW at 8.4 to 9.0 ns and settles near 20.5 mW, with each gm1 sink at 6.18 mA after 90 ns against 5.69 mA with no drive, and its sink gate rose by 2.3 mV when the drive started. The 100 ns run at 2 ps settles near 20.9 mW (20.88 mW over 86 to 100 ns), under the limit, and the 1.5 ns bench reading lies above it. A 60 ns run at tt would cost about 6 CPU-minutes, so the bench keeps the 1.5 ns run, whose reading lies above the settled power.

The same settling moves the band bench's 0 dBm figures, which it reads at 2.2 ns. In 30 ns runs of the band bench's own decks of the clean-clone CI of eed54f0 at a 1 ps step (code 0 at slow, 29.5 GHz, and code 3 at slow, 26 GHz), the 0 dBm gain fell by 0.30 and 0.26 dB between 2 and 30 ns.

## Attempts

Each attempt edits a copy of the extracted netlist of eed54f0 by adding or changing schematic devices. Only the last row was drawn. Power is read as above over 1.3 to 1.9 ns of a 2 ns run at 0.5 ps, except attempt 1, whose figure comes from a 12 ns run at 1 ps (the present circuit reads 21.92 mW there at 1 ps). Gain and flatness (the spread of the 3f output from -10 to 0 dBm) come from the band bench's decks of the clean-clone CI of eed54f0 with the copy in place of the cells and the bench's code at that point (code 0 at slow, 29.5 GHz, code 3 at slow, 26 GHz, code 1 at fast, 30 GHz), I channel, 2.2 ns at 0.5 ps as the bench runs them. The worst listed misses are the gain at slow, 29.5 GHz (2.97 dB) and the flatness at fast, 30 GHz (5.02 dB).

| attempt | change | power, 1.3 to 1.9 ns (mW) | gain slow 29.5 GHz, 0 dBm (dB) | gain slow 26 GHz, 0 dBm (dB) | flatness fast 30 GHz (dB) |
|---|---|---|---|---|---|
| present | | 21.88 | 2.98 | 2.98 | 5.02 |
| 1, drain servo | The gm1 master's drain follows the mean of the two gm1 tail nodes (2 x 20 kohm rppd and 1 pF), through a PMOS-input OTA on a copy of the PTAT rail (10 uA) that drives the gate of the master's shift device. | 21.79 | not run | not run | not run |
| 2, servo and gate capacitors | 1, and the gm1 sink gate capacitors grown from 1 to 4 pF (52 um square) | 21.17 | 3.04 | 3.06 | 5.09 |
| 3, lower tail | gm1 feed 6 % narrower, no servo | 21.10 | 2.72 | 2.76 | 5.07 |
| 4, 2 with a lower tail | 2, and the gm1 feed 2 % narrower | 20.89 | 2.95 | 2.98 | not run |
| 5, capacitors and a lower tail | gm1 sink gate capacitors of 4 pF and the gm1 feed 2 % narrower, no servo | 21.05 | 2.92 | not run | not run |
| 6, capacitors alone | gm1 sink gate capacitors of 4 pF | 21.34 | 3.01 | not run | not run |
| 7 | 4 pF and the gm1 feed 3 % narrower | 20.95 | 2.88 | 2.91 | 5.09 |
| 8 | 6 pF (64 um square) and the gm1 feed 2 % narrower | 20.93 | 2.92 | 2.95 | 5.09 |
| 9 | 6 pF and the gm1 feed 3.5 % narrower | 20.75 | 2.85 | 2.89 | 5.09 |
| drawn | 9 as drawn and extracted (`make pex` of ad4f377): gm1 tail 5.55 mA, 6 pF, figures of `signoff sim` (the power as the bench reads it, 0.9 to 1.5 ns, the gain the worse of I and Q) | 20.69 | 2.82 | 2.91 | 5.09 |

- Attempt 1 acts only through the 10 ns sense filter and the 20 ns gate settling, so the bench's reading barely moves. At rest it holds the master's drain 5 mV under the tail node.
- Attempt 2 cuts the gate rise from 7 to about 3 mV. Its gain at slow rose by 0.07 dB, for a reason not measured. The servo moves the rest current at slow by only 0.4 % (5.34 to 5.36 mA per sink on code 0).
- Attempt 3 misses the power and costs 0.26 dB at slow, 29.5 GHz. A cut that meets the power (about 9 %) would cost more than a tenth of that figure.
- Attempt 4 meets the power at the bench's reading and holds the gain within 0.03 dB. It needs sense resistors at both tail nodes in the channels, the OTA and a loop-gain probe for its new loop in the bias bench.
- Attempts 5 to 9 leave out the servo. The capacitors cut the gate's lift, and the trim takes the rest. Attempt 9 meets the power with 0.25 mW to spare and costs 0.13 dB of gain at slow, 29.5 GHz (4 % of that listed miss) and 0.07 dB of flatness at fast, 30 GHz (1.4 %), so it was drawn. The lasting rise of 8 % with the drive remains.
