import math
import os
import sys

import pya

sys.path.insert(0, "layout")
from draw import TRUNK_PITCH, Block, Group, draw_trunks, rppd, trunks, write
from netlist import flatten

SOURCES = ["spice/wk_store.spice"]

# each side of the zero phase from its outer device inwards; the THR side is the mirror image of the ENV side
SIDES = [
    ("XCE", ["XNED", "XNE"], ["XPED", "XPE"]),
    ("XCT", ["XNTD", "XNT"], ["XPTD", "XPT"]),
]
# divider switches from the bottom up, each in a group with its own tie ring
SWITCHES = [("p", ["XMS"]), ("n", ["XMN"])]
RESISTORS = ["XRT", "XRB"]
MID_CAP = "XCM"

# wider transistors are split into equal parallel parts
WIDEST = 10.0

# the column between the sides, centred on MID so that CLAMP and CLAMPB lie one each side of it
COLUMN = ["PON", "PONB", "VSS", "CLAMP", "MID", "CLAMPB", "VDDA", "ms", "mb"]

ports, devices = flatten(SOURCES, "wk_store")
by_name = {device.name: device for device in devices}
placed = [name for cap, nmos, pmos in SIDES for name in [cap] + nmos + pmos]
placed += [name for _, names in SWITCHES for name in names] + RESISTORS + [MID_CAP]
unplaced = sorted(set(by_name) - set(placed))
unknown = sorted(set(placed) - set(by_name))
twice = sorted({name for name in placed if placed.count(name) > 1})
if unplaced or unknown or twice:
    raise RuntimeError(f"wk_store placement: not placed {unplaced}, not in the netlist {unknown}, placed twice {twice}")

(left_cap, *left_rows), (right_cap, *right_rows) = SIDES
for left, right in zip([left_cap] + sum(left_rows, []), [right_cap] + sum(right_rows, [])):
    if (by_name[left].model, by_name[left].params) != (by_name[right].model, by_name[right].params):
        raise RuntimeError(f"wk_store: {left} and {right} must be the same device to be drawn as mirror images")

block = Block("wk_store")


def parts(name, kind, body):
    device = by_name[name]
    drain, gate, source = device.terminals(kind, body)
    count = math.ceil(device.size("w") / WIDEST)
    return [(drain, gate, source, round(device.size("w") / count, 3), device.size("l"))] * count


def channel_order(nets, first=()):
    return list(first) + sorted(set(nets) - set(first), key=lambda net: COLUMN.index(net) if net in COLUMN else len(COLUMN))


def side_group(kind, x0, y0, names, node, mirrored):
    """One device row of a side, the floating node on the outer strip of every device."""
    body = "VSS" if kind == "n" else "VDDA"
    group = Group(block, kind, x0, y0)
    pieces = []
    for name in names:
        for drain, gate, source, w, l in parts(name, kind, body):
            outer, inner = (source, drain) if source == node and drain != node else (drain, source)
            pieces.append((inner, gate, outer, w, l) if mirrored else (outer, gate, inner, w, l))
    if mirrored:
        pieces.reverse()
    gates = channel_order([gate for _, gate, *_ in pieces])
    ends = channel_order([net for left, _, right, *_ in pieces for net in (left, right)], first=[node])
    row = group.row(gates, ends)
    for piece in pieces:
        row.add(*piece)
    group.plan()
    return group


def switch_group(kind, x0, y0, names):
    group = Group(block, kind, x0, y0)
    pieces = [piece for name in names for piece in parts(name, kind, "VSS" if kind == "n" else "VDDA")]
    gates = channel_order([gate for _, gate, *_ in pieces])
    ends = channel_order([net for left, _, right, *_ in pieces for net in (left, right)])
    row = group.row(gates, ends)
    for piece in pieces:
        row.add(*piece)
    group.plan()
    return group


