import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import whole_run  # noqa: E402

VDD = 1.2


def enabled(**changes):
    found = {"swing_vpk": [0.598], "freq_hz": [9.934e9], "startup_ns": [2.81], "tail_step_mv": [0.736],
             "power_mw": [15.64], "pclk_period": [16 / 9.934e9], "sdo": [1.2, 0, 1, 0, 0, 0, 0]}
    found.update({key: [value] if not isinstance(value, list) else value for key, value in changes.items()})
    return found


def disabled(**changes):
    found = {"pclk_idle_swing": [4e-14], "tank_idle_swing": [1e-12], "sdo": [0.0] * 7}
    found.update(changes)
    return found


def test_counts_are_decoded_most_significant_bit_first():
    assert whole_run.decode([1.2, 0, 1.2, 0, 0, 0, 0], VDD) == 80
    assert whole_run.decode([0.0] * 7, VDD) == 0


def test_a_level_between_the_rails_is_not_a_bit():
    assert whole_run.decode([1.2, 0.6, 0, 0, 0, 0, 0], VDD) is None


def test_figures_of_a_good_run():
    figures = dict(whole_run.figures(enabled(sdo=[0, 1.2, 0, 1.2, 0, 0, 0]), disabled(), VDD))
    assert figures["freq_ghz"] == pytest.approx(9.934)
    assert figures["divide_ratio"] == pytest.approx(16.0)
    assert figures["count"] == 40 and figures["count_disabled"] == 0
    assert figures["count_error"] == pytest.approx(abs(40 - 64e-9 * 9.934e9 / 16))


def test_missing_pclk_withholds_only_the_divide_ratio():
    figures = dict(whole_run.figures(enabled(pclk_period=0.0), disabled(), VDD))
    assert "divide_ratio" not in figures and "count" in figures


def test_unclean_serial_levels_withhold_the_counts():
    figures = dict(whole_run.figures(enabled(sdo=[0.6] * 7), disabled(), VDD))
    assert "count" not in figures and "count_disabled" not in figures


def test_a_dead_tank_gives_no_figure():
    with pytest.raises(SystemExit, match="final swing"):
        whole_run.figures(enabled(swing_vpk=0.05), disabled(), VDD)


def test_a_missing_point_fails():
    found = enabled()
    del found["power_mw"]
    with pytest.raises(SystemExit, match="no power_mw"):
        whole_run.figures(found, disabled(), VDD)


def test_a_counter_that_did_not_load_fails_the_job():
    text = "Instance: atm_counter   Message: Warning: mismatched XSPICE/co-simulator input counts: 5/0.\n"
    assert "did not load" in whole_run.job_failure(0, text)


def test_only_the_pclk_measures_may_fail():
    assert whole_run.job_failure(0, "meas tran pclk_t2 failed!\n") is None
    assert whole_run.job_failure(0, "meas tran tank_t2 failed!\n") is not None


def test_points_are_parsed_and_garbled_lines_fail():
    found = whole_run.points("wholepoint sdo 0 1.2 0 0 0 0 0\nwholepoint freq_hz 9.9e9\n", "enabled")
    assert found["freq_hz"] == [9.9e9] and len(found["sdo"]) == 7
    with pytest.raises(SystemExit, match="unparsed"):
        whole_run.points("wholepoint freq_hz nine\n", "enabled")


def test_the_counter_include_is_written_out():
    text = whole_run.deck_text(whole_run.TEMPLATES["enabled"], "* header", pathlib.Path("/x/cells.spice"))
    assert "$ROOT" not in text
    assert f'sim_args=["{ROOT}/build/rtl/tm_counter.vvp"]' in text
    assert ".include /x/cells.spice" in text.splitlines()[2]
