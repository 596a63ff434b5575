# wk_bias: a matched keep-alive for VCN

VCN is the worst line at c6 in the bias testbench. Its keep-alive diode (0.15 um by 150 um) parks it 0.2 to 0.4 V above its driven level, and the blocks' power switches kick it about 0.4 V down at every wake, so the two errors roughly cancel and VCN starts each wake 0.02 to 0.2 V off. VCN was 32, 22 and 47 mV off at c6 at typical, slow and fast (the worst line in each case).

The same cure as for VIN was tried. A string of XNCN copies (0.42 um by 2 um) in series, fed by a string of XPCN copies (5 um by 2 um) on VBP, parks VCN at the main diode's density, and a 39 fF plate from VGEN returns the wake kick. Both versions were dropped.

| String | settle_err_mv at typical, slow, fast | gate_cm_diff_mv at typical | Power-down current at fast | Other |
|---|---|---|---|---|
| 32 high, 156 nA | 16.0, 18.4, 19.2 | 0.075 | 0.587 uA | no operating point in ota_loop at typical |
| 16 high, 312 nA | 19.2, 21.1, 19.7 | 0.103 | 0.823 uA | |

The figures come from `signoff sim` of the bias, supply and ota_loop testbenches on scratch configurations that include the project's and replace wk_bias (schematic). Before the change the power-down current at fast was 0.44 uA.

The string of 32 left ngspice without an operating point in the ota_loop testbench at typical (gmin and source stepping and the transient start all failed), so it cannot stand. The string of 16 brings the power-down current to 0.82 of the specification's 1 uA at fast, twice the architecture's budget for the whole IP, for a row that stays unmet by a factor of 20. VCN still moved by 10 to 18 mV at c6 with either string, because its diode settles with a time constant near 50 ns after the plate's step, so a better park alone does not meet the 1 mV of the row.
