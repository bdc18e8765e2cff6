import hashlib
import json
import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from .measure import check_run, problems

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


@dataclass
class Job:
    label: str       # cell, point and sample, for the progress line
    deck: str
    meta: dict

    @property
    def key(self):
        return hashlib.sha256(self.deck.encode()).hexdigest()[:24]


def usable_cores():
    """Cores this process may run on, so that taskset or a container's cpuset is honoured."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def result_path(runs_dir, job):
    return Path(runs_dir) / f"{job.key}.json"


def load_result(runs_dir, job):
    path = result_path(runs_dir, job)
    if not path.is_file():
        return None
    return json.loads(path.read_text())


def simulate(job, runs_dir, work_root):
    """Run one deck in this worker's own folder and store its measures."""
    folder = Path(work_root) / f"worker_{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck_path = folder / "deck.sp"
    deck_path.write_text(job.deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = proc.stdout + proc.stderr
    values, missing = check_run(job.deck, log)
    errors = problems(log)
    ok = proc.returncode == 0 and not missing and not errors
    result = {"key": job.key, "label": job.label, "meta": job.meta, "ok": ok,
              "returncode": proc.returncode, "missing": missing[:50],
              "missing_count": len(missing), "errors": errors[:20], "cpu_s": round(cpu, 3),
              "values": values}
    path = result_path(runs_dir, job)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(result))
    tmp.replace(path)
    return job.key, ok


def progress(done, total, label, stream=sys.stderr):
    if not stream.isatty():
        # a log gets a line every tenth of the job, not a redrawn bar
        if done == total or done * 10 // total != (done - 1) * 10 // total:
            stream.write(f"{done}/{total} runs done\n")
            stream.flush()
        return
    width = 30
    filled = width * done // total if total else width
    stream.write(f"\r[{'#' * filled}{'.' * (width - filled)}] {done}/{total} {label[:40]:40s}")
    if done == total:
        stream.write("\n")
    stream.flush()


def run_jobs(jobs, runs_dir, work_root, workers=1, executor=None, limit=None, quiet=False):
    """Simulate what has no stored result. limit stops after that many new runs."""
    runs_dir = Path(runs_dir)
    runs_dir.mkdir(parents=True, exist_ok=True)
    unique = {job.key: job for job in jobs}
    todo = [job for job in unique.values() if not result_path(runs_dir, job).is_file()]
    if limit is not None:
        todo = todo[:limit]
    total = len(todo)
    if not total:
        return 0
    own = executor is None
    if own:
        executor = ProcessPoolExecutor(max_workers=max(1, workers))
    done = 0
    try:
        futures = {executor.submit(simulate, job, str(runs_dir), str(work_root)): job for job in todo}
        for future in as_completed(futures):
            future.result()
            done += 1
            if not quiet:
                progress(done, total, futures[future].label)
    finally:
        if own:
            executor.shutdown(wait=True, cancel_futures=True)
    return total
