rectifier step at 100 mVppd, 200 MHz

* The default start finds no operating point at slow. These seeds are the
* converged slow state, written against vdd where a node hangs from it.
.nodeset v(ibias)=0.99 v(vbn)=0.99 v(vbp)={vdd-1.11} v(vcasc)={vdd-1.45} v(vcn)=1.22 v(vcp)={vdd-1.45}
.nodeset v(vg)={vdd-0.71} v(xbias.vin)=1.30 v(xbias.xref.vgref)={vdd-0.71} v(xbias.xref.din)=1.29 v(xbias.xref.s3)=1.28 v(xbias.xref.drep)={vdd-0.31}
.nodeset v(xbias.xref.srep)={vdd-0.01} v(xbias.xdrv.x)={vdd-1.11} v(xbias.xdrv.xb)={vdd-1.11} v(xbias.xdrv.xm)={vdd-1.08} v(xbias.xdrv.s1)={vdd-1.21} v(xbias.xdrv.s4)={vdd-1.17}
.nodeset v(xbias.xdrv.sb)={vdd-1.17} v(env)=1.7 v(envq)=1.7 v(xrect.d)={vdd-0.31} v(xrect.x)={vdd-1.12} v(xrect.s)={vdd-0.01}
.nodeset v(xrect.k)=0.01 v(xrectq.d)={vdd-0.31} v(xrectq.x)={vdd-1.12} v(xrectq.s)={vdd-0.01} v(xrectq.k)=0.01

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
iref vdda ibias 10u

* on at the operating point, asleep from 80 ns, awake at 200 ns, c6 at 260 ns
vpon pon_s 0 pwl(0 {vddd} 80n {vddd} 80.2n 0 200n 0 200.2n {vddd})
vvgen vgen_s 0 pwl(0 {vddd} 90n {vddd} 90.2n 0 200n 0 200.2n {vddd})
xbpon pon_b pon_s vddd vss sg13g2_buf_1
xbvgen vgen_b vgen_s vddd vss sg13g2_buf_1
xlpon vdda vddd vss pon_b pon ponb wk_lsup
xlvgen vdda vddd vss vgen_b vgen vgenb wk_lsup
vtrack track_s 0 {vdd}
vtrackb trackb_s 0 0
rtrack track_s track 200
rtrackb trackb_s trackb 200

xbias vdda vss ibias vbn vbp vcn vcp vcasc vg pon ponb vgen vgenb wk_bias

* 100 mVppd differential through 50 ohm a side
vsp sp 0 pulse(0.975 1.025 100n 375p 375p 2.125n 5n)
vsn sn 0 pulse(1.025 0.975 100n 375p 375p 2.125n 5n)
rsp sp rxp 50
rsn sn rxn 50
vq q 0 1
rqp q rxpq 50
rqn q rxnq 50

* with the burst
xin rxp rxn gp gn vg vg vss wk_input
xrect vdda vss gp gn env vcasc vbn pon ponb wk_rect
xota vdda vss env fol fol vbn vbp vcn vcp pon ponb wk_ota
xhold vdda vss fol held track trackb wk_hold

* with no input
xinq rxpq rxnq gpq gnq vg vg vss wk_input
xrectq vdda vss gpq gnq envq vcasc vbn pon ponb wk_rect
xotaq vdda vss envq folq folq vbn vbp vcn vcp pon ponb wk_ota
xholdq vdda vss folq heldq track trackb wk_hold

.save v(env) v(envq)
.tran 20p 280n

.control
run
meas tran env_c6 find v(env) at=260n
meas tran envq_c6 find v(envq) at=260n
meas tran env_top max v(env) from=220n to=260n
meas tran env_peak max v(env) from=200n to=220n
let step_mv = (env_c6 - envq_c6)*1000
echo "step_mv = $&step_mv"
echo "env_idle_v = $&envq_c6"
echo "env_max_v = $&env_top"
echo "env_peak_v = $&env_peak"
.endc
.end
