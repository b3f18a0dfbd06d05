import argparse
import pathlib
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import tank  # noqa: E402
from pnoise.errors import PnoiseError  # noqa: E402
from benches import ngjob  # noqa: E402

TEMPLATE = ROOT / "benches" / "model_core.sp"
SOURCE = ROOT / "model" / "oditankvco.va"
OSDI = ROOT / "build" / "model" / "oditankvco.osdi"
WORKERS = 2

# TRANSISTOR POINTS
# Codes 0 and 7 carry the fit at five levels; codes 3 and 4, which the fit never sees, judge
# the model, mostly at levels between the fit's. Every job starts at a flat end of the curve,
# because the varactor gates are still moving after start-up and that shows most on the
# steep middle.
FIT_TUNES = (0.2, 0.4, 0.6, 0.8, 1.0)
JOBS = {
    0: (1.0, 0.8, 0.6, 0.4, 0.2),
    7: (1.0, 0.8, 0.6, 0.4, 0.2),
    3: (0.2, 0.3, 0.5, 0.7),
    4: (1.0, 0.9, 0.7, 0.5),
}
FIT_CODES = (0, 7)
FIRST_HOLD_NS = 8.0
# With both varactor slices on one level the gain near 0.5 V reaches about 1000 MHz/V on code 3,
# where the gates' recovery from a step moved a 4.5 ns hold by 4 MHz between its windows.
HOLD_NS = 7.0
RAMP_NS = 0.5
WINDOW_NS = 2.0
KVCO_CODE, KVCO_TUNE = 4, 0.6

# SETTLING
SLOW_NODES = ("tgate", "vgf", "vgfl", "dtail", "ct")
START_TOLERANCE_V = 1e-3
# The tank noise source moves an 8-period window by up to 1.3e-4 once settled.
FREQ_SETTLE = 3e-4
SWING_SETTLE = 0.01
SWING_MIN = 0.15

# MODEL RUNS
MODEL_STOP_NS = 10.0
MODEL_READ_NS = 6.0


def fail(message):
    raise SystemExit(f"model_run: {message}")


# TRANSISTOR DECKS
def level_times(levels, first_ns=FIRST_HOLD_NS, hold_ns=HOLD_NS):
    """(start, end) of each level in ns; a level ramps in over RAMP_NS from its start."""
    times = []
    start = 0.0
    for index in range(len(levels)):
        end = start + (first_ns if index == 0 else hold_ns)
        times.append((start, end))
        start = end
    return times


def pwl_text(levels, times):
    pairs = [(0.0, levels[0])]
    for level, (start, end) in zip(levels, times):
        if start > 0:
            pairs.append((start + RAMP_NS, level))
        pairs.append((end, level))
    return " ".join(f"{t:g}n {v:g}" for t, v in pairs)


def reads_text(levels, times):
    lines = []
    for index, (level, (_, end)) in enumerate(zip(levels, times)):
        read_from = f"{end - WINDOW_NS:g}e-9"
        lines += [
            f"meas tran ta{index} when vd=0 rise=1 td={read_from}",
            f"meas tran tb{index} when vd=0 rise=9 td={read_from}",
            f"meas tran tc{index} when vd=0 rise=17 td={read_from}",
            f"meas tran sa{index} max vd from=$&ta{index} to=$&tb{index}",
            f"meas tran sb{index} max vd from=$&tb{index} to=$&tc{index}",
            f"let fa{index} = 8 / (tb{index} - ta{index})",
            f"let fb{index} = 8 / (tc{index} - tb{index})",
            f'echo "tunepoint {level:g} $&fa{index} $&fb{index} $&sa{index} $&sb{index} $&tc{index}"',
        ]
    return "\n".join(lines)


def core_deck(header, netlist, code, levels, times):
    text = (TEMPLATE.read_text()
            .replace("$PWL", pwl_text(levels, times))
            .replace("$STOP", f"{times[-1][1]:g}n")
            .replace("$READS", reads_text(levels, times)))
    bits = [(code >> shift) & 1 for shift in (2, 1, 0)]
    return ngjob.deck_text(text, header, netlist, ROOT, [f".param bit2={bits[0]} bit1={bits[1]} bit0={bits[2]}"])


def run_ngspice(folder, deck, kit, cpu_limit_s=ngjob.CPU_LIMIT_S):
    try:
        status, text, cpu_s = ngjob.run_job(folder, deck, ROOT, kit, cpu_limit_s)
    except PnoiseError as error:
        fail(str(error))
    reason = ngjob.failure(status, text)
    if reason:
        fail(f"{folder.name} failed ({reason}), see {folder}/ngspice.log")
    return text, cpu_s


