# wk_bias: the VG driver's input after a sleep

The VG driver follows its input VIN, the level-shifted reference from the VG reference cell. In a wake VIN sits on XP3 (8 um by 2 um at 3.125 uA). In power-down it used to rest on the keep-alive diode XK3 (0.25 um by 4 um at about 45 nA), which parked it 66 mV above its driven level at typical, 70 to 90 mV above at slow and 44 to 77 mV above at fast. VG followed VIN back over the track window (scratch runs of the bias testbench with VIN saved, schematic).

## Narrow and long diodes

A diode of XP3's length but smaller width does not give XP3's source-gate voltage at XP3's current density, so no single small device parks VIN. The table gives VIN of each diode against XP3, with the current scaled to XP3's density (a scratch operating-point deck at each corner, schematic).

| Diode | Current | typical | slow | fast |
|---|---|---|---|---|
| 0.25 um by 4 um (as built) | 45 nA | +58 mV | +69 mV | +48 mV |
| 0.15 um by 2 um | 58.6 nA | +102 mV | +117 mV | +89 mV |
| 0.25 um by 2 um | 97.7 nA | +58 mV | +66 mV | +50 mV |
| 0.5 um by 2 um | 195 nA | +26 mV | +29 mV | +23 mV |
| 1 um by 2 um | 391 nA | +11 mV | +12 mV | +10 mV |
| 16 copies of XP3 in series | 195 nA | +1.2 mV | +0.8 mV | +1.5 mV |

A series string of identical devices with one gate behaves like one long device of the same halo and edge effects, so the string tracks XP3 at every corner. The same holds for the sink. Sixteen copies of XN3 in series carry 0.99 of XN3's current divided by 16 at every corner.

## The park as built

The keep-alive is now 16 copies of XP3 in series on 16 copies of XN3 in series (195 nA). The keep-alive of VGREF is scaled to the same 1/16, so that it feeds the string at the rectifier unit's density. The string stays on in a wake, where it runs at XP3's density and adds no error. The power-down current at fast rose from 0.28 to 0.44 uA.

The sense devices of the driver sit in triode with no current while the driver is off, and leave it at turn-on. Their channel charge then comes off VIN, which stepped VIN down by 50 to 60 mV at every wake. With the old park this step happened to cancel the park error at typical, but not at slow. A 5 fF plate from VGEN to VIN (XQIN, sized at typical) now returns the charge on the same edge, and takes it back at power-down.

| Corner | gate_cm_diff_mv before | after | vg_err_mv before | after | settle_err_mv before | after |
|---|---|---|---|---|---|---|
| typical | 0.29 | 0.066 | 1.61 | 2.23 | 35.7 | 32.3 |
| slow | 5.79 | 0.78 | 7.32 | 2.97 | 52.2 | 22.2 |
| fast | 1.30 | 0.31 | 11.0 | 6.59 | 41.8 | 47.1 |

The figures after the change come from `signoff sim signoff/wacten.toml bias --corner CORNER --samples 0`, and those before from the same command on the parent design (schematic). VIN still parks 7 to 14 mV above its driven level, and VGREF 3 to 5 mV above its own, so VG still starts each wake a few millivolts off and the rows stay unmet at slow and fast.

A 2.5 fF plate left too much of the step at typical (gate_cm_diff_mv 0.32, vg_err_mv 5.27) and helped little at slow (0.63 and 1.46). A keep-alive for VGREF made of one finger of XPREP stacked four high, in place of the quarter finger, moved VGREF's park by about 1 mV and left the figures as they were (0.067 mV and 0.36 mV of gate common mode at typical and fast). Both were dropped.

## Effect on the other rows

The table gives the rows that the park can move, before and after the change, by `signoff sim signoff/wacten.toml BENCH --corner CORNER --samples 0` (schematic). The figures before come from the same command on the parent design, or from the whole CI run on a821c08 where marked (CI). Where a cell holds two figures, the first is before the change and the second after it.

| Row (figure) | typical | slow | fast |
|---|---|---|---|
| power-down current (ipd_ua) | 0.41 uA | | 0.28 (CI) to 0.44 uA |
| active current (iactive_ua) | 653 uA | | 691 uA |
| phase margin (pm_deg, pm_vg_deg) | 75.9, 89.0 | 78.8, 90.4 | 72.0, 85.8 |
| rectifier step (step_mv) | 236 mV | 299 to 329 mV | 169 mV |
| ENV idle at c6 (env_idle_v) | 1.84 V | 1.13 to 1.52 V | 1.84 V |
| highest ENV at 100 mVppd (env_max_v) | 2.25 V | 2.11 to 2.32 V | 2.14 V |
| start-up, held margins at 100 and 30 mVppd | +129, -68 mV | +162, -87 mV | +97, -51 mV |
| chain, worst held margins at 100 and 30 mVppd | +111 to +108, -84 to -54 mV | +114 (CI) to +142, -29 (CI) to -87 mV | |
| threshold at trim 1000 (thr_mid_pct) | 64.2 (CI) to 50.7% | 52.1 (CI) to 35.8% | 62.4 (CI) to 48.3% |
| threshold at trim 0000 and 1111 (span_low_pct, span_high_pct) | 30.2 and 81.2 (CI) to 19.7 and 70.9% | 48.2 and 88.7 (CI) to 21.8 and 72.3% | 27.3 and 73.7 (CI) to 17.0 and 63.5% |
| threshold monotonic | yes | no (CI) to yes | yes |
| follower error (follower_err_mv) | | 0.53 (CI) to 0.53 mV | |
| VG at the hold after the overload (vg_hold_err_mv) | 1.65 (CI) to 1.94 mV | 2.14 (CI) to 1.72 mV | 4.87 (CI) to 4.40 mV |
| held ENV minus THR after the overload | -7.9 to +1.0 mV | +47.5 to +18.5 mV | +16.9 to +30.8 mV |

Two met rows moved the wrong way. The highest ENV at slow in the rect testbench is now 2.32 V against the 2.3 V of rectifier_headroom. Before the change VG started that wake 20 mV high, which held ENV down through the window, and ENV idled at 1.13 V. With VG near its settled value ENV idles at 1.52 V and reaches 2.32 V 20 ns after the wake, so the row now rests on ENV's idle level at slow (1.94 V at the operating point of that testbench) rather than on a VG error. The 30 mVppd wake after the overload now asserts at typical too, with 1.0 mV held against -7.9 mV before, because VG is still 6.7 mV low from the 1 Vppd burst when that wake starts (see "wk_bias: VG after an overload").

The string was taken out again once the drawn core was simulated, because it cost the 30 mVppd wake most of its margin at typical (note "wk_vgref: the VIN park string on the drawn core").
