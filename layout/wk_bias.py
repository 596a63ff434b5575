import os
import sys

sys.path.insert(0, "layout")
from draw import Block, Group, draw_trunks, mim, rppd, trunks, write
from netlist import MOS, flatten

SOURCES = ["spice/wk_bias.spice", "spice/wk_vgref.spice"]

# rows of devices by instance path, with every device of the netlist placed exactly once
# keep-alives, long enough to run under the trunk column
LONG_NMOS_ROWS = [["XKBPS", "XKCPS"], ["XKCAS"], ["XKCN"]]

# the VIN park: series copies of the reference's level shift and sink
PARK_NMOS_ROWS = [[f"XREF.XK3N{index}" for index in range(1, 17)]]
PARK_PMOS_ROWS = [[f"XREF.XK3P{index}" for index in range(1, 9)], [f"XREF.XK3P{index}" for index in range(9, 17)]]
LONG_PMOS_ROWS = [["XKBP"], ["XKCNS"], ["XKCP"], ["XKCA"]]

# line diodes and their switches, the vbn reference in the middle of its mirror
NMOS_ROWS = [
    ["XNBPA", "XNCP", "XNREF", "XNCA", "XNBPB", "XNCN"],
    ["XTBN", "XWBP", "XWCP", "XWCA", "XLCN"],
]
PMOS_ROWS = [
    ["XPBPA", "XPCN", "XPCP", "XPCA", "XPBPB"],
    ["XLBP", "XLCP", "XLCA", "XWCN"],
]

# vg driver and reference, the reference's sink among the driver's matching sinks
DRIVER_NMOS_ROWS = [
    ["XDRV.XN1A", "XDRV.XN1B", "XDRV.XN1C", "XREF.XN3", "XDRV.XN1D", "XDRV.XN1E", "XDRV.XN1F", "XDRV.XNB", "XREF.XW3"],
    ["XDRV.XN4A", "XDRV.XN4B", "XDRV.XW2", "XDRV.XWB", "XDRV.XW1"],
]
DRIVER_PMOS_ROWS = [["XREF.XPARK", "XDRV.XPB", "XDRV.XU1", "XDRV.XL1", "XDRV.XP2"]]
REFERENCE_ROWS = [["XREF.XPREP", "XREF.XPCR", "XREF.XPRS", "XREF.XKRS", "XREF.XKREP", "XREF.XKCR", "XREF.XL3"]]

# the driver's level shift and the reference's copy of it, each in a well of its own source, one above the other
SENSE_ROWS = [["XDRV.XP1A", "XDRV.XP1B", "XDRV.XP1C", "XDRV.XP1D", "XDRV.XP1E", "XDRV.XP1F"]]
SHIFT_ROWS = [["XREF.XP3"]]

CAPACITORS = ["XQBN", "XQBP", "XQCA", "XREF.XQIN"]
RESISTORS = ["XDRV.XRX"]

# the driver's gate nodes nearest the devices, bias lines apart with switch lines between them,
# and the driver's output far from its input
TRUNK_ORDER = ["XDRV_xm", "XDRV_x", "XDRV_xb", "VSS", "VG", "VDDA", "XDRV_s4", "VBN", "PON", "VBP", "PONB", "VCN",
               "VGEN", "VCP", "XDRV_s1", "XDRV_sb", "VGENB", "VCASC", "XREF_srep", "XREF_drep", "IBIAS", "XREF_skr",
               "XREF_dkr", "XREF_s3", "XREF_din", "VIN", "XREF_VGREF"]

BIAS_LINES = {"VBN", "VBP", "VCN", "VCP", "VCASC", "VG", "IBIAS"}

GROUPS = [
    ("n", LONG_NMOS_ROWS, "VSS"), ("p", LONG_PMOS_ROWS, "VDDA"),
    ("n", NMOS_ROWS, "VSS"), ("p", PMOS_ROWS, "VDDA"),
    ("n", DRIVER_NMOS_ROWS, "VSS"), ("p", DRIVER_PMOS_ROWS, "VDDA"), ("n", PARK_NMOS_ROWS, "VSS"),
    ("p", SENSE_ROWS, "VG"), ("p", SHIFT_ROWS, "XREF_VGREF"), ("p", PARK_PMOS_ROWS, "XREF_VGREF"), ("p", REFERENCE_ROWS, "VDDA"),
]

