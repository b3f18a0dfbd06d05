import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tuning_cover", ROOT / "benches" / "tuning_cover.py")
tuning_cover = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tuning_cover)


def write_log(path, freqs, swing=0.4):
    lines = ["ngspice header"]
    for code, row in enumerate(freqs):
        for tune, freq in zip(tuning_cover.TUNES, row):
            lines.append(f"tunepoint {code} {tune} {freq} {swing}")
    path.write_text("\n".join(lines) + "\n")


def ladder(step=0.25, span=0.35, top=11.0):
    # Code 0 highest; each band rises with vtune.
    return [[top - code * step - span, top - code * step - span / 2, top - code * step] for code in range(8)]


def test_full_cover_and_overlap(tmp_path):
    write_log(tmp_path / "run.log", ladder())
    freqs = tuning_cover.read_points(tmp_path / "run.log")
    spans = [tuning_cover.monotonic_span(row) for row in freqs]
    assert tuning_cover.cover_pct(spans) == pytest.approx(100.0)
    assert tuning_cover.smallest_overlap_mhz(spans) == pytest.approx(100.0)


def test_hole_is_counted(tmp_path):
    # Steps of 0.5 GHz against spans of 0.35 GHz leave 0.15 GHz holes.
    freqs = np.array(ladder(step=0.5))
    spans = [tuning_cover.monotonic_span(row) for row in freqs]
    assert tuning_cover.cover_pct(spans) < 100
    assert tuning_cover.smallest_overlap_mhz(spans) == pytest.approx(-150.0)


def test_folded_band_covers_only_its_rising_part():
    assert tuning_cover.monotonic_span(np.array([10.0, 10.3, 10.1])) == (10.0, 10.3)
    assert tuning_cover.monotonic_span(np.array([10.3, 10.0, 10.2])) == (10.0, 10.2)
    flat = tuning_cover.monotonic_span(np.array([10.0, 10.0, 10.0]))
    assert flat[1] - flat[0] == 0


def test_smallest_overlap_in_both_orders():
    wide = (10.0, 10.6)
    spans_a = [(10.5, 11.0), wide, (9.7, 10.1), (9.3, 9.75)]
    spans_b = [(10.5, 11.0), (10.05, 10.6), (9.7, 10.1), (9.3, 9.65)]
    original = tuning_cover.CODES
    tuning_cover.CODES = 4
    try:
        assert tuning_cover.smallest_overlap_mhz(spans_a) == pytest.approx(50.0)
        assert tuning_cover.smallest_overlap_mhz(spans_b) == pytest.approx(-50.0)
    finally:
        tuning_cover.CODES = original


def test_dead_point_fails(tmp_path):
    write_log(tmp_path / "run.log", ladder(), swing=0.1)
    with pytest.raises(SystemExit, match="under"):
        tuning_cover.read_points(tmp_path / "run.log")


def test_missing_point_fails(tmp_path):
    write_log(tmp_path / "run.log", ladder()[:7])
    with pytest.raises(SystemExit, match="missing"):
        tuning_cover.read_points(tmp_path / "run.log")


def test_garbled_line_fails(tmp_path):
    (tmp_path / "run.log").write_text("tunepoint 0 0.2 ten 0.4\n")
    with pytest.raises(SystemExit, match="unparsed"):
        tuning_cover.read_points(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run log"):
        tuning_cover.read_points(tmp_path / "run.log")
