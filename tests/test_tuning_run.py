import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("tuning_run", ROOT / "benches" / "tuning_run.py")
tuning_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tuning_run)


@pytest.mark.parametrize("code, bits", [(1, "bit2=0 bit1=0 bit0=1"), (4, "bit2=1 bit1=0 bit0=0"),
                                        (6, "bit2=1 bit1=1 bit0=0")])
def test_deck_sets_the_code(code, bits):
    deck = tuning_run.deck_text(".temp 27", pathlib.Path("/x/cells.spice"), code)
    assert f".param {bits}\n" in deck
    assert deck.splitlines()[0] == "tuning curve of one band code"
    assert "$ROOT" not in deck


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_setting_fails(monkeypatch, tmp_path, name):
    for other in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(other, str(tmp_path))
    monkeypatch.delenv(name)
    with pytest.raises(SystemExit, match=f"{name} is not set"):
        tuning_run.main()


def test_missing_header_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="names no file"):
        tuning_run.main()


@pytest.mark.parametrize("line", ["Error: unknown subckt band_unit",
                                  "Warning: transient op started",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "meas t_b failed!"])
def test_fatal_log_lines_are_caught(line):
    assert tuning_run.ngjob.FATAL.search(f"Circuit: x\n{line}\n")


def test_clean_log_passes():
    assert not tuning_run.ngjob.FATAL.search("Circuit: x\nNo. of Data Rows : 28001\ntunepoint 0.2 9.7 9.7\n")
