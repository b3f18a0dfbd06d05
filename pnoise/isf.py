import math
from dataclasses import dataclass

import numpy as np

from . import waveform
from .errors import PnoiseError
from .rawfile import read_single
from .settle import body as settle_body
from .settle import differential

RUNS = (("ref", 0), ("plus", 1), ("minus", -1))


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


@dataclass
class Event:
    node: str
    phase: int
    sign: int
    centre_s: float


def window_drift(early, late):
    """Change of the DC term between two reading windows, against the rms of the later one."""
    rms = float(np.sqrt(np.mean(late.h ** 2)))
    if rms == 0:
        return np.inf
    return float(abs(np.mean(late.h) - np.mean(early.h)) / rms)


class Train:
    """Kicks applied one after another in one transient that first repeats the settle.

    Three runs share every kick time, so their time steps match: one unkicked, one with
    each kick positive and one with each kick negative. Each kicked run keeps the phase
    that its kicks gave it, so its later kicks land off their nominal phases; every run is
    read at the phases where its own kicks landed. A node with `counter` set gets, after
    each kick, the same charge of the opposite sign at the same phase, which puts the
    oscillator back within the square of the kick. Each node's kicks follow one another,
    the first tank node last.
    """

    def __init__(self, point, simulator, fragment, settled):
        self.point = point
        self.simulator = simulator
        self.fragment = fragment
        self.settled = settled
        self.period = settled.period_s
        self.width = point.kick_width_periods * self.period
        self.measure = point.measure_periods * self.period
        self.spacing = point.recover_s + self.measure + self.width + self.period / 4
        self.events = self._schedule()
        self.stop = self.events[-1].centre_s + self.spacing + self.period

    def _schedule(self):
        point, period = self.point, self.period
        earliest = (self.settled.end_s + point.wait_s + self.measure + self.width / 2
                    + period / 4)
        # The first kick of a run moved the phase about 1% more than the same kick later on
        # (linear tank, phase 0), so a kick and its counter at phase -1 lead in unread.
        # The kicked runs part from the unkicked one a little more with every kick, so the
        # small centre-tap responses are read first and the tank node last.
        first, *others = point.kick_nodes
        order = [(first, -1)]
        order += [(node, phase) for node in others + [first] for phase in range(point.phases)]
        events = []
        for node, phase in order:
            for sign in ((1, -1) if node.counter or phase < 0 else (1,)):
                base = self.settled.phase_zero_s + phase * period / point.phases
                cycles = math.ceil((earliest - base) / period)
                events.append(Event(node.name, phase, sign, base + cycles * period))
                earliest = events[-1].centre_s + self.spacing
        return events

    def interval(self, index):
        """Stretch after a kick, from its recovery to the next kick, over which it is fitted."""
        start = self.events[index].centre_s + self.width / 2 + self.point.recover_s
        if index + 1 < len(self.events):
            stop = self.events[index + 1].centre_s - self.width / 2 - self.period / 4
        else:
            stop = self.stop - self.period
        return start, stop

    def before(self):
        first = self.events[0].centre_s - self.width / 2 - self.period / 4
        return first - self.measure, first

    def job(self, label, run_sign, charges):
        trains = {node.name: [] for node in self.point.kick_nodes}
        for event in sorted(self.events, key=lambda item: item.centre_s):
            trains[event.node].append(
                (event.centre_s, run_sign * event.sign * charges[event.node]))
        circuit = settle_body(self.point, self.fragment, self.settled.start_line, trains,
                              self.width)
        start = self.settled.end_s - self.point.settle_window_s
        control = "\n".join([
            f"tran {self.point.settle_step_s:.4e} {self.stop:.9e} {start:.9e} "
            f"{self.point.settle_step_s:.4e}",
            f"write train.raw {' '.join(self.point.tank_nodes)}",
        ])
        deck = self.simulator.deck(f"pnoise kick train {label}", circuit, control)
        return (f"train_{label}", deck, ("train.raw",))

    def read(self, result):
        plot = read_single(result.folder / "train.raw", "transient")
        time = plot["time"]
        if not (time[0] <= self.settled.end_s and self.stop <= time[-1] + 1e-15):
            raise PnoiseError(f"run {result.name} spans {time[0]:.4e} to {time[-1]:.4e} s "
                              f"instead of {self.settled.end_s:.4e} to {self.stop:.4e} s")
        return time, differential(plot, self.point.tank_nodes)


def _slice(time, value, start, stop, period):
    keep = (time >= start - period) & (time <= stop + period)
    return time[keep], value[keep]


