# chain model: held margins disagree with the transistor wake

The model bench gives margin_err_pct = 42.2% at typical (`signoff sim signoff/wacten.toml model --corner typical`, with the drawn wk_bias, wk_ota and wk_hold extracted and the other blocks from their schematics), against the project's limit of 10%. The model holds ENV minus THR at +75.5 mV for 100 mVppd and -121.4 mV for 30 mVppd, and the transistor wake deck holds +168.1 and -56.0 mV. The transistors' 100 mVppd step from the rectifier deck is 219.6 mV. The wake-up times agree to 0.38% (87.4 ns in the model, 87.7 ns on transistors).

The fitted levels come from a block deck whose bias lines have settled for a microsecond, with VG driven and still. In the transistor wake, the first wake follows the park by a few cycles, and at its hold ENV is 2.48 V and THR 2.28 V, against 1.84 and 1.75 V in the block deck. THR sits at 64.5% of the step in the block deck, and the ladder design places it at 40%, because the replica's gates sit on the ladder taps and follow VG differently from the main gates (design review R13). The model has no VG and no gate common mode, so it cannot follow either effect.

Nothing was changed to close the gap, because the model reproduces the block decks as they run and the difference lies in the circuit's VG settling. A VG node with the gate common-mode sensitivity of each rectifier is the next step for the model, once the chain's VG settles before the track window.
