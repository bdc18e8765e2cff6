import argparse
import math

import numpy as np

from . import checks, liberty, lvf_expected, records, sigma
from .carry import CarryError
from .flow import FlowError, RunFailed, arc_key, library_path
from .liberty import SIGMA_TYPES, TABLES, sigma_group
from .lookup import bilinear
from .predict import cmd_predict
from .samples import Sampling
from .sigma_model import SigmaModel, header_lines, library_cell


# COMMANDS
def cmd_sigma(project, args, pending=lvf_expected.PENDING):
    """The held-out sigma gate: the LVF tables written at each sigma held-out point against direct runs.

    A sigma cell with no sigma model passes only as excused by its plan:lvf row in pending.
    """
    sampling = Sampling(project)
    excused = lvf_expected.excused_cells(pending)
    cells = sampling.cells(args.cells)
    report = {"bound": checks.bound_text(checks.SIGMA_PCT, checks.SIGMA_PS),
              "samples": sampling.count(), "seeds": sampling.seeds(),
              "points": [[p.vdd, p.temp] for p in sampling.held_out_points()], "cells": {}}
    status = 0
    for cell in cells:
        try:
            model, digest = project.model(cell)
        except FlowError as error:
            entry = {"passed": False, "tables": {}, "failed": [str(error)]}
            sigma_model = None
        else:
            try:
                sigma_model = SigmaModel(project, cell)
            except FlowError as error:
                sigma_model = None
                entry = lvf_expected.without_lvf(cell, str(error), excused, pending)
                entry.update(model_sha256=digest)
        if sigma_model is not None:
            entry = judge_cell(project, cell, model, sigma_model, project.build / "check" / "sigma")
            entry.update(model_sha256=digest, sigma_sha256=sigma_model.sha256, mean_shift={})
            for point in sampling.held_out_points():
                try:
                    entry["mean_shift"][point.tag] = mean_shift(project, cell, point)
                except (RunFailed, sigma.SigmaError) as error:
                    entry["mean_shift"][point.tag] = {"failed": str(error)}
        report["cells"][cell.full_name] = entry
        if entry.get("excused"):
            print(f"held-out sigma: {cell.full_name} excused, {entry['excused']}")
            continue
        status |= checks.print_verdict("held-out sigma", cell.full_name, entry, f"{cell.full_name} ",
                                lambda top: f"worst {top['error_pct']:.2f}% ({top['error_ps']:.3f} ps), "
                                            f"{top['ratio']:.2f} of the bound, at {top['point']} entry {top['entry']}")
    write_gate_report(project.build / "reports", report)
    return status


def cmd_between(project, args):
    """Study of sigma between table entries: the written library at one point, looked up as OpenSTA does."""
    sampling = Sampling(project)
    point = sampling.between_point()
    name = sampling.config.get("between_cell")
    if point is None or name is None:
        raise FlowError("sigma.between_point and sigma.between_cell are not set")
    cell = project.cells([name])[0]
    library = library_path(project, point)
    cmd_predict(project, argparse.Namespace(vdd=point.vdd, temp=point.temp, cells=None, out=library))
    rows = between_study(project, cell, point, library)
    write_between_report(project.build / "reports", cell, point, sampling, rows)
    misses = [r for r in rows if not r.get("worst")]
    for row in rows:
        if row.get("worst"):
            print(f"between: {cell.full_name} {row['table']} worst {row['error_pct']:.1f}% "
                  f"({row['error_ps']:.3f} ps), {row['ratio']:.2f} of the bound, at {row['slew']:.4g} ns, "
                  f"{row['load']:.4g} pF")
    print(f"between: {len(misses)} entries over {checks.bound_text(checks.SIGMA_PCT, checks.SIGMA_PS)} "
          f"(listed in build/reports/sigma_between.md)")
    return 0


# ARCS OF THE WRITTEN LIBRARY
def arc_states(cell):
    """The written arc's name and the arc keys it stands for, by (pin, sense, when)."""
    out = {}
    for (pin, sense, when), (name, _) in lvf_expected.written_arcs(cell).items():
        arc = next(a for a in cell.arcs if (a.pin, a.sense) == (pin, sense))
        out[(pin, sense, when)] = (name, [name] if when else [arc_key(arc, state) for state in arc.states])
    return out


