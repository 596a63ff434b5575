# wk_bias: VG moving in the track window

With the first cut, VG at c6 was 12 to 16 mV below its settled value at typical, and the main and replica gate common modes were 3.8 mV apart against 0.1 mV. With VGEN held low, so that VG rests on its keep-alive and its own load, VG moved by less than 0.5 mV in a wake and the gate common modes stayed within 0.19 mV. The rectifiers and the ladder are therefore not the cause.

Most of the error came from VBN. The VG reference sink and the sinks under the driver's sense device run on VBN, so the 58 mV kick on VBN at power-up moved VGREF and the driver together, and VG settled with VBN. The plates described in "wk_bias: line errors at c6 in the whole IP" remove most of that kick. VG is now within 1.03 mV at c6 and the gate common modes within 0.23 mV at typical. At fast VG is 9.5 mV off and the gate common modes 1.85 mV apart, so the rows are still missed.

The rest is the driver's own turn-on. At VGEN the sinks draw their current out of VG at once, while the pass device's gate starts from VDDA, so VG dips (20 mV at fast) and then recovers over about 100 ns with VGREF, which follows VCP through the reference's cascode.

Three changes were tried and dropped. A weak park device (0.15u/100u) let VG hold its driven value through a sleep, but VGREF then no longer shared VG's capacitance and jumped by 0.4 V at power-up, which threw VG 70 mV off. Removing the driver's 20 uA kick sink saved 46 uA of the IP's current and brought VG at fast to 6.7 mV, but made VG and VBN worse at typical. Feeding the cell's internal sinks from a copy of VBN behind 400 kohm and 2.4 pF kept the VBN kick out, but the copy was kicked by the sinks' own switches and took microseconds to settle.
