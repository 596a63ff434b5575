# wk_bias: switching tracks beside the bias lines and the VG loop

Figures in this note are from the extracted wk_bias unless marked schematic; wk_ota and wk_hold are extracted in every row, as the whole-chain configuration has them. The bias figures come from `signoff sim signoff/wacten.toml bias --corner CORNER --samples 0` and are given as gate_cm_diff_mv, vg_err_mv and settle_err_mv. The reference for them is wk_bias from its schematic with wk_ota and wk_hold still extracted, run by a scratch copy of the whole-chain configuration that gives wk_bias no layout (not committed). The couplings are read from the netlist of `signoff extract signoff/wk_bias.toml wk_bias`.

With the drawn wk_bias in the whole-chain configuration, the bias bench at typical gave 4.63, 12.45 and 40.5 against 0.25, 0.70 and 21.5 with wk_bias from its schematic. As in the follower before (note wk_ota-power-switch-tracks), switching nets ran beside bias lines: VCASC beside VGENB (11.6 fF), VCP beside VGEN (9.2 fF) and dcn beside sca (15.5 fF), on neighbouring trunks and on neighbouring tracks of one channel. The VG loop's nodes lay beside each other too (VIN to VGREF 23.4 fF, VIN to din 19.0 fF). Every wake and sleep swings the switch gates over the whole supply, and the kick plates XQBN, XQBP and XQCA are sized for the schematic, which has none of this coupling.

Fix, in layout/wk_bias.py with the shield tracks and trunks of layout/draw.py:

- Nets are sorted by what they do. A VSS shield, a track or a trunk of its own, lies between a switching net (PON, PONB, VGEN, VGENB, or a switched node such as dbp, sca or the driver's s1) and any net that is not switching. The switch gates may lie side by side. The shield trunks run the column's whole height and meet VSS through a metal3 bus at each end.
- The VG loop's nodes and the bias lines keep an empty place between them instead of a shield, because VSS capacitance on the loop's nodes costs the VG driver margin at slow (note wk_bias-shields-on-vg-loop).
- In the trunk column the loop's nodes come first, with the shortest tracks, then the bias lines side by side, then VDDA, a shield and every switching net. Placing each bias line between its own switched drains, each behind a shield, had given VCN, VCASC and VCP 28 to 45 fF more capacitance to VSS and settled them more slowly at slow (62.7 against 64.2 mV settle_err and 26.6 against 30.7 mV at typical for the order kept).
- The reference's replica nodes (srep, drep, skr, dkr) are joined along their row with no trunk; the sink nodes s3 and s4 keep trunks (note wk_bias-reference-sink-node).
- The kick plates sit below the keep-alive rows, near the line devices, so the lines' trunks stop there.
- The VIN and din trunks lie side by side on purpose (note wk_bias-vin-din-coupling).

Largest couplings in the drawn block: a switch gate to a bias line, VGENB to IBIAS 1.6 fF, VGENB to VBP 1.5 fF and VGEN to VCASC 1.4 fF (mostly the plates' own leads; VCASC to VGENB and VCP to VGEN are now 0.2 fF); a switched drain to its own line, dbp to VBP 1.3 fF; dcn to sca 6.2 fF (neighbouring switched trunks). Among the loop's nodes: VIN to din 17.8 fF (on purpose), VG to VIN 14.2 fF (the same as before, the sense devices' well and gates, not the wiring) and VIN to VGREF 10.1 fF. Total loads: VIN 76.6 fF (88.6 before), VGREF 58.6 fF (88.7), din 34.3 fF (46.0), x 16.7 fF (31.5), VBN 186.5 fF (166.8), VCP 62.2 fF (77.4), VCASC 55.8 fF (68.8).

| Bias bench | Typical | Slow | Fast |
|---|---|---|---|
| wk_bias schematic (wk_ota, wk_hold extracted) | 0.25, 0.70, 21.5 | 5.63, 7.90, 51.7 | 1.38, 9.83, 30.2 |
| every block schematic (`--schematic`) | 0.56, 0.89, 36.4 | 5.72, 6.86, 52.1 | 1.07, 9.24, 46.8 |
| wk_bias as drawn before | 4.63, 12.45, 40.5 | 8.18, 28.45, 51.9 | 2.63, 9.67, 31.0 |
| wk_bias as drawn now | 0.55, 2.84, 26.6 | 5.74, 13.05, 62.7 | 1.34, 12.61, 25.0 |

The gate common mode is now within 0.3 mV of the schematic's at every corner. VG at c6 is still 2 to 5 mV further off than with the schematic; the layout that came nearest (0.18, 0.93 and 29.0 at typical) missed the VG driver's margin at slow (note wk_bias-vin-din-coupling). The settle error is worse than the schematic's at typical and slow; it is set by VCN at typical (26.6 mV) and VCASC at slow (62.7 mV), which carry 59 and 56 fF of wiring against the schematic's 5 fF estimates.

The VG driver loop (`signoff run signoff/wk_bias.toml`) gives 76.0, 58.5 and 74.1 degrees at typical, slow and fast, 73.3, 58.5 and 71.4 before; DRC, LVS and the rule rows pass, on 66,093 um2 (58,130 before, the shields and the plates moved below).

The whole chain at typical (every wake of the chain bench, wk_ota and wk_hold extracted) gives, as det_100, det_30, and the held ENV minus THR of the worst 100 and 30 mVppd wakes:

| wk_bias | det_100 | det_30 | 100 mVppd | 30 mVppd | gate_cm_diff_mv | vg_err_mv |
|---|---|---|---|---|---|---|
| schematic | 1 | 0 | +120.5 mV | -73.6 mV | 0.48 | 1.49 |
| drawn before | 1 | 1 | +55.2 mV | +18.8 mV | 5.16 | 11.92 |
| drawn now | 1 | 0 | +111.4 mV | -56.0 mV | 1.29 | 2.98 |

The schematic row is `signoff sim` of the chain bench on the scratch configuration above. The two drawn rows were run by ngspice from the deck that `signoff sim signoff/wacten.toml chain --corner typical --samples 0` writes, with its VGREF probe renamed for the flat extracted netlist (xbias.xref_vgref), and read by measure/wakeup.py; the bench as committed stops at that probe. Against the 30 mV sigma of the 30 mVppd margin over samples at typical (the results of the whole sign-off run, schematic), the 30 mVppd wake now stands 1.9 sigma below the threshold, 2.5 sigma with wk_bias from its schematic.
