# Wacten datasheet

Wacten is a duty-cycled signal-detect wake-up receiver for the 3.3 V domain of an optical-link transceiver on IHP SG13G2. While the datapath sleeps, a rising EN wakes the IP for about 140 ns. It decides whether the link partner is sending a 200 MHz burst on RXP/RXN, raises VALID with the decision on DET and powers down again. A burst of 100 mVppd must assert DET, and one of 30 mVppd must not.

The input is AC-coupled onto a PMOS squaring pair in weak inversion. Its output ENV rises by a step that grows with the square of the amplitude. A replica of the same rectifier, driven by a DC differential from a trimmed rppd ladder, makes the threshold THR at 40% of the 100 mVppd step at midscale trim, so the threshold follows the conversion gain over corners. Both pairs take their gate bias VG from one always-on element at their own current density. Every wake starts with a zero phase, in which both gate pairs are shorted and the follower inputs are clamped to a common mid level through 0.5 pF storage capacitors. The clamps and then the shorts open, and the followers copy the change of ENV and of THR onto two equal cap_cmim hold capacitors, so the decision does not depend on the idle levels of the two rectifiers. Both hold switches open on one edge, and a StrongARM latch compares the held nodes. A 1.2 V sequencer in sg13g2_stdcell runs the wake through seven level shifters, and TRIM reaches the ladder through four more.

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| VDDA | 3.3 V | supply | analog supply, 3.0 to 3.6 V |
| VDDD | 1.2 V | supply | sequencer and level-shifter supply, 1.08 to 1.32 V |
| VSS | | supply | common ground |
| RXP, RXN | analog | in | differential input, AC-coupled inside (16 pF a side) |
| IBIAS | analog | in | 10 uA reference current into the IP, present in power-down too |
| CLK | 1.2 V | in | 100 MHz clock |
| RST_N | 1.2 V | in | active-low reset, asynchronous assertion, released on a clock edge inside |
| EN | 1.2 V | in | enable, synchronous to CLK; a rising edge starts one decision |
| TRIM[3:0] | 1.2 V | in | static threshold trim, midscale 1000 |
| DET | 1.2 V | out | decision, held until EN falls |
| VALID | 1.2 V | out | DET is valid, held until EN falls |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| IBIAS | | 10 | | uA |
| CLK frequency | | 100 | | MHz |
| Input burst frequency | | 200 | | MHz |
| Largest input amplitude | | | 1 | Vppd |
| Source impedance, each side | | 50 | | ohm |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 85 | C |
| IBIAS | | 10 | | uA |
| CLK frequency | | 100 | | MHz |
| Input burst frequency | | 200 | | MHz |
| Largest input amplitude | | | 1 | Vppd |
| Source impedance, each side | | 50 | | ohm |

An input of 1 Vppd must still assert DET, which the overload bench judges in its row overload_detect_1000. The gate shorts leave under a fifth of such a burst on the gates during the zero phase, so the rectifier stays below its ceiling. Larger inputs are not specified.

## Amplitude

An amplitude in this datasheet is the peak-to-peak differential EMF of a source with 50 ohm in each leg. The benches drive a 200 MHz square burst with 300 ps edges (10 to 90%). The input network loads the source, so the pins see about 95% of the EMF at 200 MHz and the pair's gates about 85%.

The decision follows the mean square of the input at the pair's gates, not its peak. A sine has half the mean square of an ideal square wave of the same peak-to-peak amplitude, so a 200 MHz sine needs about 1.4 times the amplitude of a square burst for the same step, and so for the same decision. The benches' burst, with its 300 ps edges, carries 0.89 of the ideal square wave's mean square, which brings the factor against it down to 1.33. The table gives the rectifier step (ENV with the input minus ENV without it, at the hold, as the rect bench measures it) for the benches' burst at 100 mVppd and for sines at 100, 130 and 150 mVppd, and the sine amplitude with the same step as the burst. That amplitude is interpolated linearly in the square root of the step between the two sine points around it.

| Corner | Burst, 100 mVppd | Sine, 100 mVppd | Sine, 130 mVppd | Sine, 150 mVppd | Sine with the same step | Ratio | Netlists |
|---|---|---|---|---|---|---|---|
| typical | 210.5 mV | 121.7 mV | 205.1 mV | 272.5 mV | 131.7 mVppd | 1.32 | schematic |
| slow | 311.5 mV | 180.8 mV | 303.3 mV | 401.5 mV | 131.8 mVppd | 1.32 | schematic |
| fast | 144.3 mV | 83.5 mV | 140.9 mV | 187.5 mV | 131.5 mVppd | 1.32 | schematic |

