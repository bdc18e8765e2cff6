import argparse
import copy
import json

import numpy as np
import pytest

from pavtfit import cli, fitting, flow, kit, liberty, library_check, margin, pool
from pavtfit.cells import cell as find_cell
from pavtfit.checks import CheckError
from pavtfit.deck import Point
from pavtfit.predict import cmd_predict
from pavtfit.sigma_model import model_path

from conftest import LVF_CASE, judged_model, lvf_library

EARLIER = b"earlier library\n"
INVERTER = "sky130_fd_sc_hd__inv_1"


def arguments(vdd, temp, out, cells=("inv_1",)):
    return argparse.Namespace(vdd=vdd, temp=temp, cells=list(cells), out=out)


def earlier_library(folder):
    path = folder / "earlier.lib"
    path.write_bytes(EARLIER)
    return path


def leftovers(folder):
    return sorted(path.name for path in folder.iterdir() if path.name.endswith(".tmp"))


@pytest.fixture
def fitted(synthetic_store):
    project, cell = synthetic_store
    judged_model(project, cell)
    return project, cell


# PREDICT, POINTS
@pytest.mark.parametrize("vdd, temp, corner, first", [
    (0.3, 25.0, "tt_025C_0v30", "A/default cell_rise [0, 3]"),
    (-1.8, 25.0, "tt_025C_-1v80", "A/default cell_rise [0, 1]"),
    (1.8, -300.0, "tt_n300C_1v80", "A/default cell_rise [0, 1]"),
    (1.8, 1e300, "1.8 V, 1e+300 C", "pin A rise_capacitance is nan"),
])
def test_unsound_point_is_refused(fitted, vdd, temp, corner, first):
    project, _ = fitted
    path = earlier_library(project.root)
    with pytest.raises(flow.FlowError) as caught:
        cmd_predict(project, arguments(vdd, temp, path))
    line = str(caught.value)
    assert "\n" not in line
    assert line.startswith("predict: refused at ") and corner in line
    assert f"{INVERTER} {first}" in line and line.endswith(f"{path} is not written")
    assert path.read_bytes() == EARLIER
    assert leftovers(project.root) == []


@pytest.mark.parametrize("vdd, temp", [(float("nan"), 25.0), (1.8, float("inf")), (float("-inf"), 25.0)])
def test_point_that_is_not_a_number(fitted, vdd, temp):
    project, _ = fitted
    path = earlier_library(project.root)
    with pytest.raises(flow.FlowError, match="is not a finite point"):
        cmd_predict(project, arguments(vdd, temp, path))
    assert path.read_bytes() == EARLIER


def test_sound_point_outside_the_domain_is_written_and_flagged(fitted, capsys):
    project, _ = fitted
    path = earlier_library(project.root)
    assert cmd_predict(project, arguments(1.0, 25.0, path)) == 0
    text = path.read_text()
    assert f'cell ("{INVERTER}")' in text
    assert "   * Extrapolated: vdd 1.0 V is outside 1.2 V to 1.95 V\n" in text
    assert "predict: extrapolated, vdd 1.0 V is outside 1.2 V to 1.95 V\n" in capsys.readouterr().out
    assert leftovers(project.root) == []


# PREDICT, NO CELL
def test_no_model_writes_nothing(synthetic_store):
    project, _ = synthetic_store
    reports = project.build / "reports"
    reports.mkdir(parents=True)
    (reports / "held_out.json").write_text(json.dumps({"cells": {}}))
    path = earlier_library(project.root)
    with pytest.raises(flow.FlowError, match=r"every cell is left out at tt_025C_1v80 .*inv_1.json is missing"):
        cmd_predict(project, arguments(1.8, 25.0, path))
    assert path.read_bytes() == EARLIER


def test_failed_model_writes_nothing(fitted):
    project, _ = fitted
    report = project.build / "reports" / "held_out.json"
    judged = json.loads(report.read_text())
    judged["cells"][INVERTER].update(passed=False, failed=["A/default/cell_fall: 6.10% at [1.72, 85.0]"])
    report.write_text(json.dumps(judged))
    path = earlier_library(project.root)
    with pytest.raises(flow.FlowError, match="every cell is left out .*held-out miss, A/default/cell_fall"):
        cmd_predict(project, arguments(1.8, 25.0, path))
    assert path.read_bytes() == EARLIER


