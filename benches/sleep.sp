Wacten wake after the steady power-down state, at 100 mVppd and at 30 mVppd
.include spice/wacten.spice
.include benches/sequencer.inc

* Two copies of the IP, XA at 100 mVppd and XB at 30 mVppd, start from the DC operating point
* with every control low, the state that a long power-down ends in (the follower outputs, hold
* nodes and mid level where the leakage leaves them). XA's latch holds a low decision and
* XB's a high one, so that each wake must overturn the decision it starts from.
* Supplies are steady. One sequencer runs its reset and park, which neither copy sees: the
* controls reach them through a gate that opens after the park ends, so the copies see every
* control low until the wake, which then follows the sequencer's own phase table.
VDDD vddd 0 {vddd}
VDDA vdda 0 {vdd}
IBIASA 0 ibias_a 10u
IBIASB 0 ibias_b 10u
.param release=15.5n awake=1000n first=1008n
VRST rst_src 0 PWL(0 0 {release-0.1n} 0 {release+0.1n} {vddd})
XBRST rst_n rst_src vddd 0 sg13g2_buf_1
VAWAKE awake_src 0 PWL(0 0 {awake-0.1n} 0 {awake+0.1n} {vddd})
VEN en_src 0 PWL(0 0 {first} 0 {first+0.1n} {vddd} {first+170n} {vddd} {first+170.1n} 0)
XBEN en en_src vddd 0 sg13g2_buf_1

* 100 MHz clock through 50 ohm, as in the chain, from reset to the edge after VALID
VCLK clk_src 0 PULSE(0 {vddd} 4.5n 1n 1n 4n 10n 118)
RCLK clk_src clk 50

* the sequencer, and its controls gated until the park has ended
XLOGIC vddd 0 clk rst_n en dout_a pon_d track_d strobe_d vgen_d zero_d clamp_d park_d det_d valid_d wk_sequencer_logic
AAWAKE [awake_src] [awake_d] wk_sleep_in
.model wk_sleep_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
AGPON [pon_d awake_d] pon_g wk_sleep_gate
AGTRACK [track_d awake_d] track_g wk_sleep_gate
AGSTROBE [strobe_d awake_d] strobe_g wk_sleep_gate
AGVGEN [vgen_d awake_d] vgen_g wk_sleep_gate
AGZERO [zero_d awake_d] zero_g wk_sleep_gate
AGCLAMP [clamp_d awake_d] clamp_g wk_sleep_gate
AGPARK [park_d awake_d] park_g wk_sleep_gate
.model wk_sleep_gate d_and rise_delay=1p fall_delay=1p
XPINSA vddd 0 pon_g track_g strobe_g vgen_g zero_g clamp_g park_g det_d valid_d
+ pon_a track_a strobe_a vgen_a zero_a clamp_a park_a det valid wk_sequencer_pins
XPINSB vddd 0 pon_g track_g strobe_g vgen_g zero_g clamp_g park_g det_d valid_d
+ pon_b track_b strobe_b vgen_b zero_b clamp_b park_b det_b valid_b wk_sequencer_pins

* trim at midscale, one set of kit buffers for both copies
VT3 trim3_src 0 {vddd}
VT2 trim2_src 0 0
XBT3 trim3 trim3_src vddd 0 sg13g2_buf_1
XBT2 trim2 trim2_src vddd 0 sg13g2_buf_1
XBT1 trim1 trim2_src vddd 0 sg13g2_buf_1
XBT0 trim0 trim2_src vddd 0 sg13g2_buf_1

XA vdda vddd 0 rxp_a rxn_a ibias_a pon_a track_a strobe_a vgen_a zero_a clamp_a park_a trim3 trim2 trim1 trim0 dout_a wacten
XB vdda vddd 0 rxp_b rxn_b ibias_b pon_b track_b strobe_b vgen_b zero_b clamp_b park_b trim3 trim2 trim1 trim0 dout_b wacten
* bench switches set the two latches in the operating point and open at 10 ns
SSETA xa.dec_h 0 latch_set 0 wk_latch_set
SSETB xb.dec_h vdda latch_set 0 wk_latch_set
VSET latch_set 0 PWL(0 1 10n 1 10.1n 0)
.model wk_latch_set sw vt=0.5 vh=0.1 ron=1k roff=1e12

* 200 MHz bursts with 300 ps edges (10 to 90%), 50 ohm a side, from 30 ns before EN to 125 ns after it
VAMP amp 0 PWL(0 0 {first-30n} 0 {first-29n} 1 {first+125n} 1 {first+126n} 0)
BSRCPA srcp_a 0 V = 1.2 + 0.25*0.1*v(amp)*tanh(5.8283*sin(2*pi*200e6*time))
BSRCNA srcn_a 0 V = 1.2 - 0.25*0.1*v(amp)*tanh(5.8283*sin(2*pi*200e6*time))
BSRCPB srcp_b 0 V = 1.2 + 0.25*0.03*v(amp)*tanh(5.8283*sin(2*pi*200e6*time))
BSRCNB srcn_b 0 V = 1.2 - 0.25*0.03*v(amp)*tanh(5.8283*sin(2*pi*200e6*time))
RSRCPA srcp_a rxp_a 50
RSRCNA srcn_a rxn_a 50
RSRCPB srcp_b rxp_b 50
RSRCNB srcn_b rxn_b 50

* Sparse, not KLU: with KLU the operating point of some mismatch samples stops on a singular
* matrix through gmin and source stepping alike, where Sparse finds it by gmin stepping
.options sparse

.control
save v(en) v(valid) v(track_a) v(zero_a) v(amp) v(dout_a) v(dout_b) v(pon_a)
+ v(xa.env_held) v(xa.thr_held) v(xb.env_held) v(xb.thr_held)
+ v(xa.xstore.mid) v(xa.env_f) v(xa.thr_f) v(xa.env) v(xa.thr) v(xa.env_z) v(xa.thr_z) v(xa.vbp) v(xa.vbn) v(xa.vg) v(xa.vcn) v(xa.vcp)
tran 0.1n 1190n 0 100n
let en = v(en)
let valid = v(valid)
let track = v(track_a)
let zero = v(zero_a)
let amp_100 = 0.1*v(amp)
let amp_30 = 0.03*v(amp)
let det_100 = v(dout_a)
let det_30 = v(dout_b)
let margin_100 = v(xa.env_held) - v(xa.thr_held)
let margin_30 = v(xb.env_held) - v(xb.thr_held)
set wr_singlescale
set wr_vecnames
wrdata sleep.txt en valid track zero amp_100 amp_30 det_100 det_30 margin_100 margin_30
wrdata sleep_nodes.txt v(pon_a) v(xa.xstore.mid) v(xa.env_f) v(xa.thr_f) v(xa.env_held) v(xa.thr_held) v(xa.env) v(xa.thr) v(xa.env_z) v(xa.thr_z) v(xa.vbp) v(xa.vbn) v(xa.vg) v(xa.vcn) v(xa.vcp)
.endc
.end
