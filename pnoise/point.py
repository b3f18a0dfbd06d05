import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import PnoiseError


@dataclass
class KickNode:
    name: str
    capacitance_f: float | None
    fraction: float = 1e-2
    counter: bool = False


@dataclass
class Device:
    name: str
    terminals: dict
    isf: str
    instance: str
    model: str | None = None  # from the netlist that the runs include
    parameters: dict = field(default_factory=dict)
    source: str | None = None


@dataclass
class Ignored:
    name: str
    sense: str
    patterns: list
    reason: str


@dataclass
class Stationary:
    sense: str
    tail_path: bool
    sources: dict


@dataclass
class Modulation:
    name: str
    nodes: list
    step_v: float
    source: str | None


@dataclass
class Point:
    path: Path
    fragment: str
    cells: list
    tank_nodes: list
    centre_tap: str
    tail_gate: str
    settle_s: float
    settle_window_s: float
    envelope_tolerance: float
    tail_gate_tolerance_v: float
    settle_step_s: float
    start_node: str
    start_capacitance_f: float
    phases: int
    noise_phases: int
    kick_fraction: float
    kick_width_periods: float
    wait_s: float
    recover_s: float
    measure_periods: int
    sign_tolerance: float
    restart_tolerance: float
    window_tolerance: float
    kick_nodes: list
    white_hz: float | None
    options: str
    quasi_static: bool = False
    devices: list = field(default_factory=list)
    stationary: list = field(default_factory=list)
    modulation: list = field(default_factory=list)
    ignored: list = field(default_factory=list)


