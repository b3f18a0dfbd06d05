#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tm_counter.sv"
BENCH = ROOT / "tb" / "tm_counter_tb.sv"
RESET_BENCH = ROOT / "tb" / "tm_counter_reset_tb.sv"
RUN_LIMIT_S = 300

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
}


class BenchError(Exception):
    pass


def parse_bench(text):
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
    missing = REQUIRED - {name for name, _ in checks}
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


def run(command, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish in {RUN_LIMIT_S} s")
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"{' '.join(command)} exited {result.returncode}: "
                         f"{result.stderr.strip()}")
    return result.stdout


def simulate(folder, bench, name):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(bench)], folder)
    output = run(["vvp", "-n", str(image)], folder)
    (folder / f"{name}.log").write_text(output)
    return output


def main():
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        folder = Path(base)
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = Path(tempfile.mkdtemp(prefix="tm_counter_"))
    try:
        failures = parse_bench(simulate(folder, BENCH, "tm_counter_tb"))
        unknowns = parse_reset(simulate(folder, RESET_BENCH, "tm_counter_reset_tb"))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
