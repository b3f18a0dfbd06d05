import os
import pathlib
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import ngjob  # noqa: E402
from layout.merge_fingers import NetlistError, number  # noqa: E402
from pnoise.errors import PnoiseError  # noqa: E402

C_VIEW = ROOT / "build" / "extracted" / "vco_core_merged.spice"
GDS = ROOT / "build" / "gds" / "vco_core.gds"
SCHEMATIC = ROOT / "cells" / "vco_core.spice"
CELLS = ("bias", "cml_buffer", "cml_div2_first", "peak_detector")
LOOP_DECK = ROOT / "benches" / "loopgain.sp"
HEADROOM_DECK = ROOT / "benches" / "headroom.sp"
VIEWS = ("c", "rc")
BANDS = (0, 7)
HEADROOM_CORNERS = ("slow",)
# A tank that does not start leaves the tail with all the headroom it has at rest, so the
# figure is kept only above the whole circuit's least final swing.
RUNNING_SWING_V = 0.15
WORKERS = 2
# The RC view's AC sweep spends its time factoring the resistor mesh at every point, so it
# steps by 40 MHz instead of the bench's 5 MHz. Both crossings are interpolated, and the coarse
# grid was checked against the fine one on both views.
SWEEP = ("ac lin 1601 6g 14g", "ac lin 201 6g 14g")
# The RC view's headroom transient carries every finger as its own PSP device and takes far
# longer than the shared runner's limit, so it gets a limit of its own.
HEADROOM_CPU_LIMIT_S = 7200
SENSE = "vsense"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# Tail and slice fingers: the nets on either side of the channel, gate tgate.
GROUPS = {"tail": ({"dtail", "stail"}, "XMTAIL"), "slice": ({"dtail", "rslice"}, "XMSL")}


class BenchError(Exception):
    pass


# NETLISTS
def core_ports(text, path):
    heads = list(re.finditer(r"^\.subckt\s+vco_core\s+(.*)$", text, re.IGNORECASE | re.MULTILINE))
    if len(heads) != 1:
        raise BenchError(f"{path} holds {len(heads)} subcircuits vco_core, not one")
    ports = heads[0].group(1).split()
    if "vdd" not in ports:
        raise BenchError(f"{path}: vco_core has no vdd port")
    return heads[0], ports


def sensed_core(text, path):
    """The core renamed and wrapped in a vco_core of the same ports, with a 0 V source in its vdd pin."""
    head, ports = core_ports(text, path)
    renamed = text[:head.start()] + ".subckt vco_core_drawn " + " ".join(ports) + text[head.end():]
    renamed = re.sub(r"^\.ends\s+vco_core\s*$", ".ends vco_core_drawn", renamed, flags=re.IGNORECASE | re.MULTILINE)
    inner = ["vdd_core" if port == "vdd" else port for port in ports]
    return "\n".join([renamed, f".subckt vco_core {' '.join(ports)}", f"V{SENSE} vdd vdd_core 0",
                      f"Xdrawn {' '.join(inner)} vco_core_drawn", ".ends vco_core", ""])


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def width(words, line):
    for word in words[6:]:
        if word.lower().startswith("w="):
            try:
                return number(word[2:])
            except NetlistError as error:
                raise BenchError(f"{error} in: {line}") from None
    raise BenchError(f"no w in: {line}")


def tail_devices(text):
    """{group: [(instance, gate net, width)]} for the tail and slice, one entry a finger in the RC view."""
    found = {group: [] for group in GROUPS}
    for line in joined_lines(text):
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or words[5] != "sg13_lv_pmos":
            continue
        drain, gate, source = (word.split("__")[0] for word in words[1:4])
        if gate != "tgate":
            continue
        for group, (ends, _) in GROUPS.items():
            if {drain, source} == ends:
                found[group].append((words[0], words[2], width(words, line)))
    return found


def schematic_widths(text):
    widths = {}
    for line in joined_lines(text):
        words = line.split()
        for group, (_, name) in GROUPS.items():
            if words and words[0] == name:
                widths[group] = width(words, line)
    missing = sorted(set(GROUPS) - set(widths))
    if missing:
        raise BenchError(f"the schematic has no {' or '.join(GROUPS[group][1] for group in missing)}")
    return widths


def check_widths(devices, widths, path):
    """Every tail and slice finger found, so that no finger's margin goes unread."""
    for group, fingers in devices.items():
        total = sum(finger[2] for finger in fingers)
        if abs(total - widths[group]) > 0.01 * widths[group]:
            raise BenchError(f"{path}: the {group} fingers add up to {total * 1e6:.1f} um, "
                             f"the schematic has {widths[group] * 1e6:.1f} um")


