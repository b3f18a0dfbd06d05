import pathlib
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import tuning_cover  # noqa: E402
from pnoise.errors import PnoiseError  # noqa: E402
from benches import ngjob  # noqa: E402

TEMPLATE = ROOT / "benches" / "tuning.sp"
WORKERS = 2
KEPT = ("dcpoint", "startpoint", "tunepoint")


def fail(message):
    raise SystemExit(f"tuning_run: {message}")


def deck_text(header, netlist, code):
    bits = [(code >> shift) & 1 for shift in (2, 1, 0)]
    return ngjob.deck_text(TEMPLATE.read_text(), header, netlist, ROOT,
                           [f".param bit2={bits[0]} bit1={bits[1]} bit0={bits[2]}"])


def run_code(folder, deck):
    try:
        return ngjob.run_job(folder, deck, ROOT)
    except PnoiseError as error:
        fail(str(error))


def main():
    header, netlist, run_dir = ngjob.signoff_inputs("tuning_run")

    # ONE NGSPICE JOB PER CODE
    # A second run in one ngspice process can start from a false operating point, so every
    # code gets its own process and its own operating point.
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for code in range(tuning_cover.CODES):
            folder = run_dir / f"code{code}"
            if folder.exists():
                shutil.rmtree(folder)
            jobs[code] = pool.submit(run_code, folder, deck_text(header, netlist, code))
    results = {code: job.result() for code, job in jobs.items()}

    # COLLECT
    kept = []
    cpu_s = 0.0
    for code, (status, text, job_cpu_s) in sorted(results.items()):
        cpu_s += job_cpu_s
        reason = ngjob.failure(status, text)
        if reason:
            fail(f"code {code} failed ({reason}), see {run_dir}/code{code}/ngspice.log")
        for line in text.splitlines():
            if line.startswith(KEPT):
                kind, rest = line.split(maxsplit=1)
                kept.append(f"{kind} {code} {rest}")
    log_path = run_dir / "tuning.log"
    log_path.write_text("\n".join(kept) + "\n")

    tuning_cover.report(log_path)
    print(f"tuning_cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main()
