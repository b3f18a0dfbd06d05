"""Capacitance and Q of varactor candidates at 10 GHz against vtune at tt, by loss part.

Each loss part of the kit's RF card is switched off in a private copy of the MOS libraries
(channel NQS, gate resistance, bulk and junction resistance), so the share of each part is the
drop in conductance without it. The gate sits at the varactor bias that the bias cell gives at tt,
with the bias diode's length following the candidate. One ngspice job per candidate and variant,
every vtune point a separate copy of the device in one operating point.
"""
import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
FREQUENCY = 10e9
VTUNE = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
NUMBER = r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)"

# CANDIDATES
# Each is a list of instances as drawn: (parameters, count), the bias diode's length and the
# bias output that holds the gates. The last two are the core's slices, one finger an instance.
CANDIDATES = {
    "l1u_one": ([("w=10u l=1u ng=10", 1)], "1u", "vgvar"),
    "l025_8x5": ([("w=5u l=0.25u ng=5", 8)], "0.25u", "vgvar"),
    "l025_20x2": ([("w=2u l=0.25u ng=2", 20)], "0.25u", "vgvar"),
    "slice_upper": ([("w=1u l=0.25u ng=1", 22)], "0.25u", "vgvar"),
    "slice_lower": ([("w=1u l=0.25u ng=1", 18)], "0.25u", "vglow"),
}

# The kit's accumulation varactor, run once as the kit models it: one gate driven, the other at
# the same bias and AC-grounded, the well on vtune.
SVARICAP = "l=0.3u w=9.74u Nx=10"

# LOSS VARIANTS
# Model-card edits on the RF NMOS card; rfmode 0 is the kit's quasi-static card.
VARIANTS = {
    "rf": {},
    "rf_no_nqs": {"swnqs": "0"},
    "rf_no_gate": {"rshg": "0", "rgo": "0"},
    "rf_no_bulk": {"rbulko": "1e-3", "rwello": "1e-3", "rjunso": "1e-3", "rjundo": "1e-3"},
    "rf_none": {"swnqs": "0", "rshg": "0", "rgo": "0", "rbulko": "1e-3", "rwello": "1e-3",
                "rjunso": "1e-3", "rjundo": "1e-3"},
    "qs": None,
}


def fail(message):
    raise SystemExit(f"varactor_q: {message}")


def private_models(folder, edits):
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"):
        shutil.copy(MODELS / name, folder / name)
    if not edits:
        return
    parm = folder / "sg13g2_moslv_parm.lib"
    text = parm.read_text()
    start = text.index(".model sg13g2_lv_nmos_psp_rf")
    end = text.index(".model", start + 10)
    card = text[start:end]
    for key, value in edits.items():
        card, count = re.subn(rf"(\+\s.*?\b{key}\s*=\s*)('[^']*'|\S+)", rf"\g<1>{value}", card, count=1)
        if count != 1:
            fail(f"no {key} on the RF card")
    parm.write_text(text[:start] + card + text[end:])