# FINGERS AS ONE INSTANCE
# The RC view carries each finger as its own kit device, and the kit charges some terms once an
# instance (the outer fringe capacitance is CFRW / ng per micron), so 56 single-finger devices
# carry 56 times the fringe of the one 56-finger device of the C view, about 160 fF more on the
# tank. Each finger therefore keeps its own width and junctions but runs as its share of one
# instance of all the fingers that the C view joins: ng of the whole group, w scaled to keep
# the finger's width, m its share, and the junctions scaled back by that share.
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\s+(.*)$", re.IGNORECASE)


def parameters(match):
    return dict(word.lower().split("=", 1) for word in match.group(7).split() if "=" in word)


def finger_key(match, params):
    drain, gate, source, bulk = (node.split("__")[0].lower() for node in match.group(2, 3, 4, 5))
    return (match.group(6).lower(), *sorted((drain, source)), gate, bulk, number(params.get("l", "0")))


# RF-mode devices are written in the schematic as copies of a few fingers, because the kit's RF
# gate term belongs to each instance, and the C view keeps those copies. Their fingers therefore
# run as their share of one copy instead, so that the RC view carries the same gate terms.
def rf_copies(text):
    """{finger key: fingers a copy} for the schematic's RF-mode devices."""
    copies = {}
    for line in joined_lines(text):
        match = MOS.match(line.split(";")[0].strip())
        if match:
            params = parameters(match)
            if params.get("rfmode") == "1":
                copies[finger_key(match, params)] = round(number(params.get("ng", "1")))
    return copies


def as_instances(text, copies=None):
    """The RC netlist with every finger run as its share of one instance of its group, or of one
    copy for the RF-mode devices listed in copies (one finger a copy where none is listed)."""
    copies = copies or {}
    lines = joined_lines(text)
    matches = [MOS.match(line) for line in lines]
    counts = {}
    for match in filter(None, matches):
        params = parameters(match)
        key = finger_key(match, params)
        counts[key] = counts.get(key, 0) + round(number(params.get("ng", "1")))
    out = []
    for line, match in zip(lines, matches):
        if not match:
            out.append(line)
            continue
        params = parameters(match)
        key = finger_key(match, params)
        fingers = round(number(params.get("ng", "1")))
        group = copies.get(key, 1) if params.get("rfmode") == "1" else counts[key]
        if params.get("rfmode") == "1" and group == fingers:
            out.append(line)
            continue
        share = fingers / group * number(params.get("m", "1"))
        params["w"] = f"{number(params['w']) * group / fingers:.6g}"
        params["ng"] = str(group)
        params["m"] = f"{share:.9g}"
        for name in ("as", "ad", "ps", "pd"):
            if name in params:
                params[name] = f"{number(params[name]) / share:.6g}"
        text_params = " ".join(f"{name}={value}" for name, value in params.items())
        out.append(" ".join([*match.group(1, 2, 3, 4, 5, 6), text_params]))
    return "\n".join(out) + "\n"


# DECKS
def deck(template, header, core, replacements, control=""):
    """A bench deck with the corner's header, the core under test and the other cells in front of its body."""
    text = template.read_text()
    lines = text.replace("$ROOT", str(ROOT)).splitlines()
    body = "\n".join(lines[1:])
    for old, new in replacements:
        if old not in body:
            raise BenchError(f"{template.name} no longer holds '{old}'")
        body = body.replace(old, new)
    marker = "set num_threads=1"
    if body.count(marker) != 1:
        raise BenchError(f"{template.name} needs exactly one '{marker}' line")
    if control:
        body = body.replace(marker, marker + "\n" + control)
    cells = [f".include {ROOT}/cells/{name}.spice" for name in CELLS]
    return "\n".join([lines[0], header.strip("\n"), f".include {core}", *cells, body, ""])


def band_sources(code):
    return [(f"Vb{bit} band{bit} 0 {{vdd}}", f"Vb{bit} band{bit} 0 {'{vdd}' if code >> bit & 1 else '0'}")
            for bit in (2, 1, 0)]


def loop_deck(header, core, code):
    """The loop-gain bench on one band, with the running and disabled cores' supply read at the operating point."""
    supplies = f"v.xon.xfront.xcore.v{SENSE}#branch v.xoff.xfront.xcore.v{SENSE}#branch"
    control = "\n".join([f"save v(tkp_on) v(tkn_on) v(tkp_off) v(tkn_off) {supplies}", "op", f"print {supplies}"])
    return deck(LOOP_DECK, header, core, [*band_sources(code), SWEEP], control)


