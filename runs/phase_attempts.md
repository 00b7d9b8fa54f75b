# I/Q phase attempts

The phase split (`runs/phase_split.md`) puts almost all of the phase spread at the -10 dBm centre point near 30 GHz on the npn area draws of the two pairs. The gm2 group gives 1.94 deg rms and the gm1 group 1.55 deg rms over the 8 samples at tt, against 2.58 deg for the whole circuit. The two groups' signed errors add up to the whole circuit's within 0.1 deg in every sample, and the passives, the bank and the bias together stay under 0.3 deg rms. Each attempt below therefore takes area draws off the tank nodes.

The split and the attempts ran on the circuit before the tail sinks moved into the channels and the bank was re-centred on the extracted core: tail sinks in he_bias, switches of 335, 700 and 1458 um, a 20 fF fixed capacitor, a gm1 tail of 5.5 mA and a gm2 MSB leg of 0.571 mA. The script's edits match that circuit's text, so it stops on the present one. Every figure comes from the schematic with the drawn channel's estimated wire loads. `tclsh tools/phase_study.tcl NAME` writes the study copy to `build/study/NAME/` and its configuration to `build/study/NAME.toml`, and `circuits/` is not changed.

## Attempts

| Attempt | Change |
|---|---|
| present | The committed circuit: 8 gm1 and 4 gm2 npn13G2 Nx=1 per side, 2 x 50 ohm termination, 20 fF fixed capacitor, gm2 tail 1.07 mA plus 0.143 mA a code step. |
| gm2_two | 2 gm2 devices per side (`he_regen.spice`), fixed capacitor halves widened from 2.6 to 2.98 um (`he_bank.spice`) to re-centre the codes. |
| gm1_four | 4 gm1 devices per side and a 2 x 100 ohm termination (rppd l = 3.58 um) so that the pair still switches at -10 dBm (`he_input.spice`), fixed capacitor halves 3.19 um, gm2 tail and steps cut to 0.8 times (0.856 mA plus 0.114 mA a step, `he_bias.spice`) to bring the small-signal Q_eff of code 1 back to that of the present circuit. |
| both_cut | gm2_two and gm1_four together, fixed capacitor halves 3.49 um, gm2 tail and steps at 0.84 times (0.9 mA plus 0.12 mA a step). |
| gm2_two_plain | gm2_two with the removed devices deleted instead of kept as dummies. |

The removed devices of gm2_two, gm1_four and both_cut stay in their copies as dummies with every pin on gnd. A dummy keeps its mismatch draw, so every other device has the draw that it has in the present circuit, and sample N of an attempt pairs with sample N of the sign-off run. Without the dummies every later device takes another draw, and the 16 samples are a fresh set (gm2_two_plain shows the size of that effect). The copies keep every code centre of the present circuit within 0.1 % at tt (regen bench).

## Phase error

Each row is one `signoff sim` run of the function bench with 16 mismatch samples. The worst figure is the largest phase_error_deg of the 16 samples (the worst of the three phase points), and the rms is taken over the 16 samples at the -10 dBm centre point near 30 GHz. The present circuit's figures are those of the sign-off run. CPU is the user time of the whole `signoff sim` command, measured by `time`, with other work sharing the machine. At slow and fast the function bench also prints a power, which the power row judges at tt alone.

| Attempt | Corner | Worst (deg) | rms at the centre point (deg) | Samples over 3 deg | Power at tt (mW) | CPU (s) | Command |
|---|---|---|---|---|---|---|---|
| present | tt | 4.25 | 2.23 | 4 | 19.98 | | `signoff run signoff/emmlox.toml` |
| present | slow | 4.71 | 2.48 | 5 | | | `signoff run signoff/emmlox.toml` |
| present | fast | 4.10 | 2.05 | 2 | | | `signoff run signoff/emmlox.toml` |
| gm2_two | tt | 3.77 | 1.68 | 2 | 19.87 | 1372 | `signoff sim build/study/gm2_two.toml function --corner tt --samples 16 -j 3 --out build/study/out/gm2_two_function_tt` |
| gm2_two | slow | 4.26 | 1.91 | 2 | | 1555 | `signoff sim build/study/gm2_two.toml function --corner slow --samples 16 -j 3 --out build/study/out/gm2_two_function_slow` |
| gm2_two | fast | 3.60 | 1.57 | 1 | | 1669 | `signoff sim build/study/gm2_two.toml function --corner fast --samples 16 -j 3 --out build/study/out/gm2_two_function_fast` |
| gm2_two_plain | tt | 4.08 | 1.90 | 2 | 19.87 | 1253 | `signoff sim build/study/gm2_two.toml function --corner tt --samples 16 -j 3 --out build/study/out/gm2_two_function_tt`, run while that copy had no dummies, its folder then renamed to `gm2_two_plain_function_tt`; `build/study/gm2_two_plain.toml` now holds the same copy |
| gm1_four | tt | 4.02 | 1.80 | 2 | 19.18 | 1346 | `signoff sim build/study/gm1_four.toml function --corner tt --samples 16 -j 3 --out build/study/out/gm1_four_function_tt` |
| both_cut | tt | 3.75 | 1.59 | 1 | 19.26 | 1493 | `signoff sim build/study/both_cut.toml function --corner tt --samples 16 -j 3 --out build/study/out/both_cut_function_tt` |

