# wk_bias: VG after an overload

The overload testbench wakes at 1 Vppd, sleeps 300 ns and wakes at 30 mVppd, with the first burst lasting 12 ns past the fall of VGEN (`signoff sim signoff/wacten.toml overload --corner typical`, schematic). VG sits 6.2 mV below its value at the end of the park through the sleep, and is still 1.6 mV off when the hold opens in the next wake, against the 1 mV of the bias lines. The 30 mVppd wake then asserts, with the held envelope 3.3 mV above the held threshold. After a 30 mVppd wake the same sleep leaves VG about 3 mV high instead (scratch run of the same deck at typical).

During a 1 Vppd burst the gates of the squaring pair swing well into inversion, and their nonlinear gate charge shifts the gate network against VG. While the VG driver is on it absorbs this. When the burst stops after VGEN has fallen, the charge goes back onto VG, which the park ties only to VGREF and its 45 nA keep-alive. VGREF is dragged along (2.7318 V to 2.7290 V) and needs microseconds to return, and the driver then starts the next wake from both errors. At the hold the driver has not yet settled, because its loop crosses over near 9 MHz with about 64 pF of gate networks on VG.

With the driver compensated for the built load (see "wk_bias: VG driver compensation for the built load"), the same testbench gives the figures below. The decision at typical is now right, but VG still misses the 1 mV of the bias lines at the hold at every corner.

| Corner | VG in the sleep | VG error at the hold | Held ENV minus THR | Decision |
|---|---|---|---|---|
| typical | 6.9 mV low | 1.65 mV | -7.9 mV | low |
| slow | 8.0 mV low | 2.12 mV | +47.5 mV | asserted |
| fast | 6.0 mV low | 4.87 mV | +16.9 mV | asserted |

At fast the error at the hold follows the driver's input VIN, which starts a wake 44 to 77 mV off its driven level because its keep-alive does not park it, and recovers with a time constant of about 30 ns (scratch run of the bias testbench at fast). A driver loop alone cannot remove this. The candidates are a park that leaves VGREF out of the charge sharing and a keep-alive that parks VIN at its driven level, both in the VG reference, and more track cycles.
