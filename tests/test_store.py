import io
import json
import multiprocessing
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from conftest import CASES, REPO, case
from pavtfit import plan, pool, store
from pavtfit.pool import Job


def rc_job(ohms, extra=""):
    return Job(f"rc {ohms}", case("rc_step.sp", resistance=ohms, threshold="0.5") + extra, {"ohms": ohms})


# LOCATION
def test_runs_folder_follows_the_variable(tmp_path):
    assert store.runs_dir(tmp_path / "build", {}) == tmp_path / "build" / "runs"
    assert store.runs_dir(tmp_path / "build", {store.VARIABLE: str(tmp_path / "kept")}) == tmp_path / "kept"
    assert store.runs_dir(tmp_path / "build", {store.VARIABLE: ""}) == tmp_path / "build" / "runs"


# KEY
def test_key_follows_included_files(tmp_path):
    model = tmp_path / "model.spice"
    model.write_text("* first\n")
    job = Job("x", f"* deck\n.include {model}\n.end\n", {})
    first = store.key(job.deck)
    assert first == store.key(job.deck)

    model.write_text("* second, same length\n")
    assert store.key(job.deck) != first

    # a file that the included one includes counts too
    inner = tmp_path / "inner.spice"
    inner.write_text("* a\n")
    model.write_text(f".include {inner.name}\n")
    before = store.key(job.deck)
    inner.write_text("* b\n")
    assert store.key(job.deck) != before


def test_library_include_and_section(tmp_path):
    models = tmp_path / "models.lib"
    models.write_text(".lib tt\n.param a=1\n.endl tt\n")
    deck = f"* deck\n.lib {models} tt\n.end\n"
    assert list(store.includes(deck)) == [str(models)]
    before = store.key(deck)
    models.write_text(".lib tt\n.param a=2\n.endl tt\n")
    assert store.key(deck) != before


def test_key_follows_simulator_version():
    deck = case("rc_step.sp", resistance="1k", threshold="0.5")
    assert store.key(deck) == store.key(deck, store.ngspice_version())
    assert store.key(deck, "ngspice-44\nother build") != store.key(deck)


def test_missing_include_fails(tmp_path):
    with pytest.raises(store.StoreError, match="nothere.spice"):
        store.key(f".include {tmp_path / 'nothere.spice'}\n")


def test_worker_with_other_ngspice_refuses(tmp_path):
    job = rc_job("1k")
    with pytest.raises(store.VersionMismatch) as refused:
        pool.run(job, tmp_path / "work", version="** ngspice-0 : made up")
    assert "\n" not in str(refused.value) and "ngspice-0" in str(refused.value)

    # through the pool the refusal stops the call with that one line: the client here claims
    # another ngspice than the freshly started worker finds
    spawn = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(1, mp_context=spawn) as executor, \
            pytest.raises(store.StoreError, match="differs from the client"):
        original = store.ngspice_version
        try:
            store.ngspice_version = lambda: "** ngspice-0 : made up"
            pool.run_jobs([job], tmp_path / "runs", tmp_path / "work", executor=executor, quiet=True)
        finally:
            store.ngspice_version = original
    assert not list((tmp_path / "runs").glob("*.json"))


