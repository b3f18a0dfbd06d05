#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
CORNERS = {
    "slow": (PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": (PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}
FLOW_LIMIT_S = 3600
STA_LIMIT_S = 600

SLACK = re.compile(r"(?m)^worst slack (max|min) (-?\d+\.\d+)$")
UNCHECKED = re.compile(r"(?m)^Warning: There (is|are) \d+ ")
DRT_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(Exception):
    pass


def run(command, cwd, env, log, limit):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=limit)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} did not finish in {limit} s, see {log}")
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} exited {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def last_match(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"no {what} found")
    return found[-1]


def route_violations(work):
    logs = work / "logs" / "ihp-sg13g2" / "tm_counter" / "base"
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"missing {route_log}")
    text = route_log.read_text(errors="replace")
    drc = int(last_match(DRT_VIOLATIONS, text, "detailed route violation count"))
    antennas = int(last_match(ANTENNA, text, "antenna check"))
    return drc + antennas


def corner_slacks(work, env, corner):
    library, factor = CORNERS[corner]
    results = work / "results" / "ihp-sg13g2" / "tm_counter" / "base"
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"missing {odb}")
    sta_env = dict(env, FLOW_ODB=str(odb), FLOW_LIB=str(library),
                   FLOW_SDC=str(FLOW / "constraint.sdc"),
                   FLOW_RC_FACTOR=str(factor),
                   FLOW_RCX_RULES=str(PLATFORM / "rcx_patterns.rules"),
                   FLOW_SPEF=str(work / f"{corner}.spef"),
                   FLOW_REPORT=str(work / f"{corner}_timing.rpt"))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
               work, sta_env, work / f"{corner}_sta.log", STA_LIMIT_S)
    log = work / f"{corner}_sta.log"
    if UNCHECKED.search(text):
        raise FlowError(f"check_setup found unconstrained paths at {corner}, see {log}")
    found = SLACK.findall(text)
    slacks = dict(found)
    if len(found) != 2 or set(slacks) != {"max", "min"}:
        raise FlowError(f"slack not reported at {corner}, see {log}")
    return float(slacks["max"]), float(slacks["min"])


def main():
    base = os.environ.get("SIGNOFF_DIR")
    work = Path(base) if base else ROOT / "build" / "flow"
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Yosys's abc hangs with a long TMPDIR and no terminal type.
    env = dict(os.environ, PROJECT_ROOT=str(ROOT), NUM_CORES="2", WORK_HOME=str(work),
               TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    env.pop("MAKEFLAGS", None)
    try:
        run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}"],
            work, env, work / "flow.log", FLOW_LIMIT_S)
        violations = route_violations(work)
        slow = corner_slacks(work, env, "slow")
        fast = corner_slacks(work, env, "fast")
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {slow[0]:.4f}")
    print(f"hold_slack_slow_ns = {slow[1]:.4f}")
    print(f"setup_slack_fast_ns = {fast[0]:.4f}")
    print(f"hold_slack_fast_ns = {fast[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
