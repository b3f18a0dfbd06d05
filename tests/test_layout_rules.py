import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402

# layer numbers of the kit, typed in for the synthetic layouts
ACTIV, PSD, NWELL, METAL1, METAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0)


def write(tmp_path, shapes, name="case.gds"):
    layout = db.Layout()
    top = layout.create_cell("case")
    for spec, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


# TIE REACH
def test_area_within_reach_passes(tmp_path):
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (19.0, 0, 19.5, 1))])
    far, _ = rules.measure(path)
    assert far.is_empty()


def test_area_beyond_reach_fails(tmp_path):
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (21.5, 0, 22.0, 1))])
    far, _ = rules.measure(path)
    assert far.area() * 1e-6 == pytest.approx(0.5, abs=1e-3)


def test_every_part_of_a_long_area_counts(tmp_path):
    """A strip whose near end is within reach but whose far end is not still fails."""
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (5.0, 0, 30.0, 1))])
    far, _ = rules.measure(path)
    assert far.bbox().left / 1000 == pytest.approx(21.0, abs=0.2)
    assert far.bbox().right / 1000 == pytest.approx(30.0, abs=1e-3)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_nearest_tie_is_used_in_either_order(tmp_path, order):
    ties = tie(0, 0) + tie(40, 0)
    if order == "far_first":
        ties = tie(40, 0) + tie(0, 0)
    path = write(tmp_path, ties + [(ACTIV, (25.0, 0, 26.0, 1))])
    far, _ = rules.measure(path)
    assert far.is_empty()


def test_active_inside_a_well_is_not_n_plus_in_the_substrate(tmp_path):
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (50, 0, 51, 1)), (NWELL, (49, -1, 52, 2))])
    far, _ = rules.measure(path)
    assert far.is_empty()


# WIDE-LINE SPACE
def spacing(path):
    _, found = rules.measure(path)
    return {key[0]: 0 for key in found} | {key[0]: found[key] for key in found if found[key]}


@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_metal2_needs_its_own_space(tmp_path, wide_first):
    wide = (METAL2, (0, 0, 0.5, 5))
    narrow = (METAL2, (0.73, 0, 0.93, 5))
    shapes = [wide, narrow] if wide_first else [narrow, wide]
    path = write(tmp_path, tie(-30, 0) + [(ACTIV, (-29, 0, -28.5, 1))] + shapes)
    assert spacing(path)["Metal2"] == 1


def test_wide_metal2_at_its_space_passes(tmp_path):
    path = write(tmp_path, tie(-30, 0) + [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.75, 0, 0.95, 5))])
    assert spacing(path)["Metal2"] == 0


def test_narrow_lines_keep_the_plain_space(tmp_path):
    path = write(tmp_path, tie(-30, 0) + [(METAL2, (0, 0, 0.3, 5)), (METAL2, (0.52, 0, 0.82, 5))])
    assert spacing(path)["Metal2"] == 0


def test_short_run_is_exempt(tmp_path):
    path = write(tmp_path, tie(-30, 0) + [(METAL1, (0, 0, 0.5, 0.9)), (METAL1, (0.69, 0, 0.89, 0.9))])
    assert spacing(path)["Metal1"] == 0


def test_very_wide_metal1_needs_0_6(tmp_path):
    path = write(tmp_path, tie(-30, 0) + [(METAL1, (0, 0, 11, 12)), (METAL1, (11.4, 0, 22, 12))])
    assert spacing(path)["Metal1"] >= 1


# INPUTS
def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.measure(str(tmp_path / "none.gds"))


def test_layout_without_active_fails(tmp_path):
    path = write(tmp_path, [(METAL1, (0, 0, 1, 1))])
    with pytest.raises(rules.RuleError):
        rules.measure(path)


def test_netlist_names_the_top_cell(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* extracted\n.subckt case a b\n.ends\n")
    assert rules.subckt_name(str(netlist)) == "case"
    netlist.write_text("* nothing here\n")
    with pytest.raises(rules.RuleError):
        rules.subckt_name(str(netlist))
    path = write(tmp_path, tie(0, 0))
    with pytest.raises(rules.RuleError):
        rules.measure(path, top="other")


def test_command_prints_figures(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (21.5, 0, 22.0, 1))])
    assert rules.main([path]) == 0
    printed = capsys.readouterr().out
    assert "tie_reach_area_um2 = 0.5000" in printed
    assert "wide_space_errors = 0" in printed
    assert rules.main([str(tmp_path / "none.gds")]) == 2
