import copy
import json
import shutil

import numpy as np
import pytest

from pavtfit import cli, deck, flow, pool, sigma
from pavtfit.deck import Point

from conftest import synthetic_surface, write_result

# sample k scales every delay and transition by 1 + SPREAD * Z[k]
Z = np.array([-0.5, -0.5, -0.5, 0.5, 0.5, 3.5])
SPREAD = 0.04
POINT = Point(1.80, 25.0)


@pytest.fixture
def store(config, extracted, tmp_path):
    local = copy.deepcopy(config)
    local["sigma"].update(samples=len(Z), training_vdd=[1.80], training_temp=[25.0], held_out=[[1.24, -20.0]],
                          cells=["inv_1"])
    shutil.copytree(extracted / "build" / "extracted", tmp_path / "build" / "extracted")
    project = flow.Project(local, root=tmp_path)
    return project, project.cells(["inv_1"])[0]


def sample_values(project, cell, point, job):
    slews, loads = project.grid(cell)
    rows, columns = job.meta["sigma_grid"]
    scale = 1.0 if job.meta["seed"] is None else 1.0 + SPREAD * Z[job.meta["sample"]]
    values = {}
    for arc, state in project.pairs(cell):
        for i, row in enumerate(rows):
            for j, column in enumerate(columns):
                fall, rise, fall_transition, rise_transition, _ = synthetic_surface(
                    point.vdd, point.temp, slews[row], loads[column])
                name = deck.entry_name(arc, state, i, j)
                values.update({f"fdelay_{name}": fall * scale * 1e-9, f"rdelay_{name}": rise * scale * 1e-9,
                               f"fslew_{name}": fall_transition * scale * 1e-9,
                               f"rslew_{name}": rise_transition * scale * 1e-9,
                               f"fend_{name}": 0.0, f"rend_{name}": point.vdd,
                               f"islew_{name}": slews[row] * 1e-9, f"cload_{name}": loads[column] * 1e-12})
    return values


def store_samples(project, cell, point, missing=None):
    for job in project.sample_jobs(cell, point):
        if job.meta["sample"] != missing:
            write_result(project, job, sample_values(project, cell, point, job))


# ESTIMATES FROM STORED RUNS
def test_sigma_and_mean_shift_against_hand_values(store):
    project, cell = store
    for point in project.sigma_training_points() + project.sigma_held_out_points():
        store_samples(project, cell, point)
    result = project.sigma_cell(cell)

    # Z has mean 0.5, the one sample above it lies 3 away and the three below 1 away, so
    # late = sqrt(2/6 * 9) = sqrt(3) and early = sqrt(2/6 * 3) = 1 in units of SPREAD * delay
    late_z, early_z = 3 ** 0.5, 1.0
    record = result["points"][POINT.tag]["tables"]["A/none/cell_fall"]
    rows, columns = project.sigma_grid(cell)
    slews, loads = project.grid(cell)
    fall = synthetic_surface(POINT.vdd, POINT.temp, slews[rows[1]], loads[columns[2]])[0]
    assert record["raw_late"][1][2] == pytest.approx(SPREAD * fall * late_z, rel=1e-4)
    assert record["raw_early"][1][2] == pytest.approx(SPREAD * fall * early_z, rel=1e-4)
    assert record["mean_shift"][1][2] == pytest.approx(SPREAD * fall * 0.5, rel=1e-4)
    assert record["raw_late"][1][2] > record["raw_early"][1][2]
    assert np.shape(record["late"]) == (len(slews), len(loads))
    assert (project.build / "sigma" / f"{cell.full_name}.json").is_file()


def test_missing_sample_leaves_the_point_without_sigma(store):
    project, cell = store
    store_samples(project, cell, POINT, missing=3)
    with pytest.raises(flow.RunFailed, match="sample 3: no run stored"):
        project.sampled(cell, POINT)
    result = project.sigma_cell(cell)
    entry = result["points"][POINT.tag]
    assert "sample 3" in entry["failed"] and entry["tables"] == {}


def test_failed_sample_run_leaves_the_point_without_sigma(store):
    project, cell = store
    store_samples(project, cell, POINT)
    job = project.sample_jobs(cell, POINT)[2]
    write_result(project, job, sample_values(project, cell, POINT, job), ok=False, missing=["rdelay_a_none_0_0"])
    with pytest.raises(flow.RunFailed, match="run failed"):
        project.sampled(cell, POINT)


