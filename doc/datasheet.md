# Wacten datasheet

Wacten is a duty-cycled signal-detect wake-up receiver for the 3.3 V domain of an optical-link transceiver on IHP SG13G2. While the datapath sleeps, a rising EN wakes the IP for about 140 ns. It decides whether the link partner is sending a 200 MHz burst on RXP/RXN, raises VALID with the decision on DET and powers down again. A burst of 100 mVppd asserts DET and one of 30 mVppd must not.

The input is AC-coupled onto a PMOS squaring pair in weak inversion. Its output ENV rises from an idle level by a step that grows with the square of the amplitude. A replica of the same rectifier, driven by a DC differential from a trimmed rppd ladder, makes the threshold THR at 40% of the 100 mVppd step at midscale trim, so the threshold follows the conversion gain over corners. Two folded-cascode followers copy ENV and THR onto two equal cap_cmim hold capacitors, both hold switches open on one edge, and a StrongARM latch compares the held nodes. A 1.2 V sequencer in sg13g2_stdcell runs the wake through eight level shifters.

![Drawn bias generator](images/wk_bias.png)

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

## Amplitude

An amplitude in this datasheet is the peak-to-peak differential EMF of a source with 50 ohm in each leg. The benches drive a 200 MHz trapezoid with 300 ps edges (10 to 90%). The input network loads the source, so the pins see about 95% of the EMF at 200 MHz and the pair's gates about 85%.

## Power-up and wake

VDDD and VDDA may rise in either order, and RST_N must be held low until both are valid. From the release of RST_N the sequencer holds the analog part powered for a park of 258 clock cycles, so that every bias line and VG settle with their loads on. A wake asked for during the park starts on its last cycle. The first decision therefore starts 2.6 us after valid supplies at the earliest.

| Clock cycle after EN is seen | PON | TRACK | STROBE | ZERO | CLAMP | Action |
|---|---|---|---|---|---|---|
| c0 | 1 | 1 | 0 | 1 | 1 | analog part powered, gates shorted and storage capacitors clamped |
| c4 rising | 1 | 1 | 0 | 1 | 0 | clamps released |
| c5 to c10 | 1 | 1 | 0 | 0 | 0 | rectifiers and followers settle onto the hold nodes |
| c11 rising | 1 | 0 | 0 | 0 | 0 | both hold switches open |
| c11 falling | 1 | 0 | 1 | 0 | 0 | latch decides |
| c13 rising | 0 | 0 | 0 | 0 | 0 | DET captured, VALID raised, analog part powered down |

DET and VALID hold until EN falls, and a new rising edge of EN starts a new decision. EN falling in mid-sequence powers the analog part down at once and leaves VALID low.

## Electrical characteristics

The figures come from the whole CI run (`bash .ci/run` in a clean clone) on commit 88e9e8e, at three corners: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 85 C, passives bcs). Mismatch rows use 10 samples with fixed seeds at each corner. The source column says what was simulated: "drawn core" means the extracted wk_bias, wk_ota and wk_hold with every other block from its schematic, "extracted" that every block of the testbench is drawn, and "model" the real-number chain model.

| Parameter | Condition | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|---|
| Detection, 100 mVppd | nominal | asserted | asserted | asserted | asserted | drawn core |
| Detection, 30 mVppd | nominal | low | low | **asserted** | low | drawn core |
| Detection, 100 mVppd | 10 samples | all asserted | 10 of 10 | 10 of 10 | 10 of 10 | drawn core |
| Detection, 30 mVppd | 10 samples | all low | 10 of 10 | **0 of 10** | **7 of 10** | drawn core |
| First wake after power-up, 100 mVppd | supplies from zero | asserted | asserted | asserted | asserted | drawn core |
| The wake after it, 30 mVppd | supplies from zero | low | low | **asserted** | low | drawn core |
| Wake-up, EN to VALID | | 250 ns | 87.7 ns | 87.7 ns | 87.7 ns | drawn core |
| Rectifier step | 100 mVppd | 120 mV min | 226 mV | 254 mV | 172 mV | drawn core |
| Follower error, 1.4 to 2.2 V | offset removed | 5 mV max | | 0.53 mV | | extracted |
| Follower phase margin | hold load | 55 deg min | 66.5 | 69.1 | 61.6 | extracted |
| VDDA current, active | EN to VALID | 1.2 mA max | 670 uA | | | drawn core |
| VDDA current, power-down | after 2 us | 1 uA max | | | 0.27 uA | drawn core |
| Model against transistors, wake-up | | 15% max | 0.38% | 0.03% | 0.45% | model, drawn core |
| Detection at 60 mVppd after trim (stretch) | 5 samples | asserted | **4 of 5** | | | drawn core |

