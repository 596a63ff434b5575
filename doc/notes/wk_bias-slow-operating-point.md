# wk_bias: no operating point for the whole IP at slow

The bias bench has no operating point at slow, with PON low or high, and with nodesets on the bias lines, VG and the taps. It converges when either wk_ladder or both wk_input networks are removed, and wk_bias alone converges at slow. The ladder's own testbench fails in the same way and converges with an ideal bias in place of wk_bias (see "wk_ladder: no operating point at slow"), so the VG side of wk_bias, which meets the ladder string and both gate networks on VG, is the likely cause. Starting from zero with ramped supplies avoids the operating point but leaves PON low, because VBP rests near VDDA after power-up and its 45 nA keep-alive takes far longer than the run to pull it down, so the level shifters cannot switch. The bias bench therefore gives no figures at slow. The same VBP start-up delay will matter for the first wake after power-up.
