import numpy as np
import pytest

from pavtfit.checks import CheckError
from pavtfit.lookup import bilinear

SLEWS = [0.01, 0.05, 0.2, 0.5]
LOADS = [0.001, 0.01, 0.05, 0.1]
VALUES = [[1.0, 2.0, 4.0, 7.0],
          [1.5, 3.0, 5.5, 9.0],
          [2.5, 4.0, 8.0, 12.0],
          [3.0, 6.0, 9.5, 16.0]]   # corners 1, 7, 3 and 16


@pytest.mark.parametrize("slew, load, expected", [
    # u = 0.05/0.15 = 1/3, v = 0.01/0.04 = 1/4 between rows 1, 2 and columns 1, 2:
    # 1/2 * 3.0 + 1/4 * 4.0 + 1/6 * 5.5 + 1/12 * 8.0 = 49/12
    (0.1, 0.02, 49.0 / 12.0),
    # last interval of both: u = 0.2/0.3 = 2/3, v = 0.03/0.05 = 0.6 between rows 2, 3 and columns 2, 3:
    # 0.4/3 * 8.0 + 0.8/3 * 9.5 + 0.2 * 12.0 + 0.4 * 16.0 = 12.4
    (0.4, 0.08, 12.4),
    # on an index in one axis: row 2 alone, v = 0.6
    (0.2, 0.08, 0.4 * 8.0 + 0.6 * 12.0),
    (0.01, 0.001, 1.0), (0.5, 0.001, 3.0), (0.01, 0.1, 7.0), (0.5, 0.1, 16.0), (0.2, 0.01, 4.0),
])
def test_against_hand(slew, load, expected):
    assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(expected, rel=1e-12)


def test_axes_not_swapped():
    # the transposed table on swapped indexes gives the same value, the table alone does not
    transposed = np.array(VALUES).T
    assert bilinear(LOADS, SLEWS, transposed, 0.08, 0.4) == pytest.approx(12.4, rel=1e-12)
    assert bilinear(SLEWS, LOADS, transposed, 0.4, 0.08) != pytest.approx(12.4, rel=1e-3)


@pytest.mark.parametrize("slew, load", [(0.0099, 0.02), (0.51, 0.02), (0.1, 0.0009), (0.1, 0.11),
                                        (float("nan"), 0.02)])
def test_outside_the_table_fails(slew, load):
    with pytest.raises(CheckError, match="outside"):
        bilinear(SLEWS, LOADS, VALUES, slew, load)


@pytest.mark.parametrize("values", [np.array(VALUES)[:, :3], np.array(VALUES)[:3], np.array(VALUES).ravel()])
def test_wrong_shape_fails(values):
    with pytest.raises(CheckError, match="shape"):
        bilinear(SLEWS, LOADS, values, 0.1, 0.02)
