# wk_steer: the sink array moved the threshold at slow

With the steering sinks on their own line and VBN's wake-up charge put back (see "wk_steer: taking the sinks off VBN upset its wake-up kick"), the offset row was met at typical and fast and nearly at slow, but the chain asserted at 30 mVppd at slow without mismatch. Each figure below is schematic, from `signoff sim CONFIG BENCH --corner CORNER` with `--samples 10` where a sigma is given, except those marked CI, which come from the whole CI run on commit 77de8a7.

| Figure | Single sink on VBN | Array, 20 fF plate from VGEN onto VBN | Array, 12u/2u gate from VBN with its channel on ENV |
|---|---|---|---|
| offset sigma over the step, typical | 9.2% (CI) | 4.21% (11.2 mV) | not run |
| offset sigma over the step, slow | 11.5% (CI) | 6.89% (21.2 mV) | not run |
| offset sigma over the step, fast | 11.2% (CI) | 4.92% (11.1 mV) | not run |
| chain at typical, margin at 100 and 30 mVppd | +111 and -84 mV (CI) | +106 and -91 mV | not run |
| chain at slow, margin at 100 and 30 mVppd | +114 and -29 mV | +143 and +38 mV | +144 and +33 mV |
| chain at slow, main minus replica gate common mode | 5.81 mV | 6.29 mV | 6.56 mV |
| chain at slow, VG error at the hold | 9.1 mV | 12.4 mV | 11.3 mV |
| rect at slow, ENV idle at c6 | 1.125 V | 0.817 V | 0.788 V |
| offset bench at typical, offset and step | -111 and 214 mV | -126 and 271 mV | -145 and 281 mV |

The gate built on ENV stands for the old sink physically, since its channel changes with ENV as the old sink's did, and 12u/2u gave the old share of the step at typical (51% against 52%). At slow neither form held VG as the single sink did. VG still moves at c6 (design review R13), and the replica gates follow it at once while the main gates follow through R_b, so 0.5 to 0.8 mV more gate common mode moved THR by about 60 mV against ENV.

The array and wk_steer were taken out again, and the netlists hold the single sink on VBN. The array can come back once VG is settled and still at c6, or once the VBN plate in wk_bias is set over the corners without the sink on the line. The other figures of the array with the plate from VGEN were: rectifier step 235.7, 280.9 and 169.4 mV at typical, slow and fast; ENV idle over 10 samples 1.07 to 2.05, 0.50 to 1.07 and 1.19 to 2.08 V; ENV at 100 mVppd up to 2.39, 2.26 and 2.35 V; active current 659 uA at typical and power-down current 0.34 uA at fast.