def minimum(name, probes):
    """ngspice lines that leave in name the pointwise least of vds - vdss over the given devices."""
    lines = [f"let {name} = {probes[0]}[vds] - {probes[0]}[vdss]"]
    for probe in probes[1:]:
        lines.append(f"let {name}_next = {probe}[vds] - {probe}[vdss]")
        lines.append(f"let {name} = 0.5 * ({name} + {name}_next - abs({name} - {name}_next))")
    return "\n".join(lines)


def headroom_deck(header, core, devices):
    """The headroom bench with its tail and slice margins taken as the least over every finger."""
    probes = {group: [f"@n.xfront.xcore.xdrawn.{name.lower()}.nsg13_lv_pmos" for name, _, _ in fingers]
              for group, fingers in devices.items()}
    saves = "\n".join(f"+ {probe}[vds] {probe}[vdss]" for group in GROUPS for probe in probes[group])
    gate = f"v(xfront.xcore.xdrawn.{devices['tail'][0][1].lower()})"
    margins = [f"@n.xfront.xcore.{GROUPS[group][1].lower()}.nsg13_lv_pmos" for group in GROUPS]
    return deck(HEADROOM_DECK, header, core, [
        (f"+ {margins[0]}[vds] {margins[0]}[vdss]\n+ {margins[1]}[vds] {margins[1]}[vdss]", saves),
        (f"let tail_margin = {margins[0]}[vds] - {margins[0]}[vdss]", minimum("tail_margin", probes["tail"])),
        (f"let slice_margin = {margins[1]}[vds] - {margins[1]}[vdss]", minimum("slice_margin", probes["slice"])),
        ("v(xfront.xcore.tgate)", gate),
    ])


# RESULTS
def figure(log, name, job):
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", log, re.IGNORECASE | re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{job}: {len(values)} values of {name} in its log, not one")
    return float(values[0])


def loop_figures(log, job):
    found = {name: figure(log, name, job) for name in ("loop_gain", "tank_ohm", "f_on")}
    for copy in ("on", "off"):
        found[f"supply_{copy}_ma"] = 1e3 * figure(log, f"v.x{copy}.xfront.xcore.v{SENSE}#branch", job)
    if found["supply_on_ma"] <= 0:
        raise BenchError(f"{job}: the running core draws {found['supply_on_ma']:.4f} mA")
    return found


def headroom_figures(log, job):
    """The settled run's figures, or the reason why it gives no headroom under "void"."""
    names = ("swing_b", "swing_drift", "tail_gate_shift_mv", "tail_margin_min", "slice_margin_min")
    found = {name: figure(log, name, job) for name in names}
    settled = re.search(r"^\s*tail_headroom_mv\s*=", log, re.MULTILINE)
    if not settled:
        found["void"] = (f"not settled (swing drift {found['swing_drift']:.4f}, "
                         f"tail gate shift {found['tail_gate_shift_mv']:.3f} mV)")
    elif found["swing_b"] < RUNNING_SWING_V:
        found["void"] = f"the tank is not running ({found['swing_b']:.4f} V peak differential)"
    else:
        found["tail_headroom_mv"] = figure(log, "tail_headroom_mv", job)
    return found


# JOBS
def run(folder, text, cpu_limit_s=ngjob.CPU_LIMIT_S):
    if folder.exists():
        shutil.rmtree(folder)
    try:
        status, log, cpu_s = ngjob.run_job(folder, text, ROOT, cpu_limit_s=cpu_limit_s)
    except PnoiseError as error:
        raise BenchError(str(error)) from None
    reason = ngjob.failure(status, log)
    if reason:
        raise BenchError(f"{folder.name} failed ({reason}), see {folder}/ngspice.log")
    return log, cpu_s


def views(netlist):
    if not C_VIEW.is_file():
        raise BenchError(f"{C_VIEW} is missing; make extract writes it")
    for source in (GDS, SCHEMATIC):
        if source.is_file() and C_VIEW.stat().st_mtime < source.stat().st_mtime:
            raise BenchError(f"{C_VIEW} is older than {source}; make extract rewrites it")
    return {"c": C_VIEW, "rc": netlist}


def jobs(header, paths, run_dir, corner):
    """{(part, view, band): (folder, deck)} for every point at this corner."""
    widths = schematic_widths(SCHEMATIC.read_text())
    copies = rf_copies(SCHEMATIC.read_text())
    planned = {}
    for view in VIEWS:
        text = paths[view].read_text()
        core = run_dir / f"{view}_core.spice"
        core.write_text(sensed_core(as_instances(text, copies) if view == "rc" else text, paths[view]))
        for code in BANDS:
            planned[("loop", view, code)] = (run_dir / f"loop_{view}_band{code}", loop_deck(header, core, code))
        if corner in HEADROOM_CORNERS:
            devices = tail_devices(text)
            check_widths(devices, widths, paths[view])
            planned[("headroom", view, 7)] = (run_dir / f"headroom_{view}", headroom_deck(header, core, devices))
    return planned