Each row comes from `signoff sim signoff/datasheet/wacten_datasheet.toml rect_sine --corner CORNER --samples 0` after `make cosim layout`, on the design of commit de5020a with benches/rect_sine.sp as committed with this table. The slow and fast runs were given an `--out` folder of their own, so that two could run at once. signoff labels the runs schematic, because the input networks, the rectifiers, wk_vg, the level shifters and the kit buffers are simulated from their schematics, while wk_bias, wk_ota, wk_hold and wk_store are extracted. The deck wakes the same blocks as the rect bench with the same zero phase, clamp release and hold times. Its burst is the chain's (benches/fixture.inc) rather than the rect bench's trapezoid, so its step is not the figure of the rectifier_step row. The sine steps at 130 and 100 mVppd stand in the ratio 1.68, 1.68 and 1.69 at typical, slow and fast, against 1.69 for the square law.

## Power-up and wake

VDDD and VDDA may rise in either order, and RST_N must be held low until both are valid. From the release of RST_N the sequencer keeps the analog part powered and zeroed for a park of 96 clock cycles, in which every bias line, VG and the mid level settle with their loads on. A wake asked for during the park starts on its last cycle. The first decision can therefore start about 1.0 us after valid supplies.

A wake starts on the first rising clock edge that sees EN high (c0), 0 to 10 ns after EN rises.

| Phase | Clock cycles | Starts after EN | PON | TRACK | STROBE | ZERO | CLAMP | Action |
|---|---|---|---|---|---|---|---|---|
| zero | c0 to c4 | 0 to 10 ns | 1 | 1 | 0 | 1 | 1 | analog part powered, gates shorted, storage capacitors clamped |
| release | c4 to c5 | 40 to 50 ns | 1 | 1 | 0 | 1 | 0 | clamps open |
| measure | c5 to c11 | 50 to 60 ns | 1 | 1 | 0 | 0 | 0 | shorts open, the followers track the change of ENV and THR |
| hold | c11 rising | 110 to 120 ns | 1 | 0 | 0 | 0 | 0 | both hold switches open |
| decide | c11 falling to c13 | 115 to 125 ns | 1 | 0 | 1 | 0 | 0 | latch decides |
| end | c13 rising | 130 to 140 ns | 0 | 0 | 0 | 0 | 0 | DET captured, VALID raised, analog part powered down |

DET and VALID hold until EN falls, and a new rising edge of EN starts a new decision. EN falling in mid-sequence powers the analog part down on the next clock edge and leaves VALID low.

Between wakes the IP may stay powered down for any length of time. In power-down each follower output is held at VSS, so every wake starts its followers from the same level. The sleep rows judge a wake that starts from the steady power-down state (the DC operating point with every control low), which a long power-down ends in, and the chain rows judge wakes after the park and after sleeps of 300 ns and 20 us. After a long power-down the clamps' mid level also starts from zero and is still low when the clamps open: at slow it reaches 1.09 V against 1.65 V settled, and the follower inputs sit at 1.21 and 1.34 V at the hold, under the followers' 1.45 V input floor (sleep bench, nominal design run). Both followers take the same level, and the decision is right in that wake at every corner and in every sample.

## Electrical characteristics

The rows are those of the sign-off configuration (signoff/wacten.toml), and the figure cells come from the whole CI run (`bash .ci/run` in a clean clone of commit 88812e5, 2026-12-26) that the README's results describe, with the drawn wk_bias, wk_ota, wk_hold and wk_store extracted. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 85 C, passives bcs). Mismatch rows use 10 samples with fixed seeds at each corner. The source column gives the label that signoff puts on the row: "schematic" when any block of the testbench is simulated from its schematic, "configured" when every block of it is drawn and extracted (or is logic). The model_* rows compare the real-number chain model with a transistor wake, and carry the label of the transistor netlists.

