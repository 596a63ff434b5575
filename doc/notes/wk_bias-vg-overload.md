# wk_bias: VG after an overload

The overload testbench wakes at 1 Vppd, sleeps 300 ns and wakes at 30 mVppd, with the first burst lasting 12 ns past the fall of VGEN (`signoff sim signoff/wacten.toml overload --corner typical`, schematic). VG sits 6.2 mV below its value at the end of the park through the sleep, and is still 1.6 mV off when the hold opens in the next wake, against the 1 mV of the bias lines. The 30 mVppd wake then asserts, with the held envelope 3.3 mV above the held threshold. After a 30 mVppd wake the same sleep leaves VG about 3 mV high instead (scratch run of the same deck at typical).

During a 1 Vppd burst the gates of the squaring pair swing well into inversion, and their nonlinear gate charge shifts the gate network against VG. While the VG driver is on it absorbs this. When the burst stops after VGEN has fallen, the charge goes back onto VG, which the park ties only to VGREF and its 45 nA keep-alive. VGREF is dragged along (2.7318 V to 2.7290 V) and needs microseconds to return, and the driver then starts the next wake from both errors. At the hold the driver has not yet settled, because its loop crosses over near 9 MHz with about 64 pF of gate networks on VG.

This is not mended yet. A park that leaves VGREF out of the charge sharing, a faster driver loop or more track cycles are the candidates.
