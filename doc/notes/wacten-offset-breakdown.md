# wacten: where the offset of ENV minus THR comes from

The design review's breakdown by hand put the steering sink first (13.7 mV of 21.6 mV at typical) and the squaring pairs second (13.0 mV). With the sinks built as 18 units of 5u/8u on a line of their own (a netlist later taken out again, see "wk_steer: the sink array moved the threshold at slow"), the share of each group was read from operating points of a scratch deck at typical. The deck holds wk_bias with the VG reference, wk_steer, the main wk_input and wk_rect with their inputs at rest, and the ladder at midscale feeding the replica wk_input and wk_rect. Every device outside one group had mm_ok=0, and each group ran 10 samples (`signoff sim CONFIG op_GROUP --corner typical --samples 10`, schematic). The followers and the latch are not in the deck.

| Mismatch in | Sigma of ENV minus THR | Sigma of replica minus main gate common mode |
|---|---|---|
| every block in the deck | 13.0 mV | 60 uV |
| squaring pairs (XP, XN) | 18.5 mV | |
| R_D, cascode and switches of wk_rect | 5.1 mV | |
| steering sink units (XK) | 3.3 mV | |
| ladder current sources | 2.2 mV | 31 uV |
| ladder resistors and switches | 0.3 mV | 5 uV |
| wk_bias and the VG reference | 7.6 mV | 42 uV |
| wk_steer | below 0.01 mV | |
| wk_input | below 0.01 mV | |

Each group drew its own 10 samples, so each figure carries about 25% of sampling error and the rows do not add up to the first. The ENV of the deck moves by about 85 mV for each millivolt of gate common mode, so the ladder sources and the bias lines that feed them (VBP against VBN) weigh about 3 mV and 3.6 mV through the taps. The rest of the bias group's figure is the spread of the rectifiers' common gain, which the offset row removes by dividing by each sample's own step.

The sink array weighed 3.3 mV, close to the 2.9 mV that the kit's Pelgrom figure gives (7 mV um on 720 um2, at a transconductance efficiency of 6 per volt). The pairs were then the largest part. Their 32 units of 50 um2 give 0.16 mV of gate offset between main and replica from the threshold alone, and the length term of the kit (3 nm on 0.5 um) adds about a third of that again. Halving their share needs four times the gate area, which costs coupling unless the plates grow with it, and the VG reference must copy the new unit.
