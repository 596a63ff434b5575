# wk_rect: ENV settling in the track window

The first ripple capacitor (0.3 pF) gave ENV a time constant of 10 ns with R_D (29 kOhm), and ENV was still 15 to 20 mV short of its final value at c6. The input waveform is a trapezoid, so the squared current only dips at the edges, and a 0.1 pF capacitor keeps the ripple well below 1 mV. With it the time constant is about 5 ns, and ENV is within 2 mV of its final value at c6 once the gate kick is compensated.
