import argparse
import sys
from pathlib import Path

import numpy as np

from . import combine, density, fm, isf, point as point_file, settle
from .errors import PnoiseError
from .ngspice import Simulator, load_fragment, own_cpu_s

LABEL = ("phase noise below is an estimate from impulse sensitivity to charge kicks "
         "and .noise at the sampled phases, not a periodic noise analysis")


def note(text):
    print(f"pnoise: {text}", file=sys.stderr, flush=True)


def estimate(point, simulator, fragment):
    """Run every simulation of one point and return figures and notes."""
    settled = settle.run(point, simulator, fragment)
    frequency = settled.frequency_hz
    note(f"settled at {frequency / 1e9:.5f} GHz, {settled.swing_v:.4f} V peak differential, "
         f"envelope drift {settled.envelope_drift:.1e}, tail gate off by "
         f"{settled.tail_gate_error_v * 1e3:.4f} mV")
    for node, error in settled.bias_errors.items():
        if node != point.tail_gate:
            note(f"bias node {node} is {error * 1e3:.3f} mV from its operating point")
    white = point.white_hz or float(f"{frequency:.4g}")
    frequencies = [offset for offset, _ in combine.OFFSETS] + [white]
    white_index = len(frequencies) - 1

    # NOISE AND CAPACITANCE RUNS
    jobs = [density.device_job(point, simulator, device, settled, frequencies)
            for device in point.devices]
    senses = sorted({group.sense for group in point.stationary})
    jobs += [density.stationary_job(point, simulator, fragment, sense,
                                    settled.operating_point, frequencies) for sense in senses]
    jobs += [density.modulation_job(point, simulator, fragment, modulation, frequencies)
             for modulation in point.modulation]
    measured = [node.name for node in point.kick_nodes if node.capacitance_f is None]
    jobs += [density.capacitance_job(simulator, fragment, node, 5 * frequency)
             for node in measured]
    results = {result.name: result for result in simulator.map(jobs)}
    capacitances = {node.name: node.capacitance_f for node in point.kick_nodes}
    for node in measured:
        capacitances[node] = density.capacitance(results[f"capacitance_{node}"], node,
                                                 5 * frequency)
        note(f"capacitance at {node} measured as {capacitances[node] * 1e15:.1f} fF")

    # SENSITIVITY AND MODULATION
    levels = {modulation.name: fm.knob_level(simulator, fragment, modulation)
              for modulation in point.modulation}
    tasks = {modulation.name: fm.jobs(point, simulator, fragment, modulation,
                                      levels[modulation.name])
             for modulation in point.modulation}
    restarter = isf.Restarter(point, simulator, fragment, settled)
    sensitivities, restart_error, late = isf.measure(
        point, simulator, restarter, capacitances,
        [task for pair in tasks.values() for task, _ in pair])
    note(f"restart holds the swing within {restart_error:.1e}")
    for node, item in sensitivities.items():
        h = item.h
        note(f"kick {item.charge_c:.3e} C at {node}: rms {np.sqrt(np.mean(h ** 2)):.4e} rad/C, "
             f"mean {np.mean(h):.4e} rad/C, sign asymmetry {item.asymmetry:.1e}")

    # SOURCES
    terms = {}
    tail_path = []
    for device in point.devices:
        values = density.device_density(point, results[f"device_{device.name}"], frequencies)
        h = isf.isf_of(device.isf, point, sensitivities)
        terms[device.name] = [combine.hajimiri_lee(h, values, offset, white_index, index)
                              for index, (offset, _) in enumerate(combine.OFFSETS)]
    for group in point.stationary:
        values, _ = density.stationary_density(group, results[f"stationary_{group.sense}"],
                                               frequencies)
        h = isf.isf_of(group.sense, point, sensitivities)
        # A differential short carries a series loss as v/(jwL) at low offsets, which
        # is no tank current there, so tank-loss groups add their white part alone.
        flicker = group.sense != "diff"
        for name, row in values.items():
            terms[name] = [combine.hajimiri_lee(h, row, offset, white_index, index, flicker)
                           for index, (offset, _) in enumerate(combine.OFFSETS)]
            if group.tail_path:
                tail_path.append(name)
    for modulation in point.modulation:
        values = density.modulation_density(results[f"fm_noise_{modulation.name}"], frequencies)
        gain = fm.gain(point, modulation, tasks[modulation.name], late)
        note(f"{modulation.name} moves the frequency by {gain.hz_per_v / 1e6:.2f} MHz/V "
             f"({gain.moved_v * 1e3:.2f} mV between the settles)")
        terms[modulation.name] = [combine.modulation(gain.hz_per_v, values[index], offset)
                                  for index, (offset, _) in enumerate(combine.OFFSETS)]

    # FIGURES
    figures = {}
    for index, (_, label) in enumerate(combine.OFFSETS):
        total = sum(values[index] for values in terms.values())
        if not total > 0:
            raise PnoiseError("the sources add up to no phase noise")
        figures[f"pn_{label}_dbc"] = combine.dbc(total)
    figures["freq_ghz"] = frequency / 1e9
    figures["swing_vpk_diff"] = settled.swing_v
    for index, (_, label) in enumerate(combine.OFFSETS):
        total = sum(values[index] for values in terms.values())
        for name, values in terms.items():
            figures[f"share_{name}_{label}_pct"] = 100 * values[index] / total
        if tail_path:
            figures[f"share_tail_path_{label}_pct"] = 100 * sum(
                terms[name][index] for name in tail_path) / total
    if not tail_path:
        note("no stationary group is marked tail_path, so its share is not printed")
    for name, values in terms.items():
        note(f"source {name}: " + ", ".join(
            f"{combine.dbc(value):.1f} dBc/Hz at {label}" if value > 0 else f"none at {label}"
            for value, (_, label) in zip(values, combine.OFFSETS)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pnoise",
                                     description="Phase-noise estimate of one tuning point.")
    parser.add_argument("point", help="TOML point file")
    parser.add_argument("--corner", default="tt", help="kit corner when run by hand (tt, slow, fast)")
    parser.add_argument("--root", default=".", help="project root for relative paths")
    parser.add_argument("--folder", help="parent of the run folders (default SIGNOFF_DIR or a temp folder)")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    arguments = parser.parse_args(argv)
    try:
        root = Path(arguments.root).resolve()
        point_path = Path(arguments.point)
        if not point_path.is_absolute() and not point_path.is_file():
            point_path = root / point_path
        point = point_file.load(point_path)
        simulator = Simulator(root, arguments.corner, point.cells, arguments.workers,
                              arguments.folder)
        note(f"runs in {simulator.folder}")
        fragment = load_fragment(point.fragment, root)
        figures = estimate(point, simulator, fragment)
    except PnoiseError as error:
        print(f"pnoise: error: {error}", file=sys.stderr)
        return 1
    cpu = simulator.cpu_s + own_cpu_s()
    note(f"{simulator.runs} ngspice runs, {cpu:.1f} s CPU in all")
    print(LABEL)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
