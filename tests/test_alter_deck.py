import re

import pytest

from pavtfit import cells, deck, measure
from pavtfit.deck import Point
from pavtfit.measure import TABLES

POINT = Point(1.80, 25.0)


@pytest.fixture(scope="module")
def corner_grid(bench):
    slews, loads = bench.kit_grid
    return [slews[1], slews[-2]], [loads[1], loads[-2]]


def run(bench, simulate, text, grid):
    result = simulate(text)
    assert result["ok"], result["missing"][:5] + result["errors"]
    return bench.tables(result["values"], POINT, *grid)


# STEPPED AGAINST SINGLE DECKS
def test_steps_match_decks_of_one_entry(bench, simulate, corner_grid):
    # each entry of the stepped deck must see its own ramp and load and nothing of the entry before
    slews, loads = corner_grid
    stepped = run(bench, simulate, bench.deck(POINT, slews, loads), corner_grid)
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            single = run(bench, simulate, bench.deck(POINT, [slew], [load]), ([slew], [load]))
            for table in TABLES:
                assert stepped[table][i, j] == pytest.approx(single[table][0, 0], rel=1e-6, abs=1e-9), \
                    f"{table} at slew {slew} ns, load {load} pF"


def test_one_transient_per_entry(bench, corner_grid):
    text = bench.deck(POINT, *corner_grid)
    lines = text.splitlines()
    assert sum(line.startswith("tran ") for line in lines) == 4
    assert sum(line.startswith("destroy all") for line in lines) == 4
    assert sum(line.startswith("alter @va_") for line in lines) == 2
    assert sum(line.startswith("alter cl_") for line in lines) == 4
    assert not re.search(r"^x\S*\s.*\bm\s*=", text, flags=re.M | re.I), "an m= on a subcircuit instance"


def test_one_job_per_arc_and_state(project):
    cell = project.cells(["inv_1"])[0]
    slews, loads = project.grid(cell)
    jobs = project.jobs(cell, POINT)
    assert len(jobs) == 1
    assert jobs[0].meta["arc"] == "A/none" and "row" not in jobs[0].meta
    assert sum(line.startswith("tran ") for line in jobs[0].deck.splitlines()) == len(slews) * len(loads)


def test_several_pairs_in_one_deck(bench):
    # the three B1 states of a21oi_1 in one deck, as a statistical sample holds them
    cell = cells.cell("a21oi_1")
    arc = cell.arcs[2]
    pairs = [(arc, state) for state in arc.states]
    netlist = f".subckt {cell.full_name} A1 A2 B1 VGND VNB VPB VPWR Y\n.ends"
    grid = [0.1, 0.5, 1.0], [0.001, 0.01]
    project = bench.project
    text = deck.render(cell, POINT, grid, netlist, project.header, project.config, pairs, sample=3, seed=7)
    lines = text.splitlines()

    assert sum(line.startswith("tran ") for line in lines) == 6
    for state in arc.states:
        name = deck.instance_name(arc, state)
        assert sum(line.startswith(f"x_{name} ") for line in lines) == 1
        assert sum(line.startswith(f"alter cl_{name} ") for line in lines) == 6
        for i in range(3):
            for j in range(2):
                assert f"meas tran rdelay_{deck.entry_name(arc, state, i, j)} " in text
    charges = [line.split()[2] for line in lines if line.startswith("meas tran q")]
    assert charges == [f"q{k}_{deck.instance_name(arc, state)}_1_0" for state in arc.states for k in range(3)]
    assert sum(line.startswith("fq_") for line in lines) == 3
    assert "seed=7" in text and ".param MC_MM_SWITCH=1 " in text

    with pytest.raises(ValueError, match="twice"):
        deck.render(cell, POINT, grid, netlist, project.header, project.config, pairs + pairs[:1])


# A FAILED TRANSIENT
def test_failed_transient_leaves_its_entry_missing(bench, simulate, corner_grid):
    # ngspice refuses a negative stop time and goes on with the next lines. The entry's measures
    # must then be missing, not read from the waveforms of the entry before.
    slews, loads = corner_grid
    lines = bench.deck(POINT, slews, loads).splitlines()
    third = [k for k, line in enumerate(lines) if line.startswith("tran ")][2]
    lines[third] = re.sub(r"^tran (\S+) (\S+)", r"tran \1 -\2", lines[third])
    result = simulate("\n".join(lines) + "\n")

    assert result["ok"] is False
    lost = {"_".join(name.rsplit("_", 2)[1:]) for name in result["missing"]}
    assert lost == {"1_0"}, result["missing"]
    assert any("TSTOP" in line for line in result["errors"])
    for name in ("rdelay_a_none_0_1", "fslew_a_none_1_1", "rend_a_none_1_1"):
        assert name in result["values"]


# A REFUSED ALTER
@pytest.mark.parametrize("target", ["alter cl_", "alter @va_"])
def test_refused_alter_fails_the_run(bench, simulate, corner_grid, target):
    # ngspice answers an alter of an unknown device with an error line and simulates the entry
    # before again; the run must fail, and the read-back must not pass that entry either
    slews, loads = corner_grid
    lines = bench.deck(POINT, slews, loads).splitlines()
    last = [k for k, line in enumerate(lines) if line.startswith(target)][-1]
    lines[last] = lines[last].replace("_a_none", "_nothing", 1)
    result = simulate("\n".join(lines) + "\n")

    assert result["ok"] is False
    assert result["errors"], "no error line was kept"
    with pytest.raises(measure.MeasureError, match="input slew|load"):
        bench.tables(result["values"], POINT, slews, loads)


def test_problem_lines():
    log = "\n".join(["Note: no compatibility mode selected", "Warning: singular matrix",
                     "Error: no such device", "doAnalyses: TRAN:  Timestep too small",
                     "tran simulation(s) aborted", "fdelay_a = 1e-11"])
    assert measure.problems(log) == log.splitlines()[1:5]
    assert measure.problems("fdelay_a = 1e-11\nerrors_x = 2") == []
