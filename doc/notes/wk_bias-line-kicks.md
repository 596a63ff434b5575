# wk_bias: line errors at c6 in the whole IP

The bias testbench compares every line at c6 with its value after 2 us of PON, in wakes after 300 ns and 20 us of sleep. With the first cut the worst error was 48 mV at typical and 88 mV at fast. The blocks' power switches kick the lines at every PON edge. At power-up VBN jumps by about 58 mV within a nanosecond and recovers through the IBIAS diode alone with about 55 ns, so it was still 15 to 19 mV high at c6. VBP was kicked up by about 80 mV and VCASC down by about 0.5 V. VCP and VCN, whose diodes run on VBN and VBP, carried these errors along.

Three cap_cmim plates now put the charge back: VGENB to the IBIAS node (39 fF), VGENB to VBP (84 fF) and VGEN to VCASC (135 fF), sized at typical. They are driven from VGEN and not from PON. A plate on PON also steps the lines when PON falls, while the VG driver is still on for 10 ns, and it pushed VG up by 24 mV, which the keep-alive then carried into the next wake. On VGEN the opposite step comes after the driver has let go of VG. With the plates the worst error at typical is 15.6 mV and at fast 32.8 mV, and VBN is within 0.7 mV at typical and 4.6 mV at fast.

What remains is mostly parking. The keep-alive branches do not hold the lines at their operating values over a 20 us sleep, so the wake after the long sleep is the worse one. VCN parks about 0.3 V high at typical (1.53 V against 1.24 V) and is 16 mV low at c6 at both corners. At fast VCP and VCASC drift 0.1 V low during the sleep and VCASC is 33 mV low at c6. The VCASC plate adds to this, because its step at power-down must be carried off by a 45 nA keep-alive.

Keep-alive diodes of other shapes were tried and dropped. With the width of the main diode and a long channel (1.1u/222u for VCP and VCASC, 0.42u/222u for VCN) the lines parked 60 mV low at typical after 20 us, and with 0.15u/27u for VCP and VCASC they parked 70 to 130 mV high. A long device does not follow the short main diode, so better parking needs branches built from the main diodes' own geometry. Switching the line diodes on VGEN instead of PON did not help VBP either, because the VGEN shifter's own edge then lands on a line that no diode holds.
