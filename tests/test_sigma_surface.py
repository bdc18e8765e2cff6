import math

import numpy as np
import pytest

from pavtfit import sigma
from pavtfit.sigma import SigmaError, Surface, smooth

SLEWS = [0.01, 0.05, 0.28, 1.5]  # ns
LOADS = [0.0005, 0.0035, 0.025, 0.18]  # pF
NOMINAL = 0.2  # ns


# SYNTHETIC TABLES
def true_sigma():
    s = np.log(SLEWS)[:, None]
    c = np.log(LOADS)[None, :]
    return np.exp(-5.5 + 0.25 * s + 0.15 * c + 0.04 * s ** 2)


def field(seed=1):
    rng = np.random.default_rng(seed)
    common = rng.standard_normal((100, 1, 1))
    own = rng.standard_normal((100, len(SLEWS), len(LOADS)))
    return 0.8 * common + 0.6 * own


def scaled(values, axis):
    low, high = math.log(axis[0]), math.log(axis[-1])
    return (2.0 * np.log(values) - low - high) / (high - low)


# GATE
def test_smooth_table_passes():
    result = smooth(SLEWS, LOADS, NOMINAL + true_sigma() * field())
    assert result["verdict"]["passed"]


@pytest.mark.parametrize("row", [1, 2])
def test_interior_bend_fails(row):
    # Only interior rows, because a quadratic over four rows absorbs most of a bend on an end row.
    sigma = true_sigma()
    sigma[row] *= 1.3

    verdict = smooth(SLEWS, LOADS, NOMINAL + sigma * field())["verdict"]
    assert not verdict["passed"]
    assert verdict["worst"]["line"] in {f"slew {row - 1}", f"slew {row}", f"slew {row + 1}"}


@pytest.mark.parametrize("row_bend, load_bend, worst", [(1.25, 1.5, "load 2"), (1.5, 1.25, "slew 1")])
def test_worst_follows_larger_bend(row_bend, load_bend, worst):
    sigma = true_sigma()
    sigma[1, :] *= row_bend
    sigma[:, 2] *= load_bend

    verdict = smooth(SLEWS, LOADS, NOMINAL + sigma * field())["verdict"]
    assert not verdict["passed"]
    assert verdict["worst"]["line"] == worst


def test_twist_is_not_left_to_a_plane():
    # a twist (u v) averages out along every row and column, so only the entry test sees it
    u, v = scaled(np.array(SLEWS), SLEWS)[:, None], scaled(np.array(LOADS), LOADS)[None, :]
    sigma = np.exp(-5.0 + 0.6 * u + 0.4 * v + 0.5 * u * v)
    result = smooth(SLEWS, LOADS, NOMINAL + sigma * field())
    assert result["verdict"]["passed"] and result["verdict"]["form"][0] not in ("plane", "variance")
    early, late = result["surface"].evaluate(SLEWS, LOADS)
    assert np.abs(np.log(late / sigma)).max() < 0.2


CORNER_MISS = pytest.mark.xfail(strict=True, reason="listed miss plan:miss_sigma_corner_entry: a "
                                "biquadratic bends to a corner entry 50% off and leaves it inside the entry band")


@pytest.mark.parametrize("entry", [(1, 1), pytest.param((3, 3), marks=CORNER_MISS)])
def test_one_entry_off_fails(entry):
    sigma = true_sigma()
    sigma[entry] *= 1.5
    verdict = smooth(SLEWS, LOADS, NOMINAL + sigma * field())["verdict"]
    assert not verdict["passed"]
    assert verdict["worst_entry"]["entry"] == list(entry) and not verdict["worst_entry"]["passed"]


def test_delay_spread_linear_in_slew_and_load_takes_the_variance_form():
    # a delay a + b s + r c with random a, b and r has a variance quadratic in s and c
    s, c = np.array(SLEWS)[:, None], np.array(LOADS)[None, :]
    rng = np.random.default_rng(4)
    a, b, r = (rng.standard_normal((100, 1, 1)) for _ in range(3))
    samples = NOMINAL + 0.0005 * a + 0.02 * b * s + 0.3 * (0.6 * b + 0.8 * r) * c
    result = smooth(SLEWS, LOADS, samples)
    assert result["verdict"]["passed"] and result["verdict"]["form"][0] == "variance"
    assert result["verdict"]["residual_pct"] < 5.0


# OFF-GRID EVALUATION
def level(u, v):
    return -5.5 + 0.6 * u + 0.3 * v + 0.2 * u ** 2 - 0.1 * u * v + 0.05 * v ** 2


def ratio(u, v):
    return 0.2 + 0.1 * u - 0.05 * v


def polynomial_sigma(slews, loads):
    u, v = np.meshgrid(scaled(slews, SLEWS), scaled(loads, LOADS), indexing="ij")
    return np.exp(level(u, v) - ratio(u, v) / 2.0), np.exp(level(u, v) + ratio(u, v) / 2.0)


