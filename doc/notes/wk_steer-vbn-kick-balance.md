# wk_steer: taking the sinks off VBN upset its wake-up kick

With the steering sinks on VBK, the offset bench at typical without mismatch held THR within 6 mV of ENV with no input, and the step between its two wakes fell to 115 to 124 mV, against -111 mV and 214 mV with the single sink on VBN (`signoff sim CONFIG offset --corner typical`, scratch copy with probes, schematic). Over 10 samples the offset was 13 mV sigma on a step of 114 to 142 mV, 10.7% of the step, so the row was missed by more than before.

ENV and THR were still falling by about 9 mV/ns at the hold, because VG rose by 11 mV from 15 ns after the wake to c6 (2.7413 V at c6, against 2.7352 V with the old sink). VBN dipped to 0.860 V at the wake and was still 6 to 20 mV low over the track window, while with the old sink it was back at 0.92 V within 2 ns. The old sink's overlap capacitance coupled the rise of ENV onto VBN at every wake, and the plate on VGENB in wk_bias was set against that charge. Without it the plate overshoots, the VG driver's sinks run short, and VG drifts up through the hold.

Four changes that were tried first left VG at 2.741 V at c6: moving the feed's switch from the source to the drain side of the VBP unit, removing the keep-alive from VBP, removing the plate on VBK, and giving the sinks a source switch on PON as the old sink had. Removing the ripple capacitor brought ENV's first nanoseconds back to their old shape but did not move VG either.

A plate of 20 fF (3.65 um square) from VGEN onto VBN put back the charge at typical. With it the same deck gave -126 mV of offset on a 271 mV step, and VBN at c6 was 0.9218 V against 0.9197 V before. The plate did not hold at slow (see "wk_steer: the sink array moved the threshold at slow").
