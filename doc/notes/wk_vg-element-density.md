# wk_vg: element current half its design value

The first always-on VG element ran its 10 um diode from a sink of two stacked 0.5u/8u devices on VBN. The stack has half the W/L of the one device that was meant, so the element carried 0.16 uA, not 0.3 uA, and sat at half the pairs' current density. While the park helper held VG, VG was at the pairs' density. When the park ended, VG relaxed towards the element's own level, 25 mV higher (nU_T ln 2), with the element's 5 us time constant. In the first chain run at typical VG climbed from 2.741 V at the first wake to 2.769 V at the last, and ENV's idle level fell from 1.70 V to 0.53 V with it. The decisions were still right, because the zero phase cancels a static level, but the rectifier left its own range.

The sink is now two 1u/8u devices in series, 1/32 of a VBN unit, and VG moves by 1.4 mV over the whole chain (vg_spread_mv, `signoff sim` of the chain at typical on the schematic).
