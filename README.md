# Emmlox

Emmlox is a quadrature third-harmonic extractor in IHP SG13G2. It takes the I and Q outputs of a class-F oscillator near 9.33 GHz and delivers their third harmonic, 26 to 30 GHz, as quadrature LO to two mixers. Each channel is one regenerative stage: a switched npn13G2 input pair (gm1) drives an LC tank, and a cross-coupled npn13G2 pair (gm2) on the same tank cancels part of its loss, so the tank's effective Q rises and the third harmonic is selected. A series trap across each tank, resonant near the lowest fundamental, shorts the fundamental at the output. A 3-bit MIM bank tunes the tank, and the gm2 current follows the bank code. Tripling reverses the quadrature sequence, so the Q output leads I at 3f.

Every block is transistors on the kit's models. The core is drawn by a Magic script, DRC clean and LVS matched, and every locked row runs on its extraction.

## Block diagram

```
              +----------------------------- emmlox_core ------------------------------+
 ini_p/n ---->| he_input (2 pF, 100 ohm, gm1) --+--> outi_p/n ----------------------------+--> tank L (bench) --> mixer replica
              |                                 +-- he_regen (gm2)   he_bank <-- band[2:0] |
              |                                 +-- he_trap ----------> trapi_p/n --------+--> trap L (bench)
 inq_p/n ---->| he_input (2 pF, 100 ohm, gm1) --+--> outq_p/n ----------------------------+--> tank L (bench) --> mixer replica
              |                                 +-- he_regen (gm2)   he_bank <-- band[2:0] |
              |                                 +-- he_trap ----------> trapq_p/n --------+--> trap L (bench)
 iptat ------>| he_bias: gm1 tails, gm2 tails switched by band, vb1 and vb2 from an npn replica |<-- en, qe_en
              +-------------------------------------------------------------------------+
```

## Results

The extracted figures below were made by the `signoff run` of `.ci/run` on a clean clone of commit ad4f377, whose circuits and layout are those of the present design, on the extracted core and bias block (`make pex`), at the corners tt (1.2 V, 27 C), slow (ss, wcs, 1.14 V, -40 C) and fast (ff, bcs, 1.26 V, 85 C). The schematic figures come from `make schematic` on the same circuits: the same benches on the schematic with estimated wire loads, without mismatch samples. The limits are the specification's.

