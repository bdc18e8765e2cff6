import numpy as np

from pavtfit import cells, flow
from pavtfit.liberty import TABLES


def tables(first, second):
    return {table: np.array([[first, second]]) * (k + 1) for k, table in enumerate(TABLES)}


def test_slowest_per_entry():
    one = tables(0.30, 0.10)    # state 1 slower at the first entry
    two = tables(0.20, 0.25)    # state 2 slower at the second
    for order in ({"a10": one, "a01": two}, {"a01": two, "a10": one}):
        merged = flow.slowest(order)
        for k, table in enumerate(TABLES):
            np.testing.assert_array_equal(merged[table], np.array([[0.30, 0.25]]) * (k + 1))


def test_slowest_swapped():
    one = tables(0.20, 0.25)
    two = tables(0.30, 0.10)
    merged = flow.slowest({"a10": one, "a01": two})
    np.testing.assert_array_equal(merged["cell_rise"], [[0.30, 0.25]])


def test_default_arc_of_a21oi_b1():
    cell = cells.cell("a21oi_1")
    arc = cell.arcs[2]
    values = {arc.states[0]: (0.10, 0.50), arc.states[1]: (0.40, 0.20), arc.states[2]: (0.30, 0.60)}
    by_key = {flow.arc_key(arc, state): tables(*pair) for state, pair in values.items()}
    for other in cell.arcs[:2]:
        by_key[flow.arc_key(other, other.states[0])] = tables(0.0, 0.0)
    written = {entry["key"]: entry for entry in flow.arc_tables(cell, by_key)}
    np.testing.assert_array_equal(written["B1/default"]["tables"]["cell_fall"],
                                  np.array([[0.40, 0.60]]) * (TABLES.index("cell_fall") + 1))
    assert written["B1/default"]["when"] is None
    for state in arc.states:
        assert written[flow.arc_key(arc, state)]["when"] == state.when
