# wk_latch: offset above 3 mV with a strong tail

With a tail of w=8u l=0.45u, a 20-sample mismatch run of a slow input ramp gave an input offset sigma of 3.2 mV at typical, although the input pair alone accounts for about 1.75 mV. The large tail current ran the pair at a high overdrive, where its gm/I is low, so the integration phase gave little gain ahead of the regenerative pair and that pair's offset reached the input almost unattenuated. Larger regenerative devices (w=6u l=1u) alone brought it only to 3.0 mV.

The tail is now w=2u l=0.45u, which puts the pair near weak inversion. The same run gives 1.9 mV sigma at typical, and the decision at 1 mV overdrive still takes at most 2.1 ns at slow (common mode 1.4 V).
