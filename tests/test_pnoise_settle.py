from pathlib import Path

import numpy as np
import pytest

from pnoise import PnoiseError, point as point_file, settle
from pnoise.rawfile import Plot

CASES = Path(__file__).parent / "cases"
PERIOD = 100e-12


@pytest.fixture
def point():
    return point_file.load(CASES / "linear_tank.toml")


def plots(point, swing=0.3, growth=0.0, gate=0.5):
    time = np.arange(point.settle_s - point.settle_window_s, point.settle_s + 1e-13, 1e-12)
    envelope = 0.5 * swing * (1 + growth * (time - time[0]) / (time[-1] - time[0]))
    phase = 2 * np.pi * time / PERIOD
    transient = Plot("synthetic", "Transient Analysis", {
        "time": time,
        "tkp": envelope * np.sin(phase),
        "tkn": -envelope * np.sin(phase),
        "tg": np.full_like(time, gate),
        "ct": 0.4 + 0.01 * np.cos(2 * phase),
    })
    operating = Plot("synthetic", "Operating Point", {"tg": np.array([0.5]), "tkp": np.zeros(1),
                                                      "ct": np.array([0.48])})
    return operating, transient


def test_settled_state_is_read(point):
    settled = settle.analyse(point, *plots(point))
    assert settled.period_s == pytest.approx(PERIOD, rel=1e-6, abs=0)
    assert settled.swing_v == pytest.approx(0.3, rel=1e-4, abs=0)
    assert settled.node_peaks["tkp"] == pytest.approx(0.15, rel=1e-3, abs=0)
    assert len(settled.phase_times) == 16
    assert settled.means["ct"] == pytest.approx(0.4, abs=2e-4)
    assert settled.bias_errors["ct"] == pytest.approx(-0.08, abs=2e-4)


@pytest.mark.parametrize("swing", [0.14, 0.149])
def test_small_swing_is_refused(point, swing):
    with pytest.raises(PnoiseError, match="under 0.15 V"):
        settle.analyse(point, *plots(point, swing=swing))


def test_swing_just_above_limit_passes(point):
    assert settle.analyse(point, *plots(point, swing=0.151)).swing_v > 0.15


@pytest.mark.parametrize("growth", [3e-3, -3e-3])
def test_moving_envelope_is_refused_both_ways(point, growth):
    with pytest.raises(PnoiseError, match="envelope still moves"):
        settle.analyse(point, *plots(point, growth=growth))


def test_slow_envelope_passes(point):
    assert settle.analyse(point, *plots(point, growth=5e-4)).envelope_drift < 1e-3


@pytest.mark.parametrize("gate", [0.5012, 0.4988])
def test_tail_gate_off_its_bias_is_refused_both_ways(point, gate):
    with pytest.raises(PnoiseError, match="tail gate tg"):
        settle.analyse(point, *plots(point, gate=gate))


@pytest.mark.parametrize("gate", [0.5008, 0.4992])
def test_tail_gate_within_a_millivolt_passes(point, gate):
    settled = settle.analyse(point, *plots(point, gate=gate))
    assert settled.tail_gate_error_v == pytest.approx(gate - 0.5, abs=1e-6)


def test_settle_that_stopped_early_is_refused(point):
    operating, transient = plots(point)
    keep = transient["time"] < point.settle_s - 0.3e-9
    short = Plot("synthetic", "Transient Analysis",
                 {name: values[keep] for name, values in transient.vectors.items()})
    with pytest.raises(PnoiseError, match="stops at"):
        settle.analyse(point, operating, short)


def test_missing_bias_node_is_refused(point):
    operating, transient = plots(point)
    del transient.vectors["tg"]
    with pytest.raises(PnoiseError, match="tg is missing"):
        settle.analyse(point, operating, transient)
