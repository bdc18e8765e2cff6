import json
import math
import subprocess

from . import cluster, pool
from .deck import Point
from .flow import FlowError, library_path
from .mapping import library_cells, map_design
from .path_spice import job as spice_job
from .path_spice import measured_delays
from .path_sta import EDGES, check_wires, parse, run_sta, timing
from .paths import DESIGN, DESIGNS_DIR, PathError, case_files, cases, cells_on, describe, load_design
from .ring_gate import sample_corners
from .ring_sta import SDF_PCT

BOUND_PCT = 10.0
REPORT = "paths"


# ONE POINT
def time_point(project, point, folder, library=None, design_dir=DESIGNS_DIR, pocv=False, case=DESIGN):
    """Map the case's design with the library written at point and time it in OpenSTA; the pieces
    that the ngspice run and the sigma study need."""
    library = library or library_path(project, point)
    if not library.is_file():
        raise PathError(f"{library} is missing: run pavtfit predict --vdd {point.vdd:g} --temp {point.temp:g}")
    setting, design = case_files(case, design_dir)
    top = setting["design"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist, mapped = map_design(library, design["verilog"], top, folder)
    setting, stages, caps = load_design(netlist, design_dir, case)
    text = run_sta(library, mapped, top, design["spef"], folder / f"{top}.sdf", setting, sorted(caps), pocv)
    (folder / "sta.log").write_text(text)
    found = parse(text, pocv)
    check_wires(found, caps)
    timed = timing(found, stages, setting)
    check_sdf(timed)
    return {"library": library, "netlist": netlist, "setting": setting, "stages": stages, "caps": caps,
            "found": found, "timed": timed}


def check_sdf(timed, pct=SDF_PCT):
    """The path read back from the SDF must be the path timed from the library, edge by edge."""
    for edge in EDGES:
        delay, sdf = timed[edge]["delay_ns"], timed[edge]["sdf_ns"]
        if not (math.isfinite(sdf) and abs(sdf - delay) <= pct / 100.0 * delay):
            raise PathError(f"the SDF read back gives {sdf:.6f} ns against {delay:.6f} ns on the {edge} "
                            f"output edge")


# VERDICT
def path_error(opensta_ns, ngspice_ns):
    """OpenSTA's path delay against ngspice's, in percent with its sign."""
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in (opensta_ns, ngspice_ns)):
        raise PathError(f"a path delay of {opensta_ns} ns against {ngspice_ns} ns cannot be judged")
    return 100.0 * (opensta_ns - ngspice_ns) / ngspice_ns


def verdict(rows, bound_pct=BOUND_PCT):
    """Rows of one case at one point: passed, the row of largest error, and a line for each row that failed."""
    if not rows:
        raise PathError("no path was judged")
    failed = []
    for row in rows:
        where = f"{row['case']} {row['point']}" if row.get("case") else row["point"]
        if row.get("error_pct") is None:
            failed.append(f"{where} {row['edge']}: {row.get('failed') or 'not judged'}")
        elif abs(row["error_pct"]) > bound_pct:
            failed.append(f"{where} {row['edge']}: OpenSTA {row['opensta_ns']:.4f} ns, ngspice "
                          f"{row['ngspice_ns']:.4f} ns, {row['error_pct']:+.2f}% (bound {bound_pct:g}%)")
    judged = [row for row in rows if row.get("error_pct") is not None]
    worst = max(judged, key=lambda row: abs(row["error_pct"])) if judged else None
    return {"passed": not failed, "worst": worst, "failed": failed}


