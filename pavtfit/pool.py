import os
import shutil
import signal
import socket
import subprocess
import sys
import tempfile
import threading
import time
import uuid
from concurrent.futures import Executor, ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import store
from .measure import check_run, problems

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

interrupted = False   # set in a pool worker by Ctrl-C


@dataclass
class Job:
    label: str       # cell, point and sample, for the progress line
    deck: str
    meta: dict
    _key: str = field(default=None, repr=False, compare=False)

    @property
    def key(self):
        if self._key is None:
            self._key = store.key(self.deck)
        return self._key


class Interrupted(Exception):
    """A deck that Ctrl-C stopped or kept from starting, which gives no result to store."""


def note_interrupt(signum, frame):
    global interrupted
    interrupted = True


def worker_start():
    # A worker only notes Ctrl-C, so that it prints no traceback and starts no deck queued
    # behind the running one. ngspice still gets the default action and stops at once.
    signal.signal(signal.SIGINT, note_interrupt)


def usable_cores():
    """Cores this process may run on, so that taskset or a container's cpuset is honoured."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def result_path(runs_dir, job):
    return store.record_path(runs_dir, job)


def load_result(runs_dir, job):
    return store.load(runs_dir, job)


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


def run(job, work_root, version=None):
    """Run one deck in this thread's run folder and give back its result, storing nothing.

    version is the client's ngspice, and a worker with another one refuses the deck.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError(f"ngspice is not on PATH of {socket.gethostname()}")
    store.check_version(version)
    if interrupted:
        raise Interrupted(f"{job.label}: not started after Ctrl-C")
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
    if interrupted or child.returncode == -signal.SIGINT:
        raise Interrupted(f"{job.label}: stopped by Ctrl-C")
    cpu = usage.ru_utime + usage.ru_stime
    log = ((folder / "ngspice.out").read_text(errors="replace")
           + (folder / "ngspice.err").read_text(errors="replace"))

    values, missing = check_run(job.deck, log)
    errors = problems(log)
    ok = child.returncode == 0 and not missing and not errors
    return {"key": job.key, "label": job.label, "meta": job.meta, "ok": ok,
            "returncode": child.returncode, "missing": missing[:50],
            "missing_count": len(missing), "errors": errors[:20], "cpu_s": round(cpu, 3),
            "worker": f"{socket.gethostname()}:{os.getpid()}",
            "ngspice": store.version_line(store.ngspice_version()), "values": values}


def store_result(runs_dir, job, result):
    """Store a result under its key; the first record of a key stays."""
    return store.save(runs_dir, job, result)


def simulate(job, runs_dir, work_root):
    """Run one deck here and store its result."""
    result = run(job, work_root)
    store_result(runs_dir, job, result)
    return job.key, result["ok"]


def clock(seconds):
    seconds = int(round(seconds))
    return f"{seconds // 3600}:{seconds % 3600 // 60:02d}:{seconds % 60:02d}"


class Progress:
    """Runs done, elapsed time and time left: redrawn on a terminal, a line every 100 runs in a log.

    Time left scales the elapsed time by the estimated CPU of the runs left over that of the
    runs done, so a cheap first cell does not make an expensive last one look short.
    """

    EVERY = 100

    def __init__(self, jobs, cost, workers, stream=None, quiet=False):
        self.stream = stream or sys.stderr
        self.quiet = quiet
        self.total = len(jobs)
        self.cost_left = sum(cost(job) for job in jobs)
        self.cost_done = 0.0
        self.cost = cost
        self.workers = max(1, workers)
        self.done = 0
        self.start = time.monotonic()

    def left(self, elapsed):
        if self.cost_done > 0 and elapsed > 0:
            return elapsed * self.cost_left / self.cost_done
        return self.cost_left / self.workers

    def line(self):
        elapsed = time.monotonic() - self.start
        return (f"{self.done}/{self.total} runs done, {clock(elapsed)} elapsed, "
                f"about {clock(self.left(elapsed))} left")

    def step(self, job):
        self.done += 1
        spent = self.cost(job)
        self.cost_done += spent
        self.cost_left = max(0.0, self.cost_left - spent)
        if self.quiet:
            return
        if self.stream.isatty():
            self.stream.write(f"\r{self.line()} {job.label[:40]:40s}")
            if self.done == self.total:
                self.stream.write("\n")
        elif self.done % self.EVERY == 0 or self.done == self.total or self.done == 1:
            self.stream.write(self.line() + "\n")
        self.stream.flush()

    def close(self):
        """End a line left open on a terminal by a run that stops early."""
        if not self.quiet and 0 < self.done < self.total and self.stream.isatty():
            self.stream.write("\n")
            self.stream.flush()


def missing(jobs, runs_dir):
    """The jobs, one a key, that have no readable stored result."""
    unique = {job.key: job for job in jobs}
    return [job for job in unique.values() if store.load(runs_dir, job) is None]


def run_jobs(jobs, runs_dir, work_root, workers=1, executor=None, limit=None, quiet=False, cost=None):
    """Simulate what has no stored result and give the number of runs stored.

    executor is a concurrent.futures executor or a Dask distributed Client, and by default a
    process pool of workers. Workers only run decks, and this process stores every result.
    limit stops after that many new runs. cost gives a job's estimated CPU for the time left.
    Ctrl-C raises KeyboardInterrupt once the pool has stopped, and no run it cut short is stored.
    """
    runs_dir = Path(runs_dir)
    try:
        runs_dir.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise store.StoreError(f"run store {runs_dir} cannot be made ({error.strerror or error})")
    work_root = str(Path(work_root).resolve())
    todo = missing(jobs, runs_dir)
    if limit is not None:
        todo = todo[:limit]
    total = len(todo)
    if not total:
        return 0

    version = store.ngspice_version()
    tracker = Progress(todo, cost or (lambda job: 1.0), workers, quiet=quiet)
    own = executor is None
    if own:
        executor = ProcessPoolExecutor(max_workers=max(1, workers), initializer=worker_start)
    if isinstance(executor, Executor):
        completed = as_completed
        submit = lambda job: executor.submit(run, job, work_root, version)
    else:
        from distributed import as_completed as dask_completed
        completed = lambda futures: dask_completed(futures, loop=executor.loop)
        # The deck hash names the task on the dashboard, and the added nonce keeps a key of an
        # earlier call, cancelled or not yet forgotten by the scheduler, from standing in for it.
        submit = lambda job: executor.submit(run, job, work_root, version,
                                             key=f"ngspice-{job.key}-{uuid.uuid4().hex[:8]}")

    futures = {}
    done = 0
    try:
        futures = {submit(job): job for job in todo}
        for future in completed(list(futures)):
            try:
                result = future.result()
            except store.VersionMismatch as error:
                raise store.StoreError(str(error)) from None
            except Interrupted:
                raise KeyboardInterrupt from None
            job = futures.pop(future)
            store_result(runs_dir, job, result)
            done += 1
            tracker.step(job)
    except KeyboardInterrupt:
        tracker.close()
        raise
    finally:
        if own:
            executor.shutdown(wait=True, cancel_futures=True)
        elif futures:
            for future in futures:
                future.cancel()
    return done
