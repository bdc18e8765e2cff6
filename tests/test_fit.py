import json

import numpy as np
import pytest

from conftest import REPO, NOMINAL_TEMP, NOMINAL_VDD, store_point, synthetic_values, write_result
from pavtfit import fit

TRAINING = [(vdd, temp) for vdd in NOMINAL_VDD for temp in NOMINAL_TEMP]
# off the grid in both axes, (1.88, 110) in the last interval of each
OFF_GRID = [(1.88, 110.0), (1.28, 0.0), (1.57, -20.0), (1.24, 40.0), (1.72, 85.0)]
# a quarter of the held-out bound: 1.25% or 0.5 ps for times, 1.25% for capacitance
SHARE_OF_BOUND = 0.25
SLOW_RAMP_HALF = 1.25  # 1.5 ns slew over 20-80%


# SURFACES
def threshold(temp):
    return 0.45 - 0.0012 * (temp - 25.0)


def drive(vdd, temp, power):
    return vdd / (vdd - threshold(temp)) ** power * ((temp + 273.15) / 298.15) ** 1.3


def fast_delay(vdd, temp):
    return 0.08 * drive(vdd, temp, 1.3) + 0.3


def early_delay(vdd, temp):
    # the output crosses before the slow input reaches its 50%, from +0.30 ns at 1.2 V to -0.17 ns
    share = (threshold(temp) + 0.3 * (vdd - threshold(temp))) / vdd
    return 2 * SLOW_RAMP_HALF * share - SLOW_RAMP_HALF + 0.02 * drive(vdd, temp, 1.3)


def negative_delay(vdd, temp):
    return early_delay(vdd, temp) - 0.35


def small_delay(vdd, temp):
    return 0.004 * drive(vdd, temp, 1.2) + 0.006


def transition(vdd, temp):
    return 0.03 * drive(vdd, temp, 1.5)


def capacitance(vdd, temp):
    return 0.0024 * (1.0 + 0.03 * (vdd - 1.8) + 2e-5 * (temp - 25.0) + 1e-7 * (temp - 25.0) ** 2)


CASES = {
    "delay": ([fast_delay, early_delay, negative_delay, small_delay], [0.05, SLOW_RAMP_HALF, SLOW_RAMP_HALF, 0.005]),
    "positive": ([transition], None),
    "linear": ([capacitance], None),
}


def values_at(surfaces, points):
    return np.array([[surface(vdd, temp) for surface in surfaces] for vdd, temp in points])


# INTERPOLATION OFF THE GRID
@pytest.mark.parametrize("kind", CASES)
def test_fit_off_grid(kind):
    surfaces, ramp_half = CASES[kind]
    corners = values_at(surfaces, [(v, t) for v in (1.20, 1.95) for t in (-40.0, 125.0)])
    for column in corners.T:
        assert len(set(np.round(column, 9))) == 4, "corner values must all differ"
    entries = fit.fit_entries(TRAINING, values_at(surfaces, TRAINING), kind, ramp_half)

    for vdd, temp in OFF_GRID:
        predicted = fit.evaluate(entries, vdd, temp, kind, ramp_half)
        direct = values_at(surfaces, [(vdd, temp)])[0]
        bound = 0.05 * np.abs(direct) if kind == "linear" else np.maximum(0.05 * np.abs(direct), 0.002)
        share = np.abs(predicted - direct) / bound
        assert (share <= SHARE_OF_BOUND).all(), f"({vdd} V, {temp} C): {share} of the bound"


def test_negative_delay_entry_is_negative():
    values = values_at([negative_delay], TRAINING + OFF_GRID)[:, 0]
    assert (values < 0).all() and (values + SLOW_RAMP_HALF > 0).all()
    assert early_delay(1.88, 110.0) < 0 < early_delay(1.28, 0.0)


# HELD-OUT DATA
def test_fit_cell_ignores_held_out_runs(synthetic_store):
    project, cell = synthetic_store
    training = project.training_points()
    held_out = project.held_out_points()
    assert not set(training) & set(held_out)
    first = project.fit_cell(cell).read_bytes()

    for point in held_out:
        store_point(project, cell, point, shift_ns=0.05)
    assert project.fit_cell(cell).read_bytes() == first

    # a training run that changes must move the model, or the comparison above proves nothing
    job = project.jobs(cell, training[0])[0]
    write_result(project, job, synthetic_values(project, cell, training[0], job, 0.05))
    assert project.fit_cell(cell).read_bytes() != first


# A BEND IN VOLTAGE
BUILT_TRAINING = [(vdd, temp) for vdd in (1.20, 1.275, 1.35, 1.50, 1.65, 1.80, 1.95)
                  for temp in (-40.0, -7.5, 25.0, 75.0, 125.0)]
