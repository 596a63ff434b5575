# Chain model

The chain model is a real-number SystemVerilog description of the Wacten signal path (model/), run with the sequencer RTL (rtl/wk_seq.sv) under Verilator. Each analog block is a module that follows its equation, and every value that sets a figure is a plusarg fitted from transistor runs of the blocks at the same corner, so the model carries no numbers of its own.

Every wake zeroes the chain before it measures. From c0, ZERO shorts both gate pairs and CLAMP holds both follower inputs at the mid level. CLAMP falls at c4, ZERO at c5 and TRACK at c11, so the hold opens 60 ns after the short. Each follower input then sits at the mid level plus k times the change of its rectifier output since the clamp edge, and the held difference is

```
env_held - thr_held = k (gain (1 - leak^2) A^2 - (offset + slope code) r)
```

less the followers' lag, where A is the burst in Vppd, k the storage division and r the share of the replica's step that has arrived at the hold. Levels and drifts that both sides share cancel.

| Module | Behaviour | Parameters |
|---|---|---|
| wk_rect_model | ENV settles onto the off level while PON is low and onto idle + gain (leak A)^2 while ZERO is high, both with the start time constant. Once ZERO falls, it settles onto idle + residue + gain A^2 with the rectifier's time constant. | rect_off_v, rect_start_ns, rect_idle_v, rect_leak, rect_gain_v_per_v2, rect_residue_v, rect_tau_ns |
| wk_replica_model | THR settles onto its own zero-phase level while ZERO is high. Once ZERO falls, the gates' share g of the ladder's differential approaches 1 with the gate time constant, and THR settles onto the zero-phase level + residue + (offset + slope code) g^2 with the rectifier's time constant. | replica_idle_v, replica_tau_ns, ladder_offset_v, ladder_slope_v, and the rectifier's residue and time constants |
| wk_store_model | the output is the mid level while CLAMP is high, and the mid level + k (input - input at the clamp edge) once CLAMP falls | store_mid_v, store_gain |
| wk_follower_model | the output moves toward its input plus the offset with a time constant, limited to the slew rate, while PON is high, and is pulled to VSS while PON is low; the held node follows the output while TRACK is high and holds while TRACK is low | follower_slew_v_per_ns, follower_tau_ns, follower_offset_v, follower_start_v |
| wk_latch_model | on STROBE rising, the sign of ENV minus THR minus the offset appears after the decision time at 1 mV plus tau ln(1 mV / overdrive) | latch_offset_v, latch_decide_ns, latch_tau_ns |
| wk_shift_model | transport delay of each level shifter, PON, TRACK, STROBE, ZERO and CLAMP up and the decision down | lsup_delay_ns, lsdn_delay_ns |
| wacten_model | the top, with the IP's logic pins and the input amplitude in mVppd | |

## Fits

The command bench `model` simulates short block decks at each corner (benches/model_rect.sp, model_follower.sp and model_latch.sp) with the drawn blocks extracted and the others from their schematics, and fits the parameters with measure/model_fit.py. The rectifier deck parks the blocks for 2.5 us and then runs three wakes at trim 1000, 0000 and 1111 with the sequencer's timing. Its levels are read at the end of the zero phase (1 ns before the short opens, 50 ns after PON rises) and at the hold (110 ns after PON rises), in the first wake after the park.

| Parameter | Taken from |
|---|---|
| rect_idle_v, rect_residue_v | the quiet ENV at the end of the zero phase, and its change from there to the hold |
| rect_gain_v_per_v2 | the change of ENV at 30 and 100 mVppd over the residue, against A^2, with the zero-phase level's own square law added back |
| rect_leak | the square root of the zero-phase level's square law over the whole one |
| rect_tau_ns | the 63% point of the 100 mVppd ENV minus the quiet ENV after the short opens |
| rect_start_ns | the 63% point of the quiet ENV from its off level to its zero-phase level, from 10% of the PON edge |
| replica_idle_v | THR at the end of the zero phase, averaged over the three wakes |
| replica_tau_ns | the ratio of THR minus the quiet ENV at the hold to the same halfway there, at trim 1000, matched to the model's own gate and rectifier response |
| ladder_offset_v, ladder_slope_v | a line through the change of THR minus the quiet ENV at the three codes |
| store_mid_v | ENVZ 1 ns before the clamps open, 40 ns after PON rises |
| store_gain | the change of ENVZ over the change of ENV at 100 mVppd, from the end of the zero phase to the hold |

The gain, residue and ladder line are the final values of steps that are still settling at the hold, so that the model, which approaches them with the fitted time constants, meets the deck's levels at the hold. The follower's slew, time constant and offset come from 0.8 V steps up and down, and the latch's offset, decision time and regeneration time constant from its decision times at +1, -1, +10 and -10 mV.