def plate(name, trans):
    """cap_cmim with the shapes of draw.mim in its own frame, moved by trans, but with the bottom plate's tab on
    the same side as the top plate's island; returns the via stack of each plate by net."""
    top_net, bottom_net = by_name[name].nets
    side = by_name[name].size("w")
    if abs(side - by_name[name].size("l")) > 1e-6:
        raise RuntimeError(f"{name} is not square")

    def rect(layer, x0, y0, x1, y1):
        shape = trans * pya.DBox(x0, y0, x1, y1)
        block.rect(layer, shape.left, shape.bottom, shape.right, shape.top)

    def stack(x, y):
        point = trans * pya.DPoint(x, y)
        block.via(4, point.x, point.y)
        block.via(3, point.x, point.y)
        return point.x, point.y

    cell = block.pcell("cmim", w=f"{side}u", l=f"{side}u")
    block.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    x_island = side + 0.6 + 1.0
    rect("topmetal1", 0.27, 0.27, x_island + 2.0, 2.3)
    rect("metal5", x_island, 0.5, x_island + 2.0, 2.1)
    rect("topvia1", x_island + 0.79, 1.09, x_island + 1.21, 1.51)
    rect("metal5", x_island + 0.7, 0.5, x_island + 1.3, 3.5)
    top = stack(x_island + 1.0, 3.2)

    rect("metal5", side / 2, -1.5, side + 0.6, 0)
    bottom = stack(side, -1.2)
    return {top_net: top, bottom_net: bottom}


def to_trunk(net, x, y):
    x_trunk = block.trunk_x(net)
    block.rect("metal3", min(x, x_trunk) - 0.2, y - 0.15, max(x, x_trunk) + 0.2, y + 0.15)
    block.tap(net, y)


# floor plan: storage capacitors on top, the clamps of each side under its capacitor, the divider and its
# capacitor at the bottom, and the shared nets on a column of trunks on the axis of symmetry
side = by_name[left_cap].size("w")
x_cap = 4.0
x_axis = x_cap + side + 0.6 + 0.6


def mirror(x):
    return 2 * x_axis - x


side_nets = {net for name in (left_cap, right_cap) for net in by_name[name].nets}
missing = sorted({net for device in devices for net in device.nets} - side_nets - set(COLUMN))
idle = sorted(net for net in COLUMN if not any(net in device.nets for device in devices))
bare = sorted(set(ports) - side_nets - set(COLUMN))
if missing or idle or bare:
    raise RuntimeError(f"wk_store column: no trunk for {missing}, no device on {idle}, ports left bare {bare}")
trunks(block, COLUMN, x_axis - COLUMN.index("MID") * TRUNK_PITCH)

# mid-level capacitor centred under the column, turned so that both its plates come out at its top right corner
mid_side = by_name[MID_CAP].size("w")
mid_plates = plate(MID_CAP, pya.DTrans(pya.DTrans.R90, x_axis + mid_side / 2, 0))

# divider: the switches stacked on the left, and the resistors on the right, offset in height so that the
# straps of one pass clear of the other's vias
y_divider = mid_side + 5.0
x_group = x_cap + 1.2
switches = []
y = y_divider
for kind, names in SWITCHES:
    group = switch_group(kind, x_group, y, names)
    switches.append((group, kind))
    y = group.y1 + 2.5
y_switch = switches[-1][0].y1

y_resistor = y_divider + 3.5
resistor_tops = []
for index, name in enumerate(RESISTORS):
    device = by_name[name]
    bottom_net, top_net = device.nets[:2]
    x = block.trunk_x(COLUMN[-1]) + 2.5 + 2.0 * index
    y = y_resistor + 1.0 * index
    rppd(block, x, y, device.size("w"), device.size("l"), bottom_net, top_net, kind=device.model)
    resistor_tops.append(y + device.size("l") + 0.6)

# clamps and their dummies, the THR side mirrored about the column; each floating node is a storage plate
groups = []
y = max([y_switch] + resistor_tops) + 3.0
for index, kind in enumerate("np"):
    left = side_group(kind, x_group, y, left_rows[index], by_name[left_cap].nets[1], False)
    right = side_group(kind, mirror(left.x1), y, right_rows[index], by_name[right_cap].nets[1], True)
    groups += [(left, kind), (right, kind)]
    y = left.y1 + 2.5

# storage capacitors side by side, each with its top plate and its floating plate brought out on its outer side
y_cap = y + 1.0
store_plates = {}
store_plates.update(plate(left_cap, pya.DTrans(pya.DTrans.M90, x_cap + side, y_cap)))
store_plates.update(plate(right_cap, pya.DTrans(pya.DTrans.R0, mirror(x_cap + side), y_cap)))
for name in (left_cap, right_cap):
    for net in by_name[name].nets:
        block.trunks[net] = store_plates[net][0]
        block.tap(net, store_plates[net][1])

for group, kind in groups + switches:
    group.draw("VSS" if kind == "n" else "VDDA")
for net, (x, y) in mid_plates.items():
    to_trunk(net, x, y)
for channel in block.tracks:
    channel.draw()
draw_trunks(block, ports)

os.makedirs("build/gds", exist_ok=True)
write(block, "build/gds/wk_store.gds")
