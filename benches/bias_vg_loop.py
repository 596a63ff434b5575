# The extracted netlist joins the sense devices and the pass device at VG, so the loop is opened on a
# copy of it: the sense devices' source and well move to a new port VGS, and VG and VGS get the double
# injection of benches/ota_loop.sp.

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
SENSE_GATE = "vin"
SENSE_DRAIN = "xdrv_xm"

DECK = """Wacten VG driver loop, drawn bias generator
.include {header}
.include {netlist}
.include {root}/spice/wk_input.spice
.include {root}/spice/wk_ladder.spice

VDDA vdda 0 {{vdd}}
IBIAS 0 ibias 10u
VHI hi 0 {{vdd}}
XBIAS vdda 0 ibias vbn vbp vcn vcp vcasc vgo hi 0 hi 0 vgs wk_bias
VINJ vgo vgs DC 0 AC 0
IINJ 0 vgo DC 0 AC 0

* loaded as in the top level: the main network's plates see the input source, the replica's sit on the ladder taps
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
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vcasc_v = v(vcasc)
let vg_v = v(vgo)

alter vinj acmag = 1
ac dec 40 1k 2g
let tv = -v(vgo)/v(vgs)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1k 2g
let ix = i(vinj)
let iy = 1 - ix
let ti = iy/ix
let tg = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(tg)
let ph = cph(tg)*180/pi
let ph = 180 + ph - 360*floor((ph[0] + 180)/360)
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
if fu < 0
  echo "error: no unity-gain crossing in the vg loop"
  quit 1
end
let fu_mhz = fu/1e6
let a0 = mag[0]
echo "pm_vg_deg = $&pm"
echo "fu_vg_mhz = $&fu_mhz"
echo "gain_vg_db = $&a0"
echo "vbn_v = $&op1.vbn_v"
echo "vbp_v = $&op1.vbp_v"
echo "vcn_v = $&op1.vcn_v"
echo "vcp_v = $&op1.vcp_v"
echo "vcasc_v = $&op1.vcasc_v"
echo "vg_v = $&op1.vg_v"
quit 0
.endc
.end
"""


def schematic_sense_count(path):
    """Sense devices of wk_bias_vgdrv in the schematic: PMOS whose source is SENSE."""
    count = 0
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "wk_bias_vgdrv"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and "sg13_hv_pmos" in words and words[3] == "SENSE":
            count += 1
    return count


def open_loop(text, expected):
    """The extracted netlist with the sense devices' source and well moved onto a new port VGS."""
    lines = text.splitlines()
    inside = False
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "wk_bias":
            lines[index] = line + " VGS"
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[-1] == "wk_bias_vgdrv" and len(words) == 10:
            # the schematic keeps the driver whole, with its sense pin last
            words[8] = "VGS"
            lines[index] = " ".join(words)
            moved += expected
        elif inside and len(words) > 5 and words[5] == "sg13_hv_pmos":
            drain, gate, source, bulk = (word.lower() for word in words[1:5])
            if gate == SENSE_GATE and {drain, source} == {"vg", SENSE_DRAIN} and bulk == "vg":
                words[1:5] = ["VGS" if word.lower() == "vg" else word for word in words[1:5]]
                lines[index] = " ".join(words)
                moved += 1
    if moved != expected:
        raise SystemExit(f"found {moved} sense devices on VG in the extracted netlist, the schematic has {expected}")
    return "\n".join(lines) + "\n"


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    expected = schematic_sense_count(ROOT / "spice/wk_bias.spice")
    if expected == 0:
        raise SystemExit("no sense device found in the schematic's wk_bias_vgdrv")
    netlist = run_dir / "wk_bias_opened.spice"
    netlist.write_text(open_loop(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), expected))
    deck = run_dir / "vg_loop.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=ROOT))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "vg_loop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        return 1
    figures = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)
    if not any(name == "pm_vg_deg" for name, _ in figures):
        sys.stderr.write("no phase margin in the ngspice output\n")
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
