import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def merge(lines):
    """Fingers of one transistor joined into one instance of the kit's model.

    Fingers with the same gate, bulk, model and length whose source and drain nets agree (in
    either order) become one device: widths, junction areas and perimeters add up, and ng
    counts the fingers. Every other line is kept as it is."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    groups, order, out = {}, [], []
    for line in joined:
        words = line.split()
        if not words or not words[0][0] in "Xx" or not any(m in words for m in MOS_MODELS):
            out.append(line)
            continue
        model_index = next(i for i, w in enumerate(words) if w in MOS_MODELS)
        if model_index != 5:
            raise NetlistError(f"a transistor without four terminals: {line}")
        drain, gate, source, bulk = words[1:5]
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError(f"an unnamed parameter in: {line}")
            key, text = word.split("=", 1)
            params[key.lower()] = text
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"no {key} in: {line}")
        swapped = source < drain
        if swapped:
            drain, source = source, drain
            for a, b in (("ad", "as"), ("pd", "ps")):
                if a in params or b in params:
                    params[a], params[b] = params.get(b, "0"), params.get(a, "0")
        key = (drain, gate, source, bulk, words[5], number(params["l"]))
        if key not in groups:
            groups[key] = {"params": params, "sums": {k: 0.0 for k in SUMMED}, "count": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        for name in SUMMED:
            group["sums"][name] += number(params.get(name, "0"))
        group["count"] += int(number(params.get("ng", "1")))
    result = []
    index = 0
    for item in out:
        if isinstance(item, tuple):
            drain, gate, source, bulk, model, _ = item
            group = groups[item]
            params = dict(group["params"])
            for name in SUMMED:
                params[name] = f"{group['sums'][name]:.6g}"
            params["ng"] = str(group["count"])
            text = " ".join(f"{k}={v}" for k, v in params.items())
            result.append(f"XF{index} {drain} {gate} {source} {bulk} {model} {text}")
            index += 1
        else:
            result.append(item)
    return result


# SCHEMATIC NAMES
def read_cell(lines, cell):
    """Devices of `cell` with its subcircuit instances expanded, as (name, model, nodes, params).

    A device XM1 inside instance XU0 becomes XU0_XM1 on nets XU0_<net>, as the extraction
    names them."""
    subckts, current = {}, None
    joined = []
    for line in lines:
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = subckts.setdefault(words[1], {"ports": words[2:], "devices": []})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            current["devices"].append((words[0].upper(), plain[-1], plain[:-1], params))
    if cell not in subckts:
        raise NetlistError(f"no subcircuit {cell} in the schematic")

    def expand(name, prefix, mapping):
        found = []
        for device, model, nodes, params in subckts[name]["devices"]:
            mapped = [mapping.get(n, (prefix + n).lower()) for n in nodes]
            if model in subckts:
                inner = dict(zip(subckts[model]["ports"], mapped))
                found += expand(model, prefix + device + "_", inner)
            else:
                found.append((prefix + device, model, mapped, params))
        return found

    return expand(cell, "", {port: port for port in subckts[cell]["ports"]})


def drawn_width(params):
    """Width of a schematic transistor as drawn, its m copies counted."""
    return number(params["w"]) * number(params.get("m", "1"))


def signature(model, nodes, params):
    """What identifies a device between the schematic and the extraction."""
    if model in MOS_MODELS:
        drain, gate, source, bulk = nodes
        return (model, frozenset((drain, source)), gate, bulk, round(number(params["l"]) * 1e9))
    size = tuple(round(number(params[k]) * 1e8) for k in ("w", "l") if k in params)
    if model == "cap_cmim":
        return (model, tuple(nodes[:2]), size)
    return (model, frozenset(nodes[:2]), size[:1])


def rename(lines, schematic):
    """Extracted devices renamed after the schematic's. Resistor segments in series between
    two schematic nets take the schematic name with a _S<k> suffix."""
    wanted = {}
    for name, model, nodes, params in schematic:
        wanted.setdefault(signature(model, nodes, params), []).append(name)
    known_nets = {n for _, _, nodes, _ in schematic for n in nodes}
    parsed = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 3:
            plain = [w for w in words[1:] if "=" not in w]
            params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
            parsed.append([words[0], plain[-1], plain[:-1], params, line])
        else:
            parsed.append(None)

    # SERIES RESISTOR SEGMENTS
    segments = {}
    for index, item in enumerate(parsed):
        if item and item[1] == "rppd":
            for node in item[2][:2]:
                segments.setdefault(node, []).append(index)
    chain_of = {}
    for index, item in enumerate(parsed):
        if not item or item[1] != "rppd" or index in chain_of:
            continue
        start = [n for n in item[2][:2] if n in known_nets]
        if not start:
            continue
        chain, node, current = [], start[0], index
        while True:
            chain.append(current)
            ends = parsed[current][2][:2]
            node = ends[1] if ends[0] == node else ends[0]
            if node in known_nets:
                break
            following = [i for i in segments.get(node, []) if i != current]
            if len(following) != 1:
                break
            current = following[0]
        if parsed[chain[-1]][2][:2] and node in known_nets:
            total = sum(number(parsed[i][3]["l"]) for i in chain)
            width = parsed[chain[0]][3]["w"]
            key = signature("rppd", [start[0], node], {"w": width, "l": f"{total}"})
            for i in chain:
                chain_of[i] = (key, chain)

    # NAMES
    names = {}
    for index, item in enumerate(parsed):
        if not item:
            continue
        _, model, nodes, params, _ = item
        if index in chain_of:
            key, chain = chain_of[index]
            if chain[0] == index and wanted.get(key):
                base = wanted[key].pop(0)
                for k, member in enumerate(chain):
                    names[member] = base if len(chain) == 1 else f"{base}_S{k + 1}"
            continue
        if model in MOS_MODELS or model == "cap_cmim" or model == "rppd":
            try:
                key = signature(model, nodes, params)
            except (KeyError, ValueError):
                continue
            if model == "cap_cmim" and not wanted.get(key):
                key = signature(model, nodes[1::-1], params)
            if wanted.get(key):
                names[index] = wanted[key].pop(0)
                # Parallel schematic instances of one transistor were joined into one
                # extracted device, which is shared out again in proportion to width.
                if model in MOS_MODELS:
                    while wanted[key]:
                        names.setdefault(("shared", index), []).append(wanted[key].pop(0))
    widths = {name: drawn_width(params) for name, model, _, params in schematic if model in MOS_MODELS}
    result = []
    for index, line in enumerate(lines):
        if index in names:
            words = line.split()
            group = [names[index]] + names.get(("shared", index), [])
            if len(group) == 1:
                result.append(" ".join([names[index]] + words[1:]))
                continue
            total = sum(widths[name] for name in group)
            for name in group:
                share = widths[name] / total
                params = []
                for word in words[6:]:
                    key, text = word.split("=", 1)
                    if key.lower() in SUMMED:
                        text = f"{number(text) * share:.6g}"
                    elif key.lower() == "ng":
                        fingers = int(number(text)) * share
                        if abs(fingers - round(fingers)) > 1e-6:
                            raise NetlistError(f"{name}: a share of {text} fingers that is not whole")
                        text = str(int(round(fingers)))
                    params.append(f"{key}={text}")
                result.append(" ".join([name] + words[1:6] + params))
        else:
            result.append(line)
    left = sorted(n for names_left in wanted.values() for n in names_left)
    return result, left


def copies(lines, schematic):
    """Joined transistors split again into the schematic's copies, with its RF mode.

    A schematic device written as m copies of a finger unit (w, ng, m) becomes m copies of
    the extracted unit: widths, fingers, junction areas and perimeters divided by m. The kit's
    RF gate term belongs to each instance, so an RF-mode device joined into one instance of
    all its fingers would carry a gate resistance that the drawn device does not have.

    Every transistor takes the schematic's mode: the extraction marks some devices rfmode=1
    that carry no carrier (the band inverters), and their NQS states would only slow every
    transient."""
    wanted = {name: params for name, model, _, params in schematic if model in MOS_MODELS}
    result = []
    for line in lines:
        words = line.split()
        params = wanted.get(words[0]) if words else None
        if params is None:
            result.append(line)
            continue
        if "m" not in params and "rfmode" not in params:
            result.append(" ".join(word for word in words if not word.startswith("rfmode=")))
            continue
        count = int(number(params.get("m", "1")))
        given = [w.split("=", 1) for w in words[6:]]
        fingers = int(number(dict(given).get("ng", "1")))
        if fingers % count:
            raise NetlistError(f"{words[0]}: {fingers} fingers do not split into {count} copies")
        split = []
        for key, text in given:
            if key in SUMMED:
                text = f"{number(text) / count:.6g}"
            elif key == "ng":
                text = str(fingers // count)
            if key not in ("m", "rfmode"):
                split.append(f"{key}={text}")
        if count > 1:
            split.append(f"m={count}")
        if "rfmode" in params:
            split.append(f"rfmode={params['rfmode']}")
        result.append(" ".join(words[:6] + split))
    return result


def join_resistors(lines):
    """Segments NAME_S1, NAME_S2, ... of one serial rppd joined into one device NAME.

    The lengths add up. Each node between two segments goes to the nearer end of the chain,
    so its wiring capacitance splits between the two ends, and a capacitor left with both
    ends on one node is dropped. The kit's rppd model then solves one device, not one a
    segment."""
    chains = {}
    for index, line in enumerate(lines):
        words = line.split()
        match = re.fullmatch(r"(X\S+)_S(\d+)", words[0]) if words else None
        if match and "rppd" in words:
            chains.setdefault(match.group(1), []).append((int(match.group(2)), index, words))
    moved, dropped, joined = {}, set(), {}
    for base, segments in chains.items():
        segments.sort()
        if [k for k, _, _ in segments] != list(range(1, len(segments) + 1)):
            raise NetlistError(f"segments of {base} are not numbered 1 to {len(segments)}")
        count = {}
        for _, _, words in segments:
            for node in words[1:3]:
                count[node] = count.get(node, 0) + 1
        first = segments[0][2]
        node = first[1] if count[first[1]] == 1 else first[2]
        if count[node] != 1:
            raise NetlistError(f"segments of {base} do not form a chain")
        order = [node]
        for _, _, words in segments:
            if node not in words[1:3]:
                raise NetlistError(f"segments of {base} do not follow one another")
            node = words[2] if words[1] == node else words[1]
            order.append(node)
        start, end = order[0], order[-1]
        inner = order[1:-1]
        for position, name in enumerate(inner):
            moved[name] = start if position < len(inner) / 2 else end
        length = sum(number(dict(w.split("=", 1) for w in words if "=" in w)["l"])
                     for _, _, words in segments)
        settings = [w for w in first[5:] if not w.startswith("l=")]
        joined[segments[0][1]] = " ".join([base, start, end] + first[3:5] + [f"l={length * 1e6:.6g}u"]
                                          + settings)
        dropped.update(index for _, index, _ in segments[1:])
    result = []
    for index, line in enumerate(lines):
        if index in joined:
            result.append(joined[index])
            continue
        if index in dropped:
            continue
        words = line.split()
        if words and words[0][0] in "CcRr" and len(words) == 4 and (set(words[1:3]) & moved.keys()):
            ends = [moved.get(node, node) for node in words[1:3]]
            if ends[0] == ends[1]:
                continue
            line = " ".join([words[0]] + ends + words[3:])
        elif words and any(node in moved for node in words[1:]):
            raise NetlistError(f"{words[0]} connects to a node inside a resistor: {line}")
        result.append(line)
    return result


def lump(lines, below, ground):
    """Coupling capacitors under `below` farads moved to ground at both of their ends.

    A node keeps all of its capacitance, while ngspice no longer solves hundreds of
    femtofarad couplings that set its time step."""
    kept, moved = [], {}
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc" and ground not in words[1:3]:
            farads = number(words[3])
            if farads < below:
                for node in words[1:3]:
                    moved[node] = moved.get(node, 0.0) + farads
                continue
        kept.append(line)
    ends = [i for i, line in enumerate(kept) if line.lower().startswith(".ends")]
    if not ends:
        raise NetlistError("no .ends")
    added = [f"Clump{i} {node} {ground} {farads:.6g}" for i, (node, farads) in enumerate(sorted(moved.items()))]
    return kept[:ends[-1]] + added + kept[ends[-1]:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="join transistor fingers of an extracted netlist")
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--schematic", help="name the devices after this schematic")
    parser.add_argument("--cell", default="vco_core")
    parser.add_argument("--lump", type=float, default=0.0, help="coupling below this many fF goes to ground")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--join-resistors", action="store_true",
                        help="join the named segments of each serial rppd into one device")
    arguments = parser.parse_args(argv)
    if arguments.join_resistors and not arguments.schematic:
        # Segments are found by the _S<k> names that only the schematic's names give.
        print("merge_fingers: --join-resistors needs --schematic", file=sys.stderr)
        return 2
    try:
        lines = open(arguments.source).read().splitlines()
    except OSError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"merge_fingers: {arguments.source} holds no subcircuit", file=sys.stderr)
        return 2
    try:
        merged = merge(lines)
        if arguments.schematic:
            schematic = read_cell(open(arguments.schematic).read().splitlines(), arguments.cell)
            merged, left = rename(merged, schematic)
            if left:
                raise NetlistError("schematic devices with no extracted match: " + " ".join(left))
            merged = copies(merged, schematic)
            if arguments.join_resistors:
                merged = join_resistors(merged)
        if arguments.lump > 0:
            merged = lump(merged, arguments.lump * 1e-15, arguments.ground)
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    with open(arguments.output, "w") as handle:
        handle.write("* Generated by layout/merge_fingers.py from Magic's extraction; do not edit.\n")
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
