"""Runs a bench deck on the netlist with every transistor on the kit's quasi-static card.

For benches in which the oscillator is disabled, so that no device carries the carrier: the RF
card's NQS states then add nothing to what the bench reads, but at power-up, with the pair and
the varactors near cut-off, they take ngspice to steps of picoseconds over a run of 150 us.
The deck's own figures ("name = value" lines) are printed as they are.

usage: quasi_static_run.py DECK
"""
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import ngjob  # noqa: E402
from pnoise.errors import PnoiseError  # noqa: E402

RF_MODE = re.compile(r"\s+rfmode=1\b")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def fail(message):
    raise SystemExit(f"quasi_static_run: {message}")


def quasi_static(netlist_text):
    """The netlist with every rfmode=1 taken out; a netlist with none is refused, as it is not the one meant."""
    text, count = RF_MODE.subn("", netlist_text)
    if count == 0:
        fail("the netlist has no RF-mode device, so it is not the macro's")
    return text


def main(argv):
    if len(argv) != 1:
        fail("usage: quasi_static_run.py DECK")
    template = ROOT / argv[0]
    if not template.is_file():
        fail(f"no deck {template}")
    header, netlist, run_dir = ngjob.signoff_inputs("quasi_static_run")
    run_dir.mkdir(parents=True, exist_ok=True)
    quiet = run_dir / "quasi_static.spice"
    quiet.write_text(quasi_static(netlist.read_text()))
    job = run_dir / "job"
    if job.exists():
        shutil.rmtree(job)
    try:
        status, text, cpu_s = ngjob.run_job(job, ngjob.deck_text(template.read_text(), header, quiet, ROOT), ROOT)
    except PnoiseError as error:
        fail(str(error))
    reason = ngjob.failure(status, text)
    if reason:
        fail(f"the deck failed ({reason}), see {run_dir}/job/ngspice.log")
    figures = [line.strip() for line in text.splitlines() if FIGURE.match(line.strip())]
    if not figures:
        fail("the deck printed no figure")
    print("\n".join(figures))
    print(f"job_cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
