import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from pavtfit import flow, liberty, lvf_expected, predict, proof, sigma_gate
from pavtfit.deck import Point
from pavtfit.flow import FlowError
from pavtfit.samples import Sampling
from pavtfit.sigma_model import SigmaModel, store_training

from conftest import CASES, NOMINAL_TEMP, NOMINAL_VDD, REPO, judged_model, store_point, store_samples
from test_sigma_gate import MODEL, POINTS, Written, predicted, samples_with, target


INVERTER = "sky130_fd_sc_hd__inv_1"
EXCUSED = CASES / "pending_lvf"           # inv_1 and mux2_1 stand as plan:lvf
NOT_EXCUSED = CASES / "pending_no_lvf"    # mux2_1 alone
SPAN_VDD = [1.30, 1.50, 1.80]
SPAN_TEMP = [-20.0, 25.0, 100.0]
Z = [-0.6, -0.4, -0.2, 0.1, 2.1]


# EXPECTED ARCS
def test_written_arcs_of_the_side_state_cells():
    labels = lambda name: [label for _, label in lvf_expected.written_arcs(flow.find_cell(name)).values()]
    # each pin's when arcs come before its default arc
    assert labels("a21oi_1") == ["A1/default", "A2/default", "B1/a10a20 (when !A1&!A2)",
                                 "B1/a10a21 (when !A1&A2)", "B1/a11a20 (when A1&!A2)", "B1/default"]
    assert labels("mux2_1") == ["A0/a10s0 (when !A1&!S)", "A0/a11s0 (when A1&!S)", "A0/default",
                                "A1/a00s1 (when !A0&S)", "A1/a01s1 (when A0&S)", "A1/default",
                                "S/a00a11 (when !A0&A1)", "S/a01a10 (when A0&!A1)",
                                "S/positive/default", "S/negative/default"]
    assert labels("inv_1") == ["A/default"]
    assert len(lvf_expected.GROUPS) == 8


def timing(pin, when, groups):
    return {"related_pin": pin, "timing_sense": "negative_unate", "when": when,
            "sigma": {group: {side: {} for side in sides} for group, sides in groups.items()}}


def test_missing_lines():
    cell = flow.find_cell("a21oi_1")
    every = {group: ("early", "late") for group, _ in lvf_expected.GROUPS}
    timings = [timing("A1", None, every), timing("A2", None, dict(every, ocv_sigma_cell_fall=("early",))),
               timing("B1", None, every), timing("B1", "!A1&!A2", every), timing("B1", "!A1&A2", {})]
    assert lvf_expected.missing(cell, timings) == [
        "A2/default ocv_sigma_cell_fall late is missing from the written library",
        "B1/a10a21 (when !A1&A2): all 8 LVF groups are missing from the written library",
        "B1/a11a20 (when A1&!A2) (no timing group) is missing from the written library"]


# SIGMA SPAN
@pytest.mark.parametrize("vdd, temp, inside", [
    (1.30, -20.0, True), (1.80, 100.0, True), (1.3001, 50.0, True), (1.7999, 50.0, True),
    (1.5, -19.99, True), (1.5, 99.99, True),
    (1.2999, 50.0, False), (1.8001, 50.0, False), (1.5, -20.01, False), (1.5, 100.01, False),
])
def test_span_edges(sample_project, vdd, temp, inside):
    project, _ = sample_project
    project.config["sigma"].update(training_vdd=[1.80, 1.50, 1.30], training_temp=SPAN_TEMP)
    beyond = lvf_expected.outside_span(Sampling(project), Point(vdd, temp))
    assert (beyond is None) is inside
    if not inside:
        assert beyond == (f"({vdd:g} V, {temp:g} C) lies outside the span of the sigma training grid, "
                          "1.3 V to 1.8 V by -20 C to 100 C, and sigma is never extrapolated")


# PLAN:LVF ROWS
def test_rows_by_their_first_word():
    assert lvf_expected.excused_cells(EXCUSED) == {INVERTER, "sky130_fd_sc_hd__mux2_1"}
    assert lvf_expected.excused_cells(NOT_EXCUSED) == {"sky130_fd_sc_hd__mux2_1"}


