# wk_store: the mid level sagging under the storage capacitors

The first mid level was an rhigh divider of about 14 uA, switched on with PON, with a Thevenin resistance near 60 kohm and no capacitor. At every wake ENV jumps to about 2 V as the rectifier powers up and falls back to its idle level over the zero phase. Through both 0.3 pF storage capacitors and the closed clamps that fall pulled MID down, and MID was still rising from zero itself. In the chain at typical the follower inputs reached only 1.2 to 1.4 V when the clamps opened, at the followers' 1.4 V floor (first two chain runs, scratch configuration).

A divider of 100 uA with 0.5 pF brought the inputs to 1.59 to 1.73 V at typical and 1.40 to 1.60 V at slow, still too low at slow. The block's own deck showed MID 200 mV short of its level 40 ns after power-up at typical and 390 mV at slow, because MID starts from zero at every wake. MID now sits on 2 pF and both ends of its divider are switched, so it keeps its level through a sleep and the clamps only top it up. The divider ratio was raised from 0.52 to 0.55 of VDDA for the same reason.
