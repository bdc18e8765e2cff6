import argparse
import copy
import itertools
import json
import math
import re

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from pavtfit import flow, liberty
from pavtfit.sigma_model import SigmaModel, library_cell, model_path, store_training
from pavtfit.predict import cmd_predict
from pavtfit.deck import Point, ramp_ns
from pavtfit.flow import FlowError
from pavtfit.samples import Sampling

from conftest import (NOMINAL_TEMP, NOMINAL_VDD, SAMPLE_GRID, judged_model, store_point, store_samples,
                      synthetic_surface)

# sample k scales every delay and transition by 1 + SPREAD * Z[k - 1] * tilt, skewed upwards
Z = np.array([-0.6, -0.4, -0.2, 0.1, 2.1])
SPREAD = 0.03
ENTRY = (1, 1)


def scale(point, k):
    i, j = np.meshgrid(range(len(SAMPLE_GRID[0])), range(len(SAMPLE_GRID[1])), indexing="ij")
    tilt = (1.0 + 0.4 * (point.vdd - 1.2) + 0.002 * (point.temp + 40.0)) * (1.0 + 0.3 * i + 0.5 * j)
    return 1.0 + SPREAD * Z[k - 1] * tilt


def store_every_point(project, cell, points=None):
    sampling = Sampling(project)
    for point in points or sampling.training_points() + sampling.held_out_points():
        store_samples(project, cell, point, [scale(point, k) for k in range(1, sampling.count() + 1)])


@pytest.fixture
def stored(sample_project):
    project, cell = sample_project
    store_every_point(project, cell)
    store_training(project, cell)
    return project, cell


def with_config(project, change):
    """The same root and grid under an altered configuration."""
    local = copy.deepcopy(project.config)
    change(local)
    other = flow.Project(local, root=project.root)
    other.grid = project.grid
    return other


# THE SIGMA GRID
def test_training_points_are_the_sigma_grid(sample_project):
    project, cell = sample_project
    project = with_config(project, lambda c: c["points"].update(training_vdd=[1.3, 1.6], training_temp=[0.0]))
    sigma = project.config["sigma"]
    expected = [Point(v, t) for v in sigma["training_vdd"] for t in sigma["training_temp"]]
    assert Sampling(project).training_points() == expected
    assert len(expected) == 9 and not set(expected) & set(project.training_points())

    # only the sigma grid's runs are stored, and they are all that store_training reads
    store_every_point(project, cell, expected)
    path = store_training(project, cell)
    with np.load(path) as stored:
        assert stored["A/none/cell_fall"].shape == (3, 3, 5) + (3, 2)


def test_stored_samples_in_fit_space(stored):
    project, cell = stored
    point = Point(1.50, -40.0)
    with np.load(model_path(project, cell)) as data:
        delays = data["A/none/cell_rise"][1, 0]
        transitions = data["A/none/fall_transition"][1, 0]
    slews, loads = SAMPLE_GRID
    half = ramp_ns(slews[2], project.header) / 2
    fall, rise, fall_transition, _, _ = synthetic_surface(point.vdd, point.temp, slews[2], loads[1])
    assert delays[3, 2, 1] == pytest.approx(math.log(rise * scale(point, 4)[2, 1] + half), rel=1e-12)
    assert transitions[3, 2, 1] == pytest.approx(math.log(fall_transition * scale(point, 4)[2, 1]), rel=1e-12)


@pytest.mark.parametrize("change, stale", [
    (lambda c: c["sigma"].update(training_vdd=[1.20, 1.60, 1.95]), "vdds"),
    (lambda c: c["sigma"].update(training_temp=[-40.0, 25.0, 100.0]), "temps"),
    (lambda c: c["sigma"].update(seed_base=2), "seeds"),
    (lambda c: c["sigma"].update(samples=4), "samples"),
])
def test_stale_sigma_file_refused(stored, change, stale):
    project, cell = stored
    SigmaModel(project, cell)
    with pytest.raises(FlowError, match=f"stored with other .*{stale}"):
        SigmaModel(with_config(project, change), cell)


def test_sigma_file_of_another_grid_refused(stored):
    project, cell = stored
    other = with_config(project, lambda c: None)
    other.grid = lambda c: (SAMPLE_GRID[0], [0.001, 0.02])
    with pytest.raises(FlowError, match="loads"):
        SigmaModel(other, cell)