def landed_phases(train, time, value):
    """Phase of one run at each kick, from its own last rising crossing before the kick.

    The crossing is taken at least a quarter period before the kick begins, so that the kick
    itself can't move it, and the phase is brought within half a turn of the nominal one.
    """
    period = train.period
    rising, _ = waveform.crossings(time, value, edge="rising")
    landed = []
    for event in train.events:
        previous = rising[rising <= event.centre_s - train.width / 2 - period / 4]
        if len(previous) == 0:
            raise PnoiseError(f"no rising crossing before the kick at {event.centre_s:.4e} s")
        actual = 2 * np.pi * (event.centre_s - previous[-1]) / period
        nominal = 2 * np.pi * event.phase / train.point.phases
        landed.append(nominal + (actual - nominal + np.pi) % (2 * np.pi) - np.pi)
    return np.array(landed)


def kick_charges(point, settled, capacitances):
    charges = {}
    for node in point.kick_nodes:
        peak = settled.node_peaks[node.name]
        if peak <= 0:
            raise PnoiseError(f"kick node {node.name} does not swing")
        charges[node.name] = node.fraction * capacitances[node.name] * peak
    return charges


@dataclass
class Readings:
    sensitivities: dict
    early: dict
    hold_error: float
    phase_error_rad: float
    time_constant_s: float
    residual_rad: float


def fit_levels(train, times, phases, time_constant, share=1.0):
    """Final phase after each kick, and the rms residual, for one run.

    The phase settles after a kick as A + C exp(-t / tau), where tau is the varactor gates'
    recovery and the tails of all earlier kicks fold into C. A is the phase once every tail
    has died, so the kick's own share is the step of A across it.
    """
    levels, squares, count = [], 0.0, 0
    for index, event in enumerate(train.events):
        start, stop = train.interval(index)
        stop = start + share * (stop - start)
        inside = (times >= start) & (times <= stop)
        if np.count_nonzero(inside) < 8:
            raise PnoiseError(f"fewer than 8 crossings after the kick at {event.centre_s:.4e} s")
        tail = np.exp(-(times[inside] - event.centre_s) / time_constant)
        matrix = np.stack([np.ones(len(tail)), tail], axis=1)
        coefficients, *_ = np.linalg.lstsq(matrix, phases[inside], rcond=None)
        squares += float(np.sum((matrix @ coefficients - phases[inside]) ** 2))
        count += int(np.count_nonzero(inside))
        levels.append(float(coefficients[0]))
    return np.array(levels), math.sqrt(squares / count)


