import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("detector_line", ROOT / "benches" / "detector_line.py")
detector_line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(detector_line)

AMPLITUDES = detector_line.AMPLITUDES
BIASES = (9e-6, 10e-6, 11e-6)


def rows(level=lambda swing, bias: 0.25 * swing + 0.04, start_error=1e-7, drift=0.0):
    table = []
    for bias in BIASES:
        for amplitude in AMPLITUDES:
            swing = 0.995 * amplitude
            value = level(swing, bias)
            table.append((bias, amplitude, swing, value, value + drift, start_error))
    return table


def write_log(path, table):
    lines = ["ngspice header", "swing = 0.3"]
    for bias, amplitude, swing, value, early, error in table:
        errors = " ".join(f"{error:.4e}" for _ in range(5))
        lines.append(f"detpoint {bias:.1e} {amplitude} {swing} {value} {early} {errors}")
    path.write_text("\n".join(lines) + "\n")


def test_exact_line_reads_zero(tmp_path):
    write_log(tmp_path / "run.log", rows())
    read = detector_line.read_points(tmp_path / "run.log")
    swings, levels = detector_line.line_points(read)
    assert len(swings) == 18
    assert detector_line.line_error_pct(swings, levels, 0.25, 0.04) == pytest.approx(0.0, abs=1e-9)
    slope, offset = detector_line.fit(swings, levels)
    assert slope == pytest.approx(0.25, rel=1e-9)
    assert offset == pytest.approx(0.04, rel=1e-9)


def test_fit_on_scattered_points_is_the_relative_least_squares_line():
    swings = np.array([0.3, 0.5, 0.8, 0.8])
    levels = np.array([0.10, 0.15, 0.30, 0.25])

    # Normal equations of sum(((level - line) / level)^2), solved by hand.
    weight = 1 / levels ** 2
    sw, sx, sy = weight.sum(), (weight * swings).sum(), (weight * levels).sum()
    sxx, sxy = (weight * swings ** 2).sum(), (weight * swings * levels).sum()
    slope = (sw * sxy - sx * sy) / (sw * sxx - sx ** 2)
    offset = (sy - slope * sx) / sw

    fitted = detector_line.fit(swings, levels)
    assert fitted[0] == pytest.approx(slope, rel=1e-9)
    assert fitted[1] == pytest.approx(offset, rel=1e-9)
    unweighted = np.polyfit(swings, levels, 1)
    assert abs(unweighted[0] - slope) > 0.01


def test_known_error_and_worst_in_both_orders():
    swings = np.array([0.3, 0.8])
    line = 0.25 * swings - 0.04
    low_worse = line * np.array([1.10, 1.05])
    high_worse = line * np.array([1.05, 0.90])
    assert detector_line.line_error_pct(swings, low_worse, 0.25, -0.04) == pytest.approx(10.0)
    assert detector_line.line_error_pct(swings, high_worse, 0.25, -0.04) == pytest.approx(10.0)
    assert detector_line.line_error_pct(swings[::-1], low_worse[::-1], 0.25, -0.04) == pytest.approx(10.0)


def test_doubled_output_is_caught():
    swings = np.linspace(0.3, 0.8, 6)
    assert detector_line.line_error_pct(swings, 2 * (0.25 * swings - 0.04), 0.25, -0.04) == pytest.approx(100.0)


def test_dead_and_live_levels_pick_the_worst_bias_in_both_orders(tmp_path):
    for order in (1, -1):
        def level(swing, bias, order=order):
            return 0.25 * swing + 0.04 + order * (bias - 10e-6) * 1e3

        write_log(tmp_path / "run.log", rows(level))
        dead, live = detector_line.dead_and_live(detector_line.read_points(tmp_path / "run.log"))
        assert dead == pytest.approx(0.041, rel=1e-9)
        assert live == pytest.approx(0.25 * 0.995 * 0.15 + 0.039, rel=1e-9)


def test_dead_level_is_read_at_zero_swing_not_at_the_live_point(tmp_path):
    write_log(tmp_path / "run.log", rows(lambda swing, bias: 0.3 * swing + 0.03))
    dead, live = detector_line.dead_and_live(detector_line.read_points(tmp_path / "run.log"))
    assert dead == pytest.approx(0.03, rel=1e-9)
    assert live - dead == pytest.approx(0.3 * 0.995 * 0.15, rel=1e-9)


def test_false_start_fails(tmp_path):
    write_log(tmp_path / "run.log", rows(start_error=1.5e-3))
    with pytest.raises(SystemExit, match="operating point"):
        detector_line.read_points(tmp_path / "run.log")


def test_unsettled_point_fails(tmp_path):
    write_log(tmp_path / "run.log", rows(drift=1e-3))
    with pytest.raises(SystemExit, match="still moves"):
        detector_line.read_points(tmp_path / "run.log")


def test_short_log_fails(tmp_path):
    write_log(tmp_path / "run.log", rows()[:-1])
    with pytest.raises(SystemExit, match="expected 24"):
        detector_line.read_points(tmp_path / "run.log")


def test_missing_amplitude_fails(tmp_path):
    table = [row if row[1] != 0.15 else (row[0], 0.25) + row[2:] for row in rows()]
    write_log(tmp_path / "run.log", table)
    with pytest.raises(SystemExit, match="every amplitude"):
        detector_line.read_points(tmp_path / "run.log")


def test_garbled_line_fails(tmp_path):
    (tmp_path / "run.log").write_text("detpoint 1E-05 0.3 0.3 abc 0.1 0 0 0 0 0\n")
    with pytest.raises(SystemExit, match="unparsed"):
        detector_line.read_points(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run log"):
        detector_line.read_points(tmp_path / "run.log")
