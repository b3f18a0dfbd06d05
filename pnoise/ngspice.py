import os
import re
import resource
import shutil
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import netlist as netlist_text
from .errors import PnoiseError

KIT = "ihp-sg13g2"
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27),
    "slow": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -20),
    "fast": ("mos_ff", "res_bcs", "cap_bcs", 1.32, 100),
}
FATAL = re.compile(
    r"(?:^|-> )\s*error|interrupted due to error|timestep too small|singular matrix|"
    r"no simulations run|transient op started|ic on non-existent node|"
    r"unable to find definition|unknown subckt",
    re.IGNORECASE | re.MULTILINE)
# A singular matrix at the operating point's first Newton attempt that ngspice's gmin stepping
# then resolves leaves a valid operating point; it is taken out before FATAL is searched.
RESOLVED_OP = re.compile(
    r"^Warning: singular matrix:[^\n]*\n(?:\s*\n)*Note: Starting dynamic gmin stepping\n(?:\s*\n)*"
    r"Note: Dynamic gmin stepping completed$",
    re.IGNORECASE | re.MULTILINE)
ANALYSES = re.compile(r"^\s*\.(tran|ac|dc|op|noise|tf|sens|pz|four|meas|measure|control|endc|end)\b",
                      re.IGNORECASE)
SOURCE = re.compile(r"^\s*[vi]\S*\s.*\b(pulse|pwl|sin|exp|sffm|am|trrandom|trnoise)\s*\(",
                    re.IGNORECASE)
INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]+\"|'[^']+'|\S+)(.*)$", re.IGNORECASE)
TIMEOUT_S = 3600


@dataclass
class RunResult:
    name: str
    folder: Path
    log: str
    cpu_s: float


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PnoiseError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (path / ".spiceinit").is_file():
        raise PnoiseError(f"the kit's ngspice setup {path}/.spiceinit is missing")
    return path


def load_fragment(path, root, depth=0):
    """Fragment text with every .include inlined, so that later edits can't reach a run."""
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    if not path.is_file():
        raise PnoiseError(f"circuit fragment {path} is missing")
    if depth > 8:
        raise PnoiseError(f"{path} is included more than 8 levels deep")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if ANALYSES.match(line):
            raise PnoiseError(
                f"{path}:{number} holds '{line.strip()}', but a fragment must hold "
                "no analysis, control block or .end")
        if SOURCE.match(line):
            raise PnoiseError(
                f"{path}:{number} holds a time-varying source, but every restart begins again "
                "at t = 0, so the fragment's sources must be DC")
        match = INCLUDE.match(line)
        if match:
            target = match.group(2).strip("\"'").replace("$ROOT", str(root))
            if not os.path.isabs(target):
                target = str(root / target)
            if not Path(target).is_file():
                raise PnoiseError(f"{path}:{number} includes {target}, which is missing")
            if match.group(1).strip().lower() in (".include", ".inc"):
                lines.append(f"* {line.strip()}")
                lines.append(load_fragment(target, root, depth + 1))
                continue
            line = f"{match.group(1)}{target}{match.group(3)}"
        lines.append(line)
    return "\n".join(lines)