@pytest.mark.parametrize("row, message", [
    ("plan:lvf:nokit   a made-up cell", "pending:3: plan:lvf:nokit does not name a cell"),
    ("plan:lvf:inv_1   a short name", "pending:3: plan:lvf:inv_1 does not name a cell"),
])
def test_garbled_row_fails(tmp_path, row, message):
    path = tmp_path / "pending"
    path.write_text(NOT_EXCUSED.read_text() + row + "\n")
    with pytest.raises(FlowError, match=message):
        lvf_expected.excused_cells(path)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(FlowError, match="pending cannot be read"):
        lvf_expected.excused_cells(tmp_path / "pending")


def test_default_pending_is_the_repository_list():
    assert lvf_expected.PENDING == REPO / "signoff" / "pending"


# A SIGMA CELL WITHOUT LVF
@pytest.fixture
def nominal_judged(sample_project):
    """inv_1 fitted on synthetic nominal runs and passed by a held-out report, on a sigma grid
    narrower than the domain; no sample is stored."""
    project, cell = sample_project
    project.config["sigma"].update(training_vdd=SPAN_VDD, training_temp=SPAN_TEMP,
                                   held_out=[[1.33, 45.0], [1.62, 60.0]])
    project.config["points"].update(training_vdd=NOMINAL_VDD, training_temp=NOMINAL_TEMP)
    for point in project.training_points():
        store_point(project, cell, point)
    return project, cell, judged_model(project, cell)


def gate_report(project):
    return json.loads((project.build / "reports" / "held_out_sigma.json").read_text())["cells"][INVERTER]


def test_gate_fails_a_cell_without_lvf_or_row(nominal_judged, capsys):
    project, _, _ = nominal_judged
    assert sigma_gate.cmd_sigma(project, argparse.Namespace(cells=None), pending=NOT_EXCUSED) == 1
    out = capsys.readouterr().out
    assert f"held-out sigma: {INVERTER} MISS nothing compared\n" in out
    assert f"  {INVERTER} no LVF and no plan:lvf:{INVERTER} row in {NOT_EXCUSED} (" in out
    assert f"  {INVERTER} A/default: all 8 LVF groups are missing\n" in out
    entry = gate_report(project)
    assert not entry["passed"] and "excused" not in entry


def test_gate_excuses_a_cell_with_a_row(nominal_judged, capsys):
    project, _, _ = nominal_judged
    assert sigma_gate.cmd_sigma(project, argparse.Namespace(cells=None), pending=EXCUSED) == 0
    out = capsys.readouterr().out
    assert out.startswith(f"held-out sigma: {INVERTER} excused, no LVF, plan:lvf:{INVERTER} stands in {EXCUSED} (")
    assert "MISS" not in out
    entry = gate_report(project)
    assert entry["passed"] and entry["failed"] == [] and entry["tables"] == {}
    assert f"| {INVERTER} | excused |" in (project.build / "reports" / "held_out_sigma.md").read_text()


@pytest.mark.parametrize("command", ["sigma", "order", "sampling"])
def test_missing_pending_fails_every_check(nominal_judged, tmp_path, command):
    project, _, _ = nominal_judged
    run = {"sigma": sigma_gate.cmd_sigma, "order": proof.cmd_order, "sampling": proof.cmd_sampling}[command]
    with pytest.raises(FlowError, match="pending cannot be read"):
        run(project, argparse.Namespace(cells=None), pending=tmp_path / "pending")


@pytest.mark.parametrize("command", ["order", "sampling"])
def test_proof_checks_fail_or_excuse_a_cell_without_lvf(nominal_judged, capsys, command):
    project, _, _ = nominal_judged
    run = {"order": proof.cmd_order, "sampling": proof.cmd_sampling}[command]
    assert run(project, argparse.Namespace(cells=None), pending=NOT_EXCUSED) == 1
    out = capsys.readouterr().out
    assert f"{command}: {INVERTER} MISS" in out
    assert f"  no LVF and no plan:lvf:{INVERTER} row in {NOT_EXCUSED} (" in out
    assert "  A/default: all 8 LVF groups are missing\n" in out

    assert run(project, argparse.Namespace(cells=None), pending=EXCUSED) == 0
    out = capsys.readouterr().out
    assert out.startswith(f"{command}: {INVERTER} excused, no LVF, plan:lvf:{INVERTER} stands in {EXCUSED} (")
    entries = json.loads((project.build / "reports" / f"{command}.json").read_text())
    assert entries[INVERTER]["passed"] and entries[INVERTER]["excused"]


