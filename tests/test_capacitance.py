import copy
import dataclasses
import itertools
import math

import pytest

from conftest import REPO, extract_cells, synthetic_values, write_result
from pavtfit import capacitance, cells, deck, flow, kit, measure
from pavtfit.deck import Point
from pavtfit.errors import RunFailed
from pavtfit.measure import MeasureError

POINT = Point(1.80, 25.0)
GRID = [0.01, 0.1, 0.5], [0.001, 0.01]
ROW = deck.capacitance_row(GRID[0])
OTHER = (0.002, 0.002)  # pF, every run not named in a case

MUX = cells.cell("mux2_1")
A21OI = cells.cell("a21oi_1")
S_POSITIVE, S_NEGATIVE = (arc for arc in MUX.arcs if arc.pin == "S")
B1 = A21OI.arcs[2]

# mux2_1 S at 1.80 V and 25 C on the middle slew row (0.186 ns) and 0.5 fF, rise and fall in pF
S_A00A11 = (0.0041227, 0.0041170)
S_A01A10 = (0.0033894, 0.0033780)
S_MIDDLE = ((0.0041227 + 0.0033894) / 2, (0.0041170 + 0.0033780) / 2)


@pytest.fixture(scope="module")
def header(config):
    return kit.read_header(config["kit"], config["header_corner"])


def stub(cell):
    return f".subckt {cell.full_name} {' '.join(cell.ports())}\n.ends"


def key(arc, state=None):
    return flow.arc_key(arc, state or arc.states[0])


def charges(cell, caps):
    """Charge measures by arc key, each run's pin at caps[key] (rise, fall) in pF or else at OTHER."""
    values = {}
    for arc in cell.arcs:
        for state in arc.states:
            rise, fall = caps.get(key(arc, state), OTHER)
            name = deck.entry_name(arc, state, ROW, 0)

            # the integrator starts off zero and gives the charge back on the falling edge
            q0 = 0.05
            q1 = q0 + rise * POINT.vdd
            values[key(arc, state)] = {f"q0_{name}": q0, f"q1_{name}": q1, f"q2_{name}": q1 - fall * POINT.vdd}
    return values


# MIDDLE OF THE STATES PER EDGE
@pytest.mark.parametrize("positive, negative", [
    (S_A00A11, S_A01A10), (S_A01A10, S_A00A11),
    ((S_A00A11[0], S_A01A10[1]), (S_A01A10[0], S_A00A11[1])),
    ((S_A01A10[0], S_A00A11[1]), (S_A00A11[0], S_A01A10[1]))])
def test_mux2_1_s_over_its_two_arcs(positive, negative):
    values = charges(MUX, {key(S_POSITIVE): positive, key(S_NEGATIVE): negative})
    caps = capacitance.written(values, MUX, GRID, POINT)
    assert caps["S"] == pytest.approx(S_MIDDLE, rel=1e-9)
    assert caps["A0"] == pytest.approx(OTHER, rel=1e-9) and caps["A1"] == pytest.approx(OTHER, rel=1e-9)
    assert list(caps) == list(MUX.inputs)


@pytest.mark.parametrize("order", list(itertools.permutations([(0.0020, 0.0015), (0.0018, 0.0022),
                                                               (0.0016, 0.0017)])))
def test_a21oi_1_b1_over_its_side_states(order):
    values = charges(A21OI, {key(B1, state): pair for state, pair in zip(B1.states, order)})
    caps = capacitance.written(values, A21OI, GRID, POINT)
    # the middle of the least and largest, whichever state holds the one between
    assert caps["B1"] == pytest.approx((0.0018, 0.00185), rel=1e-9)
    assert caps["A1"] == pytest.approx(OTHER, rel=1e-9)


