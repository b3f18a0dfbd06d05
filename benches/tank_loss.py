import pathlib
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pnoise.errors import PnoiseError  # noqa: E402
from benches import ngjob  # noqa: E402

TEMPLATE = ROOT / "benches" / "loopgain.sp"
WORKERS = 2
CODES = (0, 7)
LEVELS = (0.2, 0.6, 1.0)
FIGURE = re.compile(r"^(loop_gain|tank_ohm) = (\S+)$", re.MULTILINE)


def fail(message):
    raise SystemExit(f"tank_loss: {message}")


def quasi_static(text):
    # The varactors without their RF card's channel, gate and bulk loss.
    text, count = re.subn(r"^(XMV[PN][HL] .*\brfmode=)1\b", r"\g<1>0", text, flags=re.MULTILINE)
    if count != 4:
        fail(f"{count} varactor instances in RF mode, where the core has four")
    return text


def deck_text(header, netlist, code, level):
    text = TEMPLATE.read_text().replace("$ROOT", str(ROOT))
    bits = {f"band{bit}": (code >> bit) & 1 for bit in range(3)}
    text, count = re.subn(r"^Vtune vtune_src 0 \S+$", f"Vtune vtune_src 0 {level}", text, flags=re.MULTILINE)
    for name, bit in bits.items():
        text, found = re.subn(rf"^Vb{name[-1]} {name} 0 \S+$", f"Vb{name[-1]} {name} 0 {{{bit}*vdd}}", text,
                              flags=re.MULTILINE)
        count += found
    if count != 4:
        fail("the loopgain deck no longer sets vtune and the band bits as this bench expects")
    return ngjob.deck_text(text, header, netlist, ROOT)


def run(folder, deck):
    try:
        return ngjob.run_job(folder, deck, ROOT)
    except PnoiseError as error:
        fail(str(error))


def main():
    header, netlist, run_dir = ngjob.signoff_inputs("tank_loss")
    lossless = run_dir / "netlist_quasi_static.spice"
    lossless.write_text(quasi_static(netlist.read_text()))

    # ONE JOB PER CARD, CODE AND LEVEL
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for card, path in (("rf", netlist), ("qs", lossless)):
            for code in CODES:
                for level in LEVELS:
                    folder = run_dir / f"{card}_band{code}_vtune{level:.1f}"
                    if folder.exists():
                        shutil.rmtree(folder)
                    jobs[(card, code, level)] = pool.submit(run, folder, deck_text(header, path, code, level))
    results = {key: job.result() for key, job in jobs.items()}

    # TABLE
    cpu_s = sum(result[2] for result in results.values())
    figures = {}
    for key, (status, text, _) in results.items():
        reason = ngjob.failure(status, text)
        if reason:
            fail(f"{key} failed ({reason})")
        figures[key] = {name: float(number) for name, number in FIGURE.findall(text)}
    print("band  vtune (V)  tank RF (ohm)  tank quasi-static (ohm)  loop gain RF  loop gain quasi-static")
    for code in CODES:
        for level in LEVELS:
            rf, qs = figures[("rf", code, level)], figures[("qs", code, level)]
            print(f"{code:4d}  {level:9.1f}  {rf['tank_ohm']:13.1f}  {qs['tank_ohm']:23.1f}  "
                  f"{rf['loop_gain']:12.3f}  {qs['loop_gain']:21.3f}")
            print(f"tank_b{code}_{int(round(level * 10)):02d}_ohm = {rf['tank_ohm']:.1f}")
            print(f"tank_qs_b{code}_{int(round(level * 10)):02d}_ohm = {qs['tank_ohm']:.1f}")
    print(f"tank_loss_cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main()
