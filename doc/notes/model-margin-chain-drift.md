# chain model: the chain's rectifiers drift more in a wake than the block deck's

With the zero phase in the model, the held margins at 100 and 30 mVppd differ from the transistor wake by 9.2% of the step at typical, 8.2% at slow and 11.0% at fast, against the project's limit of 10%. The model sits above the transistors at every corner and at both amplitudes, by 15 to 23 mV at 100 mVppd and by 10 to 14 mV at 30 mVppd. The wake-up times agree within 0.25%.

The difference lies in the rectifier outputs, not in the storage or the followers. From the clamp edge to the hold, ENV minus THR changes by 96.8 and -67.9 mV in the transistor wake at typical, against 121.3 and -56.0 mV in the model, and the storage and followers pass both in the same proportion. In benches/model_rect.sp the quiet ENV moves by less than 10 mV over that interval in the fitted wake. In the transistor wake at 30 mVppd ENV falls by 94 mV, where the burst alone would lift it by about 18 mV, so both sides drift with a common mode that is still settling, and the two rectifiers do not follow it alike. The deck's own first wake, which starts as the park ends like the chain's first wake, shows ENV minus THR 22 mV lower than the fitted wake at typical, so the drift depends on where the wake falls after the park and the sleeps.

Nothing in the model follows the common mode of the gates, so the gap remains. The figures come from `signoff sim signoff/wacten.toml model` at each corner, with the drawn blocks extracted and the others schematic.

In the whole CI run on commit 88812e5, with the follower output pulled to VSS in power-down in both the circuit and the model, the row gave 9.31, 8.03 and 9.78% at typical, slow and fast and is met at every corner, with little room at fast. The cause of the gap above was not isolated again.
