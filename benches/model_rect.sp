Wacten model fit, rectifier against amplitude and replica against trim code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The deck starts from zero with every block on, as the ladder deck does, because
* ngspice finds no operating point at slow. The blocks are parked and zeroed to 2.5 us
* so that the bias lines and VG settle, and the park ends like a wake started at t0.
.param tstart=2.5u period=300n
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
vss vss 0 0
iref vdda ibias 10u

* wakes at t0 + 300, 600 and 900 ns, 130 ns long with the clamp released at 40 ns and the
* short at 50 ns, the vg driver held 10 ns longer
vpark park_s 0 pwl(0 {vddd} {tstart} {vddd} {tstart+0.2n} 0)
vpon pon_s 0 pulse({vddd} 0 {tstart+130n} 0.2n 0.2n {period-130.4n} {period})
vvgen vgen_s 0 pulse({vddd} 0 {tstart+140n} 0.2n 0.2n {period-140.4n} {period})
vclamp clamp_s 0 pulse({vddd} 0 {tstart+40n} 0.2n 0.2n {period-40.4n} {period})
vzero zero_s 0 pulse({vddd} 0 {tstart+50n} 0.2n 0.2n {period-50.4n} {period})
xbpark park_b park_s vddd vss sg13g2_buf_1
xbpon pon_b pon_s vddd vss sg13g2_buf_1
xbvgen vgen_b vgen_s vddd vss sg13g2_buf_1
xbclamp clamp_b clamp_s vddd vss sg13g2_buf_1
xbzero zero_b zero_s vddd vss sg13g2_buf_1
xlpark vdda vddd vss park_b park parkb wk_lsup
xlpon vdda vddd vss pon_b pon ponb wk_lsup
xlvgen vdda vddd vss vgen_b vgen vgenb wk_lsup
xlclamp vdda vddd vss clamp_b clamp clampb wk_lsup
xlzero vdda vddd vss zero_b zero zerob wk_lsup
vtrack track_s 0 {vdd}
vtrackb trackb_s 0 0
rtrack track_s track 200
rtrackb trackb_s trackb 200

* trim 1000, 0000 and 1111 in the three wakes, set 100 ns before each
vt3 t3_s 0 pwl(0 {vddd} {tstart+500n} {vddd} {tstart+500.2n} 0 {tstart+800n} 0 {tstart+800.2n} {vddd})
vt2 t2_s 0 pwl(0 0 {tstart+800n} 0 {tstart+800.2n} {vddd})
vt1 t1_s 0 pwl(0 0 {tstart+800n} 0 {tstart+800.2n} {vddd})
vt0 t0_s 0 pwl(0 0 {tstart+800n} 0 {tstart+800.2n} {vddd})
xbt3 t3_b t3_s vddd vss sg13g2_buf_1
xbt2 t2_b t2_s vddd vss sg13g2_buf_1
xbt1 t1_b t1_s vddd vss sg13g2_buf_1
xbt0 t0_b t0_s vddd vss sg13g2_buf_1
xlt3 vdda vddd vss t3_b trim3 trim3b wk_lsup
xlt2 vdda vddd vss t2_b trim2 trim2b wk_lsup
xlt1 vdda vddd vss t1_b trim1 trim1b wk_lsup
xlt0 vdda vddd vss t0_b trim0 trim0b wk_lsup

xbias vdda vss ibias vbn vbp vcn vcp vcasc pon ponb vgen vgenb wk_bias
xvg vdda vss vbn vg park parkb wk_vg

* 200 MHz bursts of 30 and 100 mVppd with 300 ps edges, 50 ohm a side, held off until 30 ns
* before the first wake so that the time step can grow while the bias lines settle
vgate gate 0 pwl(0 0 {tstart+period-30n} 0 {tstart+period-29n} 1)
bs30p s30p 0 v = 1.2 + 0.25*0.03*v(gate)*tanh(5.8283*sin(2*pi*200e6*time))
bs30n s30n 0 v = 1.2 - 0.25*0.03*v(gate)*tanh(5.8283*sin(2*pi*200e6*time))
bs100p s100p 0 v = 1.2 + 0.25*0.1*v(gate)*tanh(5.8283*sin(2*pi*200e6*time))
bs100n s100n 0 v = 1.2 - 0.25*0.1*v(gate)*tanh(5.8283*sin(2*pi*200e6*time))
vq q 0 1.2
r30p s30p rx30p 50
r30n s30n rx30n 50
r100p s100p rx100p 50
r100n s100n rx100n 50
rqp q rxqp 50
rqn q rxqn 50

* main rectifiers, vg on the gate resistors
xin0 rxqp rxqn gp0 gn0 vg vg zero zerob vdda vss wk_input
xrect0 vdda vss gp0 gn0 env0 vcasc vbn pon ponb wk_rect
xin30 rx30p rx30n gp30 gn30 vg vg zero zerob vdda vss wk_input
xrect30 vdda vss gp30 gn30 env30 vcasc vbn pon ponb wk_rect
xin100 rx100p rx100n gp100 gn100 vg vg zero zerob vdda vss wk_input
xrect100 vdda vss gp100 gn100 env100 vcasc vbn pon ponb wk_rect

* replica, plates on ground and the shorter gate resistors on the ladder taps, as in the top level
xladder vdda vss vg tp tn vbp vbn pon ponb trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b wk_ladder
xinr vss vss gpr gnr tp tn zero zerob vdda vss wk_input rb_l=0.55u
xrectr vdda vss gpr gnr thr vcasc vbn pon ponb wk_rect

* storage, each rectifier loaded by its follower and hold
xstore vdda vss env100 thr envz100 thrz clamp clampb pon ponb wk_store
xstoreq vdda vss env0 env30 envz0 envz30 clamp clampb pon ponb wk_store
xota0 vdda vss envz0 fol0 fol0 vbn vbp vcn vcp pon ponb wk_ota
xhold0 vdda vss fol0 held0 track trackb wk_hold
xota30 vdda vss envz30 fol30 fol30 vbn vbp vcn vcp pon ponb wk_ota
xhold30 vdda vss fol30 held30 track trackb wk_hold
xota100 vdda vss envz100 fol100 fol100 vbn vbp vcn vcp pon ponb wk_ota
xhold100 vdda vss fol100 held100 track trackb wk_hold
xotar vdda vss thrz folr folr vbn vbp vcn vcp pon ponb wk_ota
xholdr vdda vss folr heldr track trackb wk_hold

.control
save v(pon) v(zero) v(clamp) v(env0) v(env30) v(env100) v(thr) v(envz0) v(envz30) v(envz100) v(thrz) v(gp100) v(gn100)
tran 50p 3540n 0 0.25n uic
let burst100 = v(gp100) - v(gn100)
set wr_singlescale
set wr_vecnames
wrdata model_rect.txt v(pon) v(zero) v(clamp) v(env0) v(env30) v(env100) v(thr) v(envz0) v(envz30) v(envz100) v(thrz) burst100
.endc
.end
