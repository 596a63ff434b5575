# Wacten

Wacten is a duty-cycled signal-detect wake-up receiver for the 3.3 V domain of an optical-link transceiver on IHP SG13G2. While the datapath sleeps, EN wakes it for about 140 ns. It decides whether the link partner is sending a 200 MHz burst on RXP/RXN, raises VALID with the decision on DET, and powers down again. A burst of 100 mVppd must assert DET, and one of 30 mVppd must not.

The input is AC-coupled onto a PMOS squaring pair in weak inversion, whose current grows with the square of the amplitude. An identical replica rectifier, driven by a DC differential from a trimmed rppd ladder, makes the threshold at 40% of the 100 mVppd step, so the threshold tracks the conversion gain over corners. Both pairs take their gate bias VG from wk_vg, one always-on PMOS element at the pairs' current density. Every wake zeroes the chain before it measures (correlated double sampling). PMOS shorts across both gate pairs hold the pairs balanced while the rectifiers power up, and 0.5 pF storage capacitors in wk_store clamp the follower inputs to a common mid level. When the clamps and then the shorts open, the follower inputs carry only the change of ENV and of THR, so nothing static between the main and replica chains reaches the latch. Two folded-cascode OTAs in unity-gain feedback copy both inputs onto two equal cap_cmim hold capacitors, a StrongARM latch compares the held nodes, and a 1.2 V sequencer in sg13g2_stdcell runs the wake.

```
              VDDA 3.3 V                                                                                        VDDD 1.2 V
 RXP/RXN ──────────────────── wk_input ─ wk_rect ─ENV─ wk_store ─ENVZ─ wk_ota ─ wk_hold ─┐
                              (main)                   (to MID)        (followers)       ├─ wk_latch ─ wk_lsdn ─ wk_seq ─ DET, VALID
 TRIM ─ wk_lsup ─ wk_ladder ─ wk_input ─ wk_rect ─THR─ wk_store ─THRZ─ wk_ota ─ wk_hold ─┘                          │
                              (replica)                                                                             │
 IBIAS ─ wk_bias ─ VBN VBP VCN VCP VCASC                                                                            │
 VBN ─ wk_vg ─ VG (always on)                                                                                       │
                                                                 ZERO CLAMP PON TRACK STROBE VGEN PARK ◄─ wk_lsup ◄─┘
```

## Blocks

| Block | Function | Netlist in the chain |
|---|---|---|
| wk_input | coupling capacitors (16 pF a side), rppd gate bias to VG or to the ladder taps, four PMOS shorts across the gate pair on ZERO with half-size dummies on each gate | schematic |
| wk_rect | PMOS squaring pair in weak inversion with a cascode, R_D and an NMOS steering sink, output ENV or THR | schematic |
| wk_ladder | rppd string on VG with a push and a pull current, 16 tap pairs from 9% to 67% of the 100 mVppd step, midscale (1000) at 40% | schematic |
| wk_vg | VG from a 0.3 uA element on 20 pF to VDDA, and a 50 uA helper at the same density during the park only | schematic |
| wk_bias | VBN, VBP, VCN, VCP and VCASC from IBIAS, keep-alive diodes in power-down, kick cancellation on VGEN | extracted |
| wk_store | 0.5 pF storage capacitors from ENV and THR to the follower inputs (ENVZ, THRZ), clamps to a mid level of 0.55 VDDA held on 2 pF | extracted |
| wk_ota | folded-cascode follower, its output held at VSS in power-down | extracted |
| wk_hold | hold switch and cap_cmim hold capacitor | extracted |
| wk_latch | StrongARM latch with an SR latch | schematic |
| wk_lsup, wk_lsdn | level shifters up (seven controls and four TRIM bits) and down (the decision) | schematic |
| wk_seq | sequencer, rtl/wk_seq.sv, cosimulated in the chain | RTL |

## Ports

The IP's own pins are listed in doc/datasheet.md. The analog top (spice/wacten.spice, subcircuit wacten) takes VDDA, VDDD, VSS, RXP, RXN and IBIAS from them, and has the following 1.2 V logic ports. Each input is shifted up by its own wk_lsup, and DOUT is shifted down by wk_lsdn.