| row | limit | schematic tt | schematic slow | schematic fast | extracted tt | extracted slow | extracted fast | status (extracted) |
|---|---|---|---|---|---|---|---|---|
| function_typical: 3f gain, 28 GHz, -5 dBm | at least 3 dB | 11.21 | | | 11.63 | | | met |
| function: the same at every corner | at least 3 dB | 11.21 | 10.89 | 11.56 | 11.63 | 11.49 | 11.67 | met |
| power, both channels, hungriest code, 28 GHz, -5 dBm | at most 21 mW | 20.02 | | | 19.92 | | | met |
| power_full_drive (the project's own row): the same at 0 dBm | at most 21 mW | 20.84 | | | 20.69 | | | met |
| phase_error, 16 mismatch samples per corner | at most 3 deg | no samples | no samples | no samples | 4.77 | 5.20 | 3.73 | missed, 7 of 48 over |
| gain_3f, worst of 26 to 30 GHz and -10 to 0 dBm | at least 3 dB | 4.09 | 4.23 | 6.01 | 4.01 | 2.82 | 4.69 | missed at slow, 26 and 29.5 GHz |
| suppression, worst of the same | at least 25 dB | 33.96 | 32.94 | 37.45 | 34.32 | 30.38 | 35.78 | met |
| flatness, worst of 26 to 30 GHz | at most 4 dB | 4.68 | 5.28 | 4.73 | 4.85 | 4.54 | 5.09 | missed, 27 of 27 over |
| ringdown, worst code | at most 5 ns | 1.77 | 1.71 | 1.90 | 1.73 | 1.66 | 1.83 | met |
| stability, small-signal gm2 R, worst code | at most 1 | 0.57 | 0.56 | 0.60 | 0.59 | 0.58 | 0.60 | met |
| bias_stability, worst loop's phase margin, bias block alone on the bias bench | at least 45 deg | 81.6 | 85.6 | 74.1 | 68.9 | 72.4 | 67.4 | met |
| startup, bias block alone on the bias bench (tail drains held at 0.25 V, vb1 loaded by an ideal 30 uA sink) from zero supply until both gm1 tails are within 5 % | at most 1000 ns | 362 | 422 | 301 | 369 | 430 | 308 | met |
| gm1_tail (the project's own row) | at least 5 mA | 5.65 | 5.33 | 5.93 | 5.63 | 5.31 | 5.91 | met |
| suppression_stretch | at least 32 dB | 33.96 | 32.94 | 37.45 | 34.32 | 30.38 | 35.78 | missed at slow (stretch) |
| model_agreement: model 3f amplitude against the transistors, worst of 28 GHz at -5 dBm on the two codes nearest it and a point between codes near each band edge (-10 dBm at the top, 0 dBm at the bottom) | at most 1.5 dB | | | | 0.58 | 0.47 | 0.54 | met (model bench) |
| gain_ripple_stretch: the model's spread of best-code gain, 26 to 30 GHz | at most 2 dB | | | | 4.32 | 4.74 | 2.74 | missed (stretch, model bench) |
| logic_bench: failures of the control logic's load testbench | 0 | | | | 0 | | | met (ctrl_bench) |
| logic_reset: X, Z or wrong outputs after 300 random resets | 0 | | | | 0 | | | met (ctrl_bench) |
| logic_setup: worst setup slack, slow and fast library corners, 5 % derate | at least 0 ns | | | | 3.99 | | | met (ctrl_flow) |
| logic_hold: worst hold slack, the same | at least 0 ns | | | | 0.18 | | | met (ctrl_flow) |
| logic_route: violations left by the router | 0 | | | | 0 | | | met (ctrl_flow) |

The model and logic rows come from the same run. `make model-maps` on the same circuits and layout read the same model figures, and `make ctrl-bench` and `make ctrl-flow` run the logic's benches by hand (see the design notes). The logic rows have no analog corners: the flow times the slow and fast library corners in one run, and its tt column holds the worse of the two.

The extracted core's I/Q phase without mismatch is 0.015, 0.028 and 0.028 deg at tt, slow and fast (the nominal runs of the function bench, worst of its three phase points), against the 0.3 deg that the mirror-symmetric wiring was meant to hold. The gain row misses at two points at slow: at 29.5 GHz both candidate codes miss flatness, and the band bench keeps code 0, whose flatness misses by less, at 2.82 dB of gain (code 1 gives about 9.4 dB there), and at 26 GHz code 3 gives 2.91 dB.

The drawn core has its own configuration, `signoff/emmlox_core.toml`, with DRC and LVS of the core and of the bias block and two rows on the extracted core (`benches/core_ac.spice`). It ends SIGNOFF PASS.

| drawn core check | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| DRC, the kit's KLayout deck, core and bias block | no error | 0 | | | met |
| LVS against the schematic, core and bias block | match | matched | | | met |
| fmax, AC centre of code 0 | at least 30.5 GHz | 31.44 | 30.61 | 32.38 | met |
| fmin, AC centre of code 7 | at most 25.5 GHz | 24.14 | 23.12 | 25.31 | met |

![3f gain against output frequency at the three corners](doc/figures/band_gain.png)

The plot shows the band bench's gain from the same run, the worst over -10, -5 and 0 dBm on the chosen code, drawn by `make plots` (`tools/plots.tcl`, which needs gnuplot). The datasheet, `doc/datasheet.rst`, gives the ports, operating conditions, every row of the specification at each corner with the run behind each figure, the main curves, power-down, Q enhancement off and the control word.

![The drawn core, I channel left and Q channel right of the shared bias](doc/figures/layout.png)

The startup and bias_stability figures come from the bias block on its own bench. In the whole core the input pairs and their terminations also load vb1, so the gm1 tails settle more slowly there, and no bench times the whole core's start-up.

In the same run, on the extracted core at tt, the hungriest code (code 7) draws 19.92 mW at 28 GHz and -5 dBm, of which 19.52 mW is the tank inductor current, 0.34 mW the vcc pin and 0.06 mW the PTAT reference, and 20.69 mW at 0 dBm. The gm1 tail current rises with the drive, and the bench reads the power 1.5 ns after the drive starts, while the sink gates still settle, so the figure lies above the settled power. A 100 ns study run at 0 dBm settles near 20.5 mW (`runs/power_attempts.md`).

The rows not met, and the parts not built yet, are listed in `signoff/pending`, which `make test` prints. The reasons and the trials behind them are in `doc/design_notes.rst`, and the review findings with the runs that cover them are in `doc/design_review.rst`.

## Using it

You need the IHP SG13G2 PDK, ngspice 45, Tcl 8.6 with tcltest, Magic, KLayout with its Python module, Icarus Verilog 13 and Verilator 5 for the model and the control logic, Yosys and OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, by default `/opt/orfs/flow`) for the control logic's flow, and `signoff`, the project's sign-off command. `signoff` is a tool that the project needs but does not contain. The PDK is looked for under `$PDK_ROOT`, which defaults to `/opt/pdk`. That default is kept in `pdk.env`, which both the Makefile and `.ci/run` read. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

| command | what it does | run time |
|---|---|---|
| `make sim` | runs the function bench at tt without mismatch, reports each simulation step as it starts, and ends with a table of the figures, their units and the limits of the rows they feed | about 2 CPU-minutes, after `make layout pex` |
| `make unit` | runs the tcltest suites of the harmonic tool and of the figure tables | 15 seconds |
| `make layout` | draws the core with Magic and writes its GDS and LVS schematic under `build/layout/` | 10 seconds |
| `make pex` | extracts the drawn core and bias block with `signoff extract` and writes their simulation netlists, `build/layout/emmlox_core_pex.spice` and `build/layout/he_bias_pex.spice` (`layout/pex_netlist.py`) | 30 seconds |
| `make layout-plot` | redraws `doc/figures/layout.png` from the built GDS | 10 seconds |
| `make test` | runs `make unit`, `make signoff` and `make pending`, as CI does | that of `make signoff` |
| `make signoff` | builds the layout and its simulation netlists, then runs `signoff run` on `signoff/emmlox_core.toml` (DRC, LVS, extraction and the drawn core's rows) and on `signoff/emmlox.toml` (every locked row at every corner on the extracted core, with the mismatch samples, the model, the control logic's benches and flow, and the four planted faults) | 25 minutes on 8 cores, 151 CPU-minutes |
| `make pending` | prints `signoff/pending` | instant |
| `make mismatch` | runs the function bench at tt with 16 mismatch samples, on the extracted core | 22 to 36 CPU-minutes (two runs, on a lightly and a heavily loaded machine) |
| `make schematic` | runs every bench at the three corners without mismatch on the schematic with estimated wire loads (`runs/schematic.toml`), for the schematic column of the results | about 30 minutes on the 8-core machine while other runs shared it |
| `make crossings` | runs each block's shortest bench once at the crossings of the specification's ranges and writes `runs/crossings.md` | 14 minutes on the 8-core machine while other runs shared it, 22 CPU-minutes |
| `make phase-split` | runs the -10 dBm phase points near 30 GHz with the mismatch of one device group at a time and writes `runs/phase_split.md` | about 2 CPU-hours, estimated |
| `make trap-q12` | runs the band bench at tt, 26, 28 and 30 GHz with the trap inductor's Q at 28 GHz lowered from 20 to 12 | about 6 CPU-minutes |
| `make bias-dc` | characterises he_bias alone at tt (`benches/bias_dc.spice`) | 20 seconds |
| `make model` | builds the model's Verilator testbench once into `build/model/`, for the model bench of every corner (`make signoff` does it first) | 22 seconds |
| `make model-maps` | runs the model bench at the three corners, writes `model/params_tt.txt` (the tt parameters that the control logic's testbench reads) and draws the model maps in `doc/figures/`; needs gnuplot | about 2.5 minutes on 8 cores, 6.3 CPU-minutes |
| `make ctrl-bench` | runs the control logic's load testbench around the model and its reset test in Icarus (`benches/ctrl_bench.sh`) | about 2 CPU-seconds |
| `make ctrl-flow` | takes emmlox_ctrl through the stock OpenROAD flow for ihp-sg13g2 and times it at the slow and fast corners (`flow/ctrl_flow.sh`) | about 1.5 minutes, under 2 CPU-minutes |
| `make plots` | draws the datasheet's figures in `doc/figures/` from a sign-off run folder (`PLOT_RUN`, by default `build/signoff/emmlox`, and `PLOT_LABEL` for the titles); needs gnuplot | about 1 second |
| `make cases` | writes the harmonic tool's test inputs again (`tests/cases/`) | 2 seconds |
| `make clean` | removes `build/` | instant |

The times are from the runs named in the design notes, on this project's 8-core machine. `signoff` spreads the runs over the cores, so a 2-core machine takes about four times the wall time of an 8-core one.

### Where the files land

`signoff sim CONFIG BENCH` works in `build/signoff/NAME.sim.BENCH/`, where NAME is the configuration's file name (`emmlox` for `signoff/emmlox.toml`). Each run has its own folder under `spec/BENCH/`, named after its corner, sample and `at` point (for example `tt`, `tt_sample_3` or `tt_fout_28000000000.0`). It holds the deck as it was run (`run.sp`), the ngspice log (`run.log`), the waveforms, the deck's `meta.txt` and the post script's log (`post.log`). The rows that the bench feeds are summed up in `spec/table.md` and `spec/values.csv`. `signoff run` works in `build/signoff/emmlox/` and leaves `report.json` there. Every run empties its folder first, so copy out what you want to keep. `make sim` also writes signoff's own output to `build/sim.log`.

### Mismatch samples

The phase_error row is judged on 16 mismatch samples at each of the three corners, which makes 48 more runs of the function bench. `make sim` leaves them out so that it finishes in minutes. `make mismatch` runs the 16 samples at tt, and `signoff run` runs all 48. The function bench tells a sample from the nominal run by a pair of equal rppd resistors at the end of its netlist, which differ only in a sample. A sample then skips the power transient and prints no power, because the power row is judged on the nominal run alone.

### Not a sign-off

`signoff sim` ends with a line such as `Not a sign-off. Configured netlists; runs in build/signoff/emmlox.sim.function/spec`. It runs one bench at the corners and samples that you give it and judges only the rows that this bench feeds, so a met row there proves nothing about the other rows, corners or checks. The line also names the netlists that were simulated ("configured" for the extracted core and bias block of `signoff/emmlox.toml`, the schematic for `runs/schematic.toml`) and the folder of the runs. Only `signoff run` gives a verdict. With `--corner fast` or `--corner slow` it also judges the power row, which the specification sets at tt alone, so a power figure above 21 mW there is no miss.

### Crossings

The specification's corners put slow process with cold and fast with hot. `make crossings` runs the corners in between, which are defined in `runs/crossings.toml`. That configuration includes `signoff/emmlox.toml` and adds four corners, and it stays outside `signoff/` so that CI does not run it.

| corner | process | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| slow_hot | ss | 1.14 | 85 | wcs |
| fast_hot_low | ff | 1.14 | 85 | bcs |
| ss_bcs_cold | ss | 1.14 | −40 | bcs |
| ff_wcs_hot | ff | 1.26 | 85 | wcs |

At each corner it runs the bias bench for he_bias, the regen bench for he_regen, he_bank and he_trap (loop gain, Q_eff and trap depth), and the band bench at 26 and 30 GHz for he_input (V_BC, gain and flatness). `runs/crossings.md` holds one table per corner with each figure, its unit, the limit of the row that it feeds and whether it is met, and the command that made it. Rows that the specification sets at tt alone are not judged there. To run a part, name the corners and benches, for example `make crossings CROSSINGS=slow_hot BENCHES=regen` (about 40 s).

### Planted faults

Each configuration carries deliberate slips, four in all (figures from the clean-clone CI of ad4f377), that its fault check applies to a copy of the project, one at a time. The check passes only when the slip turns a passing item into a failing one. The patches are in `tests/cases/faults/`.

| fault | configuration | the slip | caught by |
|---|---|---|---|
| bias_compensation | `signoff/emmlox.toml` | he_bias's VBE-loop compensation capacitor typed 2.6 um instead of 26 um, in the schematic and in the layout script alike, so that LVS still matches and the extracted bias block carries the slip | row bias_stability (-36.1 deg at slow) |
| layout_npn_pitch | `signoff/emmlox_core.toml` | the channels' npn pitch typed 7.0 um instead of 8.0 um | DRC (pSD.b, 44 errors) |
| gm2_gate_q | `signoff/emmlox.toml` | the Q channel's gm2 gate filter fed from the gm1 master instead of the gm2 master, in the schematic and the layout script alike, so that the Q channel's gm2 tail carries about 2.5 mA on every code | row model_agreement (2.80 dB at slow, 2.42 dB at least) |
| ctrl_load_edge | `signoff/emmlox.toml` | emmlox_ctrl's output register loads on the falling edge of sclk | row logic_bench (82 failures) |

### Continuous integration

`.ci/run` installs the Debian packages it uses, checks for the tools that come with the machine (ngspice, Magic, KLayout, signoff, Icarus, Verilator, Yosys, OpenROAD and OpenSTA), the PDK, the flow under `$FLOW_HOME` and a Python with the klayout module (`$PYTHON_EXE`), and runs `make test`: the unit tests, the layout build, both sign-off configurations and the pending list. On a clean clone of commit 8ebe0e4 it took 24.8 minutes on the 8-core machine and 151.3 CPU-minutes (user and system time of `.ci/run`, measured by `time` with the machine otherwise idle), within the 180 CPU-minute budget that lets a 2-core machine finish inside CI's 120 minutes. A second clean-clone run, of d0774df (the same benches with the model bench's deck writing shared, and later commits that change documents only), gave identical figures in 26.0 minutes and 161.7 CPU-minutes. The same design without the model bench's four check points and tank under drive took 175.5 CPU-minutes on the clean clone of bef4ad6, so runs of one design on this machine spread by tens of CPU-minutes, and the margin is not certain.

## Blocks

| block | file | contents |
|---|---|---|
| he_input | `circuits/he_input.spice` | 2 pF cap_cmim coupling, 2 x 50 ohm rppd termination centred on vb1, eight npn13G2 Nx = 1 per side, the gm1 tail sink (he_sink, 160 fingers) |
| he_regen | `circuits/he_regen.spice` | cross-coupled npn13G2 pair, four Nx = 1 per side, 96 fF / 24 fF cap_cmim base dividers, rppd base feeds from vb2, the gm2 tail sink (he_sink, 70 fingers) |
| he_sink | `circuits/he_sink.spice` | a tail sink of 2.5 um by 0.3 um fingers on the filtered gate from he_bias, placed beside its pair; the bias bench places the same cells |
| he_bank | `circuits/he_bank.spice` | 38 fF fixed cap_cmim and three switched branches (cap_cmim, sg13_lv switch with 4 um fingers, cap_cmim); AC code centres from 31.6 to 24.2 GHz at tt on the extracted core (regen bench, sign-off run) |
| he_trap | `circuits/he_trap.spice` | two 4.57 pF cap_cmim per side from the tank node to the trap node |
| he_bias | `circuits/he_bias.spice` | PTAT and flat VBE/rppd rails, the masters and filtered gates of the tail sinks, gm2 legs switched by band, shunt-regulated vb1, en and qe_en gating |
| he_channel | `circuits/he_channel.spice` | he_input, he_regen, he_bank and he_trap on one tank |
| emmlox_core | `circuits/emmlox_core.spice` | two channels and the shared bias |

### Ports of emmlox_core

| port | direction | description |
|---|---|---|
| ini_p, ini_n, inq_p, inq_n | input | oscillator I and Q, 100 ohm differential, AC-coupled inside |
| outi_p, outi_n, outq_p, outq_n | output | tank nodes at DC level vcc; each pair takes a centre-tapped inductor to vcc and a mixer LO port |
| trapi_p, trapi_n, trapq_p, trapq_n | analog | trap nodes; each pair takes a centre-tapped trap inductor to vcc |
| band0, band1, band2 | input | bank code, CMOS, shared by I and Q; code 0 is the highest frequency |
| en | input | 1 enables all bias; 0 powers the core down, slowly, because the sink gates have no pull-downs; the pin sinks about 6.5 uA when high |
| qe_en | input | 1 enables gm2; 0 leaves the plain tank |
| iptat | input | PTAT reference current into the core, 50 uA at 27 C; the pin sits near 0.8 V |
| vcc, gnd | supply | 1.14 to 1.26 V; gnd is also the substrate |

## Benches

The benches are plain ngspice decks in `benches/`. `benches/lib.spice` holds the bench elements: the class-F source (100 ohm differential, third harmonic 10 dB down, Q a quarter period behind I), the tank inductors (148.6 pH per side, Q = 12 at 28 GHz), the trap inductors (35 pH per side, Q = 12 at 9.33 GHz and 20 at 28 GHz), the mixer switching-pair replica on nominal models with its own supply, and the digital pins behind 1 kohm. `benches/core_tb.spice` places the core among them. The tank inductors, the trap inductors and the PTAT reference have their own sources at vdd, so that each part of the power is read apart. Every transient that judges gain, Q or ring-down steps at 0.5 ps at most, because Gear-2 damps an LC tank numerically at coarser steps.

| bench | what it runs | figures |
|---|---|---|
| function | AC of the eight codes; 28 GHz, -5 dBm on the code nearest 28 GHz (and its neighbour when 28 GHz lies more than a quarter of the local code step away); -10 dBm at the centre of the code nearest 30 GHz and halfway to the next; 28 GHz at -5 and 0 dBm on the hungriest code for the power | `gain_3f_db`, `power_mw`, `power_full_drive_mw`, `phase_error_deg`, and their parts |
| band | AC of the eight codes, then -10, -5 and 0 dBm at `fout` on the nearest code, or on both candidates, keeping the larger worst margin over gain and flatness | `gain_3f_db`, `suppression_db`, `flatness_db`, `band_code`, `vbc_max_v` |
| ringdown | one code at its own centre, 0 dBm, input removed at 2 ns | `settle_ns` |
| regen | AC of every code with qe_en at 0 and 1, and with the trap open | `loop_gain`, each code's loop gain and Q_eff, `trap_depth_db` |
| bias | he_bias alone from zero supply, and the loop gain of each of its loops | `tail1_ma`, `startup_ns`, `phase_margin_deg` |
| model | command bench (`benches/model.tcl`): block runs on the extracted core and bias block (the tank under drive among them), the real-number model in Icarus and Verilator, and whole-core transients at four check points: 28 GHz at -5 dBm on the two codes nearest it, -10 dBm between the two codes nearest the top band edge and 0 dBm between the two nearest the bottom edge | `error_db` (the worst point), `band_ripple_db`, each point's error, code and the model's and the transistors' 3f amplitudes |
| ctrl_bench | command bench (`benches/ctrl_bench.sh`), no corners: emmlox_ctrl with the model in Icarus, every word loaded and checked, and 300 random resets | `failures`, `unknown_outputs` |
| ctrl_flow | command bench (`flow/ctrl_flow.sh`), no corners: emmlox_ctrl through the stock OpenROAD flow for ihp-sg13g2, then OpenSTA at the slow and fast library corners with a 5 % derate | `setup_slack_ns`, `hold_slack_ns`, `route_violations` |
| core_ac | the extracted core, code 0 and code 7 by AC (drawn-core configuration) | `fmax_ghz`, `fmin_ghz` |

The post scripts read the waveforms through `tools/harmonics.tcl`, which computes amplitude and phase at f and 3f by a Fourier integral over whole input periods. Its tests are in `tests/`, with inputs written by `tests/cases/generate.tcl`.

## Layout

`layout/emmlox_core.tcl` draws the core in Magic from the kit's device generators, with the kit's npn13G2 cell read from `sg13g2_pr.gds`, and `layout/he_bias.tcl` draws the bias block that sits between the channels. The I and Q channels are mirror images about the bias block, and each channel's p and n halves are mirror images about its tank tracks. `make layout` writes `build/layout/emmlox_core.gds` (never committed), adds the rppd marker layer that Magic leaves out, and writes the LVS schematic from `circuits/` without the estimated wire loads. `layout/node_caps.py` prints the extracted capacitance of the tank, trap, base, tail and switch nodes.

`make pex` writes the netlists that the locked rows simulate. `signoff extract` extracts the core and the bias block with Magic, and `layout/pex_netlist.py` joins the fingers of each MOS into one multi-finger device as the schematic has it, folds the nets that carry only capacitors into their neighbours, and, in the core, moves the couplings between DC nets and to vcc to ground. The design notes give the reasons and the runs behind each step. `signoff/emmlox_core.toml` checks both cells for DRC and LVS and names these netlists, so its fmax and fmin rows and the locked rows of `signoff/emmlox.toml` run the same extraction.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block |
| `benches/` | ngspice decks, bench elements and post scripts |
| `layout/` | the Magic scripts of the drawn core and their GDS and netlist steps |
| `model/` | the real-number model, its testbench and the tt parameters |
| `rtl/` | the control logic emmlox_ctrl in SystemVerilog |
| `flow/` | the OpenROAD configuration, constraints and timing script of emmlox_ctrl |
| `tools/` | the harmonic measurement, the figure tables and the study scripts |
| `tests/` | tcltest cases and their generated inputs |
| `signoff/` | the two configurations, the benches they share with `runs/schematic.toml`, the locked limits and the pending list |
| `runs/` | the crossings and schematic configurations, the crossings record and the phase split and attempts |
| `doc/` | the datasheet, the control logic's user guide, design notes, the design review and the figures |
