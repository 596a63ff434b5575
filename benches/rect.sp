rectifier step at 100 mVppd, 200 MHz

* The default start finds no operating point at slow. These seeds are the
* converged slow state, written against vdd where a node hangs from it.
.nodeset v(ibias)=0.99 v(vbn)=0.99 v(vbp)={vdd-1.11} v(vcasc)={vdd-1.45} v(vcn)=1.22 v(vcp)={vdd-1.45}
.nodeset v(vg)={vdd-0.71} v(env)=1.7 v(envq)=1.7 v(xrect.d)={vdd-0.31} v(xrect.x)={vdd-1.12} v(xrect.s)={vdd-0.01}
.nodeset v(xrect.k)=0.01 v(xrectq.d)={vdd-0.31} v(xrectq.x)={vdd-1.12} v(xrectq.s)={vdd-0.01} v(xrectq.k)=0.01

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
iref vdda ibias 10u

* parked, on and zeroed at the operating point as at the end of the sequencer's park, asleep
* from 80 ns, then a wake from 200 ns with the clamp released at 240 ns, the short at 250 ns
* and the hold at 310 ns
* VG starts at the park helper's level, because the always-on element alone holds it about
* 40 mV higher at typical, where ENV idles at 0.2 V.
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

* 100 mVppd differential through 50 ohm a side
vsp sp 0 pulse(0.975 1.025 100n 375p 375p 2.125n 5n)
vsn sn 0 pulse(1.025 0.975 100n 375p 375p 2.125n 5n)
rsp sp rxp 50
rsn sn rxn 50
vq q 0 1
rqp q rxpq 50
rqn q rxnq 50

* with the burst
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

.save v(env) v(envq) v(envz) v(envqz)
.tran 20p 330n

.control
run

* rectifier outputs at the hold
let env_hold = -1e3
let envq_hold = 1e3
meas tran env_hold find v(env) at=310n
meas tran envq_hold find v(envq) at=310n
let step_mv = (env_hold - envq_hold)*1000
echo "step_mv = $&step_mv"
let rect_idle_v = -1e3
let rect_max_v = 1e3
let env_peak_v = 1e3
meas tran rect_idle_v find v(envq) at=310n
meas tran rect_max_v max v(env) from=250n to=310n
meas tran env_peak_v max v(env) from=200n to=250n
echo "rect_idle_v = $&rect_idle_v"
echo "rect_max_v = $&rect_max_v"
echo "env_peak_v = $&env_peak_v"

* follower inputs at the hold and in the measure phase
let env_idle_v = -1e3
let env_max_v = 1e3
meas tran env_idle_v find v(envqz) at=310n
meas tran env_max_v max v(envz) from=250n to=310n
echo "env_idle_v = $&env_idle_v"
echo "env_max_v = $&env_max_v"
.endc
.end
