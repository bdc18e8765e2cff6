import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import checks, cluster, heldout, inversion, liberty, lvf, margin, mismatch, pool, proof, sigma
from .deck import Point, corner_name
from .flow import (FlowError, Project, RunFailed, arc_tables, extrapolated, library_path,
                   load_config)
from .carry import CarryError
from .kit import KitError
from .samples import Sampling


NOMINAL_SETS = ("training", "held_out", "fresh", "third", "kit", "inversion")
SIGMA_SETS = ("sigma_training", "sigma_held_out")
SAMPLING_SET = "sigma_sampling"


def point_set(project, name):
    sampling = Sampling(project)
    sets = {"training": project.training_points, "held_out": project.held_out_points,
            "fresh": project.fresh_points, "third": project.third_points,
            "kit": project.kit_corner_points, "inversion": lambda: inversion.points(project),
            "sigma_training": sampling.training_points,
            "sigma_held_out": sampling.held_out_points}
    if name not in sets:
        raise FlowError(f"unknown point set {name}")
    return sets[name]()


def expand_sets(names):
    """Set names: all for every nominal and sigma set, sigma for the sigma sets."""
    out = []
    for name in names:
        group = {"all": NOMINAL_SETS + SIGMA_SETS + (SAMPLING_SET,),
                 "sigma": SIGMA_SETS + (SAMPLING_SET,)}.get(name, (name,))
        out += [n for n in group if n not in out]
    return out


def cmd_characterize(project, args):
    with cluster.executor(args.scheduler) as executor:
        return characterize(project, args, executor)


def characterize(project, args, executor):
    nominal, sampled = [], []
    names = expand_sets(args.points)
    for name in names:
        if name == SAMPLING_SET:
            continue
        target = sampled if name in SIGMA_SETS else nominal
        target += [p for p in point_set(project, name) if p not in target]
    cells = project.cells(args.cells)
    sampling = Sampling(project)
    sigma_cells = [c for c in sampling.cells() if args.cells is None or c in cells]
    extra = [job for c in sigma_cells for p in sampled for job in sampling.jobs(c, p)]
    if SAMPLING_SET in names:
        extra += [job for c in sigma_cells for job in proof.sampling_jobs(project, c)]
    study = sampling.between_point()
    if args.between and study is not None:
        extra += [job for c in sigma_cells if c.name == sampling.config.get("between_cell")
                  for job in sampling.between_jobs(c, study)]
    jobs = [job for c in cells for p in nominal for job in project.jobs(c, p)] + extra
    runs = project.build / "runs"
    count = pool.run_jobs(jobs, runs, project.build / "work", workers=project.workers(),
                          executor=executor, limit=args.limit, quiet=args.quiet)
    failed = [(job.label, result["missing_count"], result["errors"][:3]) for job in jobs
              if (result := pool.load_result(runs, job)) is not None and not result["ok"]]
    print(f"characterize: {len(cells)} cells at {len(nominal)} points, "
          f"{len(sigma_cells)} cells by {sampling.count()} samples at {len(sampled)} sigma points, "
          f"{count} runs simulated")
    for label, missing, errors in failed:
        print(f"  failed run: {label}, {missing} measures missing {'; '.join(errors)}")
    return 1 if failed else 0


def fit_one(project, cell):
    """The nominal fit, and for a sigma cell its training samples, of one cell."""
    lines = []
    try:
        lines.append(f"fit: {cell.name} -> {project.fit_cell(cell)}")
    except RunFailed as error:
        # an older model of this cell must not outlive the runs that failed
        (project.build / "model" / f"{cell.full_name}.json").unlink(missing_ok=True)
        lvf.model_path(project, cell).unlink(missing_ok=True)
        return f"fit: {cell.name} not fitted: {error}", 1
    if cell in Sampling(project).cells():
        try:
            lines.append(f"fit: {cell.name} sigma samples -> {lvf.store_training(project, cell)}")
        except (RunFailed, CarryError) as error:
            lvf.model_path(project, cell).unlink(missing_ok=True)
            lines.append(f"fit: {cell.name} has no sigma: {error}")
            return "\n".join(lines), 1
    return "\n".join(lines), 0


