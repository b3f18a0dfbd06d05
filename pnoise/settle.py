import math
from dataclasses import dataclass

import numpy as np

from . import waveform
from .errors import PnoiseError
from .rawfile import read_single

BOLTZMANN = 1.380649e-23
MIN_SWING_V = 0.15


@dataclass
class Settled:
    period_s: float
    swing_v: float
    envelope_drift: float
    tail_gate_error_v: float
    end_s: float
    means: dict
    operating_point: dict
    node_peaks: dict
    phase_times: np.ndarray
    sample_voltages: dict
    bias_errors: dict
    start_line: str = ""

    @property
    def frequency_hz(self):
        return 1.0 / self.period_s

    @property
    def phase_zero_s(self):
        return float(self.phase_times[0])


def voltage(plot, node):
    if node in ("0", "gnd"):
        return np.zeros(plot.length)
    return plot[node]


def differential(plot, nodes):
    return voltage(plot, nodes[0]) - voltage(plot, nodes[1])


def pwl_train(name, node, kicks, width):
    """Current source with one triangle of the given charge at each (centre, charge)."""
    corners = ["0 0"]
    last = 0.0
    for centre, charge in kicks:
        if centre - width / 2 <= last:
            raise PnoiseError(f"kick at {centre:.4e} s overlaps the one before it")
        peak = 2.0 * charge / width
        corners += [f"{centre - width / 2:.12e} 0", f"{centre:.12e} {peak:.9e}",
                    f"{centre + width / 2:.12e} 0"]
        last = centre + width / 2
    return f"{name} 0 {node} pwl({' '.join(corners)})"


def body(point, fragment, start_line, trains=None, width=None, extra=()):
    """The settle circuit, with a kick source at every kick node."""
    trains = trains or {}
    lines = [fragment, *extra, start_line]
    for index, node in enumerate(point.kick_nodes):
        lines.append(pwl_train(f"Ipnkick{index}", node.name, trains.get(node.name, ()), width))
    lines.append(f".option {point.options}")
    return "\n".join(lines)


def start_kick(point, simulator):
    temperature_k = simulator.temperature_c + 273.15
    start_charge = math.sqrt(BOLTZMANN * temperature_k * point.start_capacitance_f)
    return pwl_triangle("Ipnstart", point.start_node, 30e-12, 10e-12, start_charge)


def pwl_triangle(name, node, centre, width, charge):
    peak = 2.0 * charge / width
    return (f"{name} 0 {node} pwl(0 0 {centre - width / 2:.9e} 0 {centre:.9e} "
            f"{peak:.9e} {centre + width / 2:.9e} 0)")


def job(point, simulator, fragment, name="settle", extra=(), pre=()):
    """Transient from the operating point to the settled instant."""
    start_line = start_kick(point, simulator)
    window_start = point.settle_s - point.settle_window_s
    if window_start <= 0:
        raise PnoiseError("settle.window_ns must be shorter than settle.time_ns")
    control = "\n".join([
        *pre,
        "save all",
        "op",
        "write op.raw all",
        f"tran {point.settle_step_s:.4e} {point.settle_s:.6e} {window_start:.6e} "
        f"{point.settle_step_s:.4e}",
        "write tran.raw all",
    ])
    deck = simulator.deck("pnoise settle from the operating point",
                          body(point, fragment, start_line, extra=extra), control)
    return (name, deck, ("op.raw", "tran.raw")), start_line


def finish(point, result, start_line):
    operating = read_single(result.folder / "op.raw", "operating point")
    plot = read_single(result.folder / "tran.raw", "transient")
    settled = analyse(point, operating, plot)
    settled.start_line = start_line
    return settled


def run(point, simulator, fragment, name="settle", extra=(), pre=()):
    task, start_line = job(point, simulator, fragment, name, extra, pre)
    return finish(point, simulator.run(*task), start_line)


def analyse(point, operating, plot):
    time = plot["time"]
    if not point.settle_s - 1e-15 <= time[-1] <= point.settle_s + 2 * point.settle_step_s:
        raise PnoiseError(
            f"settle transient stops at {time[-1]:.4e} s instead of {point.settle_s:.4e} s")
    vdiff = differential(plot, point.tank_nodes)

    # PERIOD AND ENVELOPE
    period, jitter = waveform.period(time, vdiff, minimum_cycles=6)
    amplitudes = waveform.cycle_amplitudes(time, vdiff, time[0], time[-1])
    swing = float(np.mean(amplitudes[-3:]))
    if swing < MIN_SWING_V:
        raise PnoiseError(
            f"settled swing is {swing:.4f} V peak differential, under {MIN_SWING_V} V, "
            "so the core has not started")
    drift = float((amplitudes.max() - amplitudes.min()) / swing)
    if drift > point.envelope_tolerance:
        raise PnoiseError(
            f"envelope still moves by {drift:.2e} over the last {len(amplitudes)} cycles "
            f"(limit {point.envelope_tolerance:.1e}), so the state is not settled")

    # BIAS NODES
    # No DC current flows into the tail gate, so it must come back to its operating point
    # once the state has settled. The varactor gates are only reported, since their
    # filter can take microseconds to take back the charge that start-up pushes in.
    rising, _ = waveform.crossings(time, vdiff, edge="rising")
    last_cycle = (time >= rising[-2]) & (time <= rising[-1])
    errors = {}
    means = {}
    bias_nodes = [point.tail_gate, point.centre_tap] + [
        node for item in point.modulation for node in item.nodes]
    for node in dict.fromkeys(bias_nodes):
        if node not in operating:
            raise PnoiseError(f"bias node {node} has no operating-point value")
        means[node] = float(np.trapezoid(voltage(plot, node)[last_cycle], time[last_cycle])
                            / (time[last_cycle][-1] - time[last_cycle][0]))
        errors[node] = means[node] - float(operating[node][0])
    if abs(errors[point.tail_gate]) > point.tail_gate_tolerance_v:
        raise PnoiseError(
            f"tail gate {point.tail_gate} sits {errors[point.tail_gate] * 1e3:.3f} mV from its "
            f"operating point (limit {point.tail_gate_tolerance_v * 1e3:.2f} mV), so the "
            "state is refused")
    tail_error = errors[point.tail_gate]
    for node in point.tank_nodes:
        means[node] = float(np.trapezoid(voltage(plot, node)[last_cycle], time[last_cycle])
                            / (time[last_cycle][-1] - time[last_cycle][0]))

    op_values = {name: float(values[0]) for name, values in operating.vectors.items()}
    peaks = {}
    for kick in point.kick_nodes:
        trace = voltage(plot, kick.name)[last_cycle]
        peaks[kick.name] = 0.5 * float(trace.max() - trace.min())

    # PHASE SAMPLES
    start = rising[rising + period <= time[-1]]
    if len(start) == 0:
        raise PnoiseError("no whole cycle left at the end of the settle window")
    phase_times = start[-1] + np.arange(point.noise_phases) * period / point.noise_phases
    samples = {}
    for node in {node for device in point.devices for node in device.terminals.values()}:
        samples[node] = np.interp(phase_times, time, voltage(plot, node))
    if jitter > 1e-3:
        raise PnoiseError(f"single periods spread by {jitter:.2e} of the mean in the window")
    return Settled(period, swing, drift, tail_error, float(time[-1]), means, op_values, peaks,
                   phase_times, samples, errors)