# HELD-OUT SIGMA GATE
def written_pairs(path, cell, direct, grid):
    """Each ocv_sigma table of a written library beside its direct sigma, by arc key, on grid's axes.

    Gives (name, table, side, written, direct) for every table found, and a line for each expected
    group that is missing. A default arc is paired with the largest direct sigma over its side
    states at each entry.
    """
    written = liberty.read_lvf(path).get(cell.full_name)
    if written is None:
        raise checks.CheckError(f"{path} has no cell {cell.full_name}")
    states = arc_states(cell)
    seen = set()
    pairs = []
    for timing in written:
        where = (timing["related_pin"], timing["timing_sense"], timing["when"])
        if where not in states or where in seen:
            raise checks.CheckError(f"{path}: a timing group of {cell.full_name} that no arc has, "
                                    f"or has twice: {where}")
        seen.add(where)
        name, keys = states[where]
        for table in TABLES:
            for side in SIGMA_TYPES:
                found = timing["sigma"].get(sigma_group(table), {}).get(side)
                if found is None:
                    continue
                # values on other indexes can have the right shape and still be wrong everywhere
                for axis, expected in zip(("index_1", "index_2"), grid):
                    if found[axis].shape != (len(expected),) or not np.allclose(found[axis], expected,
                                                                                rtol=1e-6, atol=0.0):
                        raise checks.CheckError(f"{path}: {name} {sigma_group(table)} {side} has {axis} "
                                                f"{found[axis].tolist()}, not {list(expected)}")
                reference = np.maximum.reduce([direct[k][table][side] for k in keys])
                pairs.append((name, table, side, found["values"], reference))
    return pairs, lvf_expected.missing(cell, written)


def compare_written(path, cell, direct, grid):
    """Every ocv_sigma table of a written library against direct sigma: the worst record of each
    arc, group and side, and the groups that are missing."""
    pairs, missing = written_pairs(path, cell, direct, grid)
    return sigma_records(pairs), missing


def sigma_records(pairs):
    return {f"{name} {sigma_group(table)} {side}": checks.sigma_worst(values, reference)
            for name, table, side, values, reference in pairs}


def write_at(project, cell, point, model, sigma_model, path, purpose):
    """The library of one cell at a point, as predict writes its tables, for a check to read back."""
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(path, point, project.header,
                          [library_cell(project, cell, point, model, sigma_model)],
                          [f"{purpose} of {cell.full_name} at {point.tag}"]
                          + header_lines(Sampling(project), [cell.full_name], []),
                          project.waveform_slews())
    return path


def judge_point(project, cell, point, model, sigma_model, folder):
    """The library written at this point, read back, against the same-seed direct run there."""
    sampling = Sampling(project)
    direct = sigma.direct_sigma(sampling.stacked(cell, point)[1], sampling.count())
    path = write_at(project, cell, point, model, sigma_model, folder / point.tag / f"{cell.full_name}.lib",
                    "held-out sigma gate")
    pairs, missing = written_pairs(path, cell, direct, project.grid(cell))
    records = sigma_records(pairs)
    # worst relative error per table kind, taken over whichever labelling of early and late fits
    # an entry better, so that a writer that swaps them cannot widen the order check's threshold
    sides = {}
    for name, table, side, values, reference in pairs:
        sides.setdefault((name, table), {})[side] = (np.asarray(values, dtype=float), reference)
    relative = {}
    for (name, table), found in sides.items():
        if set(found) != set(SIGMA_TYPES):
            continue
        worst = unlabelled_error(found["early"][0], found["late"][0], found["early"][1], found["late"][1])
        relative[table] = max(relative.get(table, 0.0), worst)
    return records, missing, relative


