import subprocess
import sys

from conftest import REPO, case
from pavtfit import flow, pool


def test_resume_after_limit(tmp_path):
    jobs = [pool.Job(f"rc {ohms}", case("rc_step.sp", resistance=ohms, threshold="0.5"), {"ohms": ohms})
            for ohms in ("500", "1k", "2k", "3k")]
    runs, work = tmp_path / "runs", tmp_path / "work"

    assert pool.run_jobs(jobs, runs, work, workers=1, limit=2, quiet=True) == 2
    stored = {path.name: path.stat().st_mtime_ns for path in runs.glob("*.json")}
    assert len(stored) == 2

    assert pool.run_jobs(jobs, runs, work, workers=1, quiet=True) == 2
    assert len(list(runs.glob("*.json"))) == 4
    for name, mtime in stored.items():
        assert (runs / name).stat().st_mtime_ns == mtime, f"{name} was simulated again"

    assert pool.run_jobs(jobs, runs, work, workers=1, quiet=True) == 0
    assert all(pool.load_result(runs, job)["ok"] for job in jobs)

    # the same deck text is one run, whatever its label
    twin = pool.Job("rc 1k again", jobs[1].deck, {})
    assert pool.run_jobs([twin], runs, work, workers=1, quiet=True) == 0


def test_workers_follow_affinity():
    # a child pinned to two cores must get two workers from workers = 0
    script = ("from pavtfit import flow; "
              "print(flow.Project.workers(type('P', (), {'config': {'workers': 0}})()))")
    proc = subprocess.run(["taskset", "-c", "0,1", sys.executable, "-c", script],
                          capture_output=True, text=True, cwd=REPO)
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.strip() == "2"


def test_workers_set_in_configuration():
    fake = type("P", (), {"config": {"workers": 3}})()
    assert flow.Project.workers(fake) == 3
