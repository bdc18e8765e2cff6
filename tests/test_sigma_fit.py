import numpy as np
import pytest

from pavtfit import fit

SIGMA_TRAINING = [(v, t) for v in (1.20, 1.275, 1.35, 1.50, 1.80, 1.95) for t in (-40.0, 25.0, 125.0)]
# off the training grid in both axes; (1.88, 110) lies in the last interval of each
OFF_GRID = [(1.24, 40.0), (1.28, 0.0), (1.72, 85.0), (1.88, 110.0), (1.24, -20.0)]
SHARE = 0.25


# SURFACES
def drive(vdd, temp):
    threshold = 0.45 - 0.0012 * (temp - 25.0)
    return vdd / (vdd - threshold) ** 1.3 * ((temp + 273.15) / 298.15) ** 1.3


def reference(vdd, temp, entry):
    # four entries whose corners all differ
    return (0.05 + 0.03 * entry) * drive(vdd, temp) + 0.01 * entry


def sigma_of(vdd, temp, entry):
    # falls steeply with temperature at low voltage, as inv_1 cell_rise sigma does
    return 0.004 * (1 + entry) * drive(vdd, temp) * np.exp(-0.4 * (temp - 25.0) / 100.0 / vdd)


def table(function, points, entries=4):
    return np.array([[function(v, t, e) for e in range(entries)] for v, t in points])


# TESTS
def test_corners_all_differ():
    values = table(sigma_of, SIGMA_TRAINING)
    corners = [values[SIGMA_TRAINING.index(p), e] for p in ((1.20, -40.0), (1.20, 125.0), (1.95, -40.0),
                                                            (1.95, 125.0)) for e in range(4)]
    assert len(set(np.round(corners, 9))) == len(corners)


def test_sigma_off_the_grid():
    values = table(sigma_of, SIGMA_TRAINING)
    entries = fit.fit_sigma(SIGMA_TRAINING, values, table(reference, SIGMA_TRAINING))
    for vdd, temp in OFF_GRID:
        predicted = fit.evaluate_sigma(entries, vdd, temp, table(reference, [(vdd, temp)])[0])
        direct = table(sigma_of, [(vdd, temp)])[0]
        bound = np.maximum(0.15 * direct, 0.001)
        assert np.all(np.abs(predicted - direct) <= SHARE * bound), (vdd, temp, predicted, direct)


def test_ratio_form_taken_where_sigma_tracks_the_reference():
    # sigma a fixed share of a reference that bends too much for the orders at hand
    def bent(vdd, temp, entry):
        return (1 + entry) * (0.02 + 0.3 * np.exp(-12 * (vdd - 1.2)) * (1 + 0.004 * (25 - temp)))

    ref = table(bent, SIGMA_TRAINING)
    entries = fit.fit_sigma(SIGMA_TRAINING, 0.08 * ref, ref)
    assert [e["form"] for e in entries] == ["ratio"] * 4
    point = (1.24, -20.0)
    predicted = fit.evaluate_sigma(entries, *point, table(bent, [point])[0])
    np.testing.assert_allclose(predicted, 0.08 * table(bent, [point])[0], rtol=1e-6)


def test_ln_form_taken_where_the_reference_is_unrelated():
    rng = np.random.default_rng(3)
    ref = np.exp(rng.normal(0.0, 1.0, size=(len(SIGMA_TRAINING), 4)))
    entries = fit.fit_sigma(SIGMA_TRAINING, table(sigma_of, SIGMA_TRAINING), ref)
    assert [e["form"] for e in entries] == ["ln"] * 4


def test_sigma_bound_is_15_percent_or_1_ps():
    scale = fit.error_scale(np.array([0.020, 0.004]), "positive", (fit.SIGMA_PCT, fit.SIGMA_PS))
    np.testing.assert_allclose(scale, [0.003, 0.001])


def test_bad_reference_fails():
    values = table(sigma_of, SIGMA_TRAINING)
    ref = table(reference, SIGMA_TRAINING)
    ref[3, 1] = 0.0
    with pytest.raises(ValueError, match="non-positive"):
        fit.fit_sigma(SIGMA_TRAINING, values, ref)
    with pytest.raises(ValueError, match="shaped"):
        fit.fit_entries(SIGMA_TRAINING, values, "positive", offset=np.zeros((3, 4)))
