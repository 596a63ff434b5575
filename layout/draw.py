import pya

UM = 1000

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "metal4_pin": (50, 2), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "substrate": (40, 0), "nbulay": (32, 0),
}

VIA = 0.19
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 1.6


def box(x0, y0, x1, y1):
    return pya.Box(round(min(x0, x1) * UM), round(min(y0, y1) * UM), round(max(x0, x1) * UM), round(max(y0, y1) * UM))


class Block:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.cells = {}
        self.tracks = []
        self.trunks = {}
        self.taps = {}
        self.shields = {}

    def rect(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(box(x0, y0, x1, y1))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"no PCell {name} {params}")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, rotate=0):
        transform = pya.Trans(rotate, False, round(x * UM), round(y * UM))
        self.top.insert(pya.CellInstArray(cell.cell_index(), transform))

    # vias, each a single cut with square pads
    def via(self, kind, x, y):
        lower, cut, upper = {
            1: ("metal1", "via1", "metal2"), 2: ("metal2", "via2", "metal3"),
            3: ("metal3", "via3", "metal4"), 4: ("metal4", "via4", "metal5"),
        }[kind]
        half = VIA / 2
        self.rect(cut, x - half, y - half, x + half, y + half)

        # pads long enough for the minimum metal area, lying along metal3 tracks and across the others
        for layer in (lower, upper):
            across, along = (0.25, 0.15) if layer == "metal3" else (0.15, 0.25)
            self.rect(layer, x - across, y - along, x + across, y + along)

    # a metal2 stub from a terminal to a metal3 track of its net
    def stub(self, net, x, y_from, channel):
        y_track = channel.track(net)
        self.via(1, x, y_from)
        self.rect("metal2", x - 0.15, min(y_from, y_track) - 0.15, x + 0.15, max(y_from, y_track) + 0.15)
        self.via(2, x, y_track)
        channel.touch(net, x)

    def trunk_x(self, net):
        return self.trunks[net]

    # a metal3 to metal4 via on a trunk, which sets how far the trunk runs
    def tap(self, net, y):
        self.via(3, self.trunks[net], y)
        self.taps.setdefault(net, []).append(y)

    # shield trunks, by x, each a trunk of its own joined to its net by a bus at each end of the column
    def shield_trunk(self, low, high):
        """The first shield trunk between low and high, or the nearest one outside them."""
        inside = [x for x in self.shields if low + 0.2 <= x <= high - 0.2]
        if inside:
            return inside[0]
        return min(self.shields, key=lambda x: min(abs(x - low), abs(x - high)))

    def tap_at(self, x, y):
        self.via(3, x, y)
        self.shields[x].append(y)


class Channel:
    """Horizontal metal3 tracks, one a net, that run to the net's trunk."""

    def __init__(self, block, y0, nets, direction=1):
        self.block = block
        self.nets = list(nets)
        self.y = {net: y0 + direction * index * TRACK_PITCH for index, net in enumerate(self.nets)}
        self.span = {}
        block.tracks.append(self)

    def track(self, net):
        return self.y[net]

    def touch(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self):
        block = self.block
        extents = {}
        for net, (low, high) in self.span.items():
            y = self.y[net]
            if net not in block.trunks:
                # a net with no trunk joins its terminals on this track alone
                extents[net] = (low - 0.15, high + 0.15)
                block.rect("metal3", extents[net][0], y - TRACK_WIDTH / 2, extents[net][1], y + TRACK_WIDTH / 2)
                continue
            x_trunk = block.trunk_x(net)
            # a row wider than the trunk column runs under it, so its tracks may meet their trunk from either side
            extents[net] = (min(low - 0.15, x_trunk - 0.2), max(high + 0.15, x_trunk + 0.2))
            block.rect("metal3", extents[net][0], y - TRACK_WIDTH / 2, extents[net][1], y + TRACK_WIDTH / 2)
            block.tap(net, y)

        # a shield track runs as far as the tracks beside it and meets a shield trunk on the way
        for index, key in enumerate(self.nets):
            if not isinstance(key, Shield):
                continue
            beside = [extents[net] for net in self.nets[max(index - 1, 0):index + 2] if net in extents]
            if not beside:
                continue
            low, high = min(low for low, _ in beside), max(high for _, high in beside)
            x_tap = block.shield_trunk(low, high)
            block.rect("metal3", min(low, x_tap - 0.2), self.y[key] - TRACK_WIDTH / 2, max(high, x_tap + 0.2), self.y[key] + TRACK_WIDTH / 2)
            block.tap_at(x_tap, self.y[key])


