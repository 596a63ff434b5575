import os
import sys

sys.path.insert(0, "layout")
from draw import Block, Group, Shield, draw_shields, draw_trunks, mim, trunks, write
from netlist import flatten

SOURCES = ["spice/wk_bias.spice"]

# rows of devices by instance name, with every device of the netlist placed exactly once: a new device is one
# name in a row, and its nets find their tracks and trunks, with shields, by the rules below
# keep-alives, long enough to run under the trunk column
LONG_NMOS_ROWS = [["XKBPS", "XKCPS"], ["XKCAS"], ["XKCN"]]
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

CAPACITORS = ["XQBN", "XQBP", "XQCA"]

# (kind, rows, body, long): a long group runs under the trunk column
GROUPS = [
    ("n", LONG_NMOS_ROWS, "VSS", True), ("p", LONG_PMOS_ROWS, "VDDA", True),
    ("n", NMOS_ROWS, "VSS", False), ("p", PMOS_ROWS, "VDDA", False),
]

# Nets by what they do. The switch gates swing over the whole supply at every wake and sleep, and the switched
# nodes jump before or as their switches close: a quiet VSS shield lies between any of them and any other net, on
# a track or a trunk. The switch gates may lie side by side, and the bias lines lie an empty place apart. A new
# switched node is one name in SWITCHED; any other new net is kept an empty place from its quiet neighbours and
# shielded from the switching ones.
QUIET = {"VSS", "VDDA"}
SWITCH_GATES = {"PON", "PONB", "VGEN", "VGENB"}
SWITCHED = {"dbp", "sbp", "dcp", "scp", "dca", "sca", "dcn", "scn"}
SHIELD_NET = "VSS"

# trunk order, nearest the devices first: the bias lines side by side with only empty places between them, then
# the switched drains and the switch gates behind a shield; nets not listed follow at the end. The bias lines
# between their own switched drains had a shield on each side, which slowed them at slow (note
# wk_bias-switching-tracks).
TRUNK_ORDER = ["VSS", "VBN", "VBP", "VCP", "VCASC", "VCN", "IBIAS", "VDDA", "dbp", "sbp", "dcp", "scp", "dca", "sca",
               "dcn", "scn", "PON", "PONB", "VGEN", "VGENB"]

ports, devices = flatten(SOURCES, "wk_bias")
by_name = {device.name: device for device in devices}
placed = [name for _, rows, *_ in GROUPS for row in rows for name in row]
placed += CAPACITORS
unplaced = sorted(set(by_name) - set(placed))
unknown = sorted(set(placed) - set(by_name))
twice = sorted({name for name in placed if placed.count(name) > 1})
if unplaced or unknown or twice:
    raise RuntimeError(f"wk_bias placement: not placed {unplaced}, not in the netlist {unknown}, placed twice {twice}")

block = Block("wk_bias")


def switching(net):
    return net in SWITCH_GATES or net in SWITCHED


def between(previous, net):
    """What lies between two neighbouring tracks or trunks: a shield, an empty place, or nothing."""
    if previous in QUIET or net in QUIET or (previous in SWITCH_GATES and net in SWITCH_GATES):
        return []
    if switching(previous) != switching(net):
        return [Shield(SHIELD_NET)]
    return [None]


def shielded(nets, ends=False):
    """Nets with shields or empty places between neighbours, and a shield after a switching net at the end."""
    result = []
    for net in nets:
        if result:
            result += between(result[-1], net)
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
            drain, gate, source = device.terminals(kind, body)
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


# groups stacked
groups = []
y = 0
for kind, rows, body, long in GROUPS:
    placed_group = group(kind, 0, y, rows, body)
    x_end, y = placed_group.plan()
    y += 3.0
    groups.append((placed_group, body, x_end, long))

sides = [by_name[name].size("w") for name in CAPACITORS]
narrow = [x_end for _, _, x_end, long in groups if not long]
x_trunks = max(narrow + [max(sides) + 12.0]) + 1.5
nets = list(dict.fromkeys(TRUNK_ORDER + [net for device in devices for net in device.nets]))
# trunks at 0.9 um, the pitch at which the bias lines' couplings were measured (note wk_bias-switching-tracks)
used = [net for net in nets if any(net in device.nets for device in devices)]
trunks(block, [Shield(SHIELD_NET)] + shielded(used, ends=True), x_trunks, pitch=0.9)

for placed_group, body, *_ in groups:
    placed_group.draw(body)

# kick plates stacked below the keep-alives, near the lines' devices, so that the bias lines' trunks stay short
y = -3.0
for name, side in zip(CAPACITORS, sides):
    top_net, bottom_net = by_name[name].nets
    y -= max(side, 3.5)
    mim(block, 0.6, y, side, top_net, bottom_net)
    y -= 3.0

for channel in block.tracks:
    channel.draw()
draw_shields(block)
draw_trunks(block, ports)

os.makedirs("build/gds", exist_ok=True)
write(block, "build/gds/wk_bias.gds")
