# wk_input: the replica's gate common mode slower than the main's

With identical 810 ohm R_b in both networks, the replica's gates reach VG through R_b, the tap tree and the ladder string. Four 40 um PMOS switches and the string put about 1 kohm in that path, so the replica's common-mode time constant was about twice the main's. A step of 1 mV on VG, ideal in a scratch deck, gave 13.3 ns on the main gates and 15 to 27 ns on the replica's, depending on the code. In the first chain run VG fell by about 1 mV between the end of the zero phase and the hold, the main gates followed it sooner than the replica's, and ENV fell by 58 mV against THR's 35 mV in the same wake.

The tap tree now uses 120 um switches and the replica takes an R_b of 0.55 um in place of 6 um, so both paths come to about 810 ohm at midscale. The time constants now agree within 0.4% at trim 1000 at every corner, and the ratio spans 0.79 at 0000 to 1.09 at 1111, because the string's part of the path grows with the code.