def test_default_path_is_not_made_when_every_cell_is_left_out(synthetic_store):
    project, _ = synthetic_store
    (project.build / "reports").mkdir(parents=True)
    (project.build / "reports" / "held_out.json").write_text(json.dumps({"cells": {}}))
    with pytest.raises(flow.FlowError, match="every cell is left out"):
        cmd_predict(project, arguments(1.8, 25.0, None))
    assert not flow.library_path(project, Point(1.8, 25.0)).exists()


# PREDICT, OUTPUT PATH
def test_out_naming_a_folder(fitted):
    project, _ = fitted
    with pytest.raises(flow.FlowError, match=f"--out {project.root} is a folder"):
        cmd_predict(project, arguments(1.8, 25.0, project.root))


def test_out_under_a_file(fitted):
    project, _ = fitted
    blocker = earlier_library(project.root)
    with pytest.raises(flow.FlowError, match=f"cannot write {blocker}/x.lib"):
        cmd_predict(project, arguments(1.8, 25.0, blocker / "x.lib"))
    assert blocker.read_bytes() == EARLIER


def test_command_line_gives_one_line(fitted, monkeypatch, capsys):
    project, _ = fitted
    monkeypatch.setattr(cli, "Project", lambda *args, **kwargs: project)
    path = earlier_library(project.root)
    status = cli.main(["predict", "--vdd", "0.3", "--temp", "25", "--cells", "inv_1", "--out", str(path)])
    error = capsys.readouterr().err
    assert status == 2
    assert error.count("\n") == 1 and "refused at tt_025C_0v30" in error
    assert path.read_bytes() == EARLIER


# WRITER
def test_failed_write_keeps_the_earlier_library(tmp_path):
    path = lvf_library(tmp_path / "inv_1.lib")
    before = path.read_bytes()
    target = find_cell(LVF_CASE["cell"])
    tables = {flow.arc_key(arc, state): {t: np.array(v) for t, v in LVF_CASE["tables"].items()}
              for arc in target.arcs for state in arc.states}
    sigma = {key: {t: {"early": -np.array(pair["early"]), "late": np.array(pair["late"])}
                   for t, pair in LVF_CASE["sigma"].items()} for key in tables}
    entry = {"cell": target, "area": 3.75, "grid": (LVF_CASE["slews"], LVF_CASE["loads"]),
             "capacitance": {pin: (0.0023, 0.0022) for pin in target.inputs},
             "arcs": flow.arc_tables(target, tables, sigma)}
    header = kit.read_header("sky130A", "tt_025C_1v80")
    with pytest.raises(liberty.LibertyError, match="not finite or is negative"):
        liberty.write_library(path, Point(1.8, 25.0), header, [entry], ["test"], LVF_CASE["slews"])
    assert path.read_bytes() == before
    assert leftovers(tmp_path) == []


# OUTPUT CHECK
LOADS = [0.001, 0.01, 0.1]
SOUND = {"cell_rise": [[-0.05, 0.02, 0.3], [0.01, 0.05, 0.4]],
         "rise_transition": [[0.01, 0.03, 0.5], [0.02, 0.04, 0.6]],
         "cell_fall": [[-0.06, 0.01, 0.2], [0.01, 0.04, 0.3]],
         "fall_transition": [[0.01, 0.02, 0.4], [0.02, 0.03, 0.5]]}


def nokit_entry(tables=None, capacitance=(0.002, 0.0021)):
    target = find_cell("inv_1")
    arcs = [{"key": "A/default", "tables": {name: np.array(values, dtype=float)
                                            for name, values in (tables or SOUND).items()}}]
    return {"cell": target, "grid": ([0.01, 0.5], LOADS), "capacitance": {"A": capacitance}, "arcs": arcs}