class Shield:
    """A quiet track or trunk between two nets that must not see each other; each one is its own key."""

    def __init__(self, net):
        self.net = net

    def __repr__(self):
        return f"Shield({self.net})"


def mos_geometry(cell, layers):
    """Where the PCell put its active, gate and contact strips; narrow devices get wider contact ends."""
    def extent(name):
        return pya.Region(cell.begin_shapes_rec(layers[name])).bbox()

    active = extent("activ")
    gate = extent("gatpoly")
    strips = sorted(pya.Region(cell.begin_shapes_rec(layers["metal1"])).merged().each(), key=lambda shape: shape.bbox().left)
    return {
        "active": active.width() / UM,
        "top": active.top / UM,
        "left": strips[0].bbox().center().x / UM,
        "right": strips[-1].bbox().center().x / UM,
        "gate": (gate.left / UM, gate.right / UM),
    }


class Row:
    """MOS instances side by side, drains and sources wired up, gates wired down."""

    def __init__(self, block, kind, x0, y0, gap=1.0):
        self.block = block
        self.kind = kind
        self.x0 = x0
        self.y0 = y0
        self.gap = gap
        self.devices = []

    def add(self, left, gate, right, w, l):
        self.devices.append((left, gate, right, w, l))

    def cell(self, w, l):
        return self.block.pcell("nmosHV" if self.kind == "n" else "pmosHV", w=f"{w}u", l=f"{l}u", ng=1)

    def geometry(self, w, l):
        return mos_geometry(self.cell(w, l), self.block.layers)

    def width(self):
        return sum(self.geometry(w, l)["active"] for *_, w, l in self.devices) + (len(self.devices) - 1) * self.gap

    def height(self):
        return max(self.geometry(w, l)["top"] for *_, w, l in self.devices)

    def draw(self, sd_channel, gate_channel):
        block = self.block
        x = self.x0
        y = self.y0
        for left, gate, right, w, l in self.devices:
            geometry = self.geometry(w, l)
            block.place(self.cell(w, l), x, y)
            top = geometry["top"]
            for net, x_strip in ((left, x + geometry["left"]), (right, x + geometry["right"])):
                y_via = y + top + 0.3
                block.rect("metal1", x_strip - 0.08, y + top - 0.1, x_strip + 0.08, y_via)
                block.stub(net, x_strip, y_via, sd_channel)
            gate_x0, gate_x1 = x + geometry["gate"][0], x + geometry["gate"][1]
            x_gate = (gate_x0 + gate_x1) / 2
            block.rect("gatpoly", gate_x0, y - 0.65, gate_x1, y)
            block.rect("cont", x_gate - 0.08, y - 0.55, x_gate + 0.08, y - 0.39)
            block.rect("metal1", x_gate - 0.15, y - 0.62, x_gate + 0.15, y - 0.32)
            block.stub(gate, x_gate, y - 0.47, gate_channel)
            x += geometry["active"] + self.gap
        return x - self.gap