def test_garbled_sample_run_fails(store):
    # a sample whose entry was simulated with another load must not count
    project, cell = store
    store_samples(project, cell, POINT)
    job = project.sample_jobs(cell, POINT)[4]
    values = sample_values(project, cell, POINT, job)
    values["cload_a_none_1_1"] *= 1.5
    write_result(project, job, values)
    with pytest.raises(flow.RunFailed, match="load"):
        project.sampled(cell, POINT)


# PENDING ROWS OF THE SURFACE GATE
def result_of(gates, samples=50):
    """A sigma result with the given gate outcomes, {(point, key): (passed, ratio)}."""
    points = {}
    for (point, key), (passed, ratio) in gates.items():
        worst = {"side": "late", "line": "slew 1", "mean_ratio": ratio, "band": 0.1, "line_error": 0.01}
        entry = {"side": "early", "entry": [1, 2], "ratio": 1.1, "band": 0.2, "passed": True}
        points.setdefault(point, {"tables": {}})["tables"][key] = {"passed": passed, "worst": worst,
                                                                    "worst_entry": entry}
    return {"cell": "sky130_fd_sc_hd__inv_1", "samples": samples, "points": points}


def test_surface_rows_grouped_by_table():
    result = result_of({("tt_025C_1v80", "A/none/rise_transition"): (False, 1.25),
                        ("tt_n40C_1v20", "A/none/rise_transition"): (False, 1.40),
                        ("tt_025C_1v80", "A/none/cell_rise"): (True, 1.01)})
    failed, unlisted, stale = cli.surface_misses([result], {})
    name = "sky130_fd_sc_hd__inv_1/A/none/rise_transition/n50"
    assert list(failed) == [name] and list(unlisted) == [name] and stale == []
    assert "2 sigma points" in failed[name] and "tt_n40C_1v20" in failed[name] and "1.400" in failed[name]

    # the worst point follows the larger miss in either order
    swapped = result_of({("tt_025C_1v80", "A/none/rise_transition"): (False, 1.40),
                         ("tt_n40C_1v20", "A/none/rise_transition"): (False, 1.25)})
    assert "tt_025C_1v80" in cli.surface_misses([swapped], {})[0][name]
    below = result_of({("tt_025C_1v80", "A/none/rise_transition"): (False, 0.70),
                       ("tt_n40C_1v20", "A/none/rise_transition"): (False, 1.25)})
    assert "tt_025C_1v80" in cli.surface_misses([below], {})[0][name]

    failed, unlisted, stale = cli.surface_misses([result], {name: "listed"})
    assert unlisted == {} and stale == []

    broken = result_of({("tt_025C_1v80", "A/none/cell_rise"): (True, 1.0)})
    broken["points"]["tt_025C_1v80"]["tables"]["A/none/cell_rise"] = {"passed": False, "failed": "zero sigma"}
    failed, unlisted, _ = cli.surface_misses([broken], {})
    assert "no sigma" in unlisted["sky130_fd_sc_hd__inv_1/A/none/cell_rise/n50"]


def test_listed_table_that_passes_is_stale():
    result = result_of({("tt_025C_1v80", "A/none/cell_rise"): (True, 1.01)})
    listed = {"sky130_fd_sc_hd__inv_1/A/none/cell_rise/n50": "listed",
              "sky130_fd_sc_hd__inv_1/A/none/cell_rise/n100": "another sample count"}
    failed, unlisted, stale = cli.surface_misses([result], listed)
    assert stale == ["sky130_fd_sc_hd__inv_1/A/none/cell_rise/n50"]


def test_surface_rows_read_from_the_pending_file(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:rings   not built\n"
                       "plan:sigma_surface:sky130_fd_sc_hd__inv_1/A/none/fall_transition/n50   knee\n")
    assert cli.surface_rows(pending) == {"sky130_fd_sc_hd__inv_1/A/none/fall_transition/n50": "knee"}
    with pytest.raises(flow.FlowError, match="missing"):
        cli.surface_rows(tmp_path / "nothing")
