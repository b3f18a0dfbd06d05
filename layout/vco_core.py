import json
import os
import re
import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25), 7: (134, 25)}
ACTIV, POLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)

# via size, space, lower enclosure, upper enclosure
VIA_RULE = {1: (0.19, 0.22, 0.05, 0.05), 2: (0.19, 0.22, 0.05, 0.05), 3: (0.19, 0.22, 0.05, 0.05),
            4: (0.19, 0.22, 0.05, 0.05), 5: (0.42, 0.42, 0.1, 0.42), 6: (0.9, 1.06, 0.5, 0.5)}
MIN_WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64, 7: 2.0}


# DEVICE TERMINALS
# Where each device terminal joins the wiring, for the current-density measure in layout/rules.py.
TERMINALS = {}


def terminal(path, name, box, level=1):
    TERMINALS.setdefault(path, {}).setdefault(name, []).append([level] + [round(v, 4) for v in box])


def mos_terminals(path, straps):
    terminal(path, "d", straps["d"])
    terminal(path, "s", straps["s"])


def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value * 200) / 200


# SCHEMATIC SIZES
def read_subckts(path):
    """Devices of every subcircuit in a SPICE file: {subckt: {name: (nodes, model, params)}}."""
    subckts, current = {}, None
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = subckts.setdefault(words[1], {})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            current[words[0]] = (plain[:-1], plain[-1], drawn(params))
    return subckts


def drawn(params):
    """A device written as m copies of one finger unit, as the drawn device: m units in one.

    RF-mode devices are simulated as copies of their finger, because the kit's RF gate term
    belongs to each instance, but they are drawn as one device of m times the fingers."""
    copies = int(params.get("m", "1"))
    if copies == 1:
        return params
    params = {k: v for k, v in params.items() if k != "m"}
    params["w"] = f"{value(params['w']) * 1e6 * copies:.6g}u"
    params["ng"] = str(int(params.get("ng", "1")) * copies)
    return params


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)", text)
    number = float(match.group(1))
    return number * scale.get(match.group(2).lower(), 1.0) if match.group(2) else number


