import argparse
import json
import sys
from pathlib import Path
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import checks, liberty, lvf, sigma
from .deck import Point, corner_name
from .flow import (FlowError, Project, RunFailed, arc_tables, extrapolated, library_path,
                   load_config)
from .kit import KitError


NOMINAL_SETS = ("training", "held_out", "fresh", "third", "kit")
SIGMA_SETS = ("sigma_training", "sigma_held_out", "sigma_fresh")


def point_set(project, name):
    sets = {"training": project.training_points, "held_out": project.held_out_points,
            "fresh": project.fresh_points, "third": project.third_points,
            "kit": project.kit_corner_points, "sigma_training": project.sigma_training_points,
            "sigma_held_out": project.sigma_held_out_points, "sigma_fresh": project.sigma_fresh_points}
    if name not in sets:
        raise FlowError(f"unknown point set {name}")
    return sets[name]()


def expand_sets(names):
    """Set names: all for every nominal set and the sigma training and held-out sets, sigma for those two."""
    out = []
    for name in names:
        group = {"all": NOMINAL_SETS + SIGMA_SETS[:2], "sigma": SIGMA_SETS[:2]}.get(name, (name,))
        out += [n for n in group if n not in out]
    return out


def cmd_characterize(project, args):
    nominal, sampled = [], []
    for name in expand_sets(args.points):
        target = sampled if name in SIGMA_SETS else nominal
        target += [p for p in point_set(project, name) if p not in target]
    cells = project.cells(args.cells)
    sigma_cells = [c for c in project.sigma_cells() if args.cells is None or c in cells]
    count, failed = project.characterize(cells, nominal, limit=args.limit, quiet=args.quiet,
                                         sigma_cells=sigma_cells if sampled else [],
                                         sigma_points=sampled, between=args.between)
    print(f"characterize: {len(cells)} cells at {len(nominal)} points, "
          f"{len(sigma_cells) if sampled else 0} cells by {project.sample_count()} samples at "
          f"{len(sampled)} sigma points, {count} runs simulated")
    for label, missing, errors in failed:
        print(f"  failed run: {label}, {missing} measures missing {'; '.join(errors)}")
    return 1 if failed else 0


def fit_one(project, cell):
    try:
        return f"fit: {cell.name} -> {project.fit_cell(cell)}", 0
    except RunFailed as error:
        # an older model of this cell must not outlive the runs that failed
        stale = project.build / "model" / f"{cell.full_name}.json"
        stale.unlink(missing_ok=True)
        return f"fit: {cell.name} not fitted: {error}", 1


def cmd_fit(project, args):
    cells = project.cells(args.cells)
    with ProcessPoolExecutor(max_workers=max(1, min(project.workers(), len(cells)))) as executor:
        results = list(executor.map(fit_one, [project] * len(cells), cells))
    for line, _ in results:
        print(line)
    return max(status for _, status in results)


def validate(project, cells):
    sets = project.judged_sets()
    report = {"bound": f"{checks.BOUND_PCT}% or {checks.BOUND_PS} ps, whichever is larger",
              "sets": {name: [[p.vdd, p.temp] for p in points] for name, points in sets.items()},
              "cells": {}}
    for cell in cells:
        entry = {"passed": True, "tables": {}, "by_set": {}, "failed": []}
        try:
            model, digest = project.model(cell)
            entry["model_sha256"] = digest
        except FlowError as error:
            entry.update(passed=False, failed=[str(error)])
            report["cells"][cell.full_name] = entry
            continue
        per_table = {}
        for set_name, points in sets.items():
            for point in points:
                try:
                    direct_tables, direct_caps = project.measured(cell, point)
                except RunFailed as error:
                    entry["passed"] = False
                    entry["failed"].append(str(error))
                    continue
                tables, caps = project.predicted(cell, point, model)
                direct_arcs = {a["key"]: a for a in arc_tables(cell, direct_tables)}
                records = []
                for arc in arc_tables(cell, tables):
                    for table, values in arc["tables"].items():
                        record = checks.worst(values, direct_arcs[arc["key"]]["tables"][table])
                        records.append((f"{arc['key']}/{table}", record))
                for pin in cell.inputs:
                    for edge, column in (("rise", 0), ("fall", 1)):
                        record = checks.capacitance_worst(caps[pin][column], direct_caps[pin][column])
                        records.append((f"{pin}/{edge}_capacitance", record))
                for key, record in records:
                    record.update(point=[point.vdd, point.temp], set=set_name)
                    per_table.setdefault(key, []).append(record)
        for key, records in per_table.items():
            entry["tables"][key] = checks.merge(records)
            for set_name in sets:
                in_set = [r for r in records if r["set"] == set_name]
                if in_set:
                    entry["by_set"].setdefault(set_name, {})[key] = checks.merge(in_set)
            if not entry["tables"][key]["passed"]:
                entry["passed"] = False
                entry["failed"].append(f"{key}: {entry['tables'][key]['error_pct']:.2f}% "
                                       f"({entry['tables'][key]['error_ps']:.2f} ps) at "
                                       f"{entry['tables'][key]['point']}")
        report["cells"][cell.full_name] = entry
    return report


