# wk_bias: the VG driver's margin at slow and the VIN to din coupling

Figures in this note are from the extracted wk_bias unless marked schematic; wk_ota and wk_hold are extracted too. The bias figures come from `signoff sim signoff/wacten.toml bias --corner CORNER --samples 0` and are given as gate_cm_diff_mv, vg_err_mv and settle_err_mv; wk_bias from its schematic, with wk_ota and wk_hold still extracted (a scratch copy of the whole-chain configuration that gives wk_bias no layout), gives 0.25, 0.70 and 21.5 at typical and 5.63, 7.90 and 51.7 at slow. The margins come from the deck that benches/bias_vg_loop.py writes, run at slow on the netlist of `signoff extract signoff/wk_bias.toml wk_bias`, opened by the bench's own function; "without" removes the extracted VIN to din capacitance from that netlist.

The reference's switch XL3 diode-connects the level shift XP3 through din, and at slow its on-resistance is high enough that the VG driver's loop leans on any capacitance from VIN to din, which bypasses it. At typical and fast removing that capacitance changes the margin by less than 0.01 degree. With shields around the switching nets and the reference's sink node on its trunk (note wk_bias-reference-sink-node), the layouts tried were:

| Layout | VIN to din (fF) | Margin at slow (deg) | Without | Bias at typical | Bias at slow |
|---|---|---|---|---|---|
| VIN and din an empty place apart everywhere | 9.7 | 53.7 | 46.2 | 0.18, 0.93, 29.0 | not run |
| VIN with shields each side | 0.6 | 52.8 | 50.6 | not run | not run |
| reference and level shift groups moved down beside the driver's sinks | 9.9 | 52.5 | 46.7 | not run | not run |
| din's trunk first in the column | 2.7 | 48.1 | 44.1 | not run | not run |
| VIN and din side by side on trunks and tracks | 23.5 | 61.0 | 46.5 | 1.01, 3.89, 32.5 | 5.65, 12.33, 63.3 |
| VIN and din side by side on trunks only | 17.8 | 58.4 | 46.4 | 0.54, 2.65, 30.7 | 5.82, 13.09, 64.2 |
| the same with the bias lines together in the column (drawn) | 17.8 | 58.5 | 46.6 | 0.55, 2.84, 26.6 | 5.74, 13.05, 62.7 |
| the drawn block with a shield between the VIN and VGREF trunks | 17.8 | 61.4 | 50.6 | 0.55, 3.04, 26.6 | 5.50, 14.69, 62.1 |

The first layout comes nearest the schematic on the bias bench but misses the 55 degrees that the VG driver's loop needs at slow. The coupling that gives the margin back also lets din's swing at wake (from near VGREF in sleep down to VIN once XW3 and XL3 close) kick VIN, which shows in vg_err. The drawn block keeps the VIN and din trunks side by side and their tracks apart. A shield between the VIN and VGREF trunks adds 18 fF from VIN to VSS and 4 degrees at slow, with or without the coupling, but VG at c6 moved 1.6 mV further from the schematic's at slow, so it is not drawn.

The margin at slow therefore still rests on about 18 fF between VIN and din: without it the drawn block gives 46.6 degrees at slow, as the block drawn before gave 48.1. A wider XL3, or VIN taken from din with the switch elsewhere, would remove the dependence; that is a change to the reference's netlist, not made here.
