# wacten: a TRIM source changed at a pause stopped the trim search

In the paused trim search, the TRIM sources were first stepped with `alter vt3 dc = ...` at the pause. Sample 4 at typical (drawn core, `signoff sim signoff/wacten.toml trim --corner typical --samples 5`) stopped at the second change of code, from 0100 to 0010, with "Timestep too small; time = 4.688e-06, timestep = 2.5e-20: trouble with node ibias" at the paused time point. The three samples that found a code at 1000 and the one that found 0100 never reached a second change.

Giving each source a new PWL at every pause, with a 1 ns edge 10 ns after it, moved the stop to 4.6926 us, before the new edge, with the same message. The first change of code (a DC source turned into a PWL) had run in both forms, so the trouble came from a PWL whose corners were replaced while the transient was paused.

Each TRIM source is now one PWL from the start of the run, with an edge 10 ns after every pause, and a pause only rewrites the levels after the next edge. Sample 4 then ran all five steps (codes 1000, 0100, 0010, 0001 and 0000). The 60 mVppd wake missed at every code, with held ENV minus THR from -53.4 mV at 1000 to -11.8 mV at 0000, while the 30 mVppd wake stayed low at -71.3 mV at 0000.
