Wacten power-up from both supplies at zero, a wake asked inside the park, then a wake at 30 mVppd
.include spice/wacten.spice
.include benches/sequencer.inc
.include benches/fixture.inc

* VDDD rises first and VDDA is valid at 150 ns, RST_N is released at 175.5 ns (benches/ramp.inc).
* EN rises inside the park, so the first decision starts on the park's last cycle, the least
* time after valid supplies, so EN stays high 250 ns to cover the wait for the park's end.
* The second wake follows a 400 ns sleep.
.param first=1105.5n second=1755.5n
VEN en_src 0 PWL(0 0
+ {first} 0 {first+0.1n} {vddd} {first+250n} {vddd} {first+250.1n} 0
+ {second} 0 {second+0.1n} {vddd} {second+170n} {vddd} {second+170.1n} 0)
VAMP amp 0 PWL(0 0 {first-30n} 0 {first-29n} 0.1 {first+220n} 0.1 {first+221n} 0
+ {second-30n} 0 {second-29n} 0.03 {second+150n} 0.03 {second+151n} 0)
VCLK clk_src 0 PULSE(0 {vddd} 2.05n 1n 1n 4n 10n 196)

.control
save v(en) v(valid) v(det) v(track) v(zero) v(amp) v(xdut.vg) v(xdut.gp_main) v(xdut.gn_main) v(xdut.gp_rep) v(xdut.gn_rep)
+ v(xdut.env) v(xdut.thr) v(xdut.env_z) v(xdut.thr_z) v(xdut.env_held) v(xdut.thr_held) v(vdda) v(vddd)
tran 0.1n 1960n 0 20n uic

let en = v(en)
let valid = v(valid)
let det = v(det)
let track = v(track)
let zero = v(zero)
let amp = v(amp)
let vg = v(xdut.vg)
let gate_cm_diff = (v(xdut.gp_main) + v(xdut.gn_main) - v(xdut.gp_rep) - v(xdut.gn_rep))/2
let margin = v(xdut.env_held) - v(xdut.thr_held)
set wr_singlescale
set wr_vecnames
wrdata power_up.txt en valid det track zero amp vg gate_cm_diff margin
.endc
.end
