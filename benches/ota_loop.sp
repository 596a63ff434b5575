Wacten follower and VG driver loop gains

VDDA vdda 0 {vdd}
IBIAS 0 ibias 10u
VHI hi 0 {vdd}
XBIAS vdda 0 ibias vbn vbp vcn vcp vcasc vg hi 0 hi 0 wk_bias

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

* vg driver copy opened between output and sense, loaded as in the top level
* the main network's plates see the input source, the replica's plates and resistors sit on the
* ladder taps at midscale, so the string lies between vgo and the replica
XDRV vdda 0 xbias.vin vbn hi 0 vgo vgs wk_bias_vgdrv
VINJ vgo vgs DC 0 AC 0
IINJ 0 vgo DC 0 AC 0
XIN_MAIN rxp rxn gp gn vgo vgo 0 wk_input
XLADDER vdda 0 vgo tp tn vbp vbn hi 0 hi 0 0 0 0 hi hi hi wk_ladder
XIN_REP tp tn gpr gnr tp tn 0 wk_input
XGP vdda gp vdda vdda sg13_hv_pmos w=1600u l=0.5u
XGN vdda gn vdda vdda sg13_hv_pmos w=1600u l=0.5u
XGPR vdda gpr vdda vdda sg13_hv_pmos w=1600u l=0.5u
XGNR vdda gnr vdda vdda sg13_hv_pmos w=1600u l=0.5u
VRX rx 0 1.2
RRXP rx rxp 50
RRXN rx rxn 50
Cw_vgo vgo 0 35f
Cw_tp tp 0 5f
Cw_tn tn 0 5f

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

* double injection on the vg loop, followers quiet so that nothing reaches it through the bias lines
alter vac acmag = 0
alter vinj acmag = 1
ac dec 40 1k 2g
let tv = -v(vgo)/v(vgs)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 2g
let ix = i(vinj)
let iy = 1 - ix
let ti = iy/ix
let tg = (ac2.tv*ti - 1)/(ac2.tv + ti + 2)
let mag = db(tg)
let ph = cph(tg)*180/pi
let ph = 180 + ph - 360*floor((ph[0] + 180)/360)
let f = real(frequency)
let fu = -1
let pmv = -1
let i = 1
while i < length(mag)
  if mag[i] < 0
    let x = mag[i-1]/(mag[i-1]-mag[i])
    let fu = f[i-1]*(f[i]/f[i-1])^x
    let pmv = ph[i-1] + x*(ph[i]-ph[i-1])
    break
  end
  let i = i + 1
end
let a0 = mag[0]
let ph0 = ph[0]
echo "vg loop fu=$&fu pm=$&pmv a0=$&a0 ph0=$&ph0"
if fu < 0
  echo "error: no unity-gain crossing in the vg loop"
  quit 1
end

let pm = ac1.pmf
if pmv < pm
  let pm = pmv
end
let pmf = ac1.pmf
let gbw_mhz = ac1.gbw/1e6
let gain = ac1.gain
echo "pm_deg = $&pm"
echo "pm_follower_deg = $&pmf"
echo "pm_vg_deg = $&pmv"
echo "gbw_mhz = $&gbw_mhz"
echo "gain_db = $&gain"
.endc
.end