def write_held_out(project, report):
    folder = project.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "held_out.json").write_text(json.dumps(report, indent=1))
    names = list(report["sets"])
    lines = ["# Held-out nominal check", "",
             f"Bound: {report['bound']}, at every entry of every table, at the points of each set: "
             + "; ".join(f"{name} {points}" for name, points in report["sets"].items()) + ".", "",
             "| cell | table | worst % | worst ps | at (V, C) | share of bound | "
             + " | ".join(f"share, {name}" for name in names) + " | result |",
             "| --- " * (7 + len(names)) + "|"]
    for name, entry in report["cells"].items():
        for key, record in sorted(entry["tables"].items()):
            shares = [entry["by_set"].get(s, {}).get(key) for s in names]
            lines.append(f"| {name} | {key} | {record['error_pct']:.2f} | {record['error_ps']:.2f} | "
                         f"{record['point']} | {record['ratio']:.2f} | "
                         + " | ".join(f"{r['ratio']:.2f}" if r else "none" for r in shares)
                         + f" | {'pass' if record['passed'] else 'MISS'} |")
        for failure in entry["failed"]:
            lines.append(f"| {name} | miss | " + "| " * (5 + len(names)) + f"{failure} |")
    (folder / "held_out.md").write_text("\n".join(lines) + "\n")


def cmd_validate(project, args):
    report = validate(project, project.cells(args.cells))
    write_held_out(project, report)
    status = 0
    for name, entry in report["cells"].items():
        if entry["tables"]:
            top = checks.merge(entry["tables"].values())
            summary = f"worst {top['error_pct']:.2f}% ({top['error_ps']:.2f} ps)"
        else:
            summary = "nothing compared"
        print(f"held-out: {name} {'pass' if entry['passed'] else 'MISS'} {summary}")
        for failure in entry["failed"]:
            print(f"  {failure}")
        if not entry["passed"]:
            status = 1
    return status


SURFACE_ROW = "plan:sigma_surface:"


