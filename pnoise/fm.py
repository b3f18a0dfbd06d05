from dataclasses import dataclass

from . import settle
from .errors import PnoiseError
from .rawfile import read_single

PROBE_CURRENT_A = 1e-6


@dataclass
class Gain:
    name: str
    hz_per_v: float
    moved_v: float
    frequencies_hz: tuple


def _common(values, nodes):
    return sum(values[node] for node in nodes) / len(nodes)


def _knob(modulation, level):
    """Netlist and control lines that move the knob by `level`, in V for a source, else A."""
    if modulation.source:
        return [], [f"let pnknob = @{modulation.source}[dc] + {level:.9e}",
                    f"alter {modulation.source} dc = $&pnknob"]
    return [f"Ipnfm{index} 0 {node} dc {level:.9e}"
            for index, node in enumerate(modulation.nodes)], []


def knob_level(simulator, fragment, modulation):
    """Knob setting that moves the nodes' common mode by the step at the operating point."""
    if modulation.source:
        return modulation.step_v
    lines, _ = _knob(modulation, 0.0)
    moved = [f"alter ipnfm{index} dc = {PROBE_CURRENT_A:.9e}"
             for index in range(len(modulation.nodes))]
    control = "\n".join(["op", "write op0.raw all", *moved, "op", "write op1.raw all"])
    deck = simulator.deck(f"pnoise bias knob of {modulation.name}",
                          "\n".join([fragment, *lines]), control)
    result = simulator.run(f"fm_op_{modulation.name}", deck, ("op0.raw", "op1.raw"))
    before = read_single(result.folder / "op0.raw", "operating point")
    after = read_single(result.folder / "op1.raw", "operating point")
    moved_v = float(_common(after, modulation.nodes)[0] - _common(before, modulation.nodes)[0])
    if abs(moved_v) < 1e-9:
        raise PnoiseError(f"a current into {modulation.name} does not move its nodes")
    return PROBE_CURRENT_A * modulation.step_v / moved_v


def jobs(point, simulator, fragment, modulation, level):
    """Two settles with the knob moved both ways."""
    tasks = []
    for sign, label in ((1, "plus"), (-1, "minus")):
        extra, pre = _knob(modulation, sign * level)
        tasks.append(settle.job(point, simulator, fragment, f"fm_{modulation.name}_{label}",
                                extra, pre))
    return tasks


def gain(point, modulation, tasks, results):
    """Frequency against the nodes' common mode from the two settles."""
    frequencies = []
    levels = []
    for (task, start_line) in tasks:
        settled = settle.finish(point, results[task[0]], start_line)
        frequencies.append(settled.frequency_hz)
        levels.append(_common(settled.means, modulation.nodes))
    moved = levels[0] - levels[1]
    if abs(moved) < modulation.step_v:
        raise PnoiseError(f"{modulation.name} moved by {moved:.4e} V between the two settles, "
                          f"expected about {2 * modulation.step_v:.4e} V")
    return Gain(modulation.name, (frequencies[0] - frequencies[1]) / moved, moved,
                tuple(frequencies))
