Wacten follower loop gains

VDDA vdda 0 {vdd}
IBIAS 0 ibias 10u
VHI hi 0 {vdd}
XBIAS vdda 0 ibias vbn vbp vcn vcp vcasc hi 0 hi 0 wk_bias

* follower loops broken at INN by a large L and C, source impedance of the rectifier
* an open hold node needs a dc path for the operating point
VAC acs 0 DC 0 AC 1
VIN1 src1 0 1.4
RS1c src1 inp1c 10k
XOTA1c vdda 0 inp1c inn1c out1c vbn vbp vcn vcp hi 0 wk_ota
LB1c out1c inn1c 1k
CI1c acs inn1c 1u
XHOLD1c vdda 0 out1c held1c hi 0 wk_hold
XLATCH1c 0 held1c 0 0 sg13_hv_nmos w=16u l=0.5u
RS1o src1 inp1o 10k
XOTA1o vdda 0 inp1o inn1o out1o vbn vbp vcn vcp hi 0 wk_ota
LB1o out1o inn1o 1k
CI1o acs inn1o 1u
XHOLD1o vdda 0 out1o held1o 0 hi wk_hold
XLATCH1o 0 held1o 0 0 sg13_hv_nmos w=16u l=0.5u
RKEEP1o held1o src1 1g
VIN2 src2 0 1.8
RS2c src2 inp2c 10k
XOTA2c vdda 0 inp2c inn2c out2c vbn vbp vcn vcp hi 0 wk_ota
LB2c out2c inn2c 1k
CI2c acs inn2c 1u
XHOLD2c vdda 0 out2c held2c hi 0 wk_hold
XLATCH2c 0 held2c 0 0 sg13_hv_nmos w=16u l=0.5u
RS2o src2 inp2o 10k
XOTA2o vdda 0 inp2o inn2o out2o vbn vbp vcn vcp hi 0 wk_ota
LB2o out2o inn2o 1k
CI2o acs inn2o 1u
XHOLD2o vdda 0 out2o held2o 0 hi wk_hold
XLATCH2o 0 held2o 0 0 sg13_hv_nmos w=16u l=0.5u
RKEEP2o held2o src2 1g
VIN3 src3 0 2.2
RS3c src3 inp3c 10k
XOTA3c vdda 0 inp3c inn3c out3c vbn vbp vcn vcp hi 0 wk_ota
LB3c out3c inn3c 1k
CI3c acs inn3c 1u
XHOLD3c vdda 0 out3c held3c hi 0 wk_hold
XLATCH3c 0 held3c 0 0 sg13_hv_nmos w=16u l=0.5u
RS3o src3 inp3o 10k
XOTA3o vdda 0 inp3o inn3o out3o vbn vbp vcn vcp hi 0 wk_ota
LB3o out3o inn3o 1k
CI3o acs inn3o 1u
XHOLD3o vdda 0 out3o held3o 0 hi wk_hold
XLATCH3o 0 held3o 0 0 sg13_hv_nmos w=16u l=0.5u
RKEEP3o held3o src3 1g

.control
save all
ac dec 40 1k 2g
let pmf = 180
let gbw = 1e12
let gain = 1e3
let n = 0
* the first three cases track, so they set the gbw
foreach case 1c 2c 3c 1o 2o 3o
  let n = n + 1
  let t = -v(out$case)/v(inn$case)
  let mag = db(t)
  let ph = 180 + cph(t)*180/pi
  let f = real(frequency)
  let fu = -1
  let pm = -1
  let i = 1
  while i < length(mag)
    if mag[i] < 0
      let x = mag[i-1]/(mag[i-1]-mag[i])
      let fu = f[i-1]*(f[i]/f[i-1])^x
      let pm = ph[i-1] + x*(ph[i]-ph[i-1])
      break
    end
    let i = i + 1
  end
  let a0 = mag[0]
  echo "case $case fu=$&fu pm=$&pm a0=$&a0"
  if fu < 0
    echo "error: no unity-gain crossing"
    quit 1
  end
  if pm < pmf
    let pmf = pm
  end
  if a0 < gain
    let gain = a0
  end
  if n < 4
    if fu < gbw
      let gbw = fu
    end
  end
end

* loop gain of the tracking follower at 1.8 V, for the datasheet
let loop_gain = -v(out2c)/v(inn2c)
let loop_db = db(loop_gain)
let loop_phase = 180 + cph(loop_gain)*180/pi
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_db loop_phase

let gbw_mhz = gbw/1e6
echo "pm_deg = $&pmf"
echo "gbw_mhz = $&gbw_mhz"
echo "gain_db = $&gain"
.endc
.end