| Port | Function |
|---|---|
| PON | powers the bias lines, rectifiers, ladder, mid-level divider and followers; while it is low the follower outputs are held at VSS |
| TRACK | followers track onto the hold capacitors while high |
| STROBE | latch decides on its rising edge |
| VGEN | kick cancellation plates of wk_bias, one cycle longer than PON |
| ZERO | gate shorts of both input networks |
| CLAMP | clamps of the storage capacitors |
| PARK | park helper of wk_vg |
| TRIM3 to TRIM0 | ladder code from the TRIM pins, static |
| DOUT | latch decision, read by the sequencer at c13 |

## Wake sequence

A wake starts on the first rising clock edge that sees EN high once the park is over (c0). EN is sampled on the rising edge, so c0 follows EN by 0 to 10 ns at 100 MHz.

| Phase | Cycles | Length | Starts after EN | PON | ZERO | CLAMP | TRACK | STROBE | Action |
|---|---|---|---|---|---|---|---|---|---|
| zero | c0 to c4 | 40 ns | 0 to 10 ns | 1 | 1 | 1 | 1 | 0 | analog part powered, gates shorted, follower inputs clamped to the mid level |
| release | c4 to c5 | 10 ns | 40 to 50 ns | 1 | 1 | 0 | 1 | 0 | clamps open, the storage capacitors keep the zero-phase levels |
| measure | c5 to c11 | 60 ns | 50 to 60 ns | 1 | 0 | 0 | 1 | 0 | shorts open, ENV and THR move by their steps, the followers track |
| hold | c11, rising to falling edge | 5 ns | 110 to 120 ns | 1 | 0 | 0 | 0 | 0 | both hold switches open on one edge |
| decide | c11 falling to c13 | 15 ns | 115 to 125 ns | 1 | 0 | 0 | 0 | 1 | latch decides, DET captured and VALID raised at c13 |

PON and STROBE fall at c13, and VGEN one cycle later. VALID follows EN by 130 to 140 ns. DET and VALID hold until EN falls, and a new rising edge of EN starts a new decision. The release is 60 ns (four gate time constants) ahead of the hold, so the shorts' channel charge, which both pairs take alike, has decayed by then.

## Results

The rows below are those of signoff/wacten.toml and the limits file it includes. Every figure comes from the whole `bash .ci/run` in a clean clone of commit 88812e5 with an empty HOME (2026-12-26), in which the drawn wk_bias, wk_ota, wk_hold and wk_store are simulated from their extracted netlists (Magic, capacitance only) and every other block from its schematic. The run exited 2. wk_bias, wk_hold, wk_ota and wk_store ended SIGNOFF PASS. In wacten every row that failed and the one fault that was not caught (mirror_cascode_on_vbn) stand in signoff/pending, and it ended SIGNOFF FAIL only because model_margin_agreement, then still in signoff/pending, was met at every corner; its pending row was removed after the run, with no other change but documents and the pending list. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 85 C, passives bcs), and mismatch rows use fixed seeds at each corner. signoff labels a row "schematic" when any block of its testbench is simulated from its schematic, "configured" when every block of it is drawn and extracted (or is logic). The model_* rows compare the real-number chain model with a transistor wake, and carry the label of the transistor netlists.

| Row | Limit | Judged at | Typical | Slow | Fast | Netlists |
|---|---|---|---|---|---|---|
| detect_100_typical | asserted | typical | 1 |  |  | schematic |
| detect_30_typical | low | typical | 0 |  |  | schematic |
| detect_100 | asserted | every corner | 1 | 1 | 1 | schematic |
| detect_30 | low | every corner | 0 | 0 | 0 | schematic |
| detect_100_mismatch | asserted in every sample | 10 samples a corner | 1 in 10 samples | 1 in 10 samples | 1 in 10 samples | schematic |
| detect_30_mismatch | low in every sample | 10 samples a corner | 0 in 10 samples | 0 in 10 samples | 0 in 10 samples | schematic |
| rectifier_step | 120 mV or more | every corner | 213 | 316 | 146 | schematic |
| wake_up | 250 ns or less | every corner | 138 | 138 | 138 | schematic |
| wake_up_slow_stretch | 100 ns or less (stretch) | slow |  | 138 |  | schematic |
| start_up_100 | asserted | every corner | 1 | 1 | 1 | schematic |
| start_up_30 | low | every corner | 0 | 0 | 0 | schematic |
| follower_error | 5 mV or less | slow |  | 0.53 |  | configured |
| phase_margin | 55 degrees or more | every corner | 66.1 | 69.2 | 61.4 | configured |
| active_current | 1200 uA or less | typical | 701 |  |  | schematic |
| power_down_current | 1 uA or less | fast |  |  | 0.548 | schematic |
| model_wake_up | 15% or less | every corner | 0.0911 | 0.205 | 0.0667 | schematic |
| detect_60_trimmed_stretch | asserted (stretch) | 5 samples at typical | 1 in 5 samples |  |  | schematic |
| sequencer_bench | no failure | typical | 0 |  |  | configured |
| sequencer_reset | no unknown output | typical | 0 |  |  | configured |
| sequencer_route | no violation | typical | 0 |  |  | configured |
| sequencer_setup_slack | 0 ns or more | typical | 2.26 |  |  | configured |
| sequencer_hold_slack | 0 ns or more | typical | 0.106 |  |  | configured |

