import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pnoise import point as point_file, settle
from pnoise.isf import Restarter
from pnoise.ngspice import Simulator, load_fragment
from pnoise.point import KickNode
from pnoise.waveform import phase_shift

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
    assert figures["freq_ghz"] == pytest.approx(resonance, rel=0.02)
    assert figures["share_tank_loss_1mhz_pct"] == pytest.approx(100.0)
    assert "share_tail_path_1mhz_pct" not in figures
    assert set(figures) == {"pn_1mhz_dbc", "pn_100khz_dbc", "freq_ghz", "swing_vpk_diff",
                            "share_tank_loss_1mhz_pct", "share_tank_loss_100khz_pct"}


@pytest.fixture(scope="module")
def restarter(tmp_path_factory):
    point = point_file.load(CASES / "linear_tank.toml")
    point.kick_nodes.append(KickNode("tkn", point.kick_nodes[0].capacitance_f))
    simulator = Simulator(ROOT, folder=tmp_path_factory.mktemp("restarts"))
    fragment = load_fragment(point.fragment, ROOT)
    settled = settle.run(point, simulator, fragment)
    restarter = Restarter(point, simulator, fragment, settled)
    restarter.phase_zero, _ = restarter.probe()
    return restarter


def kicked(restarter, label, phase, charges, reference_phase=None):
    """Phase shift of a kick at `phase` against an unkicked run timed for `reference_phase`."""
    period = restarter.period
    centre = restarter.phase_zero + phase * period / restarter.point.phases
    start, stop, end = restarter.window(centre)
    reference_centre = centre
    if reference_phase is not None:
        reference_centre = restarter.phase_zero + reference_phase * period / restarter.point.phases
        end = max(end, restarter.window(reference_centre)[2])
    jobs = [restarter.job(f"{label}_ref", "reference", end, {}, reference_centre),
            restarter.job(label, "kick", end, charges, centre)]
    reference, run = (restarter.read(result, end) for result in restarter.simulator.map(jobs))
    nodes = restarter.point.tank_nodes
    return phase_shift(reference["time"], settle.differential(reference, nodes),
                       run["time"], settle.differential(run, nodes), start, stop, period)


def test_zero_kick_reads_under_1e4_rad(restarter):
    # The unkicked run has its breakpoints at another phase, so only numerical error is left.
    shift = kicked(restarter, "zero", 7, {"tkp": 0.0}, reference_phase=2)
    assert abs(shift) < 1e-4


def test_sign_swapped_kick_gives_same_sensitivity(restarter):
    charge = 2e-15
    plus = kicked(restarter, "tkp_plus", 2, {"tkp": charge})
    minus = kicked(restarter, "tkp_minus", 2, {"tkp": -charge})
    swapped_plus = kicked(restarter, "tkn_minus", 2, {"tkn": -charge})
    swapped_minus = kicked(restarter, "tkn_plus", 2, {"tkn": charge})
    h = (plus - minus) / (2 * charge)
    swapped = (swapped_plus - swapped_minus) / (2 * charge)
    assert abs(plus) > 1e-3
    assert swapped == pytest.approx(h, rel=0.01)
    assert -minus == pytest.approx(plus, rel=0.01)


def test_second_node_repeats_half_a_period_later(restarter):
    charge = 2e-15
    late = (kicked(restarter, "tkp_late_plus", 10, {"tkp": charge})
            - kicked(restarter, "tkp_late_minus", 10, {"tkp": -charge})) / (2 * charge)
    second = (kicked(restarter, "tkn_early_plus", 2, {"tkn": charge})
              - kicked(restarter, "tkn_early_minus", 2, {"tkn": -charge})) / (2 * charge)
    assert second == pytest.approx(late, rel=0.01)
    assert np.sign(late) != np.sign(kicked(restarter, "tkp_early", 2, {"tkp": charge}))
