Wacten rectifier step against amplitude, 200 MHz

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS vdda ibias 10u
.param amp=0.1

* asleep from 80 ns, awake at 200 ns, held at c6 (260 ns)
VPON pon_s 0 pwl(0 {vddd} 80n {vddd} 80.2n 0 200n 0 200.2n {vddd})
VVGEN vgen_s 0 pwl(0 {vddd} 90n {vddd} 90.2n 0 200n 0 200.2n {vddd})
XBPON pon_b pon_s vddd 0 sg13g2_buf_1
XBVGEN vgen_b vgen_s vddd 0 sg13g2_buf_1
XLPON vdda vddd 0 pon_b pon ponb wk_lsup
XLVGEN vdda vddd 0 vgen_b vgen vgenb wk_lsup
XBIAS vdda 0 ibias vbn vbp vcn vcp vcasc vg pon ponb vgen vgenb wk_bias

* burst with 300 ps edges, 50 ohm a side, and a quiet twin
BSP sp 0 V = 1.2 + 0.25*amp*tanh(5.8283*sin(2*pi*200e6*time))
BSN sn 0 V = 1.2 - 0.25*amp*tanh(5.8283*sin(2*pi*200e6*time))
VQ q 0 1.2
RSP sp rxp 50
RSN sn rxn 50
RQP q rxqp 50
RQN q rxqn 50
XIN rxp rxn gp gn vg vg 0 wk_input
XRECT vdda 0 gp gn env vcasc vbn pon ponb wk_rect
XOTA vdda 0 env fol fol vbn vbp vcn vcp pon ponb wk_ota
XINQ rxqp rxqn gpq gnq vg vg 0 wk_input
XRECTQ vdda 0 gpq gnq envq vcasc vbn pon ponb wk_rect
XOTAQ vdda 0 envq folq folq vbn vbp vcn vcp pon ponb wk_ota

.control
save v(env) v(envq)
set wr_singlescale
set wr_vecnames
foreach amplitude 0.02 0.03 0.05 0.07 0.1 0.14 0.2
  alterparam amp = $amplitude
  reset
  tran 20p 280n
  meas tran env_c6 find v(env) at=260n
  meas tran envq_c6 find v(envq) at=260n
  let step = 1000*(env_c6 - envq_c6)
  echo "sweep point $amplitude $&step"
end
.endc
.end
