import argparse

from . import checks, lvf, lvf_expected, sigma
from .flow import FlowError, RunFailed, library_path
from .predict import cmd_predict
from .samples import Sampling


def cmd_sigma(project, args, pending=lvf_expected.PENDING):
    """The held-out sigma gate: the LVF tables written at each sigma held-out point against direct runs.

    A sigma cell with no sigma model passes only as excused by its plan:lvf row in pending.
    """
    sampling = Sampling(project)
    excused = lvf_expected.excused_cells(pending)
    cells = [c for c in sampling.cells() if args.cells is None or c.name in args.cells]
    report = {"bound": f"{checks.SIGMA_PCT}% or {checks.SIGMA_PS} ps, whichever is larger",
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
                sigma_model = lvf.SigmaModel(project, cell)
            except FlowError as error:
                sigma_model = None
                entry = lvf_expected.without_lvf(cell, str(error), excused, pending)
                entry.update(model_sha256=digest)
        if sigma_model is not None:
            entry = lvf.judge_cell(project, cell, model, sigma_model, project.build / "check" / "sigma")
            entry.update(model_sha256=digest, sigma_sha256=sigma_model.sha256, mean_shift={})
            for point in sampling.held_out_points():
                try:
                    entry["mean_shift"][point.tag] = lvf.mean_shift(project, cell, point)
                except (RunFailed, sigma.SigmaError) as error:
                    entry["mean_shift"][point.tag] = {"failed": str(error)}
        report["cells"][cell.full_name] = entry
        if entry.get("excused"):
            print(f"held-out sigma: {cell.full_name} excused, {entry['excused']}")
            continue
        status |= checks.print_verdict("held-out sigma", cell.full_name, entry, f"{cell.full_name} ",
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
