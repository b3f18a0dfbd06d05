import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tuning_cover", ROOT / "benches" / "tuning_cover.py")
tuning_cover = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tuning_cover)

CASES = ROOT / "tests" / "cases"
DC = {"tgate": 0.4997, "vgf": 1.0236, "vgfl": 0.7491, "dtail": 0.6784, "ct": 0.4739}


def write_log(path, freqs, swing=0.4, start_offset=None, drift_ghz=0.0, read_at=None):
    lines = ["ngspice header"]
    for code, row in enumerate(freqs):
        for node, value in DC.items():
            lines.append(f"dcpoint {code} {node} {value}")
            shift = start_offset.get((code, node), 0.0) if start_offset else 0.0
            lines.append(f"startpoint {code} {node} {value + shift}")
        for tune, freq in zip(tuning_cover.TUNES, row):
            end = read_at if read_at is not None else tuning_cover.WINDOWS[tune][1] - 0.2e-9
            lines.append(f"tunepoint {code} {tune} {freq - drift_ghz} {freq} {swing} {swing} {end}")
    path.write_text("\n".join(lines) + "\n")


def ladder(step=0.25, span=0.35, top=11.0):
    # Code 0 highest; each band rises with vtune.
    return [[top - code * step - span, top - code * step - span / 2, top - code * step] for code in range(8)]


def test_full_cover_and_overlap(tmp_path):
    write_log(tmp_path / "tuning.log", ladder())
    freqs = tuning_cover.read_points(tmp_path / "tuning.log")
    spans = [tuning_cover.monotonic_span(row) for row in freqs]
    assert tuning_cover.cover_pct(spans) == pytest.approx(100.0, abs=1e-9)
    assert tuning_cover.smallest_overlap_mhz(spans) == pytest.approx(100.0, abs=1e-6)


def test_hole_is_counted(tmp_path):
    # Steps of 0.5 GHz against spans of 0.35 GHz leave 0.15 GHz holes.
    freqs = np.array(ladder(step=0.5))
    spans = [tuning_cover.monotonic_span(row) for row in freqs]
    assert tuning_cover.cover_pct(spans) < 100
    assert tuning_cover.smallest_overlap_mhz(spans) == pytest.approx(-150.0, abs=1e-6)


def test_cover_of_a_half_window():
    # One band from 9.6 to 10.0 GHz covers half of 9.6 to 10.4 GHz.
    assert tuning_cover.cover_pct([(9.4, 10.0)]) == pytest.approx(50.0, abs=1e-9)


def test_folded_band_covers_only_its_rising_part():
    assert tuning_cover.monotonic_span(np.array([10.0, 10.3, 10.1])) == (10.0, 10.3)
    assert tuning_cover.monotonic_span(np.array([10.3, 10.0, 10.2])) == (10.0, 10.2)
    flat = tuning_cover.monotonic_span(np.array([10.0, 10.0, 10.0]))
    assert flat[1] - flat[0] == 0


def test_smallest_overlap_in_both_orders():
    spans_a = [(10.5, 11.0), (10.0, 10.6), (9.7, 10.1), (9.3, 9.75)]
    spans_b = [(10.5, 11.0), (10.05, 10.6), (9.7, 10.1), (9.3, 9.65)]
    original = tuning_cover.CODES
    tuning_cover.CODES = 4
    try:
        assert tuning_cover.smallest_overlap_mhz(spans_a) == pytest.approx(50.0, abs=1e-6)
        assert tuning_cover.smallest_overlap_mhz(spans_b) == pytest.approx(-50.0, abs=1e-6)
    finally:
        tuning_cover.CODES = original


def test_recorded_run_reads_back():
    # Collected lines of the bench at tt on the extracted core with both varactor slices on one
    # level, the 28 ns schedule of the levels and trapezoidal steps.
    freqs = tuning_cover.read_points(CASES / "tuning_slices_tt.log")
    assert freqs[0, 2] == pytest.approx(10.8024, abs=1e-9)
    assert freqs[7, 0] == pytest.approx(9.27644, abs=1e-9)
    spans = [tuning_cover.monotonic_span(row) for row in freqs]
    assert tuning_cover.smallest_overlap_mhz(spans) == pytest.approx(124.0, abs=0.05)


@pytest.mark.parametrize("node", tuning_cover.SLOW_NODES)
def test_false_start_fails(tmp_path, node):
    write_log(tmp_path / "tuning.log", ladder(), start_offset={(3, node): -1.5e-3})
    with pytest.raises(SystemExit, match=f"code 3 starts with {node} -1.50 mV"):
        tuning_cover.read_points(tmp_path / "tuning.log")


def test_start_within_tolerance_passes(tmp_path):
    write_log(tmp_path / "tuning.log", ladder(), start_offset={(3, "tgate"): 0.5e-3})
    tuning_cover.read_points(tmp_path / "tuning.log")


def edited_ladder(tmp_path, old, new):
    """A settled ladder's log with one line changed."""
    log = tmp_path / "tuning.log"
    write_log(log, ladder())
    log.write_text(log.read_text().replace(old, new))
    return log


def test_missing_start_check_fails(tmp_path):
    log = edited_ladder(tmp_path, "startpoint 5 vgf", "startpoint 5 other")
    with pytest.raises(SystemExit, match="code 5 has no start check of vgf"):
        tuning_cover.read_points(log)


def test_drifting_frequency_fails(tmp_path):
    write_log(tmp_path / "tuning.log", ladder(), drift_ghz=0.002)
    with pytest.raises(SystemExit, match="not settled"):
        tuning_cover.read_points(tmp_path / "tuning.log")


def test_drifting_swing_fails(tmp_path):
    log = edited_ladder(tmp_path, "tunepoint 2 0.6 10.325 10.325 0.4 0.4",
                        "tunepoint 2 0.6 10.325 10.325 0.38 0.4")
    with pytest.raises(SystemExit, match="code 2 at vtune 0.6 has not settled: swing"):
        tuning_cover.read_points(log)


def test_stale_measure_fails(tmp_path):
    # A failed measure keeps the previous level's time, which lies outside this level's window.
    write_log(tmp_path / "tuning.log", ladder(), read_at=7.5e-9)
    with pytest.raises(SystemExit, match="outside its window"):
        tuning_cover.read_points(tmp_path / "tuning.log")


def test_dead_point_fails(tmp_path):
    write_log(tmp_path / "tuning.log", ladder(), swing=0.1)
    with pytest.raises(SystemExit, match="under"):
        tuning_cover.read_points(tmp_path / "tuning.log")


def test_missing_point_fails(tmp_path):
    write_log(tmp_path / "tuning.log", ladder()[:7])
    with pytest.raises(SystemExit, match="missing"):
        tuning_cover.read_points(tmp_path / "tuning.log")


def test_garbled_line_fails(tmp_path):
    (tmp_path / "tuning.log").write_text("tunepoint 0 0.2 ten 10.1 0.4 0.4 1.4e-8\n")
    with pytest.raises(SystemExit, match="unparsed"):
        tuning_cover.read_points(tmp_path / "tuning.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="no run log"):
        tuning_cover.read_points(tmp_path / "tuning.log")
