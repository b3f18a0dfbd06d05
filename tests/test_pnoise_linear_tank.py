import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pnoise import point as point_file, settle
from pnoise import isf
from pnoise.ngspice import Simulator, load_fragment
from pnoise.point import KickNode

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KT = 1.380649e-23 * 300.15

# Differential equivalents of tests/cases/linear_tank.spice
RESISTANCE = 300.0
CAPACITANCE = 0.5e-12 + 0.4e-12 / 2
INDUCTANCE = 0.35e-9


def leeson(swing, offset):
    return 10 * math.log10(KT / (RESISTANCE * CAPACITANCE ** 2 * swing ** 2
                                 * (2 * math.pi * offset) ** 2))


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("linear_tank")
    result = subprocess.run(
        [sys.executable, "-m", "pnoise", "tests/cases/linear_tank.toml", "--folder", str(folder)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "estimate" in result.stdout
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    values = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    return values


def test_linear_tank_against_leeson(figures):
    swing = figures["swing_vpk_diff"]
    assert figures["pn_1mhz_dbc"] == pytest.approx(leeson(swing, 1e6), abs=1.0)
    assert figures["pn_100khz_dbc"] == pytest.approx(leeson(swing, 1e5), abs=1.0)
    assert figures["pn_100khz_dbc"] - figures["pn_1mhz_dbc"] == pytest.approx(20.0, abs=0.05)


def test_linear_tank_frequency_and_shares(figures):
    resonance = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE)) / 1e9
    assert figures["freq_ghz"] == pytest.approx(resonance, rel=0.02, abs=0)
    assert figures["share_tank_loss_1mhz_pct"] == pytest.approx(100.0, rel=1e-9, abs=0)
    assert "share_tail_path_1mhz_pct" not in figures
    assert set(figures) == {"pn_1mhz_dbc", "pn_100khz_dbc", "freq_ghz", "swing_vpk_diff",
                            "share_tank_loss_1mhz_pct", "share_tank_loss_100khz_pct",
                            "ignored_common_mode_1mhz_pct", "ignored_common_mode_100khz_pct"}
    assert figures["ignored_common_mode_1mhz_pct"] < 1e-6


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    point = point_file.load(CASES / "linear_tank.toml")
    point.kick_nodes.append(KickNode("tkn", point.kick_nodes[0].capacitance_f))
    simulator = Simulator(ROOT, folder=tmp_path_factory.mktemp("trains"))
    fragment = load_fragment(point.fragment, ROOT)
    settled = settle.run(point, simulator, fragment)
    train = isf.Train(point, simulator, fragment, settled)
    capacitances = {node.name: node.capacitance_f for node in point.kick_nodes}
    result, _ = isf.measure(point, simulator, train, capacitances)
    return settled, result


def test_kicks_follow_the_linear_tank_isf(readings):
    # A charge q into one node steps the differential voltage by q / (2 C), and a step at
    # phase theta of V sin(theta) advances the phase by cos(theta) times the step over V.
    settled, result = readings
    theta = 2 * np.pi * np.arange(16) / 16
    expected = np.cos(theta) / (2 * CAPACITANCE * settled.swing_v)
    measured = result.sensitivities["tkp"].h
    assert np.max(np.abs(measured - expected)) < 0.03 * np.max(expected)


def test_sign_swapped_kick_gives_same_sensitivity(readings):
    _, result = readings
    first, second = result.sensitivities["tkp"], result.sensitivities["tkn"]
    assert first.asymmetry < 0.01
    assert second.asymmetry < 0.01
    mirrored = np.roll(first.h, -8)
    assert np.max(np.abs(second.h - mirrored)) < 0.01 * np.max(np.abs(first.h))


def test_kick_train_holds_the_settled_state(readings):
    _, result = readings
    assert result.hold_error < 2e-3
    assert result.phase_error_rad < 0.02
    for node, item in result.sensitivities.items():
        assert isf.window_drift(result.early[node], item) < 0.01
