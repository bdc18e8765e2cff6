import math

import numpy as np

from . import checks, liberty, lvf_expected, records, sigma
from .carry import CarryError
from .deck import Point
from .flow import FlowError, RunFailed
from .liberty import SIGMA_TYPES, TABLES, sigma_group
from .pocv_check import cmd_pocv  # the command line takes it from here
from .samples import Sampling
from .sigma_gate import write_at, written_pairs
from .sigma_model import SigmaModel

# false fails under 1% over about 100 LVF tables of a library build: two-sided, 1% / 100 per table
# needs 3.9 standard errors, so 4
SAMPLING_K = 4.0


class ProofError(FlowError):
    pass


# SAMPLING CHECK
def sampling_settings(project):
    """Point, sample count and seeds of the sampling check, from [sigma]."""
    config = project.config["sigma"]
    try:
        point = Point(*config["sampling_point"])
        count = int(config["sampling_samples"])
        base = int(config["sampling_seed_base"])
    except (KeyError, TypeError, ValueError) as error:
        raise ProofError(f"[sigma] sampling_point, sampling_samples and sampling_seed_base are needed ({error})")
    seeds = [base + k for k in range(count)]
    used = set(Sampling(project).seeds())
    if used & set(seeds):
        raise ProofError(f"the sampling check's seeds {seeds[0]} to {seeds[-1]} overlap the library's")
    low_v, high_v = project.config["domain"]["vdd"]
    low_t, high_t = project.config["domain"]["temp"]
    if not (low_v <= point.vdd <= high_v and low_t <= point.temp <= high_t):
        raise ProofError(f"the sampling point {point.tag} is outside the domain")
    return point, count, seeds


def sampling_jobs(project, cell):
    point, _, seeds = sampling_settings(project)
    return Sampling(project).jobs(cell, point, label="sampling", seeds=seeds)


def combined_error(library_count, check_count):
    """Relative standard error of written over check sigma, both sides' sampling errors together."""
    return sigma.SE_NORMAL * math.sqrt(1.0 / library_count + 1.0 / check_count)


def median_ratio(written, check):
    written, check = np.asarray(written, dtype=float), np.asarray(check, dtype=float)
    if written.shape != check.shape or written.size == 0:
        raise ProofError(f"tables of shape {written.shape} and {check.shape}")
    if not (np.isfinite(written).all() and np.isfinite(check).all()) or (check <= 0).any() or (written < 0).any():
        raise ProofError("a sigma is missing, not finite, negative or zero on the check's side")
    return float(np.median(written / check))


def sampling_verdict(ratio, error, k=SAMPLING_K):
    """Standard errors of the median ratio from one, in ln, and whether it lies within k of them."""
    if not ratio > 0:
        raise ProofError(f"a median ratio of {ratio}")
    distance = abs(math.log(ratio)) / error
    return distance, distance <= k


def sampling_cell(project, cell, model, sigma_model, folder):
    point, count, seeds = sampling_settings(project)
    library_count = Sampling(project).count()
    error = combined_error(library_count, count)
    entry = {"point": [point.vdd, point.temp], "samples": count, "seeds": [seeds[0], seeds[-1]],
             "library_samples": library_count, "error": error, "k": SAMPLING_K, "tables": {}, "failed": [],
             "passed": True}
    beyond = lvf_expected.outside_span(Sampling(project), point)
    if beyond:
        entry.update(passed=False, failed=[f"no LVF is written at the sampling point, so nothing is judged: {beyond}"])
        return entry
    try:
        stacked = Sampling(project).stacked(cell, point, label="sampling", seeds=seeds)[1]
        check = sigma.direct_sigma(stacked, count)
        path = write_at(project, cell, point, model, sigma_model,
                            folder / point.tag / f"{cell.full_name}.lib", "sampling check")
        pairs, missing = written_pairs(path, cell, check, project.grid(cell))
    except (RunFailed, sigma.SigmaError, CarryError, checks.CheckError, liberty.LibertyError) as error:
        entry.update(passed=False, failed=[str(error)])
        return entry
    for line in missing:
        entry["passed"] = False
        entry["failed"].append(line)
    for name, table, side, written, reference in pairs:
        label = f"{name} {sigma_group(table)} {side}"
        try:
            ratio = median_ratio(written, reference)
            distance, passed = sampling_verdict(ratio, error)
        except ProofError as fault:
            entry["passed"] = False
            entry["failed"].append(f"{label}: {fault}")
            continue
        entry["tables"][label] = {"median_ratio": ratio, "standard_errors": distance, "passed": passed}
        if not passed:
            entry["passed"] = False
            entry["failed"].append(f"{label}: median written over check sigma {ratio:.3f}, "
                                   f"{distance:.2f} standard errors of {100 * error:.1f}% (limit {SAMPLING_K:g})")
    if not pairs:
        entry["passed"] = False
        entry["failed"].append("no table was compared")
    return entry


