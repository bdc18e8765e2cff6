import math

import numpy as np
import pytest

from pavtfit.sigma import SE_NORMAL, SigmaError, one_sided, relative_error

NOMINAL = 0.1  # ns
SIGMA = 3e-3  # ns


# ONE-SIDED SIGMA
def test_symmetric_sample_gives_population_sigma():
    draw = np.random.default_rng(11).normal(0.0, SIGMA, 50)
    half = draw - draw.mean()
    x = NOMINAL + np.concatenate([half, -half])

    mean, early, late = one_sided(x)
    assert mean == pytest.approx(NOMINAL, rel=1e-9)
    assert early == pytest.approx(np.std(x), rel=0.01)
    assert late == pytest.approx(np.std(x), rel=0.01)


def test_skewed_sample_by_hand():
    # hand calculation, in ps
    # mean 27/6 = 4.5, deviations -3.5 (three times), 1.5, 1.5, 7.5
    # early^2 = 2/6 * 3 * 12.25 = 12.25, so early = 3.5
    # late^2 = 2/6 * (2.25 + 2.25 + 56.25) = 20.25, so late = 4.5
    x = [1.0, 1.0, 1.0, 6.0, 6.0, 12.0]

    mean, early, late = one_sided(x)
    assert mean == pytest.approx(4.5, rel=1e-9)
    assert early == pytest.approx(3.5, rel=1e-9)
    assert late == pytest.approx(4.5, rel=1e-9)
    assert late - early == pytest.approx(1.0, rel=1e-9)


def test_one_outlier_by_hand():
    # in ps: mean 2, deviations -2 (four times) and 8
    # late^2 = 2/5 * 64 = 25.6, so late = 5.06
    # early^2 = 2/5 * 4 * 4 = 6.4, so early = 2.53
    mean, early, late = one_sided([0.0, 0.0, 0.0, 0.0, 10.0])
    assert mean == pytest.approx(2.0, rel=1e-12)
    assert late == pytest.approx(math.sqrt(25.6), rel=1e-12)
    assert early == pytest.approx(math.sqrt(6.4), rel=1e-12)
    assert round(late, 2) == 5.06 and round(early, 2) == 2.53


def test_mirrored_outlier_swaps_early_and_late():
    mean, early, late = one_sided([10.0, 10.0, 10.0, 10.0, 0.0])
    assert mean == pytest.approx(8.0, rel=1e-12)
    assert early == pytest.approx(math.sqrt(25.6), rel=1e-12)
    assert late == pytest.approx(math.sqrt(6.4), rel=1e-12)


def test_per_entry_over_the_first_axis():
    # one entry with the outlier above, the other with it below
    x = np.array([[0.0, 10.0], [0.0, 10.0], [0.0, 10.0], [0.0, 10.0], [10.0, 0.0]])
    _, early, late = one_sided(x)
    np.testing.assert_allclose(late, [math.sqrt(25.6), math.sqrt(6.4)], rtol=1e-12)
    np.testing.assert_allclose(early, [math.sqrt(6.4), math.sqrt(25.6)], rtol=1e-12)


def test_known_sigma_and_usual_slips():
    x = np.random.default_rng(7).normal(NOMINAL, SIGMA, 20000)
    n = len(x)

    _, early, late = one_sided(x)
    assert early == pytest.approx(SIGMA, rel=0.03)
    assert late == pytest.approx(SIGMA, rel=0.03)

    # 1/N in place of 2/N, and variance in place of sigma
    d = x - x.mean()
    above = np.where(d > 0, d * d, 0.0).sum()
    below = np.where(d < 0, d * d, 0.0).sum()
    slips = [math.sqrt(above / n), math.sqrt(below / n), 2.0 / n * above, 2.0 / n * below]
    for slip in slips:
        assert abs(slip / SIGMA - 1.0) > 0.03


def test_missing_sample_raises():
    x = np.random.default_rng(3).normal(NOMINAL, SIGMA, (20, 2, 2))
    gap = x.copy()
    gap[5, 1, 0] = np.nan
    endless = x.copy()
    endless[2, 0, 1] = np.inf

    result = None
    with pytest.raises(SigmaError):
        result = one_sided(gap)
    with pytest.raises(SigmaError):
        result = one_sided(endless)
    with pytest.raises(SigmaError):
        result = one_sided(x, count=21)
    with pytest.raises(SigmaError):
        result = one_sided(x[:1])
    assert result is None


# RELATIVE ERROR
def test_relative_error_against_bootstrap():
    rng = np.random.default_rng(5)
    common = rng.standard_normal((100, 1, 1))
    own = rng.standard_normal((100, 2, 2))
    x = NOMINAL + SIGMA * (0.7 * common + 0.7 * own)

    early_error, late_error = relative_error(x)
    _, early, late = one_sided(x)

    # bootstrap
    picks = np.random.default_rng(6).integers(0, len(x), size=(400, len(x)))
    early_boot = np.empty((400, 2, 2))
    late_boot = np.empty((400, 2, 2))
    for k, pick in enumerate(picks):
        _, early_boot[k], late_boot[k] = one_sided(x[pick])

    assert early_error == pytest.approx(early_boot.std(axis=0) / early, rel=0.25)
    assert late_error == pytest.approx(late_boot.std(axis=0) / late, rel=0.25)


def test_relative_error_of_normal_sample():
    x = np.random.default_rng(9).normal(NOMINAL, SIGMA, 4000)

    early_error, late_error = relative_error(x)
    assert early_error == pytest.approx(SE_NORMAL / math.sqrt(4000), rel=0.1)
    assert late_error == pytest.approx(SE_NORMAL / math.sqrt(4000), rel=0.1)


def test_se_normal_by_hand():
    # 5 - 8/pi = 2.4535, sqrt 1.5664, half 0.7832
    assert round(SE_NORMAL, 3) == 0.783
