# chain model: the latch's edge skew read as an offset

The first latch fit took the offset from the difference between the decision times at +1 mV and -1 mV alone. At typical it returned +0.52 mV for a latch with no mismatch. The decision times were 1.866 and 1.696 ns at +1 and -1 mV, and 1.524 and 1.354 ns at +10 and -10 mV, so the same 0.17 ns stood between the output's rising and falling edges at both overdrives. That skew belongs to the output stage, not to the input.

The fit now solves for the offset from the change in asymmetry between the 1 mV and the 10 mV pair, which removes the skew, and gives 0.0005 mV with a decision time of 1.78 ns at 1 mV and a regeneration time constant of 0.15 ns. The figures come from benches/model_latch.sp at typical, run by hand and then in `signoff sim signoff/wacten.toml model --corner typical`, with the latch and shifters from their schematics.
