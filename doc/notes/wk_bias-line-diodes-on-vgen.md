# wk_bias: parking the bias lines through the park

Once the level shifters no longer hung on VBP, the line diodes of wk_bias were first switched by VGEN instead of PON, so that the park after reset would drive every line while the blocks stayed off. In the bias testbench at typical (`signoff sim signoff/wacten.toml bias --corner typical`, schematic) the worst line error at c6 rose from 15.6 mV to 20.7 mV. VCN was 20.7 mV low, VCASC 10.4 mV low and VBP 5.7 mV high, after both the 300 ns and the 20 us sleep. When PON falls, the blocks' switches kick VCN up by about 240 mV and VCASC down by about 100 mV. With the diodes held on for the 10 ns of VGEN after PON, each line had only partly recovered when its diode opened, so the kick that came back at the next PON edge no longer cancelled.

The line diodes were then switched by PON again and the keep-alive branches were removed, so that each line held its charge through a sleep and the kick at power-up undid the one at power-down. At typical the worst line error at c6 fell to 4.3 mV, but it stayed at 55.3 mV at slow and 22.7 mV at fast (`signoff sim signoff/wacten.toml bias --corner slow` and `--corner fast`). A held line also needs several wakes to settle into its periodic state, and the ladder testbench, which wakes every 200 ns from its operating point, lost monotonicity at fast (`signoff sim signoff/wacten.toml ladder --corner fast`): THR fell by about 3 mV a wake over trim codes 0 to 2. The keep-alive branches are back.

The line diodes stay on PON, and the sequencer now holds PON high through the park, so that the lines settle with their loads on before the first wake.
