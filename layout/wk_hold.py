import os
import sys

sys.path.insert(0, "layout")
from draw import Block, Group, draw_trunks, mim, trunks, write

NETS = ["VDDA", "VSS", "IN", "OUT", "TRACK", "TRACKB"]

block = Block("wk_hold")

# transmission gate and its half-size dummies
nmos = Group(block, "n", 0, 0)
row = nmos.row(["TRACK", "TRACKB"], ["IN", "OUT"])
row.add("IN", "TRACK", "OUT", 2, 0.45)
row.add("OUT", "TRACKB", "OUT", 1, 0.45)
x1, y1 = nmos.plan()

pmos = Group(block, "p", 0, y1 + 2.5)
row = pmos.row(["TRACKB", "TRACK"], ["IN", "OUT"])
row.add("IN", "TRACKB", "OUT", 6, 0.45)
row.add("OUT", "TRACK", "OUT", 3, 0.45)
x2, y2 = pmos.plan()

# hold capacitor above, its top plate brought out to the right
cap_y = y2 + 0.5 + 3.0
side = 12.4
x_trunks = max(x1, x2, side + 4.5) + 1.5
trunks(block, ["VSS", "IN", "VDDA", "OUT", "TRACK", "TRACKB"], x_trunks)

nmos.draw("VSS")
pmos.draw("VDDA")
mim(block, 0.6, cap_y, side, "OUT", "VSS")
for channel in block.tracks:
    channel.draw()
draw_trunks(block, NETS)

os.makedirs("build/gds", exist_ok=True)
write(block, "build/gds/wk_hold.gds")
