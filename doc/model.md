# Chain model

The figures in this document were made before the zero phase and do not describe the current design.

The chain model is a real-number SystemVerilog description of the Wacten signal path (model/), run with the sequencer RTL (rtl/wk_seq.sv) under Verilator. Each analog block is a module that follows its equation, and every value that sets a figure is a plusarg fitted from transistor runs of the blocks at the same corner, so the model carries no numbers of its own.

| Module | Behaviour | Parameters |
|---|---|---|
| wk_rect_model | ENV settles with one time constant onto idle + gain A^2 while PON is high, A in Vppd, and onto the off level while PON is low | rect_idle_v, rect_gain_v_per_v2, rect_tau_ns, rect_off_v |
| wk_replica_model | THR settles the same way onto idle + offset + slope times the trim code | ladder_offset_v, ladder_slope_v |
| wk_follower_model | the held node moves toward its input plus the offset with a time constant, limited to the slew rate, while TRACK and PON are high, and holds while TRACK is low | follower_slew_v_per_ns, follower_tau_ns, follower_offset_v, follower_start_v |
| wk_latch_model | on STROBE rising, the sign of ENV minus THR minus the offset appears after the decision time at 1 mV plus tau ln(1 mV / overdrive) | latch_offset_v, latch_decide_ns, latch_tau_ns |
| wk_shift_model | transport delay of each level shifter | lsup_delay_ns, lsdn_delay_ns |
| wacten_model | the top, with the IP's logic pins and the input amplitude in mVppd | |

## Fits

The command bench `model` simulates short block decks at each corner (benches/model_rect.sp, model_follower.sp and model_latch.sp) with the drawn wk_bias, wk_ota and wk_hold extracted and the other blocks from their schematics, and fits the parameters with measure/model_fit.py. The rectifier's idle level and gain come from ENV at the hold instant, 60 ns after PON rises, at 0, 30 and 100 mVppd, and its time constant from the 63% point of the 100 mVppd trace. The ladder line comes from THR minus the quiet ENV at the hold for trim codes 1000, 0000 and 1111. The follower's slew, time constant and offset come from 0.8 V steps up and down, and the latch's offset, decision time and regeneration time constant from its decision times at +1, -1, +10 and -10 mV.

The bench then runs the model and one transistor wake deck (benches/model_wake.sp, the power-up, the park and two wakes of the chain deck at 100 and then 30 mVppd) and compares them. wake_err_pct is the larger difference in the time from EN rising to VALID rising, in percent of the transistors' time. margin_err_pct is the larger difference in held ENV minus THR, 4 ns after TRACK falls, in percent of the transistors' 100 mVppd step from the rectifier deck.

## Sweeps

The sweeps below are written by `make model-sweeps`, which runs the model bench at each corner and then the model alone (model/tb/sweep_tb.sv) with that corner's fitted parameters. Every wake starts after the park, with the trim at 1000 for the amplitude sweep and with no input for the trim sweep. The figures are model figures, fitted from extracted wk_bias, wk_ota and wk_hold and schematic other blocks.

### Model bench at each corner

| Figure | typical | slow | fast |
|---|---|---|---|
| wake_err_pct | 0.38389 | 0.025857 | 0.44721 |
| margin_err_pct | 42.177 | 49.77 | 31.384 |
| margin_100_model_mv | 75.479 | 123.6 | 56.266 |
| margin_100_tran_mv | 168.1 | 233.96 | 95.472 |
| margin_30_model_mv | -121.35 | -109.52 | -87.903 |
| margin_30_tran_mv | -55.98 | 18.479 | -36.332 |
| step_100_mv | 219.61 | 257.18 | 164.32 |
| rect_idle_v | 1.6148 | 0.8276 | 1.8232 |
| rect_gain_mv_per_mvppd2 | 0.021958 | 0.025712 | 0.016432 |
| rect_tau_ns | 0.32194 | 0.1738 | 0.31717 |
| ladder_offset_mv | 80.262 | 75.136 | 61.577 |
| ladder_slope_mv | 7.6735 | 7.2282 | 5.3102 |
| thr_mid_model_pct | 64.51 | 51.712 | 63.329 |
| follower_slew_v_per_us | 51.041 | 50.31 | 51.441 |
| follower_tau_ns | 10.07 | 8.9914 | 12.763 |
| follower_offset_mv | -0.52165 | -0.70314 | -0.38228 |
| latch_offset_mv | 0.0004697 | 6.7915e-05 | 0.00020612 |
| latch_decide_ns | 1.781 | 1.7429 | 1.8616 |
| latch_tau_ns | 0.14871 | 0.14701 | 0.15396 |
| lsup_delay_ns | 1.3351 | 1.7114 | 1.1972 |
| lsdn_delay_ns | 0.43733 | 0.76252 | 0.32506 |

Margins and the step are in mV. The transistor margins come from the transistor wake deck and the step from the rectifier deck, and every other figure comes from the fits or the model.

At typical, the bench missed these rows: model_margin_agreement.
At slow, the bench missed these rows: model_margin_agreement.
At fast, the bench missed these rows: model_margin_agreement.

### Detection against amplitude

Held ENV minus THR in mV and the decision (1 is DET asserted) at trim 1000.