def tap_ring(block, x0, y0, x1, y1, net, kind="p"):
    """A substrate or well tie ring from the kit's tap cells, joined to its trunk by a metal3 strap along the top."""
    name = "ptap1" if kind == "p" else "ntap1"
    width = 0.78 if kind == "p" else 1.0
    horizontal = block.pcell(name, w=f"{round(x1 - x0, 2)}u", l=f"{width}u")
    # the sides stop 0.4 um short of the top and bottom pieces, whose contacts would otherwise come closer
    # than the contact space (Cnt.b) for some heights; metal1 joins them
    vertical = block.pcell(name, w=f"{round(y1 - y0 - 2 * width - 0.8, 2)}u", l=f"{width}u")
    block.place(horizontal, x0, y0)
    block.place(horizontal, x0, y1 - width)
    block.place(vertical, x0 + width, y0 + width + 0.4, rotate=1)
    block.place(vertical, x1, y0 + width + 0.4, rotate=1)
    edge = 0.09 if kind == "p" else 0.03
    for x_side in (x0, x1 - width):
        block.rect("metal1", x_side + edge, y0 + edge, x_side + width - edge, y1 - edge)

    # strap from the top side to the trunk, starting at the ring's far end so that it covers the whole side
    y = y1 - width / 2
    x_trunk = block.trunk_x(net)
    start, step = (x0, 1) if x_trunk > x0 else (x1, -1)
    for index in range(4):
        block.via(1, start + step * (1.0 + index), y)
        block.via(2, start + step * (1.0 + index), y)
    block.rect("metal3", start + step * 0.85, y - 0.15, x_trunk + step * 0.2, y + 0.15)
    block.tap(net, y)


def trunks(block, nets, x0, pitch=TRUNK_PITCH):
    """Trunks side by side; a Shield in the list is a quiet trunk of its net, and None an empty place."""
    for index, net in enumerate(nets):
        if isinstance(net, Shield):
            block.shields[x0 + index * pitch] = []
            block.shield_net = net.net
        elif net is not None:
            block.trunks[net] = x0 + index * pitch


def draw_shields(block):
    """Each shield trunk runs the column's whole height, joined at both ends by a metal3 bus to its net's trunk."""
    if not block.shields:
        return
    every = [y for ys in block.taps.values() for y in ys] + [y for ys in block.shields.values() for y in ys]
    net = block.shield_net
    x_low = min(list(block.shields) + [block.trunk_x(net)])
    x_high = max(list(block.shields) + [block.trunk_x(net)])
    for y in (min(every) - 1.0, max(every) + 1.0):
        block.rect("metal3", x_low - 0.2, y - TRACK_WIDTH / 2, x_high + 0.2, y + TRACK_WIDTH / 2)
        for x in block.shields:
            block.tap_at(x, y)
        block.tap(net, y)
    for x, ys in block.shields.items():
        block.rect("metal4", x - TRUNK_WIDTH / 2, min(ys) - 0.3, x + TRUNK_WIDTH / 2, max(ys) + 0.3)


def draw_trunks(block, ports):
    """Each trunk runs only between its own vias, and a port is labelled at its trunk's top."""
    for net, x in block.trunks.items():
        low, high = min(block.taps[net]) - 0.3, max(block.taps[net]) + 0.3
        if net in ports:
            high += 1.5
            block.rect("metal4_pin", x - TRUNK_WIDTH / 2, high - 1.0, x + TRUNK_WIDTH / 2, high)
            block.top.shapes(block.layers["metal4_pin"]).insert(pya.Text(net, pya.Trans(round(x * UM), round((high - 0.5) * UM))))
        block.rect("metal4", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)


def mim(block, x0, y0, side, top_net, bottom_net):
    """cap_cmim with its bottom plate on one trunk and its top plate brought out on metal3 to another."""
    cell = block.pcell("cmim", w=f"{side}u", l=f"{side}u")
    block.place(cell, x0, y0)

    # top plate out to a metal5 island on the right
    x_island = x0 + side + 0.6 + 1.0
    # from the corner of the PCell's own plate, so that a small cap's plate and the strap make one rectangle (TM1.a)
    block.rect("topmetal1", x0 + 0.27, y0 + 0.27, x_island + 2.0, y0 + 2.3)
    block.rect("metal5", x_island, y0 + 0.5, x_island + 2.0, y0 + 2.1)
    block.rect("topvia1", x_island + 0.79, y0 + 1.09, x_island + 1.21, y0 + 1.51)
    xv = x_island + 1.0
    yv = y0 + 3.2
    block.rect("metal5", xv - 0.3, y0 + 0.5, xv + 0.3, yv + 0.3)
    block.via(4, xv, yv)
    block.via(3, xv, yv)
    x_trunk = block.trunk_x(top_net)
    block.rect("metal3", xv - 0.15, yv - 0.15, x_trunk + 0.2, yv + 0.15)
    block.tap(top_net, yv)

    # bottom plate tab down to its trunk
    yb = y0 - 1.2
    x_bottom = block.trunk_x(bottom_net)
    block.rect("metal5", x0 - 0.6, yb - 0.3, x0 + side / 2, y0)
    block.via(4, x0, yb)
    block.via(3, x0, yb)
    block.rect("metal3", x0 - 0.15, yb - 0.15, x_bottom + 0.2, yb + 0.15)
    block.tap(bottom_net, yb)


