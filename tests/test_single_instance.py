import copy
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import REPO
from pavtfit import deck, flow, measure
from pavtfit.cells import Arc, State
from pavtfit.deck import Point
from pavtfit.samples import Sampling

CELL = "sky130_fd_sc_hd__a21oi_1"
BOUND_SHARE, BOUND_PS = 5e-3, 0.1


@pytest.fixture(scope="module")
def sampling(config, tmp_path_factory):
    root = tmp_path_factory.mktemp("a21oi")
    proc = subprocess.run([shutil.which("signoff"), "extract", "signoff/pavtfit-library.toml", CELL,
                           "--to", str(root / "build" / "extracted"), "--out", str(root / "signoff"),
                           "-j", "1"], cwd=REPO, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    local = copy.deepcopy(config)
    local["sigma"]["samples"] = 2
    return Sampling(flow.Project(local, root=root))


def sample_deck(sampling, point=Point(1.80, 25.0), k=1):
    cell = sampling.project.cells(["a21oi_1"])[0]
    return cell, sampling.jobs(cell, point)[k].deck


# DECK FORM
def test_one_instance_holds_every_pair(sampling):
    cell, text = sample_deck(sampling)
    lines = text.splitlines()
    slews, loads = sampling.project.grid(cell)
    pairs = sampling.pairs(cell)
    assert sampling.single_instance(cell) and len(pairs) == 5
    assert [line.split()[0] for line in lines if line.startswith("x")] == ["x_cell"]
    assert sorted(line.split()[0] for line in lines if line.startswith("v_")) == ["v_a1", "v_a2", "v_b1"]
    assert sum(line.startswith("tran ") for line in lines) == len(pairs) * len(slews) * len(loads)
    assert sum(line.startswith("alter @v_") for line in lines) == len(pairs) * len(slews) * 3
    assert ".param MC_MM_SWITCH=1 " in text and "seed=1" in text
    assert not re.search(r"^x\S*\s.*\bm\s*=", text, flags=re.M | re.I)


def test_one_arc_cells_keep_the_nominal_form(sampling):
    # nand2_1 has no side states, so each of its arcs keeps an instance of its own
    cell = sampling.project.cells(["nand2_1"])[0]
    assert not sampling.single_instance(cell)
    assert sampling.single_instance(sampling.project.cells(["mux2_1"])[0])


def test_state_must_set_every_side_input(sampling):
    project = sampling.project
    cell = project.cells(["a21oi_1"])[0]
    short = Arc("B1", "negative_unate", (State((("A1", 0),)),))
    with pytest.raises(ValueError, match="every side input"):
        deck.render_single(cell, Point(1.8, 25.0), ([0.1], [0.001]), project.netlist(cell),
                           project.header, project.config, [(short, short.states[0])])


# SIDE LEVELS READ BACK
def side_values(cell, arc, state, grid, vdd, wrong=None, drop=None):
    values = {}
    for i in range(len(grid[0])):
        for j in range(len(grid[1])):
            name = deck.entry_name(arc, state, i, j)
            for pin, level in state.levels:
                values[f"side_{pin.lower()}_{name}"] = level * vdd
    if wrong:
        values[wrong] = vdd - values[wrong]
    if drop:
        del values[drop]
    return values


@pytest.mark.parametrize("fault", [None, "wrong", "missing"])
def test_side_levels(fault):
    cell = flow.find_cell("a21oi_1")
    arc = cell.arcs[2]
    state = arc.states[1]
    grid = [0.1, 0.5], [0.001, 0.01]
    point = Point(1.5, 25.0)
    last = f"side_a2_{deck.entry_name(arc, state, 1, 1)}"
    values = side_values(cell, arc, state, grid, point.vdd, wrong=last if fault == "wrong" else None,
                         drop=last if fault == "missing" else None)
    if fault is None:
        measure.check_side_levels(values, cell, arc, state, grid, point)
        return
    with pytest.raises(measure.MeasureError, match="A2|side_a2"):
        measure.check_side_levels(values, cell, arc, state, grid, point)


# AGAINST THE NOMINAL DECKS
@pytest.mark.build
@pytest.mark.parametrize("vdd, temp", [(1.20, -40.0), (1.95, 125.0)])
def test_single_instance_agrees_with_one_pair_decks(vdd, temp, simulate):
    # the mismatch-free single-instance deck against the stored nominal runs, one deck a pair
    project = flow.Project(flow.load_config(REPO / "pavtfit.toml"), root=REPO)
    sampling = Sampling(project)
    cell = project.cells(["a21oi_1"])[0]
    point = Point(vdd, temp)
    nominal, _ = project.measured(cell, point)
    result = simulate(sampling.jobs(cell, point)[0].deck)
    assert result["ok"], result["missing"][:5] + result["errors"]

    grid = project.grid(cell)
    worst = 0.0
    for arc, state in sampling.pairs(cell):
        measure.check_side_levels(result["values"], cell, arc, state, grid, point)
        single = measure.entry_tables(result["values"], cell, arc, state, point, grid, project.header,
                                      project.config["simulation"])
        for table in measure.TABLES:
            direct = nominal[flow.arc_key(arc, state)][table]
            bound = np.maximum(BOUND_SHARE * np.abs(direct), BOUND_PS * 1e-3)
            worst = max(worst, float((np.abs(single[table] - direct) / bound).max()))
    assert worst <= 1.0, f"{worst:.2f} of 0.5% or 0.1 ps"


# HISTORY OF AN INTERNAL NODE
@pytest.mark.xfail(strict=True, reason="listed miss (plan:internal_settle): the node between the "
                   "A1 and B1 pfets still discharges after the output has settled, so A1 cell_rise "
                   "at 1.5 ns and 0.5 fF moves 0.9% between 100 ns and 400 ns windows")
def test_window_long_enough_for_internal_nodes(sampling, simulate):
    project = sampling.project
    cell = project.cells(["a21oi_1"])[0]
    arc = cell.arcs[0]
    point, grid = Point(1.20, 125.0), ([1.5], [0.0005])
    tables = {}
    for half in (100.0, 400.0):
        config = copy.deepcopy(project.config)
        config["simulation"]["half_window_ns"] = half
        result = simulate(deck.render(cell, point, grid, project.netlist(cell), project.header, config,
                                      [(arc, arc.states[0])]))
        assert result["ok"], result["missing"][:5] + result["errors"]
        tables[half] = measure.entry_tables(result["values"], cell, arc, arc.states[0], point, grid,
                                            project.header, config["simulation"])
    for table in ("cell_rise", "rise_transition"):
        short, long = tables[100.0][table][0, 0], tables[400.0][table][0, 0]
        assert abs(short - long) <= max(BOUND_SHARE * abs(long), BOUND_PS * 1e-3), \
            f"{table}: {short * 1e3:.2f} ps at 100 ns, {long * 1e3:.2f} ps at 400 ns"
