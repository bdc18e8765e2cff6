import hashlib
import json
import os
import shutil
import socket
import subprocess
import sys
import tempfile
import threading
import uuid
from concurrent.futures import Executor, ProcessPoolExecutor, as_completed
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


def run_folder(work_root):
    """This thread's own run folder, under work_root where the worker can make it."""
    name = f"worker_{socket.gethostname()}_{os.getpid()}_{threading.get_ident()}"
    work_root = Path(work_root)
    # a worker on another host may lack the client's build folder
    roots = [work_root] if work_root.parent.is_dir() else []
    roots.append(Path(tempfile.gettempdir()) / "pavtfit_work")
    for root in roots:
        folder = root / name
        try:
            folder.mkdir(parents=True, exist_ok=True)
        except OSError:
            continue
        (folder / ".spiceinit").write_text(SPICEINIT)
        return folder
    raise RuntimeError(f"{socket.gethostname()}: no run folder under {work_root} or {roots[-1]}")


def run(job, work_root):
    """Run one deck in this thread's run folder and give back its result, storing nothing."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError(f"ngspice is not on PATH of {socket.gethostname()}")
    folder = run_folder(work_root)
    (folder / "deck.sp").write_text(job.deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")

    # wait4 on this child alone, because the children of the process also count the runs of
    # the worker's other threads
    with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
        child = subprocess.Popen([ngspice, "-b", "deck.sp"], cwd=folder, env=env,
                                 stdin=subprocess.DEVNULL, stdout=out, stderr=err)
        _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = ((folder / "ngspice.out").read_text(errors="replace")
           + (folder / "ngspice.err").read_text(errors="replace"))

    values, missing = check_run(job.deck, log)
    errors = problems(log)
    ok = child.returncode == 0 and not missing and not errors
    return {"key": job.key, "label": job.label, "meta": job.meta, "ok": ok,
            "returncode": child.returncode, "missing": missing[:50],
            "missing_count": len(missing), "errors": errors[:20], "cpu_s": round(cpu, 3),
            "worker": f"{socket.gethostname()}:{os.getpid()}", "values": values}


def store(runs_dir, job, result):
    """Write a result under its deck hash, through a file of this process that is then renamed."""
    path = result_path(runs_dir, job)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f"{path.stem}.{os.getpid()}.tmp")
    tmp.write_text(json.dumps(result))
    tmp.replace(path)


def simulate(job, runs_dir, work_root):
    """Run one deck here and store its result."""
    result = run(job, work_root)
    store(runs_dir, job, result)
    return job.key, result["ok"]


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
    """Simulate what has no stored result and give the number of runs stored.

    executor is a concurrent.futures executor or a Dask distributed Client, and by default a
    process pool of workers. Workers only run decks, and this process stores every result.
    limit stops after that many new runs.
    """
    runs_dir = Path(runs_dir)
    runs_dir.mkdir(parents=True, exist_ok=True)
    work_root = str(Path(work_root).resolve())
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
    if isinstance(executor, Executor):
        completed = as_completed
        submit = lambda job: executor.submit(run, job, work_root)
    else:
        from distributed import as_completed as dask_completed
        completed = lambda futures: dask_completed(futures, loop=executor.loop)
        # The deck hash names the task on the dashboard, and the added nonce keeps a key of an
        # earlier call, cancelled or not yet forgotten by the scheduler, from standing in for it.
        submit = lambda job: executor.submit(run, job, work_root,
                                             key=f"ngspice-{job.key}-{uuid.uuid4().hex[:8]}")

    futures = {}
    done = 0
    try:
        futures = {submit(job): job for job in todo}
        for future in completed(list(futures)):
            result = future.result()
            job = futures.pop(future)
            store(runs_dir, job, result)
            done += 1
            if not quiet:
                progress(done, total, job.label)
    finally:
        if own:
            executor.shutdown(wait=True, cancel_futures=True)
        elif futures:
            for future in futures:
                future.cancel()
    return done
