# wacten: chain run time

One chain run (44.6 us, six wakes) took 7.5 CPU minutes at typical with 26,953 timepoints. Half of them (13,365) fell in the 2.76 us from reset through the park, 48 to a clock cycle, and each wake took another 1,700 to 2,000. The clock passed through a kit buffer on its way to the cosimulated sequencer, and every one of its 100 ps edges restarted the timestep at 10 ps on both corners of the input edge and again on the buffer's output edge.

Measured on the first microsecond of the chain deck at typical: 90 s with the buffered clock, 32 s with the clock fed through 50 ohm straight to the sequencer's bridge, and 23 s with 1 ns edges as well. A clock made in the logic domain (d_osc gated by a window) took 9 s, but whenever the solver rejected an analog step after a clock event the Icarus shim reported a time reversal, which voids the run, so the clock stays an analog source whose events fall on accepted timepoints.

The clock only reaches the sequencer's bridge, so it now comes through 50 ohm without a kit buffer and with 1 ns edges, and each burst ends about 10 ns after the hold opens at c6 rather than 70 ns after VALID. The same run then took 3.5 minutes of CPU time with 15,673 timepoints, on a machine shared with other simulations, with the same decisions and margins (131 mV at 100 mVppd, -67 mV at 30 mVppd). Most of what is left sits in the park (5,652 points) and around each power-up and hold edge.
