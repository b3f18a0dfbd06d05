import numpy as np
import pytest

from pnoise import PnoiseError, waveform

PERIOD = 100e-12
OMEGA = 2 * np.pi / PERIOD


def sine(step_rad=0.0, at=2e-9, amplitude=0.4, stop=6e-9, dt=1e-12):
    time = np.arange(0, stop, dt)
    return time, amplitude * np.sin(OMEGA * time + step_rad * (time > at))


def test_known_steps_both_directions():
    reference_time, reference = sine()
    for step in (0.01, -0.003, 0.0007, -0.02):
        time, value = sine(step)
        shift = waveform.phase_shift(reference_time, reference, time, value, 3e-9, 5e-9, PERIOD)
        assert shift == pytest.approx(step, rel=1e-3, abs=1e-7)


def test_step_on_other_time_grid():
    # The kicked run has its own time points, as ngspice gives it.
    reference_time, reference = sine()
    time = np.sort(np.concatenate([np.arange(0, 6e-9, 1.3e-12), [2.0004e-9]]))
    value = 0.4 * np.sin(OMEGA * time + 0.005 * (time > 2e-9))
    shift = waveform.phase_shift(reference_time, reference, time, value, 3e-9, 5e-9, PERIOD)
    assert shift == pytest.approx(0.005, rel=2e-3, abs=0)


def test_zero_step_reads_under_1e4_rad():
    reference_time, reference = sine()
    time = np.arange(0, 6e-9, 0.7e-12)
    value = 0.4 * np.sin(OMEGA * time)
    assert abs(waveform.phase_shift(reference_time, reference, time, value, 3e-9, 5e-9,
                                    PERIOD)) < 1e-4


def test_truncated_waveform_fails():
    reference_time, reference = sine()
    time, value = sine(0.01, stop=4e-9)
    with pytest.raises(PnoiseError, match="ends before"):
        waveform.phase_shift(reference_time, reference, time, value, 3e-9, 5e-9, PERIOD)


def test_step_beyond_a_quarter_period_fails():
    reference_time, reference = sine()
    time, value = sine(2.0)
    with pytest.raises(PnoiseError, match="quarter"):
        waveform.phase_shift(reference_time, reference, time, value, 3e-9, 5e-9, PERIOD)


def test_flat_waveform_fails():
    time = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(PnoiseError, match="zero crossings"):
        waveform.phase_shift(time, np.ones_like(time), time, np.ones_like(time), 3e-9, 5e-9,
                             PERIOD)


def test_period_and_amplitude():
    time, value = sine(amplitude=0.3)
    period, spread = waveform.period(time, value + 0.01)
    assert period == pytest.approx(PERIOD, rel=1e-6, abs=0)
    assert spread < 1e-4
    amplitudes = waveform.cycle_amplitudes(time, value + 0.2, 1e-9, 3e-9)
    assert amplitudes == pytest.approx(0.3, rel=1e-4, abs=0)


def test_coarse_steps_fail():
    time = np.arange(0, 6e-9, 20e-12)
    with pytest.raises(PnoiseError, match="too coarse"):
        waveform.cycle_amplitudes(time, np.sin(OMEGA * time + 0.1), 1e-9, 3e-9)


def test_garbled_arrays_fail():
    time, value = sine()
    with pytest.raises(PnoiseError, match="shape"):
        waveform.crossings(time, value[:-1])
    bad = value.copy()
    bad[10] = np.nan
    with pytest.raises(PnoiseError, match="finite"):
        waveform.crossings(time, bad)
    with pytest.raises(PnoiseError, match="increasing"):
        waveform.crossings(time[::-1], value)
