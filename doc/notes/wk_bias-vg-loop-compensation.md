# wk_bias: VG driver compensation for the built load

With the replica's plates on the ladder taps, the VG driver's loop had 44.6 degrees of phase margin at slow, crossing at 10.5 MHz with 28.7 dB of gain at low frequency (`signoff sim signoff/wacten.toml ota_loop --corner slow`, pm_vg_deg, schematic). The phase fell from 115 to 47 degrees between 1 and 10 MHz, so a second pole sat close to the crossing. That pole is at node x, the pass device's gate, because lowering the impedance and the capacitance there raised the margin while more load on VG lowered it.

The fix shortens the rhigh resistor from x to the diode copy of the pass device from 15 um to 3.5 um and halves XL1 to 4 um. The copy still sits at the pass device's current density, so the resistor carries no current at the operating point. The margin is now 64.3 degrees at slow (crossing at 8.6 MHz), 74.3 at typical and 72.0 at fast, and the loop gain at low frequency fell to 24.2 dB at slow and 21.9 dB at fast.

Three other changes were tried at slow on a scratch copy of the same deck and dropped:

| Change | pm_vg_deg at slow | Cause |
|---|---|---|
| 16 pF cap_cmim from VG to VSS | 33.2 | the output pole moved down towards the pole at x |
| the same 16 pF behind a 400 ohm rppd resistor | 46.8 | the zero helps too little against the lower output pole |
| sense branch doubled (12 devices and sinks), diode copy doubled, resistor 3.5 um | 54.4 | VG moved 6 mV and the loop gain fell to 21.1 dB |

The lower loop gain leaves more of the gate networks' recovery on VG in the track window. After the 20 us sleep of the bias testbench, VG at c6 is 1.61 mV from its settled value at typical against 1.03 mV before (`signoff sim signoff/wacten.toml bias --corner typical`, vg_err_mv), while the first 20 ns of the turn-on dip recover faster (3.1 mV against 4.8 mV at 20 ns). Main minus replica gate common mode at c6 moved from 0.24 to 0.28 mV at typical, 7.73 to 5.80 mV at slow and 1.89 to 1.32 mV at fast.
