# wk_seq: double clock edges through the input bridge

In the first cosimulated run every count of the sequencer finished in half the expected time: TRACK fell 30 ns after PON instead of 60 ns, and park lasted 128 cycles. The adc_bridge had separate low and high thresholds, so each clock edge passed through the unknown state, and Icarus counted both 0 to X and X to 1 as rising edges.

The bridge in benches/sequencer.inc now has a single threshold at half of VDDD. The same run then showed TRACK falling at c6, STROBE 5 ns later, PON and STROBE falling at c8, and a wake requested during park starting at its end.