@pytest.mark.parametrize("slew, load", [(0.7, 0.09), (0.02, 0.002)])
def test_surface_reproduces_polynomial_off_grid(slew, load):
    early, late = polynomial_sigma(SLEWS, LOADS)
    corners = [early[i, j] for i in (0, -1) for j in (0, -1)]
    assert len(set(corners)) == 4

    surface = Surface(SLEWS, LOADS, early, late, ("biquadratic", "plane"))
    fitted_early, fitted_late = surface.evaluate([slew], [load])
    want_early, want_late = polynomial_sigma([slew], [load])
    assert fitted_early[0, 0] == pytest.approx(want_early[0, 0], rel=1e-9)
    assert fitted_late[0, 0] == pytest.approx(want_late[0, 0], rel=1e-9)
    assert fitted_late[0, 0] / fitted_early[0, 0] == pytest.approx(want_late[0, 0] / want_early[0, 0], rel=1e-9)
    assert want_late[0, 0] / want_early[0, 0] != pytest.approx(1.0, rel=0.01)


# BAD INPUT
@pytest.mark.parametrize("slew, load", [(1.6, 0.025), (0.009, 0.025), (0.28, 0.2), (0.28, 0.0004)])
def test_evaluate_outside_grid_raises(slew, load):
    early, late = polynomial_sigma(SLEWS, LOADS)
    surface = Surface(SLEWS, LOADS, early, late, ("biquadratic", "plane"))
    with pytest.raises(SigmaError):
        surface.evaluate([slew], [load])


@pytest.mark.parametrize("flaw", ["zero", "nan", "shape"])
def test_bad_raw_table_raises(flaw):
    early, late = polynomial_sigma(SLEWS, LOADS)
    if flaw == "zero":
        late[2, 1] = 0.0
    elif flaw == "nan":
        early[1, 3] = np.nan
    else:
        early, late = early[:3], late[:3]
    with pytest.raises(SigmaError):
        Surface(SLEWS, LOADS, early, late, ("quadratic", "constant"))


# SIGMA ON THE DELAY GRID
SPREAD_SLEWS = [0.01, 0.02, 0.05, 0.1, 0.3, 0.6, 1.5]
SPREAD_LOADS = [0.0005, 0.001, 0.004, 0.01, 0.05, 0.18]
SPREAD_ROWS, SPREAD_COLUMNS = [0, 2, 4, 6], [0, 2, 3, 5]


def spread_reference():
    s, c = np.meshgrid(SPREAD_SLEWS, SPREAD_LOADS, indexing="ij")
    return 0.02 + 0.3 * s + 5.0 * c + 2.0 * s * c


def test_spread_keeps_the_sigma_grid_and_follows_the_reference():
    reference = spread_reference()
    on_grid = np.array([[1.0, 1.3, 1.7, 2.9], [1.1, 1.6, 2.2, 3.4], [1.5, 2.0, 2.4, 4.1],
                        [2.3, 2.8, 3.5, 6.0]]) * 1e-3   # every corner differs
    full = sigma.spread(on_grid, reference, SPREAD_ROWS, SPREAD_COLUMNS, SPREAD_SLEWS, SPREAD_LOADS)
    np.testing.assert_allclose(full[np.ix_(SPREAD_ROWS, SPREAD_COLUMNS)], on_grid, rtol=1e-12)

    def by_hand(i, j):
        # bilinear in ln slew and ln load of ln(sigma / reference) between the four entries around
        r = max(k for k in range(3) if SPREAD_ROWS[k] <= i)
        c = max(k for k in range(3) if SPREAD_COLUMNS[k] <= j)
        lo_i, hi_i = SPREAD_ROWS[r], SPREAD_ROWS[r + 1]
        lo_j, hi_j = SPREAD_COLUMNS[c], SPREAD_COLUMNS[c + 1]
        a = (np.log(SPREAD_SLEWS[i]) - np.log(SPREAD_SLEWS[lo_i])) / (np.log(SPREAD_SLEWS[hi_i]) - np.log(SPREAD_SLEWS[lo_i]))
        b = (np.log(SPREAD_LOADS[j]) - np.log(SPREAD_LOADS[lo_j])) / (np.log(SPREAD_LOADS[hi_j]) - np.log(SPREAD_LOADS[lo_j]))
        q = np.log(on_grid / reference[np.ix_(SPREAD_ROWS, SPREAD_COLUMNS)])
        value = ((1 - a) * (1 - b) * q[r, c] + a * (1 - b) * q[r + 1, c] + (1 - a) * b * q[r, c + 1]
                 + a * b * q[r + 1, c + 1])
        return np.exp(value) * reference[i, j]

    # off the sigma grid in both axes, the first interval and the last interval of each axis
    for i, j in ((1, 1), (5, 4), (3, 1), (1, 4)):
        assert full[i, j] == pytest.approx(by_hand(i, j), rel=1e-12), (i, j)

    # a sigma that is a fixed share of the reference stays that share everywhere
    share = sigma.spread(0.1 * reference[np.ix_(SPREAD_ROWS, SPREAD_COLUMNS)], reference, SPREAD_ROWS,
                         SPREAD_COLUMNS, SPREAD_SLEWS, SPREAD_LOADS)
    np.testing.assert_allclose(share, 0.1 * reference, rtol=1e-12)


def test_spread_refuses_bad_input():
    reference = spread_reference()
    on_grid = np.full((4, 4), 1e-3)
    for bad_grid, bad_reference in ((on_grid * -1, reference), (on_grid, reference * 0),
                                    (on_grid[:3], reference), (np.where(on_grid > 0, np.nan, 0), reference)):
        with pytest.raises(sigma.SigmaError):
            sigma.spread(bad_grid, bad_reference, SPREAD_ROWS, SPREAD_COLUMNS, SPREAD_SLEWS, SPREAD_LOADS)
