# Wacten

Wacten is a duty-cycled signal-detect wake-up receiver for the 3.3 V domain of an optical-link transceiver on IHP SG13G2. While the datapath sleeps, EN wakes it for about 140 ns. It decides whether the link partner is sending a 200 MHz burst on RXP/RXN, raises VALID with the decision on DET, and powers down again. A burst of 100 mVppd must assert DET, and one of 30 mVppd must not.

The input is AC-coupled onto a PMOS squaring pair in weak inversion, whose current grows with the square of the amplitude. An identical replica rectifier, driven by a DC differential from a trimmed rppd ladder, makes the threshold at 40% of the 100 mVppd step, so the threshold tracks the conversion gain over corners. Two folded-cascode OTAs in unity-gain feedback copy the envelope and the threshold onto two equal cap_cmim hold capacitors (the envelope hold). A StrongARM latch compares the held nodes, and a 1.2 V sequencer in sg13g2_stdcell runs the wake.

```
              VDDA 3.3 V                                                  VDDD 1.2 V
 RXP/RXN ─ wk_input ─ wk_rect ─ENV─ wk_ota ─ wk_hold ─┐
                       (main)        (follower)        ├─ wk_latch ─ wk_lsdn ─ wk_seq ─ DET, VALID
 TRIM ─ wk_lsup ─ wk_ladder ─ wk_input ─ wk_rect ─THR─ wk_ota ─ wk_hold ─┘               │
                               (replica)                                                  │
 IBIAS ─ wk_bias ─ VBN VBP VCN VCP VCASC VG            PON TRACK STROBE VGEN ◄─ wk_lsup ◄─┘
```

## Results

Every figure below comes from the whole `bash .ci/run` in a clean clone of commit 88e9e8e with an empty HOME (2026-12-26), in which the drawn wk_bias, wk_ota and wk_hold are simulated from their extracted netlists (Magic, capacitance only) and every other block from its schematic. signoff labels a row "schematic" when any of its blocks is not drawn, and "configured" when all are. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 85 C, passives bcs). Mismatch rows use 10 samples with fixed seeds at each corner. The run ended SIGNOFF OPEN for wacten, with every failure listed in signoff/pending, and SIGNOFF PASS for wk_bias, wk_ota and wk_hold, and exited 0. The earlier whole run on 327c4ed gave the same figure in every row that both runs hold. Note that the mismatch samples follow the order of the devices in the extracted netlists, so a layout change moves them.

| Row | Limit | Typical | Slow | Fast | Netlists | Status |
|---|---|---|---|---|---|---|
| Detect at 100 mVppd, nominal | asserted | asserted | asserted | asserted | drawn core | met |
| Detect at 30 mVppd, nominal | low | low | asserted | low | drawn core | unmet at slow |
| Detect at 100 mVppd, 10 mismatch samples | all asserted | 10 of 10 | 10 of 10 | 10 of 10 | drawn core | met |
| Detect at 30 mVppd, 10 mismatch samples | all low | 10 of 10 | 0 of 10 | 7 of 10 (5, 6, 8 assert) | drawn core | unmet at slow and fast |
| Wake-up, EN to VALID | 250 ns or less | 87.7 ns | 87.7 ns | 87.7 ns | drawn core | met |
| Wake-up at slow (stretch) | 100 ns or less | | 87.7 ns | | drawn core | met |
| First wake after power-up, 100 mVppd | asserted | asserted | asserted | asserted | drawn core | met |
| The wake after it, 30 mVppd | low | low | asserted | low | drawn core | unmet at slow |
| Rectifier step at 100 mVppd | 120 mV or more | 226 mV | 254 mV | 172 mV | drawn core | met |
| Follower error, 1.4 to 2.2 V output | 5 mV or less | | 0.53 mV | | extracted | met |
| Unity-gain phase margin, followers with the hold load | 55 degrees or more | 66.5 | 69.1 | 61.6 | extracted | met |
| Active VDDA current, EN to VALID | 1.2 mA or less | 670 uA | | | drawn core | met |
| Power-down VDDA current after 2 us | 1 uA or less | | | 0.27 uA | drawn core | met |
| Model against transistors, wake-up | within 15% | 0.38% | 0.03% | 0.45% | model, drawn core | met |
| Detect at 60 mVppd after trim, 5 mismatch samples (stretch) | asserted | 4 of 5 | | | drawn core | unmet (sample 4) |
| Sequencer outputs unknown after reset (Icarus) | none | 0 | | | logic | met |
| Sequencer bench around the model | no failure | 0 of 395 checks | | | model | met |
| Sequencer route violations (OpenROAD) | none | 0 | | | logic | met |
| Sequencer setup and hold slack at slow and fast, 5% derate | 0 ns or more | 2.262 and 0.100 ns | | | logic | met |

