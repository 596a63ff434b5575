# wk_bias: VSS shields beside the VG loop's nodes

Figures in this note are from the extracted wk_bias unless marked schematic; wk_ota and wk_hold are extracted too, as the whole-chain configuration has them.

The first redraw against the switching couplings (note wk_bias-switching-tracks) put a VSS shield, on a metal3 track or a metal4 trunk, between every two neighbours that were neither VSS, VDDA nor two switch gates, including between the VG loop's nodes and between the bias lines, and moved the reference's switch XW3 and the keep-alive XK3S into a group of their own beside the reference. It removed the couplings from the switch gates onto the bias lines (VCASC to VGENB fell from 11.6 to under 0.2 fF) but failed on both counts:

| Figure | Extracted |
|---|---|
| VG driver loop margin at slow (`signoff sim signoff/wk_bias.toml vg_loop --corner slow`) | 32.6 deg (at least 55) |
| bias bench at typical (`signoff sim signoff/wacten.toml bias --corner typical --samples 0`): gate_cm_diff_mv, vg_err_mv, settle_err_mv | 1.77, 36.69, 147.87 |

Cause: each shield turns the coupling between two neighbours into capacitance to VSS on both. The reference's sink node s3 carried 66 fF to VSS (5 fF before), din 36 fF, x 27 fF and VIN 61 fF. Added or removed capacitance on a copy of that netlist, run through the vg_loop deck at slow, put most of the lost margin on s3 (61 fF less gave 8 degrees back) and on the VIN to din coupling that the shields removed (16 fF restored gave 13 degrees back).

Fix: shields now lie only between a switching net (a switch gate or a switched node) and any other net. The VG loop's nodes and the bias lines keep an empty place between them instead, and XW3 is back among the driver's sinks.