# RECORDS
def test_truncated_record_is_set_aside_and_run_again(tmp_path, capsys):
    job = rc_job("2k")
    runs = tmp_path / "runs"
    assert pool.run_jobs([job], runs, tmp_path / "work", quiet=True) == 1
    path = store.record_path(runs, job)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])

    assert pool.run_jobs([job], runs, tmp_path / "work", quiet=True) == 1
    err = capsys.readouterr().err
    assert f"{path} cannot be read" in err and "run again" in err
    assert (runs / f"{path.name}.unreadable-1").read_text() == text[: len(text) // 2]
    assert pool.load_result(runs, job)["ok"]


@pytest.mark.parametrize("record", ["", "[]", json.dumps({"key": "x"}), "\xff\xfe"])
def test_garbled_record_reads_as_missing(tmp_path, record, capsys):
    job = rc_job("3k")
    path = store.record_path(tmp_path, job)
    path.write_text(record)
    assert store.load(tmp_path, job) is None
    assert not path.exists() and "cannot be read" in capsys.readouterr().err


def test_record_of_another_deck_fails(tmp_path):
    mine, other = rc_job("1k"), rc_job("5k")
    runs = tmp_path / "runs"
    pool.run_jobs([other], runs, tmp_path / "work", quiet=True)
    store.record_path(runs, other).rename(store.record_path(runs, mine))
    with pytest.raises(store.StoreError, match="another deck"):
        store.load(runs, mine)
    with pytest.raises(store.StoreError):
        pool.run_jobs([mine], runs, tmp_path / "work", quiet=True)


def test_first_record_of_a_key_stays(tmp_path):
    job = rc_job("1k")
    assert store.save(tmp_path, job, {"ok": True, "values": {}, "cpu_s": 1.0})
    assert not store.save(tmp_path, job, {"ok": True, "values": {}, "cpu_s": 2.0})
    assert store.load(tmp_path, job)["cpu_s"] == 1.0
    assert sorted(p.name for p in tmp_path.iterdir()) == [f"{job.key}.json"]


TWO_WRITERS = """
import sys
sys.path.insert(0, {tests!r})
from conftest import case
from pavtfit import pool
jobs = [pool.Job(f"rc {{ohms}}", case("rc_step.sp", resistance=ohms, threshold="0.5"), {{}})
        for ohms in ("100", "200", "300", "400", "500", "600", "700", "800")]
print(pool.run_jobs(jobs, {runs!r}, {work!r}, workers=2, quiet=True))
"""


def test_two_processes_on_one_store(tmp_path):
    runs = tmp_path / "runs"
    script = TWO_WRITERS.format(tests=str(REPO / "tests"), runs=str(runs), work=str(tmp_path / "work"))
    procs = [subprocess.Popen([sys.executable, "-c", script], cwd=REPO, stdout=subprocess.PIPE,
                              stderr=subprocess.PIPE, text=True) for _ in range(2)]
    outputs = [proc.communicate() for proc in procs]
    assert all(proc.returncode == 0 for proc in procs), outputs
    assert sum(int(out.strip()) for out, _ in outputs) >= 8
    names = sorted(p.name for p in runs.iterdir())
    assert len(names) == 8 and all(name.endswith(".json") for name in names), names
    jobs = [rc_job(ohms) for ohms in ("100", "200", "300", "400", "500", "600", "700", "800")]
    assert all(pool.load_result(runs, job)["ok"] for job in jobs)


# DECK TEXT
def test_rendered_decks_keep_their_text():
    sys.path.insert(0, str(CASES))
    import deck_hashes
    committed = json.loads(deck_hashes.TARGET.read_text())["decks"]
    with tempfile.TemporaryDirectory() as root:
        rendered = deck_hashes.hashes(root)
    assert set(rendered) == set(committed)
    changed = [label for label in committed if rendered[label] != committed[label]]
    assert not changed, f"deck text changed, so every stored run of these is lost: {changed}"


# PLAN
FIGURES = ({"inv_1": 2.0, "a21oi_1": 20.0}, 0.03)


def sample_job(cell, seed):
    return Job(f"{cell} seed {seed}", f"* {cell} {seed}\n", {"cell": cell, "grid": "sample", "seed": seed})


def nominal_job(cell, arc, entries):
    deck = "".join(f"meas tran rdelay_{arc}_{i} trig\n" for i in range(entries))
    return Job(f"{cell} {arc}", deck, {"cell": cell, "arc": arc})


def test_plan_with_no_stored_run_takes_the_budget():
    jobs = [sample_job("inv_1", s) for s in range(4)] + [sample_job("a21oi_1", s) for s in range(2)] \
        + [nominal_job("inv_1", "A", 10)]
    estimate = plan.Estimate([], FIGURES)
    rows = plan.summary(jobs, jobs, estimate)
    assert rows[("inv_1", "sample")] == {"decks": 4, "stored": 0, "run": 4, "cpu_s": 8.0, "from": {"budget"}}
    assert rows[("a21oi_1", "sample")]["cpu_s"] == 40.0
    assert rows[("inv_1", "nominal")]["cpu_s"] == pytest.approx(0.3)
    out = io.StringIO()
    plan.print_plan(rows, 2, out)
    assert out.getvalue().splitlines()[0] == \
        "plan: 7 decks, 0 stored, 7 to run, about 0.01 CPU hours left (0.01 h on 2 workers)"


def test_plan_takes_stored_cpu_of_the_same_cell_and_form():
    jobs = [sample_job("inv_1", s) for s in range(10)]
    stored = [{"meta": jobs[0].meta, "cpu_s": 3.0}, {"meta": jobs[1].meta, "cpu_s": 5.0},
              # another form and another cell do not count
              {"meta": {"cell": "inv_1", "arc": "A"}, "cpu_s": 100.0},
              {"meta": {"cell": "a21oi_1", "grid": "sample"}, "cpu_s": 100.0}]
    estimate = plan.Estimate(stored, FIGURES)
    rows = plan.summary(jobs, jobs[2:], estimate)
    assert rows[("inv_1", "sample")] == {"decks": 10, "stored": 2, "run": 8, "cpu_s": 32.0, "from": {"stored"}}
    out = io.StringIO()
    plan.print_plan(rows, 4, out)
    assert "plan:   inv_1 sample: 10 decks, 2 stored, 8 to run, 0.01 CPU h (stored CPU)" in out.getvalue()


def test_budget_note_is_read(tmp_path):
    per_sample, per_entry = plan.budget_figures()
    assert per_sample["inv_1"] == 2.05 and per_sample["a21oi_1"] == 18.90 and per_sample["mux2_1"] > 40
    assert per_entry == pytest.approx(0.0352)
    (tmp_path / "budget.md").write_text("# Budget\n\nnothing here\n")
    with pytest.raises(plan.PlanError, match="no CPU per sample"):
        plan.budget_figures(tmp_path / "budget.md")
    with pytest.raises(plan.PlanError, match="cannot be read"):
        plan.budget_figures(tmp_path / "missing.md")


def test_time_left_scales_by_cost_done():
    jobs = [sample_job("inv_1", 1), sample_job("a21oi_1", 1), sample_job("a21oi_1", 2)]
    estimate = plan.Estimate([], FIGURES)
    out = io.StringIO()
    tracker = pool.Progress(jobs, estimate, workers=2, stream=out)
    assert tracker.left(0.0) == 21.0   # 42 CPU s on two workers before any run ends
    tracker.step(jobs[0])
    # 2 CPU s took 10 s, so 40 CPU s left take 200 s
    assert tracker.left(10.0) == pytest.approx(200.0)
    assert out.getvalue().startswith("1/3 runs done, ")


def test_progress_line_every_hundred_runs_in_a_log():
    jobs = [sample_job("inv_1", s) for s in range(250)]
    out = io.StringIO()
    tracker = pool.Progress(jobs, plan.Estimate([], FIGURES), workers=1, stream=out)
    for job in jobs:
        tracker.step(job)
    assert [line.split(" ")[0] for line in out.getvalue().splitlines()] == ["1/250", "100/250", "200/250", "250/250"]
