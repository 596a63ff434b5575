# wk_bias: the VG driver's input after a sleep

The VG driver follows its input VIN, the level-shifted reference from the VG reference cell. In power-down VIN rests on the keep-alive diode XK3 (0.25 um by 4 um at about 45 nA), and in a wake on XP3 (8 um by 2 um at 3.125 uA). The two do not give the same level. In the bias testbench VIN starts a wake 66 mV above its driven level at typical and 44 to 77 mV above it at fast, then recovers with a time constant of about 30 ns, and VG follows it to c6 (scratch runs of the bias testbench with VIN saved, schematic).

Two keep-alive sizes were tried on a scratch copy of the typical bias deck and dropped. Neither parks VIN at its driven level, so the keep-alive needs a matched design rather than a new size.

| XK3 | VIN before the wake after 20 us | vg_err_mv | gate_cm_diff_mv |
|---|---|---|---|
| 0.25 um by 4 um (as built) | 66 mV high | 1.61 | 0.28 |
| 0.15 um by 2 um | 141 mV high | 11.0 | 4.44 |
| 0.15 um by 15 um | 219 mV low | 35.0 | 0.96 |

A keep-alive whose device has the length of XP3 and whose current is set as a fixed fraction of XP3's, so that both run at one current density, is the fix still open.