"Drawn core" means the extracted wk_bias, wk_ota and wk_hold with the other blocks from their schematics; "extracted" means every block of the testbench is drawn.

Held ENV minus THR at the hold instant, 4 ns after TRACK falls, for the worst nominal wake of each kind, with the mean and sigma over the 10 samples of each corner, read from the same run's chain records by measure/wakeup.py:

| Corner | 100 mVppd | 30 mVppd | 30 mVppd over samples, mean and sigma | 30 mVppd margin in sigma |
|---|---|---|---|---|
| typical | +112 mV | -56 mV | -57 mV, 21 mV | 2.7 |
| slow | +34 mV | +33 mV | +26 mV, 11 mV | none (asserts) |
| fast | +66 mV | -9 mV | -9 mV, 20 mV | 0.5 |

The project's own rows hold the budgets of the architecture and the cases of the design review, from the same run.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Bias lines at c6 against a 2 us wake (R8) | 1 mV or less | 26.6 mV | 62.7 mV | 25.0 mV | unmet |
| Main minus replica gate common mode at c6 (R1, R13) | 0.1 mV or less | 0.55 mV | 5.74 mV | 1.34 mV | unmet |
| Highest ENV at 100 mVppd (R2) | 2.3 V or less | | 1.94 V | | met |
| ENV idle, 10 samples (R15) | 1.45 V or more | 1.26 to 2.42 V | 0.57 to 1.28 V | 1.63 to 2.73 V | unmet |
| ENV at 100 mVppd, 10 samples (R15) | 2.2 V or less | 1.80 to 2.76 V | 1.63 to 2.63 V | 1.84 to 2.89 V | unmet |
| Sigma of held ENV minus THR over the step, 10 samples (R14) | 6.7% or less | 54.4% | not measured | 34.1% | unmet |
| VG driver loop of the drawn bias generator (R19) | 55 degrees or more | 76.0 | 58.5 | 74.1 | met |
| Threshold at trim 1000 | 32 to 48% of the step | 54.2% | 35.0% | 57.1% | unmet at typical and fast |
| Threshold span, trim 0000 and 1111 | 20% or less, 60% or more | 30.6%, 78.9% | 45.2%, 84.1% | 20.2%, 67.0% | unmet (low end) |
| Threshold monotonic over the 16 codes (R4) | yes | yes | yes | yes | met |
| VG at the hold after a 1 Vppd wake | 1 mV or less | 1.47 mV | 9.84 mV | 5.49 mV | unmet |
| 30 mVppd wake after a 1 Vppd wake | low | asserted | asserted | asserted | unmet |
| wk_lsup delay | 3 ns or less | 1.74 ns | 2.42 ns | 1.50 ns | met |
| wk_lsup at slow with VDDA 3.6 V (R7) | switches, 3 ns or less | | 2.40 ns | | met |
| Latch decision at 1 mV, worse sign (R5) | 3 ns or less | 1.86 ns | 1.83 ns | 1.94 ns | met |
| wk_lsdn delay | 3 ns or less | 0.64 ns | 1.12 ns | 0.47 ns | met |
| Sequencer bench in Icarus, aborts and park | no failure | 0 | | | met |
| Model against transistors, held ENV minus THR | 10% of the step or less | 42.2% | 49.8% | 31.4% | unmet |
| Model decision at 100 mVppd | asserted | asserted | asserted | asserted | met |

