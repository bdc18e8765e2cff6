import copy

import numpy as np
import pytest

from conftest import REPO, write_result
from pavtfit import cells, configuration, flow, liberty, mapping, path_sta, paths, reference_line
from pavtfit.checks import CheckError
from pavtfit.deck import Point
from pavtfit.errors import FlowError
from pavtfit.lookup import bilinear
from pavtfit.reference_line import LineError, balance

LIBRARY = REPO / "lib" / "library" / "pavtfit_sky130hd__tt_025C_1v80.lib"
POINT = Point(1.80, 25.0)
MUX, INVERTER = cells.cell("mux2_1"), cells.cell("inv_1")
S_POSITIVE, S_NEGATIVE = (arc for arc in MUX.arcs if arc.pin == "S")


def without(config, section):
    out = copy.deepcopy(config)
    out.pop(section, None)
    return out


# CONFIGURATION
def test_library_writes_mux2_1_s_from_its_lines(config):
    assert reference_line.fanout(config) == {("mux2_1", "S"): [12, 24, 47]}
    assert reference_line.line_pins(config, MUX) == ["S"]
    for name in ("inv_1", "inv_4", "nand2_1", "nor2_1", "a21oi_1"):
        assert reference_line.line_pins(config, cells.cell(name)) == []
    assert reference_line.driver(config) == INVERTER


@pytest.mark.parametrize("entry, message", [
    ("nokit_cell/S", "nokit_cell, which is not one of our cells"),
    ("mux2_1/A0", "mux2_1/A0, which is not a pin with arcs of both senses"),
    ("a21oi_1/B1", "a21oi_1/B1, which is not a pin with arcs of both senses"),
    ("mux2_1/Z", "mux2_1/Z, which is not a pin with arcs of both senses")])
def test_fanout_entry_of_another_pin_fails(config, entry, message):
    changed = copy.deepcopy(config)
    changed["capacitance"]["fanout"] = {entry: [47]}
    with pytest.raises(FlowError, match=message):
        reference_line.fanout(changed)


def test_pin_of_both_senses_without_a_line_fails(config):
    with pytest.raises(FlowError, match="mux2_1 S has arcs of both senses and no capacitance.fanout entry"):
        reference_line.line_pins(without(config, "capacitance"), MUX)
    assert reference_line.line_pins(without(config, "capacitance"), INVERTER) == []


@pytest.mark.parametrize("name", ["nand2_1", "mux2_1", "a21oi_1"])
def test_driver_must_be_a_one_arc_inverter(config, name):
    changed = copy.deepcopy(config)
    changed["capacitance"]["driver"] = name
    with pytest.raises(FlowError, match=f"capacitance.driver {name} is not a one-arc inverting cell"):
        reference_line.driver(changed)


@pytest.mark.parametrize("fanout", [{"mux2_1/S": [0]}, {"mux2_1/S": [4.5]}, {"mux2_1/S": 47}, {"mux2_1/S": []},
                                    {"mux2_1/S": [24, 12]}, {"mux2_1/S": [12, 12]}, {"mux2_1S": [47]},
                                    {"mux2_1/S/x": [47]}, {}])
def test_garbled_fanout_in_the_configuration_fails(config, fanout):
    changed = copy.deepcopy(config)
    changed["capacitance"]["fanout"] = fanout
    with pytest.raises(FlowError, match="capacitance.fanout is .*, not a table"):
        configuration.check(changed, "pavtfit.toml")


# LINE
def test_line_is_the_driver_into_count_instances():
    circuit = reference_line.netlist(MUX, "S", 5, INVERTER)
    assert [i.cell for i in circuit.instances] == [INVERTER.full_name] + [MUX.full_name] * 5
    assert all(i.pins["S"] == "line" for i in circuit.instances[1:])
    grid = ([0.01, 0.1, 1.5], [0.0005, 0.01])
    for arc, inverting in ((S_POSITIVE, False), (S_NEGATIVE, True)):
        state, = arc.states
        line = reference_line.setting(MUX, state, grid, grid)
        assert line["input_transition_ns"] == 0.1 and line["load_pf"] == 0.0005
        assert line["vector"] == {pin.lower(): level for pin, level in state.levels}
        stages = paths.trace(circuit, line)
        assert [(s.instance, s.pin, s.inverting) for s in stages] == [("driver", "A", True), ("c0", "S", inverting)]
        assert stages[1].state == state


