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

    snapshot: object = None
    horizon_s: float = 0.0
    start_line: str = ""

    @property
    def frequency_hz(self):
        return 1.0 / self.period_s


def voltage(plot, node):
    if node in ("0", "gnd"):
        return np.zeros(plot.length)
    return plot[node]


def differential(plot, nodes):
    return voltage(plot, nodes[0]) - voltage(plot, nodes[1])


def pwl_triangle(name, node, centre, width, charge, anchor=None):
    peak = 2.0 * charge / width
    corners = "0 0"
    if anchor is not None:
        if anchor >= centre - width / 2:
            raise PnoiseError(f"kick at {centre:.4e} s starts before the anchor at {anchor:.4e} s")
        corners += f" {anchor:.9e} 0"
    return (f"{name} 0 {node} pwl({corners} {centre - width / 2:.9e} 0 {centre:.9e} "
            f"{peak:.9e} {centre + width / 2:.9e} 0)")


def anchor_time(point):
    return point.settle_s + point.wait_s


def kick_lines(point, charges, centre, width):
    """One current source a kick node, all present in every run so that the snapshot fits.

    A resumed snapshot keeps the breakpoint table of the settle, and a PWL source only
    sets its next breakpoint when time lands on one of its corners. Every kick source
    therefore has a corner at the same anchor time after the settled instant, which
    the settle left as a breakpoint, so that the resumed run steps onto each kick corner.
    """
    return [pwl_triangle(f"Ipnkick{index}", node.name, centre, width,
                         charges.get(node.name, 0.0), anchor_time(point))
            for index, node in enumerate(point.kick_nodes)]


def body(point, fragment, start_line, charges=None, centre=None, width=None, extra=()):
    if charges is None:
        charges, centre, width = {}, anchor_time(point) + 1e-9, 1e-12
    lines = [fragment, *extra, start_line, *kick_lines(point, charges, centre, width),
             f".option {point.options}"]
    return "\n".join(lines)


def job(point, simulator, fragment, name="settle", extra=(), pre=()):
    """Transient from the operating point to the settled state, kept as an ngspice snapshot."""
    temperature_k = simulator.temperature_c + 273.15
    start_charge = math.sqrt(BOLTZMANN * temperature_k * point.start_capacitance_f)
    start_line = pwl_triangle("Ipnstart", point.start_node, 30e-12, 10e-12, start_charge)
    window_start = point.settle_s - point.settle_window_s
    if window_start <= 0:
        raise PnoiseError("settle.window_ns must be shorter than settle.time_ns")

    # The stop ends the run at the settled instant, and the later restarts resume the
    # same analysis up to their own stops, so its end time only needs to lie beyond them.
    horizon = 2 * point.settle_s + 20e-9
    control = "\n".join([
        *pre,
        "save all",
        "op",
        "write op.raw all",
        f"stop when time > {point.settle_s:.6e}",
        f"tran {point.settle_step_s:.4e} {horizon:.6e} {window_start:.6e} "
        f"{point.settle_step_s:.4e}",
        "snsave state.snap",
        "write tran.raw all",
    ])
    deck = simulator.deck("pnoise settle from the operating point",
                          body(point, fragment, start_line, extra=extra), control)
    return (name, deck, ("op.raw", "tran.raw", "state.snap")), (start_line, horizon)


def finish(point, result, context):
    operating = read_single(result.folder / "op.raw", "operating point")
    plot = read_single(result.folder / "tran.raw", "transient")
    settled = analyse(point, operating, plot)
    settled.snapshot = result.folder / "state.snap"
    settled.start_line, settled.horizon_s = context
    return settled


def run(point, simulator, fragment, name="settle", extra=(), pre=()):
    task, context = job(point, simulator, fragment, name, extra, pre)
    return finish(point, simulator.run(*task), context)


def analyse(point, operating, plot):
    time = plot["time"]
    if not point.settle_s <= time[-1] <= point.settle_s + 2 * point.settle_step_s:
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
    bias_nodes = [point.tail_gate] + [node for item in point.modulation for node in item.nodes]
    for node in bias_nodes:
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

    op_values = {name: float(values[0]) for name, values in operating.vectors.items()}
    peaks = {}
    for kick in point.kick_nodes:
        trace = voltage(plot, kick.name)[last_cycle]
        peaks[kick.name] = 0.5 * float(trace.max() - trace.min())

    # PHASE SAMPLES
    start = rising[rising + period <= time[-1]]
    if len(start) == 0:
        raise PnoiseError("no whole cycle left at the end of the settle window")
    phase_times = start[-1] + np.arange(point.phases) * period / point.phases
    samples = {}
    for node in {node for device in point.devices for node in device.terminals.values()}:
        samples[node] = np.interp(phase_times, time, voltage(plot, node))
    if jitter > 1e-3:
        raise PnoiseError(f"single periods spread by {jitter:.2e} of the mean in the window")
    return Settled(period, swing, drift, tail_error, float(time[-1]), means, op_values, peaks,
                   phase_times, samples, errors)
