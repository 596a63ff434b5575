# wk_ota: power-switch tracks beside the bias lines

With wk_ota and wk_hold given their layouts in the whole-chain configuration, so that every row simulates their extracted netlists, the bias deck's main-minus-replica gate common mode at c6 rose from 0.29 mV (both schematic) to 2.08 mV at typical, and VG was 7.8 mV off at c6 instead of 1.6 mV (`signoff sim` of the bias bench at typical with the layout keys, scratch configuration). Giving only wk_hold its layout left 0.29 mV, so the follower's layout was the cause. In the nominal chain at typical the held margins fell from +111 mV and −84 mV to +21 mV and −160 mV, with ENV, THR and VG ringing through the track phase.

Cause: the follower's layout ran its power switches' gate tracks on metal3 beside the bias lines for the whole length of a row: PON beside VBN under the tail row and PONB beside VCP under the folded cascodes. Magic extracted 12.2 fF from PON to VBN and 17.0 fF from PONB to VCP in each follower. Every wake and sleep swings PON and PONB over the whole 3.3 V domain, so each edge kicked VBN, which sets the VG driver's and the VG reference's currents, and VCP, which holds the VG reference's cascode; the kick plates in wk_bias are sized for the schematic, which has no such coupling.

Fix: the tail sources and the power switches are now two rows of the NMOS group, and the folded cascodes and the PMOS power switches two rows of the PMOS group, so each switch gate has a channel of its own. The largest coupling from a bias line to a switching net is now a few fF to the fold nodes, and the gate common mode at c6 is 0.25 mV with VG 0.70 mV off (same deck and corner, extracted wk_ota and wk_hold). The open-hold phase margin of the drawn follower is 61.3, 66.3 and 70.6 degrees at fast, typical and slow (`signoff sim signoff/wk_ota.toml ota_alone`, extracted, wk_bias from its schematic).

On the way, the taller PMOS group put the n-tap ring's side contacts 0.17 um from its top piece's (Cnt.b, 0.18 um). The ring's sides now stop 0.4 um short of the top and bottom pieces (pSD.b needs 0.31 um between p-tap pieces), joined by their metal1.
