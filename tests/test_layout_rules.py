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


# CURRENT DENSITY
VIA1, METAL2_TEXT = (19, 0), (10, 25)


def feed(tmp_path, strap_width, via_rows, name="feed.gds"):
    """A 3 um Metal1 pad fed by a device, vias up to a Metal2 strap, and the strap's pin 20 um away."""
    layout = db.Layout()
    top = layout.create_cell("feed")
    shapes = [(METAL1, (0, 0, 3, 3)),
              (METAL2, (0, 1.5 - strap_width / 2, 22, 1.5 + strap_width / 2))]
    pitch = 0.48
    start = 1.5 - (via_rows - 1) * pitch / 2 - 0.095
    for i in range(via_rows):
        for j in range(via_rows):
            x, y = start + i * pitch, start + j * pitch
            shapes.append((VIA1, (x, y, x + 0.19, y + 0.19)))
    for spec, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(*METAL2_TEXT)).insert(db.DText("vss", db.DTrans(db.DVector(21.5, 1.5))))
    path = str(tmp_path / name)
    layout.write(path)
    return path


NETS = {"XA": {"d": "out", "s": "vss"}}
TERMINALS = {"XA": {"s": [[1, 0.2, 0.2, 2.8, 2.8]]}}


def density(path, current_a=2e-3, terminals=TERMINALS, nets=NETS):
    states = {"on": {"XA": {"d": 0.0, "s": -current_a}}}
    result, _ = rules.current_density(path, terminals, states, nets, ["vss", "out"])
    return result


def test_narrow_strap_and_single_via_are_caught(tmp_path):
    result = density(feed(tmp_path, 0.4, 1))
    kinds = {item[4] for item in result.violations}
    assert "Via1 x1" in kinds
    assert "0.40 um" in kinds
    via = next(item for item in result.violations if item[4] == "Via1 x1")
    assert via[1] == pytest.approx(2.0, rel=1e-6)
    assert via[2] == pytest.approx(0.4)
    strap = next(item for item in result.violations if item[4] == "0.40 um")
    assert strap[2] == pytest.approx(0.8)
    assert all(item[3] == "vss" for item in result.violations)


def test_wide_strap_with_via_array_passes(tmp_path):
    result = density(feed(tmp_path, 2.0, 3))
    assert result.violations == []
    assert result.worst[0] == pytest.approx(2.0 / 3.0, rel=1e-3)  # the 3 um Metal1 pad at 1 mA/um
    assert result.nets == {"vss"}


def test_narrow_metal2_keeps_its_own_current(tmp_path):
    """A line up to 0.3 um may carry 0.6 mA, more than 2 mA/um of its width."""
    result = density(feed(tmp_path, 0.25, 3), current_a=0.55e-3)
    assert result.violations == []


def test_figures_are_printed(tmp_path):
    lines = rules.em_report(density(feed(tmp_path, 0.4, 1)))
    assert lines[-3] == "em_violations = 2"
    assert lines[-2].startswith("em_worst_ratio = 5.0")


def test_terminal_missing_from_the_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="not in the terminal file"):
        density(feed(tmp_path, 2.0, 3), terminals={"XA": {"d": [[1, 0.2, 0.2, 2.8, 2.8]]}})


def test_terminal_off_the_metal_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="touches no Metal1"):
        density(feed(tmp_path, 2.0, 3), terminals={"XA": {"s": [[1, 5, 5, 6, 6]]}})
    with pytest.raises(rules.RuleError, match="touches no Metal3"):
        density(feed(tmp_path, 2.0, 3), terminals={"XA": {"s": [[3, 0.2, 0.2, 2.8, 2.8]]}})


def test_unknown_device_fails(tmp_path):
    terminals = dict(TERMINALS, XB={"s": [[1, 0.2, 0.2, 2.8, 2.8]]})
    with pytest.raises(rules.RuleError, match="XB"):
        density(feed(tmp_path, 2.0, 3), terminals=terminals)


def test_port_without_its_label_fails(tmp_path):
    nets = {"XA": {"d": "out", "s": "out"}}
    with pytest.raises(rules.RuleError, match="no out label"):
        density(feed(tmp_path, 2.0, 3), nets=nets)


def test_schematic_flattens_with_extraction_names():
    ports, devices = rules.flatten_devices(os.path.join(os.path.dirname(__file__), "..", "cells", "vco_core.spice"))
    assert ports[:3] == ["vdd", "vss", "tkp"]
    assert devices["XU3.XMSA"] == ("mos", {"d": "xu3_a", "s": "xu3_b"})
    assert devices["XU3.XMSB"] == ("mos", {"d": "xu3_a", "s": "xu3_b"})
    assert devices["XU3.XRA"] == ("res", {"1": "xu3_a", "2": "bn2"})
    assert devices["XBI0.XMP"] == ("mos", {"d": "bn0", "s": "vdd"})
    assert devices["XRDEG"] == ("res", {"1": "vdd", "2": "stail"})
    assert "XCFP" not in devices


def test_operating_point_is_read_by_terminal(tmp_path):
    schematic = tmp_path / "core.spice"
    schematic.write_text(".subckt vco_core a b\nXR1 a b vss rppd w=1u l=1u\nXU1 a b unit\n.ends\n"
                         ".subckt unit p q\nXM1 p q q q sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    sensed = rules.sensed_schematic(str(schematic))
    assert "Vem_XR1_1 a em_xr1_1 0" in sensed
    assert "XM1 em_xm1_d q em_xm1_s q sg13_lv_nmos w=1u l=0.13u" in sensed
    _, devices = rules.flatten_devices(str(schematic))
    printed = "\n".join([
        "v.xfront.xcore.vem_xr1_1#branch = 1.000000e-03",
        "v.xfront.xcore.vem_xr1_2#branch = -1.000000e-03",
        "v.xfront.xcore.xu1.vem_xm1_d#branch = 2.000000e-04",
        "v.xfront.xcore.xu1.vem_xm1_s#branch = -2.000000e-04"])
    currents = rules.read_op(printed, devices)
    assert currents["XU1.XM1"] == {"d": 2e-4, "s": -2e-4}
    with pytest.raises(rules.RuleError, match="no current"):
        rules.read_op(printed.splitlines()[0], devices)
