import os
import signal
import socket
import subprocess
import sys
from collections import Counter

import dask
import pytest
from distributed import Client, LocalCluster

from conftest import REPO, case
from pavtfit import cluster, pool
from pavtfit.flow import FlowError

QUICK_CONNECT = "2s"  # scheduler connect time-out in these tests, distributed's default is 30 s


def rc_jobs(resistances, pause_s=0):
    """RC step decks, each pausing pause_s seconds in ngspice before its transient."""
    jobs = []
    for ohms in resistances:
        text = case("rc_step.sp", resistance=ohms, threshold="0.5")
        if pause_s:
            text = text.replace("tran 10p 10n", f"shell sleep {pause_s}\ntran 10p 10n")
        jobs.append(pool.Job(f"rc {ohms}", text, {"ohms": ohms}))
    return jobs


def pid_of(result):
    return int(result["worker"].rsplit(":", 1)[1])


@pytest.fixture(scope="module")
def client():
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True,
                      dashboard_address=None) as local, Client(local, set_as_default=False) as client:
        yield client


@pytest.fixture
def closed_port():
    """A loopback port that is bound but never listens, so a connection to it is refused."""
    with socket.socket() as held:
        held.bind(("127.0.0.1", 0))
        yield held.getsockname()[1]


# CLUSTER AGAINST LOCAL POOL
def test_cluster_stores_what_the_pool_stores(client, tmp_path):
    jobs = rc_jobs(["500", "1k", "2k", "3k"])
    local, remote = tmp_path / "local", tmp_path / "cluster"

    assert pool.run_jobs(jobs, local, tmp_path / "work", workers=2, quiet=True) == 4
    assert pool.run_jobs(jobs, remote, tmp_path / "work", executor=client, quiet=True) == 4
    assert pool.run_jobs(jobs, remote, tmp_path / "work", executor=client, quiet=True) == 0

    workers = set(client.run(os.getpid).values())
    assert sorted(path.name for path in local.glob("*")) == sorted(path.name for path in remote.glob("*"))
    for job in jobs:
        mine, theirs = pool.load_result(local, job), pool.load_result(remote, job)
        assert mine["ok"] and theirs["ok"], job.label
        assert set(theirs["values"]) == {"tcross", "vend"}
        assert theirs["values"] == mine["values"], job.label
        assert pid_of(theirs) in workers
        assert pid_of(mine) not in workers


# WORKER KILLED MID-RUN
def test_killed_worker_runs_are_rerun_and_stored_once(client, tmp_path, monkeypatch):
    # every deck pauses a second, so that the worker which gave the first result is running
    # its next deck when it is killed
    jobs = rc_jobs(["500", "1k", "1.5k", "2k", "2.5k", "3k"], pause_s=1)
    by_key = {job.key: job for job in jobs}
    pids = {pid: address for address, pid in client.run(os.getpid).items()}
    writes = Counter()
    killed = {}
    store = pool.store_result

    def counted(runs_dir, job, result):
        writes[job.key] += 1
        if not killed:
            pid = pid_of(result)
            killed.update(pid=pid, keys=list(client.processing()[pids[pid]]))
            os.kill(pid, signal.SIGKILL)
        store(runs_dir, job, result)

    monkeypatch.setattr(pool, "store_result", counted)
    runs = tmp_path / "runs"
    assert pool.run_jobs(jobs, runs, tmp_path / "work", executor=client, quiet=True) == len(jobs)

    # lost with the worker, run again elsewhere
    lost = [by_key[key.split("-")[1]] for key in killed["keys"]]
    assert lost, "the killed worker had no run in flight"
    for job in lost:
        assert pid_of(pool.load_result(runs, job)) != killed["pid"], f"{job.label} was not run again"

    assert writes == Counter({job.key: 1 for job in jobs})
    assert all(pool.load_result(runs, job)["ok"] for job in jobs)
    assert sorted(path.name for path in runs.iterdir()) == sorted(f"{key}.json" for key in by_key)


# SCHEDULER ADDRESS
def test_unreachable_scheduler_is_named(closed_port):
    address = f"tcp://127.0.0.1:{closed_port}"
    with dask.config.set({"distributed.comm.timeouts.connect": QUICK_CONNECT}):
        with pytest.raises(FlowError, match=f"no Dask scheduler at {address}"):
            cluster.connect(address)


def test_garbled_scheduler_address():
    with pytest.raises(FlowError, match="'nohost::x' is malformed"):
        cluster.connect("nohost::x")


@pytest.mark.parametrize("where", ["option", "variable"])
@pytest.mark.parametrize("garbled", [False, True])
def test_characterize_without_scheduler_fails(closed_port, tmp_path, where, garbled):
    address = "nohost::x" if garbled else f"tcp://127.0.0.1:{closed_port}"
    env = dict(os.environ, DASK_DISTRIBUTED__COMM__TIMEOUTS__CONNECT=QUICK_CONNECT,
               PYTHONPATH=str(REPO))
    env.pop(cluster.VARIABLE, None)
    command = [sys.executable, "-m", "pavtfit", "--sample", "ci", "characterize",
               "--points", "training", "--limit", "1", "--quiet"]
    if where == "option":
        command[3:3] = ["--scheduler", address]
    else:
        env[cluster.VARIABLE] = address
    proc = subprocess.run(command, cwd=tmp_path, env=env, capture_output=True, text=True)
    assert proc.returncode != 0
    assert address in proc.stderr, proc.stderr
    assert "Traceback" not in proc.stderr, proc.stderr
    assert not (tmp_path / "build").exists()


def test_scheduler_option_before_variable(monkeypatch):
    monkeypatch.setenv(cluster.VARIABLE, "tcp://elsewhere:8786")
    assert cluster.scheduler_address("tcp://here:8786") == "tcp://here:8786"
    assert cluster.scheduler_address(None) == "tcp://elsewhere:8786"
    monkeypatch.delenv(cluster.VARIABLE)
    assert cluster.scheduler_address(None) is None
