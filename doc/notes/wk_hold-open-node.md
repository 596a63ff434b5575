# wk_hold: operating point with the switch open

With TRACK low the hold node is connected to nothing but the hold capacitor, the off switches and the latch gate, and ngspice cannot find an operating point (gmin and source stepping both fail, and the run falls back to a transient start from zero). The ota_loop testbench therefore ties each open hold node to its input source through 1 Gohm. The resistor has no effect on the loop gain above 1 kHz.

The switch resistance is 1.1 to 1.75 kohm over 1.4 to 2.2 V at the three corners, so the time constant with the 0.23 pF hold capacitor is under 0.45 ns.
