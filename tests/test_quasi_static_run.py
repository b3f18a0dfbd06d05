import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import quasi_static_run  # noqa: E402


def test_every_rf_mode_is_taken_out():
    text = ("XMP tkp tkn vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=14 rfmode=1\n"
            "XM1 vdd gp out vss sg13_lv_nmos w=8u l=0.13u ng=4 rfmode=1 ; follower\n")
    quiet = quasi_static_run.quasi_static(text)
    assert "rfmode" not in quiet
    assert "m=14\n" in quiet and "ng=4 ; follower" in quiet


def test_a_netlist_without_rf_mode_is_refused():
    with pytest.raises(SystemExit, match="no RF-mode device"):
        quasi_static_run.quasi_static("XM1 d g s b sg13_lv_nmos w=1u l=0.13u\n")


def test_a_missing_deck_fails():
    with pytest.raises(SystemExit, match="no deck"):
        quasi_static_run.main(["benches/no_such_deck.sp"])
