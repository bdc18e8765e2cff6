import copy

import numpy as np
import pytest

from pavtfit import checks, flow, lvf
from pavtfit.deck import Point

POINT = Point(1.24, -20.0)
SLEWS = [0.01, 0.03, 0.1, 0.3, 1.0]
LOADS = [0.0005, 0.002, 0.008, 0.03, 0.12]
ROWS, COLUMNS = [0, 2, 4], [0, 2, 4]
BETWEEN = [[1, 3], [1, 3]]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# STUB DATA
def true_sigma(table, side, state=0):
    # every entry differs, and a21oi_1's states differ by table and side
    i, j = np.meshgrid(np.arange(5), np.arange(5), indexing="ij")
    base = 0.002 + 0.001 * i + 0.004 * j + 0.0003 * i * j
    return base * (1 + 0.1 * TABLES.index(table)) * (1.05 if side == "late" else 1.0) * (1 + 0.2 * state)


def samples_of(sigma, count=4):
    # x = m + s, m + s, m - s, m - s gives sigma early = sigma late = s
    signs = np.array([1.0, 1.0, -1.0, -1.0])[:count]
    return 0.1 + signs[:, None, None] * sigma[None]


def stacked(cell, picks, side_of_samples="late"):
    out = {}
    for state_index, (arc, state) in enumerate((a, s) for a in cell.arcs for s in a.states):
        key = flow.arc_key(arc, state)
        out[key] = {table: samples_of(true_sigma(table, side_of_samples, state_index)[np.ix_(*picks)])
                    for table in TABLES}
    return out


@pytest.fixture
def stub(config, extracted, monkeypatch):
    """A project whose sample runs and model give exactly true_sigma, and a cell to judge."""
    def make(name, written=None, left_out=None):
        local = copy.deepcopy(config)
        local["sigma"]["samples"] = 4
        project = flow.Project(local, root=extracted)
        cell = project.cells([name])[0]
        monkeypatch.setattr(project, "grid", lambda c: (SLEWS, LOADS))
        monkeypatch.setattr(project, "sigma_grid", lambda c: [ROWS, COLUMNS])
        monkeypatch.setattr(project, "between_grid", lambda c: BETWEEN)
        monkeypatch.setattr(project, "waveform_slews", lambda: SLEWS)
        monkeypatch.setattr(project, "sampled", lambda c, p: (None, stacked(c, [ROWS, COLUMNS]), None))
        monkeypatch.setattr(project, "sampled_between", lambda c, p: stacked(c, BETWEEN))
        pairs = [(a, s) for a in cell.arcs for s in a.states]
        nominal = {flow.arc_key(a, s): {t: np.full((5, 5), 0.1) for t in TABLES} for a, s in pairs}
        sigma = {flow.arc_key(a, s): {t: {side: true_sigma(t, "late", k) for side in ("early", "late")}
                                     for t in TABLES} for k, (a, s) in enumerate(pairs)}
        if written:
            written(sigma)
        for name in left_out or []:
            key, table = name.rsplit("/", 1)
            sigma[key].pop(table)

        def library_cell(project_, cell_, point_, model_):
            return {"cell": cell_, "area": 3.75, "grid": (SLEWS, LOADS),
                    "capacitance": {pin: (0.002, 0.002) for pin in cell_.inputs},
                    "arcs": flow.arc_tables(cell_, nominal, sigma)}
        monkeypatch.setattr(lvf, "library_cell", library_cell)
        model = {"sigma": {}}
        return project, cell, model
    return make


# TESTS
def test_exact_sigma_passes(stub, tmp_path):
    project, cell, model = stub("inv_1")
    records, missing = lvf.judge_point(project, cell, POINT, model, tmp_path)
    assert not missing
    assert len(records) == 8
    assert all(r["passed"] and r["error_ps"] < 1e-3 for r in records.values())


@pytest.mark.parametrize("entry, where", [((2, 2), "sigma grid"), ((3, 3), "between"), ((1, 3), "between")])
def test_one_entry_off_is_found(stub, tmp_path, entry, where):
    # 20% off at one entry of the late cell_fall table, on the sigma grid or between it
    def spoil(sigma):
        sigma["A/none"]["cell_fall"]["late"] = sigma["A/none"]["cell_fall"]["late"].copy()
        sigma["A/none"]["cell_fall"]["late"][entry] *= 1.2
    project, cell, model = stub("inv_1", written=spoil)
    records, _ = lvf.judge_point(project, cell, POINT, model, tmp_path)
    record = records["A/default/cell_fall/late"]
    assert not record["passed"] and record["entry"] == list(entry) and record["where"] == where
    assert record["error_pct"] == pytest.approx(20.0, rel=1e-3)
    assert all(r["passed"] for name, r in records.items() if name != "A/default/cell_fall/late")


def test_default_arc_against_largest_state(stub, tmp_path, monkeypatch):
    # a21oi_1 B1 has three states, the last with the largest sigma; a default arc written with
    # the first state's sigma must fail on B1 alone, and its when arcs pass
    project, cell, model = stub("a21oi_1")
    records, _ = lvf.judge_point(project, cell, POINT, model, tmp_path)
    assert len(records) == 8 * 6 and all(r["passed"] for r in records.values())
    monkeypatch.setattr(flow, "largest_sigma", lambda by_state: next(iter(by_state.values())))
    records, _ = lvf.judge_point(project, cell, POINT, model, tmp_path)
    failed = {name.rsplit("/", 2)[0] for name, r in records.items() if not r["passed"]}
    assert failed == {"B1/default"}


def test_missing_group_fails(stub, tmp_path):
    # a writer that drops a table leaves a group out, which STA would read as no sigma
    project, cell, model = stub("inv_1", left_out=["A/none/rise_transition"])
    records, missing = lvf.judge_point(project, cell, POINT, model, tmp_path)
    assert sorted(missing) == ["A/default ocv_sigma_rise_transition early",
                               "A/default ocv_sigma_rise_transition late"]
    assert len(records) == 6


def test_a_sample_short_fails(stub, tmp_path, monkeypatch):
    project, cell, model = stub("inv_1")
    short = {k: {t: v[:3] for t, v in tables.items()} for k, tables in stacked(cell, [ROWS, COLUMNS]).items()}
    monkeypatch.setattr(project, "sampled", lambda c, p: (None, short, None))
    with pytest.raises(Exception, match="3 samples where 4"):
        lvf.judge_point(project, cell, POINT, model, tmp_path)
