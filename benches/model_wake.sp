Wacten model check, power-up and park, then wakes at 100 and 30 mVppd
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/wacten.spice
.include benches/sequencer.inc
.include benches/fixture.inc

* the first two wakes of the chain deck, on the same schedule
.param w1=1168n
.param ew=170n
.param w2={w1+ew+300n}
VEN en_src 0 PWL(0 0
+ {w1} 0 {w1+0.1n} {vddd} {w1+ew} {vddd} {w1+ew+0.1n} 0
+ {w2} 0 {w2+0.1n} {vddd} {w2+ew} {vddd} {w2+ew+0.1n} 0)

.param strong=0.1 weak=0.03 lead=30n tail=130n
VAMP amp 0 PWL(0 0
+ {w1-lead} 0 {w1-lead+1n} {strong} {w1+tail} {strong} {w1+tail+1n} 0
+ {w2-lead} 0 {w2-lead+1n} {weak} {w2+tail} {weak} {w2+tail+1n} 0)

* clock through reset and the park, then around the second wake only
VCLK1 clk_1 0 PULSE(0 {vddd} 4.5n 1n 1n 4n 10n 133)
VCLK2 clk_src clk_1 PULSE(0 {vddd} {w2-13.5n} 1n 1n 4n 10n 22)

.control
save v(en) v(valid) v(det) v(track) v(zero) v(amp) v(xdut.env) v(xdut.thr) v(xdut.env_z) v(xdut.thr_z) v(xdut.env_held) v(xdut.thr_held)
tran 0.1n 1860n 0 20n uic
let en = v(en)
let valid = v(valid)
let det = v(det)
let track = v(track)
let zero = v(zero)
let amp = v(amp)
let margin = v(xdut.env_held) - v(xdut.thr_held)
set wr_singlescale
set wr_vecnames
wrdata tran_wake.txt en valid det track zero amp margin
wrdata tran_wake_nodes.txt v(xdut.env) v(xdut.thr) v(xdut.env_z) v(xdut.thr_z) v(xdut.env_held) v(xdut.thr_held)
.endc
.end