def _basis(count, theta):
    """Trigonometric basis of N samples: the mean, harmonics 1 to N/2 - 1 and the cosine at N/2."""
    harmonics = np.arange(1, count // 2)
    columns = [np.ones_like(theta)]
    columns += [np.cos(order * theta) for order in harmonics]
    columns += [np.sin(order * theta) for order in harmonics]
    columns.append(np.cos(count // 2 * theta))
    return np.stack(columns, axis=1)


def resample(values, phases, target=None):
    """Values at the phases, moved to the nominal phases 2 pi k / M by trigonometric interpolation.

    M is the number of values unless a target count is given.
    """
    count = len(values)
    target = target or count
    coefficients = np.linalg.solve(_basis(count, np.asarray(phases, dtype=float)), values)
    return _basis(count, 2 * np.pi * np.arange(target) / target) @ coefficients


def time_constant(train, tracks):
    """Recovery time constant that fits both kicked runs best, by golden-section search.

    The search stops at 10 ns. The varactor gates recover in about 3.5 ns, and a longer
    constant only turns the fit into a straight line drawn far past the stretch.
    """
    def residual(logarithm):
        return sum(fit_levels(train, *tracks[label], math.exp(logarithm))[1] ** 2
                   for label in tracks)

    low, high = math.log(0.05 * train.period), math.log(10e-9)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if residual(first) < residual(second):
            high = second
        else:
            low = first
    return math.exp((low + high) / 2)


def measure(point, simulator, train, capacitances, extra_jobs=()):
    """Sensitivity at every kick node, with other jobs sharing the pool."""
    charges = kick_charges(point, train.settled, capacitances)
    jobs = [train.job(label, sign, charges) for label, sign in RUNS]
    results = {result.name: result for result in simulator.map(jobs + list(extra_jobs))}
    waves = {label: train.read(results[f"train_{label}"]) for label, _ in RUNS}
    period = train.period
    ref_time, ref_value = waves["ref"]

    # HOLD OF THE SETTLED STATE
    # Every run repeats the settle and must hold its swing before the first kick and after
    # the last, and the unkicked run between every two kicks.
    last = train.interval(len(train.events) - 1)
    checks = [(label, window) for label, _ in RUNS for window in (train.before(), last)]
    checks += [("ref", train.interval(index)) for index in range(len(train.events))]
    hold = 0.0
    for label, (start, stop) in checks:
        time, value = _slice(*waves[label], start, stop, period)
        amplitude = float(np.mean(waveform.cycle_amplitudes(time, value, start, stop)))
        error = amplitude / train.settled.swing_v - 1
        if abs(error) > point.restart_tolerance:
            raise PnoiseError(
                f"run {label} swings {error:+.2e} off the settled state between {start:.4e} and "
                f"{stop:.4e} s (limit {point.restart_tolerance:.1e}), so the restart does not "
                "hold the settled state")
        hold = max(hold, abs(error))

    # KICK PHASES IN EACH RUN
    # A kicked run without counter kicks leads or lags the unkicked one by the sum of its
    # earlier responses, and every run drifts by a few parts per million over the train, so
    # each kicked run is read at the phases where its own kicks landed.
    landed = {label: landed_phases(train, *waves[label]) for label, _ in RUNS}
    nominal = 2 * np.pi * np.array([event.phase for event in train.events]) / point.phases
    phase_error = max(float(np.max(np.abs(values - nominal))) for values in landed.values())
    if phase_error > np.pi / point.phases / 2:
        raise PnoiseError(f"kicks land up to {phase_error:.3f} rad off their phase, more than "
                          "a quarter of the phase step")

    # FINAL PHASE AFTER EVERY KICK
    tracks = {label: waveform.phase_track(ref_time, ref_value, *waves[label], period)
              for label, _ in RUNS[1:]}
    tau = time_constant(train, tracks)
    responses, residual = {}, 0.0
    for label in tracks:
        times, phases = tracks[label]
        start, stop = train.before()
        inside = (times >= start) & (times <= stop)
        before = float(np.mean(phases[inside]))
        for share in (1.0, 0.5):
            levels, error = fit_levels(train, times, phases, tau, share)
            responses[label, share] = np.diff(np.concatenate([[before], levels]))
            if share == 1.0:
                residual = max(residual, error)

    sensitivities, early = {}, {}
    for node, charge in charges.items():
        indices = [index for index, event in enumerate(train.events)
                   if event.node == node and event.sign == 1 and event.phase >= 0]
        if [train.events[index].phase for index in indices] != list(range(point.phases)):
            raise PnoiseError(f"kick train has no kick at every phase of {node}")
        # Each response is taken back from where its own kick landed to the nominal phase,
        # so the sign check compares the two signs at the same phases.
        for share, store in ((1.0, sensitivities), (0.5, early)):
            store[node] = Sensitivity(
                node, charge,
                resample(responses["plus", share][indices], landed["plus"][indices]),
                resample(responses["minus", share][indices], landed["minus"][indices]))
        sensitivity = sensitivities[node]
        if sensitivity.asymmetry > point.sign_tolerance:
            plus, minus = sensitivity.plus_rad, sensitivity.minus_rad
            worst = int(np.argmax(np.abs(plus + minus)))
            raise PnoiseError(
                f"kicks of both signs at {node} disagree by {sensitivity.asymmetry:.2e} of the "
                f"largest response (limit {point.sign_tolerance:.1e}, worst at phase {worst}: "
                f"{plus[worst]:.4e} and {minus[worst]:.4e} rad), so the kick is not linear")
        drift = window_drift(early[node], sensitivity)
        if drift > point.window_tolerance:
            raise PnoiseError(
                f"the DC term of the sensitivity at {node} moves by {drift:.2e} of its rms "
                f"between half of each interval and the whole (limit "
                f"{point.window_tolerance:.1e}), so the kick has not settled")
    return Readings(sensitivities, early, hold, phase_error, tau, residual), results


def isf_of(name, point, sensitivities):
    """Sensitivity in rad/C at the noise phases, with the second tank node by symmetry.

    The kicked phases can be fewer than the noise phases, and h is interpolated between them.
    """
    first, second = point.tank_nodes

    def at_noise_phases(node):
        h = sensitivities[node].h
        return resample(h, 2 * np.pi * np.arange(len(h)) / len(h), point.noise_phases)

    if name in sensitivities:
        return at_noise_phases(name)
    # The tank is taken as symmetric, so the second node repeats the first half a period later.
    mirrored = np.roll(at_noise_phases(first), -point.noise_phases // 2)
    if name == second:
        return mirrored
    if name == "diff":
        return at_noise_phases(first) - mirrored
    raise PnoiseError(f"no sensitivity for node {name}")