def gate(project, points, executor=None, design_dir=DESIGNS_DIR, previous=None, names=None):
    """Every case mapped and timed at every point, OpenSTA against ngspice; rows and point entries.

    A point's entry holds one entry for each case, and passes when every case passes.
    """
    names = names or cases(project.config)
    rows, jobs, entries = [], [], {}
    for point in points:
        entries[point.tag] = {"point": point.tag, "vdd": point.vdd, "temp": point.temp, "cases": {}}
        for case in names:
            entry = {"case": case, "cells": [], "path": None}
            entries[point.tag]["cases"][case] = entry
            base = {"case": case, "point": point.tag, "vdd": point.vdd, "temp": point.temp, "opensta_ns": None,
                    "ngspice_ns": None, "error_pct": None, "passed": False}
            try:
                timed = time_point(project, point, project.build / "paths" / case / point.tag,
                                   design_dir=design_dir, case=case)
                entry.update(cells=cells_on(timed["netlist"]), path=describe(timed["stages"]),
                             design=timed["setting"]["design"])
                job = spice_job(project, timed["netlist"], timed["stages"], timed["setting"], timed["caps"], point)
                jobs.append((case, point, timed, job))
                for edge in EDGES:
                    rows.append(dict(base, edge=edge, opensta_ns=timed["timed"][edge]["delay_ns"],
                                     sdf_ns=timed["timed"][edge]["sdf_ns"], stages=timed["timed"][edge]["stages"]))
            except FlowError as error:
                library = library_path(project, point)
                before = case_entry(previous, point.tag, case)
                entry["absent"] = library.is_file() and any(name not in library_cells(library)
                                                             for name in before.get("cells") or [])
                rows += [dict(base, edge=edge, failed=f"OpenSTA: {error}") for edge in EDGES]

    # NGSPICE
    pool.run_jobs([job for *_, job in jobs], project.runs, project.build / "work", workers=project.workers(),
                  executor=executor)
    for case, point, timed, job in jobs:
        record = pool.load_result(project.runs, job)
        judged = [row for row in rows if row["point"] == point.tag and row["case"] == case]
        try:
            measured = measured_delays(record, timed["stages"], timed["setting"], point.vdd)
        except PathError as error:
            for row in judged:
                row["failed"] = f"ngspice: {error}"
            continue
        for row in judged:
            row["ngspice_ns"] = measured[row["edge"]]["delay_ns"]
            row["ngspice_nets_ns"] = measured[row["edge"]]["net_ns"]
            row["error_pct"] = path_error(row["opensta_ns"], row["ngspice_ns"])
            row["passed"] = abs(row["error_pct"]) <= BOUND_PCT
            row["cpu_s"] = record.get("cpu_s")

    for tag, point_entry in entries.items():
        for case, entry in point_entry["cases"].items():
            entry.update(verdict([row for row in rows if row["point"] == tag and row["case"] == case]))
            entry["model_sha256"] = {}
            for name in entry["cells"]:
                try:
                    entry["model_sha256"][name] = project.model(project.cells([name])[0])[1]
                except FlowError:
                    entry["model_sha256"][name] = None
            if entry.get("absent"):
                carried(entry, case_entry(previous, tag, case))
        point_entry.update(point_verdict(point_entry["cases"]))
    return rows, entries


def point_verdict(case_entries):
    """A point passes when every case passes; its worst row is the worst of any case."""
    if not case_entries:
        raise PathError("no case was timed")
    judged = list(case_entries.values())
    worsts = [entry["worst"] for entry in judged if entry.get("worst")]
    return {"passed": all(entry["passed"] for entry in judged),
            "failed": [line for entry in judged for line in entry["failed"]],
            "worst": max(worsts, key=lambda row: abs(row["error_pct"])) if worsts else None}


def case_entry(previous, tag, case):
    """A case's entry at a point in an earlier report, or an empty one."""
    return (((previous or {}).get(tag) or {}).get("cases") or {}).get(case) or {}


def carried(entry, before):
    """A case whose earlier miss left cells out of this point's library keeps the errors measured
    then, because the path cannot be mapped again until their models change."""
    if not before or before.get("passed", True):
        return
    entry.update(failed=list(before.get("failed") or []), worst=entry["worst"] or before.get("worst"),
                 cells=before.get("cells") or [], model_sha256=before.get("model_sha256") or {},
                 path=before.get("path"), design=before.get("design"), passed=False, carried=True)


# REPORT
def read_report(project, required=True):
    path = project.build / "reports" / f"{REPORT}.json"
    if not path.is_file():
        if required:
            raise PathError(f"{path} is missing: run the timed-path gate")
        return None
    try:
        report = json.loads(path.read_text())
        if not isinstance(report["points"], dict):
            raise TypeError
    except (ValueError, KeyError, TypeError):
        raise PathError(f"{path} cannot be read: run the timed-path gate again") from None
    return report


def path_miss(project, cell, digest, point):
    """Why predict leaves the cell out of the library at point after a timed path through it missed
    there with this model, else None."""
    report = read_report(project, required=False)
    entry = report["points"].get(point.tag) if report else None
    reasons = []
    for case in (entry or {}).get("cases", {}).values():
        if case.get("passed") or cell.full_name not in (case.get("cells") or []):
            continue
        if (case.get("model_sha256") or {}).get(cell.full_name) != digest:
            continue
        reasons += case.get("failed") or [f"{case.get('case')}: no reason recorded"]
    return "timed path miss, " + "; ".join(reasons) if reasons else None


