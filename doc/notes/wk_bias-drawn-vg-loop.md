# wk_bias: VG driver margin lost to the drawn wiring

The figures in this note are from the extracted layout unless marked schematic. They come from `signoff sim signoff/wk_bias.toml vg_loop --corner CORNER` (benches/bias_vg_loop.py), which opens the driver's loop at its sense devices with the gate networks and the ladder as load. The same bench on the schematic (`--schematic`) gives 74.5 degrees at typical and 67.7 degrees at slow.

The first drawn wk_bias passed DRC and LVS but gave 56.6, 34.9 and 55.9 degrees at typical, slow and fast. Every row ran to a trunk column placed right of the 200 um keep-alive rows, so each net of the driver carried 120 to 260 fF of wiring (226 fF on the pass device's gate x) against the 2 to 10 fF that the schematic estimates.

| Placement | Typical | Slow | Fast |
|---|---|---|---|
| every group stacked, trunks right of the widest row | 56.6 | 34.9 | 55.9 |
| keep-alive rows under the trunk column, driver and reference in groups of their own | 70.2 | 42.1 | 68.8 |
| driver output trunks (VG, s4) apart from the reference's VIN and din | 70.9 | 51.8 | 69.3 |
| gate node trunks first, x devices at the row ends, rhigh beside the trunks | 72.8 | 53.5 | 71.1 |
| reference row in its own group above the level shifts | 73.3 | 53.9 | 71.6 |
| the same with the trunks 2.4 um apart | 73.4 | 52.9 | 71.8 |
| the same with the trunks 1.2 um apart | 73.3 | 55.5 | 71.5 |
| the same with the trunks 0.9 um apart | 73.1 | 58.1 | 71.3 |
| 0.9 um, one keep-alive PMOS a row, empty tracks between bias lines, IBIAS and VCP away from VCASC | 73.3 | 58.5 | 71.4 |

The last placement is the one drawn. Added capacitance on a copy of an earlier extracted netlist at slow (the trunk order with VIN and din next to the driver's gate nodes) shows where the margin goes:

| Change at slow | Margin (deg) |
|---|---|
| none | 50.8 |
| 20 fF from VIN to VSS | 53.9 |
| 20 fF from din to VSS | 46.1 |
| 20 fF from VIN to din | 59.4 |
| 20 fF from x to VSS | 48.7 |
| 20 fF from xm to VSS | 48.8 |
| 10 fF from VIN to VG | 50.8 |

The reference's level shift XP3 is diode-connected through the switch XL3, and VG reaches VIN through the sense devices' gate capacitance. Capacitance on din behind the switch therefore costs margin, and anything that bypasses the switch gives it back. Moving the VIN and din trunks side by side and near the devices shortened VIN and lost 2 degrees, because VIN's own wiring to VSS was helping.

Note that the drawn margin at slow leans on the 19 fF between the adjacent VIN and din trunks. Without that capacitance the same netlist gives 48.1 degrees at slow. A wider XL3, or VIN taken from din with the switch elsewhere, would remove the dependence, but it is a schematic change and is not made here.
