import math

import numpy as np
import pytest

from pavtfit import checks
from pavtfit.checks import CheckError


# BOUND
@pytest.mark.parametrize("direct, error, passed", [
    (1.0, 0.0501, False),      # 5% of 1 ns is 50 ps
    (1.0, 0.0499, True),
    (0.010, 0.00201, False),   # 5% of 10 ps is below 2 ps, so 2 ps holds
    (0.010, 0.00199, True),
    (-0.022, 0.00201, False),
    (-0.022, -0.00199, True),
])
def test_bound(direct, error, passed):
    record = checks.worst(np.array([[direct + error]]), np.array([[direct]]))
    assert record["passed"] is passed
    assert (record["ratio"] <= 1.0) is passed


def test_worst_either_order():
    direct = np.array([[1.0, 0.01]])
    one = np.array([[1.03, 0.0115]])    # 0.6 and 0.75 of the bound
    other = np.array([[1.045, 0.0105]])  # 0.9 and 0.25 of the bound
    assert checks.worst(one, direct)["entry"] == [0, 1]
    assert checks.worst(other, direct)["entry"] == [0, 0]
    assert checks.worst(one[:, ::-1], direct[:, ::-1])["entry"] == [0, 0]
    assert checks.worst(other[:, ::-1], direct[:, ::-1])["entry"] == [0, 1]
    assert checks.worst(other, direct)["ratio"] == pytest.approx(0.9)


def test_merge_takes_the_worst():
    records = [{"ratio": 0.4}, {"ratio": 1.2}, {"ratio": 0.9}]
    assert checks.merge(records)["ratio"] == 1.2
    assert checks.merge(records[::-1])["ratio"] == 1.2
    with pytest.raises(CheckError):
        checks.merge([])


# MISSING AND MISMATCHED
@pytest.mark.parametrize("gap", [None, math.nan])
def test_missing_direct_value(gap):
    with pytest.raises(CheckError):
        checks.worst(np.array([[0.1, 0.2]]), np.array([[0.1, gap]], dtype=float))


@pytest.mark.parametrize("gap", [None, math.nan])
def test_missing_capacitance(gap):
    with pytest.raises(CheckError):
        checks.capacitance_worst(0.0024, gap)


def test_capacitance_bound():
    assert checks.capacitance_worst(0.0024 * 1.049, 0.0024)["passed"]
    assert not checks.capacitance_worst(0.0024 * 1.051, 0.0024)["passed"]


def test_shapes_differ():
    with pytest.raises(CheckError, match="shape"):
        checks.entry_errors(np.zeros((7, 7)), np.zeros((7, 6)))
    with pytest.raises(CheckError):
        checks.worst(np.zeros((2, 3)), np.zeros((3, 2)))
