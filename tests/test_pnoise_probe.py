import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pnoise import fm, point as point_file, settle
from pnoise.ngspice import kit_models
from pnoise.rawfile import Plot, read_single

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CAPACITANCE = 0.5e-12 + 0.4e-12 / 2
PHASES = 16


def run_cli(point_path, folder):
    return subprocess.run([sys.executable, "-m", "pnoise", str(point_path), "--folder", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


# NOISE-ONLY DEVICE AGAINST A TERM WORKED OUT HERE
def probe_bias(folder):
    """Terminal voltages of the probe at 16 phases, read from the settle with linear crossings."""
    plot = read_single(folder / "pnoise" / "settle" / "tran.raw")
    time, plus, minus = plot["time"], plot["tkp"], plot["tkn"]
    difference = plus - minus
    index = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    rising = time[index] - difference[index] * (time[index + 1] - time[index]) / (
        difference[index + 1] - difference[index])
    period = float(np.mean(np.diff(rising)))
    start = rising[-3]
    moments = start + np.arange(PHASES) * period / PHASES
    cycle = (time >= start) & (time <= start + period)
    swing = 0.5 * float(difference[cycle].max() - difference[cycle].min())
    return np.interp(moments, time, plus), np.interp(moments, time, minus), swing


def probe_densities(run, drains, gates, frequencies):
    """Drain current noise of the probe alone at each bias, from ngspice by hand."""
    run.mkdir()
    models = kit_models() / "models"
    lines = ["probe noise by hand",
             f".lib {models}/cornerMOSlv.lib mos_tt", ".temp 27",
             "Xdut d g s s sg13_lv_nmos w=1u l=0.13u ng=1",
             "Vdrain supply 0 dc 0", "Vsense supply d dc 0", "Vgate g 0 dc 0", "Vsource s 0 dc -0.5",
             "Hout out 0 Vsense 1", "Vref ref 0 dc 0 ac 1", ".control", "set num_threads=1"]
    for phase, (drain, gate) in enumerate(zip(drains, gates)):
        lines += [f"alter vdrain dc = {drain:.9e}", f"alter vgate dc = {gate:.9e}"]
        for column, frequency in enumerate(frequencies):
            lines += [f"noise v(out) vref lin 1 {frequency:.6e} {frequency:.6e} 1",
                      "let density = onoise_spectrum * onoise_spectrum",
                      f'echo "probe {phase} {column} $&density"']
    lines += ["quit", ".endc", ".end", ""]
    (run / "deck.sp").write_text("\n".join(lines))
    shutil.copy(kit_models() / ".spiceinit", run / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    log = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                         env=environment).stdout
    table = np.full((PHASES, len(frequencies)), np.nan)
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "probe":
            table[int(fields[1]), int(fields[2])] = float(fields[3])
    assert np.all(np.isfinite(table)), log[-2000:]
    return table


@pytest.fixture(scope="module", params=[16, 8], ids=["kicks_at_16", "kicks_at_8"])
def probe(request, tmp_path_factory):
    # With kicks at 8 phases the estimator interpolates h to the probe's 16 bias points.
    folder = tmp_path_factory.mktemp("probe")
    point_path = CASES / "probe_device.toml"
    if request.param != PHASES:
        text = point_path.read_text().replace(f"phases = {PHASES}", f"phases = {request.param}")
        point_path = folder / "probe_device.toml"
        point_path.write_text(text + f"\n[noise]\nphases = {PHASES}\n")
    values = figures_of(run_cli(point_path, folder))
    return folder, values


@pytest.mark.parametrize("offset, label", [(1e6, "1mhz"), (1e5, "100khz")])
def test_probe_term_against_one_worked_out_here(probe, offset, label):
    folder, values = probe
    drains, gates, swing = probe_bias(folder)
    white = float(f"{values['freq_ghz'] * 1e9:.4g}")
    density = probe_densities(folder / f"by_hand_{label}", drains, gates, [offset, white])
    theta = 2 * np.pi * np.arange(PHASES) / PHASES
    h = np.cos(theta) / (2 * CAPACITANCE * swing)
    omega = 2 * np.pi * offset
    excess = np.clip(density[:, 0] - density[:, 1], 0, None)
    expected = (np.mean(h ** 2 * density[:, 1]) + np.mean(h * np.sqrt(excess)) ** 2) / (2 * omega ** 2)
    estimated = values[f"share_probe_{label}_pct"] / 100 * 10 ** (values[f"pn_{label}_dbc"] / 10)
    difference_db = 10 * math.log10(estimated / expected)
    print(f"probe term at {label}: {difference_db:+.3f} dB against the one worked out here")
    assert difference_db == pytest.approx(0.0, abs=0.3)


# SPLIT TANK LOSS
def test_tank_loss_split_with_one_half_listed_fails(tmp_path):
    result = run_cli(CASES / "split_tank.toml", tmp_path)
    assert result.returncode == 1
    assert " = " not in result.stdout
    assert "no source, device or ignore entry claims" in result.stderr
    assert "rtank_b" in result.stderr


def test_tank_loss_split_with_both_halves_listed_matches_one_resistor(tmp_path):
    text = (CASES / "split_tank.toml").read_text().replace('["rtank_a"]', '["rtank_a", "rtank_b"]')
    (tmp_path / "both.toml").write_text(text)
    split = figures_of(run_cli(tmp_path / "both.toml", tmp_path / "both"))
    whole = figures_of(run_cli(CASES / "linear_tank.toml", tmp_path / "whole"))
    assert split["pn_1mhz_dbc"] == pytest.approx(whole["pn_1mhz_dbc"], abs=0.05)


# FM GAIN
@pytest.mark.parametrize("sign", [1, -1])
def test_fm_gain_from_two_settles(monkeypatch, sign):
    states = {
        "fm_gate_plus": SimpleNamespace(frequency_hz=10e9 + sign * 4e6, means={"g1": 0.51, "g2": 0.51}),
        "fm_gate_minus": SimpleNamespace(frequency_hz=10e9 - sign * 4e6, means={"g1": 0.49, "g2": 0.49}),
    }
    monkeypatch.setattr(fm.settle, "finish", lambda point, result, start_line: states[result])
    modulation = point_file.Modulation("gate", ["g1", "g2"], 0.01, None)
    tasks = [(("fm_gate_plus", "", ()), ""), (("fm_gate_minus", "", ()), "")]
    gain = fm.gain(None, modulation, tasks, {"fm_gate_plus": "fm_gate_plus",
                                              "fm_gate_minus": "fm_gate_minus"})
    assert gain.hz_per_v == pytest.approx(sign * 4e8, rel=1e-9, abs=0)
    assert gain.moved_v == pytest.approx(0.02, rel=1e-9, abs=0)


# BIAS AT THE PHASES
def test_bias_samples_start_at_the_rising_crossing():
    point = point_file.load(CASES / "probe_device.toml")
    period = 100e-12
    time = np.arange(point.settle_s - point.settle_window_s, point.settle_s + 1e-13, 1e-12)
    phase = 2 * np.pi * time / period
    transient = Plot("synthetic", "Transient Analysis", {
        "time": time, "tkp": 0.15 * np.sin(phase), "tkn": -0.15 * np.sin(phase),
        "tg": np.full_like(time, 0.5), "ct": np.zeros_like(time),
        "probe_s": np.full_like(time, -0.5)})
    operating = Plot("synthetic", "Operating Point", {"tg": np.array([0.5]), "ct": np.zeros(1)})
    settled = settle.analyse(point, operating, transient)
    theta = 2 * np.pi * np.arange(PHASES) / PHASES
    assert np.max(np.abs(settled.sample_voltages["tkp"] - 0.15 * np.sin(theta))) < 1e-4
    assert np.max(np.abs(settled.sample_voltages["tkn"] + 0.15 * np.sin(theta))) < 1e-4
