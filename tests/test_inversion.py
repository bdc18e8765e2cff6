import argparse
import copy
import json

import numpy as np
import pytest

from pavtfit import flow, heldout, inversion, liberty
from pavtfit.predict import cmd_predict
from pavtfit.deck import Point
from pavtfit.inversion import INVERTED, MIXED, NORMAL, UNDECIDED

from conftest import REPO, judged_model, store_point

PS = 1e-3


def ns(values):
    return np.array(values, dtype=float) * PS


# SWING ERROR
def test_swing_error_by_hand():
    # 5% of 100 ps and of 60 ps, at half the bound
    assert inversion.swing_error(ns([100.0]), ns([60.0]), np.array([0.5]))[0] == pytest.approx(4.0 * PS)
    # 2 ps floor at both ends
    assert inversion.swing_error(ns([10.0]), ns([12.0]), np.array([0.5]))[0] == pytest.approx(2.0 * PS)
    # negative delays count by size
    assert inversion.swing_error(ns([-40.0]), ns([-20.0]), np.array([1.0]))[0] == pytest.approx(4.0 * PS)


# TABLE RULE
COLD = ns([[100.0, 200.0], [300.0, 400.0]])
SMALL = np.full((2, 2), 0.1)     # error of a swing: 0.1 of 5% at each end, 1 to 4 ps here


def test_every_entry_falls_is_inverted():
    assert inversion.table_flag(COLD, COLD * 0.8, SMALL) == INVERTED


def test_every_entry_rises_is_normal():
    assert inversion.table_flag(COLD, COLD * 1.2, SMALL) == NORMAL


def test_some_rise_and_some_fall_is_mixed():
    hot = COLD * np.array([[1.11, 0.56], [0.9, 0.9]])
    assert inversion.table_flag(COLD, hot, SMALL) == MIXED


def test_entry_within_its_error_decides_nothing():
    # the 1% rise at 400 ps is within 0.3 of 5% at both ends (about 24 ps), so the table stays inverted
    hot = COLD * np.array([[0.8, 0.8], [0.8, 1.01]])
    share = np.array([[0.1, 0.1], [0.1, 0.3]])
    assert inversion.entry_signs(COLD, hot, share).tolist() == [[-1, -1], [-1, 0]]
    assert inversion.table_flag(COLD, hot, share) == INVERTED


def test_no_entry_decides_is_undecided():
    assert inversion.table_flag(COLD, COLD * 1.01, np.ones((2, 2))) == UNDECIDED


@pytest.mark.parametrize("factor, sign", [(1.0 + 1e-6, 1), (1.0 - 1e-6, 0)])
def test_swing_just_past_and_just_inside_the_error(factor, sign):
    cold, share = ns([[100.0]]), np.array([[0.5]])
    # the swing's error is 0.5 (5 ps + bound at the hot end); solve for a swing at factor times it
    swing = factor * 0.5 * (5.0 * PS + 0.05 * 100.0 * PS) / (1.0 - factor * 0.5 * 0.05)
    hot = cold + swing
    assert inversion.entry_signs(cold, hot, share)[0, 0] == sign


@pytest.mark.parametrize("order", [0, 1])
def test_unequal_swings_in_both_orders(order):
    # a large fall beside a small rise: inverted while the rise is within error, mixed once it is not
    cold = ns([[100.0, 100.0]])
    swings = [-30.0, 3.0]
    if order:
        swings, cold = swings[::-1], cold[:, ::-1]
    hot = cold + ns([swings])
    assert inversion.table_flag(cold, hot, np.full((1, 2), 0.5)) == INVERTED
    assert inversion.table_flag(cold, hot, np.full((1, 2), 0.1)) == MIXED


@pytest.mark.parametrize("cold, hot, share", [
    (COLD, COLD[:1], SMALL),
    (COLD, COLD, SMALL[:1]),
    (COLD, np.where(COLD > 0.35, np.nan, COLD), SMALL),
    (COLD, COLD, -SMALL),
])
def test_garbled_tables_fail(cold, hot, share):
    with pytest.raises(inversion.InversionError):
        inversion.entry_signs(cold, hot, share)


# FIRM DIRECT FLAGS
ERROR = np.full((1, 3), 1.0 * PS)


@pytest.mark.parametrize("swings, is_firm", [
    ([-5.0, -3.0, -2.5], True),            # every entry beyond twice its error
    ([-5.0, -3.0, 1.5], False),            # mixed for the direct runs, inverted for a model 1 ps off
    ([-5.0, -3.0, 0.5], False),            # inverted for the direct runs, mixed for a model 1 ps off
    ([-5.0, -3.0, 2.0 + 1e-6], True),      # the rise just past twice its error is mixed for any such model
    ([-5.0, -3.0, 2.0], False),
    ([0.5, -0.5, 0.0], False),             # undecided for the direct runs, either way for a model
])
def test_firm_flags(swings, is_firm):
    assert inversion.firm(ns([swings]), ERROR) == is_firm


