"""Whole-circuit bench: the macro from enable with the test-mode counter, and a window with it disabled.

Two ngspice jobs, each from its own operating point with en low, run side by side:
benches/whole.sp enables the core at 2 ns and takes the tester's window on the running
oscillator; benches/whole_disabled.sp keeps en low and takes a window that must count nothing.
This script reads both logs and prints the bench's figures.
"""
import pathlib
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import ngjob  # noqa: E402
from pnoise.errors import PnoiseError  # noqa: E402

COSIM = ROOT / "benches" / "counter_cosim.inc"
TEMPLATES = {"enabled": ROOT / "benches" / "whole.sp", "disabled": ROOT / "benches" / "whole_disabled.sp"}
# A missing pclk is the one failed measure that the enabled job may show: divide_ratio is then
# withheld, and the row that reads it fails.
MAY_FAIL = re.compile(r"\bpclk_t[12]\b")
DEAD_COUNTER = "mismatched XSPICE/co-simulator"
BITS = 7
WINDOW_S = 64e-9
DIVIDE = 16
SWING_MIN = 0.15
PCLK_PERIODS = 20
# The enabled job takes about 10 to 20 CPU minutes with every carrier device in RF mode.
CPU_LIMIT_S = 2400


def fail(message):
    raise SystemExit(f"whole_run: {message}")


def deck_text(template, header, netlist):
    """The template with the counter's include written out, since ngspice does not fill in $ROOT
    inside the d_cosim model's sim_args."""
    text = template.read_text().replace(f".include $ROOT/{COSIM.relative_to(ROOT)}", COSIM.read_text())
    return ngjob.deck_text(text, header, netlist, ROOT)


def job_failure(status, text):
    """Why a job failed, leaving out the pclk measures that MAY_FAIL allows.

    A counter that d_cosim could not load shows only as a warning on its port counts, and then
    counts nothing, which would pass count_disabled; it fails the job."""
    if DEAD_COUNTER in text:
        return f"the counter did not load ({DEAD_COUNTER})"
    kept = "\n".join(line for line in text.splitlines() if not MAY_FAIL.search(line))
    return ngjob.failure(status, kept)


def points(text, name):
    """The job's 'wholepoint' lines as {figure: [values]}."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "wholepoint":
            continue
        if len(fields) < 3:
            fail(f"unparsed line in the {name} job: {line!r}")
        try:
            found[fields[1]] = [float(value) for value in fields[2:]]
        except ValueError:
            fail(f"unparsed line in the {name} job: {line!r}")
    return found


def need(found, key, name, count=1):
    if key not in found or len(found[key]) != count:
        fail(f"the {name} job printed no {key}")
    return found[key] if count > 1 else found[key][0]


def decode(levels, vdd):
    """The count shifted out on tm_sdo, most significant bit first, or None when a level is not clean."""
    count = 0
    for level in levels:
        if level > 0.8 * vdd:
            bit = 1
        elif -0.2 * vdd < level < 0.2 * vdd:
            bit = 0
        else:
            return None
        count = 2 * count + bit
    return count


def figures(enabled, disabled, vdd):
    """Figures of the bench from the two jobs' points, as (name, value) pairs."""
    result = []
    swing = need(enabled, "swing_vpk", "enabled")
    if swing < SWING_MIN:
        fail(f"final swing {swing:.3f} V is under {SWING_MIN} V peak differential, so no figure is read")
    freq = need(enabled, "freq_hz", "enabled")
    result.append(("freq_ghz", freq / 1e9))
    pclk_period = need(enabled, "pclk_period", "enabled")
    if pclk_period > 0:
        result.append(("divide_ratio", freq * pclk_period))
    else:
        print(f"no pclk after enable, so divide_ratio is withheld ({PCLK_PERIODS} periods not found)")
    for key in ("startup_ns", "swing_vpk", "tail_step_mv", "power_mw"):
        result.append((key, need(enabled, key, "enabled")))
    result.append(("pclk_idle_swing", need(disabled, "pclk_idle_swing", "disabled")))
    result.append(("tank_idle_swing", need(disabled, "tank_idle_swing", "disabled")))
    count = decode(need(enabled, "sdo", "enabled", BITS), vdd)
    count_disabled = decode(need(disabled, "sdo", "disabled", BITS), vdd)
    if count is None or count_disabled is None:
        print("tm_sdo did not resolve to clean levels, so the counts are withheld")
    else:
        expected = WINDOW_S * freq / DIVIDE
        result += [("count_disabled", count_disabled), ("count", count), ("count_error", abs(count - expected))]
    return result


def main():
    header, netlist, run_dir = ngjob.signoff_inputs("whole_run")
    vdd = float(ngjob.setting("SIGNOFF_VDD", "whole_run"))

    jobs = {}
    with ThreadPoolExecutor(max_workers=len(TEMPLATES)) as pool:
        for name, template in TEMPLATES.items():
            folder = run_dir / name
            if folder.exists():
                shutil.rmtree(folder)
            jobs[name] = pool.submit(ngjob.run_job, folder, deck_text(template, header, netlist), ROOT,
                                     cpu_limit_s=CPU_LIMIT_S)
    found, cpu_s = {}, 0.0
    for name, job in jobs.items():
        try:
            status, text, job_cpu_s = job.result()
        except PnoiseError as error:
            fail(str(error))
        cpu_s += job_cpu_s
        reason = job_failure(status, text)
        if reason:
            fail(f"the {name} job failed ({reason}), see {run_dir / name}/ngspice.log")
        found[name] = points(text, name)

    for key, value in figures(found["enabled"], found["disabled"], vdd):
        print(f"{key} = {value:.6g}")
    print(f"whole_cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main()
