# wk_ota: phase margin and slew of the arrayed mirror

The follower's offset was dominated by its wide-swing mirror (one 5u/1u device a side), about 4.8 mV sigma of input offset at typical by a hand estimate from the operating point and 5.63 mV over 10 samples (`signoff sim signoff/wacten.toml ota_dc --corner typical --samples 10`). A mirror of eight 1u/4u instances a side brings its share under 1.3 mV, but the first try with it lost the phase margin. With the original 10u/1u cascodes and 25u/1u folded cascodes, the worst loop (hold switch open, 2.2 V output) had 47.1 degrees at typical and 45.5 degrees at fast, from scratch copies of the ota_loop follower cases. The mirror gate now carries about 64 um2 of gate, so its pole falls toward the crossover. The mirror also sat in triode under the single cascode (ma at 0.28 V), which made its current follow the cascode's threshold and lowered the gain to 49 dB.

Three changes restore the margin without a larger load. The mirror cascodes are eight 5u/1u instances a side, which lifts ma to about 0.4 V and takes their threshold out of the offset. The folded cascodes are 12.5u/0.5u, which moves the fold pole up by about 4 degrees' worth. An rppd resistor of about 2.6 kohm in series with the 0.43 pF output capacitor puts a zero near 140 MHz. The worst loop now has 66.3, 70.1 and 61.9 degrees at typical, slow and fast (`signoff sim signoff/wacten.toml ota_loop --corner CORNER`, follower cases).

The cost is slew. The larger mirror gate discharges more slowly when the pair is fully steered, so the largest slope into the hold load fell from 74.9 to 63.5 V/us at typical (`signoff sim signoff/wacten.toml ota_dc --corner typical`, slew_up_vus, before and after the change). Both are short of the architecture's 140 V/us.

The resistor was later raised to 22 squares to recover the margin that the drawn wiring takes (see the note on the drawn follower).
