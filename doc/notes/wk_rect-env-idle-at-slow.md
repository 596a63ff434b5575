# wk_rect: ENV idle at slow set by VG at c6, not by R_D

At slow the rect bench gave ENV at c6 of 1.00 V with the first reference and 0.59 V with the new one (`signoff sim signoff/wacten.toml rect --corner slow`, schematic), while the operating point of the same deck before the sleep gives 1.85 V and 1.80 V. The static level therefore moves little over the corners (1.66 V typical, 1.80 V slow, 1.57 V fast with the new reference).

The low value comes from VG. After VGEN rises the driver lifts VG about 20 mV above VGREF within 20 ns, and VG then falls back on the driver's sinks over more than 100 ns. At c6 the main gates are still 11 to 18 mV above their settled value, so the pair carries far less current. VGREF and VIN settle within a few nanoseconds of the wake, and VBN sits 10 to 15 mV low over the window. The row env_idle_level cannot be met at slow until VG is settled at c6 (design review R13).
