Wacten rectifier step, square burst against a 200 MHz sine

* The default start finds no operating point at slow. These seeds are the
* converged slow state, written against vdd where a node hangs from it.
.nodeset v(ibias)=0.99 v(vbn)=0.99 v(vbp)={vdd-1.11} v(vcasc)={vdd-1.45} v(vcn)=1.22 v(vcp)={vdd-1.45}
.nodeset v(vg)={vdd-0.71} v(env)=1.7 v(envq)=1.7 v(xrect.d)={vdd-0.31} v(xrect.x)={vdd-1.12} v(xrect.s)={vdd-0.01}
.nodeset v(xrect.k)=0.01 v(xrectq.d)={vdd-0.31} v(xrectq.x)={vdd-1.12} v(xrectq.s)={vdd-0.01} v(xrectq.k)=0.01

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
iref vdda ibias 10u
.param square=0.1 sine=0

* parked, on and zeroed at the operating point as at the end of the sequencer's park, asleep
* from 80 ns, then a wake from 200 ns with the clamp released at 240 ns, the short at 250 ns
* and the hold at 310 ns
vpon pon_s 0 pwl(0 {vddd} 80n {vddd} 80.2n 0 200n 0 200.2n {vddd})
vvgen vgen_s 0 pwl(0 {vddd} 90n {vddd} 90.2n 0 200n 0 200.2n {vddd})
vclamp clamp_s 0 pwl(0 {vddd} 80n {vddd} 80.2n 0 200n 0 200.2n {vddd} 240n {vddd} 240.2n 0)
vzero zero_s 0 pwl(0 {vddd} 80n {vddd} 80.2n 0 200n 0 200.2n {vddd} 250n {vddd} 250.2n 0)
vpark park_s 0 pwl(0 {vddd} 80n {vddd} 80.2n 0)
xbpon pon_b pon_s vddd vss sg13g2_buf_1
xbvgen vgen_b vgen_s vddd vss sg13g2_buf_1
xbclamp clamp_b clamp_s vddd vss sg13g2_buf_1
xbzero zero_b zero_s vddd vss sg13g2_buf_1
xbpark park_b park_s vddd vss sg13g2_buf_1
xlpon vdda vddd vss pon_b pon ponb wk_lsup
xlvgen vdda vddd vss vgen_b vgen vgenb wk_lsup
xlclamp vdda vddd vss clamp_b clamp clampb wk_lsup
xlzero vdda vddd vss zero_b zero zerob wk_lsup
xlpark vdda vddd vss park_b park parkb wk_lsup
vtrack track_s 0 {vdd}
vtrackb trackb_s 0 0
rtrack track_s track 200
rtrackb trackb_s trackb 200

xbias vdda vss ibias vbn vbp vcn vcp vcasc pon ponb vgen vgenb wk_bias
xvg vdda vss vbn vg park parkb wk_vg

* 200 MHz from 100 ns, 50 ohm a side, in volts peak-to-peak differential
* square is the benches' burst with 300 ps edges (10 to 90%), sine a pure tone
bsp sp 0 V = 1 + 0.25*(square*tanh(5.8283*sin(2*pi*200e6*time)) + sine*sin(2*pi*200e6*time))*(time > 100n)
bsn sn 0 V = 1 - 0.25*(square*tanh(5.8283*sin(2*pi*200e6*time)) + sine*sin(2*pi*200e6*time))*(time > 100n)
rsp sp rxp 50
rsn sn rxn 50
vq q 0 1
rqp q rxpq 50
rqn q rxnq 50

* with the input
xin rxp rxn gp gn vg vg zero zerob vdda vss wk_input
xrect vdda vss gp gn env vcasc vbn pon ponb wk_rect

* with no input
xinq rxpq rxnq gpq gnq vg vg zero zerob vdda vss wk_input
xrectq vdda vss gpq gnq envq vcasc vbn pon ponb wk_rect

* storage and followers
xstore vdda vss env envq envz envqz clamp clampb pon ponb wk_store
xota vdda vss envz fol fol vbn vbp vcn vcp pon ponb wk_ota
xhold vdda vss fol held track trackb wk_hold
xotaq vdda vss envqz folq folq vbn vbp vcn vcp pon ponb wk_ota
xholdq vdda vss folq heldq track trackb wk_hold

.control
save v(env) v(envq)

* Each run makes a plot of its own, so every step is kept in a variable.
alterparam square = 0.1
alterparam sine = 0
reset
tran 20p 330n
let env_hold = -1e3
let envq_hold = 1e3
meas tran env_hold find v(env) at=310n
meas tran envq_hold find v(envq) at=310n
let step = 1000*(env_hold - envq_hold)
echo "step_square_100_mv = $&step"
set step_square_100 = $&step

foreach amplitude 100 130 150
  let sine = $amplitude/1000
  alterparam square = 0
  alterparam sine = $&sine
  reset
  tran 20p 330n
  let env_hold = -1e3
  let envq_hold = 1e3
  meas tran env_hold find v(env) at=310n
  meas tran envq_hold find v(envq) at=310n
  let step = 1000*(env_hold - envq_hold)
  echo "step_sine_{$amplitude}_mv = $&step"
  set step_sine_{$amplitude} = $&step
end

* The step goes with the square of the amplitude, so its root is interpolated linearly between
* the two sine points around the square burst's step, or extrapolated from the nearer pair.
let square_root = sqrt($step_square_100)
let root_100 = sqrt($step_sine_100)
let root_130 = sqrt($step_sine_130)
let root_150 = sqrt($step_sine_150)
if $step_square_100 < $step_sine_130
  let sine_equal_mvppd = 100 + 30*(square_root - root_100)/(root_130 - root_100)
else
  let sine_equal_mvppd = 130 + 20*(square_root - root_130)/(root_150 - root_130)
end
let sine_ratio = sine_equal_mvppd/100
echo "sine_equal_mvppd = $&sine_equal_mvppd"
echo "sine_ratio = $&sine_ratio"
.endc
.end