| Amplitude (mVppd) | typical | slow | fast |
|---|---|---|---|
| 0 | -138.0, 0 | -132.5, 0 | -98.0, 0 |
| 5 | -141.1, 0 | -132.3, 0 | -103.6, 0 |
| 10 | -139.4, 0 | -130.4, 0 | -102.4, 0 |
| 15 | -136.7, 0 | -127.2, 0 | -100.4, 0 |
| 20 | -132.9, 0 | -122.7, 0 | -97.5, 0 |
| 25 | -127.9, 0 | -116.9, 0 | -93.8, 0 |
| 30 | -121.9, 0 | -109.8, 0 | -89.3, 0 |
| 35 | -114.8, 0 | -101.5, 0 | -84.0, 0 |
| 40 | -106.5, 0 | -91.8, 0 | -77.8, 0 |
| 45 | -97.2, 0 | -80.9, 0 | -70.8, 0 |
| 50 | -86.8, 0 | -68.7, 0 | -63.0, 0 |
| 55 | -75.3, 0 | -55.2, 0 | -54.4, 0 |
| 60 | -62.6, 0 | -40.4, 0 | -45.0, 0 |
| 65 | -48.9, 0 | -24.4, 0 | -34.7, 0 |
| 70 | -34.1, 0 | -7.0, 0 | -23.6, 0 |
| 75 | -18.2, 0 | +11.6, 1 | -11.7, 0 |
| 80 | -1.2, 0 | +31.6, 1 | +1.0, 1 |
| 85 | +16.9, 1 | +52.8, 1 | +14.5, 1 |
| 90 | +36.2, 1 | +75.3, 1 | +28.9, 1 |
| 95 | +56.5, 1 | +99.1, 1 | +44.1, 1 |
| 100 | +77.9, 1 | +124.1, 1 | +60.1, 1 |
| 105 | +100.4, 1 | +150.5, 1 | +76.9, 1 |
| 110 | +124.0, 1 | +178.1, 1 | +94.6, 1 |
| 115 | +148.7, 1 | +207.0, 1 | +113.1, 1 |
| 120 | +174.5, 1 | +237.2, 1 | +132.4, 1 |
| 125 | +201.4, 1 | +268.7, 1 | +152.5, 1 |
| 130 | +229.4, 1 | +301.5, 1 | +173.4, 1 |
| 135 | +258.4, 1 | +335.6, 1 | +195.2, 1 |
| 140 | +288.6, 1 | +370.9, 1 | +217.8, 1 |
| 145 | +319.9, 1 | +407.6, 1 | +241.2, 1 |
| 150 | +352.3, 1 | +445.5, 1 | +265.4, 1 |
| 155 | +385.8, 1 | +484.7, 1 | +290.4, 1 |
| 160 | +420.4, 1 | +525.2, 1 | +316.3, 1 |
| 165 | +456.1, 1 | +567.0, 1 | +343.0, 1 |
| 170 | +492.8, 1 | +610.0, 1 | +370.5, 1 |
| 175 | +530.7, 1 | +654.4, 1 | +398.9, 1 |
| 180 | +569.7, 1 | +700.0, 1 | +428.0, 1 |
| 185 | +609.7, 1 | +747.0, 1 | +458.0, 1 |
| 190 | +650.9, 1 | +795.2, 1 | +488.8, 1 |
| 195 | +693.2, 1 | +844.7, 1 | +520.4, 1 |
| 200 | +736.5, 1 | +895.4, 1 | +552.9, 1 |

- typical: DET is asserted from 85 mVppd.
- slow: DET is asserted from 75 mVppd.
- fast: DET is asserted from 80 mVppd.

### Threshold against trim code

Held THR minus the held quiet ENV in mV, and as a share of the fitted 100 mVppd step.

| Trim | typical | slow | fast |
|---|---|---|---|
| 0000 | 77.6 (35.4%) | 73.2 (28.4%) | 55.7 (33.9%) |
| 0001 | 87.9 (40.0%) | 82.3 (32.0%) | 66.8 (40.6%) |
| 0010 | 95.6 (43.5%) | 89.6 (34.8%) | 72.1 (43.9%) |
| 0011 | 103.3 (47.0%) | 96.8 (37.7%) | 77.5 (47.1%) |
| 0100 | 110.9 (50.5%) | 104.0 (40.5%) | 82.8 (50.4%) |
| 0101 | 118.6 (54.0%) | 111.3 (43.3%) | 88.1 (53.6%) |
| 0110 | 126.3 (57.5%) | 118.5 (46.1%) | 93.4 (56.8%) |
| 0111 | 133.9 (61.0%) | 125.7 (48.9%) | 98.7 (60.1%) |
| 1000 | 141.6 (64.5%) | 132.9 (51.7%) | 104.0 (63.3%) |
| 1001 | 149.3 (68.0%) | 140.2 (54.5%) | 109.3 (66.5%) |
| 1010 | 157.0 (71.5%) | 147.4 (57.3%) | 114.6 (69.8%) |
| 1011 | 164.7 (75.0%) | 154.6 (60.1%) | 119.9 (73.0%) |
| 1100 | 172.3 (78.5%) | 161.9 (63.0%) | 125.2 (76.2%) |
| 1101 | 180.0 (82.0%) | 169.1 (65.8%) | 130.6 (79.4%) |
| 1110 | 187.7 (85.5%) | 176.3 (68.6%) | 135.9 (82.7%) |
| 1111 | 195.3 (89.0%) | 183.6 (71.4%) | 141.2 (85.9%) |
