# chain model: a one-pole replica step misses THR at the hold

THR does not settle as one pole once the short opens. The gates' differential approaches the ladder's with the gate time constant, the rectifier answers with the square of it, and ENV's own pole (12 ns at typical) follows. At trim 1000 in benches/model_rect.sp, THR minus the quiet ENV covers 58% of its change to the hold halfway there, and a one-pole step cannot cover less than 50%, so the first fit, which took the time constant from that ratio alone, found none. Taken as the square of a one-pole gate step, the ratio gave 30 ns, and the model then applied the rectifier's pole on top of it. The model's THR reached 67 mV of the deck's 80 mV at the hold, and its held margins were +112 and -25 mV at 100 and 30 mVppd, against +82 and -50 mV on transistors.

The fit now matches the ratio with the model's own response, the gate pole, the square and the rectifier's pole in that order, and the replica model follows the same chain. It gives a gate time constant of 13.9 ns at typical, within 7% of the 13 ns that the gate networks are sized for, and the model's held margins become +99 and -38 mV on the same transistor wake. The figures come from the records of `signoff sim signoff/wacten.toml model --corner typical`, refitted by hand.
