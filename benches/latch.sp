wk_latch decision at 1 mV on held inputs

* supplies and bias
VA vdda 0 {vdd}
VD vddd 0 {vddd}
IREF vdda ibias 10u
XBIAS vdda 0 ibias vbn vbp vcn vcp vcasc vdda 0 vdda 0 wk_bias

VHA halfa 0 {vdd/2}
VHD halfd 0 {vddd/2}

* track and strobe through kit buffers and up-shifters
* a 10 mV decision of the other sign comes first, so that the 1 mV one must overturn it
VTRK trksrc 0 PWL(0 {vddd} 20n {vddd} 20.15n 0 40n 0 40.15n {vddd} 60n {vddd} 60.15n 0)
RTRK trksrc trkin 50
XTRKBUF trka trkin vddd 0 sg13g2_buf_1
XTRKUP vdda vddd 0 trka track trackb wk_lsup
VSTB stbsrc 0 PWL(0 0 25n 0 25.15n {vddd} 35n {vddd} 35.15n 0 65n 0 65.15n {vddd} 75n {vddd} 75.15n 0)
RSTB stbsrc stbin 50
XSTBBUF stba stbin vddd 0 sg13g2_buf_1
XSTBUP vdda vddd 0 stba strobe strobeb wk_lsup
Cw_trka trka 0 3f
Cw_stba stba 0 3f

* held inputs, first case positive, second negative
.param common=1.8
VCM cm 0 {common}
VP1 p1 cm PWL(0 -5m 30n -5m 30.1n 0.5m)
VN1 n1 cm PWL(0 5m 30n 5m 30.1n -0.5m)
VP2 p2 cm PWL(0 5m 30n 5m 30.1n -0.5m)
VN2 n2 cm PWL(0 -5m 30n -5m 30.1n 0.5m)

.subckt heldnode vdda src out track trackb
RS src in 1k
XTN in track out 0 sg13_hv_nmos w=2u l=0.45u
XTP in trackb out vdda sg13_hv_pmos w=4u l=0.45u
XCH out 0 cap_cmim w=12.91u l=12.91u
Cw_in in 0 3f
Cw_out out 0 5f
.ends heldnode

XH1P vdda p1 inp1 track trackb heldnode
XH1N vdda n1 inn1 track trackb heldnode
XH2P vdda p2 inp2 track trackb heldnode
XH2N vdda n2 inn2 track trackb heldnode

* static current read at the ground pin
VSDUT vss_dut 0 0
XDUT1 vdda vss_dut inp1 inn1 strobe strobeb q1 wk_latch
XDUT2 vdda 0 inp2 inn2 strobe strobeb q2 wk_latch

* sequencer-side loads
XLD1 vddd 0 q1 y1 wk_lsdn
XLD2 vddd 0 q2 y2 wk_lsdn

.control
save strobe q1 q2 y1 y2 inp1 inn1 inp2 inn2 halfa halfd i(vsdut)
tran 5p 120n
let ha = v(halfa)[0]
let hd = v(halfd)[0]
let rail = 2*ha
let t1 = 1e-6
let t2 = 1e-6
meas tran t1 trig v(strobe) val=$&ha td=60n rise=1 targ v(q1) val=$&ha td=60n rise=1
meas tran t2 trig v(strobe) val=$&ha td=60n rise=1 targ v(q2) val=$&ha td=60n fall=1
meas tran q1first find v(q1) at=39n
meas tran q2first find v(q2) at=39n
meas tran q1end find v(q1) at=119.5n
meas tran q2end find v(q2) at=119.5n
let held1 = v(inp1) - v(inn1)
meas tran d1before find held1 at=64n
meas tran d1after find held1 at=74n
let common1 = (v(inp1) + v(inn1))/2
meas tran c1before find common1 at=64n
meas tran c1after find common1 at=74n
let t_decide_ns = max(t1, t2)*1e9
echo "t_decide_ns = $&t_decide_ns"
let down_rise = 1e-6
let down_fall = 1e-6
meas tran down_rise trig v(q1) val=$&ha td=60n rise=1 targ v(y1) val=$&hd td=60n rise=1
meas tran down_fall trig v(q2) val=$&ha td=60n fall=1 targ v(y2) val=$&hd td=60n fall=1
let lsdn_ns = max(down_rise, down_fall)*1e9
echo "lsdn_ns = $&lsdn_ns"
let right = (q1first lt 0.1*rail) and (q2first gt 0.9*rail) and (q1end gt 0.9*rail) and (q2end lt 0.1*rail)
let correct = right
echo "correct = $&correct"
meas tran ievaluate avg i(vsdut) from=72n to=74n
meas tran iprecharge avg i(vsdut) from=110n to=120n
let istatic_na = max(abs(ievaluate), abs(iprecharge))*1e9
echo "istatic_na = $&istatic_na"
let kick_mv = abs(d1after - d1before)*1e3
echo "kick_mv = $&kick_mv"
let kick_cm_mv = (c1before - c1after)*1e3
echo "kick_cm_mv = $&kick_cm_mv"
.endc
.end
