# wacten: held ENV minus THR far from midscale in the offset bench

The offset bench starts the whole top from a supply ramp, keeps it on for the first microsecond, and then wakes it twice after 220 ns sleeps, first with no input and then with a 100 mVppd burst. Over 10 samples at typical the held THR sat 312 to 371 mV above the held ENV with no input, against a step of 275 to 286 mV (`signoff sim signoff/wacten.toml offset --corner typical --samples 10`, schematic), so the threshold stood at 114% to 131% of the step instead of near 40%. The spread between samples (sigma 5.9% of the step, 17.4 mV) is what the offset row judges, and it meets the 6.7% limit at typical.

The same deck with the previous VG reference, at typical without mismatch, gave ENV minus THR of -480 mV and a step of 973 mV, so the offset is not caused by the new reference. Both held nodes sit near 2.2 to 2.5 V, well above the rect bench's 1.74 V, which points to VG and the bias lines still moving at c6 in these short wakes. The replica's gates follow VG through the ladder taps at once and the main gates follow it with 15 ns, so such a move reaches THR first (design review R13). At slow both held nodes arrive near 0.8 V, below the followers' input range, and the figure has no meaning there until VG is settled at c6.
