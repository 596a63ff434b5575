Wacten bias settling at c6, wakes after 300 ns and 20 us sleeps against a 2 us wake
.include spice/wacten.spice
.include benches/ramp.inc

XDUT vdda vddd 0 rxp rxn ibias pon track strobe vgen trim3 trim2 trim1 trim0 dout wacten

* quiet input, trim at midscale
VAMP amp 0 0
.include benches/inputs.inc

* The first wake starts once the supplies are valid and lasts 2 us, and the reference wake
* stays on to the end. Sleeps of 300 ns and 20 us precede the two wakes that are judged.
.param w0=200n w1=2.5u w2=22.58u wr=22.96u edge=100p
VPON pon_src 0 PWL(0 0
+ {w0} 0 {w0+edge} {vddd} {w1-300n} {vddd} {w1-300n+edge} 0
+ {w1} 0 {w1+edge} {vddd} {w1+80n} {vddd} {w1+80n+edge} 0
+ {w2} 0 {w2+edge} {vddd} {w2+80n} {vddd} {w2+80n+edge} 0
+ {wr} 0 {wr+edge} {vddd})
VVGEN vgen_src 0 PWL(0 0
+ {w0} 0 {w0+edge} {vddd} {w1-290n} {vddd} {w1-290n+edge} 0
+ {w1} 0 {w1+edge} {vddd} {w1+90n} {vddd} {w1+90n+edge} 0
+ {w2} 0 {w2+edge} {vddd} {w2+90n} {vddd} {w2+90n+edge} 0
+ {wr} 0 {wr+edge} {vddd})
VTRACK track_src 0 PWL(0 0
+ {w0} 0 {w0+edge} {vddd} {w1-320n} {vddd} {w1-320n+edge} 0
+ {w1} 0 {w1+edge} {vddd} {w1+60n} {vddd} {w1+60n+edge} 0
+ {w2} 0 {w2+edge} {vddd} {w2+60n} {vddd} {w2+60n+edge} 0
+ {wr} 0 {wr+edge} {vddd})
VSTROBE strobe_src 0 PWL(0 0
+ {w1-315n} 0 {w1-315n+edge} {vddd} {w1-300n} {vddd} {w1-300n+edge} 0
+ {w1+65n} 0 {w1+65n+edge} {vddd} {w1+80n} {vddd} {w1+80n+edge} 0
+ {w2+65n} 0 {w2+65n+edge} {vddd} {w2+80n} {vddd} {w2+80n+edge} 0)
XBPON pon pon_src vddd 0 sg13g2_buf_1
XBVGEN vgen vgen_src vddd 0 sg13g2_buf_1
XBTRACK track track_src vddd 0 sg13g2_buf_1
XBSTROBE strobe strobe_src vddd 0 sg13g2_buf_1

.control
save i(vdda) v(xdut.vbn) v(xdut.vbp) v(xdut.vcn) v(xdut.vcp) v(xdut.vcasc) v(xdut.vg)
+ v(xdut.gp_main) v(xdut.gn_main) v(xdut.gp_rep) v(xdut.gn_rep)
tran 0.1n 24.96u 0 20n uic

* c6 of the wakes after the short and the long sleep, and the end of the reference
let settle = 0
foreach line vbn vbp vcn vcp vcasc vg
  let worst = 0
  let settled = 1e3
  meas tran settled find v(xdut.$line) at=24.95u
  foreach c6 2.56u 22.64u
    let at_c6 = -1e3
    meas tran at_c6 find v(xdut.$line) at=$c6
    let err = abs(at_c6 - settled)*1e3
    echo "$line at $c6: $&at_c6 V, settled $&settled V, error $&err mV"
    if err > worst
      let worst = err
    end
  end
  if worst > settle
    let settle = worst
  end
end

* vg is the last line above
let vg_err = worst

* main minus replica gate common mode
let cm = 0
let gate_cm = (v(xdut.gp_main) + v(xdut.gn_main) - v(xdut.gp_rep) - v(xdut.gn_rep))/2
foreach c6 2.56u 22.64u
  let diff = 1e3
  meas tran diff find gate_cm at=$c6
  let d = abs(diff)*1e3
  if d > cm
    let cm = d
  end
end

let ion = 1
meas tran ion avg i(vdda) from=24.86u to=24.96u
let ion_ua = -ion*1e6
echo "settle_err_mv = $&settle"
echo "vg_err_mv = $&vg_err"
echo "gate_cm_diff_mv = $&cm"
echo "ion_ua = $&ion_ua"
.endc
.end
