"""Latch-up tie distance and wide-line spacing of a drawn SG13G2 cell, counted on its GDS."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nsd_block": (7, 21), "nwell": (31, 0), "pwell_block": (46, 21),
    "metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
    "topmetal2": (134, 0),
}

TIE_REACH = 20.0
DISC_SIDES = 64

# name, layers, line wider than (um), parallel run above (um), least space (um)
WIDE_SPACING = [
    ("m1_e", ["metal1"], 0.3, 1.0, 0.22),
    ("m1_f", ["metal1"], 10.0, 10.0, 0.6),
    ("mn_e", ["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    ("mn_f", ["metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.6),
    ("tm2_br", ["topmetal2"], 5.0, 50.0, 5.0),
]

RULES = ["lu_b"] + [name for name, *_ in WIDE_SPACING]


class RuleError(Exception):
    pass


def load(path):
    """The layout and its single top cell; a missing, unreadable or empty file raises RuleError."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise RuleError(f"{path}: unreadable ({exc})") from exc
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def disc(radius, dbu):
    """A polygon inscribed in a circle, so a reach measured with it errs short."""
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(db.Point(round(radius / dbu * math.cos(angle)), round(radius / dbu * math.sin(angle))))
    return db.Polygon(points)


def latch_up_misses(layout, top):
    """N+ active outside every well that lies farther than TIE_REACH from a substrate tie, as merged areas."""
    activ = region(layout, top, "activ")
    well = region(layout, top, "nwell") + region(layout, top, "pwell_block")
    nplus = (activ - region(layout, top, "psd") - region(layout, top, "nsd_block")) - well
    ties = (activ & region(layout, top, "psd")) - well
    if nplus.is_empty():
        return db.Region()
    reach = db.Region()
    if not ties.is_empty():
        reach = ties.minkowski_sum(disc(TIE_REACH, layout.dbu))
        reach.merge()
    misses = nplus - reach
    misses.merge()
    return misses


def wide_spacing_misses(layout, top, layers, width, run, space):
    """Edge pairs closer than space beside a part wider than width, over a projected run above run."""
    pairs = db.EdgePairs()
    units = round(1 / layout.dbu)
    half = round(width / 2 * units)
    for name in layers:
        metal = region(layout, top, name)
        if metal.is_empty():
            continue
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs += metal.separation_check(
            wide, round(space * units), False, db.Metrics.Euclidian, None, round(run * units) + 1, None)
    return pairs


def count(path):
    """Violation count of every rule in RULES for the GDS at path."""
    return measure(path, *load(path))


def measure(path, layout, top):
    for name in ("activ", "metal1"):
        if region(layout, top, name).is_empty():
            raise RuleError(f"{path}: nothing drawn on {name}, so the rules cannot be measured")
    counts = {"lu_b": latch_up_misses(layout, top).count()}
    for name, layers, width, run, space in WIDE_SPACING:
        counts[name] = wide_spacing_misses(layout, top, layers, width, run, space).count()
    missing = [rule for rule in RULES if rule not in counts]
    if missing:
        raise RuleError(f"{path}: no count for {', '.join(missing)}")
    return counts


def extracted_cells(path):
    """Subcircuits that an extracted netlist defines."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    names = [line.split()[1] for line in path.read_text().splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if not names:
        raise RuleError(f"{path}: defines no subcircuit")
    return names


def main(argv):
    arguments = argparse.ArgumentParser(prog="python3 -m measure.layout_rules")
    arguments.add_argument("gds")
    arguments.add_argument("--netlist", help="the cell's extracted netlist, whose subcircuit the GDS must hold")
    options = arguments.parse_args(argv)
    try:
        layout, top = load(options.gds)
        counts = measure(options.gds, layout, top)
        if options.netlist:
            if top.name not in extracted_cells(options.netlist):
                raise RuleError(f"{options.gds}: top cell {top.name} is not the cell extracted in {options.netlist}")
    except RuleError as exc:
        print(f"layout_rules: {exc}", file=sys.stderr)
        return 1
    for rule in RULES:
        print(f"{rule} = {counts[rule]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