Held ENV minus THR, 4 ns after TRACK falls, read from the same run's chain records by measure/wakeup.py (the worst wake of each kind in each run; drawn core, the other blocks schematic):

| Corner | 100 mVppd, nominal | 100 mVppd, mean and sigma over 10 samples | 30 mVppd, nominal | 30 mVppd, mean and sigma over 10 samples | 30 mVppd margin in sigma |
|---|---|---|---|---|---|
| typical | +81.4 mV | +81.3, 4.6 mV | -40.0 mV | -39.7, 6.0 mV | 6.7 |
| slow | +116.0 mV | +118.0, 5.6 mV | -67.1 mV | -66.8, 6.6 mV | 10.1 |
| fast | +56.8 mV | +56.8, 3.3 mV | -22.6 mV | -22.1, 4.7 mV | 4.7 |

The worst samples hold +71.2, +110.3 and +50.9 mV at 100 mVppd and -32.6, -57.9 and -16.6 mV at 30 mVppd at typical, slow and fast. The specification leaves room for 8 mV sigma of offset, and the sigma of the held difference is 3.3 to 6.6 mV.

The same figures for the wake from the steady power-down state, read from the same run's sleep records by measure/sleep.py:

| Corner | 100 mVppd, nominal | 100 mVppd, mean and sigma over 10 samples | 30 mVppd, nominal | 30 mVppd, mean and sigma over 10 samples | 30 mVppd margin in sigma |
|---|---|---|---|---|---|
| typical | +98.9 mV | +98.1, 5.8 mV | -37.0 mV | -36.9, 5.0 mV | 7.3 |
| slow | +136.7 mV | +136.3, 7.1 mV | -50.1 mV | -48.7, 8.2 mV | 5.9 |
| fast | +73.0 mV | +72.2, 6.1 mV | -22.6 mV | -22.9, 4.0 mV | 5.7 |

The worst samples hold +89.7, +126.2 and +63.8 mV at 100 mVppd and -28.3, -37.5 and -13.9 mV at 30 mVppd. After a long power-down the nominal held differences sit 0 to 21 mV higher than in the chain's wakes, and the 30 mVppd worst sample at fast is 1.7 times the specification's 8 mV sigma from the threshold.

The project's own rows hold the budgets of the architecture and the cases of the design review.

