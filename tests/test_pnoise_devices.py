import shutil
from pathlib import Path

import pytest

from pnoise import PnoiseError, density, netlist, point as point_file
from pnoise.ngspice import load_fragment

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ["pnoise_top", "pnoise_mid", "pnoise_bottom"]
EXTRACTED = ROOT / "build" / "extracted" / "vco_core_merged.spice"


def instance_line(path, subckt, name):
    """Model and parameters of one instance of one subcircuit, read plainly from the file."""
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split(";", 1)[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == name:
            plain = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            return plain[-1].lower(), parameters
    raise AssertionError(f"no instance {name} in {subckt} of {path}")


def resolved(bench, root=ROOT, includes=None, cards="as drawn"):
    point = point_file.load(ROOT / "benches" / f"{bench}.toml")
    point.quasi_static = cards == "quasi-static"
    fragment = load_fragment(point.fragment, ROOT)
    if includes is None:
        includes = netlist.schematic_paths(root, point.cells)
    return {device.name: device
            for device in netlist.resolve_devices(point, fragment, includes, root)}


def copy_cells(tmp_path, edit=None):
    """A copy of cells/ with `edit` applied to vco_core.spice."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    path = tmp_path / "cells" / "vco_core.spice"
    if edit:
        text = path.read_text()
        changed = edit(text)
        assert changed != text
        path.write_text(changed)
    return tmp_path


PAIR = "XMP tkp tkn vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=14 rfmode=1"


def widen_pair(text):
    return text.replace(PAIR, PAIR.replace("w=20u", "w=16u"))


def quasi_static_pair(text):
    return text.replace(PAIR, PAIR.replace(" rfmode=1", ""))


@pytest.mark.parametrize("bench", BENCHES)
def test_pair_is_read_from_the_schematic(bench):
    devices = resolved(bench)
    assert sorted(devices) == ["pair_n", "pair_p"]
    for name, instance in (("pair_p", "xmp"), ("pair_n", "xmn")):
        model, parameters = instance_line(ROOT / "cells" / "vco_core.spice", "vco_core", instance)
        device = devices[name]
        assert device.instance == f"xfront.xcore.{instance}"
        assert device.model == model
        assert device.parameters == parameters
        assert density.device_line(device) == (
            f"Xpndut pnd png pns pnb {model} "
            + " ".join(f"{key}={value}" for key, value in parameters.items()))


def test_point_file_may_not_give_sizes(tmp_path):
    text = (ROOT / "benches" / "pnoise_top.toml").read_text().replace(
        'instance = "xfront.xcore.xmp"\n', 'instance = "xfront.xcore.xmp"\nw = "280u"\n')
    (tmp_path / "sized.toml").write_text(text)
    with pytest.raises(PnoiseError, match="gives w, but a device's model and parameters are read"):
        point_file.load(tmp_path / "sized.toml")


def test_planted_width_reaches_the_noise_device(tmp_path):
    root = copy_cells(tmp_path, widen_pair)
    devices = resolved("pnoise_top", root)
    assert devices["pair_p"].parameters["w"] == "16u"
    assert devices["pair_n"].parameters["w"] == "20u"


def test_rfmode_and_every_other_parameter_reach_the_noise_device(tmp_path):
    line = density.device_line(resolved("pnoise_top")["pair_p"])
    assert line == "Xpndut pnd png pns pnb sg13_lv_nmos w=20u l=0.13u ng=4 m=14 rfmode=1"


def test_run_netlist_that_differs_from_the_schematic_fails(tmp_path):
    # The runs include a netlist whose pair is narrower than the schematic's.
    runs = copy_cells(tmp_path / "runs", widen_pair)
    with pytest.raises(PnoiseError, match=r"differs from the schematic .*w=16u against 20u"):
        resolved("pnoise_top", ROOT, [runs / "cells" / f"{cell}.spice" for cell in
                                      point_file.load(ROOT / "benches/pnoise_top.toml").cells])


def test_multiplier_only_in_the_run_netlist_fails(tmp_path):
    runs = copy_cells(tmp_path, lambda text: text.replace(
        "XMN tkn tkp vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=14",
        "XMN tkn tkp vss vss sg13_lv_nmos w=20u l=0.13u ng=4 m=7"))
    cells = point_file.load(ROOT / "benches/pnoise_top.toml").cells
    with pytest.raises(PnoiseError, match="m=7 against 14"):
        resolved("pnoise_top", ROOT, [runs / "cells" / f"{cell}.spice" for cell in cells])


def test_rfmode_missing_from_the_run_netlist_fails(tmp_path):
    # The schematic asks for rfmode=1, but the netlist that the runs include lacks it.
    runs = copy_cells(tmp_path, quasi_static_pair)
    cells = point_file.load(ROOT / "benches/pnoise_top.toml").cells
    with pytest.raises(PnoiseError, match="rfmode=0 against 1"):
        resolved("pnoise_top", ROOT, [runs / "cells" / f"{cell}.spice" for cell in cells])


def test_extraction_style_parameters_are_carried(tmp_path):
    def extracted(text):
        return text.replace(
            PAIR, "XMP tkp tkn vss vss sg13_lv_nmos ad=3.8e-12 pd=2.152e-05 as=4.22857e-12 "
            "ps=2.45486e-05 w=2e-05 l=0.13u pre_layout=0 ng=4 m=14 rfmode=1")
    runs = copy_cells(tmp_path, extracted)
    cells = point_file.load(ROOT / "benches/pnoise_top.toml").cells
    device = resolved("pnoise_top", ROOT, [runs / "cells" / f"{cell}.spice" for cell in cells])["pair_p"]
    assert device.parameters == {"ad": "3.8e-12", "pd": "2.152e-05", "as": "4.22857e-12",
                                 "ps": "2.45486e-05", "w": "2e-05", "l": "0.13u",
                                 "pre_layout": "0", "ng": "4", "m": "14", "rfmode": "1"}


def test_terminals_that_differ_from_the_instance_fail(tmp_path):
    text = (ROOT / "benches" / "pnoise_top.toml").read_text().replace(
        'd = "tkp"\ng = "tkn"', 'd = "tkn"\ng = "tkp"', 1)
    (tmp_path / "swapped.toml").write_text(text)
    point = point_file.load(tmp_path / "swapped.toml")
    fragment = load_fragment(point.fragment, ROOT)
    with pytest.raises(PnoiseError, match="samples d g s b at tkn tkp 0 0, but xfront.xcore.xmp "
                                          "connects tkp tkn 0 0"):
        netlist.resolve_devices(point, fragment, netlist.schematic_paths(ROOT, point.cells), ROOT)


@pytest.mark.parametrize("bench", BENCHES)
def test_extracted_pair_agrees_with_the_schematic(bench):
    # Under signoff the runs include the extracted core, so its pair must be the schematic's.
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing, run make extract first"
    point = point_file.load(ROOT / "benches" / f"{bench}.toml")
    includes = [EXTRACTED] + [ROOT / "cells" / f"{cell}.spice" for cell in point.cells
                              if cell != "vco_core"]
    devices = resolved(bench, ROOT, includes)
    for name, instance in (("pair_p", "xmp"), ("pair_n", "xmn")):
        _, drawn = instance_line(ROOT / "cells" / "vco_core.spice", "vco_core", instance)
        for key, value in drawn.items():
            assert netlist.value_of(devices[name].parameters[key]) == pytest.approx(
                netlist.value_of(value), rel=1e-9, abs=0)


def test_spice_values():
    assert netlist.value_of("280u") == pytest.approx(280e-6, rel=1e-12)
    assert netlist.value_of("0.00028") == pytest.approx(280e-6, rel=1e-12)
    assert netlist.value_of("1.5Meg") == pytest.approx(1.5e6, rel=1e-12)
    assert netlist.value_of("2mil") == pytest.approx(50.8e-6, rel=1e-12)
    assert netlist.value_of("56") == 56
    assert netlist.value_of("sg13_lv_nmos") == "sg13_lv_nmos"


# QUASI-STATIC CARDS
@pytest.mark.parametrize("bench", BENCHES)
def test_point_files_run_the_quasi_static_cards(bench):
    assert point_file.load(ROOT / "benches" / f"{bench}.toml").quasi_static


def test_quasi_static_point_drops_rfmode_from_the_noise_device():
    line = density.device_line(resolved("pnoise_top", cards="quasi-static")["pair_p"])
    assert line == "Xpndut pnd png pns pnb sg13_lv_nmos w=20u l=0.13u ng=4 m=14"


def test_quasi_static_point_still_compares_sizes(tmp_path):
    runs = copy_cells(tmp_path / "runs", widen_pair)
    cells = point_file.load(ROOT / "benches/pnoise_top.toml").cells
    with pytest.raises(PnoiseError, match=r"w=16u against 20u"):
        resolved("pnoise_top", ROOT, [runs / "cells" / f"{cell}.spice" for cell in cells],
                 cards="quasi-static")


def test_quasi_static_runs_include_no_rfmode(tmp_path, monkeypatch):
    from pnoise.ngspice import Simulator
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    simulator = Simulator(ROOT, "tt", ["vco_core"], 1, tmp_path, quasi_static=True)
    text = Path(simulator.includes[0]).read_text()
    assert "rfmode" not in text
    assert "m=14" in text


def test_unknown_cards_fail(tmp_path):
    text = (ROOT / "benches" / "pnoise_top.toml").read_text().replace(
        'cards = "quasi-static"', 'cards = "nqs"')
    (tmp_path / "cards.toml").write_text(text)
    with pytest.raises(PnoiseError, match="simulation.cards"):
        point_file.load(tmp_path / "cards.toml")
