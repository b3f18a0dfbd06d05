import re
from dataclasses import dataclass
from pathlib import Path

from .errors import PnoiseError

GROUND = ("0", "gnd")
# The kit's MOS subcircuits default to rfmode=0 and m=1, so an instance without them runs the
# same as one that gives them.
DEFAULTS = {"rfmode": "0", "m": "1"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict
    source: str


@dataclass
class Subckt:
    name: str
    ports: list
    instances: dict
    source: str


@dataclass
class Resolved:
    """A device instance with its flattened terminals."""
    path: str
    model: str
    parameters: dict
    terminals: list
    source: str

    def line(self, name, nodes):
        parameters = " ".join(f"{key}={value}" for key, value in self.parameters.items())
        return f"{name} {' '.join(nodes)} {self.model} {parameters}".rstrip()


def value_of(text):
    """A SPICE number with its scale suffix, or the lower-case text where it is no number."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        return text.strip().lower()
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def _lines(text):
    """Logical lines: comments dropped, continuation lines joined, lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if joined:
                joined[-1] += " " + stripped[1:].strip()
            continue
        joined.append(stripped)
    return [line.lower() for line in joined]


def _instance(line, where):
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise PnoiseError(f"{where}: instance '{line}' names no nodes and subcircuit")
    parameters = {}
    for word in words[1 + len(plain):]:
        if "=" not in word:
            raise PnoiseError(f"{where}: '{word}' follows the parameters in '{line}'")
        key, value = word.split("=", 1)
        parameters[key] = value
    return Instance(words[0], plain[:-1], plain[-1], parameters, where)


def parse(text, where):
    """Subcircuits and top-level X instances of one netlist text."""
    subckts, top, current = {}, {}, None
    for line in _lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = Subckt(words[1], ports, {}, where)
            subckts[current.name] = current
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            instance = _instance(line, where)
            (top if current is None else current.instances)[instance.name] = instance
    return subckts, top


RF_MODE = re.compile(r"[ \t]+rfmode=1\b", re.IGNORECASE)


def quasi_static(text):
    """The same netlist with every device on the kit's quasi-static card."""
    return RF_MODE.sub("", text)


class Netlist:
    """Subcircuits and top-level instances of a fragment and the files that it includes."""

    def __init__(self, texts):
        self.subckts, self.top = {}, {}
        for text, where in texts:
            subckts, top = parse(text, where)
            for name, subckt in subckts.items():
                # The last definition wins, as in ngspice.
                self.subckts[name] = subckt
            self.top.update(top)

    @classmethod
    def of_files(cls, fragment, paths, edit=None):
        edit = edit or (lambda text: text)
        return cls([(fragment, "the fragment")]
                   + [(edit(Path(path).read_text()), str(path)) for path in paths])

    def resolve(self, path):
        parts = path.lower().split(".")
        scope, names = self.top, {}
        prefix = []
        instance = None
        for depth, part in enumerate(parts):
            if part not in scope:
                level = ".".join(prefix) or "the top level"
                raise PnoiseError(f"device {path}: no instance {part} at {level}")
            instance = scope[part]
            nodes = [self._flat(node, prefix, names) for node in instance.nodes]
            if depth == len(parts) - 1:
                break
            subckt = self.subckts.get(instance.model)
            if subckt is None:
                raise PnoiseError(f"device {path}: {part} is an instance of {instance.model}, "
                                  "which no included netlist defines")
            if len(subckt.ports) != len(nodes):
                raise PnoiseError(f"device {path}: {part} gives {len(nodes)} nodes to "
                                  f"{subckt.name}, which has {len(subckt.ports)} ports")
            names = dict(zip(subckt.ports, nodes))
            prefix.append(part)
            scope = subckt.instances
        if instance.model in self.subckts:
            raise PnoiseError(f"device {path} is an instance of the project's subcircuit "
                              f"{instance.model}, not of a device model")
        for key, value in instance.parameters.items():
            if any(mark in value for mark in "{}'\""):
                raise PnoiseError(f"device {path}: {key}={value} is an expression, which the "
                                  "estimator does not evaluate; give a number")
        return Resolved(path.lower(), instance.model, dict(instance.parameters), nodes,
                        instance.source)

    @staticmethod
    def _flat(node, prefix, names):
        if node in GROUND:
            return "0"
        if node in names:
            return names[node]
        return ".".join(prefix + [node])


def differences(run, schematic):
    """How the instance that the runs include differs from the schematic's, in words."""
    found = []
    if run.model != schematic.model:
        found.append(f"model {run.model} against {schematic.model}")
    for key in sorted(set(schematic.parameters) | set(DEFAULTS)):
        wanted = schematic.parameters.get(key, DEFAULTS.get(key))
        given = run.parameters.get(key, DEFAULTS.get(key))
        if given is None:
            found.append(f"{key} missing against {wanted}")
            continue
        a, b = value_of(given), value_of(wanted)
        if isinstance(a, float) and isinstance(b, float):
            same = abs(a - b) <= 1e-9 * max(abs(a), abs(b))
        else:
            same = a == b
        if not same:
            found.append(f"{key}={given} against {wanted}")
    if run.terminals != schematic.terminals:
        found.append(f"terminals {' '.join(run.terminals)} against {' '.join(schematic.terminals)}")
    return found


def schematic_paths(root, cells):
    paths = []
    for cell in cells:
        path = Path(root) / "cells" / f"{cell}.spice"
        if not path.is_file():
            raise PnoiseError(f"cell {cell} has no schematic {path}")
        paths.append(path)
    return paths


def resolve_devices(point, fragment, includes, root):
    """Model and parameters of each [[device]], from the netlists that the runs include.

    The instance must agree with the schematic cells of the point file in model, in every
    parameter the schematic gives (rfmode counted as 0 where it is not given) and in its
    flattened terminals, and its terminals must be those that the point file samples.
    """
    # A point on the quasi-static cards reads the runs and the schematic on those cards.
    edit = quasi_static if point.quasi_static else None
    run = Netlist.of_files(fragment, includes, edit)
    schematic = Netlist.of_files(fragment, schematic_paths(root, point.cells), edit)
    for device in point.devices:
        found = run.resolve(device.instance)
        drawn = schematic.resolve(device.instance)
        odd = differences(found, drawn)
        if odd:
            raise PnoiseError(
                f"device {device.name}: {device.instance} in {found.source} differs from the "
                f"schematic {drawn.source}: {'; '.join(odd)}")
        wanted = [device.terminals[key] for key in ("d", "g", "s", "b")]
        flat = ["0" if node in GROUND else node for node in wanted]
        if found.terminals != flat:
            raise PnoiseError(
                f"device {device.name}: the point file samples d g s b at {' '.join(wanted)}, "
                f"but {device.instance} connects {' '.join(found.terminals)}")
        device.model = found.model
        device.parameters = dict(found.parameters)
        device.source = found.source
    return point.devices
