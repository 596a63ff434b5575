# wk_vgref: ENV idle spread from the VG reference

ENV idled between 1.25 and 2.17 V over 10 mismatch samples at typical (sigma 0.31 V, schematic). The rectifier turns a VG error into about 72 mV of ENV for each millivolt, because the pair runs in weak inversion with R_D I_sum near 2.9 V. The first reference set VG through one pair unit on one 2.5 um2 sink, and one 16 um2 level-shift device against the driver's sense devices, so every one of them counted in full.

The reference is now half a rectifier at the pair's density: 16 pair units on 16 sinks, each sink and level-shift unit an exact copy of a driver sink and sense device so that the shift tracks the driver at every corner. The steering sink is 16 units of 5u/8u (640 um2, about 3.3 uA each at the VBN overdrive), and R_D was trimmed to 56.6 um segments so that ENV idles at 1.66 V at typical. Over the same 10 samples at typical ENV at c6 spreads from 1.54 to 1.90 V (sigma 0.134 V, `signoff sim signoff/wacten.toml rect --corner typical --samples 10`).

Operating points of the rect bench at typical, each with mismatch left on in one group of blocks only (10 seeds, scratch decks with mm_ok=0 on every other device), show where the rest comes from.

| Mismatch in | Sigma of ENV idle (schematic) |
|---|---|
| VG driver (wk_bias_vgdrv) | 108 mV |
| VG reference (wk_vgref) | 64 mV |
| rest of wk_bias (VBN reference) | 29 mV |
| wk_rect | 9 mV |

The driver copies VIN onto VG through six 16 um2 sense devices on six 2.5 um2 sinks, and VG minus VIN carries their whole mismatch (1.9 mV sigma). Inside the reference the level shift turns a sink current error into a VSG error at about 15 per volt, which is why the sinks still weigh 64 mV although there are 16 of them. Larger sinks cannot be used alone, because a sink of another geometry tracks the driver's sinks only to 9% at slow, which is a 5 mV VG error. A lower spread needs the driver's sense devices and sinks built from arrays, with the reference's units matching them, or a loop that senses a replica pair on the driven VG.

The arrayed reference and sink were later taken out again, because together they lost detection in the whole chain at typical and fast (see "wk_rect: arrayed steering sink loads VBN"). The netlists now hold the single-unit reference and the single sink.
