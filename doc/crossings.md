# Crossings

The figures in this document were made before the zero phase and do not describe the current design.

The three corners that signoff judges put process, supply, temperature and passives at their matched extremes. The crossings below put them against each other, where a block can run out of headroom or speed that the matched corners do not show. `make crossings` runs each block's shortest bench at every crossing from signoff/crossings/wacten_crossings.toml, which includes the project's configuration and which CI does not run. Each log in build/crossings/ starts every run with the command that made it.

| Crossing | Process | VDDA | VDDD | Temperature | res, cap |
|---|---|---|---|---|---|
| slow_cold_high | ss | 3.6 V | 1.08 V | -40 C | wcs |
| fast_hot_low | ff | 3.0 V | 1.08 V | 85 C | bcs |
| slow_passives_fast | ss | 3.0 V | 1.08 V | -40 C | bcs |
| fast_passives_slow | ff | 3.6 V | 1.32 V | 85 C | wcs |

## Results

Every figure comes from `make -k crossings` in the project's checkout on commit f0360d3 (2026-12-26), with only the line of benches/ota_loop.sp that writes loop.dat added, which moves no figure, at the nominal sample, with the drawn wk_bias, wk_ota and wk_hold simulated from their extracted netlists and the other blocks from their schematics. The command for each bench was `signoff sim signoff/crossings/wacten_crossings.toml BENCH --corner CROSSING --samples 0`. The target was started twice, and the ota_dc, ota_loop and chain runs come from the first start, made without `--samples 0`, which gives the same nominal figures for benches whose rows have no samples. Misses are in bold.

| Row | Limit | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|---|
| rectifier_step | 120 mV or more | 333 | 157 | 192 | 220 |
| rectifier_headroom, ENV at 100 mVppd | 2.3 V or less | 2.27 | 1.95 | 1.52 | **2.63** |
| ENV idle at c6 (rect bench) | | 1.52 V | 1.62 V | 0.51 V | 2.39 V |
| follower_error | 5 mV or less | 0.55 | 0.40 | 0.53 | 0.35 |
| phase_margin | 55 degrees or more | 68.8 | 61.2 | 61.9 | 69.1 |
| bias_settling | 1 mV or less | **59.3** | **33.0** | **45.2** | **49.0** |
| gate_common_mode | 0.1 mV or less | **2.55** | **0.48** | **4.19** | **2.05** |
| threshold_midscale | 32 to 48% | **53.6** | **56.5** | 47.5 | **63.7** |
| threshold_span_low | 20% or less | **35.0** | **31.0** | **37.6** | 18.9 |
| threshold_span_high | 60% or more | 84.7 | 73.9 | 68.8 | 77.4 |
| threshold_monotonic | yes | yes | yes | yes | yes |
| latch_decision at 1 mV | 3 ns or less | 1.60 | 2.20 | 1.84 | 1.92 |
| latch_sign | right | right | right | right | right |
| down_shifter_delay | 3 ns or less | 1.12 | 0.69 | 1.12 | 0.47 |
| up_shifter_delay | 3 ns or less | 2.40 | 2.00 | 2.42 | 1.50 |
| up_shifter_high_supply, at VDDA 3.6 V | switches | yes | yes | yes | yes |

The whole chain was run at slow_cold_high only, the crossing where the up-shifters' pull-downs are weakest. It asserted at 100 mVppd with a held margin of +135 mV and stayed low at 30 mVppd with -83 mV, with a wake-up of 87.7 ns.

## What the crossings show

The amplifiers, the latch and the level shifters keep their rows at every crossing. The bias and threshold rows miss at the crossings as they do at the three corners, for the reasons that signoff/pending gives (VG still moving at c6).

ENV's idle level follows R_D, because the pair and the steering sink are both set by IBIAS. With the passives at bcs and the devices slow it falls to 0.51 V, below the followers' 1.4 V input floor, and with the passives at wcs and the devices fast it rises to 2.39 V, above their 2.2 V ceiling, where the 100 mVppd burst drives ENV to 2.63 V against the 2.3 V budget. Neither the chain nor the offset bench was run at those two crossings. Both cases are listed in signoff/pending under crossings, and a loop that holds the idle level near 1.6 V (design review R15) is the fix for both.
