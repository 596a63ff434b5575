# Crossings

The three corners that signoff judges put process, supply, temperature and passives at their matched extremes. The crossings below put them against each other, where a block can run out of headroom or speed that the matched corners do not show. `make crossings` runs each block's shortest bench at every crossing from signoff/crossings/wacten_crossings.toml, which includes the project's configuration and which CI does not run. Each log in build/crossings/ starts every run with the command that made it.

| Crossing | Process | VDDA | VDDD | Temperature | res, cap |
|---|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | 1.08 V | -40 C | wcs |
| fast_hot_low | ff | 3.0 V | 1.08 V | 85 C | bcs |
| slow_passives_fast | ss | 3.0 V | 1.08 V | -40 C | bcs |
| fast_passives_slow | ff | 3.6 V | 1.32 V | 85 C | wcs |

## Results

Every figure comes from one run on commit d21c520 (2026-12-26), whose netlists are those of the CI run on c0d109b, at the nominal sample, with the drawn wk_bias, wk_ota, wk_hold and wk_store simulated from their extracted netlists and the other blocks from their schematics: `signoff sim -j 4 signoff/crossings/wacten_crossings.toml rect ladder ota_dc ota_loop bias latch lsup chain --corner slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow --samples 0`, in place of `make crossings`, so that the benches ran side by side. The chain ran at all four crossings. Misses are in bold.

| Row | Limit | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|
| detect_100, chain | asserted | asserted | asserted | asserted | asserted |
| detect_30, chain | low | low | low | low | low |
| held margin at 100 and 30 mVppd, chain (worst wake) | | +115.8, -87.1 mV | +57.3, -16.0 mV | +101.5, -32.9 mV | +65.6, -51.8 mV |
| wake_up, chain | 250 ns or less | 137.5 | 137.5 | 137.5 | 137.5 |
| rectifier_step | 120 mV or more | 321 | 142 | 243 | 191 |
| rectifier_headroom, ENV at 100 mVppd | 2.3 V or less | 2.04 | 1.65 | 1.61 | 2.09 |
| ENV idle, rect bench | | 1.71 V | 1.48 V | 1.36 V | 1.86 V |
| follower input idle and at 100 mVppd, rect bench | 1.45 to 2.2 V | 1.87, 2.13 V | 1.58, 1.70 V | 1.58, 1.76 V | 1.89, 2.06 V |
| follower_error | 5 mV or less | 0.55 | 0.40 | 0.53 | 0.35 |
| phase_margin | 55 degrees or more | 69.0 | 61.4 | 62.1 | 69.2 |
| bias_settling | 1 mV or less | **73.8** | **32.6** | **26.2** | **18.2** |
| gate_common_mode | 0.1 mV or less | 0.084 | **0.407** | **0.270** | 0.073 |
| threshold_midscale | 32 to 48% | 46.4 | 32.2 | 34.8 | 45.8 |
| threshold_span_low | 20% or less | 11.5 | 6.1 | 7.0 | 11.4 |
| threshold_span_high | 60% or more | 73.5 | **57.9** | **59.4** | 73.7 |
| threshold_monotonic | yes | yes | yes | yes | yes |
| up_shifter_delay | 3 ns or less | 2.40 | 2.00 | 2.42 | 1.50 |
| up_shifter_high_supply, VDDA 3.6 V | switches | yes, 2.40 ns | yes, 1.83 ns | yes, 2.40 ns | yes, 1.50 ns |
| latch_decision | 3 ns or less | 1.60 | 2.20 | 1.84 | 1.92 |
| down_shifter_delay | 3 ns or less | 1.12 | 0.69 | 1.12 | 0.47 |

Every block works at every crossing, and the chain decides right at each of them. The weakest margin is the 30 mVppd wake at fast_hot_low (-16.0 mV), where the rectifier's step is smallest. The bias and gate common-mode rows miss as they do at the corners (signoff/pending). threshold_span_high misses at the two crossings with bcs passives and VDDA at 3.0 V, where code 1111 lands at 57.9% and 59.4% of the step. The cause was not looked into. The threshold at midscale stays inside 32 to 48% at every crossing, and the trim span still reaches from 6.1% to 57.9% at the worst one. This case is listed in signoff/pending under crossings.