| Parameter | Row | Condition | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|---|---|
| Detection, 100 mVppd | detect_100 | nominal | asserted | 1 | 1 | 1 | schematic |
| Detection, 30 mVppd | detect_30 | nominal | low | 0 | 0 | 0 | schematic |
| Detection, 100 mVppd | detect_100_mismatch | 10 samples | all asserted | 1 in 10 samples | 1 in 10 samples | 1 in 10 samples | schematic |
| Detection, 30 mVppd | detect_30_mismatch | 10 samples | all low | 0 in 10 samples | 0 in 10 samples | 0 in 10 samples | schematic |
| First wake after power-up, 100 mVppd | start_up_100 | supplies from zero | asserted | 1 | 1 | 1 | schematic |
| The wake after it, 30 mVppd | start_up_30 | supplies from zero | low | 0 | 0 | 0 | schematic |
| Detection after a long power-down, 100 mVppd | sleep_detect_100 | from the steady power-down state | asserted | 1 | 1 | 1 | schematic |
| Detection after a long power-down, 30 mVppd | sleep_detect_30 | from the steady power-down state | low | 0 | 0 | 0 | schematic |
| Detection after a long power-down, 100 mVppd | sleep_detect_100_mismatch | 10 samples | all asserted | 1 in 10 samples | 1 in 10 samples | 1 in 10 samples | schematic |
| Detection after a long power-down, 30 mVppd | sleep_detect_30_mismatch | 10 samples | all low | 0 in 10 samples | 0 in 10 samples | 0 in 10 samples | schematic |
| Wake-up, EN to VALID | wake_up | | 250 ns max | 138 | 138 | 138 | schematic |
| Wake-up at slow (stretch) | wake_up_slow_stretch | slow only | 100 ns max |  | 138 |  | schematic |
| Rectifier step | rectifier_step | 100 mVppd | 120 mV min | 213 | 316 | 146 | schematic |
| Follower error, 1.4 to 2.2 V | follower_error | slow only, offset removed | 5 mV max |  | 0.53 |  | configured |
| Follower phase margin | phase_margin | hold load | 55 deg min | 66.1 | 69.2 | 61.4 | configured |
| VDDA current, active | active_current | typical only, EN to VALID | 1200 uA max | 701 |  |  | schematic |
| VDDA current, power-down | power_down_current | fast only | 1 uA max |  |  | 0.548 | schematic |
| Model against transistors, wake-up | model_wake_up | | 15% max | 0.0911 | 0.205 | 0.0667 | schematic |
| Detection at 60 mVppd after trim (stretch) | detect_60_trimmed_stretch | 5 samples at typical | asserted | 1 in 5 samples |  |  | schematic |

### Characteristics of the blocks

These rows hold the budgets of the architecture and the cases of the design review.

