# wk_bias: line errors at c6 in the whole IP

In the bias bench the lines at c6 are 15 to 48 mV from their settled values at typical and up to 88 mV at fast. The blocks kick every line at each PON edge. VBN rises by about 50 mV at power-up and recovers with about 55 ns through the IBIAS diode alone, so it is still 15 to 19 mV high at c6. VBP is pulled down by every wk_lsup edge, including the VGEN shifter's edge after the diodes have turned off, and its 45 nA keep-alive has not recovered after 20 us (2.234 V parked against 2.270 V at typical). VCN's keep-alive source runs on VBP, so VCN parks 0.3 V high in the IP (1.59 V against 1.24 V at typical), much worse than the 65 to 196 mV seen on wk_bias alone.

Two changes were tried and not kept. Keep-alive diodes with the width of the main diodes and a long length (1.1u/222u for VCP and VCASC, 0.42u/222u for VCN) park within 7 to 42 mV on wk_bias alone at typical. In the IP they make the error at c6 worse (90 mV on VCASC at typical), because the first cut's parking errors partly offset the power-up kicks. Switching the line diodes on VGEN instead of PON, so that they stay on for the 10 ns after PON falls, did not help VBP, because the VGEN shifter's own edge then lands on a line that no diode holds.

This is not fixed yet. Accurate parking must come together with lines that are stiff during the wake, either by driving them harder while powered or by decoupling them so that the kicks become small.
