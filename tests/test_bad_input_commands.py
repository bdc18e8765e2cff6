import argparse
import io
import json
import os
import signal
import subprocess
import sys
import time

import pytest

from conftest import INVERTER, REPO, case, judged_model
from pavtfit import characterize, cli, configuration, fitting, flow, pool, store
from pavtfit.deck import Point
from pavtfit.predict import cmd_predict

QUICK = ("100", "200")
LONG = ("300", "400", "500", "600")

# two rc decks that end at once, then four of about 8 s each on two workers
INTERRUPTED_RUN = """
import sys
sys.path.insert(0, {tests!r})
from conftest import case
from pavtfit import characterize, cli, pool
jobs = [pool.Job(f"rc {{ohms}}", case("rc_step.sp", resistance=ohms, threshold="0.5"), {{}}) for ohms in {quick!r}]
jobs += [pool.Job(f"rc long {{ohms}}", case("rc_long.sp", resistance=ohms, stop="2u"), {{}}) for ohms in {long!r}]
characterize.job_list = lambda project, args: (jobs, (1, 1, 0, 0, 0))
sys.argv = ["pavtfit", "--config", {config!r}, "characterize", "--quiet"]
sys.exit(cli.main())
"""


def quick_job(ohms):
    return pool.Job(f"rc {ohms}", case("rc_step.sp", resistance=ohms, threshold="0.5"), {})


def long_job(ohms):
    return pool.Job(f"rc long {ohms}", case("rc_long.sp", resistance=ohms, stop="2u"), {})


def wait_for(condition, seconds):
    end = time.monotonic() + seconds
    while time.monotonic() < end:
        if condition():
            return True
        time.sleep(0.05)
    return False


def group_alive(group):
    try:
        os.killpg(group, 0)
    except ProcessLookupError:
        return False
    return True


def contents(*folders):
    return {path: path.read_bytes() for folder in folders for path in folder.iterdir()}