def report(results, corner):
    loop = {(view, code): values for (part, view, code), values in results.items() if part == "loop"}
    for (view, code), values in sorted(loop.items()):
        print(f"{view.upper()} view, band {code}: loop gain {values['loop_gain']:.4f} at {values['f_on'] / 1e9:.3f} GHz, "
              f"tank {values['tank_ohm']:.1f} ohm, core supply {values['supply_on_ma']:.4f} mA running "
              f"and {values['supply_off_ma']:.4f} mA disabled, {values['cpu_s']:.0f} CPU s")
    for code in BANDS:
        c_view, rc_view = loop[("c", code)], loop[("rc", code)]
        print(f"loop_gain_c_band{code} = {c_view['loop_gain']:.4f}")
        print(f"loop_gain_rc_band{code} = {rc_view['loop_gain']:.4f}")
        print(f"loop_gain_ratio_band{code} = {rc_view['loop_gain'] / c_view['loop_gain']:.4f}")
        print(f"supply_c_band{code}_ma = {c_view['supply_on_ma']:.4f}")
        print(f"supply_rc_band{code}_ma = {rc_view['supply_on_ma']:.4f}")
        print(f"supply_ratio_band{code} = {rc_view['supply_on_ma'] / c_view['supply_on_ma']:.4f}")
    if corner not in HEADROOM_CORNERS:
        print(f"headroom: run at {', '.join(HEADROOM_CORNERS)} only, where its row is set")
        return
    for view in VIEWS:
        values = results[("headroom", view, 7)]
        if "swing_b" in values:
            print(f"{view.upper()} view, band 7: swing {values['swing_b']:.4f} V, least margins "
                  f"{1e3 * values['tail_margin_min']:.1f} mV tail and {1e3 * values['slice_margin_min']:.1f} mV slice, "
                  f"{values['cpu_s']:.0f} CPU s")
        if "void" in values:
            print(f"{view.upper()} view headroom gives no figure: {values['void']}")
        else:
            print(f"tail_headroom_{view}_mv = {values['tail_headroom_mv']:.1f}")


def simulate(planned, keys):
    """Parsed figures of the given jobs, the RC view's first because they take longest."""
    order = sorted(keys, key=lambda key: key[1] != "rc")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(run, *planned[key], HEADROOM_CPU_LIMIT_S if key[0] == "headroom" else ngjob.CPU_LIMIT_S)
                   for key in order}
    results = {}
    for key, future in futures.items():
        log, cpu_s = future.result()
        parse = loop_figures if key[0] == "loop" else headroom_figures
        results[key] = parse(log, planned[key][0].name) | {"cpu_s": cpu_s}
    return results


def main():
    settings = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        settings[name] = os.environ.get(name)
        if not settings[name]:
            raise BenchError(f"{name} is not set; signoff runs this bench")
    header_path, netlist = pathlib.Path(settings["SIGNOFF_HEADER"]), pathlib.Path(settings["SIGNOFF_NETLIST"])
    run_dir, corner = pathlib.Path(settings["SIGNOFF_DIR"]), settings["SIGNOFF_CORNER"]
    for path in (header_path, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    start = time.time()
    planned = jobs(header_path.read_text(), views(netlist), run_dir, corner)
    results = simulate(planned, [key for key in planned if key[0] == "loop"])

    # A tank under a loop gain of 1 can't start, and its transient would read the tail at rest,
    # so the headroom is left without a figure.
    ready = []
    for key in (key for key in planned if key[0] == "headroom"):
        gain = results[("loop", key[1], 7)]["loop_gain"]
        if key[1] == "rc" and os.environ.get("RC_HEADROOM") != "1":
            results[key] = {"void": "the RC view's transient takes about 80 CPU minutes, so it runs only "
                                    "under make rc-headroom (RC_HEADROOM=1)"}
        elif gain < 1:
            results[key] = {"void": f"loop gain {gain:.4f} on band 7, so the tank can't start"}
        else:
            ready.append(key)
    results |= simulate(planned, ready)

    report(results, corner)
    print(f"ngspice_cpu_s = {sum(values.get('cpu_s', 0.0) for values in results.values()):.1f}")
    print(f"wall_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"rc_view: {error}", file=sys.stderr)
        sys.exit(1)
