from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pnoise import PnoiseError, isf, point as point_file
from pnoise.point import KickNode

CASES = Path(__file__).parent / "cases"
PERIOD = 100e-12
TAU = 3e-9


@pytest.fixture
def train():
    point = point_file.load(CASES / "linear_tank.toml")
    point.kick_nodes.append(KickNode("ct", 1e-12, 0.1, False))
    settled = SimpleNamespace(period_s=PERIOD, end_s=30e-9, phase_zero_s=29.95e-9)
    return isf.Train(point, None, "", settled)


def trajectory(train, fast, slow, tau=TAU):
    """Phase at every half period: each kick steps by `fast` and then creeps by `slow`."""
    times = np.arange(train.before()[0], train.stop, PERIOD / 2)
    phases = np.zeros_like(times)
    for event, step, creep in zip(train.events, fast, slow):
        after = times >= event.centre_s
        phases[after] += step + creep * (1 - np.exp(-(times[after] - event.centre_s) / tau))
    return times, phases


def test_schedule_puts_every_kick_on_its_phase(train):
    # A kick and its counter lead in unread, then the centre tap and the tank node, each
    # kick once; no tank-node kick has a counter.
    assert len(train.events) == 2 + 16 + 16
    assert [event.node for event in train.events[:18]] == ["tkp"] * 2 + ["ct"] * 16
    assert [event.phase for event in train.events[:3]] == [-1, -1, 0]
    assert [event.sign for event in train.events[:3]] == [1, -1, 1]
    assert [event.node for event in train.events[18:]] == ["tkp"] * 16
    assert [event.phase for event in train.events[18:]] == list(range(16))
    assert all(event.sign == 1 for event in train.events[2:])
    for event in train.events:
        cycles = (event.centre_s - 29.95e-9) / PERIOD - event.phase / 16
        assert abs(cycles - round(cycles)) < 1e-6
    starts = [train.interval(index)[0] for index in range(len(train.events))]
    assert all(start > event.centre_s for start, event in zip(starts, train.events))


def test_fitted_levels_give_each_kick_its_final_step(train):
    rng = np.random.default_rng(3)
    fast = rng.uniform(-2e-3, 2e-3, len(train.events))
    slow = rng.uniform(-5e-4, 5e-4, len(train.events))
    times, phases = trajectory(train, fast, slow)
    levels, residual = isf.fit_levels(train, times, phases, TAU)
    steps = np.diff(np.concatenate([[0.0], levels]))
    assert np.max(np.abs(steps - (fast + slow))) < 1e-9
    assert residual < 1e-12
    half, _ = isf.fit_levels(train, times, phases, TAU, share=0.5)
    assert np.max(np.abs(half - levels)) < 1e-9
    wrong, _ = isf.fit_levels(train, times, phases, TAU / 2)
    assert np.max(np.abs(wrong - levels)) > 1e-5


def test_time_constant_is_found_from_both_runs(train):
    rng = np.random.default_rng(5)
    fast = rng.uniform(-2e-3, 2e-3, len(train.events))
    slow = rng.uniform(-5e-4, 5e-4, len(train.events))
    tracks = {"plus": trajectory(train, fast, slow, 2.2e-9),
              "minus": trajectory(train, -fast, -slow, 2.2e-9)}
    assert isf.time_constant(train, tracks) == pytest.approx(2.2e-9, rel=1e-3, abs=0)


def test_window_drift_against_rms_in_both_orders():
    late = isf.Sensitivity("ct", 1.0, np.array([3.0, 1.0]), np.array([-3.0, -1.0]))
    early = isf.Sensitivity("ct", 1.0, np.array([2.0, 1.0]), np.array([-2.0, -1.0]))
    rms = np.sqrt((3.0 ** 2 + 1.0) / 2)
    assert isf.window_drift(early, late) == pytest.approx(0.5 / rms, rel=1e-12, abs=0)
    assert isf.window_drift(late, early) == pytest.approx(0.5 / np.sqrt(2.5), rel=1e-12, abs=0)


def test_short_stretch_fails(train):
    times = np.arange(train.before()[0], train.stop, 5 * PERIOD)
    with pytest.raises(PnoiseError, match="fewer than 8 crossings"):
        isf.fit_levels(train, times, np.zeros_like(times), TAU)


