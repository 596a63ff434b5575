Wacten supply current, one wake at 100 mVppd then 2 us of power-down
.include spice/wacten.spice
.include benches/sequencer.inc
.include benches/fixture.inc

* one wake after the park time, the clock stopping after VALID is cleared
.param first=1165.5n
VCLK clk_src 0 PULSE(0 {vddd} 2.05n 1n 1n 4n 10n 136)
VEN en_src 0 PWL(0 0 {first} 0 {first+0.1n} {vddd} {first+170n} {vddd} {first+170.1n} 0)
VAMP amp 0 PWL(0 0 {first-30n} 0 {first-29n} 0.1 {first+150n} 0.1 {first+151n} 0)

.control
save v(en) v(valid) v(vddd) i(vdda)
tran 0.1n 3400n 0 20n uic
let half = v(vddd)[length(v(vddd))-1]/2
let t_enable = 1
let t_valid = 1
meas tran t_enable when v(en)=$&half rise=1
meas tran t_valid when v(valid)=$&half rise=1
let active = -1
meas tran active avg i(vdda) from=$&t_enable to=$&t_valid
let sleep_from = t_valid + 1.9e-6
let sleep_to = t_valid + 2e-6
let asleep = -1
meas tran asleep avg i(vdda) from=$&sleep_from to=$&sleep_to
let iactive_ua = -active*1e6
let ipd_ua = -asleep*1e6
echo "iactive_ua = $&iactive_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