| Row | Limit | Judged at | Typical | Slow | Fast | Netlists |
|---|---|---|---|---|---|---|
| sleep_detect_100 | asserted | every corner | 1 | 1 | 1 | schematic |
| sleep_detect_30 | low | every corner | 0 | 0 | 0 | schematic |
| sleep_detect_100_mismatch | asserted in every sample | 10 samples a corner | 1 in 10 samples | 1 in 10 samples | 1 in 10 samples | schematic |
| sleep_detect_30_mismatch | low in every sample | 10 samples a corner | 0 in 10 samples | 0 in 10 samples | 0 in 10 samples | schematic |
| bias_settling | 1 mV or less | every corner | 98.7 | 46.1 | 179 | schematic |
| gate_common_mode | 0.1 mV or less | every corner | 0.249 | 0.187 | 0.312 | schematic |
| rectifier_headroom | 2.3 V or less | slow |  | 2.00 |  | schematic |
| rectifier_floor | 0.55 V or more | 10 samples a corner | 1.53 to 1.62 over 10 samples | 1.61 to 1.70 over 10 samples | 1.44 to 1.52 over 10 samples | schematic |
| rectifier_ceiling | 2.5 V or less | 10 samples a corner | 1.79 to 1.85 over 10 samples | 1.94 to 2.02 over 10 samples | 1.64 to 1.70 over 10 samples | schematic |
| env_idle_level | 1.45 V or more | 10 samples a corner | 1.66 to 1.80 over 10 samples | 1.50 to 1.63 over 10 samples | 1.83 to 1.98 over 10 samples | schematic |
| env_max_level | 2.2 V or less | 10 samples a corner | 1.84 to 1.98 over 10 samples | 1.74 to 1.87 over 10 samples | 1.96 to 2.11 over 10 samples | schematic |
| offset_sigma | 6.7% or less | 10 samples a corner | sigma 4.56 over 10 samples | sigma 3.96 over 10 samples | sigma 4.32 over 10 samples | schematic |
| threshold_midscale | 32 to 48% | every corner | 37.8 | 42.2 | 32.7 | schematic |
| threshold_span_low | 20% or less | every corner | 7.23 | 8.84 | 5.34 | schematic |
| threshold_span_high | 60% or more | every corner | 66.0 | 68.9 | 60.1 | schematic |
| threshold_monotonic | yes | every corner | 1 | 1 | 1 | schematic |
| overload_vg | 1 mV or less | every corner | 0.243 | 0.122 | 0.387 | schematic |
| overload_detect_1000 | asserted | every corner | 1 | 1 | 1 | schematic |
| overload_detect_30 | low | every corner | 0 | 0 | 0 | schematic |
| up_shifter_delay | 3 ns or less | every corner | 1.74 | 2.42 | 1.50 | schematic |
| up_shifter_high_supply | switches | slow, VDDA 3.6 V |  | 1 |  | schematic |
| up_shifter_high_supply_delay | 3 ns or less | slow, VDDA 3.6 V |  | 2.40 |  | schematic |
| latch_decision | 3 ns or less | every corner | 1.86 | 1.83 | 1.94 | schematic |
| latch_sign | both signs right | every corner | 1 | 1 | 1 | schematic |
| down_shifter_delay | 3 ns or less | every corner | 0.637 | 1.12 | 0.473 | schematic |
| sequencer_logic | no failure | typical | 0 |  |  | configured |
| model_margin_agreement | 10% of the step or less | every corner | 9.31 | 8.03 | 9.78 | schematic |
| model_detect_100 | asserted | every corner | 1 | 1 | 1 | schematic |

The sleep rows judge one wake of each of two copies of the IP from the DC operating point with every control low, the latch of the 100 mVppd copy starting low and that of the 30 mVppd copy high. The bias and gate common-mode rows judge each line's change from the end of the zero phase to the hold, and the threshold rows judge THR's change at each code against its own wake's ENV step. env_idle_level and env_max_level judge the follower inputs, and rectifier_floor and rectifier_ceiling judge ENV against the rectifier's own devices. The largest input the IP takes is 1 Vppd. overload_detect_1000 judges the wake at that input, and overload_vg and overload_detect_30 the 30 mVppd wake that follows it after a 300 ns sleep. wk_store is also judged alone by signoff/wk_store.toml (clamp_match and the rule counts).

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

VDDD and VDDA may rise in either order. RST_N must be held low until both supplies are valid. From the release of RST_N the sequencer holds PON, ZERO, CLAMP and PARK high for a park of 96 clock cycles (PARK_CYCLES), which ends on the 98th rising edge after the release because of the reset synchroniser. Through the park every bias line settles with its load on, the wk_vg helper charges VG and both gate networks, the mid level charges its 2 pF and the chain is zeroed. A wake asked for in the park starts on its last cycle, with ZERO and CLAMP still high. The first decision can therefore start about 1.0 us after valid supplies, which the power_up bench checks with supplies ramped from zero and EN raised inside the park.

## Simulation notes

Every deck runs with `method=gear reltol=1e-4 rshunt=1e12`. The shunt (1 pA/V on every node) gives the nodes behind open switches in power-down a DC path, which adds a few nA at most to the power-down current. XSPICE lowers the transient tolerance of the whole circuit to 1 when any code model is present, so `set xtrtol=7` restores SPICE's default.

