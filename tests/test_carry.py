import itertools

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from pavtfit.carry import CarryError, SplineGrid, line_weights

VDDS = [1.20, 1.275, 1.35, 1.50, 1.65, 1.80, 1.95]
TEMPS = [-40.0, -7.5, 25.0, 75.0, 125.0]


@pytest.fixture(scope="module")
def surface():
    # random values, so that every corner and every line differs
    values = np.random.default_rng(4).normal(0.0, 1.0, (len(VDDS), len(TEMPS), 2))
    corners = values[np.ix_([0, -1], [0, -1])][..., 0].ravel()
    assert len(np.unique(corners)) == 4
    return values


def two_pass(values, vdd, temp):
    """Natural cubic spline along T on every voltage line, then along 1/V through the results."""
    along_t = np.array([CubicSpline(TEMPS, line, bc_type="natural")(temp) for line in values])
    inverse = 1.0 / np.array(VDDS)
    order = np.argsort(inverse)
    return CubicSpline(inverse[order], along_t[order], bc_type="natural")(1.0 / vdd)


# CARRIED VALUES
@pytest.mark.parametrize("vdd, temp", [
    (1.43, 60.0),      # off the grid in both axes
    (1.87, 100.0),     # last interval of both axes
    (1.225, -22.0),    # first interval of both axes
    (1.58, -15.0),
])
def test_against_two_pass_spline(surface, vdd, temp):
    grid = SplineGrid(VDDS, TEMPS)
    np.testing.assert_allclose(grid.carry(surface, vdd, temp), two_pass(surface, vdd, temp),
                               rtol=1e-10, atol=1e-12)


def test_every_training_point_reproduced(surface):
    grid = SplineGrid(VDDS, TEMPS)
    for (i, vdd), (j, temp) in itertools.product(enumerate(VDDS), enumerate(TEMPS)):
        np.testing.assert_allclose(grid.carry(surface, vdd, temp), surface[i, j], rtol=0, atol=1e-12)


def test_lines_given_in_any_order(surface):
    grid = SplineGrid(VDDS[::-1], TEMPS[2:] + TEMPS[:2])
    assert grid.vdds == VDDS and grid.temps == TEMPS
    np.testing.assert_allclose(grid.carry(surface, 1.87, 100.0), two_pass(surface, 1.87, 100.0), rtol=1e-10)


def test_weights_sum_to_one():
    weights = SplineGrid(VDDS, TEMPS).weights(1.43, 60.0)
    assert weights.shape == (len(VDDS), len(TEMPS))
    assert weights.sum() == pytest.approx(1.0, abs=1e-12)


def test_line_weights_against_scipy():
    knots = [0.0, 0.4, 1.0, 1.7]
    values = np.array([2.0, -1.0, 0.5, 3.0])
    expected = CubicSpline(knots, values, bc_type="natural")(1.3)
    assert line_weights(knots, 1.3) @ values == pytest.approx(expected, rel=1e-12)


# REFUSED INPUTS
def every_point():
    return [(v, t) for v in VDDS for t in TEMPS]


def test_place_fills_the_grid():
    grid = SplineGrid(VDDS, TEMPS)
    places = grid.place(every_point()[::-1])
    assert places[0] == (len(VDDS) - 1, len(TEMPS) - 1) and places[-1] == (0, 0)


def test_point_off_the_lines_refused():
    points = every_point()
    points[7] = (1.43, points[7][1])
    with pytest.raises(CarryError, match="off the lines"):
        SplineGrid(VDDS, TEMPS).place(points)
    points = every_point()
    points[7] = (points[7][0], 60.0)
    with pytest.raises(CarryError, match="off the lines"):
        SplineGrid(VDDS, TEMPS).place(points)


def test_point_twice_refused():
    points = every_point()
    points[3] = points[4]
    with pytest.raises(CarryError, match="twice"):
        SplineGrid(VDDS, TEMPS).place(points)
    with pytest.raises(CarryError, match="twice"):
        SplineGrid(VDDS, TEMPS).place(every_point() + [every_point()[0]])


def test_grid_not_filled_refused():
    with pytest.raises(CarryError, match="34 points"):
        SplineGrid(VDDS, TEMPS).place(every_point()[1:])


def test_line_given_twice_refused():
    with pytest.raises(CarryError, match="twice"):
        SplineGrid(VDDS + [1.80], TEMPS)


@pytest.mark.parametrize("vdds, temps", [(VDDS, [-40.0, 125.0]), ([1.20, 1.95], TEMPS), (VDDS, [25.0])])
def test_fewer_than_three_knots_refused(vdds, temps):
    with pytest.raises(CarryError, match="three or more"):
        SplineGrid(vdds, temps)


def test_line_weights_refuse_bad_knots():
    for knots in ([0.0, 1.0], [0.0, 2.0, 1.0], [0.0, 1.0, 1.0]):
        with pytest.raises(CarryError):
            line_weights(knots, 0.5)


def test_values_of_another_grid_refused(surface):
    with pytest.raises(CarryError, match="shape"):
        SplineGrid(VDDS, TEMPS).carry(surface[:, :4], 1.43, 60.0)
