import numpy as np
import pytest

from pnoise import combine
from pnoise.isf import Sensitivity

KT = 1.380649e-23 * 300.15
PHASES = 2 * np.pi * np.arange(16) / 16


def test_sinusoidal_isf_gives_leeson():
    resistance, capacitance, swing, offset = 300.0, 0.7e-12, 0.25, 1e6
    h = np.sin(PHASES) / (capacitance * swing)
    density = np.array([4 * KT / resistance] * 3)
    value = combine.hajimiri_lee(h, density, offset, 2, 1)
    leeson = KT / (resistance * capacitance ** 2 * swing ** 2 * (2 * np.pi * offset) ** 2)
    assert value == pytest.approx(leeson, rel=1e-9, abs=0)


def test_sign_of_isf_does_not_matter():
    h = 1e12 * (np.sin(PHASES) + 0.1)
    density = np.outer(1 + 0.5 * np.cos(PHASES), [5e-22, 2e-22, 1e-22])
    assert combine.hajimiri_lee(h, density, 1e5, 2, 0) == pytest.approx(
        combine.hajimiri_lee(-h, density, 1e5, 2, 0), rel=1e-12, abs=0)


def test_flicker_needs_a_dc_term():
    density = np.array([1e-20, 1e-21, 1e-22])
    balanced = combine.hajimiri_lee(1e12 * np.sin(PHASES), density, 1e5, 2, 0)
    white = combine.hajimiri_lee(1e12 * np.sin(PHASES), density, 1e5, 2, 0, flicker=False)
    assert balanced == pytest.approx(white, rel=1e-9, abs=0)
    offset = 1e12 * (np.sin(PHASES) + 0.2)
    excess = (0.2e12) ** 2 * (1e-20 - 1e-22) / (2 * (2 * np.pi * 1e5) ** 2)
    assert combine.hajimiri_lee(offset, density, 1e5, 2, 0) - combine.hajimiri_lee(
        offset, density, 1e5, 2, 0, flicker=False) == pytest.approx(excess, rel=1e-9, abs=0)


def test_cyclostationary_window_weights_the_isf():
    # The same mean power counts twice when it arrives only where the ISF peaks.
    h = 1e12 * np.sin(PHASES)
    peaked = np.zeros((16, 3))
    peaked[[4, 12], :] = 8e-22
    even = np.full((16, 3), 1e-22)
    assert combine.hajimiri_lee(h, peaked, 1e6, 2, 1) == pytest.approx(
        2 * combine.hajimiri_lee(h, even, 1e6, 2, 1), rel=1e-9, abs=0)


def test_modulation_term():
    # 400 MHz/V on 10 nV/rtHz at 1 MHz offset
    assert combine.modulation(4e8, 1e-16, 1e6) == pytest.approx(8e-12, rel=1e-12, abs=0)
    assert combine.dbc(1e-11) == pytest.approx(-110.0)


def test_sign_swapped_kick_gives_same_sensitivity():
    plus = np.array([1.0e-3, 0.5e-3, -0.8e-3])
    minus = np.array([-1.01e-3, -0.49e-3, 0.8e-3])
    forward = Sensitivity("tkp", 1e-15, plus, minus)
    swapped = Sensitivity("tkp", -1e-15, minus, plus)
    assert np.allclose(forward.h, swapped.h, rtol=1e-12)
    assert forward.h[0] == pytest.approx(1.005e12)


def test_asymmetry_against_largest_response_in_both_orders():
    small = Sensitivity("tkp", 1e-15, np.array([1e-3, 2e-5]), np.array([-1e-3, 0.0]))
    assert small.asymmetry == pytest.approx(0.02)
    swapped = Sensitivity("tkp", 1e-15, np.array([2e-5, 1e-3]), np.array([0.0, -1e-3]))
    assert swapped.asymmetry == pytest.approx(0.02)
    worse = Sensitivity("tkp", 1e-15, np.array([1e-3, -1e-3]), np.array([-0.95e-3, 1e-3]))
    assert worse.asymmetry == pytest.approx(0.05)
    reversed_order = Sensitivity("tkp", 1e-15, np.array([-1e-3, 1e-3]),
                                 np.array([1e-3, -0.95e-3]))
    assert reversed_order.asymmetry == pytest.approx(0.05)
    assert Sensitivity("ct", 1e-15, np.zeros(2), np.zeros(2)).asymmetry == np.inf