SWEEP = [(round(1.20 + 0.025 * k, 3), temp) for k in range(31) for temp in (-30.0, -7.5, 50.0)]


@pytest.fixture(scope="module")
def bend():
    # our own runs of mux2_1 A0 fall_transition at 1.5 ns and 0.5 fF on a 25 mV by six-temperature
    # sweep (tests/cases/mux2_1_bend.py), both side states as two entries
    records = json.loads((REPO / "tests" / "cases" / "mux2_1_bend.json").read_text())["records"]
    table = {}
    for record in records:
        table.setdefault((record["vdd"], record["temp"]), {})[record["state"]] = record["fall_transition_ns"]
    return table


def bend_share(bend, orders):
    points = [p for p in bend if p in BUILT_TRAINING]
    assert len(points) == len(BUILT_TRAINING)
    values = np.array([[bend[p]["a10s0"], bend[p]["a11s0"]] for p in points])
    saved = fit.ORDERS
    fit.ORDERS = orders
    try:
        entries = fit.fit_entries(points, values, "positive")
    finally:
        fit.ORDERS = saved
    worst = 0.0
    for point, direct in bend.items():
        predicted = fit.evaluate(entries, *point, "positive")
        direct = np.array([direct["a10s0"], direct["a11s0"]])
        worst = max(worst, float(np.max(np.abs(predicted - direct) / np.maximum(0.05 * direct, 0.002))))
    return worst


def test_bend_needs_higher_voltage_order(bend):
    cubic = [o for o in fit.ORDERS if max(o) <= 3]
    assert bend_share(bend, cubic) > 1.0
    assert bend_share(bend, fit.ORDERS) <= 1.0


def test_smooth_entry_between_voltages():
    entries = fit.fit_entries(BUILT_TRAINING, values_at([transition], BUILT_TRAINING), "positive")
    for vdd, temp in SWEEP:
        predicted = fit.evaluate(entries, vdd, temp, "positive")[0]
        direct = transition(vdd, temp)
        assert abs(predicted - direct) <= SHARE_OF_BOUND * max(0.05 * direct, 0.002), (vdd, temp)


# LINES LEFT OUT
def test_held_back_groups():
    groups = fit.held_back_groups(BUILT_TRAINING)
    levels = [sorted({BUILT_TRAINING[k][axis] for k in group} ) for group in groups
              for axis in (0, 1)]
    # five interior voltages of seven, three interior temperatures of five
    assert len(groups) == 8
    assert [BUILT_TRAINING[g[0]][0] for g in groups[:5]] == [1.275, 1.35, 1.50, 1.65, 1.80]
    assert [BUILT_TRAINING[g[0]][1] for g in groups[5:]] == [-7.5, 25.0, 75.0]
    assert all(len(level) == 1 for level in levels[0::2][:5])
    # three temperatures stay whole, so only voltage columns are left out
    assert len(fit.held_back_groups(TRAINING)) == len(NOMINAL_VDD) - 2
    with pytest.raises(ValueError, match="four levels"):
        fit.fit_entries([(v, t) for v in (1.2, 1.5, 1.8) for t in (-40.0, 25.0, 125.0)],
                        np.ones((9, 1)), "linear")


def test_line_out_matches_a_refit():
    # the score's deleted residuals against a plain refit without each line, for all eight
    # lines at once: five voltage columns of five points, then three rows of seven, stacked
    values = values_at([transition], BUILT_TRAINING)[:, 0]
    orders = (2, 1, 1, -1)
    z = np.log(values)
    weight = values / fit.error_scale(values, "positive")
    matrix = fit.design(BUILT_TRAINING, orders)
    stacks, usable = fit.candidates(tuple(BUILT_TRAINING), tuple(fit.ORDERS))
    assert [lines.shape for lines in stacks] == [(5, 5), (3, 7)]
    assert orders in [o for o, _ in usable]
    expected = []
    for lines in stacks:
        for line in lines:
            kept = [k for k in range(len(BUILT_TRAINING)) if k not in line]
            refit = np.linalg.lstsq(matrix[kept] * weight[kept, None], z[kept] * weight[kept],
                                    rcond=None)[0]
            expected += list(matrix[line] @ refit)
    _, z_out = fit.held_back_fit(matrix, weight[:, None], z[:, None], stacks)
    np.testing.assert_allclose(z_out[0], expected, rtol=1e-10)
    # the 1.50 V column alone, as a stack of one line
    column = np.array([[k for k, p in enumerate(BUILT_TRAINING) if p[0] == 1.50]])
    _, z_one = fit.held_back_fit(matrix, weight[:, None], z[:, None], [column])
    np.testing.assert_allclose(z_one[0], expected[10:15], rtol=1e-10)
