"""One ngspice batch job in a folder of its own, as the tuning and model benches run them.

A second run in one ngspice process can start from a false operating point, so each job is
its own process with its own operating point.
"""
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess

from pnoise.ngspice import FATAL as NGSPICE_FATAL, KIT, RESOLVED_OP, kit_models

# The estimator's fatal messages, and a measure that failed or read outside its interval.
FATAL = re.compile(NGSPICE_FATAL.pattern + r"|\bmeas(?:ure)?\b.*(?:failed|not found)|out of interval",
                   re.IGNORECASE | re.MULTILINE)
# A job that hangs is stopped by its CPU time, not by the clock, so a loaded machine can't
# stop a good one. The longest job, a tuning code, takes under 200 s.
CPU_LIMIT_S = 1200


def run_job(folder, deck, root, kit=True, cpu_limit_s=CPU_LIMIT_S):
    """Write deck.sp into a new folder, run it and return (exit code, log text, CPU seconds).

    With kit, the kit's .spiceinit goes beside the deck unless SPICE_USERINIT_DIR names one.
    The job is stopped once it has used cpu_limit_s of CPU.
    Raises PnoiseError (from kit_models) when the kit's models are not found.
    """
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", ROOT=str(root))
    if kit and not os.environ.get("SPICE_USERINIT_DIR"):
        shutil.copy(kit_models() / ".spiceinit", folder / ".spiceinit")
        environment["PDK"] = KIT
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        try:
            # SIGXCPU at the limit, and SIGKILL a few seconds on should ngspice ignore it.
            _, hard = resource.getrlimit(resource.RLIMIT_CPU)
            kill = cpu_limit_s + 5 if hard == resource.RLIM_INFINITY else min(cpu_limit_s + 5, hard)
            resource.prlimit(process.pid, resource.RLIMIT_CPU, (min(cpu_limit_s, kill), kill))
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            raise
    text = (folder / "ngspice.log").read_text(errors="replace")
    return os.waitstatus_to_exitcode(status), text, usage.ru_utime + usage.ru_stime


def failure(status, text):
    """Why a job failed, from its exit code and log, or None when it did not."""
    match = FATAL.search(RESOLVED_OP.sub("", text))
    if match:
        return match.group(0).strip()
    if status in (-signal.SIGXCPU, -signal.SIGKILL):
        return "stopped at its CPU limit"
    if status != 0:
        return f"exit status {status}"
    return None


def setting(name, tool):
    """A setting that signoff gives a command bench; without it `tool` stops."""
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{tool}: {name} is not set; run this through signoff")
    return value


def signoff_inputs(tool):
    """(header text, netlist path, run folder) of a command bench run by signoff."""
    header_path = pathlib.Path(setting("SIGNOFF_HEADER", tool))
    netlist = pathlib.Path(setting("SIGNOFF_NETLIST", tool))
    run_dir = pathlib.Path(setting("SIGNOFF_DIR", tool))
    if not header_path.is_file():
        raise SystemExit(f"{tool}: SIGNOFF_HEADER {header_path} names no file")
    if not netlist.is_file():
        raise SystemExit(f"{tool}: SIGNOFF_NETLIST {netlist} is missing")
    return header_path.read_text(), netlist, run_dir


def deck_text(template_text, header, netlist, root, extra=()):
    """A job's deck: the template's title line, signoff's header, the netlist, `extra` lines and
    the rest of the template, with $ROOT filled in."""
    lines = template_text.replace("$ROOT", str(root)).splitlines()
    return "\n".join([lines[0], header.strip("\n"), f".include {netlist}", *extra, *lines[1:], ""])
