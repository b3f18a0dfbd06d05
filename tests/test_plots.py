import importlib.util
import math
import pathlib
import shutil

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

DC = {"tgate": 0.43, "vgf": 0.91, "vgfl": 0.64, "dtail": 0.53, "ct": 0.48}
READ_AT = {1.0: 6.6e-9, 0.2: 15.6e-9, 0.6: 27.6e-9}


def dbc(value):
    return 10 * math.log10(value)


def linear(level):
    return 10 ** (level / 10)


# TUNING LOGS
def write_tuning(path, shift_ghz=0.0):
    lines = ["ngspice header"]
    for code in range(8):
        for node, value in DC.items():
            lines.append(f"dcpoint {code} {node} {value}")
            lines.append(f"startpoint {code} {node} {value}")
        for tune, end in READ_AT.items():
            late = 10.6 - 0.2 * code + 0.3 * tune + shift_ghz
            lines.append(f"tunepoint {code} {tune:g} {late - 0.0004} {late} 0.5 0.5 {end}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def test_tuning_takes_late_frequency(tmp_path):
    for shift, corner in enumerate(plots.CORNERS):
        write_tuning(tmp_path / "tuning" / corner / "tuning.log", shift_ghz=0.1 * shift)
    points = plots.read_tuning(tmp_path)
    assert points["tt"].shape == (8, 3)
    assert points["tt"][0] == pytest.approx([10.66, 10.78, 10.9], abs=1e-9)
    assert points["fast"][7] - points["tt"][7] == pytest.approx([0.2] * 3, abs=1e-9)


def test_tuning_missing_corner_fails(tmp_path):
    write_tuning(tmp_path / "tuning" / "tt" / "tuning.log")
    with pytest.raises(SystemExit, match="slow/tuning.log"):
        plots.read_tuning(tmp_path)


def test_tuning_garbled_line_fails(tmp_path):
    for corner in plots.CORNERS:
        write_tuning(tmp_path / "tuning" / corner / "tuning.log")
    log = tmp_path / "tuning" / "slow" / "tuning.log"
    log.write_text(log.read_text().replace("tunepoint 3 0.6", "tunepoint 3 0.6 x", 1))
    with pytest.raises(SystemExit, match="unparsed"):
        plots.read_tuning(tmp_path)


def test_missing_model_corner_is_noted(tmp_path):
    shutil.copy(ROOT / "model" / "params" / "tt.toml", tmp_path / "tt.toml")
    models, notes = plots.read_models(tmp_path)
    assert set(models) == {"tt"}
    assert len(notes) == 2 and "slow" in notes[0] and "fast" in notes[1]


# TWO-POINT NOISE SPLIT
def test_split_recovers_both_parts():
    part2, part3 = 2e-11, 5e-12
    far = part2 + part3
    near = part2 * 100 + part3 * 1000
    fitted2, fitted3, clamped = plots.split_noise(far, near)
    assert not clamped
    assert dbc(fitted2) == pytest.approx(dbc(part2), abs=1e-9)
    assert dbc(fitted3) == pytest.approx(dbc(part3), abs=1e-9)
    curve = plots.noise_curve(fitted2, fitted3, [1e6, 1e5, 1e4])
    assert dbc(curve[0]) == pytest.approx(dbc(far), abs=1e-9)
    assert dbc(curve[1]) == pytest.approx(dbc(near), abs=1e-9)
    assert dbc(curve[2]) == pytest.approx(dbc(part2 * 1e4 + part3 * 1e6), abs=1e-9)


def test_split_of_a_pure_white_source():
    fitted2, fitted3, clamped = plots.split_noise(linear(-120), linear(-100))
    assert not clamped
    assert fitted3 == pytest.approx(0, abs=1e-9 * fitted2)
    assert dbc(fitted2) == pytest.approx(-120, abs=1e-9)


def test_split_clamps_a_shallow_source():
    # 19.9 dB a decade, as a printed rounding can give
    far, near = linear(-114.2), linear(-94.3)
    fitted2, fitted3, clamped = plots.split_noise(far, near)
    assert clamped and fitted3 == 0
    curve = plots.noise_curve(fitted2, fitted3, [1e6, 1e5])
    assert dbc(curve[0]) == pytest.approx(-114.2, abs=1e-9)
    assert dbc(curve[1]) >= -94.3


def test_split_clamps_a_steep_source():
    # 39.9 dB a decade, the filtered tail noise
    far, near = linear(-129.5), linear(-89.6)
    fitted2, fitted3, clamped = plots.split_noise(far, near)
    assert clamped and fitted2 == 0
    curve = plots.noise_curve(fitted2, fitted3, [1e6, 1e5])
    assert dbc(curve[1]) == pytest.approx(-89.6, abs=1e-9)
    assert dbc(curve[0]) >= -129.5


# PHASE-NOISE LOG
def write_pnoise(path, sources, figures=None):
    lines = ["pnoise: runs in somewhere", "pnoise: settled at 9.99 GHz"]
    for name, text in sources.items():
        lines.append(f"pnoise: source {name}: {text}")
    lines.append("phase noise below is an estimate")
    figures = figures if figures is not None else {"pn_1mhz_dbc": -111.69, "pn_100khz_dbc": -91.69,
                                                   "freq_ghz": 9.99}
    lines += [f"{name} = {value}" for name, value in figures.items()]
    lines.append("share_pair_p_1mhz_pct = 50")
    path.write_text("\n".join(lines) + "\n")


def test_pnoise_sources_and_figures(tmp_path):
    log = tmp_path / "command.log"
    write_pnoise(log, {"pair_p": "-114.7 dBc/Hz at 1mhz, -94.7 dBc/Hz at 100khz",
                       "filter": "-114.7 dBc/Hz at 1mhz, -94.7 dBc/Hz at 100khz",
                       "bias": "none at 1mhz, none at 100khz"})
    sources, figures = plots.read_pnoise(log)
    assert set(sources) == {"pair_p", "filter", "bias"}
    assert dbc(sources["pair_p"][0]) == pytest.approx(-114.7, abs=1e-9)
    assert dbc(sources["pair_p"][1]) == pytest.approx(-94.7, abs=1e-9)
    assert sources["bias"] == (0.0, 0.0)
    assert figures["pn_100khz_dbc"] == -91.69
    plots.check_pnoise_sum(sources, figures, log)


def test_pnoise_sum_must_match_figures(tmp_path):
    log = tmp_path / "command.log"
    write_pnoise(log, {"pair_p": "-114.7 dBc/Hz at 1mhz, -94.7 dBc/Hz at 100khz"})
    sources, figures = plots.read_pnoise(log)
    with pytest.raises(SystemExit, match="add up to"):
        plots.check_pnoise_sum(sources, figures, log)


@pytest.mark.parametrize("text", ["-114.7 dBc/Hz at 1mhz",
                                  "-114.7 dBc/Hz at 1mhz, loud at 100khz",
                                  "-114.7 dBc/Hz at 1mhz, -94.7 dBc/Hz at 10khz"])
def test_pnoise_unparsed_source_fails(tmp_path, text):
    log = tmp_path / "command.log"
    write_pnoise(log, {"pair_p": text})
    with pytest.raises(SystemExit, match="unparsed"):
        plots.read_pnoise(log)


def test_pnoise_without_figures_fails(tmp_path):
    log = tmp_path / "command.log"
    write_pnoise(log, {"pair_p": "-114.7 dBc/Hz at 1mhz, -94.7 dBc/Hz at 100khz"}, figures={})
    with pytest.raises(SystemExit, match="pn_1mhz_dbc"):
        plots.read_pnoise(log)


def test_pnoise_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing input"):
        plots.read_pnoise(tmp_path / "command.log")


# START-UP RUN
def write_startup(folder, header="time vd ct en", run_log="startup_ns = 2.75\nswing_vpk = 0.497\n"):
    folder.mkdir(parents=True, exist_ok=True)
    times = np.linspace(0, 12e-9, 1201)
    enable = np.where(times > 1e-9, 1.08, 0.0)
    rows = [f"{t:.6e} {0.5 * math.sin(2 * math.pi * 1e10 * t):.6e} 0.45 {e:.6e}"
            for t, e in zip(times, enable)]
    (folder / "startup.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    (folder / "run.log").write_text(run_log)


def test_startup_waveform(tmp_path):
    write_startup(tmp_path)
    waves, figures = plots.read_startup(tmp_path)
    assert figures == {"startup_ns": 2.75, "swing_vpk": 0.497}
    assert len(waves["time"]) == 1201
    assert plots.enable_time(waves) == pytest.approx(1.005e-9, abs=1e-12)


def test_startup_failed_run_fails(tmp_path):
    write_startup(tmp_path, run_log="Error: measure t_90 failed\n")
    with pytest.raises(SystemExit, match="startup_ns"):
        plots.read_startup(tmp_path)


def test_startup_wrong_columns_fail(tmp_path):
    write_startup(tmp_path, header="time vd en")
    with pytest.raises(SystemExit, match="columns"):
        plots.read_startup(tmp_path)


# DETECTOR RUNS
def write_detector(folder, post="line_err_pct = 1.0\nzero_swing_mv = 39.4\nlow_swing_mv = 58.1\n"):
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for bias in (9e-6, 10e-6, 11e-6):
        for amplitude in (0.0, 0.15, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8):
            swing = 0.995 * amplitude
            level = 0.33 * swing + 0.04
            errors = " ".join(["1e-7"] * 5)
            lines.append(f"detpoint {bias:.1e} {amplitude} {swing} {level} {level} {errors}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "post.log").write_text(post)


def test_detector_corners(tmp_path):
    for corner in plots.CORNERS:
        write_detector(tmp_path / "detector" / corner)
    points, figures = plots.read_detector(tmp_path)
    assert points["slow"].shape == (24, 4)
    assert figures["fast"]["zero_swing_mv"] == 39.4


def test_detector_without_post_figures_fails(tmp_path):
    for corner in plots.CORNERS:
        write_detector(tmp_path / "detector" / corner)
    write_detector(tmp_path / "detector" / "fast", post="Traceback (most recent call last):\n")
    with pytest.raises(SystemExit, match="line_err_pct"):
        plots.read_detector(tmp_path)
