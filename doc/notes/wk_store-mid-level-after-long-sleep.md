# wk_store: the mid level starting from zero after a long power-down

MID keeps its level on 2 pF through a short sleep, but a long power-down leaves it at zero. In the sleep bench (benches/sleep.sp, nominal, extracted core) at slow, the 100 uA divider brought MID only to 1.09 V by the clamps' release, against 1.65 V settled, because its Thevenin resistance of about 8 kohm charges the 2 pF and both storage clamps with a time constant near 35 ns. The follower inputs were clamped to that level and sat at 1.21 and 1.34 V at the hold, below the followers' 1.45 V floor (design review R15). Both followers took the same level, so the decisions were still right (+139.1 mV held at 100 mVppd, -50.0 mV at 30 mVppd), but the followers worked outside the range in which their error is judged.

The divider now carries 300 uA (rhigh three times as wide, both switches three times as wide, the same ratio). In the same run MID reaches 1.55 V by the clamps' release and the follower inputs sit at 1.63 and 1.77 V at the hold; the held differences are +147.8 and -55.0 mV. The drawn block needed a wider resistor pitch in its layout script for the pSD, EXTBlock and SalBlock spacing rules.
