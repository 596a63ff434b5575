# wacten: no operating point at slow from the default start

At slow (ss, 3.0 V, -40 C) ngspice finds no operating point for the whole top, with PON low or high, although wk_bias alone, and the top without the ladder or without the gate networks, converge. The ladder's own bench fails the same way.

The operating point exists and is the expected one. A DC sweep of the whole top from 27 C down to -40 C runs smoothly, and its end point, seeded as a nodeset on every node, converges at once. From the default start the first Newton step throws the reference node far off, because the bench's ideal 10 uA source drives a MOS diode that has no conductance at zero volts, and it throws the lightly tied nodes of the ladder's upper string and tap tree to around 1e10 V. The rppd models then return NaN, and gmin stepping, source stepping and the transient start all fail ("trouble with node ibias").

No circuit was changed. The decks that hold the whole top include benches/start.inc, which seeds the reference node at 1 V and the ladder's string and tap nodes at VDDA minus 0.7 V, and the ladder deck includes the same seeds for its own instance. With them the bias deck runs at slow, but only through ngspice's transient start, and the chain deck at slow (nominal and 4 of 10 mismatch samples) and the ladder deck at slow still find no operating point. The fix is still open: a seed for every node, taken from a converged state, is the next step.

Every whole-top deck now starts from both supplies at zero (benches/ramp.inc, `uic`), so no operating point is solved and the seeds and their generator were removed. The chain, supply, power_up, overload, bias, ladder and offset decks run at slow that way.
