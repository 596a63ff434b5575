# wk_vgref: keep-alive string on VIN without a plate

The first cut of the matched keep-alive put the string of 16 XP3 copies straight on VIN, with no plate. VIN then parked within 8 to 25 mV of its driven level, but the wake after a 20 us sleep got worse at typical.

| Corner | gate_cm_diff_mv | vg_err_mv | settle_err_mv |
|---|---|---|---|
| typical | 0.49 (0.29 before) | 8.62 (1.61 before) | 17.9 |
| slow | 0.040 (5.79 before) | 4.00 (7.32 before) | 30.7 |

The figures come from a scratch copy of the bias testbench that also saves VIN and VGREF, run by `signoff sim` at typical and slow on a scratch configuration that includes the project's (schematic). That copy gives the same figures as the bias testbench.

The cause is the turn-on step of the driver's sense devices, which take their channel charge off VIN as they leave triode. With the old park this step of 50 to 60 mV cancelled most of the park error at typical. With VIN parked near its driven level, it shows in full, and the string's 256 um2 of gate on VIN made the recovery slower. VGREF, which couples to VIN through the string, dipped 37 mV at 5 ns against 14 mV before.

The plate XQIN from VGEN to VIN now returns that charge on the same edge (see "wk_bias: the VG driver's input after a sleep").
