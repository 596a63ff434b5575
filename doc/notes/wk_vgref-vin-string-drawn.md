# wk_vgref: the VIN park string on the drawn core

The VIN park of 16 series copies of XP3 and XN3 (note "wk_bias: the VG driver's input after a sleep") was judged on the schematic. Once the whole-chain configuration simulated the drawn wk_bias, wk_ota and wk_hold, the nominal chain gave these worst held margins (`signoff sim` of the chain bench at each corner with `--samples 0`, a scratch configuration that includes signoff/wacten.toml, extracted wk_bias, wk_ota and wk_hold):

| VG reference | typical | slow | fast |
|---|---|---|---|
| with the park string | +138 / -0.6 mV | +143 / +53 mV (30 mVppd asserts) | +88 / -14 mV |
| keep-alive diode as before | +113 / -56 mV | +33 / +33 mV (30 mVppd asserts) | +66 / -9 mV |

Each cell gives the 100 mVppd and the 30 mVppd margin. With the string, the 30 mVppd wake at typical sat 0.6 mV below the threshold, against 56 mV with the single diode. VG at the hold was 5.3 mV off at typical with the string against 3.0 mV without it (vg_err_mv of the same runs).

The string was taken out, and the reference went back to the single keep-alive diode, which gives the larger margins at typical and fast. Neither version keeps the 30 mVppd wake low at slow on the drawn core, where ENV and THR both sit near the followers' input floor (held ENV about 0.9 V in the offset testbench at slow). That is the idle level of design review R15, which a matched park of VIN does not reach.
