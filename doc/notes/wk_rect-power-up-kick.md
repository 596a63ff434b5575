# wk_rect: gate kick at power-up

With the power switch in the source, the joined source floated in power-down to wherever the switch leakage and the pair's subthreshold current balanced (2.85 V at typical, 1.94 V at slow). At power-up it jumped back to VDDA and pushed both gates up by 8 to 23 mV through the pair's overlap capacitance, and the drains added a few millivolts more. The floating level also depends on how long the sleep was, so every wake started differently.

The power switch now cuts the drain path between the cascode and ENV, and the source device stays on like its twin under the VG reference. In power-down the pair carries no current, so its source and drains sit at VDDA on every wake. At power-up only the drains move, by the 0.35 V that the cascode sets, which pulls both gates down by about 6 mV at every corner. Two small plates from PON to the gates (4.6 um square) cancel this charge, and the residual is below 0.5 mV, 5 ns after PON rises.

A side effect is that the charge on the drains at power-up lifts ENV to about 2.8 V for a few nanoseconds before R_D pulls it down to its operating level.