# LOOKUP
# corners and entries all differ, and the table is not bilinear, so each interval gives its own plane
AXIS_1, AXIS_2 = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
TABLE = np.array([[1.0, 3.0, 4.0], [2.0, 7.0, 11.0], [6.0, 5.0, 13.0]])


def by_hand(i, j, x, y):
    u = (x - AXIS_1[i]) / (AXIS_1[i + 1] - AXIS_1[i])
    v = (y - AXIS_2[j]) / (AXIS_2[j + 1] - AXIS_2[j])
    return ((1 - u) * (1 - v) * TABLE[i, j] + u * (1 - v) * TABLE[i + 1, j]
            + (1 - u) * v * TABLE[i, j + 1] + u * v * TABLE[i + 1, j + 1])


@pytest.mark.parametrize("x, y, i, j", [
    (1.5, 15.0, 0, 0), (3.0, 30.0, 1, 1), (1.25, 35.0, 0, 1), (3.5, 12.0, 1, 0),   # off the grid
    (5.0, 30.0, 1, 1), (3.0, 50.0, 1, 1), (6.0, 60.0, 1, 1),                      # past the last entry
    (0.5, 15.0, 0, 0), (1.5, 5.0, 0, 0)])                                         # before the first
def test_lookup_goes_on_along_the_outer_interval(x, y, i, j):
    assert bilinear(AXIS_1, AXIS_2, TABLE, x, y, extrapolate=True) == pytest.approx(by_hand(i, j, x, y), rel=1e-12)
    inside = AXIS_1[0] <= x <= AXIS_1[-1] and AXIS_2[0] <= y <= AXIS_2[-1]
    if inside:
        assert bilinear(AXIS_1, AXIS_2, TABLE, x, y) == pytest.approx(by_hand(i, j, x, y), rel=1e-12)
    else:
        with pytest.raises(CheckError, match="lies outside the table"):
            bilinear(AXIS_1, AXIS_2, TABLE, x, y)


@pytest.mark.parametrize("x, y", [(np.nan, 15.0), (1.5, np.inf)])
def test_lookup_of_a_garbled_point_fails(x, y):
    with pytest.raises(CheckError, match="is not a finite point"):
        bilinear(AXIS_1, AXIS_2, TABLE, x, y, extrapolate=True)


# BALANCE
def ratio_errors(directs):
    return lambda c: [c / d - 1 for d in directs]


@pytest.mark.parametrize("directs", [(3.6, 4.0), (4.0, 3.6), (3.8, 3.6, 4.0)])
def test_balance_splits_the_largest_errors(directs):
    # c/d1 - 1 = 1 - c/d2 at c = 2 d1 d2 / (d1 + d2), whatever the order or a state between
    low, high = min(directs), max(directs)
    best = 2 * low * high / (low + high)
    value, worst = balance(ratio_errors(directs), low, high)
    step = (1.5 * high - 0.5 * low) / (reference_line.STEPS - 1)
    assert abs(value - best) <= step
    assert worst == pytest.approx((high - low) / (high + low), abs=step / low)


@pytest.mark.parametrize("share, passes", [(0.101, False), (0.099, True)])
def test_balance_past_the_path_bound_fails(share, passes):
    low = 3.0
    high = low * (1 + share) / (1 - share)
    if passes:
        assert balance(ratio_errors((low, high)), low, high)[1] <= 0.1
    else:
        with pytest.raises(LineError, match="past the bound of 10%"):
            balance(ratio_errors((low, high)), low, high)


@pytest.mark.parametrize("direct", [0.2, 60.0])
def test_balance_at_the_end_of_the_span_fails(direct):
    with pytest.raises(LineError, match="lies at the end of the span"):
        balance(ratio_errors((direct,)), 3.0, 4.0, bound_pct=1e6)


@pytest.mark.parametrize("garbled", [np.nan, np.inf, None])
def test_balance_with_a_garbled_error_fails(garbled):
    with pytest.raises(LineError, match="missing or not finite"):
        balance(lambda c: [c / 3.6 - 1, garbled], 3.6, 4.0)
    with pytest.raises(LineError, match="missing or not finite"):
        balance(lambda c: [], 3.6, 4.0)


