import numpy as np

from .checks import CheckError


def bilinear(index_1, index_2, values, x, y, extrapolate=False):
    """A table looked up as OpenSTA does: linear in each index between the two entries around it.

    Outside an index, OpenSTA goes on along the first or last interval; without extrapolate, a
    point outside the table is an error.
    """
    index_1, index_2 = np.asarray(index_1, float), np.asarray(index_2, float)
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise CheckError(f"a table of shape {values.shape} on indexes of {len(index_1)} and {len(index_2)}")
    if not (np.isfinite(x) and np.isfinite(y)):
        raise CheckError(f"({x}, {y}) is not a finite point, so it lies outside the table")
    if not extrapolate and not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise CheckError(f"({x}, {y}) lies outside the table")
    i = int(np.clip(np.searchsorted(index_1, x) - 1, 0, len(index_1) - 2))
    j = int(np.clip(np.searchsorted(index_2, y) - 1, 0, len(index_2) - 2))
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])