def test_mux2_1_a0_over_its_side_states():
    first, second = MUX.arcs[0].states
    for pairs in (((0.0031, 0.0024), (0.0027, 0.0029)), ((0.0027, 0.0029), (0.0031, 0.0024))):
        values = charges(MUX, {key(MUX.arcs[0], first): pairs[0], key(MUX.arcs[0], second): pairs[1]})
        assert capacitance.written(values, MUX, GRID, POINT)["A0"] == pytest.approx((0.0029, 0.00265), rel=1e-9)


# MISSING OR GARBLED MEASURES
SECOND_STATES = [(A21OI, B1, B1.states[1]), (A21OI, B1, B1.states[2]),
                 (MUX, S_NEGATIVE, S_NEGATIVE.states[0]), (MUX, MUX.arcs[0], MUX.arcs[0].states[1])]


@pytest.mark.parametrize("cell, arc, state", SECOND_STATES)
@pytest.mark.parametrize("tag", ["q0", "q1", "q2"])
def test_missing_charge_measure_fails(cell, arc, state, tag):
    values = charges(cell, {})
    del values[key(arc, state)][f"{tag}_{deck.entry_name(arc, state, ROW, 0)}"]
    with pytest.raises(MeasureError, match=f"^{cell.name} {arc.pin} {state.tag}: charge measure '{tag}_"):
        capacitance.written(values, cell, GRID, POINT)


@pytest.mark.parametrize("cell, arc, state", SECOND_STATES)
def test_missing_run_fails(cell, arc, state):
    values = charges(cell, {})
    del values[key(arc, state)]
    with pytest.raises(MeasureError, match=f"^{cell.name} {arc.pin} {state.tag}: no measures"):
        capacitance.written(values, cell, GRID, POINT)


@pytest.mark.parametrize("tag", ["q1", "q2"])
@pytest.mark.parametrize("garbled", [math.nan, math.inf, -math.inf])
def test_garbled_charge_fails(tag, garbled):
    values = charges(MUX, {})
    values[key(S_NEGATIVE)][f"{tag}_{deck.entry_name(S_NEGATIVE, S_NEGATIVE.states[0], ROW, 0)}"] = garbled
    with pytest.raises(MeasureError, match="^mux2_1 S a01a10: (rise|fall) capacitance"):
        capacitance.written(values, MUX, GRID, POINT)


@pytest.mark.parametrize("pair, passes", [((1e-9, 0.002), True), ((0.0, 0.002), False),
                                          ((0.002, 1e-9), True), ((0.002, 0.0), False)])
def test_capacitance_must_be_positive(pair, passes):
    values = charges(A21OI, {key(B1, B1.states[1]): pair})
    if passes:
        middle = tuple((least + other) / 2 for least, other in zip(pair, OTHER))
        assert capacitance.written(values, A21OI, GRID, POINT)["B1"] == pytest.approx(middle, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="^a21oi_1 B1 a10a21: (rise|fall) capacitance 0 pF"):
            capacitance.written(values, A21OI, GRID, POINT)


def test_pin_without_an_arc_fails():
    nand = cells.cell("nand2_1")
    half = dataclasses.replace(nand, arcs=nand.arcs[:1])
    with pytest.raises(MeasureError, match="^nand2_1 B: no arc"):
        capacitance.written(charges(half, {}), half, GRID, POINT)


# PROJECT
def test_measured_writes_the_middle_of_the_states(config, tmp_path, monkeypatch):
    # a21oi_1, because S of mux2_1 is then written from its reference lines (test_reference_line.py)
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    (extracted / f"{A21OI.full_name}.spice").write_text(stub(A21OI) + "\n")
    project = flow.Project(copy.deepcopy(config), root=tmp_path)
    monkeypatch.setattr(project, "grid", lambda cell: GRID)

    pairs = [(0.0020, 0.0015), (0.0018, 0.0022), (0.0016, 0.0017)]
    measured = charges(A21OI, {key(B1, state): pair for state, pair in zip(B1.states, pairs)})
    jobs = project.jobs(A21OI, POINT)
    for job in jobs:
        write_result(project, job, dict(synthetic_values(project, A21OI, POINT, job), **measured[job.meta["arc"]]))
    _, caps = project.measured(A21OI, POINT)
    assert caps["B1"] == pytest.approx((0.0018, 0.00185), rel=1e-9)

    # a run stored without its charge fails the point, with the state named
    state = B1.states[2]
    job, = [job for job in jobs if job.meta["arc"] == key(B1, state)]
    values = synthetic_values(project, A21OI, POINT, job)
    del values[f"q2_{deck.entry_name(B1, state, ROW, 0)}"]
    write_result(project, job, values)
    with pytest.raises(RunFailed, match=f"a21oi_1 tt_025C_1v80: a21oi_1 B1 {state.tag}: charge measure 'q2_"):
        project.measured(A21OI, POINT)