def truncate(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    return text[: len(text) // 2]


@pytest.fixture
def fitted(synthetic_store):
    project, cell = synthetic_store
    judged_model(project, cell)
    return project, cell


# CTRL-C
def test_ctrl_c_during_characterize(tmp_path):
    text = (REPO / "pavtfit.toml").read_text()
    assert "workers = 0" in text
    config = tmp_path / "pavtfit.toml"
    config.write_text(text.replace("workers = 0", "workers = 2", 1))
    script = INTERRUPTED_RUN.format(tests=str(REPO / "tests"), quick=QUICK, long=LONG, config=str(config))
    environment = {name: value for name, value in os.environ.items()
                   if name not in (store.VARIABLE, "PAVTFIT_SCHEDULER")}
    runs = tmp_path / "build" / "runs"
    # a shell script around it must stop at Ctrl-C as well, as ./run library does
    shell = '"$0" -c "$1"; echo "next step"'
    # A job started with & by a script ignores SIGINT, and bash keeps an ignored signal ignored, so
    # the shell gets SIGINT's default action here as it has on a terminal, wherever pytest runs.
    proc = subprocess.Popen(["bash", "-c", shell, sys.executable, script], cwd=tmp_path, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True,
                            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        assert wait_for(lambda: len(list(runs.glob("*.json"))) == len(QUICK), 60), "no quick deck stored in 60 s"
        time.sleep(0.5)

        # as a terminal does, to the shell, pavtfit, its workers and their ngspice
        os.killpg(proc.pid, signal.SIGINT)
        start = time.monotonic()
        out, err = proc.communicate(timeout=60)
        stopped = time.monotonic() - start
    finally:
        if proc.poll() is None:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()

    # pavtfit ends by SIGINT, which a shell reports as status 130, and the shell stops with it
    assert proc.returncode == -signal.SIGINT, err
    assert err == ("characterize: interrupted with 2 new runs stored, and the next characterize "
                   "continues from the run store\n")
    assert "characterize:" not in out and "next step" not in out

    # the long decks were stopped, not run to their end, and nothing of the group is left
    assert stopped < 4.0, f"{stopped:.1f} s from Ctrl-C to exit"
    assert wait_for(lambda: not group_alive(proc.pid), 5), "a worker or ngspice outlived the command"

    # whole records of the quick decks only, and the long ones left to the next characterize
    assert sorted(path.name for path in runs.iterdir()) == sorted(f"{quick_job(ohms).key}.json" for ohms in QUICK)
    assert all(pool.load_result(runs, quick_job(ohms))["ok"] for ohms in QUICK)
    jobs = [quick_job(ohms) for ohms in QUICK] + [long_job(ohms) for ohms in LONG]
    assert [job.label for job in pool.missing(jobs, runs)] == [f"rc long {ohms}" for ohms in LONG]


# each fitting worker writes a mark and sleeps, so that Ctrl-C comes while every worker is busy
INTERRUPTED_FIT = """
import sys, time
from pathlib import Path
from pavtfit import cli, fitting
def slow(project, cell):
    (Path({marks!r}) / cell.name).write_text("started")
    time.sleep(60)
    return "fit: " + cell.name, 0
fitting.fit_one = slow
sys.argv = ["pavtfit", "--config", {config!r}, "fit", "--cells", "inv_1", "nand2_1"]
sys.exit(cli.main())
"""


def test_ctrl_c_during_fit(tmp_path):
    text = (REPO / "pavtfit.toml").read_text()
    config = tmp_path / "pavtfit.toml"
    config.write_text(text.replace("workers = 0", "workers = 2", 1))
    marks = tmp_path / "marks"
    marks.mkdir()
    script = INTERRUPTED_FIT.format(marks=str(marks), config=str(config))
    proc = subprocess.Popen([sys.executable, "-c", script], cwd=tmp_path, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, start_new_session=True,
                            preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    try:
        assert wait_for(lambda: len(list(marks.iterdir())) == 2, 60), "the two fitting workers did not start in 60 s"
        os.killpg(proc.pid, signal.SIGINT)
        start = time.monotonic()
        out, err = proc.communicate(timeout=60)
        stopped = time.monotonic() - start
    finally:
        if proc.poll() is None:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
    assert proc.returncode == -signal.SIGINT, err
    assert err == "pavtfit: interrupted\n"
    assert out == ""
    assert stopped < 4.0, f"{stopped:.1f} s from Ctrl-C to exit"
    assert wait_for(lambda: not group_alive(proc.pid), 5), "a fitting worker outlived the command"

def test_worker_starts_no_deck_after_ctrl_c(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "interrupted", True)
    with pytest.raises(pool.Interrupted, match="rc 100: not started after Ctrl-C"):
        pool.run(quick_job("100"), tmp_path / "work")
    assert not (tmp_path / "work").exists()


class Terminal(io.StringIO):
    def isatty(self):
        return True


# only a line left open mid-run on a terminal is ended
@pytest.mark.parametrize("done, quiet, ended", [(1, False, True), (0, False, False), (2, False, False), (1, True, False)])
def test_progress_line_is_ended_after_ctrl_c(done, quiet, ended):
    jobs = [quick_job(ohms) for ohms in ("100", "200")]
    screen = Terminal()
    tracker = pool.Progress(jobs, lambda job: 1.0, workers=1, stream=screen, quiet=quiet)
    for job in jobs[:done]:
        tracker.step(job)
    drawn = screen.getvalue()
    tracker.close()
    assert screen.getvalue() == drawn + ("\n" if ended else "")


def test_ctrl_c_while_a_record_is_written(tmp_path, monkeypatch):
    def cut(record, handle):
        handle.write(json.dumps(record)[:40])
        raise KeyboardInterrupt
    monkeypatch.setattr(store.json, "dump", cut)
    with pytest.raises(KeyboardInterrupt):
        store.save(tmp_path, quick_job("100"), {"ok": True, "values": {}})
    assert list(tmp_path.iterdir()) == []


def test_ctrl_c_elsewhere_gives_one_line(monkeypatch, capsys):
    def stopped(project, args):
        raise KeyboardInterrupt
    monkeypatch.setattr(configuration, "cmd_corners", stopped)
    assert cli.main(["corners"]) == 130
    captured = capsys.readouterr()
    assert captured.err == "pavtfit: interrupted\n"


# TRUNCATED RUN RECORDS
def test_truncated_record_is_run_again_by_characterize(fitted, capsys):
    project, cell = fitted
    jobs = project.jobs(cell, project.training_points()[0])
    record = pool.result_path(project.runs, jobs[0])
    kept = truncate(record)
    others = {path: path.read_bytes() for path in project.runs.glob("*.json") if path != record}

    args = argparse.Namespace(points=["training"], cells=["inv_1"], limit=None, between=False,
                              quiet=True, scheduler=None)
    assert characterize.cmd_characterize(project, args) == 0
    err = capsys.readouterr().err
    assert err.count("\n") == 1
    assert err == (f"store: {record} cannot be read (not JSON, {json_error(kept)}), set aside as "
                   f"{record.name}.unreadable-1 and run again\n")
    assert (record.parent / f"{record.name}.unreadable-1").read_text() == kept
    assert pool.load_result(project.runs, jobs[0])["ok"]
    assert all(path.read_bytes() == text for path, text in others.items())


def json_error(text):
    try:
        json.loads(text)
    except ValueError as error:
        return str(error)
    raise AssertionError("the cut record still reads as JSON")


def test_truncated_record_fails_fit(fitted, capfd):
    project, cell = fitted
    model = project.build / "model" / f"{INVERTER}.json"
    before = model.read_bytes()
    job = project.jobs(cell, project.training_points()[3])[0]
    record = pool.result_path(project.runs, job)
    truncate(record)

    assert fitting.cmd_fit(project, argparse.Namespace(cells=["inv_1"])) == 1
    captured = capfd.readouterr()
    assert f"store: {record} cannot be read (not JSON" in captured.err and "Traceback" not in captured.err
    assert captured.out == (f"fit: inv_1 not fitted, its model files are left as they were: "
                            f"{job.label}: no run stored (run pavtfit characterize)\n")
    assert model.read_bytes() == before


def test_predict_reads_no_run_record(fitted, capsys):
    project, _ = fitted
    first, second = project.root / "first.lib", project.root / "second.lib"
    args = argparse.Namespace(vdd=1.8, temp=25.0, cells=["inv_1"])
    assert cmd_predict(project, argparse.Namespace(**vars(args), out=first)) == 0

    # a library comes from the model alone, so cutting every record changes nothing
    records = sorted(project.runs.glob("*.json"))
    for path in records:
        truncate(path)
    cut = {path: path.read_bytes() for path in records}
    assert cmd_predict(project, argparse.Namespace(**vars(args), out=second)) == 0
    assert second.read_bytes() == first.read_bytes()
    assert {path: path.read_bytes() for path in sorted(project.runs.glob("*.json"))} == cut
    assert "cannot be read" not in capsys.readouterr().err


# NETLIST, THROUGH THE COMMANDS
@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "is empty"),
    (lambda text: text.replace(f".subckt {INVERTER}", ".subckt nokit_inv_1"), f"has no .subckt {INVERTER}"),
    (lambda text: text.replace(f".subckt {INVERTER} A", f".subckt {INVERTER}"), "has no port A"),
])
@pytest.mark.parametrize("command", ["characterize", "fit"])
def test_netlist_that_is_not_the_cell_exits_2(fitted, monkeypatch, capsys, edit, message, command):
    project, _ = fitted
    monkeypatch.setattr(cli, "Project", lambda *args, **kwargs: project)
    netlist = project.build / "extracted" / f"{INVERTER}.spice"
    netlist.write_text(edit(netlist.read_text()))
    stored = contents(project.build / "model", project.runs)

    argv = [command, "--cells", "inv_1"] + (["--points", "training", "--quiet"] if command == "characterize" else [])
    assert cli.main(argv) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and err.startswith(f"pavtfit: {netlist}") and message in err, err
    assert contents(project.build / "model", project.runs) == stored


# FIT AFTER A NETLIST CHANGE
def test_fit_after_a_netlist_change_keeps_the_model(fitted, monkeypatch, capsys):
    project, _ = fitted
    monkeypatch.setattr(cli, "Project", lambda *args, **kwargs: project)
    model = project.build / "model" / f"{INVERTER}.json"
    before = model.read_bytes()
    netlist = project.build / "extracted" / f"{INVERTER}.spice"
    netlist.write_text(netlist.read_text() + "* changed\n")

    assert cli.main(["fit", "--cells", "inv_1"]) == 1
    captured = capsys.readouterr()
    assert captured.out.startswith("fit: inv_1 not fitted, its model files are left as they were: ")
    assert captured.out.count("\n") == 1 and captured.err == ""
    assert model.read_bytes() == before


# PREDICT, DEFAULT CELLS
def test_default_cells_with_no_model_write_nothing(synthetic_store):
    project, _ = synthetic_store
    (project.build / "reports").mkdir(parents=True)
    (project.build / "reports" / "held_out.json").write_text(json.dumps({"cells": {}}))
    path = project.root / "earlier.lib"
    path.write_bytes(b"earlier library\n")
    with pytest.raises(flow.FlowError, match=r"every cell is left out at tt_025C_1v80 .*mux2_1.json is missing"):
        cmd_predict(project, argparse.Namespace(vdd=1.8, temp=25.0, cells=None, out=path))
    assert path.read_bytes() == b"earlier library\n"


def test_default_cells_after_a_nominal_build_need_the_sigma_gate(fitted):
    project, _ = fitted
    project.config["sigma"]["cells"] = ["inv_1"]
    path = project.root / "earlier.lib"
    path.write_bytes(b"earlier library\n")
    with pytest.raises(flow.FlowError, match="held_out_sigma.json is missing: run pavtfit sigma"):
        cmd_predict(project, argparse.Namespace(vdd=1.8, temp=25.0, cells=None, out=path))
    assert path.read_bytes() == b"earlier library\n"
    assert not flow.library_path(project, Point(1.8, 25.0)).exists()


# CELL NAMED TWICE
def test_cell_named_twice_is_written_once(fitted, monkeypatch, capsys):
    project, _ = fitted
    monkeypatch.setattr(cli, "Project", lambda *args, **kwargs: project)
    path = project.root / "twice.lib"
    argv = ["predict", "--vdd", "1.8", "--temp", "25", "--cells", "inv_1", INVERTER, "inv_1", "--out", str(path)]
    assert cli.main(argv) == 0
    assert path.read_text().count(f'cell ("{INVERTER}")') == 1
    assert f"-> {path} (1 cells, 0 with LVF)" in capsys.readouterr().out


# RUN STORE
@pytest.mark.parametrize("argv", [["validate", "--cells", "inv_1"],
                                  ["characterize", "--points", "training", "--cells", "inv_1", "--quiet"],
                                  ["fit", "--cells", "inv_1"]])
def test_run_store_that_is_a_file_exits_2(fitted, monkeypatch, capsys, argv):
    project, _ = fitted
    blocker = project.root / "runs"
    blocker.write_text("not a folder\n")
    project.runs = blocker
    monkeypatch.setattr(cli, "Project", lambda *args, **kwargs: project)
    assert cli.main(argv) == 2
    err = capsys.readouterr().err
    assert err == f"pavtfit: run store {blocker} is not a folder\n"
    assert blocker.read_text() == "not a folder\n"


def test_run_store_under_a_file_cannot_be_made(tmp_path):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    with pytest.raises(store.StoreError, match=f"run store {blocker}/runs cannot be made"):
        pool.run_jobs([quick_job("100")], blocker / "runs", tmp_path / "work", quiet=True)