def parse_core(text, name, levels, times):
    dc, start, points = {}, {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("dcpoint", "startpoint", "tunepoint"):
            continue
        try:
            if fields[0] == "tunepoint":
                if len(fields) != 7:
                    raise ValueError
                points[round(float(fields[1]), 3)] = tuple(float(value) for value in fields[2:])
            else:
                if len(fields) != 3:
                    raise ValueError
                (dc if fields[0] == "dcpoint" else start)[fields[1]] = float(fields[2])
        except ValueError:
            fail(f"{name}: unparsed line {line!r}")

    # Every job must begin its transient at its own operating point.
    for node in SLOW_NODES:
        if node not in dc or node not in start:
            fail(f"{name} has no start check of {node}")
        if abs(start[node] - dc[node]) > START_TOLERANCE_V:
            fail(f"{name} starts with {node} {1000 * (start[node] - dc[node]):+.2f} mV off its DC value")

    settled = {}
    for level, (_, end) in zip(levels, times):
        key = round(level, 3)
        if key not in points:
            fail(f"{name} has no point at vtune {level}")
        freq_early, freq_late, swing_early, swing_late, read_end = points[key]
        if not end - WINDOW_NS < read_end * 1e9 <= end:
            fail(f"{name} at vtune {level} was read at {read_end * 1e9:.2f} ns, outside its window")
        if min(swing_early, swing_late) < SWING_MIN:
            fail(f"{name} at vtune {level} swings {min(swing_early, swing_late):.3f} V, under {SWING_MIN} V")
        if abs(freq_late / freq_early - 1) > FREQ_SETTLE:
            fail(f"{name} at vtune {level} has not settled: {freq_early:.6g} then {freq_late:.6g} Hz")
        if abs(swing_late - swing_early) > SWING_SETTLE * swing_late:
            fail(f"{name} at vtune {level} has not settled: swing {swing_early:.4f} then {swing_late:.4f} V")
        settled[key] = (freq_late, swing_late)
    return settled


# MODEL DECKS
def model_deck(params, code, vtune):
    bits = [(code >> shift) & 1 for shift in (2, 1, 0)]
    read_from = f"{MODEL_READ_NS:g}e-9"
    return "\n".join([
        "Verilog-A tank model at one band code and vtune",
        f".model tank oditankvco {params.instance_line()}",
        "Ntank tkp tkn vtune band2 band1 band0 en 0 tank",
        f"Vtune vtune 0 {vtune:g}",
        f"Vb2 band2 0 {1.2 * bits[0]:g}",
        f"Vb1 band1 0 {1.2 * bits[1]:g}",
        f"Vb0 band0 0 {1.2 * bits[2]:g}",
        "Ven en 0 1.2",
        "* A 20 fC kick starts the tank, about a twentieth of the settled swing.",
        "Ikick tkp tkn pulse(0 1m 0 5p 5p 10p 1)",
        ".control",
        f"pre_osdi {OSDI}",
        f"tran 1p {MODEL_STOP_NS:g}n 0 1p",
        "let vd = v(tkp) - v(tkn)",
        f"meas tran ta when vd=0 rise=1 td={read_from}",
        f"meas tran tb when vd=0 rise=9 td={read_from}",
        f"meas tran tc when vd=0 rise=17 td={read_from}",
        "meas tran sa max vd from=$&ta to=$&tb",
        "meas tran sb max vd from=$&tb to=$&tc",
        "let fa = 8 / (tb - ta)",
        "let fb = 8 / (tc - tb)",
        'echo "modelpoint $&fa $&fb $&sa $&sb"',
        ".endc",
        ".end",
        "",
    ])


def parse_model(text, name):
    lines = [line.split() for line in text.splitlines() if line.startswith("modelpoint")]
    if len(lines) != 1 or len(lines[0]) != 5:
        fail(f"{name}: expected one modelpoint line")
    try:
        freq_early, freq_late, swing_early, swing_late = (float(value) for value in lines[0][1:])
    except ValueError:
        fail(f"{name}: unparsed modelpoint line")
    if abs(freq_late / freq_early - 1) > FREQ_SETTLE or abs(swing_late - swing_early) > SWING_SETTLE * swing_late:
        fail(f"{name}: the model has not settled ({freq_early:.6g} then {freq_late:.6g} Hz)")
    return freq_late, swing_late


def check_osdi():
    if not OSDI.is_file():
        fail(f"{OSDI} is missing; make model builds it")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        fail(f"{OSDI} is older than {SOURCE}; make model rebuilds it")


# BENCH
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--first-ns", type=float, default=FIRST_HOLD_NS, help="hold of the first level")
    parser.add_argument("--hold-ns", type=float, default=HOLD_NS, help="hold of each later level")
    args = parser.parse_args()

    header, netlist, run_dir = ngjob.signoff_inputs("model_run")
    corner = ngjob.setting("SIGNOFF_CORNER", "model_run")
    check_osdi()
    cpu_s = 0.0

    # TRANSISTORS, ONE JOB A CODE
    schedule = {code: level_times(levels, args.first_ns, args.hold_ns) for code, levels in JOBS.items()}
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for code, levels in JOBS.items():
            folder = run_dir / f"core{code}"
            if folder.exists():
                shutil.rmtree(folder)
            deck = core_deck(header, netlist, code, levels, schedule[code])
            jobs[code] = pool.submit(run_ngspice, folder, deck, True)
    measured = {}
    for code, job in jobs.items():
        text, job_cpu_s = job.result()
        cpu_s += job_cpu_s
        for tune, value in parse_core(text, f"core{code}", JOBS[code], schedule[code]).items():
            measured[(code, tune)] = value

    # FIT
    fit_keys = [(code, tune) for code in FIT_CODES for tune in FIT_TUNES]
    check_keys = sorted(key for key in measured if key not in fit_keys)
    try:
        params = tank.fit_tuning([(code, tune, measured[(code, tune)][0]) for code, tune in fit_keys])
        swing = float(np.mean([measured[key][1] for key in fit_keys]))
        params.i_lim = tank.fit_current_limit(swing, params.g_neg, params.r_loss)
    except tank.FitError as error:
        fail(str(error))
    params.write(run_dir / "params.toml",
                 f"Generated by benches/model_run.py, the model bench at {corner}, from transistor\n"
                 "runs of the netlist that signoff gave it (the extracted core in CI and make model-params).")

    # MODEL RUNS, ONE JOB A POINT
    check_osdi()
    model_jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for code, tune in fit_keys + check_keys:
            folder = run_dir / f"model{code}_{tune:g}"
            if folder.exists():
                shutil.rmtree(folder)
            model_jobs[(code, tune)] = pool.submit(run_ngspice, folder, model_deck(params, code, tune), False)
    modelled = {}
    for key, job in model_jobs.items():
        text, job_cpu_s = job.result()
        cpu_s += job_cpu_s
        modelled[key] = parse_model(text, f"model{key[0]}_{key[1]:g}")

    # REPORT
    errors = {key: 100 * (modelled[key][0] / measured[key][0] - 1) for key in measured}
    for code, tune in fit_keys + check_keys:
        use = "fit" if (code, tune) in fit_keys else "check"
        print(f"code {code} at vtune {tune:.2f} V: transistors {measured[(code, tune)][0] / 1e9:.4f} GHz, "
              f"model {modelled[(code, tune)][0] / 1e9:.4f} GHz, {errors[(code, tune)]:+.3f}% ({use}); "
              f"swing {measured[(code, tune)][1]:.3f} and {modelled[(code, tune)][1]:.3f} V")
    print(f"c_fix_ff = {params.c_fix * 1e15:.2f}")
    print(f"c_unit_ff = {params.c_unit * 1e15:.3f}")
    print(f"c_var_ff = {params.c_var * 1e15:.3f}")
    print(f"c_var_code_ff = {params.c_var_code * 1e15:.4f}")
    print(f"v_mid_v = {params.v_mid:.4f}")
    print(f"v_width_v = {params.v_width:.4f}")
    print(f"i_lim_ma = {params.i_lim * 1e3:.4f}")
    print(f"kvco_band4_mhz_v = {tank.tuning_gain(params, KVCO_CODE, KVCO_TUNE) / 1e6:.1f}")
    print(f"swing_err_pct = {max(abs(modelled[k][1] / measured[k][1] - 1) for k in measured) * 100:.2f}")
    print(f"fit_err_pct = {max(abs(errors[key]) for key in fit_keys):.3f}")
    print(f"freq_err_pct = {max(abs(errors[key]) for key in check_keys):.3f}")
    print(f"model_cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main()
