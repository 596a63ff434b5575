# wk_bias: stability of the VG driver

The VG driver is a flipped voltage follower. Loaded by the main and replica gate networks (64 pF through 810 ohm) it crossed over at 9 MHz with 25 degrees of margin, because the high-impedance node x (the pass device's gate) and the load capacitance made two low poles.

Node x is now held to about 40 kohm by an rhigh resistor to a scaled diode copy of the pass device (2.5 uA). The copy sits at the pass device's current density, so the resistor carries no current at the operating point and VG keeps its accuracy. The load then sets the dominant pole and the margin is 60 to 69 degrees at the three corners. The driver's DC loop gain fell to about 30 dB.

A first attempt used a series resistor and a 1 pF capacitor from x to VDDA. It gave the same margin, but the capacitor starts from VDDA after every power-down and recharges through the resistor in about 100 ns, and VG came up 24 mV low 60 ns after VGEN rose. The diode copy has no such memory.

The loop cannot be opened at the cell's pins, since the sense device and the pass device meet at VG. The driver is therefore its own subcircuit (wk_bias_vgdrv) with its sense and output on separate pins, joined inside wk_bias, and ota_loop opens a copy of it with a double (voltage and current) injection.
