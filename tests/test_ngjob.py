import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import ngjob  # noqa: E402

LOOP = """endless loop in the control section
V1 a 0 1
R1 a 0 1k
.control
let n = 0
while n >= 0
  let n = n + 1
end
.endc
.end
"""

QUICK = """one operating point
V1 a 0 1
R1 a 0 1k
.control
op
echo "va = $&v(a)"
.endc
.end
"""


def test_a_hung_job_is_stopped_at_its_cpu_limit(tmp_path):
    status, text, cpu_s = ngjob.run_job(tmp_path / "job", LOOP, ROOT, kit=False, cpu_limit_s=1)
    assert ngjob.failure(status, text) == "stopped at its CPU limit"
    assert 0.9 <= cpu_s < 10


def test_a_good_job_passes(tmp_path):
    status, text, _ = ngjob.run_job(tmp_path / "job", QUICK, ROOT, kit=False)
    assert ngjob.failure(status, text) is None
    assert "va = 1" in text


def test_a_fatal_line_wins_over_the_exit_status():
    assert ngjob.failure(0, "Circuit: x\ndoAnalyses: TRAN:  Timestep too small\n") is not None
    assert ngjob.failure(1, "Circuit: x\n") == "exit status 1"


def test_deck_text_puts_header_netlist_and_extra_lines_after_the_title():
    text = ngjob.deck_text("title\n.include $ROOT/a.spice\nV1 a 0 1\n", ".temp 27\n", "/x/cells.spice", "/root",
                           [".param bit2=1"])
    assert text.splitlines() == ["title", ".temp 27", ".include /x/cells.spice", ".param bit2=1",
                                 ".include /root/a.spice", "V1 a 0 1"]


def test_signoff_inputs_need_every_setting_and_file(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="bench: SIGNOFF_NETLIST .* is missing"):
        ngjob.signoff_inputs("bench")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="bench: SIGNOFF_DIR is not set"):
        ngjob.signoff_inputs("bench")