ports, devices = flatten(SOURCES, "wk_bias")
by_name = {device.name: device for device in devices}
placed = [name for _, rows, _ in GROUPS for row in rows for name in row]
placed += CAPACITORS + RESISTORS
unplaced = sorted(set(by_name) - set(placed))
unknown = sorted(set(placed) - set(by_name))
twice = sorted({name for name in placed if placed.count(name) > 1})
if unplaced or unknown or twice:
    raise RuntimeError(f"wk_bias placement: not placed {unplaced}, not in the netlist {unknown}, placed twice {twice}")

block = Block("wk_bias")


def apart(nets):
    """Channel nets with an empty track between two bias lines."""
    result = []
    for net in nets:
        if result and net in BIAS_LINES and result[-1] in BIAS_LINES:
            result.append(None)
        result.append(net)
    return result


def group(kind, x0, y0, rows, body):
    """A tie-ringed group whose rows and channels follow the netlist, with ties between its rows."""
    result = Group(block, kind, x0, y0, row_ties=True)
    for names in rows:
        parts = []
        for name in names:
            device = by_name[name]
            if MOS[device.model] != kind:
                raise RuntimeError(f"{name} is {device.model}, placed in a {kind} group")
            drain, gate, source, bulk = device.nets
            if bulk != body:
                raise RuntimeError(f"{name} has its body on {bulk}, placed in a group tied to {body}")
            fingers = int(device.params.get("ng", "1"))
            for _ in range(fingers):
                parts.append((drain, gate, source, round(device.size("w") / fingers, 3), device.size("l")))
        gates = apart(dict.fromkeys(gate for _, gate, *_ in parts))
        ends = apart(dict.fromkeys(net for left, _, right, *_ in parts for net in (left, right)))
        row = result.row(gates, ends)
        for part in parts:
            row.add(*part)
    return result


# groups stacked, the driver's gate resistor between its devices and its sense well
groups = []
y = 0
for kind, rows, body in GROUPS:
    if rows is SENSE_ROWS:
        resistor_y = y + 1.0
        y += by_name[RESISTORS[0]].size("l") + 4.0
    placed_group = group(kind, 0, y, rows, body)
    x_end, y = placed_group.plan()
    y += 3.0
    groups.append((placed_group, body, x_end, rows))

sides = [by_name[name].size("w") for name in CAPACITORS]
narrow = [x_end for _, _, x_end, rows in groups if rows not in (LONG_NMOS_ROWS, LONG_PMOS_ROWS)]
x_trunks = max(narrow + [max(sides) + 12.0]) + 1.5
nets = list(dict.fromkeys(TRUNK_ORDER + [net for device in devices for net in device.nets]))
# trunks at 0.9 um, because shorter tracks on the driver's nodes gave more VG loop margin at slow than wider spacing
trunks(block, [net for net in nets if any(net in device.nets for device in devices)], x_trunks, pitch=0.9)

for placed_group, body, *_ in groups:
    placed_group.draw(body)

# kick plates stacked above
y += 0.5
for name, side in zip(CAPACITORS, sides):
    top_net, bottom_net = by_name[name].nets
    mim(block, 0.6, y, side, top_net, bottom_net)
    y += max(side, 3.5) + 3.0

for name in RESISTORS:
    device = by_name[name]
    bottom_net, top_net, _ = device.nets
    rppd(block, x_trunks - 2.5, resistor_y, device.size("w"), device.size("l"), bottom_net, top_net, kind=device.model)

for channel in block.tracks:
    channel.draw()
draw_trunks(block, ports)

os.makedirs("build/gds", exist_ok=True)
write(block, "build/gds/wk_bias.gds")
