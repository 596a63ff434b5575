# wk_ladder: no operating point at slow

At slow the ladder testbench stops before its transient starts, because ngspice finds no operating point (gmin and source stepping both fail). The same testbench converges at slow when an ideal bias stands in for wk_bias, and the rectifier testbench, which has no ladder, converges at slow with the real wk_bias. The cause is not yet found. One suspect is the string's centre on VG, which hands any difference between the PMOS and NMOS string currents to the VG driver. This is open, so the ladder has no figures at slow.
