threshold ladder over all trim codes against the 100 mVppd step

* The deck starts from zero with the supplies ramping in 100 ns and every block
* on, because ngspice finds no operating point at slow. The blocks are parked and
* zeroed to 1.2 us so that the bias lines and VG settle, and every time below is
* counted from there.
.param tstart=1.2u period=300n
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
vss vss 0 0
iref vdda ibias 10u

* The park ends like a wake started at t0. Wakes follow every 300 ns from t0 + 300 ns, 130 ns
* long with the clamp released at 40 ns and the short at 50 ns, the vg driver held 10 ns longer.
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

* trim 1000 for the first wake, then codes 0 to 15, set 100 ns before each wake
vt3 t3_s 0 pwl(0 {vddd} {tstart+2*period-100n} {vddd} {tstart+2*period-99.8n} 0
+ {tstart+10*period-100n} 0 {tstart+10*period-99.8n} {vddd})
vt2 t2_s 0 pulse(0 {vddd} {tstart+6*period-100n} 0.2n 0.2n {4*period-0.2n} {8*period})
vt1 t1_s 0 pulse(0 {vddd} {tstart+4*period-100n} 0.2n 0.2n {2*period-0.2n} {4*period})
vt0 t0_s 0 pulse(0 {vddd} {tstart+3*period-100n} 0.2n 0.2n {period-0.2n} {2*period})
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

* 100 mVppd burst through 50 ohm a side in every wake from 30 ns before the first
* VG drifts by several millivolts over the sweep and the step with it, so each code is judged
* against the step of its own wake.
vcm cm 0 0.975
vcmn cmn 0 1.025
vsp sp cm pulse(0 0.05 {tstart+period-30n} 375p 375p 2.125n 5n)
vsn sn cmn pulse(0 -0.05 {tstart+period-30n} 375p 375p 2.125n 5n)
rsp sp rxp 50
rsn sn rxn 50
vq q 0 1
rqp q rxpq 50
rqn q rxnq 50

* main with the burst and main with no input, vg on the gate resistors
xin rxp rxn gp gn vg vg zero zerob vdda vss wk_input
xrect vdda vss gp gn env vcasc vbn pon ponb wk_rect
xinq rxpq rxnq gpq gnq vg vg zero zerob vdda vss wk_input
xrectq vdda vss gpq gnq envq vcasc vbn pon ponb wk_rect

* replica, plates on ground and gate resistors on the ladder taps
xladder vdda vss vg tp tn vbp vbn pon ponb trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b wk_ladder
vtp tp tpr 0
vtn tn tnr 0
xinr vss vss gpr gnr tpr tnr zero zerob vdda vss wk_input rb_l=0.55u
xrectr vdda vss gpr gnr thr vcasc vbn pon ponb wk_rect

* storage and followers, the quiet copy's store with its other side on ground
xstore vdda vss env thr envz thrz clamp clampb pon ponb wk_store
xstoreq vdda vss envq vss envqz spare clamp clampb pon ponb wk_store
xota vdda vss envz fol fol vbn vbp vcn vcp pon ponb wk_ota
xhold vdda vss fol held track trackb wk_hold
xotaq vdda vss envqz folq folq vbn vbp vcn vcp pon ponb wk_ota
xholdq vdda vss folq heldq track trackb wk_hold
xotar vdda vss thrz folr folr vbn vbp vcn vcp pon ponb wk_ota
xholdr vdda vss folr heldr track trackb wk_hold

.save v(vbn) v(vg) v(env) v(envq) v(thr) i(vtp) i(vtn) v(gpq) v(gnq) v(gpr) v(gnr)
.tran 50p 6450n 0 1n uic

.control
run

* ENV's change with the burst from the end of the zero phase to the hold, at trim 1000
let first = 1.2e-6 + 300e-9
let release = first + 50e-9
let hold = first + 110e-9
let env_release = 1e3
let env_hold = -1e3
let envq_release = 1e3
let envq_hold = -1e3
let thr_release = 1e3
let thr_hold = -1e3
meas tran env_release find v(env) at=$&release
meas tran env_hold find v(env) at=$&hold
meas tran envq_release find v(envq) at=$&release
meas tran envq_hold find v(envq) at=$&hold
meas tran thr_release find v(thr) at=$&release
meas tran thr_hold find v(thr) at=$&hold
* Both sides drift alike over the interval, and the latch sees THR's change against ENV's, so the
* share is taken after the quiet main copy's own change in the same wake.
let quiet = envq_hold - envq_release
let step = env_hold - env_release - quiet
let thr_mid_pct = -1e3
if step > 0
  let thr_mid_pct = 100*(thr_hold - thr_release - quiet)/step
end

* main minus replica gate common mode, its change over the same interval
let cm = (v(gpr) + v(gnr) - v(gpq) - v(gnq))/2
let cm_release = 1e3
let cm_hold = -1e3
meas tran cm_release find cm at=$&release
meas tran cm_hold find cm at=$&hold
let gate_cm_diff_mv = abs(cm_hold - cm_release)*1e3

* THR's change at every code
let span_low_pct = 1e3
let span_high_pct = -1e3
let monotonic = 0
let rising = 1
let last = -1e3
let swmax = 1e3
let switch_max = 0
let k = 0
while k < 16
  let wake = first + 300e-9*(k + 1)
  let from = wake + 50e-9
  let to = wake + 110e-9
  let thr_from = 1e3
  let thr_to = -1e3
  let q_from = -1e3
  let q_to = 1e3
  let e_from = 1e3
  let e_to = -1e3
  let itp_k = 1
  let itn_k = 1
  meas tran thr_from find v(thr) at=$&from
  meas tran thr_to find v(thr) at=$&to
  meas tran q_from find v(envq) at=$&from
  meas tran q_to find v(envq) at=$&to
  meas tran e_from find v(env) at=$&from
  meas tran e_to find v(env) at=$&to
  meas tran itp_k find i(vtp) at=$&to
  meas tran itn_k find i(vtn) at=$&to
  let found = 0
  let share = 0
  let own_step = e_to - e_from - q_to + q_from
  if own_step > 0
    if abs(thr_from) < 100
      if abs(thr_to) < 100
        if abs(q_to - q_from) < 100
          let found = 1
          let share = 100*(thr_to - thr_from - q_to + q_from)/own_step
        end
      end
    end
  end
  echo "code $&k: THR moves $&thr_from V to $&thr_to V, $&share % of its wake's step, both after the quiet copy's drift"

  * a code that was not measured keeps the span rows at their failing values
  if found < 0.5
    let rising = 0
  else
    if k = 0
      let span_low_pct = share
    end
    if k = 15
      let span_high_pct = share
    end
  end
  if share <= last
    let rising = 0
  end
  let last = share
  let i1 = abs(itp_k)*1e9
  let i2 = abs(itn_k)*1e9
  if i1 > switch_max
    let switch_max = i1
  end
  if i2 > switch_max
    let switch_max = i2
  end
  let k = k + 1
end
if step > 0
  let monotonic = rising
end
let swmax = switch_max
let step_mv = step*1000
let quiet_move_mv = quiet*1000
echo "ladder_step_mv = $&step_mv"
echo "quiet_move_mv = $&quiet_move_mv"
echo "thr_mid_pct = $&thr_mid_pct"
echo "gate_cm_diff_mv = $&gate_cm_diff_mv"
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
echo "monotonic = $&monotonic"
echo "switch_current_na = $&swmax"
.endc
.end