Bold figures miss their limit and stand in signoff/pending. The trim row is a stretch row, judged on 5 mismatch samples at typical only. In sample 4 no code makes the 60 mVppd wake assert, because even code 0000 leaves it 11.8 mV below the threshold. The other samples found 1000, 1000, 1000 and 0100.

### Held margins

Held ENV minus THR at the latch inputs, 4 ns after TRACK falls, for the worst nominal wake of each kind, with the mean and sigma over the 10 samples, from the chain bench of the same run (drawn core).

| Corner | 100 mVppd, nominal | 30 mVppd, nominal | 30 mVppd over samples, mean and sigma | 30 mVppd margin in sigma |
|---|---|---|---|---|
| typical | +112 mV | -56 mV | -57 mV, 21 mV | 2.7 |
| slow | +34 mV | **+33 mV** | +26 mV, 11 mV | **none, asserts** |
| fast | +66 mV | -9 mV | -9 mV, 20 mV | **0.5** |

The 30 mVppd wake fails at slow because ENV and THR idle at 0.6 to 1.3 V there, below the followers' 1.4 V input floor, and VG is still 13 mV off its settled value at the hold.

### Characteristics of the blocks

These rows hold the budgets of the architecture and the cases of the design review, from the same run.

| Parameter | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| Bias lines at c6 against a 2 us wake | 1 mV max | **26.6 mV** | **62.7 mV** | **25.0 mV** | drawn core |
| Main minus replica gate common mode at c6 | 0.1 mV max | **0.55 mV** | **5.74 mV** | **1.34 mV** | drawn core |
| ENV at 100 mVppd | 2.3 V max | | 1.94 V | | drawn core |
| ENV idle, 10 samples | 1.45 V min | **1.26 to 2.42 V** | **0.57 to 1.28 V** | 1.63 to 2.73 V | drawn core |
| ENV at 100 mVppd, 10 samples | 2.2 V max | **1.80 to 2.76 V** | **1.63 to 2.63 V** | **1.84 to 2.89 V** | drawn core |
| Sigma of held ENV minus THR over the step, 10 samples | 6.7% max | **54.4%** | **not measured** | **34.1%** | drawn core |
| VG driver loop phase margin | 55 deg min | 76.0 | 58.5 | 74.1 | extracted |
| Threshold at trim 1000 | 32 to 48% of the step | **54.2%** | 35.0% | **57.1%** | drawn core |
| Threshold at trim 0000 and 1111 | 20% max, 60% min | **30.6%**, 78.9% | **45.2%**, 84.1% | **20.2%**, 67.0% | drawn core |
| Threshold monotonic over the 16 codes | yes | yes | yes | yes | drawn core |
| VG at the hold after a 1 Vppd wake | 1 mV max | **1.47 mV** | **9.82 mV** | **5.49 mV** | drawn core |
| 30 mVppd wake after a 1 Vppd wake | low | **asserted** | **asserted** | **asserted** | drawn core |
| wk_lsup delay | 3 ns max | 1.74 ns | 2.42 ns | 1.50 ns | schematic |
| wk_lsup at slow with VDDA 3.6 V | switches, 3 ns max | | 2.40 ns | | schematic |
| Latch decision at 1 mV, worse sign | 3 ns max | 1.86 ns | 1.83 ns | 1.94 ns | schematic |
| wk_lsdn delay | 3 ns max | 0.64 ns | 1.12 ns | 0.47 ns | schematic |
| Model against transistors, held margin | 10% of the step max | **42.2%** | **49.8%** | **31.4%** | model, drawn core |
| Model decision at 100 mVppd | asserted | asserted | asserted | asserted | model |