class Canvas:
    """A cell that we draw into, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layer(spec)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
        return (x1, y1, x2, y2)

    def metal(self, level, x1, y1, x2, y2):
        return self.box(METAL[level], x1, y1, x2, y2)

    def label(self, level, text, x, y):
        self.cell.shapes(self.layer(TEXT[level])).insert(
            db.Text(text, db.Trans(db.Point(um(x), um(y)))))

    def place(self, child, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, db.Point(um(x), um(y)))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))
        return trans

    def vias(self, level, x1, y1, x2, y2):
        """An array of via `level` (1 joins M1 and M2) filling the box, with its enclosures."""
        size, space, lower, upper = VIA_RULE[level]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        margin = max(lower, upper)
        columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
        rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
        if columns > 3 and rows > 3 and level < 5:
            space = 0.29
            columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
            rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        left = snap((x1 + x2 - width) / 2)
        bottom = snap((y1 + y2 - height) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(VIA[level], x, y, x + size, y + size)
        self.metal(level, left - lower, bottom - lower, left + width + lower, bottom + height + lower)
        self.metal(level + 1, left - upper, bottom - upper, left + width + upper, bottom + height + upper)

    def stack(self, low, high, x1, y1, x2, y2):
        """Vias from metal `low` up to metal `high` over one box, with the box drawn on every
        metal between them so that no landing pad falls under the minimum area."""
        for level in range(low, high):
            self.vias(level, x1, y1, x2, y2)
        for level in range(low, high + 1):
            self.metal(level, x1, y1, x2, y2)


def bbox_of(cell):
    box = cell.dbbox()
    return box.left, box.bottom, box.right, box.top


# TRANSISTOR UNIT
def mos_unit(layout, model, finger, length, fingers, name, strap=0.3, gate_rows=1):
    """One kit transistor with its sources strapped above, drains below and gates below those.

    Returns the cell and the three straps (M1 boxes in the unit's own coordinates).
    """
    kind = "pmos" if "pmos" in model else "nmos"
    unit = Canvas(layout, name)
    device = layout.create_cell(kind, "SG13_dev", {
        "model": model, "w": f"{snap(finger * fingers):g}u", "l": f"{length:g}u", "ng": str(fingers)})
    unit.place(device, 0, 0)
    pitch = length + 0.38
    strip = [(0.07 + k * pitch, 0.23 + k * pitch) for k in range(fingers + 1)]
    gates = [(0.34 + k * pitch, 0.34 + k * pitch + length) for k in range(fingers)]
    low = strap - 0.3

    # SOURCES UP, DRAINS DOWN
    for k, (left, right) in enumerate(strip):
        if k % 2 == 0:
            unit.metal(1, left, finger, right, finger + 0.3)
        else:
            unit.metal(1, left, -0.3, right, 0)
    sources = [strip[k] for k in range(0, fingers + 1, 2)]
    drains = [strip[k] for k in range(1, fingers + 1, 2)]
    source = unit.metal(1, sources[0][0], finger + 0.3, sources[-1][1], finger + 0.3 + strap)
    drain = unit.metal(1, drains[0][0], -0.3 - strap, drains[-1][1], -0.3)

    # GATES
    for left, right in gates:
        unit.box(POLY, left, -0.9 - low, right, -0.18)
    left, right = gates[0][0], gates[-1][1]
    if right - left < 0.5:
        middle = (left + right) / 2
        left, right = middle - 0.25, middle + 0.25
    extra = 0.36 * (gate_rows - 1)
    unit.box(POLY, left, -1.36 - low - extra, right, -0.9 - low)
    count = max(1, int((right - left - 0.14 + 0.2) // 0.36))
    start = snap((left + right - (count * 0.16 + (count - 1) * 0.2)) / 2)
    for i in range(count):
        for row in range(gate_rows):
            x, y = start + i * 0.36, -1.21 - low - 0.36 * row
            unit.box(CONT, x, y, x + 0.16, y + 0.16)
    bottom = -1.26 - low - extra - (0.05 if gate_rows > 1 else 0.0)
    gate = unit.metal(1, start - 0.05, bottom, start + count * 0.36 - 0.2 + 0.05, -1.0 - low)
    return unit.cell, {"s": source, "d": drain, "g": gate}


def moved(box, trans):
    """A unit-local box after the instance transformation."""
    x1, y1, x2, y2 = box
    result = db.DBox(x1, y1, x2, y2).transformed(db.DCplxTrans(trans.to_dtype(0.001)))
    return result.left, result.bottom, result.right, result.top


def tap(canvas, kind, x1, y1, x2, y2):
    """A substrate (ptap1) or well (ntap1) tie over the box, with its metal 1 drawn to the box."""
    width, length = snap(x2 - x1), snap(y2 - y1)
    cell = canvas.layout.create_cell("ptap1" if kind == "p" else "ntap1", "SG13_dev",
                                     {"w": f"{width:g}u", "l": f"{length:g}u"})
    canvas.place(cell, x1, y1)
    canvas.metal(1, x1, y1, x2, y2)


# CROSS-COUPLED PAIR
# Unit rows below the active (its bottom edge at 0): the drain strap, then two gate levels. A unit
# contacts its own gates on its level and carries its partner's gate strap under it on the other.
PAIR_DRAIN = (-1.0, -0.3)
PAIR_GATE = {1: (-3.5, -1.3), 2: (-6.0, -3.8)}
PAIR_CONTACT_ROWS = 5
PAIR_ORDER = "ABBABAAB"  # common centroid, tkp's drains at the tkp end and tkn's at the tkn end
PAIR_PARTNERS = ((0, 1), (2, 3), (4, 5), (6, 7))
PAIR_GAP = {"same": 0.6, "partner": 1.2, "centre": 4.0}


def pair_unit(layout, model, finger, length, fingers, name, level):
    """A pair unit with its sources strapped above, a via on every drain strip, and its gates
    contacted on gate level `level`. Returns the cell and its M1 boxes and width."""
    unit = Canvas(layout, name)
    device = layout.create_cell("nmos", "SG13_dev", {
        "model": model, "w": f"{snap(finger * fingers):g}u", "l": f"{length:g}u", "ng": str(fingers)})
    unit.place(device, 0, 0)
    pitch = length + 0.38
    strip = [(0.07 + k * pitch, 0.23 + k * pitch) for k in range(fingers + 1)]
    gates = [(0.34 + k * pitch, 0.34 + k * pitch + length) for k in range(fingers)]
    width = fingers * pitch + 0.3

    # SOURCES UP, DRAINS DOWN AND UP TO METAL 2 ALONG EACH STRIP
    sources = [strip[k] for k in range(0, fingers + 1, 2)]
    drains = [strip[k] for k in range(1, fingers + 1, 2)]
    for left, right in sources:
        unit.metal(1, left, finger, right, finger + 0.3)
    for left, right in drains:
        unit.metal(1, left, PAIR_DRAIN[1], right, 0)
        middle = (left + right) / 2
        unit.vias(1, middle - 0.13, 0.0, middle + 0.13, finger)
    source = unit.metal(1, sources[0][0], finger + 0.3, sources[-1][1], finger + 1.43)
    drain = unit.metal(1, drains[0][0], PAIR_DRAIN[0], drains[-1][1], PAIR_DRAIN[1])
    unit.vias(1, *drain)

    # GATES ON THEIR LEVEL
    low, high = PAIR_GATE[level]
    rows = PAIR_CONTACT_ROWS
    span = 0.16 + (rows - 1) * 0.36
    first_row = snap((low + high - span) / 2)
    bar = (first_row - 0.07, first_row + span + 0.07)
    for left, right in gates:
        unit.box(POLY, left, bar[1], right, -0.18)
    left, right = gates[0][0], gates[-1][1]
    unit.box(POLY, left, bar[0], right, bar[1])
    count = max(1, int((right - left - 0.14 + 0.2) // 0.36))
    start = snap((left + right - (count * 0.16 + (count - 1) * 0.2)) / 2)
    for i in range(count):
        for row in range(rows):
            x, y = start + i * 0.36, first_row + row * 0.36
            unit.box(CONT, x, y, x + 0.16, y + 0.16)
    gate = unit.metal(1, 0.0, low, width, high)
    return unit.cell, {"s": source, "d": drain, "g": gate}, width


def pair(canvas, sizes, top):
    """Both halves in one row of units, each unit's drains stacked straight up to a TopMetal1
    island over it, and each unit's gates joined under its partner to the partner's drain stack.
    Returns the row's extents and the islands of each net."""
    nodes, model, params = sizes["XMP"]
    fingers = int(params["ng"])
    finger = value(params["w"]) * 1e6 / fingers
    length = value(params["l"]) * 1e6
    per_unit = fingers // 4
    units = {level: pair_unit(canvas.layout, model, finger, length, per_unit, f"pair_unit{level}", level)
             for level in (1, 2)}
    width = units[1][2]
    dummy, dummy_straps = mos_unit(canvas.layout, model, finger, length, 2, "pair_dummy", strap=1.13)
    dummy_width = 2 * (length + 0.38) + 0.3
    partner = {}
    for a, b in PAIR_PARTNERS:
        partner[a], partner[b] = b, a
    gaps = []
    for k in range(len(PAIR_ORDER) - 1):
        if k + 1 == len(PAIR_ORDER) // 2:
            gaps.append(PAIR_GAP["centre"])
        elif PAIR_ORDER[k] == PAIR_ORDER[k + 1]:
            gaps.append(PAIR_GAP["same"])
        else:
            gaps.append(PAIR_GAP["partner"])
    total = len(PAIR_ORDER) * width + sum(gaps) + 2 * (dummy_width + 1.2)
    y = top - finger - 2.3
    x = -total / 2

    trans = canvas.place(dummy, snap(x), y)
    placed = [("dummy", trans, None)]
    x += dummy_width + 1.2
    lefts = []
    for k, letter in enumerate(PAIR_ORDER):
        level = 1 if letter == "A" else 2
        x = snap(x)
        trans = canvas.place(units[level][0], x, y)
        placed.append((letter, trans, level))
        lefts.append(x)
        x += width + (gaps[k] if k < len(gaps) else 1.2)
    trans = canvas.place(dummy, snap(x), y)
    placed.append(("dummy", trans, None))
    left, right = -total / 2, total / 2

    # SOURCES AND SUBSTRATE TIE
    tap(canvas, "p", left, y + finger + 1.2, right, y + finger + 2.2)
    canvas.metal(1, left, y + finger + 0.3, right, y + finger + 2.2)

    # DRAIN STACKS AND GATE STRAPS
    # Each unit's drains climb from a Metal2 plate to a TopMetal1 island over the unit. Its gate
    # strap runs on under its partner on Metal1 and Metal2, and climbs with the partner's drains.
    plate_low, plate_high = y + PAIR_GATE[2][0], y + finger - 0.1
    islands = {"p": [], "n": []}
    for k, letter in enumerate(PAIR_ORDER):
        trans, level = placed[k + 1][1], placed[k + 1][2]
        boxes = {name: moved(box, trans) for name, box in units[level][1].items()}
        mos_terminals("XMP" if letter == "A" else "XMN", boxes)
        x1, x2 = lefts[k], lefts[k] + width
        mate = partner[k]
        mate_x1, mate_x2 = lefts[mate], lefts[mate] + width
        low, high = boxes["g"][1], boxes["g"][3]
        canvas.metal(1, min(x1, mate_x1), low, max(x2, mate_x2), high)
        canvas.vias(1, min(x1, mate_x1), low, max(x2, mate_x2), high)
        canvas.metal(2, x1, y + PAIR_DRAIN[0], x2, plate_high)
        canvas.vias(2, x1, y + PAIR_DRAIN[0], x2, plate_high)
        other = PAIR_GATE[3 - level]
        canvas.vias(2, x1, y + other[0], x2, y + other[1])
        plate = (x1, plate_low, x2, plate_high)
        canvas.stack(3, 5, *plate)
        inset_left = 0.3 if k > 0 and PAIR_ORDER[k - 1] != letter else 0.0
        inset_right = 0.3 if k + 1 < len(PAIR_ORDER) and PAIR_ORDER[k + 1] != letter else 0.0
        island = (x1 + inset_left, plate_low, x2 - inset_right, plate_high)
        canvas.vias(5, *island)
        islands["p" if letter == "A" else "n"].append(island)

    # DUMMIES TIED DOWN
    for index in (0, -1):
        trans = placed[index][1]
        drain = moved(dummy_straps["d"], trans)
        gate = moved(dummy_straps["g"], trans)
        source = moved(dummy_straps["s"], trans)
        edge = drain[0] - 0.6 if index == 0 else drain[2] + 0.6
        for box in (drain, gate):
            canvas.metal(1, min(box[0], edge), box[1], max(box[2], edge), box[3])
        canvas.metal(1, min(edge, edge + (0.3 if index == 0 else -0.3)), gate[1],
                     max(edge, edge + (0.3 if index == 0 else -0.3)), source[3])
    centre = (lefts[len(PAIR_ORDER) // 2 - 1] + width, lefts[len(PAIR_ORDER) // 2])
    return {"left": left, "right": right, "y": y, "finger": finger, "islands": islands,
            "plate": (plate_low, plate_high), "centre": centre, "top": y + finger + 2.2,
            "bottom": plate_low}


def pcell(canvas, name, x, y, mirror_x=False, **params):
    """A kit PCell placed with its origin at (x, y); mirror_x flips it left to right."""
    cell = canvas.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if mirror_x:
        canvas.place(cell, x, y, rotation=2, mirror=True)
    else:
        canvas.place(cell, x, y)
    return cell


def resistor_shape(params, longest=10.0):
    """Segments of a serial rppd, about `longest` um each, as PCell parameters."""
    width = value(params["w"]) * 1e6
    length = value(params["l"]) * 1e6
    count = max(1, int(-(-length // longest)))
    if count > 1 and count % 2:
        count += 1
    return width, length / count, count


def resistor(canvas, params, x, y, mirror_x=False, longest=10.0):
    """A serial rppd with its segments standing upright from (x, y). Returns its two heads
    (M1 boxes) and its outline."""
    width, segment, count = resistor_shape(params, longest)
    spacing = max(2.0, width + 1.5)
    settings = {"w": f"{width:g}u", "l": f"{snap(segment):g}u"}
    if count > 1:
        settings.update(NumberOfSegments=str(count), SegmentConnection="Serial",
                        SegmentSpacing=f"{spacing:g}u")
    pcell(canvas, "rppd", x, y, mirror_x, **settings)
    sign = -1 if mirror_x else 1
    far = (count - 1) * spacing
    top = snap(segment)
    first = (x + sign * 0.02, y - 0.43, x + sign * (width - 0.02), y - 0.13)
    if count % 2 == 0 and count > 1:
        last = (x + sign * (far + 0.02), y - 0.43, x + sign * (far + width - 0.02), y - 0.13)
    else:
        last = (x + sign * (far + 0.02), y + top + 0.13, x + sign * (far + width - 0.02), y + top + 0.43)
    first = (min(first[0], first[2]), first[1], max(first[0], first[2]), first[3])
    last = (min(last[0], last[2]), last[1], max(last[0], last[2]), last[3])
    outline = (min(x, x + sign * (far + width)) - 0.2, y - 0.61,
               max(x, x + sign * (far + width)) + 0.2, y + top + 0.61)
    return first, last, outline


def below(params, y, longest=10.0):
    """The origin that puts a resistor's outline, heads included, 1 um under y."""
    _, segment, _ = resistor_shape(params, longest)
    return y - 1.0 - 0.61 - snap(segment)


def capacitor(canvas, params, x, y):
    """A cmim with its lower left MIM corner at (x, y). Returns the MIM box."""
    width = value(params["w"]) * 1e6
    length = value(params["l"]) * 1e6
    pcell(canvas, "cmim", x, y, w=f"{width:g}u", l=f"{length:g}u")
    return (x, y, x + width, y + length)


def top_plate(canvas, params):
    """The TopMetal1 extent of a cmim PCell, relative to its MIM corner."""
    cell = canvas.layout.create_cell("cmim", "SG13_dev", {"w": params["w"], "l": params["l"]})
    box = db.Region(cell.begin_shapes_rec(canvas.layer(METAL[6]))).bbox()
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


# TANK
SWITCH_GAP = 0.6  # between the two halves of a band switch
SWITCH_STRAP = 1.0
LINK_WIDTH = 3.0  # of each band link's via stack
LEFT_TRUNKS = ["vss", "vtune", "vgf", "vgfl", "band0", "band1", "band2", "bn0", "bn1", "bn2"]
RIGHT_TRUNKS = ["vss", "vtune", "vgf", "vgfl", "bn0", "bn1", "bn2"]
SLICES = (("H", "vgf"), ("L", "vgfl"))  # varactor slices from the top, and their gate levels


class Tank:
    """Trim, varactor and band-bank strips between two cap columns, tkp on the left."""

    def __init__(self, canvas, sizes, units, top):
        self.canvas = canvas
        self.sizes = sizes
        self.units = units
        self.top = top
        switch = units["XMSA"][2]
        self.switch_fingers = int(switch["ng"])
        self.switch_finger = value(switch["w"]) * 1e6 / self.switch_fingers
        self.switch_length = value(switch["l"]) * 1e6
        self.switch_half = self.switch_fingers * (self.switch_length + 0.38) + 0.3
        self.switch_width = 2 * self.switch_half + SWITCH_GAP
        width, segment, count = resistor_shape(units["XRA"][2])
        self.bias_width = (count - 1) * max(2.0, width + 1.5) + width
        self.bias_height = segment + 1.22
        half = self.switch_width / 2
        self.bias_x = half + 0.6 + LINK_WIDTH
        self.inner_tap_x = self.bias_x + self.bias_width + 0.7
        inner = self.bias_x + self.bias_width + 2.5
        self.trunk_x = {}
        for side, names in ((-1, LEFT_TRUNKS), (1, RIGHT_TRUNKS)):
            for index, name in enumerate(reversed(names)):
                middle = side * (inner + index * 1.0 + 0.25)
                self.trunk_x[(side, name)] = (middle - 0.25, middle + 0.25)
        outer = inner + (len(LEFT_TRUNKS) - 1) * 1.0 + 0.5
        self.tap_x = outer + 1.7
        self.gate_resistor_x = outer + 0.6
        self.plate = outer + 4.0
        caps = [sizes["XCFP"][2], units["XCA"][2]] + [sizes["XCVP" + suffix][2] for suffix, _ in SLICES]
        self.column = max(value(c["w"]) * 1e6 for c in caps) + 1.2
        self.trunk_top = {}
        self.trunk_bottom = top

    def trunk(self, side, name, y):
        """Remember how far up a trunk must reach; returns its x span."""
        key = (side, name)
        self.trunk_top[key] = max(self.trunk_top.get(key, y), y)
        return self.trunk_x[key]

    def cap(self, side, params, mim_bottom):
        """A cap in the column of `side`; returns its bottom-plate (M5) box."""
        width = value(params["w"]) * 1e6
        middle = side * (self.plate + self.column / 2)
        box = capacitor(self.canvas, params, snap(middle - width / 2), snap(mim_bottom))
        return (box[0] - 0.6, box[1] - 0.6, box[2] + 0.6, box[3] + 0.6)

    def link(self, side, plate, x, y1, y2, low, width=0.7, top=None, double=False):
        """Metal 5 from a cap's bottom plate to x, stacked down to metal `low` over [x, x + width]
        and up to `top` (default y2). A double link runs on Metal4 as well."""
        inner = plate[2] if side < 0 else plate[0]
        top = y2 if top is None else top
        self.canvas.metal(5, min(inner, x), y1, max(inner, x), top)
        left = x if side < 0 else x - width
        if double:
            self.canvas.stack(4, 5, min(inner, x), y1, max(inner, x), top)
        self.canvas.stack(low, 5, left, y1, left + width, top)

    def to_trunk(self, side, name, x, y1, y2):
        """Metal 2 from x to a trunk, with a via 2 onto it."""
        trunk = self.trunk(side, name, y2)
        self.canvas.metal(2, min(x, trunk[0]), y1, max(x, trunk[1]), y2)
        self.canvas.vias(2, trunk[0], y1, trunk[1], y2)

    def trim(self, y_top):
        height = value(self.sizes["XCFP"][2]["w"]) * 1e6
        bottom = y_top - height - 2.2
        plates = []
        for side, name in ((-1, "XCFP"), (1, "XCFN")):
            plate = self.cap(side, self.sizes[name][2], bottom + 1.2)
            trunk = self.trunk(side, "vss", plate[1] + 1.0)
            self.canvas.metal(5, min(plate[0], trunk[0]), plate[1], max(plate[2], trunk[1]), plate[1] + 1.0)
            self.canvas.stack(3, 5, trunk[0], plate[1], trunk[1], plate[1] + 1.0)
            plates.append(plate)

        # The differential current of the trim flows from one bottom plate to the other, so the
        # plates are joined across the axis on their full height instead of through the trunks,
        # on Metal2 to Metal5.
        join = (plates[0][2], plates[0][1], plates[1][0], plates[0][3])
        for level in range(2, 6):
            self.canvas.metal(level, *join)
        for level in range(2, 5):
            self.canvas.vias(level, join[0], join[1] + 1.6, join[2], join[3])
        return bottom

    def varactors(self, y_top):
        for suffix, level in SLICES:
            y_top = self.slice(y_top, suffix, level)
        return y_top

    def slice(self, y_top, slice_name, level):
        """One varactor slice: its coupling caps in the columns, the varactors on the axis and
        their gate resistors to the trunks of `level`."""
        height = value(self.sizes["XCVP" + slice_name][2]["w"]) * 1e6
        bottom = y_top - height - 2.2
        varactor = self.sizes["XMVP" + slice_name]
        fingers = int(varactor[2]["ng"])
        finger = value(varactor[2]["w"]) * 1e6 / fingers
        length = value(varactor[2]["l"]) * 1e6
        unit, straps = mos_unit(self.canvas.layout, varactor[1], finger, length, fingers, "varactor_" + slice_name.lower())
        width = fingers * (length + 0.38) + 0.3
        ties = []
        for side, suffix in ((-1, "P"), (1, "N")):
            plate = self.cap(side, self.sizes["XCV" + suffix + slice_name][2], bottom + 1.2)

            # GATE RESISTOR AND LINK
            x_gate = side * self.gate_resistor_x
            first, last, _ = resistor(self.canvas, self.sizes["XRG" + suffix + slice_name][2],
                                      x_gate if side > 0 else x_gate, bottom + 1.5, mirror_x=side < 0)
            terminal("XRG" + suffix + slice_name, "1", first)
            terminal("XRG" + suffix + slice_name, "2", last)
            stack_x = first[0] - 0.12 if side < 0 else first[2] + 0.12
            self.link(side, plate, stack_x, bottom + 0.9, bottom + 1.5, 1)
            self.canvas.metal(1, min(first[0], stack_x), bottom + 0.9, max(first[2], stack_x), bottom + 1.5)
            self.canvas.vias(1, last[0] - 0.05, last[1], last[2] + 0.05, last[3])
            self.to_trunk(side, level, (last[0] + last[2]) / 2, last[1] - 0.05, last[3] + 0.05)

            # VARACTOR
            origin = side * 1.0 - (width if side < 0 else 0)
            trans = self.canvas.place(unit, snap(origin), bottom + 2.4)
            gate = moved(straps["g"], trans)
            drain = moved(straps["d"], trans)
            source = moved(straps["s"], trans)
            mos_terminals("XMV" + suffix + slice_name, {"d": drain, "s": source})
            far_x = stack_x + (0.7 if side < 0 else -0.7)
            via = (gate[0], gate[0] + 0.4) if side < 0 else (gate[2] - 0.4, gate[2])
            self.canvas.vias(1, via[0], gate[1], via[1], gate[3])
            self.canvas.metal(2, min(far_x, via[0]), bottom + 1.0, max(far_x, via[1]), bottom + 1.4)

            # Plate to gate strap on Metal5 over the trunks, dropped under the varactor
            near = side * 3.0
            trunks = min(abs(x) for key, span in self.trunk_x.items() if key[0] == side for x in span)
            far = side * min(trunks - 0.6, abs(gate[0] if side < 0 else gate[2]) - 1.0)
            inner = plate[2] if side < 0 else plate[0]
            self.canvas.metal(5, min(inner, near), bottom + 0.1, max(inner, near), bottom + 1.4)
            self.canvas.stack(1, 5, min(near, far), bottom + 0.1, max(near, far), bottom + 1.4)
            self.canvas.metal(1, min(near, far), bottom + 0.1, max(near, far), gate[3])
            edge = drain[2] + 0.3 if side < 0 else drain[0] - 0.3
            tie = (edge, edge + 0.3) if side < 0 else (edge - 0.3, edge)
            for box in (drain, source):
                self.canvas.metal(1, min(box[0], tie[0]), box[1], max(box[2], tie[1]), box[3])
            self.canvas.metal(1, tie[0], drain[1], tie[1], source[3])
            ties.append(tie)
            outer_end = source[0] if side < 0 else source[2]
            self.canvas.vias(1, min(outer_end, outer_end - side * 0.5), source[1],
                             max(outer_end, outer_end - side * 0.5), source[3])
            self.to_trunk(side, "vtune", outer_end - side * 0.25, source[1], source[3])

        # Varactor pair joined on vtune across the axis, for the same reason as the trim plates
        self.canvas.metal(1, ties[0][0], drain[1], ties[1][1], source[3])

        # A slice strip lies farther than the tie reach from the column ties, so a substrate tie
        # runs over both varactors, taken to the vss trunks on Metal2.
        y1 = snap(source[3] + 0.8)
        tap(self.canvas, "p", -width - 1.0, y1, width + 1.0, y1 + 0.8)
        self.canvas.vias(1, -width - 1.0, y1, width + 1.0, y1 + 0.8)
        for side in (-1, 1):
            self.to_trunk(side, "vss", side * (width + 0.6), y1, y1 + 0.8)
        return bottom

    def band_strip(self, name, on, off, y_top):
        """Band unit `name` switched by `on` and biased by `off`: caps in both columns, the
        switch on the axis, its bias resistors on either side."""
        cap_width = value(self.units["XCA"][2]["w"]) * 1e6
        height = max(cap_width + 1.2 + 1.4, self.bias_height + 1.4, self.switch_finger + 3.0) + 1.0
        bottom = y_top - height
        y_r = bottom + 1.6
        half = self.switch_width / 2
        unit, straps = mos_unit(self.canvas.layout, self.units["XMSA"][1], self.switch_finger,
                                self.switch_length, self.switch_fingers, "band_switch", strap=SWITCH_STRAP)
        halves = []
        for device, x, mirror in (("XMSA", -half, False), ("XMSB", half, True)):
            trans = self.canvas.place(unit, snap(x), snap(y_r + 0.17), rotation=2 if mirror else 0, mirror=mirror)
            placed = {key: moved(box, trans) for key, box in straps.items()}
            mos_terminals(f"{name}.{device}", {"d": placed["d"], "s": placed["s"]})
            halves.append(placed)
        joined = {key: (halves[0][key][0], halves[0][key][1], halves[1][key][2], halves[0][key][3])
                  for key in ("d", "s", "g")}
        for key in ("d", "s", "g"):
            self.canvas.metal(1, *joined[key])
        drain, source, gate = joined["d"], joined["s"], joined["g"]

        # SWITCH ENDS TO THE CAPS
        left_plate = self.cap(-1, self.units["XCA"][2], y_r + 0.02)
        right_plate = self.cap(1, self.units["XCB"][2], y_r + 0.02)
        first_a, last_a, _ = resistor(self.canvas, self.units["XRA"][2], -self.bias_x, y_r, mirror_x=True)
        first_b, last_b, _ = resistor(self.canvas, self.units["XRB"][2], self.bias_x, y_r)
        for resistor_name, heads in (("XRA", (first_a, last_a)), ("XRB", (first_b, last_b))):
            terminal(f"{name}.{resistor_name}", "1", heads[0])
            terminal(f"{name}.{resistor_name}", "2", heads[1])
        self.canvas.metal(1, first_a[0], drain[1], drain[2], drain[3])
        # Each strap is covered with vias onto Metal2, which runs into the link's stack, because a
        # Metal1 strap fed from one end was most of the link's 2.5 ohm.
        stack_a = -half - 0.4 - LINK_WIDTH
        self.canvas.vias(1, *drain)
        self.canvas.metal(2, stack_a, drain[1], drain[2], drain[3])
        self.link(-1, left_plate, stack_a, drain[1], drain[3] + 0.15, 1, width=LINK_WIDTH,
                  top=drain[3] + 6.0, double=False)
        column = (half + 0.9, half + 1.6)
        self.canvas.metal(1, source[0], source[1], column[1], source[3])
        self.canvas.metal(1, column[0], first_b[1], column[1], source[3])
        self.canvas.metal(1, column[0], first_b[1], first_b[2], first_b[3])
        stack_b = half + 0.4 + LINK_WIDTH
        self.canvas.vias(1, *source)
        self.canvas.metal(2, source[0], source[1], stack_b, source[3])
        self.link(1, right_plate, stack_b, source[1] - 6.0, source[3] + 0.15, 1, width=LINK_WIDTH,
                  top=source[3] + 0.15, double=False)

        # The unit's own nets are labelled, so that the extraction names them as the schematic does.
        self.canvas.label(1, f"{name.lower()}_a", (drain[0] + drain[2]) / 2, (drain[1] + drain[3]) / 2)
        self.canvas.label(1, f"{name.lower()}_b", (source[0] + source[2]) / 2, (source[1] + source[3]) / 2)

        # SUBSTRATE TIES BESIDE THE SWITCH
        for side in (-1, 1):
            x1, x2 = sorted((side * self.inner_tap_x, side * (self.inner_tap_x + 1.0)))
            tap(self.canvas, "p", x1, bottom + 0.5, x2, y_top - 0.5)
            reach = side * (self.tap_x + 0.5)
            self.canvas.metal(1, min(x1, reach), y_top - 1.3, max(x2, reach), y_top - 0.5)

        # GATE AND OFF LEVEL
        self.canvas.vias(1, gate[0], gate[1], gate[0] + 0.4, gate[3])
        self.to_trunk(-1, on, gate[0] + 0.2, gate[1] - 0.02, gate[3] + 0.02)
        for side, last in ((-1, last_a), (1, last_b)):
            self.canvas.vias(1, last[0] - 0.05, last[1], last[2] + 0.05, last[3])
            self.to_trunk(side, off, (last[0] + last[2]) / 2, last[1] - 0.05, last[3] + 0.05)
        return bottom

    def finish(self, bottom, strips_top, strips_bottom):
        """Trunks joined across the axis, column spines and substrate ties down to `bottom`."""
        for index, name in enumerate(RIGHT_TRUNKS):
            y = bottom + 1.5 + index * 0.8
            left, right = self.trunk_x[(-1, name)], self.trunk_x[(1, name)]
            self.canvas.metal(2, left[0], y, right[1], y + 0.4)
            for trunk in (left, right):
                self.canvas.vias(2, trunk[0], y, trunk[1], y + 0.4)
                self.trunk((-1 if trunk is left else 1), name, y)
        self.trunk_bottom = bottom
        for key, top in self.trunk_top.items():
            x1, x2 = self.trunk_x[key]
            self.canvas.metal(3, x1, bottom, x2, top + 0.3)
        for side in (-1, 1):
            middle = side * (self.plate + self.column / 2)
            self.canvas.metal(6, middle - 6.0, strips_bottom, middle + 6.0, self.top)
            self.canvas.vias(6, middle - 6.0, strips_bottom, middle + 6.0, self.top)
            half = self.column / 2 - 1.0
            self.canvas.metal(7, middle - half, strips_bottom, middle + half, self.top)
            t1, t2 = sorted((side * self.tap_x, side * (self.tap_x + 1.0)))
            tap(self.canvas, "p", t1, strips_bottom, t2, strips_top)
            trunk = self.trunk_x[(side, "vss")]
            self.canvas.metal(1, min(t1, trunk[0]), strips_bottom, max(t2, trunk[1]), strips_bottom + 1.0)
            self.canvas.stack(1, 3, trunk[0], strips_bottom, trunk[1], strips_bottom + 1.0)


# DEVICE ROWS
def drop(canvas, strap, x, bus, width=0.4, plated=False):
    """Metal 2 from a unit's strap at x down or up to a metal 3 bus, with a via at each end
    (none on a strap already plated with vias)."""
    if not plated:
        canvas.vias(1, x, strap[1], x + width, strap[3])
    canvas.metal(2, x, min(strap[1], bus[0]), x + width, max(strap[3], bus[1]))
    canvas.vias(2, x, bus[0], x + width, bus[1])


def columns(strap, count, width=0.4):
    """`count` evenly spread drop positions along a strap."""
    span = strap[2] - strap[0] - width
    if count == 1:
        return [snap(strap[0] + span / 2)]
    return [snap(strap[0] + span * i / (count - 1)) for i in range(count)]


def interleave(canvas, placed, targets, rounds, width=0.4, plated=()):
    """Drops from several straps of one unit, spread evenly along it in turn.

    targets: (strap name, bus) pairs; the unit's straps all span nearly its width."""
    left = max(placed[name][0] for name, _ in targets) + 0.1
    right = min(placed[name][2] for name, _ in targets) - 0.1
    count = rounds * len(targets)
    step = (right - left - width) / max(1, count - 1)
    if count > 1 and step < width + 0.22:
        raise ValueError(f"{count} drops of {width} um do not fit on a strap of {right - left:.2f} um")
    drops = []
    for i in range(count):
        name, bus = targets[i % len(targets)]
        x = snap(left + i * step)
        drop(canvas, placed[name], x, bus, width, name in plated)
        drops.append((name, x))
    return drops


class Row:
    """Transistor units side by side, strapped to metal 3 buses below them."""

    def __init__(self, canvas, unit, straps, finger, x, y, width, gap=0.8, buses=()):
        self.canvas, self.unit, self.straps = canvas, unit, straps
        self.finger, self.x, self.y, self.width, self.gap = finger, x, y, width, gap
        self.heights = list(buses)
        self.placed = []

    def add(self, count=1, unit=None, straps=None, width=None):
        unit = unit or self.unit
        straps = straps or self.straps
        width = width or self.width
        for _ in range(count):
            trans = self.canvas.place(unit, snap(self.x), self.y)
            self.placed.append({name: moved(box, trans) for name, box in straps.items()})
            self.x += width + self.gap
        return self.placed[-count:]

    def bus(self, index):
        """The y span of bus `index` below the row (0 is the nearest)."""
        heights = self.heights + [0.6] * (index + 1 - len(self.heights))
        top = self.y - 2.0 - sum(height + 0.4 for height in heights[:index])
        return (top - heights[index], top)

    def tap(self, kind, left, right, height=1.0):
        """A tie strip above the row, clear of the source straps."""
        bottom = self.y + self.straps["s"][3] + 0.6
        tap(self.canvas, kind, left, bottom, right, bottom + height)
        return (left, bottom, right, bottom + height)


# CHANNEL
class Channel:
    """Vertical metal 4 lines left of the lower blocks, one a net, reached by horizontal stubs."""

    def __init__(self, canvas, right_edge, names, widths):
        self.canvas = canvas
        self.x = {}
        right = right_edge
        for name in names:
            width = widths.get(name, 0.6)
            self.x[name] = (right - width, right)
            right -= width + 0.6
        self.span = {}
        self.crossings = []  # y spans of stubs above metal 4

    def reach(self, name, y1, y2, level, x_from):
        """A stub on metal `level` from x_from to the line, stacked to metal 4 there."""
        x1, x2 = self.x[name]
        self.canvas.metal(level, min(x_from, x1), y1, max(x_from, x2), y2)
        if level < 4:
            self.canvas.stack(level, 4, x1, y1, x2, y2)
        elif level == 5:
            self.canvas.stack(4, 5, x1, y1, x2, y2)
        elif level == 6:
            self.canvas.stack(4, 5, x1, y1, x2, y2)
            self.canvas.stack(5, 6, x1 - 0.7, y1, x2 + 0.7, y2)
        if level > 4:
            self.crossings.append((y1, y2, name))
        low, high = self.span.get(name, (y1, y2))
        self.span[name] = (min(low, y1), max(high, y2))

    def finish(self, bottom, ports, top_ports=(), top=0.0):
        """Every line spans its own stubs, and runs down to the bottom edge for a port labelled
        there or up to `top` for one that leaves at the top."""
        for name, (low, high) in self.span.items():
            x1, x2 = self.x[name]
            self.canvas.metal(4, x1, bottom if name in ports else low, x2, top if name in top_ports else high)
        self.bottom = bottom


# TAIL AND REFERENCE
def tail_block(canvas, sizes, top, channel):
    """The tail in eight units around the reference, three rows of three, in one n-well."""
    _, model, tail = sizes["XMTAIL"]
    _, _, reference = sizes["XMREF"]
    fingers = int(tail["ng"]) // 8
    finger = value(tail["w"]) * 1e6 / int(tail["ng"])
    length = value(tail["l"]) * 1e6
    unit, straps = mos_unit(canvas.layout, model, finger, length, fingers, "tail_unit", strap=0.72)
    width = fingers * (length + 0.38) + 0.3
    ref_fingers = int(reference["ng"])
    ref_finger = value(reference["w"]) * 1e6 / ref_fingers
    ref_unit, ref_straps = mos_unit(canvas.layout, model, ref_finger, length, ref_fingers, "reference_unit")
    ref_width = ref_fingers * (length + 0.38) + 0.3
    gap = 0.8
    total = 3 * width + 2 * gap
    left = -total / 2
    pitch = finger + 12.5
    heights = (2.0, 0.6, 2.0)
    nets = {"d": 0, "g": 1, "s": 2}
    names = ["dtail", "tgate", "stail"]
    bottom = top
    taps = []
    for r in range(3):
        y = top - finger - 2.9 - r * pitch
        row = Row(canvas, unit, straps, finger, left, y, width, gap, buses=heights)
        row.add(1)
        if r == 1:
            row.x += (width - ref_width) / 2
            row.add(1, ref_unit, ref_straps, ref_width)
            row.x += (width - ref_width) / 2
        else:
            row.add(1)
        row.add(1)
        for index, placed in enumerate(row.placed):
            mos_terminals("XMREF" if r == 1 and index == 1 else "XMTAIL", placed)
            if r == 1 and index == 1:
                for strap, bus in (("d", 3), ("g", 3), ("s", 4)):
                    x = placed[strap][0] + (0.3 if strap != "g" else placed[strap][2] - placed[strap][0] - 0.7)
                    drop(canvas, placed[strap], snap(x), row.bus(bus))
                continue
            interleave(canvas, placed, [(strap, row.bus(nets[strap])) for strap in ("d", "s", "g")], 4, width=0.72)
        for name, index in nets.items():
            bus = row.bus(index)
            channel.reach(names[index], bus[0], bus[1], 3, left + total)
        if r == 1:
            ref = row.placed[1]
            for bus, name in ((row.bus(3), "iref"), (row.bus(4), "sref")):
                channel.reach(name, bus[0], bus[1], 3, max(ref["s"][2], ref["g"][2]))
        taps.append(row.tap("n", left, left + total))
        bottom = row.bus(4)[0] - 0.5

    # TAIL SLICE FOR THE LOW BANDS
    if "XMSL" in sizes:
        _, _, slice_params = sizes["XMSL"]
        slice_fingers = int(slice_params["ng"]) // 2
        slice_finger = value(slice_params["w"]) * 1e6 / int(slice_params["ng"])
        slice_unit, slice_straps = mos_unit(canvas.layout, model, slice_finger, length, slice_fingers,
                                            "tail_slice_unit", strap=1.0)
        slice_width = slice_fingers * (length + 0.38) + 0.3
        y = bottom - 1.4 - slice_finger - 2.4
        row = Row(canvas, slice_unit, slice_straps, slice_finger, -slice_width - 0.4, y, slice_width, buses=heights)
        for placed in row.add(2):
            mos_terminals("XMSL", placed)
            interleave(canvas, placed, [("d", row.bus(0)), ("s", row.bus(2)), ("g", row.bus(1))], 4, width=0.72)
        for index, name in enumerate(["dtail", "tgate", "rslice"]):
            bus = row.bus(index)
            channel.reach(name, bus[0], bus[1], 3, slice_width + 0.4)
        taps.append(row.tap("n", left, left + total))
        bottom = row.bus(2)[0] - 0.5
    canvas.box(NWELL, left - 1.0, bottom + 0.5, left + total + 1.0, taps[0][3] + 0.5)

    # WELL TIES TO VDD
    for box in taps:
        channel.reach("vdd", box[1] + 0.2, box[3] - 0.2, 1, box[2])
    return bottom, (left, left + total)


# LOGIC
def inverter(canvas, subckt, x, y, name, instance=None):
    """An inverter with its NMOS below its PMOS. Returns the metal 2 input and output columns
    (boxes) and the tie strips (vss below the PMOS, vdd above it)."""
    parts = {}
    for device in ("XMN", "XMP"):
        _, model, params = subckt[device]
        fingers = int(params.get("ng", "1"))
        finger = value(params["w"]) * 1e6 / fingers
        length = value(params["l"]) * 1e6
        parts[device] = (mos_unit(canvas.layout, model, finger, length, fingers, f"{name}_{device.lower()}"),
                         finger, fingers * (length + 0.38) + 0.3)
    (n_cell, n_straps), n_finger, n_width = parts["XMN"]
    (p_cell, p_straps), p_finger, p_width = parts["XMP"]
    y_p = y + n_finger + 4.4
    n = {k: moved(b, canvas.place(n_cell, x, y)) for k, b in n_straps.items()}
    p = {k: moved(b, canvas.place(p_cell, x, y_p)) for k, b in p_straps.items()}
    if instance:
        mos_terminals(f"{instance}.XMN", n)
        mos_terminals(f"{instance}.XMP", p)
    width = max(n_width, p_width)

    # INPUT LEFT OF THE DEVICES, OUTPUT ON THE FIRST DRAIN
    column_in = (x - 0.9, x - 0.5)
    for gate in (n["g"], p["g"]):
        canvas.metal(1, column_in[0], gate[1], gate[2], gate[3])
        canvas.vias(1, column_in[0], gate[1], column_in[1], gate[3])
    canvas.metal(2, column_in[0], n["g"][1], column_in[1], p["g"][3])
    drain_x = n["d"][0] + 0.08 - 0.2
    column_out = (drain_x, drain_x + 0.4)
    for drain in (n["d"], p["d"]):
        canvas.vias(1, column_out[0], drain[1], column_out[1], drain[3])
    canvas.metal(2, column_out[0], n["d"][1], column_out[1], p["d"][3])
    if p["d"][2] > column_out[1] + 0.5:
        canvas.metal(1, column_out[0], p["d"][1], p["d"][2], p["d"][3])

    # TIES
    low = (x - 0.3, y + n_finger + 0.9, x + width + 0.3, y + n_finger + 1.9)
    tap(canvas, "p", *low)
    canvas.metal(1, x, n["s"][1], n["s"][2], low[1] + 0.1)
    high = (x - 0.3, y_p + p_finger + 1.2, x + width + 0.3, y_p + p_finger + 2.2)
    tap(canvas, "n", *high)
    canvas.metal(1, x, p["s"][1], p["s"][2], high[1] + 0.1)
    canvas.box(NWELL, x - 1.0, y_p - 1.6, x + width + 1.0, high[3] + 0.3)
    return {"in": (column_in[0], n["g"][1], column_in[1], p["g"][3]),
            "out": (column_out[0], n["d"][1], column_out[1], p["d"][3]),
            "vss": low, "vdd": high, "top": high[3] + 0.3, "right": x + width + 1.0}


# CAPACITOR ROWS
def cap_row(canvas, params, count, left, top, gap=1.6):
    """`count` equal cmims in a row; returns the bottom plates' join (M5) and the top plates'
    join (TopMetal1) boxes, each a strip below the row."""
    width = value(params["w"]) * 1e6
    bottom = top - width - 0.6
    plates = []
    for i in range(count):
        x = left + 0.6 + i * (width + 1.2 + gap)
        capacitor(canvas, params, snap(x), snap(bottom))
        plates.append((x - 0.6, bottom - 0.6, x + width + 0.6, bottom + width + 0.6))
    right = plates[-1][2]
    lower = canvas.metal(5, left, bottom - 2.6, right, bottom - 0.6)
    for plate in plates:
        canvas.metal(5, plate[0] + 1.0, bottom - 0.6, plate[2] - 1.0, plate[1] + 1.0)
    upper = canvas.metal(6, left, top + 0.6, right, top + 3.0)
    inset = top_plate(canvas, params)
    for plate in plates:
        x = plate[0] + 0.6
        canvas.metal(6, snap(x + inset[0]), snap(bottom + inset[1]), snap(x + inset[2]), top + 0.6)
    return lower, upper, bottom - 2.6


def head_stub(canvas, channel, name, head, level=3, reach=0.0, double=False, grow=0.0):
    """A resistor head stacked up to metal `level` and stubbed to its channel line. A stub that
    carries milliamps is widened by `reach` (negative downwards) over the resistor's own body,
    and a double one runs on the next metal as well. `grow` lengthens the head's own stack away
    from the body for more rows of vias."""
    box = (head[0], head[1] - 0.15 - max(0.0, -grow), max(head[2], head[0] + 0.7), head[3] + 0.15 + max(0.0, grow))
    top = level + 1 if double else level
    canvas.stack(1, top, *box)
    y1, y2 = snap(min(box[1], box[1] + reach)), snap(max(box[3], box[3] + reach))
    for metal in range(level, top + 1):
        canvas.metal(metal, box[0], y1, box[2], y2)
        channel.reach(name, y1, y2, metal, box[2])
    return (box[0], y1, box[2], y2)


# ASSEMBLY
CHANNEL_NETS = ["vdd", "vss", "vtune", "vgf", "vgfl", "band0", "band1", "band2", "bn2", "en", "en_n", "en_b",
                "dummy", "dtail", "tgate", "stail", "iref", "sref", "rslice", "sslice"]
PORTS = ["vtune", "band0", "band1", "band2", "en", "iref"]
CHANNEL_WIDTHS = {"vdd": 6.0, "vss": 6.0, "dtail": 3.0, "stail": 2.4, "dummy": 3.0, "rslice": 2.4, "sslice": 2.4}
CAPS_A_ROW = 5


def enable_block(canvas, sizes, top, channel):
    """Enable and steering PMOS on either side of the axis over the steering dummy."""
    _, model, switch = sizes["XMEN"]
    fingers = int(switch["ng"])
    finger = value(switch["w"]) * 1e6 / fingers
    length = value(switch["l"]) * 1e6
    unit, straps = mos_unit(canvas.layout, model, finger, length, fingers, "enable_unit", strap=1.6)
    width = fingers * (length + 0.38) + 0.3
    y = top - finger - 2.4
    row = Row(canvas, unit, straps, finger, -width - 0.6, y, width, gap=1.2, buses=(3.0, 3.0, 3.0))
    enable, steer = row.add(2)
    mos_terminals("XMEN", enable)
    mos_terminals("XMST", steer)
    buses = {name: row.bus(i) for i, name in enumerate(["dtail", "ct", "dummy", "en_n", "en_b"])}
    for placed, drain_net, gate_net in ((enable, "ct", "en_n"), (steer, "dummy", "en_b")):
        interleave(canvas, placed, [("d", buses[drain_net]), ("s", buses["dtail"]),
                                    ("g", buses[gate_net]), ("s", buses["dtail"])], 8, width=1.0)
    left = -width - 0.6
    for name in ("dtail", "dummy", "en_n", "en_b"):
        channel.reach(name, *buses[name], 3, width + 6.0 if name == "dummy" else width + 0.6)
    canvas.metal(3, left, buses["ct"][0], 1.0, buses["ct"][1])
    # The switches sit in their own n-well, tied to the tail drain.
    well = row.tap("n", left - 0.3, width + 0.9)
    canvas.box(NWELL, left - 1.3, row.y - 2.4, width + 1.9, well[3] + 0.5)
    bulk = sizes["XMEN"][0][3]
    channel.reach(bulk, well[1] + 0.2, well[3] - 0.2, 1, well[2])

    # PRECHARGE RESISTOR BESIDE THE STEERING SWITCH
    first, last, _ = resistor(canvas, sizes["XRPRE"][2], width + 3.0, buses["ct"][0] + 0.13, longest=5.0)
    terminal("XRPRE", "1", last)
    terminal("XRPRE", "2", first)
    canvas.stack(1, 3, first[0] - 0.1, buses["ct"][0], first[2] + 0.1, buses["ct"][1])
    canvas.metal(3, 0.0, buses["ct"][0], first[2] + 0.1, buses["ct"][1])
    canvas.vias(1, last[0] - 0.05, last[1], last[2] + 0.05, last[3])
    canvas.metal(2, last[0] - 0.05, buses["dummy"][0], last[2] + 0.05, last[3])
    canvas.vias(2, last[0] - 0.05, buses["dummy"][0], last[2] + 0.05, buses["dummy"][1])
    canvas.metal(3, width, buses["dummy"][0], last[2] + 0.05, buses["dummy"][1])
    ct_stack = (-1.5, buses["ct"][0], 1.5, buses["ct"][1])
    canvas.stack(3, 4, *ct_stack)
    canvas.stack(4, 6, ct_stack[0], ct_stack[1] - 0.6, ct_stack[2], ct_stack[3] + 0.6)

    # STEERING DUMMY
    _, model, dummy = sizes["XMDUM"]
    fingers = int(dummy["ng"])
    finger = value(dummy["w"]) * 1e6 / fingers
    length = value(dummy["l"]) * 1e6
    per_unit = fingers // 4
    unit, straps = mos_unit(canvas.layout, model, finger, length, per_unit, "steering_dummy_unit", strap=0.8)
    dummy_width = per_unit * (length + 0.38) + 0.3
    y = buses["en_b"][0] - 4.0 - finger - 2.4
    row = Row(canvas, unit, straps, finger, -2 * dummy_width - 1.2, y, dummy_width, buses=(3.0,))
    units = row.add(4)
    bus = row.bus(0)
    for placed in units:
        mos_terminals("XMDUM", placed)
        interleave(canvas, placed, [("d", bus), ("g", bus)], 4, width=1.0)
    channel.reach("dummy", *bus, 3, units[-1]["d"][2])
    ties = row.tap("p", units[0]["s"][0], units[-1]["s"][2], height=2.6)
    canvas.metal(1, units[0]["s"][0], units[0]["s"][1], units[-1]["s"][2], ties[1] + 0.1)
    canvas.stack(1, 2, *ties)
    channel.reach("vss", ties[1], ties[3], 2, ties[2])
    return bus[0] - 1.0, ct_stack


# SUPPLY STRAPS AND TOP PINS
TOP = 20.0
PAIR_TOP = 8.0  # the pair row sits close under the pins, because every tank current crosses the spines above the first cap
SUPPLY_BAND = (PAIR_TOP - 2.0, PAIR_TOP + 6.0)  # vss on Metal5 along the pair's source row
VDD_BAND = (8.0, TOP)  # vdd on TopMetal2
VDD_WIDTH = 26.0
STACK_PITCH = 12.0


def supplies(canvas, channel, pair_buses, spine, column):
    """vss and vdd from the top edge: vss on Metal5 over the pair's sources and down the channel,
    vdd on TopMetal2 over the channel, both stacked onto their channel lines."""
    vss, vdd = channel.x["vss"], channel.x["vdd"]
    left, right = pair_buses["left"], pair_buses["right"]
    row = pair_buses["top"] - 1.9
    # The centre tap passes under the vss strap on Metal2 to Metal4, so the stack stops either side.
    gap = pair_buses["ct"][0] - 0.5
    for x1, x2 in ((left, gap), (-gap, right)):
        canvas.stack(1, 5, x1, row, x2, pair_buses["top"])
    for level in (1, 5):
        canvas.metal(level, left, row, right, pair_buses["top"])
    canvas.metal(5, vss[0], SUPPLY_BAND[0], right, SUPPLY_BAND[1])
    canvas.metal(5, -34.0, SUPPLY_BAND[1], -8.0, TOP)
    canvas.label(5, "vss", -19.0, TOP - 0.5)

    # vss line doubled on Metal5 down to the first foreign stub above metal 4
    low, _ = channel.span["vss"]
    floor = max([y2 for y1, y2, name in channel.crossings if name != "vss"] + [low]) + 1.0
    canvas.metal(5, vss[0], floor, vss[1], SUPPLY_BAND[1])
    blocked = [(y1 - 1.0, y2 + 1.0) for y1, y2, _ in channel.crossings]
    y = SUPPLY_BAND[1] - 2.4
    while y > floor:
        clear = not any(y < b2 and y + 2.4 > b1 for b1, b2 in blocked)
        if clear:
            canvas.stack(4, 5, vss[0], y, vss[1], y + 2.4)
        y -= STACK_PITCH if clear else 3.0

    # vdd strap and its stacks onto the line
    low, high = channel.span["vdd"]
    canvas.metal(7, vdd[1] - VDD_WIDTH, low, vdd[1], TOP)
    canvas.metal(7, vdd[1] - VDD_WIDTH, VDD_BAND[0], -spine - column / 2 - 5.0, TOP)
    canvas.label(7, "vdd", -spine - column / 2 - 12.0, TOP - 0.5)
    # The stacks reach TopMetal1, whose spacing (1.64 um) is wider than the lower metals'.
    blocked = [(y1 - 1.7, y2 + 1.7) for y1, y2, _ in channel.crossings] + [(SUPPLY_BAND[0] - 1.0, SUPPLY_BAND[1] + 1.0)]
    y = high - 2.4
    while y >= low:
        if not any(y < b2 and y + 2.4 > b1 for b1, b2 in blocked):
            canvas.stack(4, 7, vdd[0], y, vdd[1], y + 2.4)
        y -= 3.0 if any(y < b2 and y + 2.4 > b1 for b1, b2 in blocked) else STACK_PITCH

    # coil pins
    # The pins are labelled on TopMetal1, so TopVia2 runs up to the edge to reach TopMetal2 there.
    for net, side in (("tkp", -1), ("tkn", 1)):
        canvas.metal(6, side * spine - 6.0, 0.0, side * spine + 6.0, TOP)
        canvas.vias(6, side * spine - 6.0, 0.0, side * spine + 6.0, TOP)
        canvas.metal(7, side * spine - column / 2 + 1.0, 0.0, side * spine + column / 2 - 1.0, TOP)
        canvas.label(7, net, side * spine, TOP - 0.5)
    canvas.label(6, "ct", 0.0, TOP - 0.5)


# PAIR TO THE SPINES
PAIR_STRAP = 6.0  # height of each net's top-metal strap beside the row
SPINE_TM2 = 9.6  # widening of each spine's TopMetal2 outwards past the pair
SPINE_TM2_TOP = 6.0  # on the vdd side, below the vdd strap at the top edge
CT_LINE = 1.5  # half width of the centre-tap line on Metal2 to Metal4 past the pair
CT_STACK = (2.5, 4.0)  # half width and height of its stacks to the top metals


def pair_straps(canvas, row, spine, column):
    """tkp on both top metals above the row and tkn below it, each from its own spine to the last
    island of its net, and the centre tap under both on the lower metals."""
    plate_low, plate_high = row["plate"]
    space = {6: 1.64, 7: 2.0}
    edges = {6: 6.0, 7: column / 2 - 1.0}  # half widths of the spines
    bands = {"p": (plate_high + 1.8, plate_high + 1.8 + PAIR_STRAP),
             "n": (plate_low - 1.8 - PAIR_STRAP, plate_low - 1.8)}
    for net, side in (("p", -1), ("n", 1)):
        low, high = bands[net]
        islands = sorted(row["islands"][net])
        far = islands[-1][2] if side < 0 else -islands[0][0]
        for level in (6, 7):
            reach = min(far, spine - edges[level] - space[level])
            x1, x2 = sorted((side * (spine + edges[level]), -side * reach))
            canvas.metal(level, x1, low, x2, high)
        reach = min(far, spine - edges[7] - space[7])
        x1, x2 = sorted((side * (spine - edges[6] - 1.2), -side * reach))
        canvas.vias(6, x1, low, x2, high)

        # Islands of one net side by side are joined, and each reaches its strap.
        groups = [[islands[0]]]
        for island in islands[1:]:
            if island[0] - groups[-1][-1][2] < 1.0:
                groups[-1].append(island)
            else:
                groups.append([island])
        for group in groups:
            x1, x2 = group[0][0], group[-1][2]
            if net == "p":
                canvas.metal(6, x1, plate_low, x2, low)
            else:
                canvas.metal(6, x1, high, x2, plate_high)

    # SPINES PAST THE PAIR
    # The coil's current enters TopMetal2 at the pins and crosses the pair's height before the first
    # cap, so both spines are widened outwards there up to TopMetal2's slit-free width.
    low = bands["n"][0] - 2.0 - CT_STACK[1] - 3.0
    for side, top in ((-1, SPINE_TM2_TOP), (1, TOP)):
        outer = side * (spine + edges[7])
        canvas.metal(7, outer, low, outer + side * SPINE_TM2, top)

    # CENTRE TAP UNDER THE STRAPS
    half, height = CT_STACK
    top = bands["p"][1] + 2.0
    bottom = bands["n"][0] - 2.0
    canvas.stack(2, 7, -half, top, half, top + height)
    canvas.stack(2, 7, -half, bottom - height, half, bottom)
    for level in (2, 3, 4):
        canvas.metal(level, -CT_LINE, bottom - height, CT_LINE, top + height)
    canvas.metal(6, -1.5, top, 1.5, TOP)
    if top + height + 1.2 + VIA_RULE[6][0] + 1.0 < TOP:
        canvas.vias(6, -1.5, top + height + 1.2, 1.5, TOP)
    canvas.metal(7, -5.0, top, 5.0, TOP)
    row["ct"] = (-CT_LINE, bottom - height + 0.4)
    row["bottom"] = bottom - height - 1.0


def build(schematic, output):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    subckts = read_subckts(schematic)
    sizes = subckts["vco_core"]
    core = Canvas(layout, "vco_core")

    # PAIR AND TANK SPINES
    pair_row = pair(core, sizes, top=PAIR_TOP)
    tank = Tank(core, sizes, subckts["band_unit"], top=0)
    spine = tank.plate + tank.column / 2
    pair_straps(core, pair_row, spine, tank.column)

    # TANK STRIPS
    y = strips_top = pair_row["bottom"] - 2.0

    # GUARD RING AROUND THE PAIR, TIED DOWN TO THE COLUMN TIES
    tie_top = pair_row["top"]
    ring_bottom = pair_row["bottom"] - 1.4
    edge = pair_row["right"] + 1.6
    tap(core, "p", -edge, ring_bottom, edge, ring_bottom + 1.0)
    for side in (-1, 1):
        outer = side * pair_row["right"]
        x1, x2 = sorted((outer + side * 0.6, outer + side * 1.6))
        tap(core, "p", x1, ring_bottom + 1.6, x2, tie_top - 1.0)
        core.metal(1, min(x1, outer), tie_top - 1.0, max(x2, outer), tie_top)
        core.metal(1, x1, strips_top - 1.0, x2, tie_top)
        inner = side * (tank.tap_x + 0.5)
        core.metal(1, min(inner, x1), strips_top - 1.0, max(inner, x2), strips_top)
    y = tank.trim(y)
    y = tank.varactors(y)
    # One strip a band unit, in the schematic's order.
    for name, (nodes, model, _) in sizes.items():
        if model == "band_unit":
            y = tank.band_strip(name, nodes[2], nodes[3], y)

    # CHANNEL, LEFT OF EVERYTHING BELOW THE TANK
    filter_caps = sorted(name for name in sizes if re.fullmatch(r"XCF\d+", name))
    cap_width = value(sizes[filter_caps[0]][2]["w"]) * 1e6
    caps_width = min(len(filter_caps), CAPS_A_ROW) * (cap_width + 1.2 + 1.6) - 1.6
    tail = sizes["XMTAIL"][2]
    tail_width = 3 * ((int(tail["ng"]) // 8) * (value(tail["l"]) * 1e6 + 0.38) + 0.3) + 1.6
    edge = -max(tank.plate + tank.column, caps_width / 2, tail_width / 2 + 12.0) - 3.0
    channel = Channel(core, edge, CHANNEL_NETS, CHANNEL_WIDTHS)

    # BAND INVERTERS UNDER THEIR TRUNKS
    y -= 2.0
    vdd_line = channel.x["vdd"]
    bank_bottom = y
    for k in range(3):
        trunk_in = tank.trunk_x[(-1, f"band{k}")]
        trunk_out = tank.trunk_x[(-1, f"bn{k}")]
        x = snap((trunk_in[0] + trunk_in[1]) / 2 + 0.7)
        height = 12.5
        gate = inverter(core, subckts["inv_core"], x, y - height + 1.6, f"band_inverter{k}", f"XBI{k}")
        column = gate["in"]
        core.vias(2, column[0], column[3] - 0.4, column[2], column[3])
        out = gate["out"]
        core.metal(2, out[0], out[3] - 0.4, trunk_out[1], out[3])
        core.vias(2, trunk_out[0], out[3] - 0.4, trunk_out[1], out[3])
        vss_trunk = tank.trunk_x[(-1, "vss")]
        low = gate["vss"]
        core.metal(1, vss_trunk[0], low[1], low[0] + 0.5, low[3])
        core.stack(1, 3, vss_trunk[0], low[1], vss_trunk[1], low[3])
        high = gate["vdd"]
        channel.reach("vdd", high[1], high[3], 1, high[0] + 0.5)
        y -= height

    # TANK TRUNKS INTO THE CHANNEL
    for index, name in enumerate(["vss", "vtune", "vgf", "vgfl", "band0", "band1", "band2", "bn2"]):
        trunk = tank.trunk_x[(-1, name)]
        level = y - 0.5 - index * 0.8
        core.vias(2, trunk[0], level - 0.4, trunk[1], level)
        channel.reach(name, level - 0.4, level, 2, trunk[1])
    y -= 7.3
    tank.finish(y - 6.5, strips_top, bank_bottom + 0.5)
    y -= 8.0

    # VARACTOR BIAS FILTER RESISTOR BESIDE THE BANK
    filter_x = tank.plate + tank.column + 6.0
    width, segment, count = resistor_shape(sizes["XRVF"][2], 50.0)
    far = (count - 1) * max(2.0, width + 1.5) + width
    head_y = y + 12.0
    # The lower slice's filter resistor stands right of the upper one's, its heads 1.2 um lower so
    # that its Metal2 line to the trunk passes under the first resistor.
    low_x = filter_x + 2 * far + 4.0
    for name, pin, trunk_net, x, head in (("XRVF", "vgvar", "vgf", filter_x + far, head_y),
                                          ("XRVL", "vglow", "vgfl", low_x, head_y - 1.2)):
        first_head, last_head, _ = resistor(core, sizes[name][2], x, head, mirror_x=True, longest=50.0)
        core.label(1, pin, (first_head[0] + first_head[2]) / 2, (first_head[1] + first_head[3]) / 2)
        terminal(name, "1", first_head)
        terminal(name, "2", last_head)
        trunk = tank.trunk_x[(1, trunk_net)]
        core.vias(1, last_head[0] - 0.05, last_head[1], last_head[2] + 0.05, last_head[3])
        core.metal(2, trunk[0], last_head[1], last_head[2] + 0.05, last_head[3])
        core.vias(2, trunk[0], last_head[1], trunk[1], last_head[3])

    # ENABLE DRIVERS
    drivers = subckts["inv_drive"]
    fingers = [value(drivers[d][2]["w"]) * 1e6 / int(drivers[d][2].get("ng", "1")) for d in ("XMN", "XMP")]
    base = y - sum(fingers) - 9.0
    first = inverter(core, drivers, -12.0, base, "enable_driver1", "XIE1")
    second = inverter(core, drivers, 4.0, base, "enable_driver2", "XIE2")
    stub = {"en": base - 1.9, "en_n": base - 2.9, "en_b": base - 3.9}
    for column, name in ((first["in"], "en"), (first["out"], "en_n"), (second["in"], "en_n"),
                         (second["out"], "en_b")):
        core.metal(2, column[0], stub[name] - 0.4, column[2], column[3])
        core.vias(2, column[0], stub[name] - 0.4, column[2], stub[name])
        channel.reach(name, stub[name] - 0.4, stub[name], 3, column[2])
    for net, key in (("vss", "vss"), ("vdd", "vdd")):
        box = second[key]
        core.metal(1, first[key][2], box[1], box[0], box[3])
        channel.reach(net, box[1], box[3], 1, box[2])

    # CENTRE-TAP CAPACITOR RIGHT OF THE DRIVERS
    ct_params = sizes["XCCT"][2]
    ct_size = value(ct_params["w"]) * 1e6
    ct_box = capacitor(core, ct_params, 40.0, base - ct_size + 10.0)
    core.metal(6, -0.82, ct_box[3] - 6.0, ct_box[0] + 4.0, ct_box[3] - 2.0)
    core.metal(5, ct_box[0] - 0.6, ct_box[1] - 3.6, ct_box[2] + 0.6, ct_box[1] - 0.6)
    channel.reach("vss", ct_box[1] - 3.6, ct_box[1] - 2.0, 5, ct_box[0])
    y = base - 5.0

    # ENABLE, STEERING AND DUMMY
    y, ct_stack = enable_block(core, sizes, y, channel)
    y = min(y, ct_box[1] - 5.0)

    # CENTRE TAP UP TO THE PAIR
    ct_top = pair_row["ct"][1]
    core.metal(6, -1.5, ct_stack[1] - 0.4, 1.5, ct_top)
    core.vias(6, -1.5, ct_stack[1] - 0.4, 1.5, ct_top - CT_STACK[1] - 1.2)
    core.metal(7, -5.0, ct_stack[1] - 0.4, 5.0, ct_top)

    # TAIL AND REFERENCE
    y, (tail_left, tail_right) = tail_block(core, sizes, y - 2.0, channel)

    # FILTER AND DEGENERATION RESISTORS
    y -= 2.0
    first_head, last_head, outline = resistor(core, sizes["XRDEG"][2], edge + 12.0, below(sizes["XRDEG"][2], y))
    terminal("XRDEG", "1", last_head)
    terminal("XRDEG", "2", first_head)
    body = resistor_shape(sizes["XRDEG"][2])[1]
    head_stub(core, channel, "stail", first_head, reach=0.4 * body, grow=-0.9)
    stub = head_stub(core, channel, "vdd", last_head, level=2, reach=-0.45 * body, double=True, grow=1.6)
    # The tail's 3 mA takes the vdd strap straight down onto the head, past the channel.
    core.stack(3, 7, *stub)
    middle = (stub[1] + stub[3]) / 2
    core.metal(7, channel.x["vdd"][1] - VDD_WIDTH, snap(middle - 1.2), stub[2], snap(middle + 1.2))
    y = outline[1] - 1.5
    # One segment up to 15 um, so its heads sit at opposite ends and their stubs never cross.
    first_head, last_head, outline = resistor(core, sizes["XRREF"][2], edge + 12.0,
                                              below(sizes["XRREF"][2], y, 15.0), longest=15.0)
    terminal("XRREF", "1", last_head)
    terminal("XRREF", "2", first_head)
    head_stub(core, channel, "sref", first_head)
    head_stub(core, channel, "vdd", last_head, level=2, reach=-2.0, double=True)
    y = outline[1] - 1.5
    first_head, last_head, outline = resistor(core, sizes["XRF"][2], edge + 12.0, below(sizes["XRF"][2], y, 20.0), longest=20.0)
    terminal("XRF", "1", first_head)
    terminal("XRF", "2", last_head)
    head_stub(core, channel, "iref", first_head)
    core.stack(1, 2, last_head[0], last_head[1] - 0.15, last_head[2], last_head[3] + 0.15)
    core.metal(2, last_head[0], last_head[1] - 2.5, last_head[2], last_head[3] + 0.15)
    channel.reach("tgate", last_head[1] - 2.5, last_head[1] - 2.0, 2, last_head[2])
    y = outline[1] - 3.5

    # SLICE SWITCH AND ITS DEGENERATION
    if "XMSW" in sizes:
        first_head, last_head, outline = resistor(core, sizes["XRDS"][2], edge + 12.0, below(sizes["XRDS"][2], y))
        terminal("XRDS", "1", first_head)
        terminal("XRDS", "2", last_head)
        body = resistor_shape(sizes["XRDS"][2])[1]
        head_stub(core, channel, "sslice", first_head, reach=0.4 * body, grow=-0.9)
        head_stub(core, channel, "rslice", last_head, level=2, reach=-0.45 * body, double=True, grow=1.6)
        y = outline[1] - 2.0
        _, model, switch = sizes["XMSW"]
        fingers = int(switch["ng"])
        finger = value(switch["w"]) * 1e6 / fingers
        length = value(switch["l"]) * 1e6
        unit, straps = mos_unit(layout, model, finger, length, fingers, "slice_switch", strap=1.0)
        width = fingers * (length + 0.38) + 0.3
        row = Row(core, unit, straps, finger, edge + 12.0, y - finger - 2.4, width, buses=(1.2,))
        placed = row.add(1)[0]
        mos_terminals("XMSW", placed)
        interleave(core, placed, [("d", row.bus(0)), ("g", row.bus(1))], 3, width=1.0)
        channel.reach("sslice", *row.bus(0), 3, placed["d"][2])
        channel.reach("bn2", *row.bus(1), 3, placed["g"][2])
        ties = row.tap("n", placed["s"][0] - 0.3, placed["s"][2] + 0.3)
        core.metal(1, placed["s"][0], placed["s"][1], placed["s"][2], ties[1] + 0.1)
        core.box(NWELL, ties[0] - 1.0, row.y - 2.0, ties[2] + 1.0, ties[3] + 0.3)
        core.stack(1, 2, *ties)
        channel.reach("vdd", ties[1], ties[3], 2, ties[2])
        y = row.bus(1)[0] - 3.0

    # GATE FILTER AND VARACTOR BIAS FILTER CAPACITORS
    for prefix in ("XCF", "XCVF", "XCVL"):
        parts = sorted(name for name in sizes if re.fullmatch(prefix + r"\d+", name))
        top_net, bottom_net = sizes[parts[0]][0][:2]
        for start in range(0, len(parts), CAPS_A_ROW):
            count = min(CAPS_A_ROW, len(parts) - start)
            lower, upper, y_low = cap_row(core, sizes[parts[start]][2], count, -caps_width / 2, y - 3.0)
            channel.reach(bottom_net, lower[1], lower[3], 5, lower[0])
            channel.reach(top_net, upper[1], upper[3], 6, upper[0])
            y = y_low - 4.0

    supplies(core, channel, pair_row, spine, tank.column)
    channel.finish(y, PORTS, ("vss",), SUPPLY_BAND[1])
    for name in PORTS:
        x1, x2 = channel.x[name]
        core.label(4, name, (x1 + x2) / 2, y + 0.3)

    layout.write(output)
    with open(os.path.splitext(output)[0] + ".terminals.json", "w") as file:
        json.dump(TERMINALS, file, indent=1, sort_keys=True)


if __name__ == "__main__":
    # klayout -zz -rd output=... [-rd schematic=...] -r layout/vco_core.py
    settings = globals()
    build(settings.get("schematic", os.path.join(ROOT, "cells", "vco_core.spice")),
          settings.get("output", os.path.join(ROOT, "build", "gds", "vco_core.gds")))
