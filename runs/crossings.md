# Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges, by `make crossings CROSSINGS='slow_hot fast_hot_low ss_bcs_cold ff_wcs_hot' BENCHES='bias regen band'`. Rows that the specification sets at other corners alone are not judged here.

## slow_hot

ss transistors, 1.14 V, 85 C, wcs resistors, wcs capacitors and wcs HBTs.

`signoff sim runs/crossings.toml bias --corner slow_hot`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| tail1_ma | 5.314 | mA | gm1_tail | at least 5.0 mA | met |
| startup_ns | 60.96 | ns | startup | at most 1000 ns | met |

The run gave no figures or failed: bias slow_hot: the measure crossover_hz, crossover_phase found nothing, and other figures rest on it; see build/signoff/crossings.sim.bias/spec/bias/slow_hot/run.log


`signoff sim runs/crossings.toml regen --corner slow_hot`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| loop_gain | 0.4386 |  | stability | at most 1 | met |
| code0_loop_gain | 0.4386 |  |  |  |  |
| code1_loop_gain | 0.4033 |  |  |  |  |
| code2_loop_gain | 0.3809 |  |  |  |  |
| code3_loop_gain | 0.3741 |  |  |  |  |
| code4_loop_gain | 0.3806 |  |  |  |  |
| code5_loop_gain | 0.3729 |  |  |  |  |
| code6_loop_gain | 0.3667 |  |  |  |  |
| code7_loop_gain | 0.3648 |  |  |  |  |
| code0_q_eff | 21.75 |  |  |  |  |
| code1_q_eff | 18.28 |  |  |  |  |
| code2_q_eff | 16.55 |  |  |  |  |
| code3_q_eff | 15.7 |  |  |  |  |
| code4_q_eff | 15.24 |  |  |  |  |
| code5_q_eff | 14.65 |  |  |  |  |
| code6_q_eff | 14.4 |  |  |  |  |
| code7_q_eff | 14.18 |  |  |  |  |
| trap_depth_code0_db | 31.36 | dB |  |  |  |
| trap_depth_code7_db | 36.99 | dB |  |  |  |
| trap_depth_db | 31.36 | dB |  |  |  |


`signoff sim runs/crossings.toml band --corner slow_hot --at fout=26e9,30e9`

At fout = 2.6e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 2.785 | dB | gain_3f | at least 3 dB | missed |
| suppression_db | 38 | dB | suppression | at least 25 dB | met |
| suppression_db | 38 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 5.554 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.2826 | V |  |  |  |
| band_code | 3 |  |  |  |  |
| margin_db | -1.554 | dB |  |  |  |

At fout = 3e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 5.989 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 32.08 | dB | suppression | at least 25 dB | met |
| suppression_db | 32.08 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 5.207 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.3833 | V |  |  |  |
| band_code | 0 |  |  |  |  |
| margin_db | -1.207 | dB |  |  |  |

The run gave no figures or failed: signoff sim ended with status 1, and the tables above show the rows that missed


## fast_hot_low

ff transistors, 1.14 V, 85 C, bcs resistors, bcs capacitors and bcs HBTs.

`signoff sim runs/crossings.toml bias --corner fast_hot_low`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| tail1_ma | 6.071 | mA | gm1_tail | at least 5.0 mA | met |
| startup_ns | 66.82 | ns | startup | at most 1000 ns | met |
| phase_margin_deg | 65.44 | deg | bias_stability | at least 45 deg | met |


`signoff sim runs/crossings.toml regen --corner fast_hot_low`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| loop_gain | 0.59 |  | stability | at most 1 | met |
| code0_loop_gain | 0.59 |  |  |  |  |
| code1_loop_gain | 0.5593 |  |  |  |  |
| code2_loop_gain | 0.536 |  |  |  |  |
| code3_loop_gain | 0.5332 |  |  |  |  |
| code4_loop_gain | 0.5477 |  |  |  |  |
| code5_loop_gain | 0.5411 |  |  |  |  |
| code6_loop_gain | 0.5347 |  |  |  |  |
| code7_loop_gain | 0.5355 |  |  |  |  |
| code0_q_eff | 31.72 |  |  |  |  |
| code1_q_eff | 26.9 |  |  |  |  |
| code2_q_eff | 24.18 |  |  |  |  |
| code3_q_eff | 23.14 |  |  |  |  |
| code4_q_eff | 22.98 |  |  |  |  |
| code5_q_eff | 22.05 |  |  |  |  |
| code6_q_eff | 21.56 |  |  |  |  |
| code7_q_eff | 21.32 |  |  |  |  |
| trap_depth_code0_db | 31.8 | dB |  |  |  |
| trap_depth_code7_db | 37.77 | dB |  |  |  |
| trap_depth_db | 31.8 | dB |  |  |  |


`signoff sim runs/crossings.toml band --corner fast_hot_low --at fout=26e9,30e9`

At fout = 2.6e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 6.24 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 36.52 | dB | suppression | at least 25 dB | met |
| suppression_db | 36.52 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 4.447 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.2764 | V |  |  |  |
| band_code | 6 |  |  |  |  |
| margin_db | -0.4472 | dB |  |  |  |

At fout = 3e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 5.043 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 35.75 | dB | suppression | at least 25 dB | met |
| suppression_db | 35.75 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 5.043 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.355 | V |  |  |  |
| band_code | 1 |  |  |  |  |
| margin_db | -1.043 | dB |  |  |  |

The run gave no figures or failed: signoff sim ended with status 1, and the tables above show the rows that missed


## ss_bcs_cold

