# wk_vgref: keep-alive string cut from VIN in a wake

To keep the string's gate capacitance off VIN during a wake, the string was given its own node, joined to VIN by an NMOS switch on VGENB (1 um by 0.45 um) only in power-down. The string then stayed on at its own level through the wake.

| Corner | gate_cm_diff_mv | vg_err_mv | settle_err_mv |
|---|---|---|---|
| typical | 1.51 | 9.88 | 40.7 |
| slow | 1.01 | 3.39 | 54.0 |

The figures come from a scratch copy of the bias testbench that also saves VIN and VGREF, run by `signoff sim` at typical and slow on a scratch configuration that includes the project's (schematic). That copy gives the same figures as the bias testbench. Both rows got worse than with the string on VIN.

After the 300 ns sleep VIN was still 50 to 55 mV high, because the charge that the sense devices give back at power-down has to leave through the switch into the string, whose time constant is a few hundred nanoseconds. At the next wake the sense devices' step of about -50 mV lands on VIN's own small capacitance (VIN 44 mV low at 5 ns after the long sleep). The switch was dropped, and the plate XQIN cancels the step instead.
