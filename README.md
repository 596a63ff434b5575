# Wacten

Wacten is a duty-cycled signal-detect wake-up receiver for the 3.3 V domain of an optical-link transceiver on IHP SG13G2. While the datapath sleeps, EN wakes it for about 90 ns. It decides whether the link partner is sending a 200 MHz burst on RXP/RXN, raises VALID with the decision on DET, and powers down again. A burst of 100 mVppd must assert DET, and one of 30 mVppd must not.

The input is AC-coupled onto a PMOS squaring pair in weak inversion, whose current grows with the square of the amplitude. An identical replica rectifier, driven by a DC differential from a trimmed rppd ladder, makes the threshold at 40% of the 100 mVppd step, so the threshold tracks the conversion gain over corners. Two folded-cascode OTAs in unity-gain feedback copy the envelope and the threshold onto two equal cap_cmim hold capacitors (the envelope hold). A StrongARM latch compares the held nodes, and a 1.2 V sequencer in sg13g2_stdcell runs the wake.

```
              VDDA 3.3 V                                                 VDDD 1.2 V
 RXP/RXN ─ wk_input ─ wk_rect ─ENV─ wk_ota ─ wk_hold ─┐
                       (main)        (follower)        ├─ wk_latch ─ wk_lsdn ─ wk_seq ─ DET, VALID
 TRIM ─ wk_lsup ─ wk_ladder ─ wk_input ─ wk_rect ─THR─ wk_ota ─ wk_hold ─┘                ▲
                               (replica)                                   PON TRACK STROBE VGEN
 IBIAS ─ wk_bias ─ VBN VBP VCN VCP VCASC VG                                ◄─ wk_lsup ◄── wk_seq
```

## Results

RESULTS

## Set-up

```
python3 -m pip install -r requirements.txt
make check
```

`make check` runs the unit tests, builds the cosimulated sequencer, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. `make` runs the whole chain at the typical corner and prints the decisions and the wake-up time.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and mismatch sample and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with XSPICE d_cosim | every circuit simulation |
| Icarus Verilog 13 | the sequencer inside ngspice (d_cosim, ivlng) |
| IHP SG13G2 PDK under PDK_ROOT | sg13_hv devices, rppd, rhigh, cap_cmim, sg13g2_stdcell |
| Python 3.11 with numpy, scipy, pytest and matplotlib | the measurements that benches call, and their tests |

The limits are a copy of the locked file in the project's shared folder (`rsync -rl --exclude pending ../shared/lock/ .`), checked by `signoff lock`.