# A WHEN ARC WITHOUT LVF
@pytest.fixture
def gate(sample_project, tmp_path, monkeypatch):
    """judge_cell on stub samples whose written sigma equals the direct sigma."""
    project, _ = sample_project
    project.config["sigma"]["samples"] = 4
    project.config["sigma"]["held_out"] = [[p.vdd, p.temp] for p in POINTS]

    def stacked(self, cell, point, grid=None, label="sample"):
        direct = target(cell, point)
        return None, {key: {table: samples_with(**direct[key][table]) for table in flow.TABLES} for key in direct}
    monkeypatch.setattr(Sampling, "stacked", stacked)
    monkeypatch.setattr(project, "predicted", predicted)

    def judge(name):
        cell = project.cells([name])[0]
        return sigma_gate.judge_cell(project, cell, MODEL, Written(cell), tmp_path / "gate")
    return project, judge


def dropping(monkeypatch, when, table=None):
    """The writer, with the LVF of the arc under when left out: every group, or one table's early and late."""
    blocks = liberty.sigma_blocks

    def written(cell, timing, slews, loads):
        if timing.get("when") != when:
            return blocks(cell, timing, slews, loads)
        if table is None:
            return []
        kept = {kind: pair for kind, pair in timing["sigma"].items() if kind != table}
        return blocks(cell, dict(timing, sigma=kept), slews, loads)
    monkeypatch.setattr(liberty, "sigma_blocks", written)


WHEN_ARCS = [("a21oi_1", "!A1&A2", "B1/a10a21"), ("mux2_1", "!A0&S", "A1/a00s1")]


@pytest.mark.parametrize("name, when, key", WHEN_ARCS)
def test_when_arc_without_lvf_fails(gate, monkeypatch, name, when, key):
    _, judge = gate
    assert judge(name)["passed"]
    dropping(monkeypatch, when)
    entry = judge(name)
    assert not entry["passed"]
    assert entry["failed"] == [f"{point.tag}: {key} (when {when}): all 8 LVF groups are missing from the "
                               "written library" for point in POINTS]
    assert entry["tables"] and all(r["passed"] for r in entry["tables"].values())
    assert not any(table.startswith(key) for table in entry["tables"])


@pytest.mark.parametrize("name, when, key", WHEN_ARCS)
def test_when_arc_without_one_table_fails(gate, monkeypatch, name, when, key):
    _, judge = gate
    dropping(monkeypatch, when, "cell_fall")
    entry = judge(name)
    assert not entry["passed"]
    assert entry["failed"] == [f"{point.tag}: {key} (when {when}) ocv_sigma_cell_fall {side} is missing from "
                               "the written library" for point in POINTS for side in ("early", "late")]


def test_held_out_point_outside_the_span_fails(gate):
    project, judge = gate
    project.config["sigma"]["held_out"].append([1.9501, 100.0])
    entry = judge("inv_1")
    assert not entry["passed"]
    assert entry["failed"] == ["tt_100C_1v95: no LVF is written there, so nothing is judged: (1.9501 V, 100 C) "
                               "lies outside the span of the sigma training grid, 1.2 V to 1.95 V by -40 C to "
                               "125 C, and sigma is never extrapolated"]


# PREDICT
def store_sigma(project, cell, points=None):
    sampling = Sampling(project)
    for point in sampling.training_points() + sampling.held_out_points() if points is None else points:
        store_samples(project, cell, point, [1.0 + 0.03 * z for z in Z])


def write_gate(project, cells):
    (project.build / "reports" / "held_out_sigma.json").write_text(json.dumps({"cells": cells}))


@pytest.fixture
def gate_passed(nominal_judged):
    """inv_1 with every sample stored, its sigma file, and a held-out sigma report that passed both."""
    project, cell, digest = nominal_judged
    store_sigma(project, cell)
    store_training(project, cell)
    write_gate(project, {INVERTER: {"passed": True, "failed": [], "tables": {}, "model_sha256": digest,
                                    "sigma_sha256": SigmaModel(project, cell).sha256}})
    return project, cell


def predict_at(project, vdd, temp, nominal=False):
    out = project.root / "out.lib"
    args = argparse.Namespace(vdd=vdd, temp=temp, cells=None, out=out, nominal=nominal)
    assert predict.cmd_predict(project, args) == 0
    timings = liberty.read_lvf(out)[INVERTER]
    return out.read_text(), [t["sigma"] for t in timings]


def no_lvf_group(text):
    return not any(f'{group} ("' in text for group in liberty.SIGMA_GROUPS)


