Wacten follower transfer with its hold load

VDDA vdda 0 {vdd}
IBIAS 0 ibias 10u
VHI hi 0 {vdd}
XBIAS vdda 0 ibias vbn vbp vcn vcp vcasc hi 0 hi 0 wk_bias

* follower from the rectifier's source impedance, tracking into the hold node and a latch input
VIN src 0 1.8
RS src inp 10k
XOTA vdda 0 inp out out vbn vbp vcn vcp hi 0 wk_ota
XHOLD vdda 0 out held hi 0 wk_hold
XLATCH 0 held 0 0 sg13_hv_nmos w=16u l=0.5u

* second follower for the slew, a 0.8 V step with 1 ns edges
VSTEP ssrc 0 pulse(1.4 2.2 20n 1n 1n 60n 200n)
RSS ssrc sinp 10k
XOTAS vdda 0 sinp sout sout vbn vbp vcn vcp hi 0 wk_ota
XHOLDS vdda 0 sout sheld hi 0 wk_hold
XLATCHS 0 sheld 0 0 sg13_hv_nmos w=16u l=0.5u

.control
save v(inp) v(held) v(sheld)
dc vin 1.2 2.4 2m
set wr_singlescale
set wr_vecnames
wrdata follower.dat v(inp) v(held)
meas dc out_lo find v(held) at=1.3
meas dc out_hi find v(held) at=2.3
let offset = 1000*(v(held) - v(inp))
meas dc offset_mv find offset at=1.8
tran 50p 160n
let rise = deriv(v(sheld))/1e6
let fall = -rise
meas tran slew_up_vus max rise from=20n to=60n
meas tran slew_down_vus max fall from=80n to=120n
.endc
.end