The largest input the IP takes is 1 Vppd; the overload rows judge a 30 mVppd wake 300 ns after a wake at that input.

The 30 mVppd wake fails at slow because ENV and THR idle at 0.6 to 1.3 V there over the samples, below the followers' 1.4 V input floor, and VG is still 13 mV off at the hold (design review R13 and R15). The same rows were met at slow on the schematic core in the earlier run on a821c08. With only the follower and the hold drawn, the nominal 30 mVppd wake at slow already asserted (+20 mV, a `signoff sim` run of the chain at slow), and the drawn bias generator moves VG further from its settled value at the hold (note wk_bias-switching-tracks).

The core is drawn: wk_bias (with its VG reference and driver), wk_ota and wk_hold, each placed from the kit's PCells by a KLayout script in layout/ and judged by a configuration of its own (signoff/wk_bias.toml, wk_ota.toml, wk_hold.toml) with DRC, LVS, rows on the extracted block and the project's own count of LU.b and the wide-line spacing rules (measure/layout_rules.py, every count 0). The layout fault row_ties_left_out (tests/faults/) leaves out the tie rows between device rows, and the LU.b count catches it. The whole-chain configuration simulates all three from their extracted netlists and every other block from its schematic, so signoff labels those rows schematic.

Run times in the CI run on 88e9e8e, from the start of each deck or command to the end of its log, with 8 cores shared by every run: ladder 7.6 minutes, model 5.8, chain 3.9 (median of 33), trim 2.4 (median of 5, the longest 5.1), overload 2.4, power_up 2.3, supply 1.9, rect 1.3, latch 1.0, bias 0.9, seq_flow 0.9, offset 0.8, ota_dc 0.3, seq_bench 0.2, lsup 0.1 and ota_loop 0.1. One chain run took 3.2 CPU minutes at typical with the drawn wk_ota and wk_hold (`signoff sim signoff/wacten.toml chain --corner typical --samples 0`, on a machine shared with other simulations), against the 3 minutes that the design review asks for. The whole `bash .ci/run` on 88e9e8e took 46.7 minutes on 8 cores and 295 CPU minutes, over the 45 minutes that the design review asks for (R21), after the model bench, its fault and the trim search were added. It stands in signoff/pending.