def cmd_fit(project, args):
    cells = project.cells(args.cells)
    with ProcessPoolExecutor(max_workers=max(1, min(project.workers(), len(cells)))) as executor:
        results = list(executor.map(fit_one, [project] * len(cells), cells))
    for line, _ in results:
        print(line)
    return max(status for _, status in results)


def cmd_validate(project, args):
    report = heldout.validate(project, project.cells(args.cells))
    heldout.write_held_out(project, report)
    inversion.write_report(project, report)
    status = 0
    for name, entry in report["cells"].items():
        status |= print_verdict("held-out", name, entry, "",
                                lambda top: f"worst {top['error_pct']:.2f}% ({top['error_ps']:.2f} ps)")
    return status


def print_verdict(label, name, entry, prefix, summary):
    """One line per cell with its worst record, and its failures under it; 1 for a miss."""
    worst = summary(checks.merge(entry["tables"].values())) if entry["tables"] else "nothing compared"
    print(f"{label}: {name} {'pass' if entry['passed'] else 'MISS'} {worst}")
    for failure in entry["failed"]:
        print(f"  {prefix}{failure}")
    return 0 if entry["passed"] else 1


def cmd_predict(project, args):
    point = Point(args.vdd, args.temp)
    report = read_report(project, "held_out.json", "validate")
    sampling = Sampling(project)
    sigma_cells = sampling.cells()
    asked = project.cells(args.cells)
    judged_sigma = (read_report(project, "held_out_sigma.json", "sigma")
                    if any(cell in sigma_cells for cell in asked) else {"cells": {}})
    notes = extrapolated(project, point)
    for note in notes:
        print(f"predict: extrapolated, {note}")
    comments = [f"Generated by pavtfit predict --vdd {args.vdd} --temp {args.temp} from pavtfit's own "
                "ngspice runs; no table of the kit is read.",
                f"Models fitted on {len(project.training_points())} training points of {project.config['kit']} "
                f"{project.config.get('process', 'tt')}, with the kit header {project.config['header_corner']}.",
                "Extrapolated: " + ("; ".join(notes) if notes else "no, the point is inside the fit domain.")]
    cells, left_out, with_sigma, without_sigma, flagged = [], [], [], [], []
    for cell in asked:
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
        sigma_model = None
        if cell in sigma_cells:
            gate = judged_sigma["cells"].get(cell.full_name)
            try:
                sigma_model = lvf.SigmaModel(project, cell)
            except FlowError as error:
                left_out.append(f"{cell.full_name}: {error}")
                continue
            if gate is None or gate.get("model_sha256") != digest or gate.get("sigma_sha256") != sigma_model.sha256:
                left_out.append(f"{cell.full_name}: the held-out sigma gate has not judged this model")
                continue
            if not gate["passed"]:
                left_out.append(f"{cell.full_name}: held-out sigma miss, {'; '.join(gate['failed'])}")
                continue
        try:
            cells.append(lvf.library_cell(project, cell, point, model, sigma_model))
        except (FlowError, sigma.SigmaError, CarryError) as error:
            left_out.append(f"{cell.full_name}: no tables at this point, {error}")
            continue
        (with_sigma if sigma_model is not None else without_sigma).append(cell.full_name)
        flagged.append((cell, model))
    flags = inversion.header_lines(project, point.vdd, flagged, report)
    comments += flags
    comments += [f"Left out: {line}" for line in left_out] or ["Left out: none."]
    comments += lvf.header_lines(sampling, with_sigma, without_sigma)
    path = library_path(project, point) if args.out is None else args.out
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(path, point, project.header, cells, comments, project.waveform_slews())
    for line in left_out:
        print(f"predict: left out {line}")
    for line in flags:
        print(f"predict: {line.strip()}")
    print(f"predict: {corner_name(point.vdd, point.temp)} -> {path} ({len(cells)} cells, "
          f"{len(with_sigma)} with LVF)")
    return 0


