import os
import sys

sys.path.insert(0, "layout")
from draw import Block, Group, Shield, draw_shields, draw_trunks, mim, rppd, trunks, write
from netlist import MOS, flatten

SOURCES = ["spice/wk_bias.spice", "spice/wk_vgref.spice"]

# rows of devices by instance path, with every device of the netlist placed exactly once: a new device is one
# name in a row, and its nets find their tracks and trunks, with shields, by the rules below
# keep-alives, long enough to run under the trunk column
LONG_NMOS_ROWS = [["XKBPS", "XKCPS"], ["XKCAS", "XREF.XK3S"], ["XKCN"]]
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

# vg driver and reference, the reference's sink and its switch among the driver's matching sinks
DRIVER_NMOS_ROWS = [
    ["XDRV.XN1A", "XDRV.XN1B", "XDRV.XN1C", "XREF.XN3", "XREF.XW3", "XDRV.XN1D", "XDRV.XN1E", "XDRV.XN1F", "XDRV.XNB"],
    ["XDRV.XN4A", "XDRV.XN4B", "XDRV.XW2", "XDRV.XWB", "XDRV.XW1"],
]
DRIVER_PMOS_ROWS = [["XREF.XPARK", "XDRV.XPB", "XDRV.XU1", "XDRV.XL1", "XDRV.XP2"]]
REFERENCE_ROWS = [["XREF.XPREP", "XREF.XPCR", "XREF.XPRS", "XREF.XKRS", "XREF.XKREP", "XREF.XKCR", "XREF.XL3"]]

# the driver's level shift and the reference's copy of it, each in a well of its own source, one above the other
SENSE_ROWS = [["XDRV.XP1A", "XDRV.XP1B", "XDRV.XP1C", "XDRV.XP1D", "XDRV.XP1E", "XDRV.XP1F"]]
SHIFT_ROWS = [["XREF.XP3", "XREF.XK3"]]

CAPACITORS = ["XQBN", "XQBP", "XQCA"]
RESISTORS = ["XDRV.XRX"]

# (kind, rows, body, long): a long group runs under the trunk column
GROUPS = [
    ("n", LONG_NMOS_ROWS, "VSS", True), ("p", LONG_PMOS_ROWS, "VDDA", True),
    ("n", NMOS_ROWS, "VSS", False), ("p", PMOS_ROWS, "VDDA", False),
    ("n", DRIVER_NMOS_ROWS, "VSS", False), ("p", DRIVER_PMOS_ROWS, "VDDA", False),
    ("p", SENSE_ROWS, "VG", False), ("p", SHIFT_ROWS, "XREF_VGREF", False), ("p", REFERENCE_ROWS, "VDDA", False),
]

# Nets by what they do. The switch gates swing over the whole supply at every wake and sleep, and the switched
# nodes jump before or as their switches close: a quiet VSS shield lies between any of them and any other net, on
# a track or a trunk. The switch gates may lie side by side. Bias lines and the VG loop's nodes lie an empty
# place apart, not shielded, because capacitance to VSS on the loop's nodes costs the VG driver phase margin
# (note wk_bias-shields-on-vg-loop). A new switched node is one name in SWITCHED; any other new net is kept
# an empty place from its quiet neighbours and shielded from the switching ones.
QUIET = {"VSS", "VDDA"}
SWITCH_GATES = {"PON", "PONB", "VGEN", "VGENB"}
SWITCHED = {"dbp", "sbp", "dcp", "scp", "dca", "sca", "dcn", "scn", "XDRV_s1", "XDRV_sb", "XDRV_s4", "XREF_s3",
            "XREF_srep", "XREF_drep"}
SHIELD_NET = "VSS"

# The VIN and din trunks lie side by side on purpose: their coupling bypasses the reference's switch XL3, which
# diode-connects the level shift XP3, and the VG driver's loop at slow leans on it. Their tracks keep an empty
# place between them, because the same coupling on the tracks too moved VG at c6 (note wk_bias-vin-din-coupling).
BESIDE = {"VIN", "XREF_din"}

# nets joined on their one row's drain track with no trunk: the reference's replica nodes, whose trunks loaded
# VGREF's source; the sinks' nodes s3 and s4 keep their trunks, because s3 joined on its row moved every bias
# line at c6 (note wk_bias-reference-sink-node)
LOCAL = {"XREF_srep", "XREF_drep", "XREF_skr", "XREF_dkr"}

# trunk order, nearest the devices first: the VG loop's nodes with the shortest tracks, then the bias lines side
# by side with only empty places between them, then the switched drains, the switch gates and the driver's and
# reference's switched nodes behind a shield; nets not listed follow at the end. The bias lines between their own
# switched drains had a shield on each side, which slowed them at slow (note wk_bias-switching-tracks).
TRUNK_ORDER = ["XDRV_xm", "XDRV_x", "XDRV_xb", "VG", "XREF_din", "VIN", "XREF_VGREF", "XREF_skr", "XREF_dkr",
               "VSS", "VBN", "VBP", "VCP", "VCASC", "VCN", "IBIAS", "VDDA", "dbp", "sbp", "dcp", "scp", "dca", "sca",
               "dcn", "scn", "PON", "PONB", "VGEN", "VGENB", "XDRV_s1", "XDRV_sb", "XDRV_s4", "XREF_s3",
               "XREF_srep", "XREF_drep"]

