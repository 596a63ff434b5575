Wacten model fit, follower step onto its hold node
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

VDDA vdda 0 {vdd}
IBIAS 0 ibias 10u
VHI hi 0 {vdd}
XBIAS vdda 0 ibias vbn vbp vcn vcp vcasc hi 0 hi 0 wk_bias

* 0.8 V steps up and down with 1 ns edges, from the rectifier's source impedance
VSTEP src 0 pwl(0 1.4 20n 1.4 21n 2.2 80n 2.2 81n 1.4)
RS src inp 10k
XOTA vdda 0 inp out out vbn vbp vcn vcp hi 0 wk_ota
XHOLD vdda 0 out held hi 0 wk_hold
XLATCH 0 held 0 0 sg13_hv_nmos w=16u l=0.5u

.control
save v(src) v(held)
tran 20p 140n
set wr_singlescale
set wr_vecnames
wrdata model_follower.txt v(src) v(held)
.endc
.end
