# wk_bias: line diodes switched by VGEN

Once the level shifters no longer hung on VBP, the line diodes of wk_bias were first switched by VGEN instead of PON, so that the park after reset would drive every line while the blocks stayed off. The keep-alive branches were kept. In the bias testbench at typical (`signoff sim signoff/wacten.toml bias --corner typical`, schematic) the worst line error at c6 rose from 15.6 mV to 20.7 mV. VCN was 20.7 mV low, VCASC 10.4 mV low and VBP 5.7 mV high, and the wakes after the 300 ns and the 20 us sleeps gave nearly the same errors.

The cause was the power-down edge. When PON falls, the blocks' switches kick VCN up by about 240 mV and VCASC down by about 100 mV. With the diodes held on for the 10 ns of VGEN after PON, each line had only partly recovered when its diode opened, so the kick that came back at the next PON edge no longer cancelled. The keep-alives then pulled the lines toward their own levels, which are hundreds of millivolts off for VCN.

The line diodes are switched by PON again, the keep-alive branches are removed, and the sequencer holds PON high through the park. In power-down each line now holds its charge on the gates that it feeds, so the kick at power-up undoes the kick at power-down. The worst line error at c6 at typical fell to about 4 mV (VCASC after the 20 us sleep), and the other lines are within 2 mV. At slow and fast it is still 55 and 23 mV. VCP and VBP drift by up to 90 mV during a 20 us sleep as the blocks' floating nodes discharge, and return with them at power-up.
