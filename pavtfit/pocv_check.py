from pathlib import Path

from . import liberty, lvf_expected, margin, pocv
from .checks import CheckError
from .deck import Point
from .flow import default_key, library_path
from .samples import Sampling

QUANTILES = (3.0, 4.0)
KINDS = ("min", "max")


# ARC CHOICE
def named_arc(cell):
    """The arc that the check times, as (arc, state), with state None for an arc without side states.

    A pin with arcs of both senses (mux2_1 S) is passed over, because the path to one output edge
    can take either arc and the arrival does not name it.
    """
    for arc in cell.arcs:
        if not arc.has_side_states and default_key(cell, arc) == f"{arc.pin}/default":
            return arc, None
    for arc in cell.arcs:
        if arc.has_side_states:
            return arc, arc.states[0]
    raise CheckError(f"{cell.full_name} has no arc that one path can name")


def arc_label(cell, arc, state):
    if state is None:
        return default_key(cell, arc)
    held = ", ".join(f"{pin} = {level}" for pin, level in state.levels)
    return f"{arc.pin}/{state.tag} (when {state.when}, {held} by case analysis)"


def timing_of(timings, arc, state, label):
    when = None if state is None else state.when
    found = [t for t in timings
             if (t["related_pin"], t["timing_sense"], t["when"]) == (arc.pin, arc.sense, when)]
    if len(found) != 1:
        raise CheckError(f"{label}: {len(found)} timing groups, not one")
    return found[0]


# TIMED ARC
def delay_check(found, table):
    """OpenSTA's arrival at quantile 0 against the named arc's delay, both in ns.

    The path holds one cell and no wire, so an arrival off the arc's table delay means that
    OpenSTA timed another arc of the cell.
    """
    return {"found": found, "table": table, "passed": abs(found - table) <= pocv.MEAN_NS}


def time_cell(library, timing, cell, arc, state, folder):
    """OpenSTA's arrivals on the named arc at its middle entry, against that arc's delay and K sigma."""
    sigma_tables = timing["sigma"]
    group = sigma_tables["ocv_sigma_cell_rise"]["late"]
    i, j = len(group["index_1"]) // 2, len(group["index_2"]) // 2
    slew, load = float(group["index_1"][i]), float(group["index_2"][j])
    levels = () if state is None else state.levels
    found = pocv.run_sta(library, cell, arc.pin, slew, load, QUANTILES, folder, levels=levels)
    shifted = pocv.shifts(found)

    rows, delays = [], []
    for edge in pocv.EDGES:
        sigma = sigma_tables[f"ocv_sigma_cell_{edge}"]
        pair = {side: float(sigma[side]["values"][i, j]) for side in liberty.SIGMA_TYPES}
        delay = float(timing["tables"][f"cell_{edge}"]["values"][i, j])
        for kind in KINDS:
            record = delay_check(found[(kind, edge)]["arrivals"][0.0], delay)
            delays.append(dict(record, kind=kind, edge=edge))
        for k in QUANTILES:
            # the product's margin, as a shift from the delay, is what OpenSTA must reproduce
            early, late = margin.margin(delay, pair["early"], pair["late"], k)
            for side, expected in (("early", delay - early), ("late", late - delay)):
                record = pocv.shift_check(shifted[(side, edge)][k], expected)
                record.update(side=side, edge=edge, k=k, sigma=pair[side])
                rows.append(record)

    failed = [f"{d['kind']} arrival to a {d['edge']} at quantile 0 is {d['found']:.6f} ns, not the "
              f"{d['table']:.6f} ns of the arc, so OpenSTA timed another arc" for d in delays if not d["passed"]]
    return {"slew": slew, "load": load, "rows": rows, "delays": delays, "failed": failed,
            "passed": not failed and all(r["passed"] for r in rows)}