@pytest.mark.parametrize("swings", [[-5.0, 1.5], [1.5, -5.0]])
def test_firm_in_both_orders(swings):
    assert not inversion.firm(ns([swings]), ERROR[:, :2])
    assert inversion.firm(ns([[s * 2 for s in swings]]), ERROR[:, :2])


# CELL FLAG
@pytest.mark.parametrize("flags, expected", [
    ([NORMAL, INVERTED], INVERTED), ([INVERTED, NORMAL], INVERTED),
    ([MIXED, NORMAL], MIXED), ([NORMAL, MIXED], MIXED),
    ([UNDECIDED, NORMAL], NORMAL), ([NORMAL, UNDECIDED], NORMAL),
    ([UNDECIDED, UNDECIDED], UNDECIDED),
])
def test_cell_flag(flags, expected):
    assert inversion.cell_flag(flags) == expected


def test_cell_flag_of_nothing_fails():
    with pytest.raises(inversion.InversionError):
        inversion.cell_flag([])


# SWEEP
def test_sweep_voltages_end_on_the_domain():
    project = argparse.Namespace(config={"domain": {"vdd": [1.20, 1.95]}})
    grid = inversion.sweep_voltages(project)
    assert len(grid) == 16 and grid[0] == 1.20 and grid[-1] == 1.95 and grid[5] == 1.45


def step_flags(edges):
    """A flag that changes at each voltage of edges, through the flags given."""
    def flag_at(vdd):
        for edge, flag in edges:
            if vdd < edge:
                return flag
        return NORMAL
    return flag_at


def test_one_change_is_bisected_to_a_millivolt():
    changes = inversion.boundaries(step_flags([(1.4321, INVERTED)]), 1.40, 1.45, INVERTED, NORMAL)
    assert len(changes) == 1
    assert changes[0]["from"] == INVERTED and changes[0]["to"] == NORMAL
    assert abs(changes[0]["vdd"] - 1.4321) <= inversion.CHANGE_STEP


def test_two_changes_in_one_interval_are_both_found():
    flag_at = step_flags([(1.4121, INVERTED), (1.4377, MIXED)])
    changes = inversion.boundaries(flag_at, 1.40, 1.45, INVERTED, NORMAL)
    assert [(c["from"], c["to"]) for c in changes] == [(INVERTED, MIXED), (MIXED, NORMAL)]
    assert abs(changes[0]["vdd"] - 1.4121) <= inversion.CHANGE_STEP
    assert abs(changes[1]["vdd"] - 1.4377) <= inversion.CHANGE_STEP


# CHECK VOLTAGES
@pytest.mark.parametrize("voltages, message", [
    ([], "empty"), ([1.24, 1.35], "1.35 V is a training voltage"), ([1.96], "outside")])
def test_bad_inversion_voltages_fail(config, tmp_path, voltages, message):
    local = copy.deepcopy(config)
    local["points"]["inversion_vdd"] = voltages
    with pytest.raises(inversion.InversionError, match=message):
        inversion.check_voltages(flow.Project(local, root=tmp_path))


def test_inversion_points_are_both_temperature_ends(config, tmp_path):
    local = copy.deepcopy(config)
    local["points"]["inversion_vdd"] = [1.24]
    assert inversion.points(flow.Project(local, root=tmp_path)) == [Point(1.24, -40.0), Point(1.24, 125.0)]


# ON THE SYNTHETIC STORE
@pytest.fixture
def flagged(synthetic_store):
    """inv_1 on the synthetic surface, judged by validate with direct runs at the inversion points."""
    project, cell = synthetic_store
    project.config["points"].update(fresh=[], third=[], inversion_vdd=[1.24, 1.88])
    for point in inversion.points(project):
        store_point(project, cell, point)
    judged_model(project, cell)
    heldout.write_held_out(project, heldout.validate(project, [cell]))
    return project, cell


def test_synthetic_model_agrees_with_direct_runs(flagged):
    project, cell = flagged
    report = heldout.validate(project, [cell])
    entry = report["cells"][cell.full_name]
    assert entry["passed"], entry["failed"]
    rows = entry["inversion"]["rows"]
    assert {row["vdd"] for row in rows} == {1.24, 1.88}
    assert all(row["agrees"] for row in rows)


def test_missing_direct_run_fails_the_cell(flagged):
    project, cell = flagged
    for job in project.jobs(cell, Point(1.88, 125.0)):
        flow.pool.result_path(project.build / "runs", job).unlink()
    entry = heldout.validate(project, [cell])["cells"][cell.full_name]
    assert not entry["passed"]
    assert any(f.startswith("temperature inversion at 1.88 V:") and "no run stored" in f for f in entry["failed"])