def test_missing_sigma_file_refused(sample_project):
    project, cell = sample_project
    with pytest.raises(FlowError, match="is missing"):
        SigmaModel(project, cell)


def test_garbled_sigma_file_refused(stored):
    project, cell = stored
    path = model_path(project, cell)
    path.write_bytes(path.read_bytes()[:2000])
    with pytest.raises(FlowError, match="cannot be read"):
        SigmaModel(project, cell)


def test_sigma_file_without_a_table_refused(stored):
    project, cell = stored
    path = model_path(project, cell)
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files if name != "A/none/rise_transition"}
    np.savez(path, **arrays)
    with pytest.raises(FlowError, match="A/none/rise_transition"):
        SigmaModel(project, cell)


# DEFAULT ARC
def sigma_of(level):
    """Sigma of every table, late 1.5 times early."""
    return {t: {"early": np.full((2, 2), level), "late": np.full((2, 2), 1.5 * level)} for t in flow.TABLES}


@pytest.mark.parametrize("order", [(0.002, 0.003, 0.001), (0.001, 0.003, 0.002), (0.003, 0.001, 0.002)])
def test_largest_sigma_over_states(order):
    states = {f"s{k}": sigma_of(level) for k, level in enumerate(order)}
    states["s0"]["cell_fall"]["late"][0, 1] = 0.01    # the largest at one entry only
    largest = flow.largest_sigma(states)
    for table in flow.TABLES:
        np.testing.assert_array_equal(largest[table]["early"], np.full((2, 2), max(order)))
    expected = np.full((2, 2), 1.5 * max(order))
    expected[0, 1] = 0.01
    np.testing.assert_array_equal(largest["cell_fall"]["late"], expected)


@pytest.mark.parametrize("levels", [(0.001, 0.002, 0.004), (0.004, 0.002, 0.001)])
def test_arc_tables_default_takes_largest_and_when_its_own(levels):
    cell = flow.find_cell("a21oi_1")
    keys = [flow.arc_key(arc, state) for arc in cell.arcs for state in arc.states]
    tables = {key: {t: np.full((2, 2), 0.1) for t in flow.TABLES} for key in keys}
    sigma = {key: sigma_of(0.0005) for key in keys}
    b1 = [flow.arc_key(cell.arcs[2], state) for state in cell.arcs[2].states]
    for key, level in zip(b1, levels):
        sigma[key] = sigma_of(level)
    arcs = {arc["key"]: arc for arc in flow.arc_tables(cell, tables, sigma)}
    assert arcs["B1/default"]["sigma"]["cell_rise"]["early"][0, 0] == max(levels)
    assert arcs["B1/default"]["sigma"]["cell_rise"]["late"][0, 0] == 1.5 * max(levels)
    for key, level in zip(b1, levels):
        assert arcs[key]["sigma"]["cell_rise"]["early"][0, 0] == level
    assert arcs["A1/default"]["sigma"]["cell_rise"]["early"][0, 0] == 0.0005


def test_arc_tables_refuse_missing_sigma():
    cell = flow.find_cell("a21oi_1")
    keys = [flow.arc_key(arc, state) for arc in cell.arcs for state in arc.states]
    tables = {key: {t: np.full((2, 2), 0.1) for t in flow.TABLES} for key in keys}
    sigma = {key: sigma_of(0.001) for key in keys}
    short = dict(sigma)
    del short[keys[-1]]
    with pytest.raises(FlowError, match=keys[-1]):
        flow.arc_tables(cell, tables, short)
    short = copy.deepcopy(sigma)
    del short[keys[0]]["fall_transition"]
    with pytest.raises(FlowError, match=keys[0]):
        flow.arc_tables(cell, tables, short)