# DECKS
@pytest.mark.parametrize("cell, pin, count", [(A21OI, "B1", 3), (MUX, "S", 2), (MUX, "A0", 2)])
def test_every_state_deck_measures_its_charge(config, header, cell, pin, count):
    pairs = [(arc, state) for arc in cell.arcs if arc.pin == pin for state in arc.states]
    assert len(pairs) == count
    for arc, state in pairs:
        text = deck.render(cell, POINT, GRID, stub(cell), header, config, [(arc, state)])
        instance = deck.instance_name(arc, state)
        lines = text.splitlines()
        assert f"fq_{instance} 0 q_{instance} va_{instance} 1" in lines
        assert f"cq_{instance} q_{instance} 0 1p" in lines
        names = [name for name in measure.expected_names(text) if name.startswith("q")]
        assert names == [f"q{k}_{deck.entry_name(arc, state, ROW, 0)}" for k in range(3)]

        # what the deck measures is what the reader takes
        values = {name: float(k) for k, name in enumerate(names)}
        assert measure.pin_capacitance(values, cell, arc, state, GRID, POINT) == \
            pytest.approx((1 / POINT.vdd, 1 / POINT.vdd), rel=1e-12)


@pytest.fixture(scope="module")
def mux_netlist(tmp_path_factory):
    root = extract_cells(tmp_path_factory.mktemp("mux2_1"), [MUX.full_name])
    return (root / "build" / "extracted" / f"{MUX.full_name}.spice").read_text()


def test_mux2_1_in_ngspice(config, header, simulate, mux_netlist):
    # At 1.80 V and 25 C, on the kit's middle slew (0.122 ns) and first load, S drew 4.123 and
    # 4.117 fF with A0 = 0, A1 = 1, and 3.389 and 3.377 fF with A0 = 1, A1 = 0 (22% less).
    slews, loads = kit.cell_axes(config["kit"], config["header_corner"], MUX.full_name)
    grid = [slews[deck.capacitance_row(slews)]], [loads[0]]
    pairs = [(arc, state) for arc in MUX.arcs for state in arc.states]
    result = simulate(deck.render(MUX, POINT, grid, mux_netlist, header, config, pairs))
    assert result["ok"], result["missing"][:5] + result["errors"]

    by_state = {key(arc, state): measure.pin_capacitance(result["values"], MUX, arc, state, grid, POINT)
                for arc, state in pairs}
    positive, negative = by_state[key(S_POSITIVE)], by_state[key(S_NEGATIVE)]
    assert all(high > 1.15 * low for high, low in zip(positive, negative)), (positive, negative)
    caps = capacitance.written({name: result["values"] for name in by_state}, MUX, grid, POINT)
    assert caps["S"] == pytest.approx(((positive[0] + negative[0]) / 2, (positive[1] + negative[1]) / 2), rel=1e-12)
    for pin in ("A0", "A1"):
        states = [pair for name, pair in by_state.items() if name.startswith(f"{pin}/")]
        assert len(states) == 2
        assert caps[pin] == pytest.approx(((states[0][0] + states[1][0]) / 2, (states[0][1] + states[1][1]) / 2),
                                          rel=1e-12)
