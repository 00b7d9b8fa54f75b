# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, by `make crossings CROSSINGS='slow_hot fast_hot_low ss_bcs_cold ff_wcs_hot' BENCHES='bias regen band'`. Rows that the specification sets at other corners alone are not judged here.

## slow_hot

ss transistors, 1.14 V, 85 C, wcs resistors, wcs capacitors and wcs HBTs.

`signoff sim runs/crossings.toml bias --corner slow_hot`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| tail1_ma | 5.138 | mA | gm1_tail | at least 5.0 mA | met |
| startup_ns | 472.8 | ns | startup | at most 1000 ns | met |

The run gave no figures or failed: bias slow_hot: the measure crossover_hz, crossover_phase found nothing, and other figures rest on it; see build/signoff/crossings.sim.bias/spec/bias/slow_hot/run.log


`signoff sim runs/crossings.toml regen --corner slow_hot`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| loop_gain | 0.4407 |  | stability | at most 1 | met |
| code0_loop_gain | 0.4407 |  |  |  |  |
| code1_loop_gain | 0.4048 |  |  |  |  |
| code2_loop_gain | 0.3821 |  |  |  |  |
| code3_loop_gain | 0.3751 |  |  |  |  |
| code4_loop_gain | 0.3815 |  |  |  |  |
| code5_loop_gain | 0.3738 |  |  |  |  |
| code6_loop_gain | 0.3675 |  |  |  |  |
| code7_loop_gain | 0.3655 |  |  |  |  |
| code0_q_eff | 21.91 |  |  |  |  |
| code1_q_eff | 18.38 |  |  |  |  |
| code2_q_eff | 16.62 |  |  |  |  |
| code3_q_eff | 15.76 |  |  |  |  |
| code4_q_eff | 15.29 |  |  |  |  |
| code5_q_eff | 14.69 |  |  |  |  |
| code6_q_eff | 14.43 |  |  |  |  |
| code7_q_eff | 14.21 |  |  |  |  |
| trap_depth_code0_db | 31.35 | dB |  |  |  |
| trap_depth_code7_db | 37.01 | dB |  |  |  |
| trap_depth_db | 31.35 | dB |  |  |  |


`signoff sim runs/crossings.toml band --corner slow_hot --at fout=26e9,30e9`

At fout = 2.6e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 2.713 | dB | gain_3f | at least 3 dB | missed |
| suppression_db | 38.19 | dB | suppression | at least 25 dB | met |
| suppression_db | 38.19 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 5.569 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.2832 | V |  |  |  |
| band_code | 3 |  |  |  |  |
| margin_db | -1.569 | dB |  |  |  |

At fout = 3e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 5.867 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 32.25 | dB | suppression | at least 25 dB | met |
| suppression_db | 32.25 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 5.152 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.3802 | V |  |  |  |
| band_code | 0 |  |  |  |  |
| margin_db | -1.152 | dB |  |  |  |

The run gave no figures or failed: signoff sim ended with status 1, and the tables above show the rows that missed


## fast_hot_low

ff transistors, 1.14 V, 85 C, bcs resistors, bcs capacitors and bcs HBTs.

`signoff sim runs/crossings.toml bias --corner fast_hot_low`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| tail1_ma | 5.878 | mA | gm1_tail | at least 5.0 mA | met |
| startup_ns | 313.5 | ns | startup | at most 1000 ns | met |
| phase_margin_deg | 63.73 | deg | bias_stability | at least 45 deg | met |


`signoff sim runs/crossings.toml regen --corner fast_hot_low`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| loop_gain | 0.5926 |  | stability | at most 1 | met |
| code0_loop_gain | 0.5926 |  |  |  |  |
| code1_loop_gain | 0.5612 |  |  |  |  |
| code2_loop_gain | 0.5376 |  |  |  |  |
| code3_loop_gain | 0.5345 |  |  |  |  |
| code4_loop_gain | 0.5489 |  |  |  |  |
| code5_loop_gain | 0.5421 |  |  |  |  |
| code6_loop_gain | 0.5356 |  |  |  |  |
| code7_loop_gain | 0.5363 |  |  |  |  |
| code0_q_eff | 32.05 |  |  |  |  |
| code1_q_eff | 27.1 |  |  |  |  |
| code2_q_eff | 24.32 |  |  |  |  |
| code3_q_eff | 23.26 |  |  |  |  |
| code4_q_eff | 23.09 |  |  |  |  |
| code5_q_eff | 22.14 |  |  |  |  |
| code6_q_eff | 21.64 |  |  |  |  |
| code7_q_eff | 21.39 |  |  |  |  |
| trap_depth_code0_db | 31.8 | dB |  |  |  |
| trap_depth_code7_db | 37.77 | dB |  |  |  |
| trap_depth_db | 31.8 | dB |  |  |  |


`signoff sim runs/crossings.toml band --corner fast_hot_low --at fout=26e9,30e9`

At fout = 2.6e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 6.21 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 36.74 | dB | suppression | at least 25 dB | met |
| suppression_db | 36.74 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 4.522 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.2758 | V |  |  |  |
| band_code | 6 |  |  |  |  |
| margin_db | -0.5224 | dB |  |  |  |

At fout = 3e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 5.035 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 35.97 | dB | suppression | at least 25 dB | met |
| suppression_db | 35.97 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 5.108 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.3594 | V |  |  |  |
| band_code | 1 |  |  |  |  |
| margin_db | -1.108 | dB |  |  |  |

