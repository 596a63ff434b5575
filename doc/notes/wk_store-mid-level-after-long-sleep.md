# wk_store: the mid level starting from zero after a long power-down

MID keeps its level on 2 pF through a short sleep, but a long power-down leaves it at zero. In the sleep bench (benches/sleep.sp, nominal, extracted core) at slow, the 100 uA divider brought MID only to 1.09 V by the clamps' release, against 1.65 V settled, because its Thevenin resistance of about 8 kohm charges the 2 pF and both storage clamps with a time constant near 35 ns. The follower inputs were clamped to that level and sat at 1.21 and 1.34 V at the hold, below the followers' 1.45 V floor (design review R15). Both followers took the same level, so the decisions were still right (+139.1 mV held at 100 mVppd, -50.0 mV at 30 mVppd).

A divider of 300 uA (rhigh and both switches three times as wide, the same ratio) brought MID to 1.55 V by the release and the follower inputs to 1.63 and 1.77 V at the hold in the same bench. In the whole CI run on commit 240a977, with that divider and the followers' new pull-down, threshold_span_high at fast was 59.8% of the step, under its 60% limit. With the divider back at 100 uA (CI run on commit 88812e5) it was 60.1%, so the divider took about 0.3% of the step and the pull-down the rest of the fall from 61.4% (note wk_ota-output-float-in-sleep). The divider stays at 100 uA, because the row has no room for it, and the low mid level after a long power-down stays open in signoff/pending.
