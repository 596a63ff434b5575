# wk_bias: VG driver margin with the replica on the ladder taps

The ota_loop testbench used to load the opened VG driver with both gate networks and the replica's coupling plates on ground. In the top level the replica's plates and bias resistors sit on the ladder taps, with the string between VG and the taps. Loaded that way (the wk_ladder cell at midscale, taps within 13 mV of VG at slow), the driver's loop has 61.7 degrees at typical, 44.6 degrees at slow and 62.7 degrees at fast, against 69.5, 59.8 and 69.3 degrees with the plates on ground (`signoff sim signoff/wacten.toml ota_loop --corner CORNER`, pm_vg_deg).

The plates on the taps take the replica's 32 pF of coupling capacitance off the driver's output, so the load no longer sets a dominant pole well below the pole at the pass device's gate. At slow the loop crosses at 10.5 MHz with 28.7 dB of gain at low frequency. The driver must be compensated for this lighter load, and the phase margin row stays unmet at slow until it is.

The testbench also drove the follower loops and the VG loop in the same AC run. The followers' signals reached the VG driver through the shared VBN line, which gave nonsense for the VG loop (430 degrees) when a follower was patched with its mirror cascodes on VBN. Each loop is now driven in a run of its own.