def unlabelled_error(early, late, direct_early, direct_late):
    """Worst relative error of a pair of tables, each entry under the labelling of early and late that fits it better."""
    early, late = np.asarray(early, dtype=float), np.asarray(late, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        kept = np.maximum(np.abs(early - direct_early) / direct_early, np.abs(late - direct_late) / direct_late)
        swapped = np.maximum(np.abs(late - direct_early) / direct_early, np.abs(early - direct_late) / direct_late)
        worst = float(np.max(np.minimum(kept, swapped)))
    return worst if np.isfinite(worst) else math.inf


def judge_cell(project, cell, model, sigma_model, folder):
    """The held-out sigma gate of one cell at every sigma held-out point."""
    entry = {"passed": True, "tables": {}, "failed": [], "relative_error": {}}
    per_table = {}
    sampling = Sampling(project)
    for point in lvf_expected.judged_points(sampling, entry):
        try:
            records, missing, relative = judge_point(project, cell, point, model, sigma_model, folder)
        except (FlowError, checks.CheckError, liberty.LibertyError, sigma.SigmaError, CarryError) as error:
            entry["passed"] = False
            entry["failed"].append(f"{point.tag}: {error}")
            continue
        for line in missing:
            entry["passed"] = False
            entry["failed"].append(f"{point.tag}: {line}")
        # worst relative error of each table kind, for the early and late order check
        for table, worst in relative.items():
            entry["relative_error"][table] = max(entry["relative_error"].get(table, 0.0), worst)
        for name, record in records.items():
            record.update(point=[point.vdd, point.temp])
            per_table.setdefault(name, []).append(record)
            entry.setdefault("by_point", {}).setdefault(point.tag, {})[name] = record
    for name, records in sorted(per_table.items()):
        worst = checks.merge(records)
        entry["tables"][name] = worst
        if not worst["passed"]:
            entry["passed"] = False
            entry["failed"].append(f"{name}: {worst['error_pct']:.2f}% ({worst['error_ps']:.3f} ps) "
                                   f"at {worst['point']} entry {worst['entry']}")
    if not per_table and entry["passed"]:
        entry["passed"] = False
        entry["failed"].append("no sigma entry was compared")
    return entry


def mean_shift(project, cell, point):
    """Sample mean less the mismatch-free run at a point: the largest in ps, and the largest in standard errors."""
    sampling = Sampling(project)
    nominal, stacked = sampling.stacked(cell, point)
    count = sampling.count()
    records = []
    for key, tables in stacked.items():
        for table in TABLES:
            samples = sigma._samples(tables[table], count)
            shift = samples.mean(axis=0) - nominal[key][table]
            ratio = np.abs(shift) / np.maximum(samples.std(axis=0, ddof=1) / np.sqrt(count), 1e-15)
            for pick in (np.abs(shift), ratio):
                k = np.unravel_index(int(np.argmax(pick)), pick.shape)
                records.append({"table": f"{key}/{table}", "entry": [int(i) for i in k],
                                "shift_ps": float(1e3 * shift[k]), "standard_errors": float(ratio[k])})
    return {"largest": max(records, key=lambda r: abs(r["shift_ps"])),
            "most_standard_errors": max(records, key=lambda r: r["standard_errors"])}


# SIGMA BETWEEN ENTRIES
def between_study(project, cell, point, library):
    """Written sigma looked up between the entries against a direct run there with the library's seeds."""
    sampling = Sampling(project)
    slews, loads = sampling.between_grid(cell)
    direct = sigma.direct_sigma(sampling.stacked(cell, point, (slews, loads), label="between")[1], sampling.count())
    written = liberty.read_lvf(library).get(cell.full_name)
    if written is None:
        raise checks.CheckError(f"{library} has no cell {cell.full_name}")
    states = arc_states(cell)
    rows = []
    for timing in written:
        name, keys = states[(timing["related_pin"], timing["timing_sense"], timing["when"])]
        for table in TABLES:
            for side in SIGMA_TYPES:
                found = timing["sigma"].get(sigma_group(table), {}).get(side)
                if found is None:
                    raise checks.CheckError(f"{library}: {name} has no {sigma_group(table)} {side}")
                looked_up = np.array([[bilinear(found["index_1"], found["index_2"], found["values"], s, c)
                                       for c in loads] for s in slews])
                reference = np.maximum.reduce([direct[k][table][side] for k in keys])
                ratio, error_ps, error_pct = checks.entry_errors(looked_up, reference,
                                                                 checks.SIGMA_PCT, checks.SIGMA_PS)
                for i, j in zip(*np.nonzero(ratio > 1.0)):
                    rows.append({"table": f"{name} {sigma_group(table)} {side}", "slew": slews[i],
                                 "load": loads[j], "written": float(looked_up[i, j]),
                                 "direct": float(reference[i, j]), "error_pct": float(error_pct[i, j]),
                                 "ratio": float(ratio[i, j])})
                worst = checks.sigma_worst(looked_up, reference)
                worst.update(table=f"{name} {sigma_group(table)} {side}",
                             slew=slews[worst["entry"][0]], load=loads[worst["entry"][1]])
                rows.append({**worst, "worst": True})
    return rows


# REPORTS
def write_gate_report(folder, report):
    records.write(folder / "held_out_sigma.json", report)
    seeds = report["seeds"]
    lines = ["# Held-out sigma gate", "",
             f"Every ocv_sigma table of the library written at each sigma held-out point {report['points']}, "
             f"read back, against a direct statistical run there with the library's {report['samples']} "
             f"samples (seeds {seeds[0]} to {seeds[-1]}) and the same estimator. Bound: {report['bound']}.", "",
             "| cell | arc, group, side | worst % | worst ps | share of bound | at (V, C) | entry | result |",
             "| --- " * 8 + "|"]
    for name, entry in report["cells"].items():
        for table, record in entry["tables"].items():
            lines.append(f"| {name} | {table} | {record['error_pct']:.2f} | {record['error_ps']:.3f} | "
                         f"{record['ratio']:.2f} | {record['point']} | {record['entry']} | "
                         f"{'pass' if record['passed'] else 'MISS'} |")
        for failure in entry["failed"]:
            lines.append(f"| {name} | miss | | | | | | {failure} |")
        if entry.get("excused"):
            lines.append(f"| {name} | excused | | | | | | {entry['excused']} |")
    shifts = [(name, tag, record) for name, entry in report["cells"].items()
              for tag, record in entry.get("mean_shift", {}).items()]
    if shifts:
        lines += ["", "Mean shift (sample mean less the mismatch-free run), the largest in ps and the largest in "
                  "standard errors of the mean:", "",
                  "| cell | point | largest ps | at | most standard errors | at |", "| --- " * 6 + "|"]
        for name, tag, record in shifts:
            if "failed" in record:
                lines.append(f"| {name} | {tag} | | | | {record['failed']} |")
                continue
            big, most = record["largest"], record["most_standard_errors"]
            lines.append(f"| {name} | {tag} | {big['shift_ps']:.3f} | {big['table']} {big['entry']} | "
                         f"{most['standard_errors']:.1f} | {most['table']} {most['entry']} |")
    (folder / "held_out_sigma.md").write_text("\n".join(lines) + "\n")


def write_between_report(folder, cell, point, sampling, rows):
    records.write(folder / "sigma_between.json", {"cell": cell.full_name, "point": [point.vdd, point.temp],
                                                  "samples": sampling.count(), "rows": rows})
    lines = ["# Sigma between table entries", "",
             f"{cell.full_name} at {point.tag}: the written ocv_sigma tables looked up bilinearly at the "
             "geometric middle of every slew and load interval (the last ones included), against a direct "
             f"statistical run there with the library's {sampling.count()} samples. The bound of "
             f"{checks.bound_text(checks.SIGMA_PCT, checks.SIGMA_PS)} is reported, not gated.", "",
             "| table | slew ns | load pF | written ns | direct ns | error % | share of bound | row |",
             "| --- " * 8 + "|"]
    for row in sorted(rows, key=lambda r: (not r.get("worst"), r["table"], -r["ratio"])):
        lines.append(f"| {row['table']} | {row['slew']:.5g} | {row['load']:.5g} | "
                     f"{row.get('written', row.get('predicted')):.5g} | {row['direct']:.5g} | "
                     f"{row['error_pct']:.1f} | {row['ratio']:.2f} | {'worst' if row.get('worst') else 'miss'} |")
    (folder / "sigma_between.md").write_text("\n".join(lines) + "\n")
