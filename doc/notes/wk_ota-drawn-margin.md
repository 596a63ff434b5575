# wk_ota: phase margin lost to the drawn wiring

The first drawn follower passed DRC and LVS but had 49.8 degrees with the hold switch open at fast, against 61.9 degrees on the schematic (`signoff sim signoff/wk_ota.toml ota_alone --corner fast`, extracted wk_ota, wk_bias from its schematic). Every net of the cell runs on a metal3 track along its rows and a metal4 trunk at the side, which adds about 200 fF to each fold node, 170 fF to the mirror gate and 130 fF to each mirror cascode source, as much again as the devices. The input trunks also ran side by side for 145 um (44 fF from INP to INN).

Each trunk now runs only between its own vias, the trunks are 1.6 um apart with supply and bias trunks between the sensitive ones, and the zero resistor is 22 squares (about 5.8 kohm) in place of 10, which moves the zero from about 140 MHz to about 65 MHz. The extracted margin is now 60.7, 62.4 and 70.1 degrees at fast, typical and slow, and the schematic follower loops in ota_loop have 71.9 to 78.8 degrees. Shortening the trunks alone gave 51.1 degrees at fast, and 14 and 18 squares gave 54.5 and 57.7 degrees.

The tracks still run the full width of the widest row to the trunks, so a placement that keeps each fold node short is the better fix and is not made yet.