def read_report(project, name, command):
    path = project.build / "reports" / name
    if not path.is_file():
        raise FlowError(f"{path} is missing: run pavtfit {command} before predict")
    return json.loads(path.read_text())


def cmd_sigma(project, args):
    """The held-out sigma gate: the LVF tables written at each sigma held-out point against direct runs."""
    sampling = Sampling(project)
    cells = [c for c in sampling.cells() if args.cells is None or c.name in args.cells]
    report = {"bound": f"{checks.SIGMA_PCT}% or {checks.SIGMA_PS} ps, whichever is larger",
              "samples": sampling.count(), "seeds": sampling.seeds(),
              "points": [[p.vdd, p.temp] for p in sampling.held_out_points()], "cells": {}}
    status = 0
    for cell in cells:
        try:
            model, digest = project.model(cell)
            sigma_model = lvf.SigmaModel(project, cell)
        except FlowError as error:
            entry = {"passed": False, "tables": {}, "failed": [str(error)]}
        else:
            entry = lvf.judge_cell(project, cell, model, sigma_model, project.build / "check" / "sigma")
            entry.update(model_sha256=digest, sigma_sha256=sigma_model.sha256, mean_shift={})
            for point in sampling.held_out_points():
                try:
                    entry["mean_shift"][point.tag] = lvf.mean_shift(project, cell, point)
                except (RunFailed, sigma.SigmaError) as error:
                    entry["mean_shift"][point.tag] = {"failed": str(error)}
        report["cells"][cell.full_name] = entry
        status |= print_verdict("held-out sigma", cell.full_name, entry, f"{cell.full_name} ",
                                lambda top: f"worst {top['error_pct']:.2f}% ({top['error_ps']:.3f} ps), "
                                            f"{top['ratio']:.2f} of the bound, at {top['point']} entry {top['entry']}")
    lvf.write_gate_report(project.build / "reports", report)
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
    rows = lvf.between_study(project, cell, point, library)
    lvf.write_between_report(project.build / "reports", cell, point, sampling, rows)
    misses = [r for r in rows if not r.get("worst")]
    for row in rows:
        if row.get("worst"):
            print(f"between: {cell.full_name} {row['table']} worst {row['error_pct']:.1f}% "
                  f"({row['error_ps']:.3f} ps), {row['ratio']:.2f} of the bound, at {row['slew']:.4g} ns, "
                  f"{row['load']:.4g} pF")
    print(f"between: {len(misses)} entries over {checks.SIGMA_PCT}% or {checks.SIGMA_PS} ps "
          f"(listed in build/reports/sigma_between.md)")
    return 0


