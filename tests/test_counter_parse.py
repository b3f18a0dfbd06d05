import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("run_counter", ROOT / "tb" / "run_counter.py")
run_counter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_counter)


def bench_text(names=None, failed=(), summary=None, extra=()):
    names = sorted(run_counter.REQUIRED) if names is None else names
    lines = []
    for name in names:
        verdict = "FAIL" if name in failed else "ok"
        read = 39 if name in failed else 40
        lines.append(f"check {name} expected 40 read {read} {verdict}")
    lines += extra
    if summary is None:
        summary = (len(names), len(failed))
    if summary is not False:
        lines.append(f"summary checks {summary[0]} failures {summary[1]}")
    return "\n".join(lines) + "\n"


def test_clean_run_parses():
    assert run_counter.parse_bench(bench_text()) == 0


def test_failures_are_counted():
    assert run_counter.parse_bench(bench_text(failed={"count_41", "saturate_200"})) == 2


def test_unparsed_line_raises():
    with pytest.raises(run_counter.BenchError, match="unparsed"):
        run_counter.parse_bench(bench_text(extra=["WARNING: count not settled"]))


def test_missing_summary_raises():
    with pytest.raises(run_counter.BenchError, match="no summary"):
        run_counter.parse_bench(bench_text(summary=False))


def test_line_after_summary_raises():
    text = bench_text() + "check count_1 expected 1 read 1 ok\n"
    with pytest.raises(run_counter.BenchError, match="after the summary"):
        run_counter.parse_bench(text)


def test_missing_required_case_raises():
    names = sorted(run_counter.REQUIRED - {"count_0_stopped_then_reset"})
    with pytest.raises(run_counter.BenchError, match="count_0_stopped_then_reset"):
        run_counter.parse_bench(bench_text(names))


def test_missing_point_case_raises():
    cases = run_counter.point_cases(["code3_600mv"])
    names = sorted(run_counter.REQUIRED | (cases - {"reset_mid_code3_600mv"}))
    with pytest.raises(run_counter.BenchError, match="reset_mid_code3_600mv"):
        run_counter.parse_bench(bench_text(names), cases)


def test_check_count_mismatch_raises():
    names = sorted(run_counter.REQUIRED)
    with pytest.raises(run_counter.BenchError, match="checks"):
        run_counter.parse_bench(bench_text(names, summary=(len(names) + 1, 0)))


def test_failure_count_mismatch_raises():
    names = sorted(run_counter.REQUIRED)
    with pytest.raises(run_counter.BenchError, match="failures"):
        run_counter.parse_bench(bench_text(names, failed={"count_41"}, summary=(len(names), 0)))


def test_reset_line_parses_and_refuses():
    assert run_counter.parse_reset("reset_test samples 4360 unknowns 3\n") == 3
    with pytest.raises(run_counter.BenchError):
        run_counter.parse_reset("reset_test samples 0 unknowns 0\n")
    with pytest.raises(run_counter.BenchError):
        run_counter.parse_reset("reset_test samples 10 unknowns x\n")


def test_model_point_off_the_curve_is_a_failure():
    results = [("code0_200mv", 10.385e9, 10.390e9, 0.515),
               ("code7_200mv", 9.30e9, 9.243e9, 0.515)]
    good, failures = run_counter.judge_model(results)
    assert good == [("code0_200mv", 10.385e9)]
    assert failures == 1


def test_model_points_cover_the_range():
    points = run_counter.model_points()
    assert len(points) == 28
    assert len({name for name, _, _ in points}) == 28
    assert ("code7_1200mv", 7, 1.2) in points
