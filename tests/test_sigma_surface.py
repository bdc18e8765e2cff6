import math

import numpy as np
import pytest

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
