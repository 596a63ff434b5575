Wacten follower loop alone, hold switch open

VDDA vdda 0 {vdd}
IBIAS 0 ibias 10u
VHI hi 0 {vdd}
XBIAS vdda 0 ibias vbn vbp vcn vcp vcasc hi 0 hi 0 wk_bias

* loops broken at INN by a large L and C, source impedance of the rectifier
VAC acs 0 DC 0 AC 1
VIN1 src1 0 1.4
RS1 src1 inp1 10k
XOTA1 vdda 0 inp1 inn1 out1 vbn vbp vcn vcp hi 0 wk_ota
LB1 out1 inn1 1k
CI1 acs inn1 1u
VIN2 src2 0 1.8
RS2 src2 inp2 10k
XOTA2 vdda 0 inp2 inn2 out2 vbn vbp vcn vcp hi 0 wk_ota
LB2 out2 inn2 1k
CI2 acs inn2 1u
VIN3 src3 0 2.2
RS3 src3 inp3 10k
XOTA3 vdda 0 inp3 inn3 out3 vbn vbp vcn vcp hi 0 wk_ota
LB3 out3 inn3 1k
CI3 acs inn3 1u

.control
ac dec 40 1k 2g
let pm_open_deg = 180
foreach case 1 2 3
  let t = -v(out$case)/v(inn$case)
  let mag = db(t)
  let ph = 180 + cph(t)*180/pi
  let pm = -1
  let i = 1
  while i < length(mag)
    if mag[i] < 0
      let x = mag[i-1]/(mag[i-1]-mag[i])
      let pm = ph[i-1] + x*(ph[i]-ph[i-1])
      break
    end
    let i = i + 1
  end
  echo "case $case pm=$&pm"
  if pm < 0
    echo "error: no unity-gain crossing"
    quit 1
  end
  if pm < pm_open_deg
    let pm_open_deg = pm
  end
end
echo "pm_open_deg = $&pm_open_deg"
.endc
.end
