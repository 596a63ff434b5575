# wk_bias: what a longer track window would give

The track window may take more cycles for VG to settle (design review R13). To see what they would buy, a scratch copy of the bias testbench kept PON high for 200 ns in the two judged wakes, with TRACK falling at 180 ns, and every line was read against the 2 us wake at 20 ns steps (run by `signoff sim` on a scratch configuration that includes the project's, schematic, with the VIN park of "wk_bias: the VG driver's input after a sleep"). The table gives the worse of the two wakes.

| Corner | Time after PON | Worst line | VG | Gate common mode |
|---|---|---|---|---|
| typical | 60 ns (c6) | 32.1 mV (VCN) | 2.21 mV | 0.071 mV |
| typical | 100 ns | 12.2 mV (VCN) | 1.06 mV | 0.187 mV |
| typical | 140 ns | 5.5 mV (VCN) | 0.27 mV | 0.133 mV |
| typical | 180 ns | 3.5 mV (VCN) | 0.28 mV | 0.100 mV |
| slow | 60 ns (c6) | 22.1 mV (VCN) | 2.97 mV | 0.736 mV |
| slow | 100 ns | 7.2 mV (VCASC) | 1.10 mV | 0.753 mV |
| slow | 140 ns | 2.5 mV (VCN) | 0.38 mV | 0.468 mV |
| slow | 180 ns | 3.0 mV (VCN) | 0.17 mV | 0.356 mV |
| fast | 60 ns (c6) | 45.9 mV (VCN) | 6.53 mV | 0.260 mV |
| fast | 100 ns | 17.6 mV (VCN) | 3.50 mV | 0.477 mV |
| fast | 140 ns | 9.1 mV (VCN) | 1.40 mV | 0.329 mV |
| fast | 180 ns | 6.4 mV (VCN) | 0.13 mV | 0.147 mV |

Even 12 more cycles leave every corner short of both rows, and the gate common mode does not fall steadily, because it follows VBN, VBP and the ladder taps as much as VG. TRACK_CYCLES therefore stays at 6.

The gate common modes do not agree even at the settled operating point. After 2 us of PON the main gates sit 0.097, 0.194 and 0.097 mV above the replica gates at typical, slow and fast (the same in the parent design), so the 0.1 mV of gate_common_mode leaves no room at typical and fast and cannot be met at slow by VG alone. Both networks hang from the same VG, so the offset must come from the ladder taps that feed the replica's network. It was not examined further here.

## Driver loop gain

With VIN now loaded by the keep-alive string, the VG driver's loop has 86 to 90 degrees of phase margin (`signoff sim signoff/wacten.toml ota_loop --corner CORNER`, pm_vg_deg, schematic) against 64 to 74 before. The rhigh resistor at x was lengthened from 3.5 um to 25 um to spend that margin on loop gain. The loop then crossed at 7.6 to 13.4 MHz with 73.5 to 77.6 degrees and 26 to 31 dB. VG at c6 improved to 1.36 mV at typical and 1.57 mV at slow. After the overload, VG at the hold was 0.23 mV off at slow and the 30 mVppd wake stayed low there, but it still asserted at typical with 19 mV held. The gate common mode at c6 got worse (0.116 mV at typical and 1.66 mV at slow), and so did the line errors (38.8 and 29.7 mV). The resistor was left at 3.5 um.
