Wacten hold switch time constant into its own capacitor

VDDA vdda 0 {vdd}
VTRACK track_s 0 {vdd}
VTRACKB trackb_s 0 0
RTRACK track_s track 200
RTRACKB trackb_s trackb 200

* a 1.4 to 2.2 V step from a low source impedance, so the switch and capacitor set the edge
VIN src 0 pulse(1.4 2.2 5n 50p 50p 20n 50n)
RS src in 50
XHOLD vdda 0 in held track trackb wk_hold

.control
tran 5p 50n
meas tran t10 when v(held)=1.48 rise=1
meas tran t90 when v(held)=2.12 rise=1
meas tran f90 when v(held)=1.48 fall=1
meas tran f10 when v(held)=2.12 fall=1
let tau_rise = (t90 - t10)/2.1972*1e9
let tau_fall = (f90 - f10)/2.1972*1e9
let tau_ns = tau_rise
if tau_fall > tau_rise
  let tau_ns = tau_fall
end
echo "tau_ns = $&tau_ns"
.endc
.end