The run gave no figures or failed: signoff sim ended with status 1, and the tables above show the rows that missed


## ss_bcs_cold

ss transistors, 1.14 V, -40 C, bcs resistors, bcs capacitors and bcs HBTs.

`signoff sim runs/crossings.toml bias --corner ss_bcs_cold`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| tail1_ma | 5.882 | mA | gm1_tail | at least 5.0 mA | met |
| startup_ns | 323 | ns | startup | at most 1000 ns | met |
| phase_margin_deg | 67.01 | deg | bias_stability | at least 45 deg | met |


`signoff sim runs/crossings.toml regen --corner ss_bcs_cold`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| loop_gain | 0.7164 |  | stability | at most 1 | met |
| code0_loop_gain | 0.7164 |  |  |  |  |
| code1_loop_gain | 0.6996 |  |  |  |  |
| code2_loop_gain | 0.6822 |  |  |  |  |
| code3_loop_gain | 0.6853 |  |  |  |  |
| code4_loop_gain | 0.7075 |  |  |  |  |
| code5_loop_gain | 0.6985 |  |  |  |  |
| code6_loop_gain | 0.685 |  |  |  |  |
| code7_loop_gain | 0.6797 |  |  |  |  |
| code0_q_eff | 45.05 |  |  |  |  |
| code1_q_eff | 39.45 |  |  |  |  |
| code2_q_eff | 35.64 |  |  |  |  |
| code3_q_eff | 34.87 |  |  |  |  |
| code4_q_eff | 36.25 |  |  |  |  |
| code5_q_eff | 34.31 |  |  |  |  |
| code6_q_eff | 32.64 |  |  |  |  |
| code7_q_eff | 31.75 |  |  |  |  |
| trap_depth_code0_db | 31.92 | dB |  |  |  |
| trap_depth_code7_db | 38.17 | dB |  |  |  |
| trap_depth_db | 31.92 | dB |  |  |  |


`signoff sim runs/crossings.toml band --corner ss_bcs_cold --at fout=26e9,30e9`

At fout = 2.6e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 6.223 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 37.79 | dB | suppression | at least 25 dB | met |
| suppression_db | 37.79 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 3.25 | dB | flatness | at most 4 dB | met |
| vbc_max_v | 0.2803 | V |  |  |  |
| band_code | 6 |  |  |  |  |
| margin_db | 0.7499 | dB |  |  |  |

At fout = 3e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 9.964 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 40.58 | dB | suppression | at least 25 dB | met |
| suppression_db | 40.58 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 4.043 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.4469 | V |  |  |  |
| band_code | 2 |  |  |  |  |
| margin_db | -0.0434 | dB |  |  |  |

The run gave no figures or failed: signoff sim ended with status 1, and the tables above show the rows that missed


## ff_wcs_hot

ff transistors, 1.26 V, 85 C, wcs resistors, wcs capacitors and wcs HBTs.

`signoff sim runs/crossings.toml bias --corner ff_wcs_hot`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| tail1_ma | 5.381 | mA | gm1_tail | at least 5.0 mA | met |
| startup_ns | 408.2 | ns | startup | at most 1000 ns | met |
| phase_margin_deg | 72.69 | deg | bias_stability | at least 45 deg | met |


`signoff sim runs/crossings.toml regen --corner ff_wcs_hot`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| loop_gain | 0.4916 |  | stability | at most 1 | met |
| code0_loop_gain | 0.4916 |  |  |  |  |
| code1_loop_gain | 0.4571 |  |  |  |  |
| code2_loop_gain | 0.433 |  |  |  |  |
| code3_loop_gain | 0.426 |  |  |  |  |
| code4_loop_gain | 0.4297 |  |  |  |  |
| code5_loop_gain | 0.4218 |  |  |  |  |
| code6_loop_gain | 0.4143 |  |  |  |  |
| code7_loop_gain | 0.4122 |  |  |  |  |
| code0_q_eff | 23.73 |  |  |  |  |
| code1_q_eff | 20.3 |  |  |  |  |
| code2_q_eff | 18.5 |  |  |  |  |
| code3_q_eff | 17.68 |  |  |  |  |
| code4_q_eff | 17.17 |  |  |  |  |
| code5_q_eff | 16.57 |  |  |  |  |
| code6_q_eff | 16.27 |  |  |  |  |
| code7_q_eff | 16.06 |  |  |  |  |
| trap_depth_code0_db | 31.29 | dB |  |  |  |
| trap_depth_code7_db | 37.29 | dB |  |  |  |
| trap_depth_db | 31.29 | dB |  |  |  |


`signoff sim runs/crossings.toml band --corner ff_wcs_hot --at fout=26e9,30e9`

At fout = 2.6e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 3.033 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 38.31 | dB | suppression | at least 25 dB | met |
| suppression_db | 38.31 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 5.319 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.2113 | V |  |  |  |
| band_code | 3 |  |  |  |  |
| margin_db | -1.319 | dB |  |  |  |

At fout = 3e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 5.394 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 31.33 | dB | suppression | at least 25 dB | met |
| suppression_db | 31.33 | dB | suppression_stretch | at least 32 dB | missed (stretch) |
| flatness_db | 5.199 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.3366 | V |  |  |  |
| band_code | 0 |  |  |  |  |
| margin_db | -1.199 | dB |  |  |  |

The run gave no figures or failed: signoff sim ended with status 1, and the tables above show the rows that missed