def write(block, path):
    block.layout.write(path)


class Group:
    """Rows of one device type inside a tie ring, each row with its gate channel below and its drain channel above."""

    def __init__(self, block, kind, x0, y0, row_ties=None):
        self.block = block
        self.kind = kind
        self.x0 = x0
        self.y0 = y0
        self.rows = []
        self.row_ties = kind == "n" if row_ties is None else row_ties
        self.tie_width = 0.78 if kind == "n" else 1.0

    def row(self, gate_nets, sd_nets, gap=1.0):
        row = Row(self.block, self.kind, self.x0 + 2.0, 0, gap)
        self.rows.append((row, gate_nets, sd_nets))
        return row

    def plan(self):
        y = self.y0 + 0.5 + 1.0
        self.placed = []
        self.straps = []
        for index, (row, gate_nets, sd_nets) in enumerate(self.rows):
            # a tie between rows keeps every n+ area within 20 um of a substrate tie (LU.b), or p+ of a well tie (LU.a)
            if index and self.row_ties:
                self.straps.append(y - 0.2)
                y += self.tie_width - 0.2 + 1.0
            y_gate_low = y
            y_row = y + (len(gate_nets) - 1) * TRACK_PITCH + 1.3
            row.y0 = y_row
            y_sd = y_row + row.height() + 0.9
            self.placed.append((row, y_row - 1.3, y_sd, gate_nets, sd_nets))
            y = y_sd + (len(sd_nets) - 1) * TRACK_PITCH + 1.2
        self.y1 = y - 1.2 + 1.0 + 0.5
        self.x1 = self.x0 + 4.0 + max(row.width() for row, *_ in self.rows)
        return self.x1, self.y1

    def draw(self, tie_net):
        block = self.block
        for row, y_gate, y_sd, gate_nets, sd_nets in self.placed:
            gate_channel = Channel(block, y_gate, gate_nets, -1)
            sd_channel = Channel(block, y_sd, sd_nets, 1)
            x_end = row.draw(sd_channel, gate_channel)
            margin = 0.5 if self.kind == "n" else 0.62
            block.rect("tgo", row.x0 - margin, row.y0 - 0.52 - (0.1 if self.kind == "p" else 0),
                       x_end + margin, row.y0 + row.height() + 0.52 + (0.1 if self.kind == "p" else 0))
        if self.kind == "p":
            block.rect("nwell", self.x0 - 0.5, self.y0 - 0.5, self.x1 + 0.5, self.y1 + 0.5)
        for y in self.straps:
            inset = self.tie_width + 0.4
            name = "ptap1" if self.kind == "n" else "ntap1"
            block.place(block.pcell(name, w=f"{round(self.x1 - self.x0 - 2 * inset, 2)}u", l=f"{self.tie_width}u"), self.x0 + inset, y)
            block.rect("metal1", self.x0 + 0.5, y + 0.2, self.x1 - 0.5, y + self.tie_width - 0.2)
        tap_ring(block, self.x0, self.y0, self.x1, self.y1, tie_net, "p" if self.kind == "n" else "n")


def rppd(block, x0, y0, w, l, bottom_net, top_net, kind="rppd"):
    """An upright rppd or rhigh with each end brought to its trunk on metal3."""
    cell = block.pcell(kind, w=f"{w}u", l=f"{l}u")
    block.place(cell, x0, y0)
    x = x0 + w / 2
    for net, y in ((bottom_net, y0 - 0.28), (top_net, y0 + l + 0.28)):
        block.via(1, x, y)
        block.via(2, x, y)
        x_trunk = block.trunk_x(net)
        block.rect("metal3", x - 0.15, y - 0.15, x_trunk + 0.2, y + 0.15)
        block.tap(net, y)
