import os
import pathlib
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pnoise.errors import PnoiseError  # noqa: E402
from benches import ngjob, tuning_cover  # noqa: E402

TEMPLATE = ROOT / "benches" / "kvco_study.sp"
WORKERS = 2
FULL_LEVELS = [round(0.2 + 0.1 * step, 1) for step in range(9)]
GAIN_RANGE = (0.3, 0.9)
SLOW_NODES = ["tgate", "vgf", "vgfl", "dtail"]
START_TOLERANCE_V = 1e-3


def fail(message):
    raise SystemExit(f"kvco_study: {message}")


def slow_nodes(netlist_text):
    return [node for node in SLOW_NODES if re.search(rf"\b{node}\b", netlist_text)] + ["ct"]


def core_node(node):
    return "xfront.ct" if node == "ct" else f"xfront.xcore.{node}"


def deck_text(header, netlist, code, level, settle_s, nodes):
    text = TEMPLATE.read_text().replace("$ROOT", str(ROOT)).replace("SETTLE_S", f"{settle_s:g}")
    at_dc = "\n".join(f"let dc_{node} = v({core_node(node)})\necho \"dcpoint {node} $&dc_{node}\""
                      for node in nodes)
    at_start = "\n".join(
        f"let start_{node} = v({core_node(node)})[0]\necho \"startpoint {node} $&start_{node}\"\n"
        f"let end_{node} = v({core_node(node)})[length(v({core_node(node)})) - 1]\n"
        f"echo \"endpoint {node} $&end_{node}\""
        for node in nodes)
    saved = " ".join(f"v({core_node(node)})" for node in nodes)
    text = text.replace("SLOW_NODES_DC", at_dc).replace("SLOW_NODES_START", at_start)
    text = text.replace("SLOW_NODES_SAVE", saved)
    bits = [(code >> shift) & 1 for shift in (2, 1, 0)]
    return ngjob.deck_text(text, header, netlist, ROOT,
                           [f".param bit2={bits[0]} bit1={bits[1]} bit0={bits[2]} level={level}"])


def run_point(folder, deck):
    try:
        return ngjob.run_job(folder, deck, ROOT)
    except PnoiseError as error:
        fail(str(error))


def read_point(level, status, text, nodes):
    reason = ngjob.failure(status, text)
    if reason:
        fail(f"vtune {level} failed ({reason})")
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in ("dcpoint", "startpoint", "endpoint"):
            values[(fields[0], fields[1])] = float(fields[2])
        elif fields and fields[0] == "tunepoint":
            point = [float(field) for field in fields[1:6]]
    for node in nodes:
        offset = values[("startpoint", node)] - values[("dcpoint", node)]
        if abs(offset) > START_TOLERANCE_V:
            fail(f"vtune {level} starts with {node} {1000 * offset:+.2f} mV off its DC value")
    freq_a, freq_b, swing_a, swing_b, _ = point
    tuning_cover.check_settled(f"vtune {level}", freq_a, freq_b, swing_a, swing_b, stop=fail)
    drift = {node: values[("endpoint", node)] - values[("dcpoint", node)] for node in nodes}
    return freq_b, swing_b, drift


def band_table(code, levels, points):
    print(f"band {code}")
    print("vtune (V)  freq (GHz)  swing (V)  step gain (MHz/V)  slow-node drift at the end (mV)")
    gains = []
    for index, level in enumerate(levels):
        freq, swing, drift = points[(code, level)]
        gain = ""
        if index:
            previous = points[(code, levels[index - 1])][0]
            step = (freq - previous) / (level - levels[index - 1]) * 1000
            gain = f"{step:.0f}"
            if GAIN_RANGE[0] - 1e-6 <= levels[index - 1] and level <= GAIN_RANGE[1] + 1e-6:
                gains.append(step)
        moved = " ".join(f"{node} {1000 * value:+.1f}" for node, value in drift.items() if abs(value) >= 1e-4)
        print(f"{level:9.1f}  {freq:10.4f}  {swing:9.3f}  {gain:>17}  {moved}")
    return gains


def main():
    header, netlist, run_dir = ngjob.signoff_inputs("kvco_study")
    codes = [int(code) for code in os.environ.get("KVCO_BANDS", "4").split()]
    levels = [float(level) for level in os.environ.get("KVCO_LEVELS", "").split()] or FULL_LEVELS
    settle_s = float(os.environ.get("KVCO_SETTLE_NS", "20")) * 1e-9
    nodes = slow_nodes(netlist.read_text())

    # ONE NGSPICE JOB PER BAND AND LEVEL
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for code in codes:
            for level in levels:
                folder = run_dir / f"band{code}_vtune{level:.1f}"
                if folder.exists():
                    shutil.rmtree(folder)
                deck = deck_text(header, netlist, code, level, settle_s, nodes)
                jobs[(code, level)] = pool.submit(run_point, folder, deck)
    results = {key: job.result() for key, job in jobs.items()}

    # TABLES AND SECANT GAINS
    cpu_s = sum(result[2] for result in results.values())
    points = {key: read_point(key[1], *results[key][:2], nodes) for key in results}
    print(f"settled over {settle_s * 1e9:g} ns")
    every = []
    for code in codes:
        gains = band_table(code, levels, points)
        every += gains
        for level in levels:
            print(f"f_b{code}_{int(round(level * 10)):02d}_ghz = {points[(code, level)][0]:.4f}")
        if gains:
            print(f"kvco_min_b{code}_mhz_v = {min(gains):.1f}")
            print(f"kvco_max_b{code}_mhz_v = {max(gains):.1f}")
    if every:
        print(f"kvco_min_mhz_v = {min(every):.1f}")
        print(f"kvco_max_mhz_v = {max(every):.1f}")
    print(f"kvco_study_cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main()
