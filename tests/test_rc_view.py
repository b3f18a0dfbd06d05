import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from benches import rc_view  # noqa: E402

FINGERS = CASES / "rc_view_fingers.spice"
LOOP_LOG = (CASES / "rc_view_loop.log").read_text()
HEADROOM_LOG = (CASES / "rc_view_headroom.log").read_text()
WIDTHS = {"tail": 10e-6, "slice": 5e-6}


# NETLISTS
def test_the_core_is_wrapped_with_a_sense_source():
    text = rc_view.sensed_core(FINGERS.read_text(), FINGERS)
    assert ".subckt vco_core_drawn vdd vss tkp tkn ct" in text
    assert ".ends vco_core_drawn" in text
    assert "Vvsense vdd vdd_core 0" in text
    assert "Xdrawn vdd_core vss tkp tkn ct vtune band2 band1 band0 en iref vgvar vco_core_drawn" in text
    assert text.count(".subckt vco_core ") == 1


def test_two_cores_in_one_netlist_fail():
    text = FINGERS.read_text()
    with pytest.raises(rc_view.BenchError, match="2 subcircuits vco_core"):
        rc_view.sensed_core(text + text, FINGERS)


def test_a_core_without_vdd_fails():
    text = FINGERS.read_text().replace("vco_core vdd vss", "vco_core vcc vss")
    with pytest.raises(rc_view.BenchError, match="no vdd port"):
        rc_view.sensed_core(text, FINGERS)


def test_tail_and_slice_fingers_are_found_in_either_orientation():
    devices = rc_view.tail_devices(FINGERS.read_text())
    assert [name for name, _, _ in devices["tail"]] == ["X2", "X3"]
    assert [name for name, _, _ in devices["slice"]] == ["X9"]
    assert devices["tail"][0][1] == "tgate__a_n30590_n74550t13"
    rc_view.check_widths(devices, WIDTHS, FINGERS)


def test_a_missing_finger_fails():
    text = "\n".join(line for line in FINGERS.read_text().splitlines() if not line.startswith("X2 "))
    devices = rc_view.tail_devices(text)
    with pytest.raises(rc_view.BenchError, match="tail fingers add up to 5.0 um"):
        rc_view.check_widths(devices, WIDTHS, FINGERS)


def test_schematic_widths():
    text = ("XMTAIL dtail tgate stail vdd sg13_lv_pmos w=1400u l=1u ng=280\n"
            "XMSL dtail tgate rslice vdd sg13_lv_pmos w=660u l=1u ng=132 ; comment\n")
    widths = rc_view.schematic_widths(text)
    assert widths["tail"] == pytest.approx(1400e-6, rel=1e-9, abs=0)
    assert widths["slice"] == pytest.approx(660e-6, rel=1e-9, abs=0)
    assert set(rc_view.schematic_widths(rc_view.SCHEMATIC.read_text())) == {"tail", "slice"}
    with pytest.raises(rc_view.BenchError, match="no XMSL"):
        rc_view.schematic_widths("XMTAIL dtail tgate stail vdd sg13_lv_pmos w=1400u l=1u")


# DECKS
@pytest.mark.parametrize("code, levels", [(0, ("0", "0", "0")), (7, ("{vdd}",) * 3), (4, ("{vdd}", "0", "0"))])
def test_loop_deck_sets_the_band(code, levels):
    text = rc_view.loop_deck("* tt\n.temp 27", Path("/run/rc_core.spice"), code)
    lines = text.splitlines()
    assert lines[0] == "small-signal loop gain of the core with coil and loads on band 7"
    assert ".include /run/rc_core.spice" in lines
    for bit, level in zip((2, 1, 0), levels):
        assert f"Vb{bit} band{bit} 0 {level}" in lines
    assert lines.index("op") < next(number for number, line in enumerate(lines) if line.startswith("ac "))
    assert "$ROOT" not in text


def test_loop_deck_saves_only_what_it_reads():
    lines = rc_view.loop_deck("* tt", Path("/run/rc_core.spice"), 7).splitlines()
    save = lines.index("save v(tkp_on) v(tkn_on) v(tkp_off) v(tkn_off) "
                       "v.xon.xfront.xcore.vvsense#branch v.xoff.xfront.xcore.vvsense#branch")
    assert lines.index("set num_threads=1") < save < lines.index("op")
    assert "ac lin 201 6g 14g" in lines
    assert "ac lin 1601 6g 14g" not in lines


