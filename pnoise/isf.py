from dataclasses import dataclass

import numpy as np

from . import waveform
from .errors import PnoiseError
from .rawfile import read_single
from .settle import body as settle_body
from .settle import anchor_time, differential


@dataclass
class Sensitivity:
    node: str
    charge_c: float
    plus_rad: np.ndarray
    minus_rad: np.ndarray

    @property
    def h(self):
        return (self.plus_rad - self.minus_rad) / (2 * self.charge_c)

    @property
    def asymmetry(self):
        """Worst |dphi+ + dphi-| over the phases, against the largest response."""
        largest = np.max(np.abs(self.plus_rad - self.minus_rad)) / 2
        if largest == 0:
            return np.inf
        return float(np.max(np.abs(self.plus_rad + self.minus_rad)) / largest)


class Restarter:
    """Short transients resumed from the settled snapshot, each in its own ngspice."""

    def __init__(self, point, simulator, fragment, settled):
        self.point = point
        self.simulator = simulator
        self.fragment = fragment
        self.settled = settled
        self.period = settled.period_s
        self.width = point.kick_width_periods * self.period

    def job(self, name, title, stop, charges=None, centre=None, save=()):
        if stop >= self.settled.horizon_s:
            raise PnoiseError(f"run {name} would pass the settle horizon at "
                              f"{self.settled.horizon_s:.4e} s")
        # The circuit is the settle circuit with only the kick amplitudes and times changed,
        # since a snapshot restores state by position and needs the same devices.
        circuit = self.simulator.circuit(
            title, settle_body(self.point, self.fragment, self.settled.start_line, charges,
                               centre, self.width))
        vectors = sorted(set(self.point.tank_nodes) | set(save))
        commands = "\n".join([
            f"snload deck.sp {self.settled.snapshot}",
            f"stop when time > {stop:.9e}",
            "resume",
            f"write tran.raw {' '.join(vectors)}",
        ])
        return (name, circuit, ("tran.raw",), commands)

    def read(self, result, stop):
        plot = read_single(result.folder / "tran.raw", "transient")
        time = plot["time"]
        step = 2 * self.point.settle_step_s
        if not (self.settled.end_s <= time[0] <= self.settled.end_s + step
                and stop <= time[-1] <= stop + step):
            raise PnoiseError(
                f"run {result.name} spans {time[0]:.4e} to {time[-1]:.4e} s instead of "
                f"{self.settled.end_s:.4e} to {stop:.4e} s")
        return plot

    # PROBE
    def probe(self):
        """First rising crossing after the restart, which sets phase zero of every kick."""
        start = anchor_time(self.point) + self.width
        stop = start + 4 * self.period
        result = self.simulator.run(*self.job("probe", "pnoise restart probe", stop))
        plot = self.read(result, stop)
        time = plot["time"]
        vdiff = differential(plot, self.point.tank_nodes)
        rising, _ = waveform.crossings(time, vdiff, start, edge="rising")
        if len(rising) < 3:
            raise PnoiseError("restart probe shows fewer than three cycles")
        amplitude = float(np.mean(waveform.cycle_amplitudes(time, vdiff, rising[0], time[-1])))
        error = amplitude / self.settled.swing_v - 1
        if abs(error) > self.point.restart_tolerance:
            raise PnoiseError(
                f"restarted swing differs from the settled one by {error:.2e} "
                f"(limit {self.point.restart_tolerance:.1e}), so the snapshot does not hold "
                "the state (did the circuit change after the settle?)")
        return float(rising[0]), error

    # KICKS
    def window(self, centre):
        start = centre + self.width / 2 + self.point.recover_s
        stop = start + self.point.measure_periods * self.period
        return start, stop, stop + self.period

    def phase_jobs(self, phase_zero, charges):
        jobs = []
        for phase in range(self.point.phases):
            centre = phase_zero + phase * self.period / self.point.phases
            _, _, stop = self.window(centre)
            variants = [("ref", {})]
            for node, charge in charges.items():
                variants += [(f"{node}_plus", {node: charge}), (f"{node}_minus", {node: -charge})]
            for label, kicks in variants:
                name = f"phase{phase:02d}_{label}"
                jobs.append(self.job(name, f"pnoise kick {label} at phase {phase}", stop,
                                     kicks, centre))
        return jobs

    def shift(self, results_by_name, phase, label, phase_zero):
        centre = phase_zero + phase * self.period / self.point.phases
        start, stop, end = self.window(centre)
        reference = self.read(results_by_name[f"phase{phase:02d}_ref"], end)
        kicked = self.read(results_by_name[f"phase{phase:02d}_{label}"], end)
        return waveform.phase_shift(
            reference["time"], differential(reference, self.point.tank_nodes),
            kicked["time"], differential(kicked, self.point.tank_nodes),
            start, stop, self.period)


def kick_charges(point, settled, capacitances):
    charges = {}
    for node in point.kick_nodes:
        peak = settled.node_peaks[node.name]
        if peak <= 0:
            raise PnoiseError(f"kick node {node.name} does not swing")
        charges[node.name] = point.kick_fraction * capacitances[node.name] * peak
    return charges


def measure(point, simulator, restarter, capacitances, extra_jobs=()):
    """Sensitivity at every kick node, with other jobs sharing the pool."""
    phase_zero, restart_error = restarter.probe()
    charges = kick_charges(point, restarter.settled, capacitances)
    jobs = restarter.phase_jobs(phase_zero, charges)
    results = {result.name: result for result in simulator.map(list(jobs) + list(extra_jobs))}

    sensitivities = {}
    for node, charge in charges.items():
        plus = np.array([restarter.shift(results, phase, f"{node}_plus", phase_zero)
                         for phase in range(point.phases)])
        minus = np.array([restarter.shift(results, phase, f"{node}_minus", phase_zero)
                          for phase in range(point.phases)])
        sensitivity = Sensitivity(node, charge, plus, minus)
        if sensitivity.asymmetry > point.sign_tolerance:
            worst = int(np.argmax(np.abs(plus + minus)))
            raise PnoiseError(
                f"kicks of both signs at {node} disagree by {sensitivity.asymmetry:.2e} of the "
                f"largest response (limit {point.sign_tolerance:.1e}, worst at phase {worst}: "
                f"{plus[worst]:.4e} and {minus[worst]:.4e} rad), so the kick is not linear")
        sensitivities[node] = sensitivity
    return sensitivities, restart_error, results


def isf_of(name, point, sensitivities):
    """Sensitivity in rad/C at the phases, with the second tank node by symmetry."""
    first, second = point.tank_nodes
    if name in sensitivities:
        return sensitivities[name].h
    # The tank is taken as symmetric, so the second node repeats the first half a period later.
    mirrored = np.roll(sensitivities[first].h, -point.phases // 2)
    if name == second:
        return mirrored
    if name == "diff":
        return sensitivities[first].h - mirrored
    raise PnoiseError(f"no sensitivity for node {name}")