def test_resample_moves_a_smooth_isf_to_the_nominal_phases():
    nominal = 2 * np.pi * np.arange(16) / 16
    landed = nominal + 0.05 * np.sin(nominal + 0.3)

    def isf_at(theta):
        return np.cos(theta) - 0.3 * np.sin(2 * theta) + 0.1

    assert np.max(np.abs(isf.resample(isf_at(landed), landed) - isf_at(nominal))) < 1e-12
    assert np.max(np.abs(isf.resample(isf_at(nominal), nominal) - isf_at(nominal))) < 1e-12
    assert np.max(np.abs(isf_at(landed) - isf_at(nominal))) > 0.03


def test_isf_at_more_noise_phases_than_kicks():
    """Kicks at 8 phases give h at 16 noise phases, the second tank node half a turn on."""
    kicked = 2 * np.pi * np.arange(8) / 8
    noise = 2 * np.pi * np.arange(16) / 16

    def isf_at(theta):
        return np.cos(theta) - 0.3 * np.sin(2 * theta) + 0.1 * np.cos(3 * theta) + 0.05

    point = SimpleNamespace(tank_nodes=["tkp", "tkn"], noise_phases=16)
    sensitivities = {"tkp": isf.Sensitivity("tkp", 0.5, 0.5 * isf_at(kicked),
                                            -0.5 * isf_at(kicked))}
    assert np.max(np.abs(isf.isf_of("tkp", point, sensitivities) - isf_at(noise))) < 1e-12
    assert np.max(np.abs(isf.isf_of("tkn", point, sensitivities)
                         - isf_at(noise + np.pi))) < 1e-12
    assert np.max(np.abs(isf.isf_of("diff", point, sensitivities)
                         - isf_at(noise) + isf_at(noise + np.pi))) < 1e-12
    point.noise_phases = 8
    assert np.max(np.abs(isf.isf_of("tkp", point, sensitivities) - isf_at(kicked))) < 1e-12


def test_counter_kicks_when_asked(train):
    train.point.kick_nodes[0].counter = True
    events = isf.Train(train.point, None, "", train.settled).events
    assert len(events) == 2 + 16 + 16 * 2
    assert [event.sign for event in events[18:22]] == [1, -1, 1, -1]


def test_landed_phases_are_read_from_the_run_itself(train):
    """A run whose phase steps at each kick is read where each of its kicks landed."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(-2e-2, 2e-2, len(train.events))
    times = np.arange(29e-9, train.stop + PERIOD, PERIOD / 64)
    lead = np.zeros_like(times)
    for event, step in zip(train.events, steps):
        lead[times >= event.centre_s] += step
    value = np.sin(2 * np.pi * (times - 29.95e-9) / PERIOD + lead)
    landed = isf.landed_phases(train, times, value)
    nominal = 2 * np.pi * np.array([event.phase for event in train.events]) / 16
    before = np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    assert np.max(np.abs(landed - nominal - before)) < 1e-6
    assert np.max(np.abs(before)) > 0.05


def test_signs_agree_when_each_run_is_read_at_its_own_phases():
    """Without counter kicks each run drifts by its own responses; read at its own landed
    phases the two signs agree, read at the unkicked run's phases they part."""
    nominal = 2 * np.pi * np.arange(16) / 16

    def isf_at(theta):
        return np.cos(theta) - 0.2 * np.sin(2 * theta) + 0.05

    responses, landed = {}, {}
    for sign in (1, -1):
        offset, steps, where = 0.0, [], []
        for theta in nominal:
            where.append(theta + offset)
            steps.append(sign * 2e-3 * isf_at(theta + offset))
            offset += steps[-1]
        responses[sign], landed[sign] = np.array(steps), np.array(where)
    plus = isf.resample(responses[1], landed[1])
    minus = isf.resample(responses[-1], landed[-1])
    largest = np.max(np.abs(plus - minus)) / 2
    assert np.max(np.abs(plus + minus)) / largest < 1e-4
    assert np.max(np.abs(responses[1] + responses[-1])) / largest > 5e-3
