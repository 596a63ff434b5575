# chain model: the rectifier deck's replica settled at half the chain's speed

The first fit of the replica's gate time constant on benches/model_rect.sp gave 33.0 ns at typical, against the 13 ns that the chain's gate networks are sized for. In that deck the replica's wk_input took its default R_b of 6 um, while spice/wacten.spice gives it 0.55 um because the ladder taps already carry most of the 810 ohm (wk_input-replica-time-constant.md). The deck's replica therefore had about twice the chain's common-mode and differential time constant, and THR at the hold was short of its step by more than the chain's.

The deck's replica now takes rb_l=0.55u as in the top level. The same fit then gives 13.9 ns at typical, and the ladder line at the hold becomes 26.4 mV plus 6.87 mV a code. The figures come from `signoff sim signoff/wacten.toml model --corner typical` with the drawn blocks extracted and the others schematic. benches/ladder.sp builds its replica the same way, with the default R_b, and was not changed.
