import os
import shutil
import subprocess

import pytest

from conftest import case, synthetic_values, write_result
from pavtfit import measure, pool
from pavtfit.flow import RunFailed


def ngspice_log(text, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(pool.SPICEINIT)
    (folder / "deck.sp").write_text(text)
    proc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    return proc.stdout + proc.stderr


@pytest.fixture(scope="module")
def crossing(tmp_path_factory):
    text = case("rc_step.sp", resistance="1k", threshold="0.5")
    return text, ngspice_log(text, tmp_path_factory.mktemp("crossing"))


# LOG
def test_complete_log(crossing):
    values, missing = measure.check_run(*crossing)
    assert missing == []
    # RC ln 2 after the middle of the 0.1 ns ramp
    assert values["tcross"] == pytest.approx(0.05e-9 + 0.693e-9, rel=0.02)


def test_measure_line_removed(crossing):
    text, log = crossing
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("tcross"))
    values, missing = measure.check_run(text, cut)
    assert missing == ["tcross"]
    assert "tcross" not in values


@pytest.mark.parametrize("printed", ["nan", "inf", "1e999"])
def test_measure_not_finite(crossing, printed):
    text, log = crossing
    lines = [f"tcross = {printed}" if line.startswith("tcross") else line for line in log.splitlines()]
    assert measure.check_run(text, "\n".join(lines))[1] == ["tcross"]


# POOL
def test_never_crossing_deck(simulate):
    result = simulate(case("rc_step.sp", resistance="1k", threshold="2"))
    assert result["ok"] is False
    assert result["missing"] == ["tcross"]
    assert "tcross" not in result["values"]
    assert "vend" in result["values"]


# PROJECT
def test_measured_refuses_a_failed_run(synthetic_store):
    project, cell = synthetic_store
    point = project.training_points()[0]
    job = project.jobs(cell, point)[0]
    values = synthetic_values(project, cell, point, job)
    lost = sorted(values)[0]
    del values[lost]
    write_result(project, job, values, ok=False, missing=[lost])
    with pytest.raises(RunFailed, match="failed"):
        project.measured(cell, point)
    with pytest.raises(RunFailed):
        project.fit_cell(cell)


def test_measured_refuses_a_missing_run(synthetic_store):
    project, cell = synthetic_store
    point = project.held_out_points()[0]
    pool.result_path(project.build / "runs", project.jobs(cell, point)[-1]).unlink()
    with pytest.raises(RunFailed, match="no run stored"):
        project.measured(cell, point)


def test_unsettled_output_fails_the_run(synthetic_store):
    # an output still 10% from its rail before the next edge is a failed run, not a value
    project, cell = synthetic_store
    point = project.training_points()[0]
    job = project.jobs(cell, point)[0]
    values = synthetic_values(project, cell, point, job)
    name = next(key for key in values if key.startswith("rend_"))
    values[name] = 0.9 * point.vdd
    write_result(project, job, values)
    with pytest.raises(RunFailed, match="not settled"):
        project.measured(cell, point)


# READ-BACK OF RAMP AND LOAD
@pytest.mark.parametrize("key, factor, passes", [
    ("islew", 1.0009, True), ("islew", 1.0011, False), ("islew", 0.9989, False),
    ("cload", 1.000009, True), ("cload", 1.000011, False), ("cload", 0.999989, False)])
def test_entry_reads_back_its_ramp_and_load(synthetic_store, key, factor, passes):
    project, cell = synthetic_store
    point = project.training_points()[0]
    job = project.jobs(cell, point)[0]
    values = synthetic_values(project, cell, point, job)
    name = next(n for n in values if n.startswith(f"{key}_") and n.endswith("_3_4"))
    values[name] *= factor
    arc, state = cell.arcs[0], cell.arcs[0].states[0]
    header, sim = project.header, project.config["simulation"]
    if passes:
        measure.entry_tables(values, cell, arc, state, point, project.grid(cell), header, sim)
    else:
        with pytest.raises(measure.MeasureError, match="input slew|load"):
            measure.entry_tables(values, cell, arc, state, point, project.grid(cell), header, sim)
    del values[name]
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.entry_tables(values, cell, arc, state, point, project.grid(cell), header, sim)
