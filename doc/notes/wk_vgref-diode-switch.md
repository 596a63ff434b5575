# wk_vgref: level shift slow to close after the reference grew

With the reference rebuilt as 16 pair units and 16 level-shift units, ENV at c6 fell from 1.00 V to 0.59 V at slow in the rect bench (`signoff sim signoff/wacten.toml rect --corner slow`, schematic), while its operating point stayed at 1.80 V. VG sat 18 mV above its settled value at c6.

Swapping the blocks between the two versions in scratch runs at slow put the cause in the reference and not in the new steering sink (old reference with the new sink 1.06 V, new reference with the old sink 0.41 V). The switch XL3 that closes the level shift into a diode at VGEN was still the 2u device of the single-unit reference. At slow, with about 1.3 V across it, it charged the gates of 16 level-shift units and six driver sense devices slowly, so VIN, and VG after it through the driver, arrived 30 mV high and drifted down over the whole track window.

XL3 is now 16u wide. In the same scratch run at slow VG is within 0.7 mV of its settled value at c6 and ENV at c6 is 1.29 V.

The arrayed reference and sink were later taken out again, because together they lost detection in the whole chain at typical and fast (see "wk_rect: arrayed steering sink loads VBN"). The netlists now hold the single-unit reference and the single sink.