## Gain and flatness

Each cell gives the band bench's gain, then its flatness, in dB, worst over -10, -5 and 0 dBm on the code that the bench chose (in parentheses). The limits are a gain of at least 3 dB and a flatness of at most 4 dB.

| Attempt | slow, 29.5 GHz | slow, 26 GHz | tt, 28 GHz | CPU (s) | Commands |
|---|---|---|---|---|---|
| present | 3.36 / 4.20 (0) | 6.60 / 4.35 (4) | 8.61 / 4.27 (3) | | `signoff run signoff/emmlox.toml` |
| gm2_two | 3.41 / 4.26 (0) | 6.40 / 4.61 (4) | 8.58 / 4.44 (3) | 413 | `signoff sim build/study/gm2_two.toml band --corner slow --at fout=26e9,29.5e9 -j 2 --out build/study/out/gm2_two_band_slow` and `signoff sim build/study/gm2_two.toml band --corner tt --at fout=28e9 -j 1 --out build/study/out/gm2_two_band_tt` |
| gm1_four | 6.20 / 4.43 (1) | 3.44 / 4.49 (4) | 6.09 / 4.36 (3) | 412 | the same two commands on `build/study/gm1_four.toml`, out folders `gm1_four_band_slow` and `gm1_four_band_tt` |
| both_cut | 6.27 / 4.49 (1) | 3.40 / 4.64 (4) | 6.15 / 4.43 (3) | 402 | the same two commands on `build/study/both_cut.toml`, out folders `both_cut_band_slow` and `both_cut_band_tt` |

## Stability

The regen bench at tt (`signoff sim build/study/NAME.toml regen --corner tt -j 1 --out build/study/out/NAME_regen_tt`, about 15 s each) gives these small-signal figures. The present row comes from `signoff sim signoff/emmlox.toml regen --corner tt -j 1 --out build/study/out/present_regen_tt`, and the attempts' rows from their copies before the dummies were added, which are the same nominal circuits.

| Attempt | Largest g (stability row) | Q_eff, code 0 | Q_eff, code 1 | Q_eff, code 7 |
|---|---|---|---|---|
| present | 0.589 | 30.3 | 29.4 | 25.2 |
| gm2_two | 0.552 | 28.0 | 26.7 | 21.5 |
| gm1_four | 0.560 | 31.5 | 29.5 | 23.5 |
| both_cut | 0.553 | 31.1 | 28.7 | 21.6 |

No ring-down run was made. Ring-down settles in 1.56 to 1.87 ns in the sign-off run against a 5 ns limit, and its time follows Q_eff, which rises by at most 4 % (gm1_four, code 0).

## Reading

gm2_two is the best of the three. It lowers the centre-point rms by about a quarter at every corner (2.23 to 1.68 deg at tt, 2.48 to 1.91 at slow, 2.05 to 1.57 at fast) and cuts the samples over 3 deg from 11 to 5 of 48, while the gain at the binding points holds (3.41 dB at slow, 29.5 GHz, against 3.36) and the power falls by 0.1 mW. It pays 0.06 to 0.26 dB of flatness, a row that is already open. Two effects add: each tank node carries two fewer area draws, and the emitter resistance of the remaining devices lowers g, so Q_eff at the centre codes falls by about 9 %. The paired samples show the cut lowering the error in 11 of the 16 samples at tt, but the worst stays at sample 5 (3.77 deg at tt, 4.26 at slow, 3.60 at fast), so the row still misses.

gm1_four lowers the rms by about a fifth, less than gm2_two, because its gm2 tail cut was sized to hold Q_eff at code 1. The cut also lowers Q_eff at codes 4 to 7, and the gain at slow, 26 GHz falls to 3.44 dB. The larger base swing raises the largest base-collector voltage that the band bench reads at slow, 29.5 GHz to 0.51 V, against 0.36 V for gm2_two, whose input pair is the present one. The gain at slow, 29.5 GHz rises to 6.2 dB because the bench now chooses code 1 there.

gm2_two_plain, the same circuit on a fresh set of draws, reads 1.90 deg rms and 4.08 deg worst at tt. The spread between the two sets is what 16 samples allow (about 18 % on an rms), which is why the attempts are compared on paired draws.

both_cut gives the lowest rms at tt (1.59 deg, 29 % under the present circuit), but it keeps only 0.4 dB of gain margin at slow, 26 GHz and widens the flatness to 4.64 dB there, so it was not run at slow and fast.

None of the attempts reaches the rms of about 1.1 deg that the row needs at every corner. Taking draws off the tank nodes helps about as the square root of the device count, so the rest must come from a lower tank impedance at the centre codes. The gain at slow, 29.5 GHz is the limit of that, because code 0 at slow lies about 2 % above 29.5 GHz.