The bench then runs the model and one transistor wake deck (benches/model_wake.sp, the power-up, the park and two wakes of the chain deck at 100 and then 30 mVppd) and compares them. wake_err_pct is the larger difference in the time from EN rising to VALID rising, in percent of the transistors' time. margin_err_pct is the larger difference in held ENV minus THR, 4 ns after TRACK falls, in percent of step_100_env_mv, the transistors' 100 mVppd step of ENV in the rectifier deck (its change from the end of the zero phase to the hold against the quiet one). step_100_envz_mv is that step times k, as the follower inputs see it.

## Sweeps

The sweeps below are written by `make model-sweeps`, which runs the model bench at each corner and then the model alone (model/tb/sweep_tb.sv) with that corner's fitted parameters. Every wake starts after the park, with the trim at 1000 for the amplitude sweep and with no input for the trim sweep. The figures are model figures, fitted from the extracted drawn blocks and the schematics of the others. They were made before the ladder's codes were widened to 9% to 67% of the step, the park was cut to 96 cycles and the follower output was pulled to VSS in power-down, so the trim sweep shows the earlier span of 15% to 62%.

### Model bench at each corner

| Figure | typical | slow | fast |
|---|---|---|---|
| wake_err_pct | 0.244532 | 0.206057 | 0.0155785 |
| margin_err_pct | 9.19919 | 8.15202 | 11.0164 |
| margin_100_model_mv | 99.4732 | 137.675 | 71.6005 |
| margin_100_tran_mv | 81.5353 | 114.561 | 56.569 |
| margin_30_model_mv | -38.3798 | -65.2326 | -22.8051 |
| margin_30_tran_mv | -50.0787 | -79.1217 | -32.3489 |
| step_100_env_mv | 194.994 | 283.54 | 136.447 |
| step_100_envz_mv | 155.124 | 229.333 | 107.145 |
| rect_idle_v | 1.57546 | 1.70487 | 1.48779 |
| rect_residue_mv | 6.02061 | 16.6686 | 12.8114 |
| rect_gain_mv_per_mvppd2 | 0.0206164 | 0.0311307 | 0.0141228 |
| rect_leak | 0.219617 | 0.274046 | 0.178458 |
| rect_tau_ns | 11.9271 | 14.5843 | 9.7593 |
| rect_start_ns | 0.116545 | 0.222407 | 0.0205098 |
| replica_idle_v | 1.56283 | 1.71876 | 1.48025 |
| replica_tau_ns | 13.8643 | 17.6479 | 9.6494 |
| ladder_offset_mv | 26.4123 | 55.5102 | 12.957 |
| ladder_slope_mv | 6.86562 | 11.8602 | 4.2175 |
| thr_mid_model_pct | 41.7128 | 53.0409 | 34.2235 |
| store_mid_v | 1.80236 | 1.64463 | 1.96177 |
| store_gain | 0.795536 | 0.808821 | 0.78525 |
| follower_slew_v_per_us | 50.8627 | 50.0944 | 51.2819 |
| follower_tau_ns | 10.3281 | 9.29959 | 13.0224 |
| follower_offset_mv | -0.513708 | -0.691828 | -0.374979 |
| latch_offset_mv | 0.000469703 | 6.79153e-05 | 0.000206117 |
| latch_decide_ns | 1.78099 | 1.74292 | 1.86162 |
| latch_tau_ns | 0.148705 | 0.147013 | 0.153962 |
| lsup_delay_ns | 1.33507 | 1.71145 | 1.1972 |
| lsdn_delay_ns | 0.437328 | 0.762517 | 0.325058 |

Margins and the step are in mV. The transistor margins come from the transistor wake deck and the step from the rectifier deck, and every other figure comes from the fits or the model.

At fast, the bench missed these rows: model_margin_agreement.

### Detection against amplitude

Held ENV minus THR in mV and the decision (1 is DET asserted) at trim 1000.