def edited(table, i, j, value):
    tables = copy.deepcopy(SOUND)
    tables[table][i][j] = value
    return tables


def test_sound_tables_pass():
    library_check.check_cells([nokit_entry()])


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
@pytest.mark.parametrize("i, j", [(0, 0), (1, 2)])
def test_entry_that_is_not_finite(table, value, i, j):
    with pytest.raises(library_check.LibraryCheckError, match=rf"A/default {table} \[{i}, {j}\] is {value}"):
        library_check.check_cells([nokit_entry(edited(table, i, j, value))])


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("i, j, value", [(0, 0, 0.0), (0, 0, -1e-9), (1, 0, -0.02)])
def test_transition_just_past_zero(table, i, j, value):
    with pytest.raises(library_check.LibraryCheckError, match=rf"{table} \[{i}, {j}\] is .* not positive"):
        library_check.check_cells([nokit_entry(edited(table, i, j, value))])


def test_transition_just_above_zero_passes():
    library_check.check_cells([nokit_entry(edited("rise_transition", 0, 0, 1e-9))])


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("i, j", [(0, 1), (1, 2)])
def test_just_below_the_smaller_load(table, i, j):
    below = SOUND[table][i][j - 1] - 1e-9
    with pytest.raises(library_check.LibraryCheckError, match=rf"{table} \[{i}, {j}\] .* below .* \[{i}, {j - 1}\]"):
        library_check.check_cells([nokit_entry(edited(table, i, j, below))])
    # equal to the smaller load passes
    library_check.check_cells([nokit_entry(edited(table, i, j, SOUND[table][i][j - 1]))])


def test_first_load_above_the_second_fails():
    with pytest.raises(library_check.LibraryCheckError, match=r"cell_rise \[0, 1\] .* below"):
        library_check.check_cells([nokit_entry(edited("cell_rise", 0, 0, 0.021))])


def test_negative_delay_rising_with_load_passes():
    library_check.check_cells([nokit_entry(edited("cell_fall", 0, 1, -0.01))])


def test_first_bad_entry_is_named():
    tables = edited("cell_rise", 1, 2, float("nan"))
    tables["cell_fall"][0][0] = float("nan")
    with pytest.raises(library_check.LibraryCheckError, match=r"cell_rise \[1, 2\]"):
        library_check.check_cells([nokit_entry(tables)])


def test_missing_table():
    tables = dict(SOUND)
    del tables["fall_transition"]
    with pytest.raises(library_check.LibraryCheckError, match="A/default has no fall_transition"):
        library_check.check_cells([nokit_entry(tables)])


def test_garbled_table_shape():
    tables = dict(SOUND, cell_fall=[[0.01, 0.02]])
    with pytest.raises(library_check.LibraryCheckError, match="cell_fall has shape"):
        library_check.check_cells([nokit_entry(tables)])


@pytest.mark.parametrize("capacitance", [(0.0, 0.002), (0.002, -1e-12), (float("nan"), 0.002)])
def test_capacitance_not_positive(capacitance):
    with pytest.raises(library_check.LibraryCheckError, match="pin A .*_capacitance is .* not positive"):
        library_check.check_cells([nokit_entry(capacitance=capacitance)])


def test_no_cell_and_no_arc():
    with pytest.raises(library_check.LibraryCheckError, match="no cell to write"):
        library_check.check_cells([])
    with pytest.raises(library_check.LibraryCheckError, match="has no timing arc"):
        library_check.check_cells([dict(nokit_entry(), arcs=[])])


def test_later_cell_is_checked():
    with pytest.raises(library_check.LibraryCheckError, match="fall_transition"):
        library_check.check_cells([nokit_entry(), nokit_entry(edited("fall_transition", 1, 1, 0.0))])