# ONE WRITTEN ENTRY
def hand_sigma(project, point):
    """Sigma early and late of cell_fall at ENTRY, each sample splined by hand, then the estimator."""
    sampling = Sampling(project)
    vdds, temps = sampling.axes()
    slew, load = SAMPLE_GRID[0][ENTRY[0]], SAMPLE_GRID[1][ENTRY[1]]
    half = ramp_ns(slew, project.header) / 2
    carried = []
    for k in range(1, sampling.count() + 1):
        z = np.empty((len(vdds), len(temps)))
        for (a, vdd), (b, temp) in itertools.product(enumerate(vdds), enumerate(temps)):
            fall = synthetic_surface(vdd, temp, slew, load)[0]
            z[a, b] = math.log(fall * scale(Point(vdd, temp), k)[ENTRY] + half)
        along_t = [float(CubicSpline(temps, z[a], bc_type="natural")(point.temp)) for a in range(len(vdds))]
        inverse = [1.0 / v for v in vdds][::-1]
        value = float(CubicSpline(inverse, along_t[::-1], bc_type="natural")(1.0 / point.vdd))
        carried.append(math.exp(value) - half)
    mean = sum(carried) / len(carried)
    late = math.sqrt(2.0 / len(carried) * sum((x - mean) ** 2 for x in carried if x > mean))
    early = math.sqrt(2.0 / len(carried) * sum((x - mean) ** 2 for x in carried if x < mean))
    return early, late


@pytest.mark.parametrize("point", [Point(1.50, 25.0), Point(1.87, 100.0)], ids=["training", "off_grid"])
def test_written_entry_against_hand(stored, tmp_path, monkeypatch, point):
    project, cell = stored
    nominal = {"A/none": {t: np.full((3, 2), 0.1) for t in flow.TABLES}}
    monkeypatch.setattr(project, "predicted", lambda c, p, m: (nominal, {"A": (0.002, 0.002)}))
    model = {"grid": {"slews": SAMPLE_GRID[0], "loads": SAMPLE_GRID[1]}}
    entry = library_cell(project, cell, point, model, SigmaModel(project, cell))
    path = tmp_path / "one.lib"
    liberty.write_library(path, point, project.header, [entry], ["test"], project.waveform_slews())

    timing, = liberty.read_lvf(path)[cell.full_name]
    written = timing["sigma"]["ocv_sigma_cell_fall"]
    early, late = hand_sigma(project, point)
    assert late > 1.3 * early
    assert written["late"]["values"][ENTRY] == pytest.approx(late, rel=1e-6)
    assert written["early"]["values"][ENTRY] == pytest.approx(early, rel=1e-6)


# PREDICT
@pytest.fixture
def judged(stored):
    """inv_1 fitted on synthetic runs, both held-out reports passed on this model and sigma file."""
    project, cell = stored
    project.config["points"].update(training_vdd=NOMINAL_VDD, training_temp=NOMINAL_TEMP)
    for point in project.training_points():
        store_point(project, cell, point)
    digest = judged_model(project, cell)
    reports = project.build / "reports"
    gate = {"passed": True, "failed": [], "tables": {}, "model_sha256": digest,
            "sigma_sha256": SigmaModel(project, cell).sha256}
    (reports / "held_out_sigma.json").write_text(json.dumps({"cells": {cell.full_name: gate}}))
    return project, cell, gate


def predict(project, gate=None):
    if gate is not None:
        (project.build / "reports" / "held_out_sigma.json").write_text(
            json.dumps({"cells": {"sky130_fd_sc_hd__inv_1": gate}}))
    out = project.root / "out.lib"
    assert cmd_predict(project, argparse.Namespace(vdd=1.87, temp=100.0, cells=None, out=out)) == 0
    return out.read_text()


def test_predict_writes_lvf_where_the_gate_passed(judged):
    project, cell, _ = judged
    text = predict(project)
    timing, = liberty.read_lvf(project.root / "out.lib")[cell.full_name]
    assert sorted(timing["sigma"]) == sorted(liberty.SIGMA_GROUPS)
    assert "LVF: ocv_sigma early and late of sky130_fd_sc_hd__inv_1, in ns, from 5 mismatch samples" in text
    assert "Left out: none." in text


@pytest.mark.parametrize("change, reason", [
    (lambda gate: gate.update(sigma_sha256="0" * 64), "the held-out sigma gate has not judged this model"),
    (lambda gate: gate.update(model_sha256="0" * 64), "the held-out sigma gate has not judged this model"),
    (lambda gate: gate.update(passed=False, failed=["A/default ocv_sigma_cell_fall late: 16.00%"]),
     "held-out sigma miss, A/default ocv_sigma_cell_fall late: 16.00%"),
])
def test_predict_leaves_out_a_cell_the_gate_did_not_pass(judged, change, reason):
    project, cell, gate = judged
    change(gate)
    # the cell is the project's only one, so predict refuses and writes nothing
    with pytest.raises(flow.FlowError, match=re.escape(f"{cell.full_name}: {reason}")):
        predict(project, gate)
    assert not (project.root / "out.lib").exists()
