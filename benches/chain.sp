Wacten whole chain, first wake from discharged hold nodes, short and long sleeps
.include spice/wacten.spice
.include benches/sequencer.inc
.include benches/fixture.inc

* wakes: enable rises 3 ns after a clock edge and stays high 170 ns, then sleeps of 300 ns or 20 us
* supplies rise from zero (benches/ramp.inc), so the first wake starts from discharged hold nodes;
* EN first rises one cycle after the park ends, so PON is low for about 20 ns before it (the
* power_up bench covers a wake asked for inside the park)
.param w1=1168n
.param ew=170n
.param w2={w1+ew+300n}
.param w3={w2+ew+300n}
.param w4={w3+ew+20000n}
.param w5={w4+ew+300n}
.param w6={w5+ew+20000n}
VEN en_src 0 PWL(0 0
+ {w1} 0 {w1+0.1n} {vddd} {w1+ew} {vddd} {w1+ew+0.1n} 0
+ {w2} 0 {w2+0.1n} {vddd} {w2+ew} {vddd} {w2+ew+0.1n} 0
+ {w3} 0 {w3+0.1n} {vddd} {w3+ew} {vddd} {w3+ew+0.1n} 0
+ {w4} 0 {w4+0.1n} {vddd} {w4+ew} {vddd} {w4+ew+0.1n} 0
+ {w5} 0 {w5+0.1n} {vddd} {w5+ew} {vddd} {w5+ew+0.1n} 0
+ {w6} 0 {w6+0.1n} {vddd} {w6+ew} {vddd} {w6+ew+0.1n} 0)

* bursts: strong, weak, strong, strong after the long sleep, weak, weak after the long sleep
* each burst starts 30 ns before EN and ends about 10 ns after the hold opens
.param strong=0.1 weak=0.03 lead=30n tail=125n
VAMP amp 0 PWL(0 0
+ {w1-lead} 0 {w1-lead+1n} {strong} {w1+tail} {strong} {w1+tail+1n} 0
+ {w2-lead} 0 {w2-lead+1n} {weak} {w2+tail} {weak} {w2+tail+1n} 0
+ {w3-lead} 0 {w3-lead+1n} {strong} {w3+tail} {strong} {w3+tail+1n} 0
+ {w4-lead} 0 {w4-lead+1n} {strong} {w4+tail} {strong} {w4+tail+1n} 0
+ {w5-lead} 0 {w5-lead+1n} {weak} {w5+tail} {weak} {w5+tail+1n} 0
+ {w6-lead} 0 {w6-lead+1n} {weak} {w6+tail} {weak} {w6+tail+1n} 0)

* 100 MHz clock with 1 ns edges in windows of whole cycles, from reset through the park, then from
* 15.5 ns before each wake to the edge that clears VALID, so that the sleeps carry no clock edges
VCLK1 clk_1 0 PULSE(0 {vddd} 4.5n 1n 1n 4n 10n 133)
VCLK2 clk_2 clk_1 PULSE(0 {vddd} {w2-13.5n} 1n 1n 4n 10n 22)
VCLK3 clk_3 clk_2 PULSE(0 {vddd} {w3-13.5n} 1n 1n 4n 10n 22)
VCLK4 clk_4 clk_3 PULSE(0 {vddd} {w4-13.5n} 1n 1n 4n 10n 22)
VCLK5 clk_5 clk_4 PULSE(0 {vddd} {w5-13.5n} 1n 1n 4n 10n 22)
VCLK6 clk_src clk_5 PULSE(0 {vddd} {w6-13.5n} 1n 1n 4n 10n 22)

.control
save v(en) v(valid) v(det) v(track) v(zero) v(amp) v(xdut.vg) v(xdut.gp_main) v(xdut.gn_main) v(xdut.gp_rep) v(xdut.gn_rep) v(xdut.env) v(xdut.thr) v(xdut.env_z) v(xdut.thr_z) v(xdut.env_held) v(xdut.thr_held)
tran 0.1n 43118n 0 100n uic
let en = v(en)
let valid = v(valid)
let det = v(det)
let track = v(track)
let amp = v(amp)
let vg = v(xdut.vg)
let zero = v(zero)
let gate_cm_diff = (v(xdut.gp_main) + v(xdut.gn_main) - v(xdut.gp_rep) - v(xdut.gn_rep))/2
let margin = v(xdut.env_held) - v(xdut.thr_held)
set wr_singlescale
set wr_vecnames
wrdata chain.txt en valid det track zero amp vg gate_cm_diff margin
wrdata chain_nodes.txt v(xdut.env) v(xdut.thr) v(xdut.env_z) v(xdut.thr_z) v(xdut.env_held) v(xdut.thr_held)
.endc
.end
