import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import model_run  # noqa: E402
from model import tank  # noqa: E402

KNOWN = tank.TankParameters(c_fix=630e-15, c_unit=25e-15, c_var=40e-15, c_var_code=0.08e-15,
                            v_mid=0.55, v_width=0.09)
FIT_TUNES = (0.2, 0.4, 0.6, 0.8, 1.0)


def points(params, codes=(0, 7), tunes=FIT_TUNES):
    return [(code, tune, float(tank.frequency(params, code, tune))) for code in codes for tune in tunes]


# TUNING FIT
def test_fit_recovers_the_curve_between_its_points():
    fitted = tank.fit_tuning(points(KNOWN))
    for code in range(tank.CODES):
        for tune in np.linspace(0.2, 1.0, 17):
            assert float(tank.frequency(fitted, code, tune)) == pytest.approx(
                float(tank.frequency(KNOWN, code, tune)), rel=1e-6, abs=0)


def test_fit_gives_the_parameters_back():
    fitted = tank.fit_tuning(points(KNOWN))
    assert fitted.v_mid == pytest.approx(KNOWN.v_mid, rel=1e-4, abs=0)
    assert fitted.v_width == pytest.approx(KNOWN.v_width, rel=1e-4, abs=0)
    assert fitted.c_unit == pytest.approx(KNOWN.c_unit, rel=1e-4, abs=0)


def test_fit_needs_two_codes():
    with pytest.raises(tank.FitError):
        tank.fit_tuning(points(KNOWN, codes=(0,), tunes=np.linspace(0.2, 1.0, 9)))


def test_fit_needs_six_points():
    with pytest.raises(tank.FitError):
        tank.fit_tuning(points(KNOWN, tunes=(0.2, 0.6)))


def test_fit_refuses_a_band_bank_that_runs_backwards():
    # Code 7 above code 0 needs a negative step, which no band bank gives.
    backwards = [(7 - code, tune, freq) for code, tune, freq in points(KNOWN)]
    with pytest.raises(tank.FitError):
        tank.fit_tuning(backwards)


def test_tuning_gain_is_the_slope():
    step = 1e-5
    for tune in (0.3, 0.55, 0.9):
        slope = (tank.frequency(KNOWN, 4, tune + step) - tank.frequency(KNOWN, 4, tune - step)) / (2 * step)
        assert float(tank.tuning_gain(KNOWN, 4, tune)) == pytest.approx(float(slope), rel=1e-5, abs=0)


def test_frequency_of_a_plain_tank():
    flat = tank.TankParameters(c_fix=700e-15, c_unit=0, c_var=0, c_var_code=0, v_mid=0.5, v_width=0.1)
    expected = 1 / (2 * math.pi * math.sqrt(tank.L_DIFF * 700e-15))
    assert float(tank.frequency(flat, 3, 0.7)) == pytest.approx(expected, rel=1e-12, abs=0)


# SWING
def test_hard_limit_swing():
    # With a large small-signal gain the pair is a square wave of +-i_lim, whose fundamental is 4/pi of it.
    amplitude = tank.swing_amplitude(g_neg=1.0, i_lim=1e-3, r_loss=300)
    assert amplitude == pytest.approx(4 / math.pi * 1e-3 * 300, rel=2e-3, abs=0)


def test_no_swing_under_unity_loop_gain():
    assert tank.swing_amplitude(g_neg=0.9 / 300, i_lim=1e-3, r_loss=300) == 0.0


def test_current_limit_inverts_the_swing():
    i_lim = tank.fit_current_limit(0.5, 2 / 300, 300)
    assert tank.swing_amplitude(2 / 300, i_lim, 300) == pytest.approx(0.5, rel=1e-6, abs=0)


# PARAMETER FILE
def test_parameters_round_trip(tmp_path):
    path = tmp_path / "tt.toml"
    KNOWN.write(path, "test parameters")
    assert tank.TankParameters.read(path) == tank.TankParameters(
        **{name: float(f"{value:.6g}") for name, value in vars(KNOWN).items()})


def test_unknown_parameter_is_refused(tmp_path):
    path = tmp_path / "tt.toml"
    KNOWN.write(path, "test parameters")
    path.write_text(path.read_text() + "c_extra = 1e-15\n")
    with pytest.raises(tank.FitError):
        tank.TankParameters.read(path)


# TRANSISTOR RUN LOG
LEVELS = (1.0, 0.6)


def run_log(freq_late=10.5e9, start_offset=0.0, read_end_ns=None):
    times = model_run.level_times(LEVELS)
    lines = [f"dcpoint {node} 0.5" for node in model_run.SLOW_NODES]
    lines += [f"startpoint {node} {0.5 + start_offset}" for node in model_run.SLOW_NODES]
    for level, (_, end) in zip(LEVELS, times):
        read_end = (end - 0.2 if read_end_ns is None else read_end_ns) * 1e-9
        lines.append(f"tunepoint {level:g} 10.5e9 {freq_late} 0.5 0.5 {read_end}")
    return "\n".join(lines), times


def test_settled_log_is_read():
    text, times = run_log()
    settled = model_run.parse_core(text, "core0", LEVELS, times)
    assert settled == {1.0: (10.5e9, 0.5), 0.6: (10.5e9, 0.5)}


def test_unsettled_frequency_fails():
    text, times = run_log(freq_late=10.5e9 * (1 + 5e-4))
    with pytest.raises(SystemExit, match="not settled"):
        model_run.parse_core(text, "core0", LEVELS, times)


def test_false_operating_point_fails():
    text, times = run_log(start_offset=2e-3)
    with pytest.raises(SystemExit, match="off its DC value"):
        model_run.parse_core(text, "core0", LEVELS, times)


def test_read_outside_the_level_fails():
    text, times = run_log(read_end_ns=3.0)
    with pytest.raises(SystemExit, match="outside its window"):
        model_run.parse_core(text, "core0", LEVELS, times)


def test_unparsed_line_fails():
    text, times = run_log()
    with pytest.raises(SystemExit, match="unparsed"):
        model_run.parse_core(text + "\ntunepoint 0.6 nan", "core0", LEVELS, times)


def test_levels_hold_their_value_through_the_read():
    levels = model_run.JOBS[0]
    times = model_run.level_times(levels)
    fields = model_run.pwl_text(levels, times).split()
    pairs = [(float(fields[i].rstrip("n")), float(fields[i + 1])) for i in range(0, len(fields), 2)]
    assert times[0] == (0.0, model_run.FIRST_HOLD_NS)
    for level, (start, end) in zip(levels, times):
        read_from = end - model_run.WINDOW_NS
        assert read_from >= start + model_run.RAMP_NS
        held = [value for time, value in pairs if start + model_run.RAMP_NS <= time <= end]
        assert held and all(value == level for value in held)
