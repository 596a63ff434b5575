# wk_ladder: replica gates too slow to follow the taps

The ladder is switched off in power-down, so both taps fall back onto VG and the replica gates lose their differential voltage during every sleep. With the replica's coupling plates tied to VSS, the gates must recharge that differential through R_b and the ladder's own output resistance (about 200 to 400 ohm of string and 300 ohm of tap tree at 40 uA), which gives a time constant of 25 to 30 ns. At c6 the replica gates reached only 83% of their differential voltage, and THR sat at 25% of the step where the taps were set for 42%. A larger string current cannot close this gap, because R_b alone already leaves about 2% of the differential unsettled at c6.

The fix ties the replica's RXP and RXN to TP and TN as well as its BP and BN. The plates then carry a tap step straight onto the gates (86% at once, the remainder with the 15 ns gate time constant), and the ladder only has to drive the pair's gate capacitance through the plates. At typical, with an ideal bias, the replica gates reach 99.7% of their differential voltage at c6 and THR sits at 39.9% of the step at midscale. This changes the replica's connection in the top level (plates on the taps, not on VSS).

Note that the replica's gate common mode now follows VG within a few nanoseconds, while the main gates follow it with 15 ns. VG must therefore be settled well before c6, because a VG slope of 0.1 mV in 15 ns shifts THR against ENV by about 8 mV.

The tap common mode also depends on the match of the string's PMOS and NMOS sources. A current mismatch dI/I moves both taps by dI/I times half the tap voltage (about 6 mV at midscale), and the rectifier turns 1 mV of gate common mode into about 78 mV at its output. The two sources must therefore match to about 1%.
