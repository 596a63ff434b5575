# wk_bias: kick-cancelling plates moved to the top

The three plates that cancel the blocks' power-up kicks (IBIAS node, VBP and VCASC) were first moved out of wk_bias into the top, on a sequencer output of their own that rose with PON and fell with VGEN, so that they would also fire for a wake started inside the park. The rectifier testbench then missed its step at slow (`signoff sim signoff/wacten.toml rect --corner slow`, schematic): 90.6 mV against at least 120 mV, and 288 mV before the change. The block testbenches hold wk_bias alone, so they lost the plates. Without the IBIAS plate VBN jumped by 90 mV at power-up, and VG, whose reference and driver sinks run on VBN, was 23 mV high at c6, so the squaring pair carried too little current. The same deck with the three plates added beside wk_bias gave 291 mV.

The separate output was also no longer needed. Once the park keeps PON high, a wake asked for in the park starts without a PON edge, so there is no kick to cancel, and the new output followed VGEN in every sequence. The plates are back inside wk_bias on VGEN, and the sequencer has no extra output.
