"""Loop gain on band 7 at slow with the pair and varactors in the kit's RF mode, one variant at a time.

Each variant edits the joined extraction (and the schematic where the device changes) in its own
copy of the project, then runs the loopgain bench there through signoff, so the operating point is
its own job.
"""
import argparse
import pathlib
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
MERGED = "build/extracted/vco_core_merged.spice"
NUMBER = r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)"

# VARIANTS
# pair: None, ("gate", ohm) for a series gate resistor a side, ("split", n) for n RF-mode instances.
# varactor: None, "rf" for today's device in RF mode, or (count, w, ng, rfmode) in l=0.25u instances.
VARIANTS = {
    "quasi_static": (None, None),
    "pair_gate_0.5": (("gate", 0.5), None),
    "pair_gate_0.93": (("gate", 0.93), None),
    "pair_gate_1.3": (("gate", 1.3), None),
    "pair_rf_1": (("split", 1), None),
    "pair_rf_4": (("split", 4), None),
    "pair_rf_56": (("split", 56), None),
    "varactor_rf": (None, "rf"),
    "pair_rf_56_varactor_rf": (("split", 56), "rf"),
    "varactor_025_qs": (None, (20, "2u", 2, 0)),
    "varactor_025_rf": (None, (20, "2u", 2, 1)),
    "pair_rf_56_varactor_025_rf": (("split", 56), (20, "2u", 2, 1)),
}


def fail(message):
    raise SystemExit(f"carrier_loss: {message}")


def value(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def edit_netlist(text, pair, varactor):
    lines = []
    found = set()
    for line in text.split("\n"):
        device = re.match(r"^(XMP|XMN|XMVP|XMVN) (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos (.*)$", line)
        if not device:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, rest = device.groups()
        found.add(name)
        params = dict(re.findall(r"(\w+)=(\S+)", rest))
        if name in ("XMP", "XMN") and pair and pair[0] == "gate":
            lines.append(f"{name} {drain} {gate}_{name} {source} {bulk} sg13_lv_nmos {rest}")
            lines.append(f"R{name}_gate {gate} {gate}_{name} {pair[1]}")
        elif name in ("XMP", "XMN") and pair:
            count = pair[1]
            fingers = int(params["ng"]) // count
            areas = " ".join(f"{key}={value(params[key]) / count:g}" for key in ("ad", "pd", "as", "ps"))
            for index in range(count):
                lines.append(f"{name}_{index} {drain} {gate} {source} {bulk} sg13_lv_nmos {areas} "
                             f"w={value(params['w']) / count:g} l={params['l']} pre_layout=0 ng={fingers} rfmode=1")
        elif name in ("XMVP", "XMVN") and varactor == "rf":
            lines.append(f"{line} rfmode=1")
        elif name in ("XMVP", "XMVN") and varactor:
            count, width, fingers, mode = varactor
            for index in range(count):
                lines.append(f"{name}_{index} {drain} {gate} {source} {bulk} sg13_lv_nmos "
                             f"w={width} l=0.25u ng={fingers} rfmode={mode}")
        else:
            lines.append(line)
    if found != {"XMP", "XMN", "XMVP", "XMVN"}:
        fail(f"the joined extraction holds {sorted(found)} of the pair and varactors")
    return "\n".join(lines)


def edit_schematic(text, varactor):
    if not isinstance(varactor, tuple):
        return text
    count, width, fingers, _ = varactor
    total = f"w={value(width) * count * 1e6:g}u l=0.25u ng={fingers * count}"
    text, number = re.subn(r"^(XMV[PN] vtune gv[pn] vtune vss sg13_lv_nmos) w=\S+ l=\S+ ng=\S+",
                           rf"\g<1> {total}", text, flags=re.MULTILINE)
    if number != 2:
        fail("no varactor pair in the schematic")
    return text


def copy_project(folder):
    for name in ("cells", "circuit", "benches", "signoff", "model", "pnoise", "layout", "rtl", "flow", "tb"):
        if (ROOT / name).exists():
            shutil.copytree(ROOT / name, folder / name)
    (folder / "build").mkdir()
    for name in ("extracted", "model", "rtl", "gds"):
        if (ROOT / "build" / name).exists():
            shutil.copytree(ROOT / "build" / name, folder / "build" / name)


def run_variant(name, scratch):
    pair, varactor = VARIANTS[name]
    folder = scratch / name
    copy_project(folder)
    merged = folder / MERGED
    merged.write_text(edit_netlist((ROOT / MERGED).read_text(), pair, varactor))
    schematic = folder / "cells" / "vco_core.spice"
    schematic.write_text(edit_schematic(schematic.read_text(), varactor))
    result = subprocess.run(["signoff", "sim", "signoff/oditankvco.toml", "loopgain", "--corner", "slow"],
                            cwd=folder, capture_output=True, text=True, timeout=900)
    figures = {key: re.search(rf"{key}={NUMBER}", result.stdout) for key in ("f_on", "loop_gain", "tank_ohm")}
    if any(match is None for match in figures.values()):
        fail(f"{name}: no loop gain in the output\n{result.stdout}{result.stderr}")
    return {key: float(match.group(1)) for key, match in figures.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()
    if not (ROOT / MERGED).exists():
        fail(f"{MERGED} is missing; run make extract")
    with tempfile.TemporaryDirectory(prefix="carrier_loss_") as scratch:
        with ThreadPoolExecutor(arguments.workers) as pool:
            results = dict(zip(VARIANTS, pool.map(lambda name: run_variant(name, pathlib.Path(scratch)), VARIANTS)))
    print("variant,f_ghz,loop_gain,tank_ohm")
    for name, figures in results.items():
        print(f"{name},{figures['f_on'] / 1e9:.3f},{figures['loop_gain']:.3f},{figures['tank_ohm']:.1f}")


if __name__ == "__main__":
    main()