# ONE CELL
def judge_cell(library, timings, cell, folder, excused, pending=lvf_expected.PENDING):
    """Entry of one sigma cell: timed, failed on its LVF, or excused by its plan:lvf row."""
    library = Path(library)
    if timings is None:
        return {"passed": False, "rows": [], "failed": [f"{library.name} has no cell {cell.full_name}"]}

    # no LVF at all is the plan:lvf case, part of it never is
    expected = set(lvf_expected.written_arcs(cell))
    present = {(t["related_pin"], t["timing_sense"], t["when"]) for t in timings}
    if expected <= present and not any(t["sigma"] for t in timings):
        reason = f"{library.name} carries none of the {len(lvf_expected.GROUPS)} LVF groups on any arc of the cell"
        return dict(lvf_expected.without_lvf(cell, reason, excused, pending), rows=[])
    lacking = lvf_expected.missing(cell, timings)
    if lacking:
        if cell.full_name in excused:
            row = lvf_expected.ROW + cell.full_name
            lacking.insert(0, f"{row} stands in {pending}, but it excuses a cell with no LVF at all")
        return {"passed": False, "rows": [], "failed": lacking}

    try:
        arc, state = named_arc(cell)
    except CheckError as error:
        return {"passed": False, "rows": [], "failed": [str(error)]}
    label = arc_label(cell, arc, state)
    entry = {"arc": label, "pin": arc.pin, "sense": arc.sense, "when": None if state is None else state.when}
    try:
        entry.update(time_cell(library, timing_of(timings, arc, state, label), cell, arc, state, folder))
    except CheckError as error:
        entry.update(passed=False, rows=[], failed=[f"{label}: {error}"])
    return entry


# COMMAND
def cmd_pocv(project, args, pending=lvf_expected.PENDING):
    point = Point(args.vdd, args.temp)
    library = library_path(project, point).resolve()
    sampling = Sampling(project)
    excused = lvf_expected.excused_cells(pending)
    cells = sampling.cells(args.cells)

    # a library that cannot be read, or carries no LVF by the span rule, fails every cell
    unread = lvf_expected.outside_span(sampling, point)
    timings = {}
    if unread:
        unread = f"no LVF is written at {point.tag}, so nothing is judged: {unread}"
    elif not library.is_file():
        unread = f"{library} is missing"
    else:
        try:
            timings = liberty.read_lvf(library)
        except liberty.LibertyError as error:
            unread = f"{library} is not read: {error}"

    entries, status = {}, 0
    for cell in cells:
        if unread:
            entry = {"passed": False, "rows": [], "failed": [unread]}
        else:
            folder = (project.build / "check" / "pocv" / cell.name).resolve()
            entry = judge_cell(library, timings.get(cell.full_name), cell, folder, excused, pending)
        entries[cell.full_name] = entry
        status |= 0 if entry["passed"] else 1
        print_entry(cell.full_name, entry)

    write_report(project, library, entries)
    return status


# REPORT
def print_entry(name, entry):
    if entry.get("excused"):
        print(f"pocv: {name} excused, {entry['excused']}")
        return
    where = f", {entry['arc']} at {entry['slew']:g} ns and {entry['load']:g} pF" if "slew" in entry else ""
    print(f"pocv: {name} {'pass' if entry['passed'] else 'MISS'}{where}")
    for row in entry["rows"]:
        print(f"  {row['side']} {row['edge']} K = {row['k']:g}: OpenSTA {row['found']:.6f} ns, "
              f"K sigma {row['expected']:.6f} ns ({row['error_pct']:.3f}%)")
    for failure in entry["failed"]:
        print(f"  {failure}")


def write_report(project, library, entries):
    lines = [f"OpenSTA's POCV shift of the arrival through one arc of each cell in {library.name}, at the "
             "middle entry of that arc, against K times its written sigma, bound 1%. The arc has no side "
             "states where the cell has one, and is otherwise a when arc whose side inputs are held by "
             "case analysis. The arrival at quantile 0 must be the arc's own delay.", "",
             "| cell | arc | side | edge | K | sigma ns | OpenSTA shift ns | K sigma ns | error % |",
             "| --- " * 9 + "|"]
    for name, entry in entries.items():
        if entry.get("excused"):
            lines.append(f"| {name} | excused | | | | | | | {entry['excused']} |")
            continue
        lines += [f"| {name} | {entry['arc']} | {r['side']} | {r['edge']} | {r['k']:g} | {r['sigma']:.6f} | "
                  f"{r['found']:.6f} | {r['expected']:.6f} | {r['error_pct']:.3f} |" for r in entry["rows"]]
        lines += [f"| {name} | miss | | | | | | | {failure} |" for failure in entry["failed"]]

    # proof takes cmd_pocv from here for the command line, so its writer is imported late
    from .proof import report
    report(project, "pocv", "K sigma in OpenSTA", {"library": str(library), "cells": entries}, lines)
