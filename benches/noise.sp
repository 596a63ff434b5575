Wacten held envelope minus threshold noise, whole IP tracking
.include spice/wacten.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 10u

* measure phase, tracking with the clamps and the short open, trim at midscale
* The follower inputs float on their storage capacitors once the clamps open, so the operating
* point leaves them where the clamps' leakage puts them, and the deck prints where that is.
VON on 0 {vddd}
VOFF off 0 0

* input pins at rest behind 50 ohm a side
VRX rx 0 DC 1 AC 1
RSP rx rxp 50
RSN rx rxn 50

XDUT vdda vddd 0 rxp rxn ibias on on off on off off off on off off off dout wacten

.control
set wr_singlescale
set wr_vecnames
op
let env_op_v = v(xdut.env_held)
let thr_op_v = v(xdut.thr_held)
echo "env_op_v = $&env_op_v"
echo "thr_op_v = $&thr_op_v"
let env_z_op_v = v(xdut.env_z)
let thr_z_op_v = v(xdut.thr_z)
echo "env_z_op_v = $&env_z_op_v"
echo "thr_z_op_v = $&thr_z_op_v"
noise v(xdut.env_held, xdut.thr_held) VRX dec 20 1k 10g
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
let held_noise_uv = onoise_total*1e6
echo "held_noise_uv = $&held_noise_uv"
.endc
.end
