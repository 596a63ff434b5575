wk_lsup delay and switching with chain loads

* supplies
VA vdda 0 {vdd}
VD vddd 0 {vddd}

* thresholds as nodes so that .control can read them
VHA halfa 0 {vdd/2}
VHD halfd 0 {vddd/2}

* 100 mhz input through a kit buffer, then long high and low stretches for the static current
VIN src 0 PWL(0 0 1n 0 1.15n {vddd} 6n {vddd} 6.15n 0 11n 0 11.15n {vddd} 16n {vddd} 16.15n 0
+ 21n 0 21.15n {vddd} 26n {vddd} 26.15n 0 31n 0 31.15n {vddd} 51n {vddd} 51.15n 0)
RIN src in 50
XDRV a in vddd 0 sg13g2_buf_1
Cw_a a 0 3f

* static current read at the ground pin
VSDUT vss_dut 0 0
XDUT vdda vddd vss_dut a y yb wk_lsup

* power-switch gates, nmos on y and pmos on yb
XLN1 0 y 0 0 sg13_hv_nmos w=25u l=0.45u
XLN2 0 y 0 0 sg13_hv_nmos w=25u l=0.45u
XLN3 0 y 0 0 sg13_hv_nmos w=25u l=0.45u
XLN4 0 y 0 0 sg13_hv_nmos w=25u l=0.45u
XLP1 vdda yb vdda vdda sg13_hv_pmos w=100u l=0.45u
XLP2 vdda yb vdda vdda sg13_hv_pmos w=100u l=0.45u
Cw_y y 0 10f
Cw_yb yb 0 10f

.control
save a y yb halfa halfd i(vsdut)
tran 5p 76n
let ha = v(halfa)[0]
let hd = v(halfd)[0]
let rail = 2*ha
let dyr = 1e-6
let dyf = 1e-6
let dbr = 1e-6
let dbf = 1e-6
meas tran dyr trig v(a) val=$&hd td=10n rise=1 targ v(y) val=$&ha td=10n rise=1
meas tran dyf trig v(a) val=$&hd td=10n fall=1 targ v(y) val=$&ha td=10n fall=1
meas tran dbr trig v(a) val=$&hd td=10n fall=1 targ v(yb) val=$&ha td=10n rise=1
meas tran dbf trig v(a) val=$&hd td=10n rise=1 targ v(yb) val=$&ha td=10n fall=1
meas tran ymax max v(y) from=20n to=26n
meas tran ymin min v(y) from=25n to=30n
meas tran ybmax max v(yb) from=25n to=30n
meas tran ybmin min v(yb) from=20n to=26n
let worst = max(max(dyr, dyf), max(dbr, dbf))
let delay_ns = worst*1e9
echo "delay_ns = $&delay_ns"
meas tran ihigh avg i(vsdut) from=46n to=51n
meas tran ilow avg i(vsdut) from=71n to=76n
let istatic_na = max(abs(ihigh), abs(ilow))*1e9
echo "istatic_na = $&istatic_na"
let swing = (ymax gt 0.9*rail) and (ybmax gt 0.9*rail) and (ymin lt 0.1*rail) and (ybmin lt 0.1*rail)
let switched = swing
echo "switched = $&switched"
.endc
.end