def header(text):
    return [line[len("   * "):] for line in text.splitlines() if line.startswith("   * ")]


@pytest.mark.parametrize("vdd, temp", [(1.3001, 50.0), (1.7999, 50.0), (1.5, -19.99), (1.5, 99.99),
                                       (1.30, -20.0), (1.80, 100.0)])
def test_lvf_just_inside_the_span(gate_passed, capsys, vdd, temp):
    project, _ = gate_passed
    text, sigma = predict_at(project, vdd, temp)
    assert all(sorted(s) == sorted(liberty.SIGMA_GROUPS) for s in sigma)
    assert all(sorted(pair) == ["early", "late"] for s in sigma for pair in s.values())
    assert not any(line.startswith("No LVF") for line in header(text))
    assert "(1 cells, 1 with LVF)" in capsys.readouterr().out


@pytest.mark.parametrize("vdd, temp", [(1.2999, 50.0), (1.8001, 50.0), (1.5, -20.01), (1.5, 100.01)])
def test_no_lvf_just_outside_the_span(gate_passed, capsys, vdd, temp):
    project, _ = gate_passed
    text, sigma = predict_at(project, vdd, temp)
    assert sigma == [{}]
    assert no_lvf_group(text)
    why = (f"({vdd:g} V, {temp:g} C) lies outside the span of the sigma training grid, 1.3 V to 1.8 V by "
           "-20 C to 100 C, and sigma is never extrapolated")
    lines = header(text)
    assert "LVF: no cell of this library carries ocv_sigma tables." in lines
    assert f"No LVF: {why}." in lines
    out = capsys.readouterr().out
    assert f"predict: no LVF, {why}\n" in out and "(1 cells, 0 with LVF)" in out


def test_nominal_option_writes_no_lvf(gate_passed, capsys):
    project, _ = gate_passed
    text, sigma = predict_at(project, 1.5, 50.0, nominal=True)
    assert sigma == [{}] and no_lvf_group(text)
    lines = header(text)
    assert lines[0].startswith("Generated by pavtfit predict --vdd 1.5 --temp 50.0 --nominal from")
    assert "LVF: no cell of this library carries ocv_sigma tables." in lines
    assert f"No LVF: {predict.NOMINAL_NOTE}." in lines
    assert "Left out: none." in lines
    assert f"predict: no LVF, {predict.NOMINAL_NOTE}\n" in capsys.readouterr().out

    # the nominal library is written before any held-out sigma report exists
    (project.build / "reports" / "held_out_sigma.json").unlink()
    assert predict_at(project, 1.5, 50.0, nominal=True)[1] == [{}]
    with pytest.raises(FlowError, match="held_out_sigma.json is missing"):
        predict_at(project, 1.5, 50.0)


def stamp_cpu(project, seconds):
    for path in (project.build / "runs").glob("*.json"):
        record = json.loads(path.read_text())
        record["cpu_s"] = seconds
        path.write_text(json.dumps(record))


# 9 training and 2 held-out points by 6 decks; the mismatch-free deck at (1.50 V, 25 C) is also the
# nominal run there, so it stays stored when that point's samples are not
@pytest.mark.parametrize("skipped, stored, share, hours", [
    ([], 54, "81.8", "0.12"),
    ([Point(1.50, 25.0)], 49, "74.2", "0.17"),
])
def test_partial_store_is_written_nominal_only(nominal_judged, capsys, skipped, stored, share, hours):
    project, cell, _ = nominal_judged
    store_sigma(project, cell, [p for p in Sampling(project).training_points() if p not in skipped])
    stamp_cpu(project, 36.0)
    write_gate(project, {})
    text, sigma = predict_at(project, 1.5, 50.0)
    assert sigma == [{}] and no_lvf_group(text)
    why = (f"{INVERTER} carries nominal tables only: {stored} of its 66 sample decks at the sigma training and "
           f"held-out points are stored ({share}%), about {hours} CPU hours left")
    assert f"No LVF: {why}." in header(text)
    assert "Left out: none." in header(text)
    assert f"predict: no LVF, {why}\n" in capsys.readouterr().out


def test_share_never_rounds_up_to_whole():
    cell = flow.find_cell("mux2_1")
    note = lvf_expected.incomplete_note(cell, {"decks": 2703, "stored": 2702, "cpu_hours": 0.0144})
    assert "2702 of its 2703 sample decks" in note and "(99.9%)" in note and "about 0.01 CPU hours" in note