The model rows, the trim row and the sequencer's bench, flow and slack rows come from the same CI run. The model's parameters are fitted at each corner from block decks with the drawn core extracted, and its wake is compared with a transistor wake deck of the whole IP (doc/model.md, which also holds the model's sweeps of detection against amplitude and of the threshold against the trim code from `make model-sweeps`). The model predicts the wake-up time within 0.45% at every corner, but its held margins differ from the transistors' by 31 to 50% of the step, because its block decks see VG settled while the chain's VG still moves at the hold. The datasheet is doc/datasheet.md, and `make plots` draws its curves.

Every figure that is not met, and every part not built yet, stands in signoff/pending with its reason. `make check` prints that list at the end.

## Set-up

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs the unit tests, builds the cosimulated sequencer and the drawn blocks' GDS, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. `make` runs the whole chain at the typical corner and prints the decisions and the wake-up time. `make model-sweeps` runs the model bench at every corner and the model's sweeps into doc/model.md, which CI does not run. `make crossings` runs each block's shortest bench at the crossings outside the three corners (signoff/crossings/wacten_crossings.toml, which CI does not run) into build/crossings/. `make flow` takes the sequencer through the OpenROAD flow into build/flow/, as the seq_flow bench does in CI, and `make plots` draws the datasheet's curves into doc/images/ from runs that CI does not make.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and mismatch sample and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with XSPICE d_cosim | every circuit simulation |
| Icarus Verilog 13 | the sequencer inside ngspice (d_cosim with ivlng), and its logic tests |
| Verilator 5 | the real-number chain model with the sequencer RTL (model/), its bench and its sweeps |
| OpenROAD-flow-scripts in FLOW_HOME, with Yosys and OpenROAD | the sequencer's synthesis, place and route, and its timing at the slow and fast corners (flow/) |
| IHP SG13G2 PDK under PDK_ROOT | sg13_hv devices, rppd, rhigh, cap_cmim and sg13g2_stdcell |
| Python 3.11 with numpy, scipy, pytest and matplotlib | the measurements that benches call, and their tests |
| KLayout with the kit's PCells, and its Python module (pip package klayout) | the layout scripts in layout/, the layout images and the rule counts of measure/layout_rules.py |

The limits are a copy of the locked file in the project's shared folder (`rsync -rl --exclude pending ../shared/lock/ .`), checked by `signoff lock`.

## Power-up

VDDD and VDDA may rise in either order. RST_N must be held low until both supplies are valid. From the release of RST_N the sequencer holds PON, VGEN, ZERO and CLAMP high for a park of 258 clock cycles, so that every bias line and VG settle with their loads on and the chain is zeroed, and a wake asked for in that time starts on the park's last cycle. The first decision therefore starts 2.6 us after valid supplies at the earliest, which the power_up bench checks with supplies ramped from zero.

## Simulation notes

Every deck runs with `method=gear reltol=1e-4 rshunt=1e12`. The shunt (1 pA/V on every node) gives the nodes behind open switches in power-down a DC path, which adds a few nA at most to the power-down current. XSPICE lowers the transient tolerance of the whole circuit to 1 when any code model is present, so `set xtrtol=7` restores SPICE's default.

Every deck that holds the whole top starts from both supplies at zero (benches/ramp.inc, `tran ... uic`), releases RST_N once they are valid and lets the sequencer's park settle the bias, so no deck depends on a Newton start for its operating point. The clock reaches only the cosimulated sequencer's bridge, so it is fed through 50 ohm with 1 ns edges and no kit buffer; the chain clocks the sequencer only around each wake and gives the transient a 20 ns maximum step, because the sleeps carry no edges. A clock made in the logic domain would be cheaper, but the Icarus shim cannot step back when the analog solver rejects a step after a clock event, and the time reversal it then reports voids the run.

The drawn blocks (wk_bias, wk_ota, wk_hold, wk_store) are placed from the kit's PCells by the KLayout scripts in layout/, which `make layout` runs into build/gds/; wk_bias and wk_store take their devices from their netlists through layout/netlist.py and stop with an error when a device is not placed. Switching nets (PON, PONB, VGEN, VGENB and the switched drains) are kept off the tracks and trunks beside the bias lines, because their drawn coupling kicked VBN and VCP at every wake (notes wk_ota-power-switch-tracks and wk_bias-switching-tracks). `make image` draws doc/images/wk_ota.png, wk_bias.png and wk_store.png.

wk_store is drawn as two mirror images about a column of trunks that carries the shared nets (CLAMP, CLAMPB, MID and the supplies). Each storage capacitor has its clamp and dummies below it, and its floating plate (ENVZ or THRZ) is joined on the outer side of the block, with a tie ring or at least two trunk pitches between it and any switching net. The extracted ENVZ and THRZ agree within 0.02 fF to every neighbour. signoff/wk_store.toml judges the block alone, and the whole chain still simulates it from its schematic.

## Sequencer implementation

Every wake zeroes the analog chain before it measures (correlated double sampling). The wake starts on the first rising clock edge that sees EN high once the park is over (c0), and each output changes on a rising edge counted from it, except STROBE, which rises on the falling edge half a cycle after TRACK falls. ZERO drives the gate shorts and CLAMP the clamps of the storage capacitors.

| Edge | PON | TRACK | STROBE | VGEN | ZERO | CLAMP | Phase |
|---|---|---|---|---|---|---|---|
| c0 rising | 1 | 1 | 0 | 1 | 1 | 1 | zero |
| c4 rising | 1 | 1 | 0 | 1 | 1 | 0 | release |
| c5 rising | 1 | 1 | 0 | 1 | 0 | 0 | measure |
| c11 rising | 1 | 0 | 0 | 1 | 0 | 0 | hold |
| c11 falling | 1 | 0 | 1 | 1 | 0 | 0 | decide |
| c13 rising | 0 | 0 | 0 | 1 | 0 | 0 | DET captured, VALID raised |
| c14 rising | 0 | 0 | 0 | 0 | 0 | 0 | VG driver off |

Because EN is sampled on the rising edge, VALID follows EN by 130 to 140 ns at 100 MHz. The counts are parameters of wk_seq, and elaboration stops unless CLAMP_CYCLES < ZERO_CYCLES < TRACK_CYCLES < DECIDE_CYCLES.

| Parameter | Default | Edge |
|---|---|---|
| CLAMP_CYCLES | 4 | CLAMP falls |
| ZERO_CYCLES | 5 | ZERO falls |
| TRACK_CYCLES | 11 | TRACK falls |
| DECIDE_CYCLES | 13 | DET and VALID captured, PON falls |
| PARK_CYCLES | 256 | park ends |

PARK is high from reset until the park counter runs out, on the 258th rising edge after the release of RST_N, and PON, ZERO and CLAMP fall on the same edge unless a wake starts on it. A wake asked for in the park starts on that edge, and ZERO and CLAMP stay high from the park until their own counts. Outside the park and outside a wake, ZERO and CLAMP are low. An edge that sees EN low drops PON, TRACK, STROBE, ZERO and CLAMP, and VGEN one cycle later. RST_N drops every output but PARK at once and starts the park again. Neither leaves any state for the next wake.

The sequencer (rtl/wk_seq.sv, the same source that the chain cosimulates) is taken from RTL to a routed layout by the stock OpenROAD flow for ihp-sg13g2 at 100 MHz. `sh flow/seq_flow.sh` (or `make flow`) runs the flow into build/flow/ on two cores, with its settings in flow/wk_seq/config.mk and its constraints in flow/wk_seq/constraint.sdc. The flow repairs timing at the slow and fast corners together, with a 5% derate on every cell and net. Input and output budgets of 2 ns are counted from the mean clock arrival at the registers, so timing is repaired again once the clock tree is built. RST_N is asserted asynchronously and released through the two-stage synchroniser, so its path carries a one-period bound and no hold check.

The figures are read from the final layout (6_final.odb). The route violations are the count of the router's own checker on that layout, with the fillers placed before detailed routing. Each corner is timed in an OpenROAD session of its own with only its own Liberty loaded, on parasitics extracted by OpenRCX with the platform's rules and scaled by 1.11 at slow and 0.89 at fast. The script stops with an error when a report is missing or cannot be read. The signoff bench seq_flow runs it for the rows sequencer_route, sequencer_setup_slack and sequencer_hold_slack.

| Corner | Liberty | Setup slack (ns) | Hold slack (ns) | Route violations | Cells | Cell area (um²) |
|---|---|---|---|---|---|---|
| slow | 1.08 V, 125 °C | 2.259 | 0.308 | 0 | 132 | 2244 |
| fast | 1.32 V, -40 °C | 2.573 | 0.101 | 0 | 132 | 2244 |

These figures come from `signoff sim signoff/wacten.toml seq_flow` on commit 1aa4453, which took 61 s of user and 16 s of system CPU time in 65 s. The cell count excludes fillers and includes the port and clock buffers. The die is 117 um square, and the cells fill 35% of the core. The worst setup path runs from the falling-edge register behind STROBE to its output, which has half a period to meet its 2 ns budget. The worst hold path is DIN into the DET register at fast, repaired to the flow's 0.1 ns margin. Synthesis merges VALID with the served register, which holds the same value.

## Trim search

The trim bench (benches/trim.py, a command bench) searches TRIM for each mismatch sample in one transient of the whole IP with its sequencer, on the drawn core as in the chain. After supplies from zero and the park, a wake with no burst settles the chain. Each step of the search is then a 60 mVppd wake and a 30 mVppd wake 300 ns later, and the transient is paused 200 ns after the second one (`stop when time = ...`). At the pause the deck reads both decisions, sets the next code on the TRIM sources ahead of the kit buffers and resumes. The search is a bisection that starts at midscale (1000). A 60 mVppd miss lowers the code, a 30 mVppd detection raises it, and the search ends at the first code where only the 60 mVppd wake asserts DET, or after five steps, which reach every code. The bench prints the following figures.

| Figure | Meaning |
|---|---|
| det_60 | 1 when a code was found and the 60 mVppd wake asserted DET at it, else 0 |
| code | the code found, or the last code tried |
| margin_60_mv, margin_30_mv | held ENV minus THR of the two wakes at that code, 4 ns after TRACK falls |
| steps | codes tried |

The search was run with `signoff sim -j 2 signoff/wacten.toml trim --corner CORNER --samples 5` at each corner with the bench of commit 2f02aab, on the drawn core (extracted wk_bias, wk_ota and wk_hold, the rest schematic). Margins are held ENV minus THR at the code where the search ended.

| Corner | Samples with a code | Code and margins at 60 and 30 mVppd, samples 1 to 5 |
|---|---|---|
| typical | 4 of 5 | 1000 +14.0 and -70.0 mV, 1000 +5.3 and -79.4 mV, 1000 +2.5 and -83.5 mV, none (0000 -11.8 and -71.3 mV), 0100 +2.6 and -55.4 mV |
| slow | 2 of 5 | none (1100 +0.9 and -6.4 mV), none (1111 +12.9 and +5.9 mV), 1000 +18.1 and -1.9 mV, 1000 +11.8 and -10.8 mV, none (1111 +3.6 and -3.1 mV) |
| fast | 5 of 5 | 1000 +22.8 and -35.0 mV, 1000 +9.0 and -47.9 mV, 1000 +8.2 and -50.6 mV, 0000 +1.9 and -46.2 mV, 1000 +3.9 and -51.1 mV |

At typical sample 4 the 60 mVppd wake misses even at 0000, which fits the threshold's low end at 30.6% of the step in the CI run (the threshold span row). At slow the held window between the two amplitudes is only 7 to 22 mV wide, against 58 to 86 mV at typical, which fits ENV and THR idling below the followers' input floor there, and the latch asserted at 30 mVppd with held margins down to -6.4 mV and missed at 60 mVppd with +0.9 mV. So the slow decisions are set within a few millivolts of the latch and of the drift between the hold instant and STROBE, not by the trim. Each found code is the first that worked, so its margins are small by construction. Five samples took 910, 952 and 882 CPU seconds at typical, slow and fast, two at a time, and a sample that tries all five codes (typical sample 4, the bench's command run alone under `/usr/bin/time -v`) took 266 CPU seconds with the same figures. The stretch row names no corners, so CI judges it on the 5 samples at typical only, where the whole CI run on 88e9e8e gave the same codes and margins as the table. The slow and fast figures come from the runs above alone.

The bench fails, and prints no figure, when ngspice reports an error or a failed measure, when the transient stops short of a step's wakes, or when the record disagrees with the deck's decisions, the TRIM pin levels or the bisection. The codes are not tried in runs of their own, because the cosimulated sequencer cannot be restarted after `reset` in one ngspice process (note wacten-trim-search-restart). Each TRIM source is one PWL with a 1 ns edge after every pause, laid out before the run, and a pause only rewrites the levels still to come, because a source whose corners were replaced at a pause stopped one sample with a timestep too small (note wacten-trim-pin-edges).