ports, devices = flatten(SOURCES, "wk_bias")
by_name = {device.name: device for device in devices}
placed = [name for _, rows, *_ in GROUPS for row in rows for name in row]
placed += CAPACITORS + RESISTORS
unplaced = sorted(set(by_name) - set(placed))
unknown = sorted(set(placed) - set(by_name))
twice = sorted({name for name in placed if placed.count(name) > 1})
if unplaced or unknown or twice:
    raise RuntimeError(f"wk_bias placement: not placed {unplaced}, not in the netlist {unknown}, placed twice {twice}")

block = Block("wk_bias")


def switching(net):
    return net in SWITCH_GATES or net in SWITCHED


def between(previous, net, trunk):
    """What lies between two neighbouring tracks or trunks: a shield, an empty place, or nothing."""
    if previous in QUIET or net in QUIET or (previous in SWITCH_GATES and net in SWITCH_GATES):
        return []
    if trunk and {previous, net} == BESIDE:
        return []
    if switching(previous) != switching(net):
        return [Shield(SHIELD_NET)]
    return [None]


def shielded(nets, ends=False, trunk=False):
    """Nets with shields or empty places between neighbours, and a shield after a switching net at the end."""
    result = []
    for net in nets:
        if result:
            result += between(result[-1], net, trunk)
        result.append(net)
    if ends and result and switching(result[-1]):
        result.append(Shield(SHIELD_NET))
    return result


def ordered(nets):
    """Channel nets in trunk order, so tracks that part early lie nearest the row."""
    rank = {net: index for index, net in enumerate(TRUNK_ORDER)}
    return sorted(nets, key=lambda net: rank.get(net, len(rank)))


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
        # each channel shielded at its far end from the next row's channel
        gates = shielded(ordered(dict.fromkeys(gate for _, gate, *_ in parts)), ends=True)
        ends = shielded(ordered(dict.fromkeys(net for left, _, right, *_ in parts for net in (left, right))), ends=True)
        row = result.row(gates, ends)
        for part in parts:
            row.add(*part)
    return result


# groups stacked, the driver's gate resistor between its devices and its sense well
groups = []
y = 0
for kind, rows, body, long in GROUPS:
    if rows is SENSE_ROWS:
        resistor_y = y + 1.0
        y += by_name[RESISTORS[0]].size("l") + 4.0
    placed_group = group(kind, 0, y, rows, body)
    x_end, y = placed_group.plan()
    y += 3.0
    groups.append((placed_group, body, x_end, long))

sides = [by_name[name].size("w") for name in CAPACITORS]
narrow = [x_end for _, _, x_end, long in groups if not long]
x_trunks = max(narrow + [max(sides) + 12.0]) + 1.5
nets = list(dict.fromkeys(TRUNK_ORDER + [net for device in devices for net in device.nets]))
# a local net must have all its terminals on one row's drain channel
rows_of = {}
for _, rows, *_ in GROUPS:
    for index, names in enumerate(rows):
        for name in names:
            device = by_name[name]
            for terminal, net in zip(("drain", "gate", "source"), device.nets):
                rows_of.setdefault(net, set()).add((id(rows), index, terminal == "gate"))
for name in CAPACITORS + RESISTORS:
    for net in by_name[name].nets:
        rows_of.setdefault(net, set()).add(name)
strays = sorted(net for net in LOCAL if len(rows_of.get(net, ())) != 1 or net in ports)
if strays:
    raise RuntimeError(f"wk_bias placement: {strays} not on one row's drain channel alone, so they need trunks")
nets = [net for net in nets if net not in LOCAL]
# trunks at 0.9 um, because shorter tracks on the driver's nodes gave more VG loop margin at slow than wider spacing
used = [net for net in nets if any(net in device.nets for device in devices)]
trunks(block, [Shield(SHIELD_NET)] + shielded(used, ends=True, trunk=True), x_trunks, pitch=0.9)

for placed_group, body, *_ in groups:
    placed_group.draw(body)

# kick plates stacked below the keep-alives, near the lines' devices, so that the bias lines' trunks stay short
y = -3.0
for name, side in zip(CAPACITORS, sides):
    top_net, bottom_net = by_name[name].nets
    y -= max(side, 3.5)
    mim(block, 0.6, y, side, top_net, bottom_net)
    y -= 3.0

for name in RESISTORS:
    device = by_name[name]
    bottom_net, top_net, _ = device.nets
    rppd(block, x_trunks - 2.5, resistor_y, device.size("w"), device.size("l"), bottom_net, top_net, kind=device.model)

for channel in block.tracks:
    channel.draw()
draw_shields(block)
draw_trunks(block, ports)

os.makedirs("build/gds", exist_ok=True)
write(block, "build/gds/wk_bias.gds")