ss transistors, 1.14 V, -40 C, bcs resistors, bcs capacitors and bcs HBTs.

`signoff sim runs/crossings.toml bias --corner ss_bcs_cold`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| tail1_ma | 6.082 | mA | gm1_tail | at least 5.0 mA | met |
| startup_ns | 64.97 | ns | startup | at most 1000 ns | met |
| phase_margin_deg | 68.96 | deg | bias_stability | at least 45 deg | met |


`signoff sim runs/crossings.toml regen --corner ss_bcs_cold`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| loop_gain | 0.7132 |  | stability | at most 1 | met |
| code0_loop_gain | 0.7132 |  |  |  |  |
| code1_loop_gain | 0.697 |  |  |  |  |
| code2_loop_gain | 0.6801 |  |  |  |  |
| code3_loop_gain | 0.6834 |  |  |  |  |
| code4_loop_gain | 0.7058 |  |  |  |  |
| code5_loop_gain | 0.697 |  |  |  |  |
| code6_loop_gain | 0.6836 |  |  |  |  |
| code7_loop_gain | 0.6785 |  |  |  |  |
| code0_q_eff | 44.35 |  |  |  |  |
| code1_q_eff | 38.99 |  |  |  |  |
| code2_q_eff | 35.31 |  |  |  |  |
| code3_q_eff | 34.58 |  |  |  |  |
| code4_q_eff | 35.96 |  |  |  |  |
| code5_q_eff | 34.07 |  |  |  |  |
| code6_q_eff | 32.45 |  |  |  |  |
| code7_q_eff | 31.59 |  |  |  |  |
| trap_depth_code0_db | 31.92 | dB |  |  |  |
| trap_depth_code7_db | 38.18 | dB |  |  |  |
| trap_depth_db | 31.92 | dB |  |  |  |


`signoff sim runs/crossings.toml band --corner ss_bcs_cold --at fout=26e9,30e9`

At fout = 2.6e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 6.29 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 37.47 | dB | suppression | at least 25 dB | met |
| suppression_db | 37.47 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 3.236 | dB | flatness | at most 4 dB | met |
| vbc_max_v | 0.2827 | V |  |  |  |
| band_code | 6 |  |  |  |  |
| margin_db | 0.7644 | dB |  |  |  |

At fout = 3e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 9.995 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 40.2 | dB | suppression | at least 25 dB | met |
| suppression_db | 40.2 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 4.08 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.4459 | V |  |  |  |
| band_code | 2 |  |  |  |  |
| margin_db | -0.07998 | dB |  |  |  |

The run gave no figures or failed: signoff sim ended with status 1, and the tables above show the rows that missed


## ff_wcs_hot

ff transistors, 1.26 V, 85 C, wcs resistors, wcs capacitors and wcs HBTs.

`signoff sim runs/crossings.toml bias --corner ff_wcs_hot`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| tail1_ma | 5.558 | mA | gm1_tail | at least 5.0 mA | met |
| startup_ns | 93.34 | ns | startup | at most 1000 ns | met |
| phase_margin_deg | 74.17 | deg | bias_stability | at least 45 deg | met |


`signoff sim runs/crossings.toml regen --corner ff_wcs_hot`

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| loop_gain | 0.4896 |  | stability | at most 1 | met |
| code0_loop_gain | 0.4896 |  |  |  |  |
| code1_loop_gain | 0.4556 |  |  |  |  |
| code2_loop_gain | 0.4318 |  |  |  |  |
| code3_loop_gain | 0.425 |  |  |  |  |
| code4_loop_gain | 0.4289 |  |  |  |  |
| code5_loop_gain | 0.4211 |  |  |  |  |
| code6_loop_gain | 0.4136 |  |  |  |  |
| code7_loop_gain | 0.4116 |  |  |  |  |
| code0_q_eff | 23.55 |  |  |  |  |
| code1_q_eff | 20.18 |  |  |  |  |
| code2_q_eff | 18.42 |  |  |  |  |
| code3_q_eff | 17.61 |  |  |  |  |
| code4_q_eff | 17.11 |  |  |  |  |
| code5_q_eff | 16.52 |  |  |  |  |
| code6_q_eff | 16.23 |  |  |  |  |
| code7_q_eff | 16.02 |  |  |  |  |
| trap_depth_code0_db | 31.29 | dB |  |  |  |
| trap_depth_code7_db | 37.28 | dB |  |  |  |
| trap_depth_db | 31.29 | dB |  |  |  |


`signoff sim runs/crossings.toml band --corner ff_wcs_hot --at fout=26e9,30e9`

At fout = 2.6e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 3.083 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 38.12 | dB | suppression | at least 25 dB | met |
| suppression_db | 38.12 | dB | suppression_stretch | at least 32 dB | met (stretch) |
| flatness_db | 5.266 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.2105 | V |  |  |  |
| band_code | 3 |  |  |  |  |
| margin_db | -1.266 | dB |  |  |  |

At fout = 3e+10:

| figure | value | unit | row | limit | status |
|---|---|---|---|---|---|
| gain_3f_db | 5.484 | dB | gain_3f | at least 3 dB | met |
| suppression_db | 31.15 | dB | suppression | at least 25 dB | met |
| suppression_db | 31.15 | dB | suppression_stretch | at least 32 dB | missed (stretch) |
| flatness_db | 5.232 | dB | flatness | at most 4 dB | missed |
| vbc_max_v | 0.3385 | V |  |  |  |
| band_code | 0 |  |  |  |  |
| margin_db | -1.232 | dB |  |  |  |

The run gave no figures or failed: signoff sim ended with status 1, and the tables above show the rows that missed