# FIT
def test_failed_fit_leaves_the_model_files(synthetic_store):
    project, cell = synthetic_store
    model = project.fit_cell(cell)
    before = model.read_bytes()
    sigma_model = model_path(project, cell)
    sigma_model.write_bytes(b"earlier sigma model")

    # a changed netlist gives new decks, which have no stored runs
    netlist = project.build / "extracted" / f"{INVERTER}.spice"
    netlist.write_text(netlist.read_text() + "* changed\n")
    line, status = fitting.fit_one(project, cell)
    assert status == 1
    assert line.startswith("fit: inv_1 not fitted, its model files are left as they were: ")
    assert "no run stored" in line
    assert model.read_bytes() == before
    assert sigma_model.read_bytes() == b"earlier sigma model"
    assert leftovers(model.parent) == []


# NETLIST
@pytest.mark.parametrize("edit, message", [
    (lambda text: "", "is empty"),
    (lambda text: " \n\n", "is empty"),
    (lambda text: text.replace(f".subckt {INVERTER}", ".subckt nokit_inv_1"), f"has no .subckt {INVERTER}"),
    (lambda text: text.replace(f".subckt {INVERTER} A", f".subckt {INVERTER}"), "has no port A"),
    (lambda text: text.replace(f".subckt {INVERTER} A", f".subckt {INVERTER} A NOKIT"),
     "has port NOKIT, which"),
])
def test_netlist_that_is_not_the_cell(synthetic_store, edit, message):
    project, cell = synthetic_store
    netlist = project.build / "extracted" / f"{INVERTER}.spice"
    text = netlist.read_text()
    assert f".subckt {INVERTER} A " in text
    netlist.write_text(edit(text))
    with pytest.raises(flow.FlowError) as caught:
        project.jobs(cell, project.training_points()[0])
    assert str(caught.value).startswith(str(netlist)) and message in str(caught.value)
    assert "\n" not in str(caught.value)


# MARGIN
def test_margin_on_a_library_without_lvf(config, tmp_path):
    local = copy.deepcopy(config)
    local["sigma"]["cells"] = ["inv_1"]
    project = flow.Project(local, root=tmp_path)
    point = Point(1.80, 25.0)
    path = flow.library_path(project, point)
    path.parent.mkdir(parents=True)
    lvf_library(path, with_sigma=False)
    args = argparse.Namespace(vdd=1.80, temp=25.0, k=margin.DEFAULT_K, slew=LVF_CASE["slews"][0],
                              load=LVF_CASE["loads"][0], cells=None)
    with pytest.raises(flow.FlowError, match=f"{path} has no LVF for {INVERTER}"):
        margin.cmd_margin(project, args)


def test_margin_with_no_cell_named(config, tmp_path):
    local = copy.deepcopy(config)
    local["sigma"]["cells"] = []
    project = flow.Project(local, root=tmp_path)
    path = flow.library_path(project, Point(1.80, 25.0))
    path.parent.mkdir(parents=True)
    lvf_library(path)
    args = argparse.Namespace(vdd=1.80, temp=25.0, k=margin.DEFAULT_K, slew=LVF_CASE["slews"][0],
                              load=LVF_CASE["loads"][0], cells=None)
    with pytest.raises(flow.FlowError, match="no cell to read"):
        margin.cmd_margin(project, args)


def test_margin_library_with_lvf_on_one_cell_only(tmp_path):
    with pytest.raises(CheckError, match="no cell sky130_fd_sc_hd__nand2_1"):
        margin.library_margins(lvf_library(tmp_path / "one.lib"), [INVERTER, "sky130_fd_sc_hd__nand2_1"],
                               LVF_CASE["slews"][0], LVF_CASE["loads"][0], 3.0)


# RUN RECORDS
def test_truncated_record_fails_validate(fitted, capsys):
    project, cell = fitted
    job = project.jobs(cell, project.held_out_points()[0])[0]
    record = pool.result_path(project.runs, job)
    record.write_text(record.read_text()[:200])
    status = cli.cmd_validate(project, argparse.Namespace(cells=["inv_1"]))
    captured = capsys.readouterr()
    assert status != 0
    assert f"store: {record} cannot be read (not JSON" in captured.err
    assert "set aside as" in captured.err
    judged = json.loads((project.build / "reports" / "held_out.json").read_text())["cells"][INVERTER]
    assert judged["passed"] is False
    assert any(f"{job.label}: no run stored" in line for line in judged["failed"])