| Parameter | Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|---|
| Bias lines, end of the zero phase to the hold | bias_settling | 1 mV max | 98.7 | 46.1 | 179 | schematic |
| Main minus replica gate common mode, end of the zero phase to the hold | gate_common_mode | 0.1 mV max | 0.249 | 0.187 | 0.312 | schematic |
| Highest ENV at 100 mVppd, slow only | rectifier_headroom | 2.3 V max |  | 2.00 |  | schematic |
| ENV idle, 10 samples | rectifier_floor | 0.55 V min | 1.53 to 1.62 over 10 samples | 1.61 to 1.70 over 10 samples | 1.44 to 1.52 over 10 samples | schematic |
| Highest ENV at 100 mVppd, 10 samples | rectifier_ceiling | 2.5 V max | 1.79 to 1.85 over 10 samples | 1.94 to 2.02 over 10 samples | 1.64 to 1.70 over 10 samples | schematic |
| Follower input idle, 10 samples | env_idle_level | 1.45 V min | 1.66 to 1.80 over 10 samples | 1.50 to 1.63 over 10 samples | 1.83 to 1.98 over 10 samples | schematic |
| Highest follower input at 100 mVppd, 10 samples | env_max_level | 2.2 V max | 1.84 to 1.98 over 10 samples | 1.74 to 1.87 over 10 samples | 1.96 to 2.11 over 10 samples | schematic |
| Sigma of held ENV minus THR over the step, 10 samples | offset_sigma | 6.7% max | sigma 4.56 over 10 samples | sigma 3.96 over 10 samples | sigma 4.32 over 10 samples | schematic |
| Threshold at trim 1000 | threshold_midscale | 32 to 48% of the step | 37.8 | 42.2 | 32.7 | schematic |
| Threshold at trim 0000 | threshold_span_low | 20% max | 7.23 | 8.84 | 5.34 | schematic |
| Threshold at trim 1111 | threshold_span_high | 60% min | 66.0 | 68.9 | 60.1 | schematic |
| Threshold monotonic over the 16 codes | threshold_monotonic | yes | 1 | 1 | 1 | schematic |
| Detection at 1 Vppd | overload_detect_1000 | asserted | 1 | 1 | 1 | schematic |
| VG, end of the zero phase to the hold, 30 mVppd wake after a 1 Vppd wake | overload_vg | 1 mV max | 0.243 | 0.122 | 0.387 | schematic |
| 30 mVppd wake after a 1 Vppd wake | overload_detect_30 | low | 0 | 0 | 0 | schematic |
| wk_lsup delay | up_shifter_delay | 3 ns max | 1.74 | 2.42 | 1.50 | schematic |
| wk_lsup at slow with VDDA 3.6 V | up_shifter_high_supply, up_shifter_high_supply_delay | switches, 3 ns max |  | 1; 2.40 |  | schematic |
| Latch decision at 1 mV, worse sign | latch_decision | 3 ns max | 1.86 | 1.83 | 1.94 | schematic |
| Latch sign at 1 mV, both signs | latch_sign | right | 1 | 1 | 1 | schematic |
| wk_lsdn delay | down_shifter_delay | 3 ns max | 0.637 | 1.12 | 0.473 | schematic |
| Model against transistors, held margin | model_margin_agreement | 10% of the step max | 9.31 | 8.03 | 9.78 | schematic |
| Model decision at 100 mVppd | model_detect_100 | asserted | 1 | 1 | 1 | schematic |

The threshold rows give THR's change at each code as a share of ENV's change in the same wake with a 100 mVppd burst. The ladder's codes span 9% to 67% of the step in steps of 3.875%, with midscale (1000) at 40%.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise at the latch inputs is estimated from `.noise` on the whole IP held in its measure phase (PON and TRACK high, clamps and shorts open, trim 1000, no input), by benches/noise.sp in signoff/datasheet/wacten_datasheet.toml. The output is held ENV minus held THR, and the kick of the latch and the sampling by the hold switches and clamps are not included. The deck has not been run on the current design, and no noise figure is given.

## Curves

`make plots` draws the datasheet's curves into doc/images/ from runs that CI does not make (signoff/datasheet/wacten_datasheet.toml, which includes the project's configuration) and from doc/plots.py. The curves in doc/images/ were drawn before the zero phase and do not describe the current design, so none is shown here.

## Chain model

The real-number chain model (model/, doc/model.md) runs with the sequencer RTL under Verilator. Its parameters are fitted at each corner from block decks of the rectifiers, the ladder, a follower and the latch, and its wake is compared with a transistor wake of the whole IP in the rows model_wake_up, model_margin_agreement and model_detect_100. The sweeps in doc/model.md carry the zero phase but were made before the ladder's codes were widened.

## Sequencer

The sequencer is synthesised and routed by the stock OpenROAD flow for ihp-sg13g2 (`make flow`) at 100 MHz with a 5% derate. Each corner is timed alone with its own Liberty (1.08 V and 125 C at slow, 1.32 V and -40 C at fast), on parasitics extracted by OpenRCX and scaled by 1.11 at slow and 0.89 at fast. The rows sequencer_route, sequencer_setup_slack and sequencer_hold_slack judge the result.

## Layout

Four blocks are drawn: the bias generator (wk_bias), both followers (wk_ota), both hold capacitors (wk_hold) and the storage capacitors with their clamps and mid level (wk_store). Each is placed from the kit's PCells by a KLayout script in layout/, is judged by a configuration of its own with DRC and LVS, and is simulated from its extraction (Magic, capacitance only) in every row of the whole chain. The input networks, the rectifiers, the ladder, wk_vg, the latch and the level shifters are simulated from their schematics with estimated wire loads.

![Drawn bias generator](images/wk_bias.png)

![Drawn follower](images/wk_ota.png)

![Drawn storage capacitors and clamps](images/wk_store.png)

## Open items

Every figure that misses its limit and every part not built stands in signoff/pending with its reason, and `make check` prints that list. The hysteretic threshold is later work and is not designed.