# RULE ON MADE-UP TABLES
SLOPE = {"rise": 7.5, "fall": 3.0}             # driver delay in ns per pF, rise and fall apart
CELL = {"cell_rise": 0.35, "cell_fall": 0.20}  # the mux's own delay in ns, flat
FLIP = {"rise": "fall", "fall": "rise"}


def made_up(project, directs, reverse):
    """Driver tables linear in load, flat mux tables and made-up line delays by (pin edge, arc)."""
    loads = [0.0005, 0.01, 0.18]
    grid = ([0.01, 0.1, 1.5], loads)
    project.grid = lambda cell: grid
    driver = {f"cell_{edge}": np.outer(np.ones(3), np.array(loads) * SLOPE[edge]) for edge in SLOPE}
    driver.update({f"{edge}_transition": np.full((3, 3), 1.0) for edge in SLOPE})
    project.measured = lambda cell, point: ({"A/none": driver}, {})
    tables = {flow.arc_key(arc, arc.states[0]): {name: np.full((3, 3), value) for name, value in CELL.items()}
              for arc in (S_POSITIVE, S_NEGATIVE)}
    runs = {}
    for (count, edge, arc), ns in (reversed(directs.items()) if reverse else directs.items()):
        state, = arc.states
        runs[("S", count, edge, state.tag)] = (arc, state, reference_line.setting(MUX, state, grid, grid), ns)
    return tables, runs


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("rise, fall", [((1.62, 1.45), (0.80, 0.86)), ((1.55, 1.42), (0.78, 0.88))])
def test_balanced_takes_each_edge_from_its_own_lines(config, tmp_path, monkeypatch, rise, fall, reverse):
    project = flow.Project(copy.deepcopy(config), root=tmp_path)
    # lines of 47 and 24 pins
    directs = {(47, "rise", S_POSITIVE): rise[0], (47, "rise", S_NEGATIVE): rise[1],
               (47, "fall", S_POSITIVE): fall[0], (47, "fall", S_NEGATIVE): fall[1],
               (24, "rise", S_POSITIVE): 0.99, (24, "rise", S_NEGATIVE): 0.84,
               (24, "fall", S_POSITIVE): 0.455, (24, "fall", S_NEGATIVE): 0.60}
    tables, runs = made_up(project, directs, reverse)
    monkeypatch.setattr(reference_line, "direct", lambda project, cell, point: runs)
    charges = {"S": [(0.0041, 0.0041), (0.0034, 0.0034)]}
    caps = reference_line.balanced(project, MUX, POINT, tables, charges)

    # by hand: the rise lines take the driver's rise slope and, behind the sense of S, the mux's
    # own rise (01) or fall (10); a swapped edge or sense moves the best c by far more than a step
    wire = reference_line.WIRE_FF * 1e-3
    for column, edge in enumerate(("rise", "fall")):
        lines = {(count, arc): ns for (count, e, arc), ns in directs.items() if e == edge}

        def errors(c):
            return [(SLOPE[edge] * (count * c + wire) + CELL["cell_" + (edge if arc.sense == "positive_unate"
                                                                         else FLIP[edge])]) / ns - 1
                    for (count, arc), ns in lines.items()]
        values = np.linspace(0.5 * 0.0034, 1.5 * 0.0041, reference_line.STEPS)
        best = values[int(np.argmin([max(abs(e) for e in errors(c)) for c in values]))]
        assert caps["S"][column] == pytest.approx(best, abs=1e-12)
        swapped = [(SLOPE[FLIP[edge]] * (count * best + wire) + CELL[f"cell_{edge}"]) / ns - 1
                   for (count, _), ns in lines.items()]
        assert max(abs(e) for e in swapped) > max(abs(e) for e in errors(best)) + 0.01


def test_missing_or_failed_line_run_fails(config, tmp_path):
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True)
    for cell in (MUX, INVERTER):
        (extracted / f"{cell.full_name}.spice").write_text(
            f".subckt {cell.full_name} {' '.join(cell.ports())}\n.ends\n")
    project = flow.Project(copy.deepcopy(config), root=tmp_path)
    with pytest.raises(LineError, match="mux2_1 S a00a11 reference line of 12: no ngspice run stored"):
        reference_line.direct(project, MUX, POINT)

    # a run that ngspice failed has no delay
    for job in reference_line.jobs(project, MUX, POINT):
        write_result(project, job, {}, ok=False, missing=["d1_x0"])
    with pytest.raises(LineError, match="reference line of 12: ngspice gave no crossing"):
        reference_line.direct(project, MUX, POINT)

    # a crossing that is not a time fails too
    for job in reference_line.jobs(project, MUX, POINT):
        write_result(project, job, {"d1_line": 1e-9, "d1_x0": float("nan"), "end1": 0.0,
                                    "d2_line": 1e-9, "d2_x0": 2e-9, "end2": 1.8})
    with pytest.raises(LineError, match="gives no crossing of x0"):
        reference_line.direct(project, MUX, POINT)


