Wacten VG after an overload, a wake at 1 Vppd, a 300 ns sleep, then a wake at 30 mVppd
.include spice/wacten.spice
.include benches/sequencer.inc
.include benches/fixture.inc

* The first wake starts on the park's last cycle, as in the power-up testbench. The 1 Vppd burst
* outlasts the first wake, so it stops while VG is parked.
.param first=2705.5n second=3205.5n
VEN en_src 0 PWL(0 0
+ {first} 0 {first+0.1n} {vddd} {first+200n} {vddd} {first+200.1n} 0
+ {second} 0 {second+0.1n} {vddd} {second+130n} {vddd} {second+130.1n} 0)
VAMP amp 0 PWL(0 0 {first-30n} 0 {first-29n} 1 {first+150n} 1 {first+151n} 0
+ {second-30n} 0 {second-29n} 0.03 {second+150n} 0.03 {second+151n} 0)
VCLK clk_src 0 PULSE(0 {vddd} 2.05n 1n 1n 4n 10n 340)

.control
save v(det) v(track) v(vddd) v(xdut.vg) v(xdut.env_held) v(xdut.thr_held)
tran 0.1n 3400n 0 20n uic

* vg against its value at the end of the park, in the sleep and as the hold opens
let half = 0.5*v(vddd)[length(v(vddd))-1]
let vg_park = 0
let vg_sleep = 0
let hold = 0
meas tran vg_park avg v(xdut.vg) from=2660n to=2670n
meas tran vg_sleep avg v(xdut.vg) from=3180n to=3200n
meas tran hold when v(track)=$&half fall=2
let vg_hold = 0
meas tran vg_hold find v(xdut.vg) at=$&hold
let vg_sleep_mv = (vg_sleep - vg_park)*1e3
let vg_hold_err_mv = abs(vg_hold - vg_park)*1e3
echo "vg_sleep_mv = $&vg_sleep_mv"
echo "vg_hold_err_mv = $&vg_hold_err_mv"

* decision of the 30 mVppd wake, and its held inputs
let at_hold = hold + 1n
let held = v(xdut.env_held) - v(xdut.thr_held)
let held_30 = 0
meas tran held_30 find held at=$&at_hold
let hold_diff_30_mv = held_30*1e3
echo "hold_diff_30_mv = $&hold_diff_30_mv"
let det_level = 0
meas tran det_level find v(det) at=3320n
let det_30 = det_level gt half
echo "det_30 = $&det_30"
.endc
.end