def test_a_changed_sweep_fails(tmp_path, monkeypatch):
    template = tmp_path / "loopgain.sp"
    template.write_text(rc_view.LOOP_DECK.read_text().replace("ac lin 1601", "ac lin 801"))
    monkeypatch.setattr(rc_view, "LOOP_DECK", template)
    with pytest.raises(rc_view.BenchError, match="no longer holds 'ac lin 1601 6g 14g'"):
        rc_view.loop_deck("* tt", Path("/run/rc_core.spice"), 7)


def test_headroom_deck_reads_every_finger():
    devices = rc_view.tail_devices(FINGERS.read_text())
    text = rc_view.headroom_deck("* slow", Path("/run/rc_core.spice"), devices)
    assert "xmtail" not in text.lower() and "xmsl" not in text.lower()
    for name in ("x2", "x3", "x9"):
        assert f"+ @n.xfront.xcore.xdrawn.{name}.nsg13_lv_pmos[vds] @n.xfront.xcore.xdrawn.{name}.nsg13_lv_pmos[vdss]" in text
    assert "let tail_margin = 0.5 * (tail_margin + tail_margin_next - abs(tail_margin - tail_margin_next))" in text
    assert "v(xfront.xcore.xdrawn.tgate__a_n30590_n74550t13)" in text
    assert 'echo "tail_headroom_mv = $&tail_headroom_mv"' in text


def test_a_changed_bench_fails(tmp_path, monkeypatch):
    template = tmp_path / "headroom.sp"
    template.write_text(rc_view.HEADROOM_DECK.read_text().replace("let slice_margin =", "let slice_margin_v ="))
    monkeypatch.setattr(rc_view, "HEADROOM_DECK", template)
    devices = rc_view.tail_devices(FINGERS.read_text())
    with pytest.raises(rc_view.BenchError, match="no longer holds 'let slice_margin"):
        rc_view.headroom_deck("* slow", Path("/run/rc_core.spice"), devices)


# LOGS
def test_loop_log_is_read():
    found = rc_view.loop_figures(LOOP_LOG, "loop_c_band7")
    assert found["loop_gain"] == 2.05066
    assert found["f_on"] == 8.950634e9
    assert found["supply_on_ma"] == pytest.approx(3.4534638712, abs=1e-9)


def test_a_loop_log_without_loop_gain_fails():
    text = LOOP_LOG.replace("loop_gain = 2.05066", "loop_gain = nan")
    with pytest.raises(rc_view.BenchError, match="0 values of loop_gain"):
        rc_view.loop_figures(text, "loop_c_band7")


def test_a_repeated_figure_fails():
    with pytest.raises(rc_view.BenchError, match="2 values of tank_ohm"):
        rc_view.loop_figures(LOOP_LOG + "tank_ohm = 170\n", "loop_c_band7")


def test_a_negative_supply_fails():
    text = LOOP_LOG.replace("v.xon.xfront.xcore.vvsense#branch = 3.45", "v.xon.xfront.xcore.vvsense#branch = -3.45")
    with pytest.raises(rc_view.BenchError, match="draws -3.4535 mA"):
        rc_view.loop_figures(text, "loop_c_band7")


def test_an_unsettled_headroom_run_gives_no_figure():
    found = rc_view.headroom_figures((CASES / "rc_view_headroom_drift.log").read_text(), "headroom_rc")
    assert "tail_headroom_mv" not in found
    assert found["void"].startswith("not settled (swing drift 0.0214")


def test_a_tank_that_does_not_run_gives_no_figure():
    text = HEADROOM_LOG.replace("swing_b             =  4.364800e-01", "swing_b             =  2.100000e-03")
    found = rc_view.headroom_figures(text, "headroom_rc")
    assert "tail_headroom_mv" not in found
    assert "not running (0.0021 V" in found["void"]


def test_a_settled_headroom_run_is_read():
    found = rc_view.headroom_figures(HEADROOM_LOG, "headroom_c")
    assert found["tail_headroom_mv"] == 114.915
    assert "void" not in found


def test_a_headroom_log_without_margins_fails():
    text = HEADROOM_LOG.replace("slice_margin_min", "slice_margin")
    with pytest.raises(rc_view.BenchError, match="0 values of slice_margin_min"):
        rc_view.headroom_figures(text, "headroom_rc")


