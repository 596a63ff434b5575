Wacten rectifier step against amplitude, 200 MHz

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS vdda ibias 10u
.param amp=0.1

* parked, on and zeroed at the operating point as at the end of the sequencer's park, asleep
* from 80 ns, then a wake from 200 ns with the clamp released at 240 ns, the short at 250 ns
* and the hold at 310 ns
* VG starts at the park helper's level, because the always-on element alone holds it about
* 40 mV higher at typical, where ENV idles at 0.2 V.
VPON pon_s 0 pwl(0 {vddd} 80n {vddd} 80.2n 0 200n 0 200.2n {vddd})
VVGEN vgen_s 0 pwl(0 {vddd} 90n {vddd} 90.2n 0 200n 0 200.2n {vddd})
VCLAMP clamp_s 0 pwl(0 {vddd} 80n {vddd} 80.2n 0 200n 0 200.2n {vddd} 240n {vddd} 240.2n 0)
VZERO zero_s 0 pwl(0 {vddd} 80n {vddd} 80.2n 0 200n 0 200.2n {vddd} 250n {vddd} 250.2n 0)
VPARK park_s 0 pwl(0 {vddd} 80n {vddd} 80.2n 0)
XBPON pon_b pon_s vddd 0 sg13g2_buf_1
XBVGEN vgen_b vgen_s vddd 0 sg13g2_buf_1
XBCLAMP clamp_b clamp_s vddd 0 sg13g2_buf_1
XBZERO zero_b zero_s vddd 0 sg13g2_buf_1
XBPARK park_b park_s vddd 0 sg13g2_buf_1
XLPON vdda vddd 0 pon_b pon ponb wk_lsup
XLVGEN vdda vddd 0 vgen_b vgen vgenb wk_lsup
XLCLAMP vdda vddd 0 clamp_b clamp clampb wk_lsup
XLZERO vdda vddd 0 zero_b zero zerob wk_lsup
XLPARK vdda vddd 0 park_b park parkb wk_lsup
XBIAS vdda 0 ibias vbn vbp vcn vcp vcasc pon ponb vgen vgenb wk_bias
XVG vdda 0 vbn vg park parkb wk_vg

* burst with 300 ps edges, 50 ohm a side, and a quiet twin
BSP sp 0 V = 1.2 + 0.25*amp*tanh(5.8283*sin(2*pi*200e6*time))
BSN sn 0 V = 1.2 - 0.25*amp*tanh(5.8283*sin(2*pi*200e6*time))
VQ q 0 1.2
RSP sp rxp 50
RSN sn rxn 50
RQP q rxqp 50
RQN q rxqn 50
XIN rxp rxn gp gn vg vg zero zerob vdda 0 wk_input
XRECT vdda 0 gp gn env vcasc vbn pon ponb wk_rect
XINQ rxqp rxqn gpq gnq vg vg zero zerob vdda 0 wk_input
XRECTQ vdda 0 gpq gnq envq vcasc vbn pon ponb wk_rect
XSTORE vdda 0 env envq envz envqz clamp clampb pon ponb wk_store
XOTA vdda 0 envz fol fol vbn vbp vcn vcp pon ponb wk_ota
XOTAQ vdda 0 envqz folq folq vbn vbp vcn vcp pon ponb wk_ota

.control
save v(env) v(envq)
set wr_singlescale
set wr_vecnames
foreach amplitude 0.02 0.03 0.05 0.07 0.1 0.14 0.2
  alterparam amp = $amplitude
  reset
  tran 20p 330n
  let env_hold = -1e3
  let envq_hold = 1e3
  meas tran env_hold find v(env) at=310n
  meas tran envq_hold find v(envq) at=310n
  let step = 1000*(env_hold - envq_hold)
  echo "sweep point $amplitude $&step"
end
.endc
.end