def test_flags_that_disagree_fail_the_cell(flagged):
    project, cell = flagged
    # a hot run whose delays are swapped with the cold run's flips every decided entry
    cold, hot = Point(1.24, -40.0), Point(1.24, 125.0)
    for job_cold, job_hot in zip(project.jobs(cell, cold), project.jobs(cell, hot)):
        runs = project.build / "runs"
        cold_record = flow.pool.load_result(runs, job_cold)
        hot_record = flow.pool.load_result(runs, job_hot)
        cold_record["values"], hot_record["values"] = hot_record["values"], cold_record["values"]
        for job, record in ((job_cold, cold_record), (job_hot, hot_record)):
            flow.pool.result_path(runs, job).write_text(json.dumps(record))
    entry = heldout.validate(project, [cell])["cells"][cell.full_name]
    assert not entry["passed"]
    assert any(f.startswith("temperature inversion at 1.24 V: A/default cell_") for f in entry["failed"])


def test_missing_shares_fail(flagged):
    project, cell = flagged
    with pytest.raises(inversion.InversionError, match="no entry shares"):
        inversion.entry_shares({"cells": {cell.full_name: {"passed": True}}}, cell)
    with pytest.raises(inversion.InversionError, match="no entry shares"):
        inversion.entry_shares({"cells": {}}, cell)
    model, _ = project.model(cell)
    with pytest.raises(inversion.InversionError, match="no held-out share of A/default/cell_fall"):
        inversion.model_flags(project, cell, model, 1.5, {"A/default/cell_rise": np.zeros((7, 7))})


def test_missing_held_out_report_fails(config, tmp_path):
    with pytest.raises(inversion.InversionError, match="held_out.json is missing"):
        inversion.cmd_inversion(flow.Project(config, root=tmp_path), argparse.Namespace(cells=None))


def predict(project, capsys, vdd, temp):
    out = project.root / "out.lib"
    assert cmd_predict(project, argparse.Namespace(vdd=vdd, temp=temp, cells=["inv_1"], out=out)) == 0
    return capsys.readouterr().out, out.read_text()


def test_predict_prints_and_writes_the_flags(flagged, capsys):
    project, cell = flagged
    model, _ = project.model(cell)
    held_out = inversion.read_held_out(project)
    flags = inversion.model_flags(project, cell, model, 1.72, inversion.entry_shares(held_out, cell))["A/default"]
    terminal, text = predict(project, capsys, 1.72, 85.0)
    line = (f"sky130_fd_sc_hd__inv_1 {inversion.cell_flag(flags.values())} (A/default: cell_rise "
            f"{flags['cell_rise']}, cell_fall {flags['cell_fall']})")
    assert f"predict: {line}\n" in terminal
    assert "   * Temperature inversion at 1.72 V, from the delays at -40 C and 125 C" in text
    assert f"   *   {line}\n" in text


@pytest.mark.parametrize("vdd", [1.951, 1.199])
def test_predict_gives_no_flag_outside_the_voltage_range(flagged, capsys, vdd):
    terminal, text = predict(*flagged[:1], capsys, vdd, 25.0)
    assert f"Temperature inversion: not flagged, because {vdd:g} V is outside 1.2 V to 1.95 V" in text
    assert "inv_1 inverted" not in terminal and "inv_1 normal" not in terminal


def test_predict_flags_on_the_voltage_edges(flagged, capsys):
    for vdd in (1.20, 1.95):
        _, text = predict(flagged[0], capsys, vdd, 125.1)
        assert f"Temperature inversion at {vdd:g} V" in text


# ON THE BUILD
@pytest.mark.build
def test_inv_1_flags_against_its_stored_runs(config):
    # the check's direct flags at one voltage, taken again here from the stored runs by the rule
    held_out = json.loads((REPO / "build" / "reports" / "held_out.json").read_text())
    local = copy.deepcopy(config)
    local["cells"] = ["inv_1"]
    project = flow.Project(local, root=REPO)
    cell = project.cells(["inv_1"])[0]
    entry = held_out["cells"][cell.full_name]
    rows = {(r["vdd"], r["table"]): r for r in entry["inversion"]["rows"] if "failed" not in r}
    vdd = min(v for v, _ in rows)
    cold, _ = project.measured(cell, Point(vdd, -40.0))
    hot, _ = project.measured(cell, Point(vdd, 125.0))
    key = "A/" + cell.arcs[0].states[0].tag
    for table in liberty.DELAYS:
        share = np.array(entry["entry_share"][f"A/default/{table}"])
        c, h = cold[key][table], hot[key][table]
        error = share * (np.maximum(0.05 * abs(c), 0.002) + np.maximum(0.05 * abs(h), 0.002))
        falls = (h - c < -error).sum()
        rises = (h - c > error).sum()
        expected = (UNDECIDED if falls + rises == 0 else INVERTED if rises == 0
                    else NORMAL if falls == 0 else MIXED)
        assert rows[(vdd, table)]["direct"] == expected
        assert rows[(vdd, table)]["agrees"]
    # inv_1 cell_rise was inverted at every voltage in probe runs
    assert rows[(vdd, "cell_rise")]["direct"] == INVERTED