def deck(instances, level, rfmode):
    lines = [
        "varactor admittance at 10 GHz",
        ".lib cornerMOSlv.lib mos_tt",
        f".lib {MODELS / 'cornerMOShv.lib'} mos_tt",
        f".lib {MODELS / 'cornerRES.lib'} res_typ",
        f".include {ROOT / 'cells' / 'bias.spice'}",
        "Vdd vdd 0 1.2",
        "Ibias vdd ibias 50u",
        "Xbias vdd 0 ibias iref_core ibuf idiv1 idiv2 idiv3 idiv4 icnv idet vgvar vglow bias",
    ]
    for sink in ("iref_core", "ibuf", "idiv1", "idiv2", "idiv3", "idiv4", "icnv", "idet"):
        lines.append(f"V{sink} {sink} 0 0.6")
    for index, vtune in enumerate(VTUNE):
        lines.append(f"Vt{index} vt{index} 0 {vtune}")
        lines.append(f"Eg{index} gb{index} 0 {level} 0 1")
        lines.append(f"Va{index} gb{index} g{index} dc 0 ac 1")
        if instances is None:
            lines.append(f"XV{index} g{index} vt{index} gb{index} 0 sg13_hv_svaricap {SVARICAP}")
            continue
        for group, (parameters, count) in enumerate(instances):
            for copy in range(count):
                lines.append(f"XM{index}_{group}_{copy} vt{index} g{index} vt{index} 0 sg13_lv_nmos "
                             f"{parameters} rfmode={rfmode}")
    lines += [".control", "set num_threads=1", "op", f"print v({level})",
              f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for index in range(len(VTUNE)):
        lines.append(f"print real(-i(va{index})) imag(-i(va{index}))")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_job(candidate, variant, folder):
    instances, diode_length, level = CANDIDATES.get(candidate, (None, "1u", "vgvar"))
    edits = VARIANTS[variant]
    folder.mkdir(parents=True, exist_ok=True)
    private_models(folder, edits)
    bias = (ROOT / "cells" / "bias.spice").read_text()
    bias, count = re.subn(r"(XMVD vgd vgd vss vss sg13_lv_nmos w=\S+ l=)\S+", rf"\g<1>{diode_length}", bias)
    if count != 1:
        fail("no XMVD in the bias cell")
    text = deck(instances, level, 0 if edits is None else 1)
    text = text.replace(f".include {ROOT / 'cells' / 'bias.spice'}", ".include bias.spice")
    (folder / "bias.spice").write_text(bias)
    (folder / "deck.sp").write_text(text)
    shutil.copy(MODELS.parent / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=environment)
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{candidate} {variant}: ngspice exit {result.returncode}")
    bias_match = re.search(rf"v\({level}\)\s*=\s*{NUMBER}", result.stdout)
    reals = re.findall(rf"real\(-i\(va\d+\)\)\s*=\s*{NUMBER}", result.stdout)
    imags = re.findall(rf"imag\(-i\(va\d+\)\)\s*=\s*{NUMBER}", result.stdout)
    if not bias_match or len(reals) != len(VTUNE) or len(imags) != len(VTUNE):
        fail(f"{candidate} {variant}: unparsed output in {folder / 'deck.log'}")
    return float(bias_match.group(1)), [(float(g), float(b)) for g, b in zip(reals, imags)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "varactor_q"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--only", nargs="+", choices=list(CANDIDATES) + ["svaricap"])
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    chosen = arguments.only or list(CANDIDATES) + ["svaricap"]
    candidates = [c for c in CANDIDATES if c in chosen]
    jobs = [(c, v) for c in candidates for v in VARIANTS] + [("svaricap", "rf")] * ("svaricap" in chosen)
    with ThreadPoolExecutor(arguments.workers) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run_job(*job, out / f"{job[0]}_{job[1]}"), jobs)))

    omega = 2 * math.pi * FREQUENCY
    print("candidate,vgvar,vtune,c_ff,q_rf,q_qs,share_nqs,share_gate,share_bulk,share_rest,share_joint")
    for candidate in candidates:
        vgvar, full = results[(candidate, "rf")]
        for index, vtune in enumerate(VTUNE):
            conductance, susceptance = full[index]
            if conductance <= 0:
                fail(f"{candidate}: non-positive conductance at vtune {vtune}")
            shares = {}
            for part in ("nqs", "gate", "bulk"):
                shares[part] = (conductance - results[(candidate, f"rf_no_{part}")][1][index][0]) / conductance
            rest = results[(candidate, "rf_none")][1][index][0] / conductance
            joint = 1 - sum(shares.values()) - rest
            quasi_static = results[(candidate, "qs")][1][index]
            print(f"{candidate},{vgvar:.3f},{vtune:.1f},{susceptance / omega * 1e15:.1f},"
                  f"{susceptance / conductance:.1f},{quasi_static[1] / quasi_static[0]:.0f},"
                  f"{shares['nqs']:.2f},{shares['gate']:.2f},{shares['bulk']:.2f},{rest:.2f},{joint:.2f}")
    if "svaricap" not in chosen:
        return
    vgvar, kit = results[("svaricap", "rf")]
    for index, vtune in enumerate(VTUNE):
        conductance, susceptance = kit[index]
        print(f"svaricap,{vgvar:.3f},{vtune:.1f},{susceptance / omega * 1e15:.1f},"
              f"{susceptance / conductance:.1f},,,,,,")
    sys.stdout.flush()


if __name__ == "__main__":
    main()