# SECOND CALCULATION
def s_changed(text, rise, fall):
    start = text.index('cell ("sky130_fd_sc_hd__mux2_1")')
    pin = text.index('pin ("S")', start)
    end = text.index("}", pin)
    block = text[pin:end]
    for name, value in (("capacitance", (rise + fall) / 2), ("rise_capacitance", rise), ("fall_capacitance", fall)):
        line = next(row for row in block.splitlines() if row.strip().startswith(f"{name} :"))
        block = block.replace(line, f"{line.split(':')[0]}: {value:.9g};")
    return text[:pin] + block + text[end:]


def tables_of(timing):
    grid = (list(timing["tables"]["cell_rise"]["index_1"]), list(timing["tables"]["cell_rise"]["index_2"]))
    return {name: table["values"] for name, table in timing["tables"].items()}, grid


@pytest.mark.parametrize("rise, fall", [(None, None), (0.003, 0.006)])
def test_prediction_is_opensta_path_delay(tmp_path, rise, fall):
    """The rule's path delay from the tables against OpenSTA's on the 47-pin lines, on the committed
    library and on a copy with S at 3 fF rising and 6 fF falling (the net then lies past inv_1's axis)."""
    library = tmp_path / "lib.lib"
    text = LIBRARY.read_text()
    library.write_text(text if rise is None else s_changed(text, rise, fall))
    read = liberty.read_lvf(library)
    caps = {}
    for row in library.read_text().split('pin ("S")', 1)[1].splitlines()[:6]:
        if "_capacitance" in row:
            caps[row.split()[0].split("_")[0]] = float(row.split(":")[1].strip(" ;"))
    if rise is not None:
        assert caps == {"rise": rise, "fall": fall}
    driver, driver_grid = tables_of(read[INVERTER.full_name][0])
    whens = {t["when"]: t for t in read[MUX.full_name] if t["related_pin"] == "S" and t["when"]}

    design = paths.files(name="select_line47")
    netlist, mapped = mapping.map_design(library, design["verilog"], "select_line47", tmp_path)
    compared = 0
    for case, arc in (("select47_a01", S_POSITIVE), ("select47_a10", S_NEGATIVE)):
        setting, stages, wires = paths.load_design(netlist, case=case)
        output = path_sta.run_sta(library, mapped, "select_line47", design["spef"], tmp_path / f"{case}.sdf",
                                  setting, sorted(wires))
        timed = path_sta.timing(path_sta.parse(output), stages, setting)
        state, = arc.states
        tables, grid = tables_of(whens[state.when])
        for output_edge, entry in timed.items():
            edge = {"rise": "fall", "fall": "rise"}[entry["input_edge"]]
            ns = reference_line.predicted(caps[edge], 47, setting, edge, arc, state,
                                          {flow.arc_key(arc, state): tables}, grid, driver, driver_grid)
            assert ns == pytest.approx(entry["delay_ns"], rel=2e-6), (case, output_edge)
            compared += 1
    assert compared == 4


def test_balanced_names_the_pin_and_edge_that_fails(config, tmp_path, monkeypatch):
    project = flow.Project(copy.deepcopy(config), root=tmp_path)
    directs = {(47, "rise", S_POSITIVE): 2.0, (47, "rise", S_NEGATIVE): 1.2,
               (47, "fall", S_POSITIVE): 0.80, (47, "fall", S_NEGATIVE): 0.86}
    tables, runs = made_up(project, directs, False)
    monkeypatch.setattr(reference_line, "direct", lambda project, cell, point: runs)
    with pytest.raises(LineError, match="^mux2_1 S rise: the least largest error over the states is .* past the bound"):
        reference_line.balanced(project, MUX, POINT, tables, {"S": [(0.0041, 0.0041), (0.0034, 0.0034)]})
