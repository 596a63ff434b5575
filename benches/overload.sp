Wacten VG after an overload, a wake at 1 Vppd, a 300 ns sleep, then a wake at 30 mVppd
.include spice/wacten.spice
.include benches/sequencer.inc
.include benches/fixture.inc

* The first wake starts on the park's last cycle, as in the power-up testbench, so EN stays
* high 200 ns to cover the wait for the park's end. The 1 Vppd burst outlasts the first wake.
.param first=1105.5n second=1605.5n
VEN en_src 0 PWL(0 0
+ {first} 0 {first+0.1n} {vddd} {first+200n} {vddd} {first+200.1n} 0
+ {second} 0 {second+0.1n} {vddd} {second+170n} {vddd} {second+170.1n} 0)
VAMP amp 0 PWL(0 0 {first-30n} 0 {first-29n} 1 {first+220n} 1 {first+221n} 0
+ {second-30n} 0 {second-29n} 0.03 {second+150n} 0.03 {second+151n} 0)
VCLK clk_src 0 PULSE(0 {vddd} 2.05n 1n 1n 4n 10n 180)

.control
save v(det) v(valid) v(track) v(zero) v(vddd) v(xdut.vg) v(xdut.env_held) v(xdut.thr_held)
tran 0.1n 1800n 0 20n uic
let half = 0.5*v(vddd)[length(v(vddd))-1]

* decision of the 1 vppd wake
let valid_1000 = 1
meas tran valid_1000 when v(valid)=$&half rise=1
let read_1000 = valid_1000 + 5n
let det_level_1000 = 0
meas tran det_level_1000 find v(det) at=$&read_1000
let det_1000 = det_level_1000 gt half
echo "det_1000 = $&det_1000"

* vg in the sleep against the end of the park
let vg_park = 0
let vg_sleep = 1
meas tran vg_park avg v(xdut.vg) from=1060n to=1070n
meas tran vg_sleep avg v(xdut.vg) from=1580n to=1600n
let vg_sleep_mv = (vg_sleep - vg_park)*1e3
echo "vg_sleep_mv = $&vg_sleep_mv"

* vg from the end of the zero phase to the hold of the 30 mvppd wake
let release = 1
let hold = 1
meas tran release when v(zero)=$&half fall=2
meas tran hold when v(track)=$&half fall=2
let vg_release = 0
let vg_hold = 1
meas tran vg_release find v(xdut.vg) at=$&release
meas tran vg_hold find v(xdut.vg) at=$&hold
let vg_move_mv = abs(vg_hold - vg_release)*1e3
echo "vg_move_mv = $&vg_move_mv"

* decision of the 30 mvppd wake, and its held inputs
let at_hold = hold + 1n
let held = v(xdut.env_held) - v(xdut.thr_held)
let held_30 = 1
meas tran held_30 find held at=$&at_hold
let hold_diff_30_mv = held_30*1e3
echo "hold_diff_30_mv = $&hold_diff_30_mv"
let valid_30 = 1
meas tran valid_30 when v(valid)=$&half rise=2
let read_30 = valid_30 + 5n
let det_level = 1e3
meas tran det_level find v(det) at=$&read_30
let det_30 = det_level gt half
echo "det_30 = $&det_30"
.endc
.end
