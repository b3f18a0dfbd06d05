import argparse
import json
import math
import os
import pathlib
import re
import sys
from collections import defaultdict

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

ROOT = pathlib.Path(__file__).resolve().parent.parent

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


# CURRENT DENSITY
# Process specification, maximum current densities (11 years at 105 C), and the sheet and via
# resistances that share the current between parallel paths. A line up to the narrow width
# may carry the narrow current, a wider one its density times its width.
LEVELS = {1: ("Metal1", (8, 0)), 2: ("Metal2", (10, 0)), 3: ("Metal3", (30, 0)), 4: ("Metal4", (50, 0)),
          5: ("Metal5", (67, 0)), 6: ("TopMetal1", (126, 0)), 7: ("TopMetal2", (134, 0))}
VIAS = {1: ("Via1", (19, 0)), 2: ("Via2", (29, 0)), 3: ("Via3", (49, 0)), 4: ("Via4", (66, 0)),
        5: ("TopVia1", (125, 0)), 6: ("TopVia2", (133, 0))}
LINE_LIMIT = {1: (0.36, 0.36, 1.0), 2: (0.3, 0.6, 2.0), 3: (0.3, 0.6, 2.0), 4: (0.3, 0.6, 2.0),
              5: (0.3, 0.6, 2.0), 6: (0.0, 0.0, 15.0), 7: (0.0, 0.0, 16.0)}  # um, mA, mA/um
VIA_LIMIT = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 1.4, 6: 10.0}  # mA a via
SHEET_OHM = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018, 7: 0.011}
VIA_OHM = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2, 6: 1.1}
TEXT_DATATYPES = (0, 2, 25)

# A terminal must be drawn when it carries more than this in either enable state.
CARRIES_A = 1e-6
# Long pieces are cut into lengths of about this many widths, so that a strap fed along its
# length shows its current growing toward its outlet.
CHUNK_WIDTHS = 2.0
MAX_CHUNKS = 400


def line_limit_ma(level, width):
    narrow, current, density = LINE_LIMIT[level]
    return current if width <= narrow else density * width