class Simulator:
    """Runs ngspice decks in their own folders, at most `workers` at a time."""

    def __init__(self, root, corner="tt", cells=(), workers=2, folder=None, quasi_static=False):
        self.root = Path(root).resolve()
        self.workers = workers
        self.cpu_s = 0.0
        self.runs = 0
        self._lock = threading.Lock()
        self._names = set()

        # SIGNOFF OR BY HAND
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        self.userinit = os.environ.get("SPICE_USERINIT_DIR")
        self.seed = os.environ.get("SIGNOFF_SEED") or "1"
        if header is not None:
            if "\n" not in header.strip():
                if not Path(header).is_file():
                    raise PnoiseError(f"SIGNOFF_HEADER {header} names no file")
                header = Path(header).read_text()
            self.header = header.strip("\n")
            self.corner = os.environ.get("SIGNOFF_CORNER", "signoff")
        else:
            if corner not in CORNERS:
                raise PnoiseError(f"unknown corner '{corner}', expected one of {sorted(CORNERS)}")
            models = kit_models() / "models"
            mos, res, cap, vdd, temp = CORNERS[corner]
            self.header = "\n".join([
                f".lib {models}/cornerMOSlv.lib {mos}",
                f".lib {models}/cornerRES.lib {res}",
                f".lib {models}/cornerCAP.lib {cap}",
                f".temp {temp}",
                f".param vdd={vdd}",
            ])
            self.corner = corner
        if "seed" not in self.header.lower():
            self.header += f"\n.option seed={self.seed}"
        sources = []
        if netlist:
            if not Path(netlist).is_file():
                raise PnoiseError(f"SIGNOFF_NETLIST {netlist} is missing")
            sources.append(Path(netlist))
        else:
            for cell in cells:
                path = self.root / "cells" / f"{cell}.spice"
                if not path.is_file():
                    raise PnoiseError(f"cell {cell} has no schematic {path}")
                sources.append(path)
        temperature = os.environ.get("SIGNOFF_TEMP")
        stated = re.search(r"^\s*\.temp\s+(\S+)", self.header, re.IGNORECASE | re.MULTILINE)
        if not temperature and stated:
            temperature = stated.group(1)
        if not temperature:
            temperature = str(CORNERS.get(corner, CORNERS["tt"])[4])
        try:
            self.temperature_c = float(temperature)
        except ValueError:
            raise PnoiseError(f"temperature '{temperature}' is not a number") from None

        # RUN FOLDERS
        base = os.environ.get("SIGNOFF_DIR") if folder is None else folder
        if base:
            self.folder = Path(base).resolve() / "pnoise"
            if self.folder.exists():
                shutil.rmtree(self.folder)
            self.folder.mkdir(parents=True)
        else:
            self.folder = Path(tempfile.mkdtemp(prefix="pnoise_"))

        # Every run includes copies taken now, because the snapshot restarts must see the
        # same circuit as the settle even if a cell file is edited meanwhile.
        self.includes = []
        for index, source in enumerate(sources):
            copy = self.folder / f"netlist{index}_{source.name}"
            if quasi_static:
                copy.write_text(netlist_text.quasi_static(source.read_text()))
            else:
                shutil.copy(source, copy)
            self.includes.append(str(copy))

    def deck(self, title, body, control):
        parts = [title, self.header]
        parts += [f".include {path}" for path in self.includes]
        parts += [body, ".control", "set num_threads=1", "set filetype=ascii", control,
                  "quit", ".endc", ".end", ""]
        return "\n".join(parts)

    def circuit(self, title, body):
        parts = [title, self.header]
        parts += [f".include {path}" for path in self.includes]
        return "\n".join(parts + [body, ".end", ""])

    def run(self, name, deck, raws=(), commands=None):
        """Run a batch deck, or with commands, load a circuit file in pipe mode."""
        with self._lock:
            if name in self._names:
                raise PnoiseError(f"run name {name} is used twice")
            self._names.add(name)
        folder = self.folder / name
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(deck)
        if commands is not None:
            (folder / "commands.txt").write_text(
                "\n".join(["set num_threads=1", "set filetype=ascii", commands, "quit", ""]))
            arguments = ["ngspice", "-p"]
            feed = open(folder / "commands.txt")
        else:
            arguments = ["ngspice", "-b", "deck.sp"]
            feed = subprocess.DEVNULL
        environment = dict(os.environ)
        if not self.userinit:
            shutil.copy(kit_models() / ".spiceinit", folder / ".spiceinit")
            environment["PDK"] = KIT
        environment["OMP_NUM_THREADS"] = "1"
        log_path = folder / "ngspice.log"
        with open(log_path, "w") as log:
            process = subprocess.Popen(arguments, cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=feed, env=environment)
            timer = threading.Timer(TIMEOUT_S, process.kill)
            timer.start()
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                timer.cancel()
                if commands is not None:
                    feed.close()
            process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        with self._lock:
            self.cpu_s += cpu
            self.runs += 1
            with open(self.folder / "runs.tsv", "a") as table:
                table.write(f"{name}\t{cpu:.2f}\n")
        text = log_path.read_text(errors="replace")
        kept = RESOLVED_OP.sub("", text)
        fatal = FATAL.search(kept)
        if fatal:
            line = kept[kept.rfind("\n", 0, fatal.start()) + 1:kept.find("\n", fatal.end())]
            raise PnoiseError(f"ngspice run {name} failed ('{line.strip()}'), see {log_path}")
        if process.returncode != 0:
            raise PnoiseError(f"ngspice run {name} exited with {process.returncode}, see {log_path}")
        for raw in raws:
            if not (folder / raw).is_file():
                raise PnoiseError(f"ngspice run {name} wrote no {raw}, see {log_path}")
        return RunResult(name, folder, text, cpu)

    def map(self, jobs):
        """Run (name, deck, raws) jobs on the pool and return results in order."""
        pool = ThreadPoolExecutor(max_workers=self.workers)
        futures = [pool.submit(self.run, *job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
        finally:
            pool.shutdown(wait=True)


def own_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime
