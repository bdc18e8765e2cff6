import math

import numpy as np

from .liberty import TABLES, TRANSITIONS


class LibraryCheckError(Exception):
    pass


def table_fault(table, values, loads):
    """What is wrong with one table, at its first bad entry (slew index, load index), or None.

    Delays may be negative (a fast output after a slow input ramp), so a delay is only held to
    be nondecreasing in load, and a transition is also held to be positive.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[1] != len(loads) or values.size == 0:
        return f"{table} has shape {values.shape}, not rows of {len(loads)} loads"
    for i, row in enumerate(values):
        for j, value in enumerate(row):
            if not math.isfinite(value):
                return f"{table} [{i}, {j}] is {value}"
            if table in TRANSITIONS and value <= 0:
                return f"{table} [{i}, {j}] is {value:g} ns, not positive"
            if j > 0 and value < row[j - 1]:
                return (f"{table} [{i}, {j}] is {value:g} ns, below {row[j - 1]:g} ns at the "
                        f"smaller load [{i}, {j - 1}]")
    return None


def cell_fault(entry):
    """The first bad entry of a cell as predict hands it to the writer, or None."""
    cell = entry["cell"]
    _, loads = entry["grid"]
    for pin in cell.inputs:
        for edge, value in zip(("rise", "fall"), entry["capacitance"][pin]):
            if not math.isfinite(value) or value <= 0:
                return f"{cell.full_name} pin {pin} {edge}_capacitance is {value:g} pF, not positive"
    if not entry["arcs"]:
        return f"{cell.full_name} has no timing arc"
    for arc in entry["arcs"]:
        for table in TABLES:
            if table not in arc["tables"]:
                return f"{cell.full_name} {arc['key']} has no {table}"
            if fault := table_fault(table, arc["tables"][table], loads):
                return f"{cell.full_name} {arc['key']} {fault}"
    return None


def check_cells(cells):
    """Raise LibraryCheckError naming the first bad entry of the cells predict would write."""
    if not cells:
        raise LibraryCheckError("no cell to write")
    for entry in cells:
        if fault := cell_fault(entry):
            raise LibraryCheckError(fault)