class Conductors:
    """Metal of every level cut into boxes, joined by shared edges and via clusters."""

    def __init__(self, layout, cell):
        dbu = layout.dbu
        self.dbu = dbu
        self.boxes = []  # (level, left, bottom, right, top) in um
        self.origin = []  # index of the undivided piece
        self.grid = defaultdict(list)
        self.inexact = 0
        origins = 0
        for level, (_, spec) in LEVELS.items():
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for polygon in db.Region(cell.begin_shapes_rec(index)).merged().each():
                for part in polygon.decompose_convex(db.Polygon.PO_any):
                    if not part.is_box():
                        self.inexact += 1
                    box = part.bbox()
                    self._add(level, box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu, origins)
                    origins += 1
        self.origins = origins
        self._cuts()
        self._vias(layout, cell)
        self._labels(layout, cell)

    def _add(self, level, left, bottom, right, top, origin):
        width, height = right - left, top - bottom
        short, long = sorted((width, height))
        count = max(1, min(MAX_CHUNKS, int(long / (CHUNK_WIDTHS * short)) if short > 0 else 1))
        for k in range(count):
            if width >= height:
                box = (level, left + width * k / count, bottom, left + width * (k + 1) / count, top)
            else:
                box = (level, left, bottom + height * k / count, right, bottom + height * (k + 1) / count)
            if k == count - 1:
                box = (level, box[1], box[2], right, top) if width >= height else (level, left, box[2], right, top)
            self.boxes.append(box)
            self.origin.append(origin)
            for key in self._keys(level, box[1:]):
                self.grid[key].append(len(self.boxes) - 1)

    @staticmethod
    def _keys(level, box, step=5.0):
        for i in range(math.floor(box[0] / step), math.floor(box[2] / step) + 1):
            for j in range(math.floor(box[1] / step), math.floor(box[3] / step) + 1):
                yield (level, i, j)

    def find(self, level, box, touch=False):
        """Pieces of `level` overlapping the box (or touching it), with the overlap area."""
        found = {}
        eps = 1e-6
        for key in self._keys(level, box):
            for index in self.grid.get(key, ()):
                if index in found:
                    continue
                _, x1, y1, x2, y2 = self.boxes[index]
                dx = min(x2, box[2]) - max(x1, box[0])
                dy = min(y2, box[3]) - max(y1, box[1])
                if (dx > eps and dy > eps) or (touch and dx > -eps and dy > -eps):
                    found[index] = max(dx, 0.0) * max(dy, 0.0)
        return found

    def _cuts(self):
        """Shared edges between pieces of one level: (a, b, length, axis, side of a, side of b)."""
        edges = defaultdict(list)
        for index, (level, x1, y1, x2, y2) in enumerate(self.boxes):
            edges[(level, "x", round(x1, 4))].append((y1, y2, index, "left"))
            edges[(level, "x", round(x2, 4))].append((y1, y2, index, "right"))
            edges[(level, "y", round(y1, 4))].append((x1, x2, index, "bottom"))
            edges[(level, "y", round(y2, 4))].append((x1, x2, index, "top"))
        self.cuts = []
        for (_, axis, _), items in edges.items():
            low_side = "right" if axis == "x" else "top"
            high_side = "left" if axis == "x" else "bottom"
            lows = sorted(item for item in items if item[3] == low_side)
            highs = sorted(item for item in items if item[3] == high_side)
            for a1, a2, a, _ in lows:
                for b1, b2, b, _ in highs:
                    if b1 >= a2:
                        break
                    length = min(a2, b2) - max(a1, b1)
                    if length > 1e-6:
                        self.cuts.append((a, b, length, low_side, high_side))

    def _vias(self, layout, cell):
        """Via clusters, one for each pair of pieces that vias join: {(a, b, level): count}."""
        self.vias = defaultdict(int)
        self.stray_vias = 0
        for level, (_, spec) in VIAS.items():
            index = layout.find_layer(*spec)
            if index is None:
                continue
            for polygon in db.Region(cell.begin_shapes_rec(index)).each():
                box = polygon.bbox()
                middle = ((box.left + box.right) / 2 * self.dbu, (box.bottom + box.top) / 2 * self.dbu)
                point = (middle[0], middle[1], middle[0], middle[1])
                lower = self.find(level, point, touch=True)
                upper = self.find(level + 1, point, touch=True)
                if not lower or not upper:
                    self.stray_vias += 1
                    continue
                self.vias[(min(lower), min(upper), level)] += 1

    def _labels(self, layout, cell):
        self.labels = defaultdict(set)  # text -> pieces
        for level, (_, (number, _)) in LEVELS.items():
            for datatype in TEXT_DATATYPES:
                index = layout.find_layer(number, datatype)
                if index is None:
                    continue
                for shape in cell.shapes(index).each():
                    if not shape.is_text():
                        continue
                    x, y = shape.text.x * self.dbu, shape.text.y * self.dbu
                    self.labels[shape.text.string].update(self.find(level, (x, y, x, y), touch=True))

    def components(self):
        parent = list(range(len(self.boxes)))

        def root(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        for a, b, *_ in self.cuts:
            parent[root(a)] = root(b)
        for a, b, _ in self.vias:
            parent[root(a)] = root(b)
        return [root(i) for i in range(len(self.boxes))]

    def place(self, index):
        level, x1, y1, x2, y2 = self.boxes[index]
        return f"{LEVELS[level][0]} ({x1:.2f}, {y1:.2f}) to ({x2:.2f}, {y2:.2f})"


def flatten_devices(path, top="vco_core"):
    """Current-carrying devices of a schematic, flattened: {path: (kind, {terminal: net})}.

    MOS terminals are d and s, resistor terminals 1 and 2 in node order; nets inside a
    subcircuit are named INSTANCE_NET as the extraction names them."""
    subckts = read_spice(path)
    if top not in subckts:
        raise RuleError(f"{path}: no subcircuit {top}")
    devices = {}

    def walk(name, prefix, mapping):
        ports, body = subckts[name]
        for instance, nodes, model in body:
            nets = [mapping.get(node, (prefix.replace(".", "_").lower() + "_" if prefix else "") + node)
                    for node in nodes]
            path_here = f"{prefix}.{instance}" if prefix else instance
            kind = device_kind(model)
            if kind == "mos":
                devices[path_here] = (kind, {"d": nets[0], "s": nets[2]})
            elif kind == "res":
                devices[path_here] = (kind, {"1": nets[0], "2": nets[1]})
            elif model in subckts:
                walk(model, path_here, dict(zip(subckts[model][0], nets)))

    walk(top, "", {port: port for port in subckts[top][0]})
    return subckts[top][0], devices


def device_kind(model):
    model = model.lower()
    if re.fullmatch(r"sg13_(lv|hv)_[np]mos", model):
        return "mos"
    if model in ("rppd", "rhigh", "rsil"):
        return "res"
    return None


def read_spice(path):
    """{subckt: (ports, [(instance, nodes, model)])} from a SPICE file, X instances only."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}")
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts, body = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            body = []
            subckts[words[1]] = (words[2:], body)
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None and words[0][0] in "Xx":
            plain = [word for word in words[1:] if "=" not in word]
            body.append((words[0], plain[:-1], plain[-1]))
    return subckts


def sensed_schematic(path):
    """The schematic with a 0 V source in series with every MOS drain and source and every
    resistor end, named vem_<device>_<terminal>, so that an operating point reads each
    terminal's current (positive into the device)."""
    out = []
    subckts = read_spice(path)
    positions = {"mos": (0, 2), "res": (0, 1)}
    for raw in open(path).read().splitlines():
        words = raw.split(";")[0].split()
        if words and words[0][0] in "Xx" and not raw.lstrip().startswith("+"):
            plain = [word for word in words[1:] if "=" not in word]
            kind = device_kind(plain[-1])
            if kind:
                names = ("d", "s") if kind == "mos" else ("1", "2")
                nodes = list(words)
                for position, name in zip(positions[kind], names):
                    node = nodes[1 + position]
                    inner = f"em_{words[0]}_{name}".lower()
                    nodes[1 + position] = inner
                    out.append(f"Vem_{words[0]}_{name} {node} {inner} 0")
                out.append(" ".join(nodes))
                continue
        out.append(raw)
    del subckts
    return "\n".join(out) + "\n"


def op_deck(header, sensed, enable):
    """Operating point of the core with bias, coil and loads on band 7, as the headroom bench runs it."""
    cells = "\n".join(f".include {ROOT}/cells/{name}.spice"
                      for name in ("bias", "cml_buffer", "cml_div2_first", "peak_detector"))
    return f"""core operating point for the current-density measure, band 7, en {enable}
{header.strip()}
.include {sensed}
{cells}
.include {ROOT}/circuit/oditankvco.spice

Vdd vdd 0 {{vdd}}
Ibias vdd ibias 50u
Ven en 0 {"{vdd}" if enable == "high" else "0"}
Vtune vtune 0 0.6
Vb2 band2 0 {{vdd}}
Vb1 band1 0 {{vdd}}
Vb0 band0 0 {{vdd}}
Vtm tm_en 0 0
.include {ROOT}/benches/front_loads.inc

.control
set num_threads=1
op
print all > em_op.txt
.endc
.end
"""


def read_op(text, devices):
    """Terminal currents in A from ngspice's `print all` of the sensed core."""
    lookup = {}
    for path, (kind, terminals) in devices.items():
        parts = path.split(".")
        for name in terminals:
            vector = ".".join(["v", "xfront", "xcore"] + parts[:-1] + [f"vem_{parts[-1]}_{name}"]).lower()
            lookup[vector + "#branch"] = (path, name)
    currents = defaultdict(dict)
    for line in text.splitlines():
        match = re.match(r"\s*(\S+#branch)\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in lookup:
            path, name = lookup[match.group(1).lower()]
            currents[path][name] = float(match.group(2))
    missing = [f"{p}.{n}" for p, (_, t) in devices.items() for n in t if n not in currents.get(p, {})]
    if missing:
        raise RuleError(f"the operating point gave no current for {', '.join(missing[:5])}")
    return dict(currents)


def operating_currents(schematic, folder):
    """Terminal currents at the corner of $SIGNOFF_HEADER, en high and en low."""
    sys.path.insert(0, str(ROOT))
    from benches import ngjob
    header_path = os.environ.get("SIGNOFF_HEADER")
    if not header_path or not os.path.isfile(header_path):
        raise RuleError("SIGNOFF_HEADER names no file; run the current-density bench through signoff")
    header = open(header_path).read()
    _, devices = flatten_devices(schematic)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sensed = folder / "vco_core_sensed.spice"
    sensed.write_text(sensed_schematic(schematic))
    states = {}
    for enable in ("high", "low"):
        job = folder / f"op_en_{enable}"
        if job.exists():
            for item in job.iterdir():
                item.unlink()
            job.rmdir()
        try:
            status, text, _ = ngjob.run_job(job, op_deck(header, sensed, enable), ROOT, cpu_limit_s=120)
        except Exception as error:
            raise RuleError(f"operating point en {enable}: {error}")
        reason = ngjob.failure(status, text)
        if reason:
            raise RuleError(f"operating point en {enable} failed ({reason}), see {job}/ngspice.log")
        output = job / "em_op.txt"
        if not output.is_file():
            raise RuleError(f"operating point en {enable} wrote no currents, see {job}/ngspice.log")
        states[f"en {enable}"] = read_op(output.read_text(), devices)
    check_balance(states)
    return states


def check_balance(states):
    """The running core must sit at its balance point: the pair shares the tail current."""
    high = states["en high"]
    tail = abs(high["XMTAIL"]["d"])
    left, right = abs(high["XMP"]["d"]), abs(high["XMN"]["d"])
    if tail < 0.5e-3:
        raise RuleError(f"en high: tail carries {tail * 1e3:.3f} mA, not a running core")
    if abs(left - right) > 0.02 * (left + right):
        raise RuleError(f"en high: the pair is off balance ({left * 1e3:.3f} and {right * 1e3:.3f} mA)")
    if abs(states["en low"]["XMTAIL"]["d"]) < 0.5e-3:
        raise RuleError("en low: the tail carries no current")


class EmResult:
    def __init__(self):
        self.items = {}  # key -> (ratio, current mA, limit mA, net, kind, place, state)
        self.nets = set()
        self.checked = 0

    def add(self, key, current, limit, net, kind, place, state):
        ratio = current / limit if limit > 0 else math.inf
        if key not in self.items or ratio > self.items[key][0]:
            self.items[key] = (ratio, current, limit, net, kind, place, state)

    @property
    def violations(self):
        return sorted((item for item in self.items.values() if item[0] > 1.0), key=lambda item: -item[0])

    @property
    def worst(self):
        return max(self.items.values(), key=lambda item: item[0]) if self.items else None


def current_density(gds, terminals, states, nets, ports, top=None):
    """Current of every piece, shared edge and via cluster of every net carrying DC current.

    terminals: {device: {terminal: [[level, x1, y1, x2, y2], ...]}} in um
    states: {state: {device: {terminal: current into the device in A}}}
    nets: {device: {terminal: schematic net}}; ports: the cell's port names."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise RuleError(f"cannot read {gds}: {error}")
    cells = [layout.cell(top)] if top else list(layout.top_cells())
    if len(cells) != 1 or cells[0] is None:
        raise RuleError(f"{gds}: expected one top cell" + (f" named {top}" if top else ""))
    conductors = Conductors(layout, cells[0])
    if conductors.inexact:
        raise RuleError(f"{gds}: {conductors.inexact} metal pieces are not rectangles")
    component = conductors.components()

    # TERMINALS IN THE SHAPES
    for device, named in terminals.items():
        if device not in nets:
            raise RuleError(f"the terminal file names {device}, which the schematic does not have")
        for name, boxes in named.items():
            if name not in nets[device]:
                raise RuleError(f"the terminal file gives {device} a terminal {name}")
            for box in boxes:
                if len(box) != 5 or int(box[0]) not in LEVELS:
                    raise RuleError(f"terminal {name} of {device}: {box} is not [level, x1, y1, x2, y2]")
                if not conductors.find(int(box[0]), tuple(box[1:])):
                    raise RuleError(f"terminal {name} of {device}: its box {box[1:]} touches no "
                                    f"{LEVELS[int(box[0])][0]}")
    carrying = set()
    for currents in states.values():
        for device, values in currents.items():
            for name, value in values.items():
                if abs(value) > CARRIES_A:
                    carrying.add((device, name))
    feeds = {}  # (device, terminal) -> {piece: weight}
    for device, name in sorted(carrying):
        boxes = terminals.get(device, {}).get(name)
        if not boxes:
            raise RuleError(f"terminal {name} of {device} carries current and is not in the terminal file")
        lengths = [max(b[3] - b[1], b[4] - b[2]) for b in boxes]
        weights = {}
        for box, length in zip(boxes, lengths):
            found = conductors.find(int(box[0]), tuple(box[1:]))
            area = sum(found.values())
            for piece, overlap in found.items():
                weights[piece] = weights.get(piece, 0.0) + length / sum(lengths) * overlap / area
        feeds[(device, name)] = weights

    # NETS
    groups = defaultdict(list)
    for key, weights in feeds.items():
        roots = {component[piece] for piece in weights}
        if len(roots) > 1:
            raise RuleError(f"terminal {key[1]} of {key[0]} lands on {len(roots)} separate conductors")
        groups[roots.pop()].append(key)
    result = EmResult()
    for root, keys in groups.items():
        names = {nets[device][name] for device, name in keys}
        if len(names) > 1:
            raise RuleError(f"nets {', '.join(sorted(names))} share one conductor")
        net = names.pop()
        pins = {piece for piece in conductors.labels.get(net, ()) if component[piece] == root}
        if net in ports and not pins:
            raise RuleError(f"net {net} carries current and its conductor has no {net} label")
        members = [i for i in range(len(component)) if component[i] == root]
        result.nets.add(net)
        for state, currents in states.items():
            injection = defaultdict(float)
            for device, name in keys:
                for piece, weight in feeds[(device, name)].items():
                    injection[piece] -= 1e3 * currents[device][name] * weight  # mA into the metal
            solve_net(conductors, members, pins, injection, net, state, result)
    return result, conductors


def solve_net(conductors, members, pins, injection, net, state, result):
    position = {piece: k for k, piece in enumerate(members)}
    total = sum(injection.values())
    if not pins:
        largest = max(abs(value) for value in injection.values())
        if abs(total) > max(1e-3, 0.01 * largest):
            raise RuleError(f"{state}: net {net} has no pin and its terminals leave {total:.4f} mA "
                            "unbalanced (an open in the metal or a terminal missing)")
        pins = {max(injection, key=lambda piece: abs(injection[piece]))}

    # CONDUCTANCES
    rows, cols, values = [], [], []
    branches = []  # (a, b, conductance, kind, detail)
    for a, b, length, side_a, side_b in conductors.cuts:
        if a not in position or b not in position:
            continue
        level = conductors.boxes[a][0]
        reach = []
        for piece, side in ((a, side_a), (b, side_b)):
            _, x1, y1, x2, y2 = conductors.boxes[piece]
            along, across = ((x2 - x1) / 2, y2 - y1) if side in ("left", "right") else ((y2 - y1) / 2, x2 - x1)
            reach.append(along / min(across, max(length, 1e-3) * 4))
        resistance = SHEET_OHM[level] * sum(reach)
        branches.append((a, b, 1 / resistance, "cut", (length, side_a, side_b)))
    for (a, b, level), count in conductors.vias.items():
        if a in position and b in position:
            branches.append((a, b, count / VIA_OHM[level], "via", (level, count)))
    for a, b, conductance, *_ in branches:
        i, j = position[a], position[b]
        rows += [i, j, i, j]
        cols += [i, j, j, i]
        values += [conductance, conductance, -conductance, -conductance]
    size = len(members)
    matrix = coo_matrix((values, (rows, cols)), shape=(size, size)).tocsr()
    free = [k for k, piece in enumerate(members) if piece not in pins]
    vector = np.zeros(size)
    for piece, value in injection.items():
        vector[position[piece]] += value
    voltage = np.zeros(size)
    if free:
        reduced = matrix[free][:, free].tocsc()
        voltage[free] = spsolve(reduced, vector[free])
        if not np.all(np.isfinite(voltage)):
            raise RuleError(f"{state}: net {net} has a piece that reaches no pin")

    # CURRENTS
    through = defaultdict(float)
    sides = defaultdict(lambda: defaultdict(float))
    for a, b, conductance, kind, detail in branches:
        flow = (voltage[position[a]] - voltage[position[b]]) * conductance  # mA from a to b
        through[a] += abs(flow)
        through[b] += abs(flow)
        if kind == "cut":
            length, side_a, side_b = detail
            sides[a][side_a] += abs(flow)
            sides[b][side_b] += abs(flow)
            if conductors.origin[a] != conductors.origin[b]:
                key = ("cut", min(conductors.origin[a], conductors.origin[b]), max(conductors.origin[a], conductors.origin[b]))
                level = conductors.boxes[a][0]
                result.add(key, abs(flow), line_limit_ma(level, length), net, "edge", conductors.place(a), state)
        else:
            level, count = detail
            key = ("via", level, conductors.origin[a], conductors.origin[b])
            result.add(key, abs(flow), count * VIA_LIMIT[level], net, f"{VIAS[level][0]} x{count}",
                       conductors.place(b), state)
    residual = matrix @ voltage - vector  # current drawn out at each pin
    for piece in members:
        k = position[piece]
        outflow = residual[k] if piece in pins else 0.0
        amount = (through[piece] + abs(injection.get(piece, 0.0)) + abs(outflow)) / 2
        if amount <= 0:
            continue
        level, x1, y1, x2, y2 = conductors.boxes[piece]
        floor = 1e-3 * amount
        across = sides[piece]["left"] + sides[piece]["right"] > floor
        along = sides[piece]["bottom"] + sides[piece]["top"] > floor
        if across and not along:
            width = y2 - y1
        elif along and not across:
            width = x2 - x1
        else:
            width = min(x2 - x1, y2 - y1)
        result.add(("piece", conductors.origin[piece]), amount, line_limit_ma(level, width), net,
                   f"{width:.2f} um", conductors.place(piece), state)
    result.checked += 1


def em_report(result, shown=12):
    lines = []
    for ratio, current, limit, net, kind, place, state in result.violations[:shown]:
        lines.append(f"over: {net} {place}, {kind}, {current:.3f} mA against {limit:.3f} mA ({state})")
    worst = result.worst
    lines.append(f"em_violations = {len(result.violations)}")
    lines.append(f"em_worst_ratio = {worst[0] if worst else 0.0:.3f}")
    lines.append(f"em_nets = {len(result.nets)}")
    return lines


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


def measure_em(gds, terminals_path, schematic, folder, top=None):
    try:
        terminals = json.load(open(terminals_path))
    except (OSError, ValueError) as error:
        raise RuleError(f"cannot read {terminals_path}: {error}")
    ports, devices = flatten_devices(schematic)
    states = operating_currents(schematic, folder)
    nets = {path: terminals_of for path, (_, terminals_of) in devices.items()}
    result, _ = current_density(gds, terminals, states, nets, ports, top)
    return result, states


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch-up tie reach, wide-line spacing and current density")
    parser.add_argument("gds")
    parser.add_argument("--top")
    parser.add_argument("--netlist", help="an extracted netlist whose subcircuit names the top cell")
    parser.add_argument("--em", metavar="TERMINALS",
                        help="measure current density instead, from this terminal file and the operating point "
                             "at the corner of $SIGNOFF_HEADER")
    parser.add_argument("--schematic", default=str(ROOT / "cells" / "vco_core.spice"))
    arguments = parser.parse_args(argv)
    try:
        top = arguments.top or (subckt_name(arguments.netlist) if arguments.netlist else None)
        if arguments.em:
            folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "em")
            result, states = measure_em(arguments.gds, arguments.em, arguments.schematic, folder, top)
        else:
            far, spacing = measure(arguments.gds, top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    if arguments.em:
        for state, currents in states.items():
            supply = sum(abs(value) for device, values in currents.items() for name, value in values.items()
                         if name in ("s", "1") and device in ("XRDEG", "XRREF", "XMSW"))
            print(f"{state}: tail {abs(currents['XMTAIL']['d']) * 1e3:.3f} mA, slice "
                  f"{abs(currents['XMSL']['d']) * 1e3:.3f} mA, pair {abs(currents['XMP']['d']) * 1e3:.3f} and "
                  f"{abs(currents['XMN']['d']) * 1e3:.3f} mA, from vdd through the resistors {supply * 1e3:.3f} mA")
        print("\n".join(em_report(result)))
        return 0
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
