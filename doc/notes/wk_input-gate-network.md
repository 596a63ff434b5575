# wk_input: gate network first cut

The first network used 13.8 pF and about 1 kOhm a side. It put 84% of the 200 MHz input on the pair's gates, and the gate common mode recovered with 16.5 ns, both outside their budgets. The cause is the pair's own gate capacitance, about 2.6 pF a side, which is larger than the 2.1 pF that 85% allows with 13.8 pF.

The fix is Cc at the top of its range, four 4 pF plates a side (16 pF), and R_b cut to 810 ohm, so the time constant is 15 ns. The gates now get 89% of the differential voltage on the pins at 200 MHz. Note that the network loads the 50 ohm source, so measured from the source voltage the gates get 84.5%.
