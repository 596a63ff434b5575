# wacten: the trim search cannot restart the cosimulated sequencer

The trim search was first built as one short run a code inside one ngspice process: supplies from zero, the park, a wake at 60 mVppd and one at 30 mVppd, then `alterparam` for the next code and `reset`. The second run never started the sequencer. After `reset` the Icarus shim reported "This VVP simulation has already run and can not be reused", PON stayed low, and d_cosim warned that the cosimulator had no inputs or outputs. A second copy of libvvp under another name, given to the model through `lib_args`, stopped at once with an assertion in libvvp (`codespace_init`), because libvvp is loaded with global symbols and the copy ran on the first copy's state. A deck of the sequencer alone showed both.

Each run was also dear. At typical, on the drawn core (wk_bias, wk_ota and wk_hold extracted, the rest schematic), one run of the park and two wakes took 106 s of CPU time. The ramp and reset to 200 ns took 678 timepoints and 10.5 s, and the park to 2768 ns took 6,313 timepoints and 80 s, so the park's clock edges cost three quarters of a run, and a bisection of five runs would have cost about 9 minutes a sample.

The bench now runs the search in one transient. The park is simulated once, `stop when time = ...` pauses the transient in the sleep after each pair of wakes, the deck sets the next code on the TRIM buffers with `alter` and resumes. A deck of the sequencer alone showed that d_cosim keeps running across the pause and that an altered source reaches the sequencer after `resume`. The first wake after the park carries no burst, because at code 1000 and typical it held 15 mV more at 60 mVppd (+14.5 mV) than the same wake after a sleep (-0.7 mV), and each code is judged after a sleep. The search at typical then took 181 s of CPU time for the settling wake and two codes (`signoff sim signoff/wacten.toml trim --corner typical --samples 0`).
