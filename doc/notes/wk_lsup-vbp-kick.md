# wk_lsup: kick on VBP at every edge

Every edge of a wk_lsup pulls VBP down by about 55 mV in the lsup bench (one shifter on wk_bias, typical), and the line recovers in about 4 ns. The limiter drain that is pulled down leaves triode, and the limiter's channel charge (w=20u l=2u) couples to its gate. In the chain, eight shifters share VBP with both followers, and the TRACK and STROBE shifters switch at c6.

Halving the limiters to one VBP unit a side (w=10u) lowered the kick to 36 mV but slowed the worst edge from 1.8 ns to 2.3 ns at typical, so the two-unit limiters were kept. Both followers see the same kick, so it reaches the latch mostly as common mode. Whether the error at c6 stays within the bias lines' 1 mV must be read in the chain bench. Where it does not, VBP can be decoupled to VDDA inside wk_bias with a cap_cmim.

The limiters later moved off VBP to gates on VSS, so that the shifters work as soon as both supplies are up (design review R16). No shifter loads VBP any more.
