import argparse
import sys
from pathlib import Path

import numpy as np

from . import combine, density, fm, isf, netlist, point as point_file, settle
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

    # NOISE AND CAPACITANCE RUNS AT THE SETTLED MEAN BIAS
    centre_mean = settled.means[point.centre_tap]
    hold = density.hold_current(point, simulator, fragment, centre_mean)
    note(f"centre tap held at its settled mean {centre_mean:.4f} V by {hold * 1e3:.4f} mA")
    jobs = [density.device_job(point, simulator, device, settled, frequencies)
            for device in point.devices]
    senses = sorted({group.sense for group in point.stationary}
                    | {item.sense for item in point.ignored})
    jobs += [density.stationary_job(point, simulator, fragment, sense, settled.means, hold,
                                    frequencies) for sense in senses]
    jobs += [density.modulation_job(point, simulator, fragment, modulation, hold, frequencies)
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
    plots = {}
    for sense in senses:
        result = results[f"stationary_{sense}"]
        if sense != point.centre_tap:
            density.check_hold(point, result, centre_mean)
        plots[sense] = density.noise_plots(result, frequencies)
    for modulation in point.modulation:
        density.check_hold(point, results[f"fm_noise_{modulation.name}"], centre_mean)
    density.account(point, plots)

    # SENSITIVITY AND MODULATION
    levels = {modulation.name: fm.knob_level(simulator, fragment, modulation)
              for modulation in point.modulation}
    tasks = {modulation.name: fm.jobs(point, simulator, fragment, modulation,
                                      levels[modulation.name])
             for modulation in point.modulation}
    train = isf.Train(point, simulator, fragment, settled)
    note(f"kick train of {len(train.events)} kicks to {train.stop * 1e9:.2f} ns")
    readings, late = isf.measure(point, simulator, train, capacitances,
                                 [task for pair in tasks.values() for task, _ in pair])
    sensitivities = readings.sensitivities
    note(f"the kick runs hold the settled swing within {readings.hold_error:.1e}, the kicks "
         f"land within {readings.phase_error_rad:.1e} rad of their phases, and the phase "
         f"settles with {readings.time_constant_s * 1e9:.2f} ns (fit residual "
         f"{readings.residual_rad:.1e} rad)")
    for node, item in sensitivities.items():
        h = item.h
        early = readings.early[node].h
        note(f"kick {item.charge_c:.3e} C at {node}: rms {np.sqrt(np.mean(h ** 2)):.4e} rad/C, "
             f"mean {np.mean(h):.4e} rad/C (half intervals {np.mean(early):.4e}), "
             f"sign asymmetry {item.asymmetry:.1e}")

    # SOURCES
    terms = {}
    tail_path = []
    for device in point.devices:
        values = density.device_density(point, results[f"device_{device.name}"], frequencies)
        h = isf.isf_of(device.isf, point, sensitivities)
        terms[device.name] = [combine.hajimiri_lee(h, values, offset, white_index, index)
                              for index, (offset, _) in enumerate(combine.OFFSETS)]

    # A differential short carries a series loss as v/(jwL) at low offsets, which is no
    # tank current there, so tank-loss groups add their white part alone.
    def stationary_terms(sense, row):
        h = isf.isf_of(sense, point, sensitivities)
        return [combine.hajimiri_lee(h, row, offset, white_index, index, sense != "diff")
                for index, (offset, _) in enumerate(combine.OFFSETS)]

    for group in point.stationary:
        for name, row in density.stationary_density(group, results[f"stationary_{group.sense}"],
                                                    frequencies).items():
            terms[name] = stationary_terms(group.sense, row)
            if group.tail_path:
                tail_path.append(name)
    ignored = {}
    for item in point.ignored:
        row = density.group_density(item.patterns, f"ignored {item.name}", plots[item.sense],
                                    results[f"stationary_{item.sense}"].folder)
        ignored[item.name] = stationary_terms(item.sense, row)
    for modulation in point.modulation:
        values = density.modulation_density(results[f"fm_noise_{modulation.name}"], frequencies)
        gain = fm.gain(point, modulation, tasks[modulation.name], late)
        note(f"{modulation.name} moves the frequency by {gain.hz_per_v / 1e6:.2f} MHz/V "
             f"({gain.moved_v * 1e3:.2f} mV between the settles)")
        terms[modulation.name] = [combine.modulation(gain.hz_per_v, values[index], offset)
                                  for index, (offset, _) in enumerate(combine.OFFSETS)]

    # FIGURES
    figures = {}
    totals = []
    for index, (_, label) in enumerate(combine.OFFSETS):
        total = sum(values[index] for values in terms.values())
        if not total > 0:
            raise PnoiseError("the sources add up to no phase noise")
        totals.append(total)
        figures[f"pn_{label}_dbc"] = combine.dbc(total)
    figures["freq_ghz"] = frequency / 1e9
    figures["swing_vpk_diff"] = settled.swing_v
    for index, (_, label) in enumerate(combine.OFFSETS):
        for name, values in terms.items():
            figures[f"share_{name}_{label}_pct"] = 100 * values[index] / totals[index]
        if tail_path:
            figures[f"share_tail_path_{label}_pct"] = 100 * sum(
                terms[name][index] for name in tail_path) / totals[index]
        for name, values in ignored.items():
            figures[f"ignored_{name}_{label}_pct"] = 100 * values[index] / totals[index]
    if not tail_path:
        note("no stationary group is marked tail_path, so its share is not printed")
    for name, values in terms.items():
        note(f"source {name}: " + ", ".join(
            f"{combine.dbc(value):.1f} dBc/Hz at {label}" if value > 0 else f"none at {label}"
            for value, (_, label) in zip(values, combine.OFFSETS)))
    for item in point.ignored:
        note(f"left out {item.name} ({item.reason})")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pnoise",
                                     description="Phase-noise estimate of one tuning point.")
    parser.add_argument("point", help="TOML point file")
    parser.add_argument("--corner", default="tt", help="kit corner when run by hand (tt, slow, fast)")
    parser.add_argument("--root", default=".", help="project root for relative paths")
    parser.add_argument("--folder", help="parent of the run folders (default SIGNOFF_DIR or a temp folder)")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2))
    parser.add_argument("--devices", action="store_true",
                        help="print the device line of each .noise run at the phases and stop")
    arguments = parser.parse_args(argv)
    try:
        root = Path(arguments.root).resolve()
        point_path = Path(arguments.point)
        if not point_path.is_absolute() and not point_path.is_file():
            point_path = root / point_path
        point = point_file.load(point_path)
        simulator = Simulator(root, arguments.corner, point.cells, arguments.workers,
                              arguments.folder, point.quasi_static)
        note(f"runs in {simulator.folder}")
        fragment = load_fragment(point.fragment, root)
        for device in netlist.resolve_devices(point, fragment, simulator.includes, root):
            line = density.device_line(device)
            note(f"device {device.name} from {device.source}: {line}")
            if arguments.devices:
                print(f"{device.name}: {line}")
        if arguments.devices:
            return 0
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
