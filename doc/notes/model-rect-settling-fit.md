# chain model: a one-pole fit of ENV misses the level at the hold

The first rectifier fit took ENV over the 78 ns after PON rises and fitted a single exponential to each amplitude. At typical it gave a time constant of 0.56 ns and an idle level of 1.578 V, while the quiet ENV at the hold instant was 1.616 V, and the residual of the square law was 4.7 mV. ENV does not settle as one pole. It jumps to about 1.86 V within 5 ns, dips to 1.59 V at 45 ns and climbs again toward the hold while VG settles (design review R13), so the fitted asymptote is an average of that wander and not the level that the followers hold.

The fit now takes the idle level and the gain from ENV at the hold instant, 60 ns after PON rises, at 0, 30 and 100 mVppd, and the time constant from the 63% point of the 100 mVppd trace. The same record gives an idle level of 1.615 V, a gain of 22.0 mV per (100 mVppd)^2 over 100, a time constant of 0.32 ns and a square-law residual of 0.04 mV. The figures come from benches/model_rect.sp run by hand at typical with the deck that `signoff sim signoff/wacten.toml model --corner typical` writes, drawn wk_bias, wk_ota and wk_hold extracted, the other blocks schematic.
