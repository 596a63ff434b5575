import os
import sys

sys.path.insert(0, "layout")
from draw import Block, Group, draw_trunks, mim, rppd, trunks, write

PORTS = ["VDDA", "VSS", "INP", "INN", "OUT", "VBN", "VBP", "VCN", "VCP", "PON", "PONB"]

block = Block("wk_ota")
nmos = Group(block, "n", 0, 0)

# input pair, two interleaved rows of 16 with dummies at the ends
pair_a = ("tail", "INP", "fa")
pair_b = ("tail", "INN", "fb")
dummy = ("VSS", "VSS", "VSS")
for pattern in ("ABBAABBAABBAABBA", "BAABBAABBAABBAAB"):
    row = nmos.row(["INP", "INN", "VSS"], ["tail", "fa", "fb", "VSS"])
    row.add(*dummy, 1, 4)
    for side in pattern:
        row.add(*(pair_a if side == "A" else pair_b), 1, 4)
    row.add(*dummy, 1, 4)

# mirror, the same way with 8 a side
for pattern in ("ABBAABBA", "BAABBAAB"):
    row = nmos.row(["g", "VSS"], ["ms", "ma", "mb", "VSS"])
    row.add(*dummy, 1, 4)
    for side in pattern:
        row.add(*(("ms", "g", "ma") if side == "A" else ("ms", "g", "mb")), 1, 4)
    row.add(*dummy, 1, 4)

# mirror cascodes
row = nmos.row(["VCN"], ["ma", "g", "mb", "OUT"])
for side in "ABBAABBAABBAABBA":
    row.add(*(("ma", "VCN", "g") if side == "A" else ("mb", "VCN", "OUT")), 5, 1)

# tail sources, and the power switches in a row of their own, so that no PON track runs beside VBN
row = nmos.row(["VBN"], ["ts", "VSS"])
for index in range(7):
    row.add("ts", "VBN", "VSS", 4, 2)
row = nmos.row(["PON"], ["ts", "VSS", "tail", "ms"])
for index in range(2):
    row.add("tail", "PON", "ts", 7, 0.45)
for index in range(3):
    row.add("ms", "PON", "VSS", 10, 0.45)

# the output's pull-down in power-down, alone on PONB
row = nmos.row(["PONB"], ["OUT", "VSS"])
row.add("OUT", "PONB", "VSS", 1, 0.45)
x1, y1 = nmos.plan()

# folding sources, 7 a side in two interleaved rows
pmos = Group(block, "p", 0, y1 + 3.0)
fold_a = ("ps", "VBP", "fa")
fold_b = ("ps", "VBP", "fb")
supply = ("VDDA", "VDDA", "VDDA")
for pattern in ("ABABABA", "BABABAB"):
    row = pmos.row(["VBP", "VDDA"], ["ps", "fa", "fb", "VDDA"])
    row.add(*supply, 10, 2)
    for side in pattern:
        row.add(*(fold_a if side == "A" else fold_b), 10, 2)
    row.add(*supply, 10, 2)

# folded cascodes, and the power switches in a row of their own, so that no PONB track runs beside VCP
row = pmos.row(["VCP"], ["g", "fa", "OUT", "fb"])
row.add("g", "VCP", "fa", 12.5, 0.5)
row.add("OUT", "VCP", "fb", 12.5, 0.5)
row = pmos.row(["PONB"], ["ps", "VDDA"])
for index in range(7):
    row.add("ps", "PONB", "VDDA", 20, 0.45)
x2, y2 = pmos.plan()

# output zero and capacitor above
side = 17
cap_y = y2 + 0.5 + 3.0
x_trunks = max(x1, x2, side + 12.0) + 1.5

# quiet lines between the sensitive trunks
TRUNKS = ["VSS", "INP", "VBN", "INN", "VDDA", "OUT", "VCN", "fa", "PON", "fb", "VCP", "g", "PONB", "ma", "VBP", "mb", "tail", "ts", "ms", "ps", "oz"]
trunks(block, TRUNKS, x_trunks)

nmos.draw("VSS")
pmos.draw("VDDA")
mim(block, 0.6, cap_y, side, "oz", "VSS")
rppd(block, side + 7.0, cap_y + 5.0, 1, 22, "OUT", "oz")
for channel in block.tracks:
    channel.draw()
draw_trunks(block, PORTS)

os.makedirs("build/gds", exist_ok=True)
write(block, "build/gds/wk_ota.gds")
