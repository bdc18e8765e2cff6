import math
from pathlib import Path

import numpy as np

from . import plan, pool, store
from .cells import CELLS
from .flow import PACKAGE_ROOT, FlowError, arc_key, arc_tables
from .liberty import SIGMA_GROUPS, SIGMA_TYPES, TABLES
from .samples import Sampling

PENDING = PACKAGE_ROOT / "signoff" / "pending"
ROW = "plan:lvf:"
GROUPS = tuple((group, side) for group in SIGMA_GROUPS for side in SIGMA_TYPES)
FULL_NAMES = {cell.full_name for cell in CELLS.values()}


# EXPECTED GROUPS
def written_arcs(cell):
    """Every arc that the writer gets from flow.arc_tables, as (pin, sense, when) -> (key, label)."""
    blank = {table: np.zeros((1, 1)) for table in TABLES}
    tables = {arc_key(arc, state): blank for arc in cell.arcs for state in arc.states}
    out = {}
    for arc in arc_tables(cell, tables):
        label = arc["key"] + (f" (when {arc['when']})" if arc["when"] else "")
        out[(arc["pin"], arc["sense"], arc["when"])] = (arc["key"], label)
    return out


def missing(cell, timings):
    """What the timing groups read back for a cell lack of the LVF it must carry, one line a group.

    An arc that lacks all eight groups takes one line.
    """
    found = {(t["related_pin"], t["timing_sense"], t["when"]): t for t in timings}
    out = []
    for where, (_, label) in written_arcs(cell).items():
        timing = found.get(where)
        if timing is None:
            out.append(f"{label} (no timing group) is missing from the written library")
            continue
        lacking = [(group, side) for group, side in GROUPS if side not in timing["sigma"].get(group, {})]
        if len(lacking) == len(GROUPS):
            out.append(f"{label}: all {len(GROUPS)} LVF groups are missing from the written library")
        else:
            out += [f"{label} {group} {side} is missing from the written library" for group, side in lacking]
    return out


# SIGMA SPAN
def span(sampling):
    vdds, temps = sampling.axes()
    if not vdds or not temps:
        raise FlowError("[sigma] training_vdd and training_temp must each hold a line")
    return (min(vdds), max(vdds)), (min(temps), max(temps))


def outside_span(sampling, point):
    """Why a point gets no LVF, or None where it lies in the span of the sigma training grid."""
    (low_v, high_v), (low_t, high_t) = span(sampling)
    if low_v <= point.vdd <= high_v and low_t <= point.temp <= high_t:
        return None
    return (f"({point.vdd:g} V, {point.temp:g} C) lies outside the span of the sigma training grid, "
            f"{low_v:g} V to {high_v:g} V by {low_t:g} C to {high_t:g} C, and sigma is never extrapolated")


def judged_points(sampling, entry):
    """The sigma held-out points inside the span; each point outside fails the entry."""
    inside = []
    for point in sampling.held_out_points():
        beyond = outside_span(sampling, point)
        if beyond:
            entry["passed"] = False
            entry["failed"].append(f"{point.tag}: no LVF is written there, so nothing is judged: {beyond}")
        else:
            inside.append(point)
    return inside


# PLAN:LVF ROWS
def excused_cells(path=PENDING):
    """Full names of the cells that stand as plan:lvf:CELL in the pending list."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"{path} cannot be read ({error.strerror}), so no missing LVF can be excused")
    cells = set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].startswith(ROW):
            continue
        name = words[0][len(ROW):]
        if name not in FULL_NAMES:
            raise FlowError(f"{path}:{number}: {words[0]} does not name a cell of the table by its full name")
        cells.add(name)
    return cells


def without_lvf(cell, reason, excused, path=PENDING):
    """The entry of a sigma cell that has no LVF to judge: excused by its plan:lvf row, else failed."""
    row = ROW + cell.full_name
    if cell.full_name in excused:
        return {"passed": True, "excused": f"no LVF, {row} stands in {path} ({reason})",
                "tables": {}, "failed": []}
    failed = [f"no LVF and no {row} row in {path} ({reason})"]
    failed += [f"{label}: all {len(GROUPS)} LVF groups are missing" for _, label in written_arcs(cell).values()]
    return {"passed": False, "tables": {}, "failed": failed}


# SAMPLE STORE
def sample_store(project, cell):
    """Sample decks of a cell at the sigma training and held-out points: how many, how many stored,
    and the CPU hours of the rest."""
    sampling = Sampling(project)
    jobs = {job.key: job for point in sampling.training_points() + sampling.held_out_points()
            for job in sampling.jobs(cell, point)}

    # records are read only where a deck is missing, because each holds every measure of its deck
    present = [job for job in jobs.values() if pool.result_path(project.runs, job).is_file()]
    if len(present) == len(jobs):
        return {"decks": len(jobs), "stored": len(jobs), "cpu_hours": 0.0}

    try:
        records = {job.key: record for job in present
                   if (record := pool.load_result(project.runs, job)) is not None}
    except store.StoreError as error:
        raise FlowError(f"{cell.full_name}: {error}")
    try:
        estimate = plan.Estimate(list(records.values()), plan.budget_figures())
    except plan.PlanError as error:
        raise FlowError(f"{cell.full_name}: no CPU estimate of its sample decks left ({error})")
    left = sum(estimate(job) for key, job in jobs.items() if key not in records)
    return {"decks": len(jobs), "stored": len(records), "cpu_hours": left / 3600}


def incomplete_note(cell, counts):
    # rounded down, so that a store short of one deck never reads as 100%
    share = math.floor(1000.0 * counts["stored"] / counts["decks"]) / 10
    return (f"{cell.full_name} carries nominal tables only: {counts['stored']} of its {counts['decks']} sample "
            f"decks at the sigma training and held-out points are stored ({share:.1f}%), "
            f"about {counts['cpu_hours']:.2f} CPU hours left")
