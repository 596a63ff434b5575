# wk_bias: the reference's sink node s3 without its trunk

Figures in this note are from the extracted wk_bias unless marked schematic; wk_ota and wk_hold are extracted too. The bias figures come from `signoff sim signoff/wacten.toml bias --corner typical --samples 0` and are given as gate_cm_diff_mv, vg_err_mv and settle_err_mv; wk_bias from its schematic, with wk_ota and wk_hold still extracted, gives 0.25, 0.70 and 21.5. The margins come from the deck that benches/bias_vg_loop.py writes, run at slow on the netlist of `signoff extract signoff/wk_bias.toml wk_bias`, opened by the bench's own function.

Nets whose terminals all lie on one row's drain channel need no trunk: a track along the row joins them. Joining s3 (the node between the reference's sink XN3 and its switch XW3) that way, with XW3 moved beside XN3, gave the VG driver more margin but moved every bias line at c6:

| Layout | Margin at slow (deg) | Bias at typical |
|---|---|---|
| s3, s4 and the reference's replica nodes on their rows, no trunks | 59.3 | 3.65, 8.03, 49.7 |
| s3 and s4 on their rows, the replica nodes on trunks | 58.6 | 3.60, 7.82, 49.9 |
| s3 on its row with XW3 at the row's end, the replica nodes on their rows | 59.2 | 2.02, 5.51, 36.3 |
| s3's trunk first in the column, so its tracks are short | 55.3 | 3.32, 7.24, 45.6 |
| s3 and s4 on trunks, the replica nodes on their rows | 53.7 | 0.18, 0.93, 29.0 |
| XW3 in a group of its own beside XP3, XL3 in a row of its own, din's trunk first (din 18 fF, s3's trunk 50 fF) | 41.0 | 3.49, 25.48, 138.8 |

With s3 at 2 fF, VBN was 5 to 9 mV off at c6 and VCP and VCASC 13 to 34 mV; with its trunk (13 to 16 fF) they were within 6 mV. The cause was not isolated: the schematic has only 2 fF on s3 and still settles, so some other extracted load on the reference is being offset by s3's wiring. The margin moves the other way, about 0.4 degree for each fF on s3 at slow.

Kept: s3 and s4 on their trunks, XW3 beside XN3 among the driver's matching sinks; only the reference's replica nodes (srep, drep, skr, dkr) are joined on their row, which the layout script checks.
