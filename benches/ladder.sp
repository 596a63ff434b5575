threshold ladder over all trim codes against the 100 mVppd step

* The deck starts from zero with the supplies ramping in 100 ns and every block
* on, because ngspice finds no operating point at slow. Everything below is
* shifted by the microsecond that the bias lines need to settle after the ramp.
.param tstart=1u
vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
vss vss 0 0
iref vdda ibias 10u

* wakes every 200 ns from t0 + 200 ns, 80 ns long, vg driver held 10 ns longer
vpon pon_s 0 pulse({vddd} 0 {tstart+80n} 0.2n 0.2n 120n 200n)
vvgen vgen_s 0 pulse({vddd} 0 {tstart+90n} 0.2n 0.2n 110n 200n)
xbpon pon_b pon_s vddd vss sg13g2_buf_1
xbvgen vgen_b vgen_s vddd vss sg13g2_buf_1
xlpon vdda vddd vss pon_b pon ponb wk_lsup
xlvgen vdda vddd vss vgen_b vgen vgenb wk_lsup
vtrack track_s 0 {vdd}
vtrackb trackb_s 0 0
rtrack track_s track 200
rtrackb trackb_s trackb 200

* trim 1000 for the first wake, then codes 0 to 15, set in each sleep
vt3 t3_s 0 pwl(0 {vddd} {tstart+300n} {vddd} {tstart+300.2n} 0 {tstart+1900n} 0 {tstart+1900.2n} {vddd})
vt2 t2_s 0 pulse(0 {vddd} {tstart+1100n} 0.2n 0.2n 800n 1600n)
vt1 t1_s 0 pulse(0 {vddd} {tstart+700n} 0.2n 0.2n 400n 800n)
vt0 t0_s 0 pulse(0 {vddd} {tstart+500n} 0.2n 0.2n 200n 400n)
xbt3 t3_b t3_s vddd vss sg13g2_buf_1
xbt2 t2_b t2_s vddd vss sg13g2_buf_1
xbt1 t1_b t1_s vddd vss sg13g2_buf_1
xbt0 t0_b t0_s vddd vss sg13g2_buf_1
xlt3 vdda vddd vss t3_b trim3 trim3b wk_lsup
xlt2 vdda vddd vss t2_b trim2 trim2b wk_lsup
xlt1 vdda vddd vss t1_b trim1 trim1b wk_lsup
xlt0 vdda vddd vss t0_b trim0 trim0b wk_lsup

xbias vdda vss ibias vbn vbp vcn vcp vcasc vg pon ponb vgen vgenb wk_bias

* 100 mVppd burst through 50 ohm a side, first wake only
vcm cm 0 0.975
vcmn cmn 0 1.025
vsp1 sp1 cm pulse(0 0.05 {tstart+100n} 375p 375p 2.125n 5n)
vsp2 sp sp1 pulse(0 -0.05 {tstart+280n} 375p 375p 2.125n 5n)
vsn1 sn1 cmn pulse(0 -0.05 {tstart+100n} 375p 375p 2.125n 5n)
vsn2 sn sn1 pulse(0 0.05 {tstart+280n} 375p 375p 2.125n 5n)
rsp sp rxp 50
rsn sn rxn 50
vq q 0 1
rqp q rxpq 50
rqn q rxnq 50

* main with the burst
xin rxp rxn gp gn vg vg vss wk_input
xrect vdda vss gp gn env vcasc vbn pon ponb wk_rect
xota vdda vss env fol fol vbn vbp vcn vcp pon ponb wk_ota
xhold vdda vss fol held track trackb wk_hold

* main with no input
xinq rxpq rxnq gpq gnq vg vg vss wk_input
xrectq vdda vss gpq gnq envq vcasc vbn pon ponb wk_rect
xotaq vdda vss envq folq folq vbn vbp vcn vcp pon ponb wk_ota
xholdq vdda vss folq heldq track trackb wk_hold

* replica on the ladder
xladder vdda vss vg tp tn vbp vbn pon ponb trim3 trim2 trim1 trim0 trim3b trim2b trim1b trim0b wk_ladder
vtp tp tpr 0
vtn tn tnr 0
* Plates on the taps too, so that the replica gates follow the taps within the track window.
xinr tpr tnr gpr gnr tpr tnr vss wk_input
xrectr vdda vss gpr gnr thr vcasc vbn pon ponb wk_rect
xotar vdda vss thr folr folr vbn vbp vcn vcp pon ponb wk_ota
xholdr vdda vss folr heldr track trackb wk_hold

.save v(vbn) v(vg) v(env) v(envq) v(thr) i(vtp) i(vtn) v(gpq) v(gnq) v(gpr) v(gnr)
.tran 50p 4500n 0 0.25n uic

.control
run
meas tran env_b find v(env) at=1260n
meas tran env_q find v(envq) at=1260n
meas tran thr_m find v(thr) at=1260n
meas tran gpq_m find v(gpq) at=1260n
meas tran gnq_m find v(gnq) at=1260n
meas tran gpr_m find v(gpr) at=1260n
meas tran gnr_m find v(gnr) at=1260n
let gate_cm_diff_mv = 500*(gpr_m + gnr_m - gpq_m - gnq_m)
let step = env_b - env_q
let thr_mid_pct = 100*(thr_m - env_q)/step
let span_low_pct = 0
let span_high_pct = 0
let monotonic = 1
let last = -1000
let swmax = 0
let k = 0
while k < 16
  let tc6 = 1460e-9 + 200e-9*k
  meas tran thr_k find v(thr) at=$&tc6
  meas tran envq_k find v(envq) at=$&tc6
  meas tran itp_k find i(vtp) at=$&tc6
  meas tran itn_k find i(vtn) at=$&tc6
  let share = 100*(thr_k - envq_k)/step
  if k = 0
    let span_low_pct = share
  end
  if k = 15
    let span_high_pct = share
  end
  if share <= last
    let monotonic = 0
  end
  let last = share
  let i1 = abs(itp_k)*1e9
  let i2 = abs(itn_k)*1e9
  if i1 > swmax
    let swmax = i1
  end
  if i2 > swmax
    let swmax = i2
  end
  let k = k + 1
end
let step_mv = step*1000
echo "ladder_step_mv = $&step_mv"
echo "thr_mid_pct = $&thr_mid_pct"
echo "gate_cm_diff_mv = $&gate_cm_diff_mv"
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
echo "monotonic = $&monotonic"
echo "switch_current_na = $&swmax"
.endc
.end
