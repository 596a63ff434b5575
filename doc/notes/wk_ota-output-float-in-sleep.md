# wk_ota: the follower outputs float to VDDA in a long power-down

In power-down the tail, folding-source and mirror switches of wk_ota are all open, and each follower output sat between stacks of off devices. The PMOS side leaks more (the folding switch is 140 um wide, the mirror switch 30 um), so at 85 C the output rose towards VDDA. In the operating point with every control low at fast (ff, 3.6 V, 85 C, passives bcs), which is the state a power-down of any length ends in, both follower outputs sat at 3.58 V and the hold nodes at 1.71 V. A short sleep leaves them near their last levels.

The next wake then began with both followers at the rail. Their recovery disturbed the shared bias lines while ENV and THR were still settling, the two rectifiers drifted unequally through the measure phase, and the held difference at 100 mVppd fell from about +57 mV (the chain's wakes after the park and 300 ns or 20 us sleeps) to -1.7 mV. DET stayed low. The sleep bench (benches/sleep.sp) on the extracted core at fast gave det_100 = 0 with -1.7 mV held and -86 mV held at 30 mVppd.

The fix is one NMOS (1 um by 0.45 um) from each follower output to VSS, gated by PONB. In power-down it holds the output at VSS against the leakage, so every wake starts the follower's slew from the same level whatever the sleep's length. It is off while the follower is powered and adds about a femtofarad to the output. In the operating point at fast the two copies of the IP in the sleep bench draw 1.0586 uA from VDDA against 1.0560 uA without the pull-downs, so the four followers' leakage adds 2.6 nA. The hold nodes now idle at 0.24 V at fast.

With the pull-down, the sleep bench gives +73.0 mV held at 100 mVppd and -22.6 mV at 30 mVppd at fast, and +139.1 and -50.0 mV at slow. The chain bench, whose wakes follow the park and 300 ns or 20 us sleeps, gives +56.8 and -22.6 mV at fast and +116.0 and -67.1 mV at slow, against +56.5, -23.7, +119.9 and -68.9 mV before. All are nominal runs of the extracted core.

The pull-down has a cost. Both followers now slew up from VSS in every wake, not only after a long sleep, and the shared bias lines carry the disturbance into the measure phase. In the whole CI run on commit 88812e5, threshold_midscale at fast fell from 34.9% to 32.7% of the step (limit 32 to 48%) and threshold_span_high at fast from 61.4% to 60.1% (limit 60%), because the ladder deck's followers load the storage nodes. The same deck and netlists with only the earlier wk_ota extraction gave 34.9% and 61.4% again on this machine, in a run made by hand. VCN, the followers' cascode bias, also moved by 179 mV between the end of the zero phase and the hold in the bias deck's wake after a 20 us sleep at fast, against no more than 26.1 mV before. A weaker pull-down, one that only has to win against the nanoamperes of leakage, would leave short sleeps almost as they were. It was not tried.

The operating point of the sleep bench must come from Newton's method. Forcing the two latches with .ic made ngspice's gmin and source stepping fail, and its fallback, a transient op, stopped with VG at 3.04 V in place of 3.19 V and the follower outputs at 1.95 V, far from the steady state. The bench sets the latches with two switches that open at 10 ns, and its measurement fails any run whose log shows a transient op. With KLU, four of the 30 mismatch runs still found no operating point in the CI run on commit 240a977, and the Sparse solver finds it by gmin stepping in each of them.
