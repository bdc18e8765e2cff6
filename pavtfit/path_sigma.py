import argparse
import contextlib
import io
import json

import numpy as np

from . import cluster, lvf_expected, pool, sigma
from .checks import SIGMA_PCT as BOUND_PCT
from .checks import SIGMA_PS as BOUND_PS
from .flow import FlowError, library_path
from .liberty import LibertyError, read_lvf
from .path_gate import commit, time_point
from .path_spice import job as spice_job
from .path_spice import measured_delays
from .path_sta import EDGES, pocv_sigma
from .paths import DESIGN, PathError, describe
from .ring_gate import sample_corners
from .samples import Sampling

REPORT = "path_sigma"
SIDES = ("late", "early")


def study_points(project, sample):
    """The CI corners inside the sigma span, or every sigma held-out point for the library."""
    sampling = Sampling(project)
    if sample == "ci":
        return [p for p in sample_corners(project, sample) if lvf_expected.outside_span(sampling, p) is None]
    return sampling.held_out_points()


def library_at(project, point, sample):
    """The library that predict wrote at point, or one written for the study where predict writes none."""
    path = library_path(project, point)
    if point in sample_corners(project, sample):
        return path
    from .predict import cmd_predict
    path = project.build / "paths" / "sigma" / path.name
    path.parent.mkdir(parents=True, exist_ok=True)
    with contextlib.redirect_stdout(io.StringIO()):
        cmd_predict(project, argparse.Namespace(vdd=point.vdd, temp=point.temp, cells=None, out=path))
    return path


def lvf_cells(library):
    """Cells of the library whose every timing group carries sigma tables."""
    try:
        cells = read_lvf(library)
    except LibertyError as error:
        raise PathError(str(error)) from None
    return {name for name, timings in cells.items() if timings and all(t["sigma"] for t in timings)}


def timed_part(stages, with_lvf):
    """The last stages of the path whose cells all carry LVF: the index of the first of them."""
    first = len(stages)
    while first > 0 and stages[first - 1].cell.full_name in with_lvf:
        first -= 1
    if first == len(stages):
        raise PathError(f"the last stage of the path ({stages[-1].cell.full_name}) carries no LVF, so no part "
                        f"of the path can be studied")
    return first


def listed(opensta_ps, ngspice_ps):
    return abs(opensta_ps - ngspice_ps) > max(BOUND_PCT / 100.0 * ngspice_ps, BOUND_PS)


def study_point(project, point, sample, executor=None):
    """OpenSTA's POCV sigma of the path, or of its part whose cells carry LVF, against the samples."""
    library = library_at(project, point, sample)
    timed = time_point(project, point, project.build / "paths" / "sigma" / point.tag, library=library, pocv=True)
    stages = timed["stages"]
    first = timed_part(stages, lvf_cells(library))
    start_pin = None if first == 0 else f"{stages[first - 1].instance}/{stages[first - 1].cell.output}"
    start_net = stages[first].input

    sampling = Sampling(project)
    seeds = sampling.seeds()
    jobs = [spice_job(project, timed["netlist"], stages, timed["setting"], timed["caps"], point, k, seed,
                      label="sample") for k, seed in enumerate(seeds, 1)]
    pool.run_jobs(jobs, project.runs, project.build / "work", workers=project.workers(), executor=executor)
    delays = {edge: [] for edge in EDGES}
    for job in jobs:
        try:
            measured = measured_delays(pool.load_result(project.runs, job), stages, timed["setting"], point.vdd)
        except PathError as error:
            raise PathError(f"{point.tag} seed {job.meta['seed']}: {error}") from None
        for edge in EDGES:
            nets = measured[edge]["net_ns"]
            delays[edge].append(nets[stages[-1].output] - (nets[start_net] if first else 0.0))

    rows = []
    for edge in EDGES:
        try:
            _, early, late = sigma.one_sided(np.array(delays[edge]), len(seeds))
        except sigma.SigmaError as error:
            raise PathError(f"{point.tag} {edge}: {error}") from None
        direct = {"late": float(late) * 1e3, "early": float(early) * 1e3}
        opensta = {side: value * 1e3 for side, value in pocv_sigma(timed["found"], edge, start_pin).items()}
        for side in SIDES:
            if direct[side] <= 0:
                raise PathError(f"{point.tag} {edge} {side}: the samples give a sigma of zero")
            rows.append({"point": point.tag, "edge": edge, "side": side, "opensta_ps": opensta[side],
                         "ngspice_ps": direct[side], "ratio": opensta[side] / direct[side],
                         "listed": listed(opensta[side], direct[side])})
    part = describe(stages[first:]) + ("" if first == 0 else f", from {start_net}")
    return {"point": point.tag, "library": str(library), "part": part, "whole": first == 0,
            "samples": len(seeds), "rows": rows}


def write_report(project, sample, studies):
    folder = project.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{REPORT}.json").write_text(json.dumps({"sample": sample, "commit": commit(),
                                                       "bound_pct": BOUND_PCT, "bound_ps": BOUND_PS,
                                                       "points": studies}, indent=1))
    lines = ["# Path sigma", "",
             f"`pavtfit --sample {sample} paths --sigma` at commit {commit()} timed designs/{DESIGN}.v, mapped "
             f"with the library at each point, in OpenSTA's POCV mode from its LVF tables, and ran the same "
             f"mapped netlist in ngspice once a seed with device mismatch. Sigma is the project's one-sided "
             f"estimator over the samples. Where a cell of the path carries no LVF, the study times the "
             f"last stages whose cells all carry it, from the net before them. A difference over "
             f"{BOUND_PCT:g}% or {BOUND_PS:g} ps is listed and fails nothing.", "",
             "| point | part | output edge | side | OpenSTA ps | ngspice ps | ratio | listed |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for study in studies:
        for row in study["rows"]:
            lines.append(f"| {row['point']} | {study['part']} | {row['edge']} | {row['side']} | "
                         f"{row['opensta_ps']:.3f} | {row['ngspice_ps']:.3f} | {row['ratio']:.3f} | "
                         f"{'yes' if row['listed'] else ''} |")
    (folder / f"{REPORT}.md").write_text("\n".join(lines) + "\n")


def cmd_path_sigma(project, args):
    """The study at the sample's points; a difference is printed and fails nothing, a study that
    cannot run fails."""
    points = study_points(project, args.sample)
    if not points:
        raise PathError(f"paths --sigma: no point of the {args.sample} sample lies inside the sigma span")
    studies = []
    with cluster.executor(getattr(args, "scheduler", None)) as executor:
        for point in points:
            try:
                studies.append(study_point(project, point, args.sample, executor))
            except FlowError as error:
                raise PathError(f"paths --sigma at {point.tag}: {error}") from None
    write_report(project, args.sample, studies)
    for study in studies:
        print(f"paths: sigma at {study['point']} over {study['samples']} samples, {study['part']}")
        for row in study["rows"]:
            print(f"  {row['edge']} {row['side']}: OpenSTA {row['opensta_ps']:.3f} ps, ngspice "
                  f"{row['ngspice_ps']:.3f} ps, ratio {row['ratio']:.3f}{' (listed)' if row['listed'] else ''}")
    return 0