def cmd_report(project, args):
    import subprocess
    from . import report
    reports = project.build / "reports"
    held_out = report.read_report(reports / "held_out.json")
    sweep = report.read_report(reports / "inversion_sweep.json")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    header = report.generated(args.command_line, commit)
    if args.only == "inversion":
        path = report.write_inversion_note(args.out, held_out, sweep, header)
        print(f"report: {path}")
        return 0
    if args.only == "proof":
        path = report.write_proof_note(args.out, *(report.read_report(reports / f"{name}.json") for name in
                                                   ("sampling", "order", "pocv", "mismatch_wiring")), header)
        print(f"report: {path}")
        return 0
    if args.signoff is None:
        raise FlowError("report needs --signoff, the report.json of signoff's run on the same build")
    signoff_report = json.loads(open(args.signoff).read())
    wall = [item.split("=", 1) for item in args.wall]
    judged_sigma = report.read_report(reports / "held_out_sigma.json") if Sampling(project).cells() else None
    between = report.read_report(reports / "sigma_between.json", required=False)
    deck_forms = report.read_report(Path(args.out) / "deck_forms.json")
    folder = report.write_results(args.out, held_out, signoff_report, project.build / "runs",
                                  header, wall, project.config["ci"]["cells"],
                                  judged_sigma, between, deck_forms, sweep)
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
    parser.add_argument("--scheduler", metavar="ADDRESS",
                        help=f"run the decks on the Dask scheduler at ADDRESS (tcp://host:8786), "
                             f"by default ${cluster.VARIABLE} or else on this machine")
    sub = parser.add_subparsers(dest="command", required=True)
    p = sub.add_parser("characterize", help="run the ngspice decks of a point set")
    p.add_argument("--points", nargs="+", default=["all"],
                   help="training, held_out, fresh, third, kit, inversion, sigma_training, "
                        "sigma_held_out, sigma_sampling, sigma or all")
    p.add_argument("--cells", nargs="+")
    p.add_argument("--limit", type=int, help="stop after this many new runs")
    p.add_argument("--between", action="store_true",
                   help="also the sample decks between the table entries, for the study at sigma.between_point")
    p.add_argument("--quiet", action="store_true")
    p = sub.add_parser("fit", help="fit every table entry over the training points")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("predict", help="write a Liberty file at one point")
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--temp", type=float, required=True)
    p.add_argument("--cells", nargs="+")
    p.add_argument("--out", type=Path)
    p = sub.add_parser("validate", help="held-out nominal check against direct runs")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("sigma", help="held-out sigma gate of the LVF tables against direct statistical runs")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("inversion", help="temperature inversion flags of every cell on a 50 mV grid over the domain")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("sampling", help="written sigma against a run of more samples on other seeds")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("order", help="order of written early and late sigma against the same-seed direct runs")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("pocv", help="OpenSTA's POCV shift on a one-arc path against K times the written sigma")
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--temp", type=float, required=True)
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("margin", help="early and late delay of every written arc at K sigma, at one slew and load")
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--temp", type=float, required=True)
    p.add_argument("--k", type=float, default=margin.DEFAULT_K)
    p.add_argument("--slew", type=float, required=True, help="input transition in ns")
    p.add_argument("--load", type=float, required=True, help="output load in pF")
    p.add_argument("--cells", nargs="+")
    p = sub.add_parser("mismatch", help="each device's delvto read back from the sample decks against the kit's spread")
    p.add_argument("--cell", help="cell to check (default sigma.wiring_cell)")
    p.add_argument("--vdd", type=float, help="with --temp, a point other than sigma.wiring_point")
    p.add_argument("--temp", type=float)
    p.add_argument("--quiet", action="store_true")
    sub.add_parser("between", help="study of sigma between the entries of the written tables at one point")
    sub.add_parser("cells", help="print the full names of the sample's cells")
    sub.add_parser("corners", help="print the sample's library corners as vdd:temp")
    p = sub.add_parser("report", help="short result notes for doc/results")
    p.add_argument("--signoff", help="signoff's report.json of the same build (every note but inversion)")
    p.add_argument("--only", choices=("inversion", "proof"), help="write this note alone")
    p.add_argument("--command-line", required=True, help="the command that made the build")
    p.add_argument("--wall", nargs="*", default=[], help="label=value pairs of measured times")
    p.add_argument("--out", default="doc/results")
    args = parser.parse_args(argv)
    args.scheduler = cluster.scheduler_address(args.scheduler)
    commands = {"characterize": cmd_characterize, "fit": cmd_fit, "predict": cmd_predict,
                "validate": cmd_validate, "report": cmd_report, "sigma": cmd_sigma, "between": cmd_between,
                "cells": cmd_cells, "corners": cmd_corners, "inversion": inversion.cmd_inversion,
                "sampling": proof.cmd_sampling, "order": proof.cmd_order, "margin": margin.cmd_margin, "pocv": proof.cmd_pocv,
                "mismatch": mismatch.cmd_mismatch}
    try:
        config = load_config(args.config)
        if args.sample == "ci":
            config["cells"] = config["ci"]["cells"]
            config["sigma"]["cells"] = config["ci"]["sigma_cells"]
            config["sigma"]["held_out"] = config["ci"]["sigma_held_out"]
            config["points"]["inversion_vdd"] = config["ci"]["inversion_vdd"]
        project = Project(config)
        return commands[args.command](project, args)
    except (FlowError, KitError, checks.CheckError) as error:
        print(f"pavtfit: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
