import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("detector_line", ROOT / "benches" / "detector_line.py")
detector_line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(detector_line)

SWINGS = np.tile(np.linspace(0.3, 0.8, 6), 9)


def write_log(path, swings, levels):
    lines = ["ngspice header"]
    for swing, level in zip(swings, levels):
        lines.append(f"detpoint 1E-05 0.6 {swing:.2f} {swing} {level}")
    path.write_text("\n".join(lines) + "\n")


def test_exact_line_reads_zero(tmp_path):
    levels = 0.25 * SWINGS - 0.04
    write_log(tmp_path / "run.log", SWINGS, levels)
    swings, read = detector_line.read_points(tmp_path / "run.log")
    assert detector_line.line_error_pct(swings, read, 0.25, -0.04) == pytest.approx(0.0, abs=1e-9)
    slope, offset = detector_line.fit(swings, read)
    assert slope == pytest.approx(0.25)
    assert offset == pytest.approx(-0.04)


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


def test_short_log_fails(tmp_path):
    write_log(tmp_path / "run.log", SWINGS[:53], 0.25 * SWINGS[:53] - 0.04)
    with pytest.raises(SystemExit, match="expected 54"):
        detector_line.read_points(tmp_path / "run.log")


def test_garbled_line_fails(tmp_path):
    (tmp_path / "run.log").write_text("detpoint 1E-05 0.6 0.3 0.3 abc\n")
    with pytest.raises(SystemExit, match="unparsed"):
        detector_line.read_points(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run log"):
        detector_line.read_points(tmp_path / "run.log")