def test_complete_store_with_a_missed_gate_is_left_out(gate_passed):
    project, cell = gate_passed
    entry = json.loads((project.build / "reports" / "held_out_sigma.json").read_text())["cells"][INVERTER]
    write_gate(project, {INVERTER: dict(entry, passed=False, failed=["A/default ocv_sigma_cell_fall late: 16.00%"])})
    out = project.root / "out.lib"
    # the cell is the project's only one, so predict refuses and writes nothing
    with pytest.raises(FlowError, match=re.escape(f"{INVERTER}: held-out sigma miss, "
                                                  "A/default ocv_sigma_cell_fall late: 16.00%")):
        predict.cmd_predict(project, argparse.Namespace(vdd=1.5, temp=50.0, cells=None, out=out))
    assert not out.exists()


# PLANTED FAULT
GATE_ON_STUBS = """
import argparse, sys
from pathlib import Path
import numpy as np
import pavtfit
from pavtfit import flow, sigma as estimator, sigma_gate
from pavtfit.samples import Sampling

root, config, pending = map(Path, sys.argv[1:4])
project = flow.Project(flow.load_config(config), root=root)
grid = ([0.01, 0.1, 0.5], [0.001, 0.01])
project.grid = lambda cell: grid
cell = flow.find_cell("a21oi_1")
keys = [flow.arc_key(arc, state) for arc in cell.arcs for state in arc.states]
sigma = {key: {table: {"early": np.full((3, 2), 0.002), "late": np.full((3, 2), 0.0025)}
               for table in flow.TABLES} for key in keys}

class Stored:
    sha256 = "1" * 64
    def __init__(self, project, cell):
        pass
    def at(self, point):
        return sigma

# the direct runs and the written samples are the same stub, so a correct writer passes
Sampling.stacked = lambda self, cell, point, *rest, **named: (None, None)
estimator.direct_sigma = lambda samples, count: sigma
sigma_gate.mean_shift = lambda project, cell, point: {"failed": "no mean shift on stub samples"}
sigma_gate.SigmaModel = Stored
project.model = lambda cell: ({"grid": {"slews": grid[0], "loads": grid[1]}}, "0" * 64)
project.predicted = lambda cell, point, model=None: (
    {key: {table: np.full((3, 2), 0.1) for table in flow.TABLES} for key in keys},
    {pin: (0.002, 0.002) for pin in cell.inputs})
print(f"package {Path(pavtfit.__file__).parent}")
print(f"status {sigma_gate.cmd_sigma(project, argparse.Namespace(cells=['a21oi_1']), pending=pending)}")
"""


def gate_in_copy(tmp_path, patched):
    copy = tmp_path / ("patched" if patched else "clean")
    shutil.copytree(REPO / "pavtfit", copy / "pavtfit", ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        with open(REPO / "tests" / "faults" / "lvf_when_arc_dropped.patch") as patch:
            subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=patch, check=True)
    env = dict(os.environ, PYTHONPATH=str(copy))
    proc = subprocess.run([sys.executable, "-c", GATE_ON_STUBS, str(copy), str(REPO / "pavtfit.toml"),
                           str(REPO / "signoff" / "pending")], cwd=copy, env=env, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f"package {copy / 'pavtfit'}\n" in proc.stdout
    return proc.stdout


def test_planted_when_arc_fault_is_caught(tmp_path):
    faults = tomllib.loads((REPO / "signoff" / "pavtfit-library.toml").read_text())["fault"]
    fault, = [f for f in faults if f.get("name") == "lvf_when_arc_dropped"]
    assert fault["patch"] == "tests/faults/lvf_when_arc_dropped.patch"
    assert fault["command"] == ".venv/bin/python -m pavtfit --sample library sigma"

    clean = gate_in_copy(tmp_path, patched=False)
    assert "held-out sigma: sky130_fd_sc_hd__a21oi_1 pass" in clean and clean.endswith("status 0\n")
    assert fault["says"] not in clean

    out = gate_in_copy(tmp_path, patched=True)
    assert "held-out sigma: sky130_fd_sc_hd__a21oi_1 MISS" in out and out.endswith("status 1\n")
    assert f"  {fault['says']}\n" in out
    misses = [line for line in out.splitlines() if line.startswith("  ")]
    assert len(misses) == 5 and all("B1/a10a21 (when !A1&A2): all 8 LVF groups are missing" in m for m in misses)