Every deck that holds the whole top includes benches/fixture.inc, which sets `.options klu`, because KLU factors and solves the whole top in about half the time of the default solver. These decks start from both supplies at zero (benches/ramp.inc, `tran ... uic`), release RST_N once they are valid and let the sequencer's park settle the bias, VG and the mid level, so no deck depends on a Newton start for its operating point. The sleep bench (benches/sleep.sp) is the one exception: it starts two copies of the IP from the DC operating point with every control low, the state that a long power-down ends in, and gates the sequencer's controls until its park is over. Newton's method finds that point by gmin stepping with the Sparse solver, where KLU stopped on a singular matrix in some mismatch samples, and measure/sleep.py fails a run whose log shows that ngspice fell back to its transient op.

The clock reaches only the cosimulated sequencer's bridge, so it is fed through 50 ohm with 1 ns edges and no kit buffer. The chain clocks the sequencer only through the park and around each wake, and gives the transient a 100 ns maximum step, because the sleeps carry no edges. A clock made in the logic domain would be cheaper, but the Icarus shim cannot step back when the analog solver rejects a step after a clock event, and the time reversal it then reports voids the run.

Run times in the whole CI run on 88812e5, from the start of each run to its last file, with 8 cores shared by every run: chain 3.1 minutes (median of 33, 102 CPU minutes in all), sleep 2.6 (33 runs, 86 in all), ladder 11.5 (3 runs), model 7.2 (3 runs), rect 1.7 (33 runs, 58 in all), overload 1.8, power_up 1.6, bias 1.1, offset 1.1 (30 runs), supply 1.1, latch 0.7, ota_dc 0.2, ota_loop and lsup 0.1. The planted faults then ran one simulation at a time for 34 minutes. The whole run took 83 minutes and 411 CPU minutes (24594 s user, 90 s system), against the 150 CPU minutes that a 2-core machine allows (signoff/pending).

## Drawn blocks

wk_ota, wk_hold, wk_bias and wk_store are placed from the kit's PCells by the KLayout scripts in layout/, which `make layout` runs into build/gds/. wk_bias and wk_store take their devices from their netlists through layout/netlist.py and stop with an error when a device is not placed. Each is judged by a configuration of its own (signoff/wk_ota.toml, wk_hold.toml, wk_bias.toml, wk_store.toml) with DRC, LVS, rows on the extracted block and the project's own count of LU.b and the wide-line spacing rules (measure/layout_rules.py). The whole-chain configuration simulates all four from their extracted netlists (Magic, capacitance only) and every other block from its schematic. The layout fault row_ties_left_out (tests/faults/) leaves out the tie rows between device rows, and the LU.b count catches it. `make image` draws doc/images/wk_ota.png, wk_bias.png and wk_store.png.

wk_bias contains only the bias lines, their keep-alive diodes and the kick cancellation plates, and VG is made by wk_vg outside it. Its switching nets (PON, PONB, VGEN, VGENB and the switched drains) are kept off the tracks and trunks beside the bias lines, because their drawn coupling kicked VBN and VCP at every wake (notes wk_ota-power-switch-tracks and wk_bias-switching-tracks).

wk_store is drawn as two mirror images about a column of trunks that carries the shared nets (CLAMP, CLAMPB, MID and the supplies). Each storage capacitor has its clamp and dummies below it, and its floating plate (ENVZ or THRZ) is joined on the outer side of the block, with a tie ring or at least two trunk pitches between it and any switching net. The divider's switches sit in the column with PON and mb on trunks of their own, and the 2 pF mid-level capacitor is centred under it. Its own row clamp_match holds ENVZ against THRZ 10 ns after the clamps open.

## Sequencer implementation

The sequencer (rtl/wk_seq.sv, the same source that the chain cosimulates) changes each output on a rising clock edge counted from c0, except STROBE, which rises on the falling edge half a cycle after TRACK falls. The counts are parameters, and elaboration stops unless 1 <= CLAMP_CYCLES < ZERO_CYCLES < TRACK_CYCLES < DECIDE_CYCLES and PARK_CYCLES >= 2.