class _Table:
    """Reads one TOML table, refusing missing, mistyped and unknown keys."""

    def __init__(self, data, where):
        if not isinstance(data, dict):
            raise PnoiseError(f"{where} must be a table")
        self.data = data
        self.where = where
        self.used = set()

    def get(self, key, kind, default=None, required=True):
        self.used.add(key)
        if key not in self.data:
            if required and default is None:
                raise PnoiseError(f"{self.where} has no '{key}'")
            return default
        value = self.data[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
            raise PnoiseError(f"{self.where}.{key} must be {kind.__name__}, not {value!r}")
        return value

    def positive(self, key, default=None, required=True):
        value = self.get(key, float, default, required)
        if value is not None and not value > 0:
            raise PnoiseError(f"{self.where}.{key} must be positive, not {value}")
        return value

    def names(self, key, count=None, default=None):
        value = self.get(key, list, default)
        if not all(isinstance(item, str) and item for item in value):
            raise PnoiseError(f"{self.where}.{key} must be a list of node names")
        if count is not None and len(value) != count:
            raise PnoiseError(f"{self.where}.{key} must name {count} nodes")
        return [item.lower() for item in value]

    def done(self):
        unknown = set(self.data) - self.used
        if unknown:
            raise PnoiseError(f"{self.where} has unknown keys {sorted(unknown)}")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise PnoiseError(f"point file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PnoiseError(f"point file {path} is not valid TOML: {error}") from None
    top = _Table(data, str(path))
    fragment = top.get("fragment", str)
    cells = top.get("cells", list, default=[])

    # TANK
    tank = _Table(top.get("tank", dict), "tank")
    tank_nodes = tank.names("nodes", 2)
    centre_tap = tank.get("centre_tap", str).lower()
    tail_gate = tank.get("tail_gate", str).lower()
    tank.done()

    # SETTLE
    settle = _Table(top.get("settle", dict), "settle")
    settle_s = settle.positive("time_ns") * 1e-9
    window = settle.positive("window_ns", 1.5) * 1e-9
    envelope_tolerance = settle.positive("envelope_tolerance", 1e-3)
    tail_gate_tolerance = settle.positive("tail_gate_tolerance_mv", 1.0) * 1e-3
    settle_step = settle.positive("max_step_ps", 1.0) * 1e-12
    start_node = settle.get("start_node", str, tank_nodes[0]).lower()
    start_capacitance = settle.positive("start_capacitance_ff") * 1e-15
    settle.done()

    # KICKS
    kick = _Table(top.get("kick", dict), "kick")
    phases = kick.get("phases", int, 16)
    fraction = kick.positive("fraction", 1e-2)
    width = kick.positive("width_periods", 0.015)
    wait = kick.positive("wait_ns", 0.1) * 1e-9
    recover = kick.positive("recover_ns", 2.0) * 1e-9
    measure = kick.get("measure_periods", int, 10)
    sign_tolerance = kick.positive("sign_tolerance", 0.01)
    restart_tolerance = kick.positive("restart_tolerance", 2e-3)
    window_tolerance = kick.positive("window_tolerance", 0.05)
    kick_nodes = []
    for index, item in enumerate(kick.get("node", list)):
        table = _Table(item, f"kick.node[{index}]")
        name = table.get("name", str).lower()
        capacitance = table.positive("capacitance_ff", required=False)
        node_fraction = table.positive("fraction", fraction)
        counter = table.get("counter", bool, default=False, required=False)
        table.done()
        kick_nodes.append(KickNode(name, None if capacitance is None else capacitance * 1e-15,
                                   node_fraction, counter))
    kick.done()
    if phases < 4 or phases % 2:
        raise PnoiseError("kick.phases must be even and at least 4")
    if width >= 1 / 50:
        raise PnoiseError(f"kick.width_periods is {width}, but a kick must be shorter than T/50")
    if measure < 4:
        raise PnoiseError("kick.measure_periods must be at least 4")
    names = [node.name for node in kick_nodes]
    if not names or names[0] != tank_nodes[0]:
        raise PnoiseError(f"the first kick node must be the tank node {tank_nodes[0]}")
    if len(set(names)) != len(names):
        raise PnoiseError("a kick node is listed twice")
    if tank_nodes[1] in names:
        raise PnoiseError(f"{tank_nodes[1]} follows from {tank_nodes[0]} by symmetry, "
                          "so it is not kicked")
    known_isf = set(names) | {tank_nodes[1], "diff"}

    # NOISE AND SIMULATION
    noise = _Table(top.get("noise", dict, default={}), "noise")
    white = noise.positive("white_hz", required=False)
    noise_phases = noise.get("phases", int, phases)
    noise.done()
    if noise_phases < phases or noise_phases % phases:
        raise PnoiseError(f"noise.phases must be a multiple of kick.phases ({phases})")
    simulation = _Table(top.get("simulation", dict, default={}), "simulation")
    options = simulation.get("options", str, "method=gear reltol=1e-4")
    cards = simulation.get("cards", str, "as drawn")
    if cards not in ("as drawn", "quasi-static"):
        raise PnoiseError(f"simulation.cards is '{cards}', expected 'as drawn' or 'quasi-static'")
    simulation.done()

    point = Point(path, fragment, cells, tank_nodes, centre_tap, tail_gate, settle_s, window,
                  envelope_tolerance, tail_gate_tolerance, settle_step, start_node,
                  start_capacitance, phases, noise_phases, fraction, width, wait, recover, measure,
                  sign_tolerance, restart_tolerance, window_tolerance, kick_nodes, white,
                  options, quasi_static=cards == "quasi-static")

    # CYCLOSTATIONARY DEVICES
    source_names = set()
    for index, item in enumerate(top.get("device", list, default=[])):
        where = f"device[{index}]"
        table = _Table(item, where)
        name = table.get("name", str).lower()
        given = sorted(set(item) & {"model", "w", "l", "ng", "rfmode", "parameters"})
        if given:
            raise PnoiseError(
                f"{where} gives {', '.join(given)}, but a device's model and parameters are "
                "read from the instance in the netlist, so that .noise sees the device that "
                "the transient runs")
        terminals = {key: table.get(key, str).lower() for key in ("d", "g", "s", "b")}
        isf = table.get("isf", str).lower()
        instance = table.get("instance", str).lower()
        table.done()
        if isf not in known_isf:
            raise PnoiseError(f"{where}.isf is '{isf}', expected one of {sorted(known_isf)}")
        if name in source_names:
            raise PnoiseError(f"source name {name} is used twice")
        source_names.add(name)
        point.devices.append(Device(name, terminals, isf, instance))

    # STATIONARY SOURCES
    for index, item in enumerate(top.get("stationary", list, default=[])):
        where = f"stationary[{index}]"
        table = _Table(item, where)
        sense = table.get("sense", str).lower()
        tail_path = table.get("tail_path", bool, default=False, required=False)
        sources = table.get("sources", dict)
        table.done()
        if sense not in known_isf:
            raise PnoiseError(f"{where}.sense is '{sense}', expected one of {sorted(known_isf)}")
        if not sources:
            raise PnoiseError(f"{where}.sources is empty")
        clean = {}
        for name, patterns in sources.items():
            if isinstance(patterns, str):
                patterns = [patterns]
            if not isinstance(patterns, list) or not patterns or not all(
                    isinstance(pattern, str) and pattern for pattern in patterns):
                raise PnoiseError(f"{where}.sources.{name} must list instance names")
            name = name.lower()
            if name in source_names:
                raise PnoiseError(f"source name {name} is used twice")
            source_names.add(name)
            clean[name] = [pattern.lower() for pattern in patterns]
        point.stationary.append(Stationary(sense, tail_path, clean))

    # FREQUENCY MODULATION
    for index, item in enumerate(top.get("fm", list, default=[])):
        where = f"fm[{index}]"
        table = _Table(item, where)
        name = table.get("name", str).lower()
        nodes = table.names("nodes")
        step = table.positive("step_mv", 10.0) * 1e-3
        source = table.get("source", str, required=False)
        table.done()
        if not 1 <= len(nodes) <= 2:
            raise PnoiseError(f"{where}.nodes must name one or two nodes")
        if name in source_names:
            raise PnoiseError(f"source name {name} is used twice")
        source_names.add(name)
        point.modulation.append(Modulation(name, nodes, step, source and source.lower()))

    # DEVICES LEFT OUT
    for index, item in enumerate(top.get("ignore", list, default=[])):
        where = f"ignore[{index}]"
        table = _Table(item, where)
        name = table.get("name", str).lower()
        sense = table.get("sense", str).lower()
        patterns = table.names("instances")
        reason = table.get("reason", str).strip()
        table.done()
        if sense not in known_isf:
            raise PnoiseError(f"{where}.sense is '{sense}', expected one of {sorted(known_isf)}")
        if not patterns:
            raise PnoiseError(f"{where}.instances is empty")
        if len(reason.split()) < 3:
            raise PnoiseError(f"{where} gives no reason for leaving {name} out")
        if name in source_names:
            raise PnoiseError(f"source name {name} is used twice")
        source_names.add(name)
        point.ignored.append(Ignored(name, sense, patterns, reason))

    top.done()
    if not (point.devices or point.stationary):
        raise PnoiseError(f"point file {path} lists no noise source")
    return point