def surface_rows(path):
    """Tables listed in the pending file as failing the sigma surface gate, by name."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(SURFACE_ROW):
            rows[words[0][len(SURFACE_ROW):]] = words[1].strip() if len(words) > 1 else ""
    return rows


def surface_misses(results, listed):
    """Tables whose gate failed at some point, the unlisted ones, and listed ones that passed everywhere.

    A table is named cell/arc/state/table/nN over all the sigma points of one sample count.
    """
    failed, judged = {}, set()
    for result in results:
        for point, entry in result["points"].items():
            for key, record in entry["tables"].items():
                name = f"{result['cell']}/{key}/n{result['samples']}"
                judged.add(name)
                if not record["passed"]:
                    failed.setdefault(name, []).append((point, record))
    described = {}
    for name, misses in failed.items():
        broken = [(point, record["failed"]) for point, record in misses if "failed" in record]
        if broken:
            described[name] = f"no sigma at {len(broken)} sigma points, first {broken[0][0]}: {broken[0][1]}"
            continue
        point, record = max(misses, key=lambda m: abs(m[1]["worst"]["mean_ratio"] - 1.0) / m[1]["worst"]["band"])
        worst, entry = record["worst"], record["worst_entry"]
        described[name] = (f"surface gate failed at {len(misses)} sigma points; worst at {point}, "
                           f"{worst['side']} {worst['line']} mean raw over smoothed {worst['mean_ratio']:.3f} "
                           f"against a band of {worst['band']:.3f}, {entry['side']} entry {entry['entry']} "
                           f"{entry['ratio']:.3f} against {entry['band']:.3f}")
    unlisted = {name: why for name, why in described.items() if name not in listed}
    stale = sorted(name for name in listed if name in judged and name not in failed)
    return described, unlisted, stale


def write_sigma_report(project, results):
    folder = project.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sigma.json").write_text(json.dumps(results, indent=1))
    count = project.sample_count()
    seeds = project.seeds()
    lines = ["# Sigma on the sigma grid", "",
             f"{count} samples a point (seeds {seeds[0]} to {seeds[-1]}), one deck a sample with every arc "
             "and side state, and a deck with mismatch off for the mean shift. Sigma early and late are "
             "one-sided about the sample mean, and values are medians over the sigma grid in ps. The "
             "surface gate asks each row and column of the sigma grid, on each side, for a mean raw over "
             "smoothed sigma within the sampling error of sigma (the median over the line of each "
             "entry's relative standard error by the delta method, "
             f"{100 * sigma.SE_NORMAL / count ** 0.5:.1f}% for normal samples). The worst line is given "
             "with that band and with the standard error of its own mean ratio.", "",
             "| cell | arc | table | point | set | early raw | early smoothed | late raw | late smoothed "
             "| worst mean shift (sigma / sqrt N) | worst residual %, ps | surface | worst line: ratio, band, own error "
             "| worst entry: ratio, band | gate "
             "| sampling error % |",
             "| --- " * 16 + "|"]
    for result in results:
        for point, entry in result["points"].items():
            if entry.get("failed"):
                lines.append(f"| {result['cell']} | | | {point} | {entry['set']} | " + "| " * 9
                             + f"no sigma: {entry['failed']} | FAIL | |")
                continue
            for key, record in entry["tables"].items():
                arc, table = key.rsplit("/", 1)
                if "failed" in record:
                    lines.append(f"| {result['cell']} | {arc} | {table} | {point} | {entry['set']} | "
                                 + "| " * 9 + f"no sigma: {record['failed']} | FAIL | |")
                    continue
                median = lambda name: 1e3 * float(np.median(record[name]))
                shift = np.asarray(record["mean_shift"])
                worst, entry_worst = record["worst"], record["worst_entry"]
                at = int(np.argmax(np.abs(shift)))
                spread = 1e3 * float(np.hypot(np.ravel(record["raw_early"])[at], np.ravel(record["raw_late"])[at])
                                     / np.sqrt(2 * result["samples"]))
                error = np.median(record["relative_error_early"] + record["relative_error_late"])
                lines.append(
                    f"| {result['cell']} | {arc} | {table} | {point} | {entry['set']} | "
                    f"{median('raw_early'):.3f} | {median('smoothed_early'):.3f} | {median('raw_late'):.3f} | "
                    f"{median('smoothed_late'):.3f} | {1e3 * shift.flat[at]:.3f} ({spread:.3f}) | "
                    f"{record['residual_pct']:.1f}, {record['residual_ps']:.3f} | {' + '.join(record['form'])} | "
                    f"{worst['side']} {worst['line']}: {worst['mean_ratio']:.3f}, {worst['band']:.3f}, "
                    f"{worst['line_error']:.3f} | {entry_worst['side']} {entry_worst['entry']}: "
                    f"{entry_worst['ratio']:.3f}, {entry_worst['band']:.3f} | {'pass' if record['passed'] else 'FAIL'} | "
                    f"{100 * error:.1f} |")
    (folder / "sigma.md").write_text("\n".join(lines) + "\n")


def cmd_sigma(project, args):
    listed = surface_rows(args.pending)
    results = []
    status = 0
    for cell in project.sigma_cells():
        if args.cells and cell.name not in args.cells and cell.full_name not in args.cells:
            continue
        result = project.sigma_cell(cell)
        results.append(result)
        for point, entry in result["points"].items():
            if entry.get("failed"):
                print(f"sigma: {cell.name} {point} no sigma, {entry['failed']}")
                status = 1
    write_sigma_report(project, results)
    failed, unlisted, stale = surface_misses(results, listed)
    judged = sum(len(entry["tables"]) for r in results for entry in r["points"].values())
    print(f"sigma: {judged} tables by point, {len(failed)} tables failed the surface gate somewhere "
          f"({len(failed) - len(unlisted)} of them listed in {args.pending})")
    for name, why in sorted(unlisted.items()):
        print(f"  not listed: {SURFACE_ROW}{name}  {why}")
        status = 1
    for name in stale:
        print(f"  listed in {args.pending} but the gate passed at every point: {SURFACE_ROW}{name}")
        status = 1
    return status


def cmd_predict(project, args):
    point = Point(args.vdd, args.temp)
    report_path = project.build / "reports" / "held_out.json"
    if not report_path.is_file():
        raise FlowError(f"{report_path} is missing: run pavtfit validate before predict")
    report = json.loads(report_path.read_text())
    notes = extrapolated(project, point)
    for note in notes:
        print(f"predict: extrapolated, {note}")
    comments = [f"Generated by pavtfit predict --vdd {args.vdd} --temp {args.temp} from pavtfit's own "
                "ngspice runs; no table of the kit is read.",
                f"Models fitted on {len(project.training_points())} training points of {project.config['kit']} "
                f"{project.config.get('process', 'tt')}, with the kit header {project.config['header_corner']}.",
                "Extrapolated: " + ("; ".join(notes) if notes else "no, the point is inside the fit domain.")]
    cells, left_out = [], []
    for cell in project.cells(args.cells):
        checked = report["cells"].get(cell.full_name)
        try:
            model, digest = project.model(cell)
        except FlowError as error:
            left_out.append(f"{cell.full_name}: {error}")
            continue
        if checked is None or checked.get("model_sha256") != digest:
            left_out.append(f"{cell.full_name}: the held-out check has not judged this model")
            continue
        if not checked["passed"]:
            left_out.append(f"{cell.full_name}: held-out miss, {'; '.join(checked['failed'])}")
            continue
        cells.append(lvf.library_cell(project, cell, point, model, with_sigma=False))
    comments += [f"Left out: {line}" for line in left_out] or ["Left out: none."]
    path = library_path(project, point) if args.out is None else args.out
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(path, point, project.header, cells, comments, project.waveform_slews())
    for line in left_out:
        print(f"predict: left out {line}")
    print(f"predict: {corner_name(point.vdd, point.temp)} -> {path} ({len(cells)} cells)")
    return 0


def cmd_lvf(project, args):
    """The held-out sigma check of the LVF tables that the sigma fit would write, as a study."""
    cells = [c for c in project.sigma_cells() if args.cells is None or c.name in args.cells]
    report = {"bound": f"{checks.SIGMA_PCT}% or {checks.SIGMA_PS} ps, whichever is larger",
              "samples": project.sample_count(),
              "sets": {name: [[p.vdd, p.temp] for n, p in project.sigma_check_points() if n == name]
                       for name in ("held_out", "fresh")},
              "cells": {}}
    broken = []
    for cell in cells:
        model, digest = project.model(cell)
        if "sigma" not in model:
            raise FlowError(f"{cell.full_name}: the model has no sigma fit (run pavtfit sigma, then fit)")
        entry = lvf.judge_cell(project, cell, model, project.build / "check" / "sigma")
        entry["model_sha256"] = digest
        report["cells"][cell.full_name] = entry
        worst = checks.merge(entry["tables"].values()) if entry["tables"] else None
        summary = (f"worst {worst['error_pct']:.1f}% ({worst['error_ps']:.3f} ps) at {worst['point']} "
                   f"entry {worst['entry']} ({worst['where']})" if worst else "nothing compared")
        print(f"lvf: {cell.full_name} {'within' if entry['passed'] else 'over'} the bound, {summary}")
        # a miss of the bound is the study's result; anything else means it could not judge
        broken += [line for line in entry["failed"] if not line.startswith("sigma ")]
    folder = project.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "held_out_sigma.json").write_text(json.dumps(report, indent=1))
    for line in broken:
        print(f"lvf: could not judge: {line}", file=sys.stderr)
    return 2 if broken else 0


def cmd_report(project, args):
    import subprocess
    from . import report
    held_out = json.loads((project.build / "reports" / "held_out.json").read_text())
    signoff_report = json.loads(open(args.signoff).read())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    wall = [item.split("=", 1) for item in args.wall]
    sigma_path = project.build / "reports" / "sigma.json"
    if not sigma_path.is_file():
        raise FlowError(f"{sigma_path} is missing: run pavtfit sigma before report")
    lvf_path = project.build / "reports" / "held_out_sigma.json"
    folder = report.write_results(args.out, held_out, signoff_report, project.build / "runs",
                                  args.command_line, commit, wall, project.config["ci"]["cells"],
                                  json.loads(sigma_path.read_text()), project.sample_count(),
                                  json.loads(lvf_path.read_text()) if lvf_path.is_file() else None)
    print(f"report: {folder}")
    return 0


def cmd_cells(project, args):
    print(" ".join(cell.full_name for cell in project.cells()))
    return 0


def cmd_corners(project, args):
    """Corners the sample's libraries are written at, as vdd:temp."""
    if args.sample == "ci":
        points = [Point(v, t) for v, t in project.config["ci"]["corners"]]
    else:
        points = []
        for point in project.held_out_points() + project.kit_corner_points():
            if point not in points:
                points.append(point)
    print(" ".join(f"{p.vdd:g}:{p.temp:g}" for p in points))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pavtfit")
    parser.add_argument("--config", help="configuration file (default: the embedded pavtfit.toml)")
    parser.add_argument("--sample", choices=("library", "ci"), default="library",
                        help="the cells of the whole library or of the CI sample")
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("characterize", help="run the ngspice decks of a point set")
    p.add_argument("--points", nargs="+", default=["all"],
                   help="training, held_out, fresh, third, kit, sigma_training, sigma_held_out, sigma_fresh, "
                        "sigma or all")
    p.add_argument("--cells", nargs="+")
    p.add_argument("--limit", type=int, help="stop after this many new runs")
    p.add_argument("--between", action="store_true",
                   help="also the sample decks between the sigma grid's entries, at the sigma check points")
    p.add_argument("--quiet", action="store_true")
    p = sub.add_parser("fit", help="fit every table entry over the training points")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("predict", help="write a Liberty file at one point")
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--temp", type=float, required=True)
    p.add_argument("--cells", nargs="+")
    p.add_argument("--out", type=lambda s: __import__("pathlib").Path(s))
    p = sub.add_parser("validate", help="held-out nominal check against direct runs")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("lvf", help="held-out sigma check of the LVF tables that are not written yet (a study)")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("sigma", help="sigma early and late of the sample decks, smoothed and gated")
    p.add_argument("--cells", nargs="+")
    p.add_argument("--pending", default="signoff/pending", help="the list of unmet figures")
    sub.add_parser("cells", help="print the full names of the sample's cells")
    sub.add_parser("corners", help="print the sample's library corners as vdd:temp")
    p = sub.add_parser("report", help="short result notes for doc/results")
    p.add_argument("--signoff", required=True, help="signoff's report.json of the same build")
    p.add_argument("--command-line", required=True, help="the command that made the build")
    p.add_argument("--wall", nargs="*", default=[], help="label=value pairs of measured times")
    p.add_argument("--out", default="doc/results")
    args = parser.parse_args(argv)
    commands = {"characterize": cmd_characterize, "fit": cmd_fit, "predict": cmd_predict,
                "validate": cmd_validate, "report": cmd_report, "sigma": cmd_sigma, "lvf": cmd_lvf,
                "cells": cmd_cells, "corners": cmd_corners}
    try:
        config = load_config(args.config)
        if args.sample == "ci":
            config["cells"] = config["ci"]["cells"]
            config["sigma"]["cells"] = config["ci"]["sigma_cells"]
            config["sigma"]["samples"] = config["ci"]["sigma_samples"]
            config["sigma"]["fresh"] = config["ci"]["sigma_fresh"]
        project = Project(config)
        return commands[args.command](project, args)
    except (FlowError, KitError) as error:
        print(f"pavtfit: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
