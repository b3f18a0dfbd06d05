import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pnoise import PnoiseError, point as point_file
from pnoise.density import _device_totals, _matches, account
from pnoise.ngspice import Simulator, load_fragment
from pnoise.rawfile import Plot, read_raw, read_single

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(tkp)\tvoltage
\t2\ti(lp)\tcurrent
Values:
 0\t0.000000e+00
\t1.0e-01
\t2.0e-03

 1\t1.000000e-12
\t1.1e-01
\t2.1e-03
"""


def test_rawfile_is_read(tmp_path):
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    plot = read_single(path, "transient")
    assert np.allclose(plot["tkp"], [0.1, 0.11])
    assert np.allclose(plot["lp#branch"], [2e-3, 2.1e-3])


@pytest.mark.parametrize("cut", [40, 20, 5])
def test_truncated_rawfile_fails(tmp_path, cut):
    path = tmp_path / "cut.raw"
    path.write_text(RAW[:len(RAW) - cut])
    with pytest.raises(PnoiseError, match="truncated|garbled|no values"):
        read_raw(path)


def test_garbled_rawfile_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text(RAW.replace("1.1e-01", "1.1e-O1"))
    with pytest.raises(PnoiseError, match="not a number"):
        read_raw(path)
    path.write_text(RAW.replace("No. Points: 2", "No. Points: two"))
    with pytest.raises(PnoiseError, match="point count"):
        read_raw(path)


def test_missing_rawfile_and_vector_fail(tmp_path):
    with pytest.raises(PnoiseError, match="missing"):
        read_raw(tmp_path / "none.raw")
    path = tmp_path / "good.raw"
    path.write_text(RAW)
    with pytest.raises(PnoiseError, match="vector tkn is missing"):
        read_single(path)["tkn"]
    with pytest.raises(PnoiseError, match="expected 'noise"):
        read_single(path, "noise")


def test_point_file_errors(tmp_path):
    text = (CASES / "pnoise_standin.toml").read_text()
    cases = {
        "missing key": (text.replace('centre_tap = "ct"\n', ""), "no 'centre_tap'"),
        "unknown key": (text.replace("[settle]\n", "[settle]\nsettel_ns = 3\n"), "unknown keys"),
        "wrong type": (text.replace("phases = 16", 'phases = "16"'), "must be int"),
        "odd phases": (text.replace("phases = 16", "phases = 15"), "even"),
        "noise phases off the kicks": (text + "\n[noise]\nphases = 24\n", "multiple of kick.phases"),
        "noise phases under the kicks": (text + "\n[noise]\nphases = 8\n", "multiple of kick.phases"),
        "long kick": (text.replace("fraction = 1e-2", "fraction = 1e-2\nwidth_periods = 0.03"),
                      "shorter than T/50"),
        "bad isf": (text.replace('isf = "tkn"', 'isf = "xyz"'), "isf is 'xyz'"),
        "garbled": (text.replace("[tank]", "[tank"), "not valid TOML"),
        "no instance": (text.replace('instance = "xm1"\n', ""), "no 'instance'"),
        "ignore without reason": (text + '\n[[ignore]]\nname = "spare"\nsense = "diff"\n'
                                  'instances = ["rspare"]\nreason = "unused"\n', "gives no reason"),
        "ignore with bad sense": (text + '\n[[ignore]]\nname = "spare"\nsense = "vdd"\n'
                                  'instances = ["rspare"]\nreason = "not on the tank at all"\n',
                                  "sense is 'vdd'"),
    }
    for name, (content, message) in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.toml"
        path.write_text(content)
        with pytest.raises(PnoiseError, match=message):
            point_file.load(path)
    with pytest.raises(PnoiseError, match="missing"):
        point_file.load(tmp_path / "none.toml")


def test_fragment_checks(tmp_path):
    (tmp_path / "a.spice").write_text("R1 a 0 1k\n.tran 1p 1n\n")
    with pytest.raises(PnoiseError, match="no analysis"):
        load_fragment("a.spice", tmp_path)
    (tmp_path / "b.spice").write_text("Ven en 0 pulse(0 1.2 1n 10p 10p 5n 10n)\n")
    with pytest.raises(PnoiseError, match="must be DC"):
        load_fragment("b.spice", tmp_path)
    (tmp_path / "c.spice").write_text(".include circuit/none.spice\n")
    with pytest.raises(PnoiseError, match="which is missing"):
        load_fragment("c.spice", tmp_path)
    (tmp_path / "circuit").mkdir()
    (tmp_path / "circuit" / "coil.spice").write_text("L1 a b 0.1n\n")
    (tmp_path / "d.spice").write_text(".include $ROOT/circuit/coil.spice\nR1 b 0 1\n")
    assert load_fragment("d.spice", tmp_path).splitlines()[1:] == ["L1 a b 0.1n", "R1 b 0 1"]


def test_noise_names_match_instances():
    plot = Plot("t", "noise", {name: np.zeros(1) for name in [
        "onoise_spectrum", "onoise_n.xcore.xm1.nsg13_lv_nmos",
        "onoise_n.xcore.xm1.nsg13_lv_nmos_flicker", "onoise_rtank", "onoise_rtank_thermal",
        "onoise_n.xcore.xr3.nr1", "onoise_n.xcore.xr3.nr1_body thermal noise"]})
    totals = _device_totals(plot)
    assert totals == ["n.xcore.xm1.nsg13_lv_nmos", "n.xcore.xr3.nr1", "rtank"]
    assert _matches("n.xcore.xm1.nsg13_lv_nmos", "xcore.xm1")
    assert not _matches("n.xcore.xm1.nsg13_lv_nmos", "xcore.xm")
    assert _matches("n.xcore.xm1.nsg13_lv_nmos", "xcore.xm*")
    assert _matches("rtank", "rtank")


def test_failing_ngspice_run_is_reported(tmp_path):
    simulator = Simulator(ROOT, folder=tmp_path)
    deck = simulator.deck("broken", "R1 a 0 1k\nXq a b nonexistent_cell", "op\nwrite op.raw all")
    with pytest.raises(PnoiseError, match="ngspice run broken failed"):
        simulator.run("broken", deck, ("op.raw",))


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "pnoise", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_missing_point_file_prints_no_figures(tmp_path):
    result = run_cli(str(tmp_path / "none.toml"), "--folder", str(tmp_path))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "point file" in result.stderr


def test_cli_refuses_a_dead_core(tmp_path):
    fragment = (CASES / "linear_tank.spice").read_text().replace("* 0.1 * tanh", "* 0.05 * tanh")
    (tmp_path / "small.spice").write_text(fragment)
    text = (CASES / "linear_tank.toml").read_text().replace(
        '"tests/cases/linear_tank.spice"', f'"{tmp_path / "small.spice"}"')
    (tmp_path / "small.toml").write_text(text)
    result = run_cli(str(tmp_path / "small.toml"), "--folder", str(tmp_path))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "under 0.15 V" in result.stderr


def test_command_bench_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.temp -20\n.param vdd=1.08\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dummy a\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    simulator = Simulator(ROOT)
    assert simulator.header.startswith(".lib models.lib mos_ss")
    assert ".option seed=1" in simulator.header
    assert simulator.temperature_c == -20
    assert simulator.folder == tmp_path / "run" / "pnoise"
    netlist.write_text("* edited later\n")
    assert ".subckt dummy" in Path(simulator.includes[0]).read_text()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(PnoiseError, match="names no file"):
        Simulator(ROOT)


@pytest.mark.parametrize("line, fatal", [
    ("tran simulation interrupted", False),
    ("doAnalyses: pause requested", False),
    ("    Simulation interrupted due to error!", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", True),
    ("Note: Transient op started", True),
    ("ngspice 3 -> Error: there aren't any circuits loaded.", True),
    ("Warning: singular matrix:  check node ln#branch", True),
])
def test_log_filter(line, fatal):
    from pnoise.ngspice import FATAL
    assert bool(FATAL.search(f"Note: fine\n{line}\nmore\n")) == fatal


RESOLVED = ("Warning: singular matrix:  check nodes xfront.xbuf.gate_p and xfront.xbuf.gate_n\n\n"
            "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_a_singular_matrix_that_gmin_stepping_resolves_is_not_fatal():
    from pnoise.ngspice import FATAL, RESOLVED_OP
    assert not FATAL.search(RESOLVED_OP.sub("", f"Note: fine\n{RESOLVED}more\n"))
    unresolved = RESOLVED.replace("Dynamic gmin stepping completed", "Dynamic gmin stepping failed")
    assert FATAL.search(RESOLVED_OP.sub("", f"Note: fine\n{unresolved}more\n"))
    later = RESOLVED + "Warning: singular matrix:  check node ln#branch\n"
    assert FATAL.search(RESOLVED_OP.sub("", f"Note: fine\n{later}more\n"))


def noise_plot(**devices):
    vectors = {"onoise_spectrum": np.ones(1)}
    vectors.update({f"onoise_{name}": np.array([value]) for name, value in devices.items()})
    return Plot("t", "noise", vectors)


def test_every_noisy_device_is_claimed():
    point = point_file.load(CASES / "linear_tank.toml")
    account(point, {"diff": [noise_plot(rtank=1e-12, rcm=1e-20, rpnsense=1e-15)]})
    account(point, {"diff": [noise_plot(rtank=1e-12, rcm=1e-20, rspare=0.0)]})
    with pytest.raises(PnoiseError, match="claims in the run into diff: rspare"):
        account(point, {"diff": [noise_plot(rtank=1e-12, rcm=1e-20, rspare=1e-30)]})
    with pytest.raises(PnoiseError, match="'rtank' matches no noisy device"):
        account(point, {"diff": [noise_plot(rcm=1e-20)]})
    point.stationary[0].sources["copy"] = ["rt*"]
    with pytest.raises(PnoiseError, match="claimed by source tank_loss and source copy"):
        account(point, {"diff": [noise_plot(rtank=1e-12, rcm=1e-20)]})