The sigma at slow is not measured because no sample gives a positive 100 mVppd step at the held nodes, which sit at the followers' input floor.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise at the latch inputs is an estimate from `.noise` on the whole IP held in its tracking state (PON, TRACK and VGEN high, trim 1000, no input). The output is held ENV minus held THR, and the kick of the latch and the sampling by the hold switches are not included. At typical the integrated noise from 1 kHz to 10 GHz is 2.34 mV rms, of which 1.85 mV lies below 10 MHz and almost all of the rest below 30 MHz, where the rectifiers' ripple filters and the followers roll off (`signoff sim signoff/datasheet/wacten_datasheet.toml noise --corner typical --samples 0`, drawn core, the deck as committed in 780e14a). Against the offset sigma of about 20 mV at typical, noise is a small share of the error at the latch.

![Noise at the latch inputs](images/noise.png)

## Curves

Each curve is drawn by `make plots` from runs that CI does not make (signoff/datasheet/wacten_datasheet.toml, which includes the project's configuration) and by doc/plots.py. The detection curve reads the logs of `make model-sweeps`.

![Rectifier step against amplitude](images/rectifier_step.png)

The rectifier step at c6 follows the square of the amplitude: 9.1, 20.4, 56.4, 110, 224, 436 and 881 mV at 20, 30, 50, 70, 100, 140 and 200 mVppd (rect_sweep bench at typical with `signoff sim signoff/datasheet/wacten_datasheet.toml rect_sweep --corner typical --samples 0`, drawn core, the deck as committed in 9eb0937).

![Follower error](images/follower_error.png)

![Follower loop gain](images/loop_gain.png)

![One wake](images/one_wake.png)

The held nodes fall together when STROBE rises, from the latch's kickback through its input gates, and return when the latch is reset. The margin is read before the strobe.

![Detection against amplitude, model](images/detection_model.png)

The model asserts DET from 85, 75 and 80 mVppd at typical, slow and fast, because its threshold, fitted from the replica at trim 1000, sits at 52 to 65% of the step (doc/model.md, `make model-sweeps` on commit 927f585).

## Chain model

The real-number chain model (model/, doc/model.md) runs with the sequencer RTL under Verilator. Its parameters are fitted at each corner from block decks of the rectifiers, the ladder, a follower and the latch with the drawn core extracted. It predicts the wake-up time within 0.5% at every corner. Its held margins do not agree with the transistors', because the block decks see VG settled while the chain's VG still moves at the hold (design review R13), which the model does not carry.

## Sequencer

The sequencer is synthesised and routed by the stock OpenROAD flow for ihp-sg13g2 (`make flow`) at 100 MHz with a 5% derate.

| Corner | Liberty | Setup slack | Hold slack | Route violations | Cells | Cell area |
|---|---|---|---|---|---|---|
| slow | 1.08 V, 125 C | 2.262 ns | 0.320 ns | 0 | 111 | 1934 um2 |
| fast | 1.32 V, -40 C | 2.574 ns | 0.100 ns | 0 | 111 | 1934 um2 |

The figures come from the seq_flow bench of the whole CI run on commit 88e9e8e. Each corner is timed alone with its own Liberty, on parasitics extracted by OpenRCX and scaled by 1.11 at slow and 0.89 at fast.

## Layout

The core is drawn: the bias generator with its VG reference and driver, both followers and both hold capacitors. Each is placed from the kit's PCells by a KLayout script in layout/, has zero DRC errors and an LVS match, and is simulated from its extraction (Magic, capacitance only) in every row of the whole chain. The rectifiers, the ladder, the latch and the level shifters are simulated from their schematics with estimated wire loads.

![Drawn follower](images/wk_ota.png)

## Open items

Every figure that misses its limit and every part not built stands in signoff/pending with its reason, and `make check` prints that list. In short:

| Item | State |
|---|---|
| Detection at 30 mVppd at slow, nominal, in the samples and after power-up | asserts, because ENV and THR idle below the followers' input floor and VG is still moving at the hold |
| Detection at 30 mVppd in the fast samples | 3 of 10 samples assert |
| Bias settling, gate common mode, VG after an overload | VG and the cascode lines still move at c6 |
| Threshold at midscale and at code 0000 | above their ranges, from the replica's gate common mode while VG settles |
| ENV idle and highest levels over the samples, offset sigma | the single devices of the VG driver and reference and the squaring pairs' mismatch |
| Model against transistors on the held margin | the model carries no VG settling |
| Follower slip fault (mirror cascode on VBN) | reaches no simulated netlist and moves no row |
| Passive crossings | ENV leaves the followers' range at fast with passives wcs and at slow with passives bcs |
| Whole CI run time | 46.7 minutes against 45 |
| Hysteretic threshold | later work, not designed |