| Amplitude (mVppd) | typical | slow | fast |
|---|---|---|---|
| 0 | -52.0, 0 | -85.3, 0 | -32.2, 0 |
| 5 | -51.6, 0 | -84.7, 0 | -31.9, 0 |
| 10 | -50.5, 0 | -83.1, 0 | -31.1, 0 |
| 15 | -48.6, 0 | -80.3, 0 | -29.8, 0 |
| 20 | -46.0, 0 | -76.4, 0 | -28.0, 0 |
| 25 | -42.5, 0 | -71.4, 0 | -25.7, 0 |
| 30 | -38.4, 0 | -65.2, 0 | -22.8, 0 |
| 35 | -33.5, 0 | -58.0, 0 | -19.4, 0 |
| 40 | -27.8, 0 | -49.6, 0 | -15.6, 0 |
| 45 | -21.3, 0 | -40.1, 0 | -11.2, 0 |
| 50 | -14.1, 0 | -29.6, 0 | -6.2, 0 |
| 55 | -6.2, 0 | -17.9, 0 | -0.8, 0 |
| 60 | +2.5, 1 | -5.0, 0 | +5.2, 1 |
| 65 | +12.0, 1 | +8.9, 1 | +11.7, 1 |
| 70 | +22.2, 1 | +24.0, 1 | +18.7, 1 |
| 75 | +33.2, 1 | +40.1, 1 | +26.2, 1 |
| 80 | +44.9, 1 | +57.4, 1 | +34.2, 1 |
| 85 | +57.4, 1 | +75.8, 1 | +42.8, 1 |
| 90 | +70.7, 1 | +95.3, 1 | +51.9, 1 |
| 95 | +84.7, 1 | +115.9, 1 | +61.5, 1 |
| 100 | +99.5, 1 | +137.7, 1 | +71.6, 1 |
| 105 | +115.0, 1 | +160.5, 1 | +82.2, 1 |
| 110 | +131.3, 1 | +184.5, 1 | +93.4, 1 |
| 115 | +148.3, 1 | +209.6, 1 | +105.1, 1 |
| 120 | +166.1, 1 | +235.8, 1 | +117.3, 1 |
| 125 | +184.7, 1 | +263.1, 1 | +130.0, 1 |
| 130 | +204.0, 1 | +291.5, 1 | +143.2, 1 |
| 135 | +224.1, 1 | +321.1, 1 | +157.0, 1 |
| 140 | +244.9, 1 | +351.7, 1 | +171.2, 1 |
| 145 | +266.5, 1 | +383.5, 1 | +186.0, 1 |
| 150 | +288.8, 1 | +416.4, 1 | +201.3, 1 |
| 155 | +311.9, 1 | +450.4, 1 | +217.2, 1 |
| 160 | +335.8, 1 | +485.5, 1 | +233.5, 1 |
| 165 | +360.4, 1 | +521.8, 1 | +250.4, 1 |
| 170 | +385.8, 1 | +559.1, 1 | +267.8, 1 |
| 175 | +411.9, 1 | +597.6, 1 | +285.7, 1 |
| 180 | +438.8, 1 | +637.1, 1 | +304.1, 1 |
| 185 | +466.5, 1 | +677.8, 1 | +323.0, 1 |
| 190 | +494.9, 1 | +719.6, 1 | +342.5, 1 |
| 195 | +524.0, 1 | +762.6, 1 | +362.5, 1 |
| 200 | +554.0, 1 | +806.6, 1 | +383.0, 1 |

- typical: DET is asserted from 60 mVppd.
- slow: DET is asserted from 65 mVppd.
- fast: DET is asserted from 60 mVppd.

### Threshold against trim code

Held THR minus the held quiet ENV in mV, and as a share of the 100 mVppd step at the follower inputs.

| Trim | typical | slow | fast |
|---|---|---|---|
| 0000 | 16.9 (10.9%) | 31.5 (13.7%) | 8.8 (8.3%) |
| 0001 | 21.3 (13.7%) | 38.2 (16.7%) | 11.8 (11.0%) |
| 0010 | 25.7 (16.5%) | 44.9 (19.6%) | 14.7 (13.7%) |
| 0011 | 30.1 (19.4%) | 51.7 (22.5%) | 17.6 (16.5%) |
| 0100 | 34.5 (22.2%) | 58.4 (25.5%) | 20.5 (19.2%) |
| 0101 | 38.9 (25.0%) | 65.1 (28.4%) | 23.4 (21.9%) |
| 0110 | 43.2 (27.9%) | 71.8 (31.3%) | 26.4 (24.6%) |
| 0111 | 47.6 (30.7%) | 78.6 (34.3%) | 29.3 (27.3%) |
| 1000 | 52.0 (33.5%) | 85.3 (37.2%) | 32.2 (30.0%) |
| 1001 | 56.4 (36.4%) | 92.0 (40.1%) | 35.1 (32.7%) |
| 1010 | 60.8 (39.2%) | 98.8 (43.1%) | 38.0 (35.4%) |
| 1011 | 65.2 (42.0%) | 105.5 (46.0%) | 40.9 (38.2%) |
| 1100 | 69.6 (44.9%) | 112.2 (48.9%) | 43.8 (40.9%) |
| 1101 | 74.0 (47.7%) | 118.9 (51.9%) | 46.7 (43.6%) |
| 1110 | 78.4 (50.5%) | 125.7 (54.8%) | 49.6 (46.3%) |
| 1111 | 82.8 (53.3%) | 132.4 (57.7%) | 52.5 (49.0%) |
