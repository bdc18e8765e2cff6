import copy
import json
import os
import shutil
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

from pavtfit import deck, flow, kit, liberty, measure, pool, store
from pavtfit.cells import cell as find_cell
from pavtfit.deck import Point
from pavtfit.samples import Sampling

# the tests make stores of their own and never read or write a user's run store
os.environ.pop(store.VARIABLE, None)

REPO = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
INVERTER = "sky130_fd_sc_hd__inv_1"
NOMINAL_VDD = [1.20, 1.35, 1.50, 1.65, 1.80, 1.95]
NOMINAL_TEMP = [-40.0, 25.0, 125.0]


def case(name, **fields):
    return Template((CASES / name).read_text()).substitute(fields)


@pytest.fixture(scope="session")
def config():
    return flow.load_config(REPO / "pavtfit.toml")


def extract_cells(root, names):
    """signoff extract of the named cells into root/build/extracted; root is the project root."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    target = root / "build" / "extracted"
    proc = subprocess.run([signoff, "extract", "signoff/pavtfit-library.toml", *names,
                           "--to", str(target), "--out", str(root / "signoff"), "-j", "1"],
                          cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    for name in names:
        assert (target / f"{name}.spice").is_file(), f"signoff extract wrote no {name}.spice"
    return root


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    # inv_1 is extracted afresh into a folder of our own, so that no test leans on build/
    return extract_cells(tmp_path_factory.mktemp("extract"), [INVERTER])


@pytest.fixture(scope="session")
def project(config, extracted):
    return flow.Project(config, root=extracted)


@pytest.fixture
def simulate(tmp_path):
    """Run one deck through pool.simulate and give back the stored result."""
    def run(text, label="test"):
        job = pool.Job(label, text, {})
        runs = tmp_path / "runs"
        runs.mkdir(exist_ok=True)
        pool.simulate(job, runs, tmp_path / "work")
        return pool.load_result(runs, job)
    return run


class Bench:
    """inv_1 decks of the product over a grid of our choosing."""

    def __init__(self, project):
        self.project = project
        self.cell = project.cells(["inv_1"])[0]
        self.arc = self.cell.arcs[0]
        self.state = self.arc.states[0]
        self.kit_grid = kit.cell_axes(project.config["kit"], project.config["header_corner"],
                                      self.cell.full_name)

    def deck(self, point, slews, loads):
        return deck.render(self.cell, point, (slews, loads), self.project.netlist(self.cell),
                           self.project.header, self.project.config, [(self.arc, self.state)])

    def tables(self, values, point, slews, loads):
        return measure.entry_tables(values, self.cell, self.arc, self.state, point, (slews, loads),
                                    self.project.header, self.project.config["simulation"])

    def capacitance(self, values, point, slews, loads):
        return measure.pin_capacitance(values, self.cell, self.arc, self.state, (slews, loads), point)


@pytest.fixture(scope="session")
def bench(project):
    return Bench(project)


# SYNTHETIC RUN STORE
def synthetic_surface(vdd, temp, slew, load):
    """Fall and rise delay, fall and rise transition in ns, and pin capacitance in pF."""
    drive = vdd / (vdd - 0.45 + 0.0012 * (temp - 25.0)) ** 1.3 * ((temp + 273.15) / 298.15) ** 1.3
    fall = 0.01 + 0.3 * slew / vdd + 4.0 * load * drive
    rise = 0.02 + 0.35 * slew / vdd + 6.0 * load * drive
    fall_transition = 0.01 + 0.2 * slew + 6.0 * load * drive
    rise_transition = 0.015 + 0.25 * slew + 9.0 * load * drive
    capacitance = 0.0024 * (1.0 + 0.03 * (vdd - 1.8) + 2e-5 * (temp - 25.0))
    return fall, rise, fall_transition, rise_transition, capacitance


def job_pair(cell, job):
    """The arc and side state that a job of Project.jobs simulates."""
    for arc in cell.arcs:
        for state in arc.states:
            if flow.arc_key(arc, state) == job.meta["arc"]:
                return arc, state
    raise KeyError(f"{cell.name} has no arc {job.meta['arc']}")


def synthetic_values(project, cell, point, job, shift_ns=0.0):
    """Measures of every entry of a job, which entry_tables and pin_capacitance read back as the surface above."""
    slews, loads = project.grid(cell)
    arc, state = job_pair(cell, job)
    values = {}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            fall, rise, fall_transition, rise_transition, capacitance = synthetic_surface(
                point.vdd, point.temp, slew, load)
            name = deck.entry_name(arc, state, i, j)
            values.update({
                f"fdelay_{name}": (fall + shift_ns) * 1e-9,
                f"fslew_{name}": fall_transition * 1e-9,
                f"fend_{name}": 0.0,
                f"rdelay_{name}": (rise + shift_ns) * 1e-9,
                f"rslew_{name}": rise_transition * 1e-9,
                f"rend_{name}": point.vdd,
                f"islew_{name}": slew * 1e-9,
                f"cload_{name}": load * 1e-12,
            })
            if j == 0 and i == deck.capacitance_row(slews):
                values.update({f"q0_{name}": 0.0, f"q1_{name}": capacitance * point.vdd,
                               f"q2_{name}": 0.0})
    return values


def write_result(project, job, values, ok=True, missing=()):
    result = {"key": job.key, "deck_sha256": store.deck_sha256(job.deck), "label": job.label,
              "meta": job.meta, "ok": ok, "returncode": 0,
              "missing": list(missing), "missing_count": len(missing), "errors": [], "values": values}
    path = pool.result_path(project.build / "runs", job)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result))


def store_point(project, cell, point, shift_ns=0.0):
    for job in project.jobs(cell, point):
        write_result(project, job, synthetic_values(project, cell, point, job, shift_ns))


@pytest.fixture
def synthetic_store(config, extracted, tmp_path):
    """A Project in tmp_path on the nominal training grid, with made-up runs for inv_1."""
    local = copy.deepcopy(config)
    local["points"]["training_vdd"] = NOMINAL_VDD
    local["points"]["training_temp"] = NOMINAL_TEMP
    local.pop("grid", None)
    local["sigma"]["cells"] = []  # nominal runs only
    shutil.copytree(extracted / "build" / "extracted", tmp_path / "build" / "extracted")
    project = flow.Project(local, root=tmp_path)
    cell = project.cells(["inv_1"])[0]
    for point in project.training_points() + project.held_out_points():
        store_point(project, cell, point)
    return project, cell


# SYNTHETIC SAMPLE RUNS
SAMPLE_GRID = [0.01, 0.1, 0.5], [0.001, 0.01]


def sample_values(project, cell, point, scale=1.0):
    """Measures of a sample deck, every arc and state, with delays and transitions of the surface times scale.

    scale is one number or an array over the grid's entries.
    """
    slews, loads = project.grid(cell)
    scale = np.broadcast_to(np.asarray(scale, dtype=float), (len(slews), len(loads)))
    values = {}
    for arc in cell.arcs:
        for state in arc.states:
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    fall, rise, fall_transition, rise_transition, capacitance = synthetic_surface(
                        point.vdd, point.temp, slew, load)
                    name = deck.entry_name(arc, state, i, j)
                    factor = scale[i, j] * 1e-9
                    values.update({
                        f"fdelay_{name}": fall * factor, f"rdelay_{name}": rise * factor,
                        f"fslew_{name}": fall_transition * factor, f"rslew_{name}": rise_transition * factor,
                        f"fend_{name}": 0.0, f"rend_{name}": point.vdd,
                        f"islew_{name}": slew * 1e-9, f"cload_{name}": load * 1e-12,
                    })
                    # a single-instance deck reads its side inputs back
                    values.update({f"side_{pin.lower()}_{name}": level * point.vdd
                                   for pin, level in state.levels})
                    # the mismatch-free deck of a one-arc cell is also its nominal run
                    if j == 0 and i == deck.capacitance_row(slews):
                        values.update({f"q0_{name}": 0.0, f"q1_{name}": capacitance * point.vdd,
                                       f"q2_{name}": 0.0})
    return values


def store_samples(project, cell, point, scales, skip=()):
    """The mismatch-free run at scale 1 and sample k (from 1) at scales[k - 1], but for the seeds in skip."""
    for job in Sampling(project).jobs(cell, point):
        if job.meta["seed"] in skip:
            continue
        scale = 1.0 if job.meta["seed"] is None else scales[job.meta["sample"] - 1]
        write_result(project, job, sample_values(project, cell, point, scale))


@pytest.fixture
def sample_project(config, extracted, tmp_path, monkeypatch):
    """A Project in tmp_path, a 3 by 3 sigma grid of 5 samples and inv_1 on a 3 by 2 grid, no runs stored."""
    local = copy.deepcopy(config)
    local["cells"] = ["inv_1"]
    local.pop("grid", None)
    local["sigma"].update(training_vdd=[1.20, 1.50, 1.95], training_temp=[-40.0, 25.0, 125.0],
                          held_out=[[1.33, 45.0], [1.87, 100.0]], samples=5, seed_base=1, cells=["inv_1"])
    shutil.copytree(extracted / "build" / "extracted", tmp_path / "build" / "extracted")
    project = flow.Project(local, root=tmp_path)
    monkeypatch.setattr(project, "grid", lambda cell: SAMPLE_GRID)
    return project, project.cells(["inv_1"])[0]


def judged_model(project, cell, share=0.2):
    """Fit the cell and write a held-out report that passed this model, every entry at share of its
    bound; gives the model's hash."""
    project.fit_cell(cell)
    _, digest = project.model(cell)
    tables, _ = project.predicted(cell, project.training_points()[0])
    shares = {f"{arc['key']}/{table}": np.full_like(values, share).tolist()
              for arc in flow.arc_tables(cell, tables) for table, values in arc["tables"].items()}
    reports = project.build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "held_out.json").write_text(json.dumps(
        {"cells": {cell.full_name: {"passed": True, "failed": [], "model_sha256": digest,
                                    "entry_share": shares}}}))
    return digest


# WRITTEN LVF LIBRARY
LVF_CASE = json.loads((CASES / "inv_1_lvf.json").read_text())
LVF_POINT = Point(1.80, 25.0)


def lvf_library(path, late_scale=1.0, with_sigma=True):
    """inv_1 of tests/cases/inv_1_lvf.json written by the product's writer, every late sigma times late_scale."""
    target = find_cell(LVF_CASE["cell"])
    tables = {flow.arc_key(arc, state): {t: np.array(v) for t, v in LVF_CASE["tables"].items()}
              for arc in target.arcs for state in arc.states}
    sigma = None
    if with_sigma:
        sigma = {key: {t: {"early": np.array(pair["early"]), "late": late_scale * np.array(pair["late"])}
                       for t, pair in LVF_CASE["sigma"].items()} for key in tables}
    entry = {"cell": target, "area": 3.75, "grid": (LVF_CASE["slews"], LVF_CASE["loads"]),
             "capacitance": {pin: (0.0023, 0.0022) for pin in target.inputs},
             "arcs": flow.arc_tables(target, tables, sigma)}
    header = kit.read_header("sky130A", "tt_025C_1v80")
    liberty.write_library(path, LVF_POINT, header, [entry], ["test"], LVF_CASE["slews"])
    return path
