# Wacten

Wacten is a duty-cycled signal-detect wake-up receiver for the 3.3 V domain of an optical-link transceiver on IHP SG13G2. While the datapath sleeps, EN wakes it for about 90 ns. It decides whether the link partner is sending a 200 MHz burst on RXP/RXN, raises VALID with the decision on DET, and powers down again. A burst of 100 mVppd must assert DET, and one of 30 mVppd must not.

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

Every figure below comes from the schematic, since no block is drawn yet. Each was measured by `signoff run signoff/wacten.toml` within `bash .ci/run` in a clean clone, on commit 6bb1aa9 and again, with the same figures, on commit bcc2fa9 (2026-12-25), at the corners typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, passives wcs) and fast (ff, 3.6 V, 85 C, passives bcs). Mismatch rows use 10 samples with fixed seeds at each corner. Rows that the specification states on the extracted core stand on the schematic until the layout exists.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Detect at 100 mVppd, nominal | asserted | asserted | no operating point | asserted | unmet at slow |
| Detect at 30 mVppd, nominal | low | low | no operating point | low | unmet at slow |
| Detect at 100 mVppd, 10 mismatch samples | all asserted | 10 of 10 | 5 of 6 that ran | 10 of 10 | unmet at slow |
| Detect at 30 mVppd, 10 mismatch samples | all low | 10 of 10 | 5 of 6 that ran | 7 of 10 | unmet at slow and fast |
| Wake-up, EN to VALID | 250 ns or less | 87.4 ns | no operating point | 87.3 ns | unmet at slow |
| Wake-up at slow (stretch) | 100 ns or less | | no operating point | | not measured (87.4 ns in the slow samples that ran) |
| Rectifier step at 100 mVppd | 120 mV or more | 234 mV | 288 mV | 169 mV | met |
| Follower error, 1.4 to 2.2 V output | 5 mV or less | | 0.62 mV | | met |
| Unity-gain phase margin, worst loop | 55 degrees or more | 58.6 | 59.7 | 56.3 | met |
| Active VDDA current, EN to VALID | 1.2 mA or less | 650 uA | | | met |
| Power-down VDDA current after 2 us | 1 uA or less | | | 0.27 uA | met |
| Model against transistors, wake-up | within 15% | | | | not built |
| Detect at 60 mVppd after trim (stretch) | asserted | | | | not built |
| Sequencer outputs unknown after reset (Icarus) | none | 0 | | | met |
| Sequencer bench, route and slack | | | | | not built |

The project's own rows hold the budgets of the architecture and the cases of the design review.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Bias lines at c6 against a 2 us wake (R8) | 1 mV or less | 15.6 mV | 59.0 mV | 32.8 mV | unmet |
| Main minus replica gate common mode at c6 (R1) | 0.1 mV or less | 0.23 mV | 7.67 mV | 1.85 mV | unmet |
| Highest ENV at 100 mVppd (R2) | 2.3 V or less | | 2.15 V | | met |
| Threshold at trim 1000 | 32 to 48% of the step | 63.4% | no operating point | 62.3% | unmet |
| Threshold span, trim 0000 and 1111 | 20% or less, 60% or more | 27.8%, 76.7% | no operating point | 25.2%, 69.5% | unmet |
| Threshold monotonic over the 16 codes (R4) | yes | yes | no operating point | yes | unmet at slow |
| wk_lsup delay | 3 ns or less | 1.81 ns | 2.37 ns | 1.68 ns | met |
| wk_lsup at slow with VDDA 3.6 V (R7) | switches, 3 ns or less | | 2.38 ns | | met |
| Latch decision at 1 mV, worse sign (R5) | 3 ns or less | 1.86 ns | 1.83 ns | 1.94 ns | met |
| wk_lsdn delay | 3 ns or less | 0.64 ns | 1.12 ns | 0.47 ns | met |
| Sequencer bench in Icarus, aborts and park | no failure | 0 | | | met |

The whole chain also reports, at c6 of each of its six wakes, the main minus replica gate common mode (0.43 mV worst at typical), the VG error against the bias generator's reference (0.86 mV) and the spread of VG over the wakes (0.71 mV). One chain run of 44.6 us took 9.3 CPU minutes at typical (`signoff sim signoff/wacten.toml chain --corner typical --samples 0` on the netlists of commit 7243955), against the 150 s that the architecture budgets, and the whole sign-off run took 29 minutes on 8 cores (1,717 s for the rows).

Every figure that is not met, and every part not built yet, stands in signoff/pending with its reason. `make check` prints that list at the end.

## Set-up

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs the unit tests, builds the cosimulated sequencer and the drawn blocks' GDS, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. `make` runs the whole chain at the typical corner and prints the decisions and the wake-up time. `make crossings` runs each block's shortest bench at the crossings outside the three corners (signoff/crossings/wacten_crossings.toml, which CI does not run) into build/crossings/.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and mismatch sample and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with XSPICE d_cosim | every circuit simulation |
| Icarus Verilog 13 | the sequencer inside ngspice (d_cosim with ivlng), and its logic tests |
| IHP SG13G2 PDK under PDK_ROOT | sg13_hv devices, rppd, rhigh, cap_cmim and sg13g2_stdcell |
| Python 3.11 with numpy, scipy, pytest and matplotlib | the measurements that benches call, and their tests |
| KLayout with the kit's PCells | the layout scripts in layout/ and the layout image |

The limits are a copy of the locked file in the project's shared folder (`rsync -rl --exclude pending ../shared/lock/ .`), checked by `signoff lock`.

## Power-up

VDDD and VDDA may rise in either order. RST_N must be held low until both supplies are valid. From the release of RST_N the sequencer holds PON and VGEN high for a park of 258 clock cycles, so that every bias line and VG settle with their loads on, and a wake asked for in that time starts on the park's last cycle. The first decision therefore starts 2.6 us after valid supplies at the earliest, which the power_up bench checks with supplies ramped from zero.

## Simulation notes

Every deck runs with `method=gear reltol=1e-4 rshunt=1e12`. The shunt (1 pA/V on every node) gives the nodes behind open switches in power-down a DC path, which adds a few nA at most to the power-down current. XSPICE lowers the transient tolerance of the whole circuit to 1 when any code model is present, so `set xtrtol=7` restores SPICE's default.

Every deck that holds the whole top starts from both supplies at zero (benches/ramp.inc, `tran ... uic`), releases RST_N once they are valid and lets the sequencer's park settle the bias, so no deck depends on a Newton start for its operating point. The clock reaches only the cosimulated sequencer's bridge, so it is fed through 50 ohm with 1 ns edges and no kit buffer; the chain clocks the sequencer only around each wake and gives the transient a 20 ns maximum step, because the sleeps carry no edges. A clock made in the logic domain would be cheaper, but the Icarus shim cannot step back when the analog solver rejects a step after a clock event, and the time reversal it then reports voids the run.

The drawn blocks (wk_ota, wk_hold) are placed from the kit's PCells by the KLayout scripts in layout/, which `make layout` runs into build/gds/. Their configurations of kind analog (signoff/wk_ota.toml, signoff/wk_hold.toml) check DRC and LVS and simulate the extracted netlists; the whole-chain configuration still simulates their schematics.
