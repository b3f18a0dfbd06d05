#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.model_run import OSDI, model_deck, parse_model, run_ngspice  # noqa: E402
from model import tank  # noqa: E402

RTL = ROOT / "rtl" / "tm_counter.sv"
BENCH = ROOT / "tb" / "tm_counter_tb.sv"
RESET_BENCH = ROOT / "tb" / "tm_counter_reset_tb.sv"
PARAMS = ROOT / "model" / "params" / "tt.toml"
RUN_LIMIT_S = 300

# MODEL POINTS
# vtune 0.2 to 1.0 V is the tuning range; 0.0 and 1.2 V on the end codes lie beyond it.
CODES = range(8)
TUNES = (0.2, 0.6, 1.0)
OUTER_CODES = (0, 7)
OUTER_TUNES = (0.0, 1.2)
MODEL_TOLERANCE = 0.005
WORKERS = 2
TRIALS = 4
# A model job takes about 2 s of CPU; one that hangs is stopped here and reported as failed.
JOB_CPU_LIMIT_S = 120

CHECK = re.compile(r"check (\w+) (expected|ideal) (\S+) read (-?\d+|[01x]+) (ok|FAIL)")
SUMMARY = re.compile(r"summary checks (\d+) failures (\d+)")
RESET = re.compile(r"reset_test samples (\d+) unknowns (\d+)")

# Cases that must appear in every run of the main bench
REQUIRED = {
    "count_64ns_is_40",
    "pattern_40",
    "count_41",
    "count_127",
    "saturate_128",
    "saturate_200",
    "count_0_no_window",
    "count_0_tm_en_low",
    "count_before_stop",
    "count_0_pclk_stopped",
    "count_0_stopped_then_reset",
    "model_points",
    "saturate_256ns_lowest",
    "saturate_256ns_highest",
    "count_0_reset_held",
}


class BenchError(Exception):
    pass


def parse_bench(text, required=()):
    checks = []
    summary = None
    for line in text.splitlines():
        if not line.strip():
            continue
        if summary is not None:
            raise BenchError(f"line after the summary: {line!r}")
        match = CHECK.fullmatch(line.strip())
        if match:
            checks.append((match.group(1), match.group(5)))
            continue
        match = SUMMARY.fullmatch(line.strip())
        if match:
            summary = (int(match.group(1)), int(match.group(2)))
            continue
        raise BenchError(f"unparsed line: {line!r}")
    if summary is None:
        raise BenchError("no summary line")
    count, failures = summary
    if count == 0 or count != len(checks):
        raise BenchError(f"summary gives {count} checks, {len(checks)} printed")
    failed = sum(1 for _, verdict in checks if verdict == "FAIL")
    if failed != failures:
        raise BenchError(f"summary gives {failures} failures, {failed} printed")
    missing = (REQUIRED | set(required)) - {name for name, _ in checks}
    if missing:
        raise BenchError("missing cases: " + ", ".join(sorted(missing)))
    return failures


def parse_reset(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise BenchError(f"expected one line, got {len(lines)}")
    match = RESET.fullmatch(lines[0])
    if not match:
        raise BenchError(f"unparsed line: {lines[0]!r}")
    samples, unknowns = int(match.group(1)), int(match.group(2))
    if samples == 0:
        raise BenchError("no samples of tm_sdo after reset")
    return unknowns


def point_cases(names):
    cases = set()
    for name in names:
        cases |= {f"count_{name}_trial{trial}" for trial in range(TRIALS)}
        cases |= {f"near_{name}_trial{trial}" for trial in range(TRIALS)}
        cases.add(f"reset_mid_{name}")
    return cases


def run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=RUN_LIMIT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish in {RUN_LIMIT_S} s")
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"{' '.join(command)} exited {result.returncode}: "
                         f"{result.stderr.strip()}")
    return result.stdout


def simulate(folder, bench, name, plusargs=()):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(bench)], folder)
    output = run(["vvp", "-n", str(image), *plusargs], folder)
    (folder / f"{name}.log").write_text(output)
    return output


# MODEL RUNS
def model_points():
    points = [(code, tune) for code in CODES for tune in TUNES]
    points += [(code, tune) for code in OUTER_CODES for tune in OUTER_TUNES]
    return [(f"code{code}_{round(tune * 1000)}mv", code, tune) for code, tune in points]


def run_model(folder):
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; make model builds it")
    try:
        params = tank.TankParameters.read(PARAMS)
    except (OSError, ValueError, tank.FitError) as error:
        raise BenchError(f"can't read {PARAMS}: {error}")

    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, code, tune in model_points():
            job_folder = folder / f"model_{name}"
            if job_folder.exists():
                shutil.rmtree(job_folder)
            jobs[name] = pool.submit(run_ngspice, job_folder, model_deck(params, code, tune), False,
                                     JOB_CPU_LIMIT_S)

    results = []
    cpu_s = 0.0
    for name, code, tune in model_points():
        try:
            text, job_cpu_s = jobs[name].result()
            model_hz, swing = parse_model(text, f"model_{name}")
        except SystemExit as error:
            raise BenchError(str(error.code))
        cpu_s += job_cpu_s
        analytic_hz = float(tank.frequency(params, code, tune))
        results.append((name, model_hz, analytic_hz, swing))
    return results, cpu_s


def judge_model(results):
    """Points within MODEL_TOLERANCE of the analytic curve, and the count of the others."""
    good = [(name, model_hz) for name, model_hz, analytic_hz, _ in results
            if abs(model_hz / analytic_hz - 1) <= MODEL_TOLERANCE]
    return good, len(results) - len(good)


def write_model_report(path, results, cpu_s):
    lines = []
    for name, model_hz, analytic_hz, swing in results:
        error = model_hz / analytic_hz - 1
        verdict = "ok" if abs(error) <= MODEL_TOLERANCE else "FAIL"
        lines.append(f"model_{name} analytic {analytic_hz:.6e} Hz model {model_hz:.6e} Hz "
                     f"{100 * error:+.3f}% swing {swing:.3f} V {verdict}")
    lines.append(f"ngspice cpu {cpu_s:.1f} s")
    path.write_text("\n".join(lines) + "\n")


def main():
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        folder = Path(base).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix="tm_counter_"))
    try:
        results, cpu_s = run_model(folder)
        write_model_report(folder / "model_points.txt", results, cpu_s)
        good, model_failures = judge_model(results)

        # A point off the analytic curve counts as a failure and is not fed to the counter.
        points = folder / "pclk_points.txt"
        points.write_text("".join(f"{name} {model_hz:.10e}\n" for name, model_hz in good))
        plusargs = [f"+points={points}", f"+point_count={len(good)}", f"+trials={TRIALS}"]

        failures = parse_bench(simulate(folder, BENCH, "tm_counter_tb", plusargs),
                               point_cases(name for name, _ in good))
        failures += model_failures
        unknowns = parse_reset(simulate(folder, RESET_BENCH, "tm_counter_reset_tb"))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