# EARLY AND LATE ORDER
def order_threshold(error):
    """Late over early (or early over late) that errors within error on both sides cannot turn."""
    if not 0 <= error < 1:
        return math.inf
    return (1 + error) / (1 - error)


def order_entries(written_early, written_late, direct_early, direct_late, error):
    """Entries that qualify, and among them those whose written order is not the direct one."""
    arrays = [np.asarray(a, dtype=float) for a in (written_early, written_late, direct_early, direct_late)]
    if len({a.shape for a in arrays}) != 1:
        raise ProofError("early and late tables of different shapes")
    if not all(np.isfinite(a).all() for a in arrays) or any((a <= 0).any() for a in arrays[2:]):
        raise ProofError("a sigma is missing, not finite, or zero in the direct run")
    written_early, written_late, direct_early, direct_late = arrays
    limit = order_threshold(error)
    late_above = direct_late / direct_early > limit
    early_above = direct_early / direct_late > limit
    wrong = (late_above & ~(written_late > written_early)) | (early_above & ~(written_early > written_late))
    asymmetry = np.maximum(direct_late / direct_early, direct_early / direct_late)
    return {"qualified": int((late_above | early_above).sum()), "late_above": int(late_above.sum()),
            "early_above": int(early_above.sum()), "wrong": np.argwhere(wrong).tolist(),
            "largest_asymmetry": float(asymmetry.max()), "threshold": limit}


def gate_errors(project, cell, model_digest, sigma_digest):
    """Worst relative sigma error per table kind, as the held-out sigma gate measured it on this model."""
    path = records.report_path(project.build, "held_out_sigma")
    gate = records.read(path, "sigma", {"cells": dict}, error=ProofError)["cells"].get(cell.full_name)
    if not records.judges(gate, model_digest, sigma_digest):
        raise ProofError(f"{cell.full_name}: the held-out sigma gate has not judged this model")
    errors = gate.get("relative_error") or {}
    missing = [table for table in TABLES if table not in errors]
    if missing:
        raise ProofError(f"{cell.full_name}: the held-out sigma report has no relative error of {', '.join(missing)}")
    return errors


def order_cell(project, cell, model, sigma_model, folder, errors):
    """errors: the held-out sigma gate's worst relative error per table kind, measured on the
    libraries of a correct writer, so that a writer fault cannot widen its own threshold."""
    sampling = Sampling(project)
    entry = {"tables": [], "failed": [], "passed": True, "errors": errors}
    pairs_by_point = {}
    for point in lvf_expected.judged_points(sampling, entry):
        try:
            direct = sigma.direct_sigma(sampling.stacked(cell, point)[1], sampling.count())
            path = write_at(project, cell, point, model, sigma_model,
                                folder / point.tag / f"{cell.full_name}.lib", "early and late order check")
            pairs, missing = written_pairs(path, cell, direct, project.grid(cell))
        except (RunFailed, sigma.SigmaError, CarryError, checks.CheckError, liberty.LibertyError) as error:
            entry["passed"] = False
            entry["failed"].append(f"{point.tag}: {error}")
            continue
        if missing:
            entry["passed"] = False
            entry["failed"] += [f"{point.tag}: {line}" for line in missing]
        pairs_by_point[point] = pairs
    slews, loads = project.grid(cell)
    for point, pairs in pairs_by_point.items():
        by_arc = {}
        for name, table, side, written, reference in pairs:
            by_arc.setdefault((name, table), {})[side] = (written, reference)
        for (name, table), sides in by_arc.items():
            if set(sides) != set(SIGMA_TYPES):
                continue
            try:
                found = order_entries(sides["early"][0], sides["late"][0], sides["early"][1],
                                      sides["late"][1], errors[table])
            except ProofError as error:
                entry["passed"] = False
                entry["failed"].append(f"{point.tag} {name} {sigma_group(table)}: {error}")
                continue
            found.update(point=point.tag, arc=name, table=table, error=errors[table])
            entry["tables"].append(found)
            if found["wrong"]:
                i, j = found["wrong"][0]
                entry["passed"] = False
                entry["failed"].append(
                    f"{point.tag} {name} {sigma_group(table)}: written early and late are in the other "
                    f"order at {len(found['wrong'])} of {found['qualified']} qualifying entries, first at "
                    f"{slews[i]:.4g} ns, {loads[j]:.4g} pF")
    if not any(t["qualified"] for t in entry["tables"]) and entry["passed"]:
        entry["passed"] = False
        entry["failed"].append("no entry of any table qualified, so the order check decided nothing")
    return entry


