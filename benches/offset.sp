Wacten offset at the latch inputs against the 100 mVppd step
.include spice/wacten.spice
* The deck starts from zero with the supplies ramping in 100 ns and the IP on,
* because ngspice finds no operating point for the whole top at slow. The IP is
* parked to 2.5 us, so that the bias lines and VG settle.
VDDA vdda 0 PWL(0 0 100n {vdd})
VDDD vddd 0 PWL(0 0 100n {vddd})
IBIAS 0 ibias 10u

XDUT vdda vddd 0 rxp rxn ibias pon track strobe vgen zero clamp park trim3 trim2 trim1 trim0 dout wacten

.include benches/inputs.inc

* parked to 2.5 us, then two wakes after equal 220 ns sleeps, the first with
* no input and the second with a 100 mVppd burst
.param park=2.5u w1=2.72u w2=3.07u edge=100p
VAMP amp 0 PWL(0 0 {w2-30n} 0 {w2-29n} 0.1 {w2+130n} 0.1 {w2+131n} 0)
VPARK park_src 0 PWL(0 {vddd} {park} {vddd} {park+edge} 0)
VPON pon_src 0 PWL(0 {vddd} {park} {vddd} {park+edge} 0
+ {w1} 0 {w1+edge} {vddd} {w1+130n} {vddd} {w1+130n+edge} 0
+ {w2} 0 {w2+edge} {vddd} {w2+130n} {vddd} {w2+130n+edge} 0)
VVGEN vgen_src 0 PWL(0 {vddd} {park+10n} {vddd} {park+10n+edge} 0
+ {w1} 0 {w1+edge} {vddd} {w1+140n} {vddd} {w1+140n+edge} 0
+ {w2} 0 {w2+edge} {vddd} {w2+140n} {vddd} {w2+140n+edge} 0)
VZERO zero_src 0 PWL(0 {vddd} {park} {vddd} {park+edge} 0
+ {w1} 0 {w1+edge} {vddd} {w1+50n} {vddd} {w1+50n+edge} 0
+ {w2} 0 {w2+edge} {vddd} {w2+50n} {vddd} {w2+50n+edge} 0)
VCLAMP clamp_src 0 PWL(0 {vddd} {park} {vddd} {park+edge} 0
+ {w1} 0 {w1+edge} {vddd} {w1+40n} {vddd} {w1+40n+edge} 0
+ {w2} 0 {w2+edge} {vddd} {w2+40n} {vddd} {w2+40n+edge} 0)
VTRACK track_src 0 PWL(0 0
+ {w1} 0 {w1+edge} {vddd} {w1+110n} {vddd} {w1+110n+edge} 0
+ {w2} 0 {w2+edge} {vddd} {w2+110n} {vddd} {w2+110n+edge} 0)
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
save v(xdut.env_held) v(xdut.thr_held)
tran 0.1n 3220n 0 5n uic

* held nodes 4.5 ns after the hold edge, before the strobe
let held_quiet = 1e3
let thr_quiet = 1e3
let held_burst = -1e3
meas tran held_quiet find v(xdut.env_held) at=2834.5n
meas tran thr_quiet find v(xdut.thr_held) at=2834.5n
meas tran held_burst find v(xdut.env_held) at=3184.5n
let offset_mv = (held_quiet - thr_quiet)*1e3
let step_mv = (held_burst - held_quiet)*1e3
let offset_pct = 100*offset_mv/step_mv
echo "offset_mv = $&offset_mv"
echo "step_mv = $&step_mv"
* a step that is not positive leaves the figure out, so that the row fails
if step_mv > 0
  echo "offset_pct = $&offset_pct"
else
  echo "no step with the burst, offset_pct not measured"
end
.endc
.end
