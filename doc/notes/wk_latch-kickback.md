# wk_latch: common-mode kickback on the held nodes

During evaluation both held nodes fall together by 250 to 470 mV (latch bench, 0.25 pF hold capacitors, all corners and common modes), most of it after the decision. Both drain nodes of the input pair discharge to VSS, so the 32 um2 of gate on each side ends in triode with its channel near 0 V, and the channel charge comes from the held nodes. The differential part is 0.2 to 0.3 mV, measured from the hold instant to the end of evaluation.

The input area is set by the offset, so it was not reduced. Because the kick is common to both held nodes, only its mismatch counts, and it appears in the mismatch runs of the chain. The held nodes are recharged at the next track, so the kick does not carry over between wakes.