# JOBS
@pytest.mark.parametrize("status, log, reason", [
    (0, LOOP_LOG + "\nError: no such vector loop_gain\n", "Error"),
    (-signal.SIGXCPU, "", "stopped at its CPU limit"),
    (1, "", "exit status 1"),
    (0, "Warning: singular matrix\n", "singular matrix"),
])
def test_a_failed_job_fails(tmp_path, monkeypatch, status, log, reason):
    monkeypatch.setattr(rc_view.ngjob, "run_job", lambda folder, text, root, **options: (status, log, 1.0))
    with pytest.raises(rc_view.BenchError, match=reason):
        rc_view.run(tmp_path / "loop_rc_band7", "deck")


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A signoff run folder and a C view newer than the drawing, with ngspice stood in by the saved loop log."""
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(FINGERS.read_text())
    gds, schematic = tmp_path / "vco_core.gds", tmp_path / "vco_core.spice"
    gds.write_text("")
    schematic.write_text(rc_view.SCHEMATIC.read_text())
    c_view = tmp_path / "vco_core_merged.spice"
    c_view.write_text(FINGERS.read_text())
    os.utime(gds, (1, 1))
    os.utime(schematic, (1, 1))
    for name, path in (("C_VIEW", c_view), ("GDS", gds), ("SCHEMATIC", schematic)):
        monkeypatch.setattr(rc_view, name, path)
    for name, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                        ("DIR", tmp_path), ("CORNER", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.setattr(rc_view.ngjob, "run_job", lambda folder, text, root, **options: (0, LOOP_LOG, 2.0))
    return tmp_path


def test_equal_views_give_ratios_of_one(project, capsys):
    rc_view.main()
    out = capsys.readouterr().out
    for code in rc_view.BANDS:
        assert f"loop_gain_ratio_band{code} = 1.0000" in out
        assert f"supply_ratio_band{code} = 1.0000" in out
    assert "ngspice_cpu_s = 8.0" in out
    assert "tail_headroom" not in out


@pytest.fixture
def slow(project, monkeypatch):
    """The slow corner with a schematic that holds the tail and slice, and the RC headroom asked for."""
    rc_view.SCHEMATIC.write_text("XMTAIL dtail tgate stail vdd sg13_lv_pmos w=10u l=1u\n"
                                 "XMSL dtail tgate rslice vdd sg13_lv_pmos w=5u l=1u\n")
    os.utime(rc_view.SCHEMATIC, (1, 1))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("RC_HEADROOM", "1")


def test_headroom_runs_at_slow_with_a_longer_limit(slow, monkeypatch, capsys):
    limits = {}

    def run_job(folder, text, root, cpu_limit_s):
        limits[folder.name] = cpu_limit_s
        return 0, HEADROOM_LOG if folder.name.startswith("headroom") else LOOP_LOG, 2.0

    monkeypatch.setattr(rc_view.ngjob, "run_job", run_job)
    rc_view.main()
    out = capsys.readouterr().out
    assert "tail_headroom_rc_mv = 114.9" in out
    assert limits["headroom_rc"] == rc_view.HEADROOM_CPU_LIMIT_S
    assert limits["loop_rc_band7"] == rc_view.ngjob.CPU_LIMIT_S


def test_an_unsettled_rc_view_leaves_its_row_without_figure(slow, monkeypatch, capsys):
    drift = (CASES / "rc_view_headroom_drift.log").read_text()

    def run_job(folder, text, root, cpu_limit_s):
        logs = {"headroom_c": HEADROOM_LOG, "headroom_rc": drift}
        return 0, logs.get(folder.name, LOOP_LOG), 2.0

    monkeypatch.setattr(rc_view.ngjob, "run_job", run_job)
    rc_view.main()
    out = capsys.readouterr().out
    assert "tail_headroom_c_mv = 114.9" in out
    assert "tail_headroom_rc_mv" not in out
    assert "RC view headroom gives no figure: not settled" in out


def test_a_tank_that_cannot_start_is_not_simulated_for_headroom(slow, monkeypatch, capsys):
    started = []

    def run_job(folder, text, root, cpu_limit_s):
        started.append(folder.name)
        if folder.name.startswith("headroom"):
            return 0, HEADROOM_LOG, 2.0
        if folder.name == "loop_rc_band7":
            return 0, LOOP_LOG.replace("loop_gain = 2.05066", "loop_gain = 0.214671"), 2.0
        return 0, LOOP_LOG, 2.0

    monkeypatch.setattr(rc_view.ngjob, "run_job", run_job)
    rc_view.main()
    out = capsys.readouterr().out
    assert "headroom_rc" not in started and "headroom_c" in started
    assert "RC view headroom gives no figure: loop gain 0.2147 on band 7, so the tank can't start" in out
    assert "tail_headroom_rc_mv" not in out
    assert "tail_headroom_c_mv = 114.9" in out
    assert "loop_gain_ratio_band7 = 0.1047" in out


@pytest.mark.parametrize("setting", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"])
def test_a_missing_setting_fails(project, monkeypatch, setting):
    monkeypatch.delenv(setting)
    with pytest.raises(rc_view.BenchError, match=f"{setting} is not set"):
        rc_view.main()


def test_a_missing_netlist_fails(project):
    (project / "cells.spice").unlink()
    with pytest.raises(rc_view.BenchError, match="cells.spice is missing"):
        rc_view.main()


def test_a_missing_c_view_fails(project):
    rc_view.C_VIEW.unlink()
    with pytest.raises(rc_view.BenchError, match="make extract writes it"):
        rc_view.main()


def test_a_stale_c_view_fails(project):
    os.utime(rc_view.GDS)
    os.utime(rc_view.C_VIEW, (1, 1))
    with pytest.raises(rc_view.BenchError, match="is older than"):
        rc_view.main()


def test_one_failed_job_leaves_no_figure(project, monkeypatch, capsys):
    def run_job(folder, text, root, **options):
        return (0, "timestep too small\n", 1.0) if folder.name == "loop_rc_band0" else (0, LOOP_LOG, 2.0)

    monkeypatch.setattr(rc_view.ngjob, "run_job", run_job)
    with pytest.raises(rc_view.BenchError, match="loop_rc_band0 failed"):
        rc_view.main()
    assert "=" not in capsys.readouterr().out


def test_the_command_exits_non_zero_with_no_figure(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rc_view.py")], env=environment,
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "SIGNOFF_HEADER is not set" in done.stderr


def test_fingers_run_as_their_share_of_one_instance():
    text = "\n".join([
        "X1 tkp__a tkn__b vss__c vss__d sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0",
        "X2 vss__e tkn__f tkp__g vss__h sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0",
        "X3 tkn__a tkp__b vss__c vss__d sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0",
        "Rw0 tkp__a tkp__g 0.01",
    ])
    lines = rc_view.as_instances(text).splitlines()
    first = dict(word.split("=") for word in lines[0].split()[6:])
    assert (first["ng"], first["w"], float(first["m"])) == ("2", "1e-05", 0.5)
    assert float(first["as"]) == pytest.approx(3.4e-12)
    assert float(first["pd"]) == pytest.approx(10.76e-6)
    third = dict(word.split("=") for word in lines[2].split()[6:])
    assert (third["ng"], float(third["m"])) == ("1", 1.0)
    assert lines[3] == "Rw0 tkp__a tkp__g 0.01"


def test_rf_mode_fingers_stay_copies_of_one_finger():
    text = "\n".join([
        "X1 tkp__a tkn__b vss__c vss__d sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0 rfmode=1",
        "X2 vss__e tkn__f tkp__g vss__h sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0 rfmode=1",
        "X3 vtune__a gvp__b vtune__c vss__d sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=1u pre_layout=0",
        "X4 vtune__e gvp__f vtune__g vss__h sg13_lv_nmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=1u pre_layout=0",
    ])
    lines = rc_view.as_instances(text).splitlines()
    assert lines[:2] == text.splitlines()[:2]
    third = dict(word.split("=") for word in lines[2].split()[6:])
    assert (third["ng"], float(third["m"])) == ("2", 0.5)

    copies = rc_view.rf_copies("XMP tkp tkn vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=14 rfmode=1 ; comment\n")
    (key, count), = copies.items()
    assert key[:5] == ("sg13_lv_nmos", "tkp", "vss", "tkn", "vss") and count == 4
    first = dict(word.split("=") for word in rc_view.as_instances(text, copies).splitlines()[0].split()[6:])
    assert (first["ng"], first["w"], float(first["m"])) == ("4", "2e-05", 0.25)
    assert float(first["as"]) == pytest.approx(6.8e-12)


def test_the_rc_headroom_runs_only_when_asked(slow, monkeypatch, capsys):
    monkeypatch.delenv("RC_HEADROOM", raising=False)
    started = []

    def run_job(folder, text, root, cpu_limit_s):
        started.append(folder.name)
        return 0, HEADROOM_LOG if folder.name.startswith("headroom") else LOOP_LOG, 2.0

    monkeypatch.setattr(rc_view.ngjob, "run_job", run_job)
    rc_view.main()
    out = capsys.readouterr().out
    assert "headroom_rc" not in started and "headroom_c" in started
    assert "tail_headroom_rc_mv" not in out
    assert "make rc-headroom" in out