def commit():
    proc = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          cwd=DESIGNS_DIR.parent)
    return proc.stdout.strip() or "unknown"


def _number(value, form):
    return "" if value is None else format(value, form)


def write_report(project, sample, points, rows, entries, command=None):
    folder = project.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    report = {"sample": sample, "bound_pct": BOUND_PCT, "commit": commit(),
              "points": entries, "rows": rows}
    (folder / f"{REPORT}.json").write_text(json.dumps(report, indent=1))

    described = {}
    for entry in entries.values():
        for case, found in entry["cases"].items():
            if found.get("path") and case not in described:
                described[case] = (found.get("design"), found["path"])
    names = list(dict.fromkeys(row["case"] for row in rows))
    lines = ["# Timed paths", "",
             f"`{command or f'pavtfit --sample {sample} paths'}` at commit {commit()} mapped the design of "
             f"each case in designs/ with the library written at each point, timed it in OpenSTA from that "
             f"library and the design's SPEF with the side inputs under case analysis, and ran the same "
             f"mapped netlist in ngspice on the extracted netlists. The delay is from the input's 50% to the "
             f"output's 50%, and the bound is {BOUND_PCT:g}%. The SDF column is the path that OpenSTA times "
             f"after reading back its own SDF, which puts the default arc on a when arc's stage, so it is "
             f"given and not judged.", "",
             "| case | design | path |", "| --- | --- | --- |"]
    for case in names:
        design, path = described.get(case, (None, "not mapped"))
        lines.append(f"| {case} | {f'designs/{design}.v' if design else ''} | {path} |")
    lines += ["", "| case | point | output edge | OpenSTA ns | ngspice ns | error % | SDF read back ns | "
              "ngspice CPU s | result |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        result = "pass" if row["passed"] else ("MISS" if row["error_pct"] is not None else row.get("failed"))
        lines.append(f"| {row['case']} | {row['point']} | {row['edge']} | {_number(row['opensta_ns'], '.4f')} | "
                     f"{_number(row['ngspice_ns'], '.4f')} | {_number(row['error_pct'], '+.2f')} | "
                     f"{_number(row.get('sdf_ns'), '.4f')} | {_number(row.get('cpu_s'), '.2f')} | {result} |")
    (folder / f"{REPORT}.md").write_text("\n".join(lines) + "\n")


# COMMANDS
def cmd_paths(project, args):
    """The gate at the sample's corners, or with --vdd and --temp OpenSTA against ngspice at one point
    (judged, with no report written); --sigma runs the path sigma study instead."""
    if getattr(args, "sigma", False):
        from .path_sigma import cmd_path_sigma
        return cmd_path_sigma(project, args)
    vdd, temp = getattr(args, "vdd", None), getattr(args, "temp", None)
    if (vdd is None) != (temp is None):
        raise PathError("paths: --vdd and --temp go together")
    with cluster.executor(getattr(args, "scheduler", None)) as executor:
        if vdd is not None:
            rows, entries = gate(project, [Point(vdd, temp)], executor)
            return print_rows(rows, entries)
        points = sample_corners(project, args.sample)
        earlier = (read_report(project, required=False) or {}).get("points")
        rows, entries = gate(project, points, executor, previous=earlier)
    write_report(project, args.sample, points, rows, entries)
    return print_rows(rows, entries)


def print_rows(rows, entries):
    for row in rows:
        where = f"paths: {row['case']} {row['point']} {row['edge']}"
        if row["error_pct"] is None:
            print(f"{where} {row.get('failed')}")
            continue
        print(f"{where} OpenSTA {row['opensta_ns']:.4f} ns, ngspice {row['ngspice_ns']:.4f} ns, "
              f"{row['error_pct']:+.2f}% {'pass' if row['passed'] else 'MISS'}")
    status = 0
    for tag, point_entry in entries.items():
        for case, entry in point_entry["cases"].items():
            worst = entry["worst"]
            print(f"paths: {case} {tag} {'pass' if entry['passed'] else 'MISS'}"
                  + (f", worst {worst['error_pct']:+.2f}% ({worst['edge']})" if worst else ""))
            for line in entry["failed"]:
                print(f"  {line}")
            if not entry["passed"] and entry["cells"]:
                print(f"  cells on the path, which predict leaves out of this library: {', '.join(entry['cells'])}")
            if entry.get("carried"):
                print("  kept from the last run, because that miss left cells out of this library")
        status |= 0 if point_entry["passed"] else 1
    return status
