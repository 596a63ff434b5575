# wk_bias: VG moves when its driver turns on

In the bias bench (whole IP, typical) VG is 12 to 16 mV below its settled value at c6, and the main and replica gate common modes are 3.8 mV apart (2.9 mV at fast), against 0.1 mV. With VGEN held low, so that the driver never turns on and VG rests on its keep-alive and its own load capacitance, VG moves by less than 0.5 mV during a wake and the gate common modes stay within 0.19 mV at c6. The error is therefore made by the driver's turn-on, not by the rectifiers or the ladder.

At VGEN the sinks under the sense device start at once and draw their 18.75 uA out of VG, while the pass device's gate x starts from VDDA and has to slew down before the pass device conducts. At the same time the reference moves from its keep-alive current to its full current, and VIN steps by about 70 mV (1.92 V to 1.85 V at typical). VG dips, overshoots and is still settling at c6.

This is not fixed yet. The handover will be bumpless only if x and VIN sit at their operating values through power-down and the keep-alive VG equals the driver's VG (2.729 V parked against 2.736 V driven at typical).