| Parameter | Default | Edge |
|---|---|---|
| CLAMP_CYCLES | 4 | CLAMP falls |
| ZERO_CYCLES | 5 | ZERO falls |
| TRACK_CYCLES | 11 | TRACK falls |
| DECIDE_CYCLES | 13 | DET and VALID captured, PON falls |
| PARK_CYCLES | 96 | park ends |

PARK is high from reset until the park counter runs out, and PON, ZERO and CLAMP fall on the same edge unless a wake starts on it. Outside the park and outside a wake, ZERO and CLAMP are low. An edge that sees EN low drops PON, TRACK, STROBE, ZERO and CLAMP, and VGEN one cycle later. RST_N drops every output but PARK at once and starts the park again. Neither leaves any state for the next wake.

The sequencer is taken from RTL to a routed layout by the stock OpenROAD flow for ihp-sg13g2 at 100 MHz. `sh flow/seq_flow.sh` (or `make flow`) runs the flow into build/flow/ on two cores, with its settings in flow/wk_seq/config.mk and its constraints in flow/wk_seq/constraint.sdc. The flow repairs timing at the slow and fast corners together, with a 5% derate on every cell and net. Input and output budgets of 2 ns are counted from the mean clock arrival at the registers, so timing is repaired again once the clock tree is built. RST_N is asserted asynchronously and released through the two-stage synchroniser, so its path carries a one-period bound and no hold check.

The figures are read from the final layout (6_final.odb). The route violations are the count of the router's own checker on that layout, with the fillers placed before detailed routing. Each corner is timed in an OpenROAD session of its own with only its own Liberty loaded (1.08 V and 125 C at slow, 1.32 V and -40 C at fast), on parasitics extracted by OpenRCX with the platform's rules and scaled by 1.11 at slow and 0.89 at fast. The script stops with an error when a report is missing or cannot be read. The signoff bench seq_flow runs it for the rows sequencer_route, sequencer_setup_slack and sequencer_hold_slack.

| Corner | Liberty | Setup slack (ns) | Hold slack (ns) | Route violations | Cells | Cell area (um²) |
|---|---|---|---|---|---|---|
| slow | 1.08 V, 125 °C | 2.258 | 0.327 | 0 | 114 | 2007 |
| fast | 1.32 V, -40 °C | 2.573 | 0.106 | 0 | 114 | 2007 |

These figures come from the seq_flow bench of the whole CI run on 88812e5.

## Trim search

The trim bench (benches/trim.py, a command bench) searches TRIM for each mismatch sample in one transient of the whole IP with its sequencer. After supplies from zero and the park, a wake with no burst settles the chain. Each step of the search is then a 60 mVppd wake and a 30 mVppd wake 300 ns later, and the transient is paused after the second one (`stop when time = ...`). At the pause the deck reads both decisions, sets the next code on the TRIM sources ahead of the kit buffers and resumes. The search is a bisection that starts at midscale (1000). A 60 mVppd miss lowers the code, a 30 mVppd detection raises it, and the search ends at the first code where only the 60 mVppd wake asserts DET, or after five steps, which reach every code. The bench prints the following figures.

| Figure | Meaning |
|---|---|
| det_60 | 1 when a code was found and the 60 mVppd wake asserted DET at it, else 0 |
| code | the code found, or the last code tried |
| margin_60_mv, margin_30_mv | held ENV minus THR of the two wakes at that code, 4 ns after TRACK falls |
| steps | codes tried |

The stretch row names no corners, so CI judges it on the 5 samples at typical only. In the whole CI run on 88812e5 (drawn core, the other blocks schematic) every sample missed the 60 mVppd wake at midscale (held -3.0 to -5.7 mV) and kept the 30 mVppd wake low there (-42.2 to -46.0 mV), and the second step found code 0100 in all five, with +15.0 to +16.9 mV held at 60 mVppd and -22.3 to -24.5 mV at 30 mVppd. The bench fails, and prints no figure, when ngspice reports an error or a failed measure, when the transient stops short of a step's wakes, or when the record disagrees with the deck's decisions, the TRIM pin levels or the bisection. The codes are not tried in runs of their own, because the cosimulated sequencer cannot be restarted after `reset` in one ngspice process (note wacten-trim-search-restart). Each TRIM source is one PWL with a 1 ns edge after every pause, laid out before the run, and a pause only rewrites the levels still to come, because a source whose corners were replaced at a pause stopped one sample with a timestep too small (note wacten-trim-pin-edges).
