import argparse
import math
import sys

import klayout.db as db

# LAYERS
ACTIV, NWELL, PSD = (1, 0), (31, 0), (14, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# (layer, wider than, run above, space) in um
WIDE_SPACING = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for _name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_SPACING += [(_name, 0.39, 1.0, 0.24), (_name, 10.0, 10.0, 0.6)]
WIDE_SPACING.append(("TopMetal2", 5.0, 50.0, 5.0))
TIE_REACH = 20.0


class RuleError(Exception):
    pass


def region(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def far_from_ties(layout, cell, reach=TIE_REACH):
    """N+ active outside any well that lies farther than `reach` from every substrate tie.

    The ties are grown by a polygon inscribed in the circle of radius `reach`, so the
    measure errs on the strict side by at most 0.5%."""
    activ = region(layout, cell, ACTIV)
    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    n_active = activ - nwell - psd
    ties = (activ & psd) - nwell
    dbu = layout.dbu
    sides = 64
    radius = reach / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                  round(radius * math.sin(2 * math.pi * k / sides)))
                         for k in range(sides)])
    covered = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    return n_active - covered


def wide_spacing_errors(layout, cell, rules=WIDE_SPACING):
    """Edge pairs closer than the wide-line space, per rule, between a wide part of a line
    and any other line of the same layer."""
    dbu = layout.dbu
    found = {}
    for name, width, run, space in rules:
        metal = region(layout, cell, METALS[name])
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        count = 0
        for polygon in wide.each():
            part = db.Region(polygon)
            others = metal - metal.interacting(part)
            pairs = part.separation_check(others, round(space / dbu), False, db.Metrics.Projection,
                                          None, round(run / dbu) + 1, None)
            count += pairs.count()
        found[(name, width, run, space)] = count
    return found


def subckt_name(path):
    """The first subcircuit of a netlist, so that the layout measured is the one extracted."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}")
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            return words[1]
    raise RuleError(f"{path}: no subcircuit")


def measure(path, top=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    cells = [layout.cell(top)] if top else list(layout.top_cells())
    if len(cells) != 1 or cells[0] is None:
        raise RuleError(f"{path}: expected one top cell" + (f" named {top}" if top else ""))
    cell = cells[0]
    if region(layout, cell, ACTIV).is_empty():
        raise RuleError(f"{path}: no active area to measure")
    far = far_from_ties(layout, cell)
    spacing = wide_spacing_errors(layout, cell)
    return far, spacing


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch-up tie reach and wide-line spacing")
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--netlist", help="an extracted netlist whose subcircuit names the top cell")
    arguments = parser.parse_args(argv)
    try:
        top = arguments.top or (subckt_name(arguments.netlist) if arguments.netlist else None)
        far, spacing = measure(arguments.gds, top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for box in list(far.each())[:10]:
        bbox = box.bbox()
        print(f"beyond tie reach: ({bbox.left / 1000:.2f}, {bbox.bottom / 1000:.2f}) "
              f"to ({bbox.right / 1000:.2f}, {bbox.top / 1000:.2f})")
    for (name, width, run, space), count in spacing.items():
        if count:
            print(f"{name} wider than {width} um, run above {run} um: {count} spaces under {space} um")
    print(f"tie_reach_area_um2 = {far.area() * 1e-6:.4f}")
    print(f"wide_space_errors = {sum(spacing.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
