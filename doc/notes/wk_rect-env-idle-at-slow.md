# wk_rect: ENV idle at slow set by VG at c6, not by R_D

At slow the rect bench gave ENV at c6 of 1.00 V with the first reference, while the operating point of the same deck before the sleep gave 1.85 V (`signoff sim signoff/wacten.toml rect --corner slow`, schematic). The static level moves little over the corners (1.66 V typical, 1.80 V slow, 1.57 V fast with the reference built from arrays), so the low value at slow is not R_D's spread against a fixed current.

It comes from VG. After VGEN rises the driver lifts VG above VGREF, and VG then falls back on the driver's sinks over more than 100 ns, while VBN sits 10 to 15 mV low over the window. At c6 the main gates were still 5 to 18 mV above their settled value, so the pair carried far less current. With the wider diode switch in the reference (see "wk_vgref: level shift slow to close after the reference grew") ENV at c6 is 1.29 V at slow, and 1.13 to 1.42 V in the nine of 10 mismatch samples that ran (`signoff sim signoff/wacten.toml rect --corner slow --samples 10`), still below the 1.45 V floor. The row env_idle_level cannot be met at slow until VG is settled at c6 (design review R13).

The arrayed reference and sink were later taken out again, because together they lost detection in the whole chain at typical and fast (see "wk_rect: arrayed steering sink loads VBN"). The netlists now hold the single-unit reference and the single sink.
