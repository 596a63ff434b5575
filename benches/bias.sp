Wacten bias settling from the end of the zero phase to the hold, wakes after 300 ns and 20 us sleeps
.include spice/wacten.spice
.include benches/ramp.inc

XDUT vdda vddd 0 rxp rxn ibias pon track strobe vgen zero clamp park trim3 trim2 trim1 trim0 dout wacten

* quiet input, trim at midscale
VAMP amp 0 0
.include benches/inputs.inc

* The IP is powered and zeroed through a park to 2.5 us, as the sequencer
* does, then sleeps 300 ns before the first judged wake and 20 us before the second. The
* reference wake stays on to the end.
.param w0=200n park=2.5u w1=2.8u w2=22.93u wr=23.36u edge=100p
VPARK park_src 0 PWL(0 {vddd} {park} {vddd} {park+edge} 0)
VPON pon_src 0 PWL(0 0
+ {w0} 0 {w0+edge} {vddd} {park} {vddd} {park+edge} 0
+ {w1} 0 {w1+edge} {vddd} {w1+130n} {vddd} {w1+130n+edge} 0
+ {w2} 0 {w2+edge} {vddd} {w2+130n} {vddd} {w2+130n+edge} 0
+ {wr} 0 {wr+edge} {vddd})
VVGEN vgen_src 0 PWL(0 0
+ {w0} 0 {w0+edge} {vddd} {park+10n} {vddd} {park+10n+edge} 0
+ {w1} 0 {w1+edge} {vddd} {w1+140n} {vddd} {w1+140n+edge} 0
+ {w2} 0 {w2+edge} {vddd} {w2+140n} {vddd} {w2+140n+edge} 0
+ {wr} 0 {wr+edge} {vddd})
VZERO zero_src 0 PWL(0 0
+ {w0} 0 {w0+edge} {vddd} {park} {vddd} {park+edge} 0
+ {w1} 0 {w1+edge} {vddd} {w1+50n} {vddd} {w1+50n+edge} 0
+ {w2} 0 {w2+edge} {vddd} {w2+50n} {vddd} {w2+50n+edge} 0
+ {wr} 0 {wr+edge} {vddd} {wr+50n} {vddd} {wr+50n+edge} 0)
VCLAMP clamp_src 0 PWL(0 0
+ {w0} 0 {w0+edge} {vddd} {park} {vddd} {park+edge} 0
+ {w1} 0 {w1+edge} {vddd} {w1+40n} {vddd} {w1+40n+edge} 0
+ {w2} 0 {w2+edge} {vddd} {w2+40n} {vddd} {w2+40n+edge} 0
+ {wr} 0 {wr+edge} {vddd} {wr+40n} {vddd} {wr+40n+edge} 0)
VTRACK track_src 0 PWL(0 0
+ {w1} 0 {w1+edge} {vddd} {w1+110n} {vddd} {w1+110n+edge} 0
+ {w2} 0 {w2+edge} {vddd} {w2+110n} {vddd} {w2+110n+edge} 0
+ {wr} 0 {wr+edge} {vddd})
VSTROBE strobe_src 0 PWL(0 0
+ {w1+115n} 0 {w1+115n+edge} {vddd} {w1+130n} {vddd} {w1+130n+edge} 0
+ {w2+115n} 0 {w2+115n+edge} {vddd} {w2+130n} {vddd} {w2+130n+edge} 0)
XBPARK park park_src vddd 0 sg13g2_buf_1
XBPON pon pon_src vddd 0 sg13g2_buf_1
XBVGEN vgen vgen_src vddd 0 sg13g2_buf_1
XBZERO zero zero_src vddd 0 sg13g2_buf_1
XBCLAMP clamp clamp_src vddd 0 sg13g2_buf_1
XBTRACK track track_src vddd 0 sg13g2_buf_1
XBSTROBE strobe strobe_src vddd 0 sg13g2_buf_1

.control
save i(vdda) v(vddd) v(zero) v(track) v(xdut.vbn) v(xdut.vbp) v(xdut.vcn) v(xdut.vcp) v(xdut.vcasc) v(xdut.vg)
+ v(xdut.gp_main) v(xdut.gn_main) v(xdut.gp_rep) v(xdut.gn_rep)
tran 0.1n 25.36u 0 20n uic
let half = 0.5*v(vddd)[length(v(vddd))-1]

* end of the zero phase and hold of the wakes after the short and the long sleep
let release_short = 1
let hold_short = 1
let release_long = 1
let hold_long = 1
meas tran release_short when v(zero)=$&half fall=2
meas tran hold_short when v(track)=$&half fall=1
meas tran release_long when v(zero)=$&half fall=3
meas tran hold_long when v(track)=$&half fall=2

* largest move of a bias line over the two intervals
let settle = 0
foreach line vbn vbp vcn vcp vcasc
  foreach wake short long
    let from = release_$wake
    let to = hold_$wake
    let at_release = -1e3
    let at_hold = 1e3
    meas tran at_release find v(xdut.$line) at=$&from
    meas tran at_hold find v(xdut.$line) at=$&to
    let move = abs(at_hold - at_release)*1e3
    echo "$line in the $wake wake: $&at_release V to $&at_hold V, $&move mV"
    if move > settle
      let settle = move
    end
  end
end

* vg and the main minus replica gate common mode over the same intervals
let vg_move = 0
let cm = 0
let gate_cm = (v(xdut.gp_main) + v(xdut.gn_main) - v(xdut.gp_rep) - v(xdut.gn_rep))/2
foreach wake short long
  let from = release_$wake
  let to = hold_$wake
  let vg_release = -1e3
  let vg_hold = 1e3
  meas tran vg_release find v(xdut.vg) at=$&from
  meas tran vg_hold find v(xdut.vg) at=$&to
  let move = abs(vg_hold - vg_release)*1e3
  if move > vg_move
    let vg_move = move
  end
  let cm_release = -1e3
  let cm_hold = 1e3
  meas tran cm_release find gate_cm at=$&from
  meas tran cm_hold find gate_cm at=$&to
  let move = abs(cm_hold - cm_release)*1e3
  if move > cm
    let cm = move
  end
end

let ion = 1
meas tran ion avg i(vdda) from=25.26u to=25.36u
let ion_ua = -ion*1e6
echo "settle_err_mv = $&settle"
echo "vg_move_mv = $&vg_move"
echo "gate_cm_diff_mv = $&cm"
echo "ion_ua = $&ion_ua"
.endc
.end
