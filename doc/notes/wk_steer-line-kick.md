# wk_steer: the sink line jumps at every sleep and wake

The steering sinks moved to a gate line of their own, VBK, set by a diode of four sink units fed from one VBP unit. The line carries the gates of 36 sink units and the diode, so its time constant is near 100 ns at typical and it cannot settle within a wake. It is held while asleep: the feed and the diode are switched off and the line floats on its own gate capacitance.

The first cut had no plate on the line. When the rectifier powers down, ENV falls to 0 V, the sinks drop out of saturation, and their channels take charge from their gates. VBK fell from 0.877 to 0.779 V at typical and from 0.955 to 0.862 V at slow, and jumped back up by the same amount at the next wake (scratch copy of the rect bench with VBK probes, `signoff sim CONFIG rect --corner typical`, schematic). The jump comes back within a nanosecond, so a short sleep left only 7.5 mV at c6. A long sleep would not, because the keep-alive pulls the dropped line back to its parked level and the wake then lifts it about 90 mV above its operating point, which is half as much again of sink current.

A plate of 10.5 um square (165 fF) from PONB onto VBK cancels the charge. With 100 fF the drop was 40 mV at typical and 35 mV at slow, which puts the line at 5.7 pF and the plate needed at 160 to 170 fF at both corners. After a 10 us sleep with the plate the line was 1.1 mV off its operating point at c6 at typical and 9 mV at slow, where the keep-alive had parked it 17 to 19 mV high (same scratch deck with a 10 us sleep). The keep-alive's NMOS was widened from 0.5 um to 0.75 um to bring its parked level down.

The array and its line were later taken out again (see "wk_steer: the sink array moved the threshold at slow").