# COMMANDS
def judged_cells(project, args):
    """(cell, model, sigma model, digest, why there is no sigma model) of each sigma cell asked for."""
    from .inversion import judged_model, read_held_out
    cells = Sampling(project).cells(args.cells)
    held_out = read_held_out(project)
    out = []
    for cell in cells:
        model = judged_model(project, cell, held_out)
        try:
            sigma_model, reason = SigmaModel(project, cell), None
        except FlowError as error:
            sigma_model, reason = None, str(error)
        out.append((cell, model, sigma_model, project.model(cell)[1], reason))
    return out


def print_excused(label, name, entry):
    """The line of a cell whose missing LVF its plan:lvf row excuses; False for any other entry."""
    if not entry.get("excused"):
        return False
    print(f"{label}: {name} excused, {entry['excused']}")
    return True


def report(project, name, title, entries, lines):
    folder = records.folder(project.build)
    records.write(folder / f"{name}.json", entries)
    (folder / f"{name}.md").write_text("\n".join([f"# {title}", ""] + lines) + "\n")


def cmd_sampling(project, args, pending=lvf_expected.PENDING):
    entries, lines, status = {}, [], 0
    excused = lvf_expected.excused_cells(pending)
    point, count, seeds = sampling_settings(project)
    error = combined_error(Sampling(project).count(), count)
    settings = {"point": [point.vdd, point.temp], "samples": count, "seeds": [seeds[0], seeds[-1]],
                "library_samples": Sampling(project).count(), "error": error, "k": SAMPLING_K}
    for cell, model, sigma_model, _, reason in judged_cells(project, args):
        if sigma_model is None:
            entry = dict(lvf_expected.without_lvf(cell, reason, excused, pending), **settings)
        else:
            entry = sampling_cell(project, cell, model, sigma_model, project.build / "check" / "sampling")
        entries[cell.full_name] = entry
        status |= 0 if entry["passed"] else 1
        if print_excused("sampling", cell.full_name, entry):
            lines.append(f"| {cell.full_name} | excused | | | {entry['excused']} |")
            continue
        print(f"sampling: {cell.full_name} {'pass' if entry['passed'] else 'MISS'}"
              + (f", worst {max(t['standard_errors'] for t in entry['tables'].values()):.2f} standard errors"
                 if entry["tables"] else ""))
        for failure in entry["failed"]:
            print(f"  {failure}")
        lines += [f"| {cell.full_name} | {label} | {t['median_ratio']:.3f} | {t['standard_errors']:.2f} | "
                  f"{'pass' if t['passed'] else 'MISS'} |" for label, t in entry["tables"].items()]
        lines += [f"| {cell.full_name} | miss | | | {failure} |" for failure in entry["failed"]]
    head = [f"Written sigma at {point.tag} against {count} samples on seeds {seeds[0]} to {seeds[-1]}, as the "
            f"median over each table of written over check sigma. The combined sampling error is "
            f"{100 * error:.1f}% and the limit is {SAMPLING_K:g} of it in ln.", "",
            "| cell | table | median ratio | standard errors | result |", "| --- | --- | --- | --- | --- |"]
    report(project, "sampling", "Sampling check", entries, head + lines)
    return status


def cmd_order(project, args, pending=lvf_expected.PENDING):
    entries, lines, status = {}, [], 0
    excused = lvf_expected.excused_cells(pending)
    for cell, model, sigma_model, digest, reason in judged_cells(project, args):
        if sigma_model is None:
            entry = dict(lvf_expected.without_lvf(cell, reason, excused, pending), tables=[])
        else:
            errors = gate_errors(project, cell, digest, sigma_model.sha256)
            entry = order_cell(project, cell, model, sigma_model, project.build / "check" / "order", errors)
        entries[cell.full_name] = entry
        status |= 0 if entry["passed"] else 1
        if print_excused("order", cell.full_name, entry):
            lines.append(f"| {cell.full_name} | excused | | | | | | | | {entry['excused']} |")
            continue
        qualified = sum(t["qualified"] for t in entry["tables"])
        print(f"order: {cell.full_name} {'pass' if entry['passed'] else 'MISS'}, {qualified} entries qualified")
        for failure in entry["failed"]:
            print(f"  {failure}")
        for t in entry["tables"]:
            lines.append(f"| {cell.full_name} | {t['point']} | {t['arc']} | {t['table']} | {t['error']:.3f} | "
                         f"{t['threshold']:.3f} | {t['largest_asymmetry']:.3f} | {t['late_above']} | "
                         f"{t['early_above']} | {len(t['wrong'])} |")
        lines += [f"| {cell.full_name} | miss | | | | | | | | {failure} |" for failure in entry["failed"]]
    head = ["Order of written late and early sigma against the same-seed direct run at each sigma held-out "
            "point, at entries where the direct run's late over early, or early over late, exceeds "
            "(1 + e)/(1 - e), e being the worst relative sigma error of that cell and table kind there.", "",
            "| cell | point | arc | table | e | threshold | largest asymmetry | late above | early above | "
            "wrong order |", "| --- " * 10 + "|"]
    report(project, "order", "Early and late order check", entries, head + lines)
    return status
