# wk_ota: phase margin with the hold switch open

With a 0.2 pF output capacitor the follower had 61 to 69 degrees with the hold switch closed but only 35 to 42 degrees with it open, because the load then drops to the output capacitor alone and the unity-gain frequency doubles. The second pole sits at the wide-swing mirror's gate node, near 40 MHz with 10u/2u mirror devices.

The mirror devices were cut to 5u/1u, which moves that pole up, and the output capacitor was raised to 0.43 pF. The worst margin is now 56 degrees at fast (hold open, 2.2 V output) and 58 to 60 degrees at typical and slow. The cost is bandwidth: the unity-gain frequency with the hold closed is 30 MHz against a 60 MHz budget, and the slew into the hold load is about 70 uA over 0.7 pF, near 100 V/us against 140 V/us.
