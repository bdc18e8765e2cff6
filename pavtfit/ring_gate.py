import math
import re
import subprocess

from . import cluster, pool, records, ring_spice
from .cells import cell as find_cell
from .deck import Point
from .flow import FlowError, library_path
from .ring_spice import measured_period, window_ns
from .ring_sta import parse, period, run_sta
from .rings import RINGS, RINGS_DIR, RingError, checked_files, ring_of, settings, write_files

BOUND_PCT = 10.0
REPORT = "rings"


def sample_corners(project, sample):
    """The corners that the sample's libraries are written at, in the order `pavtfit corners` prints."""
    if sample == "ci":
        return [Point(v, t) for v, t in project.config["ci"]["corners"]]
    points = []
    for point in project.held_out_points() + project.kit_corner_points():
        if point not in points:
            points.append(point)
    return points


def ring_cells(ring):
    return [find_cell(name).full_name for name in [ring.cell] + ([ring.inverter] if ring.inverter else [])]


def missing_cells(library, ring):
    text = library.read_text()
    return [name for name in ring_cells(ring) if not re.search(rf'^\s*cell \("{name}"\)', text, re.M)]


# OPENSTA
def time_ring(project, ring, point, caps, folder, ring_dir=RINGS_DIR, library=None):
    """OpenSTA's period of one ring from the library written at point; its SDF goes to folder."""
    library = library or library_path(project, point)
    if not library.is_file():
        raise RingError(f"{library} is missing: run pavtfit predict --vdd {point.vdd:g} --temp {point.temp:g}")
    absent = missing_cells(library, ring)
    if absent:
        raise RingError(f"{', '.join(absent)} not in {library.name}")
    iterations = settings(project.config)["slew_iterations"]
    folder.mkdir(parents=True, exist_ok=True)
    text = run_sta(library, [ring], ring_dir, folder, iterations)
    (folder / f"{ring.name}.sta.log").write_text(text)
    return period(parse(text, [ring], iterations)[ring.name], caps, ring.name)


# VERDICT
def ring_error(opensta_ns, ngspice_ns):
    """OpenSTA's period against ngspice's, in percent with its sign."""
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in (opensta_ns, ngspice_ns)):
        raise RingError(f"a period of {opensta_ns} ns against {ngspice_ns} ns cannot be judged")
    return 100.0 * (opensta_ns - ngspice_ns) / ngspice_ns


def verdict(rows, bound_pct=BOUND_PCT):
    """A cell's rows: passed, the row of largest error, and a line for each row that failed."""
    if not rows:
        raise RingError("no ring was judged")
    failed, judged = [], [row for row in rows if row.get("error_pct") is not None]
    for row in rows:
        if row.get("error_pct") is None:
            failed.append(f"{row['ring']} {row['point']}: {row.get('failed') or 'not judged'}")
        elif abs(row["error_pct"]) > bound_pct:
            failed.append(f"{row['ring']} {row['point']}: OpenSTA {row['opensta_ns']:.4f} ns, ngspice "
                          f"{row['ngspice_ns']:.4f} ns, {row['error_pct']:+.2f}% (bound {bound_pct:g}%)")
    worst = max(judged, key=lambda row: abs(row["error_pct"])) if judged else None
    return {"passed": not failed, "worst": worst, "failed": failed}


def gate(project, points, executor=None, ring_dir=RINGS_DIR, previous=None):
    """Every ring of the sample's cells at every point, OpenSTA against ngspice; rows and cell entries."""
    setting = settings(project.config)
    cells = project.cells()
    caps = {}
    for cell in cells:
        try:
            caps[cell.name] = checked_files(ring_of(cell), project.config, ring_dir)
        except RingError as error:
            caps[cell.name] = error

    # OPENSTA
    rows, jobs = [], []
    for point in points:
        library = library_path(project, point)
        for cell in cells:
            ring = ring_of(cell)
            row = {"ring": ring.name, "cell": cell.full_name, "point": point.tag, "vdd": point.vdd,
                   "temp": point.temp, "opensta_ns": None, "ngspice_ns": None, "error_pct": None,
                   "passed": False}
            rows.append(row)
            try:
                if isinstance(caps[cell.name], RingError):
                    raise caps[cell.name]
                row["absent"] = library.is_file() and bool(missing_cells(library, ring))
                timed = time_ring(project, ring, point, caps[cell.name], project.build / "rings" / point.tag,
                                  ring_dir)
                row.update(opensta_ns=timed["period_ns"], opensta=timed)
                jobs.append((row, ring_spice.job(project, ring, point, caps[cell.name],
                                                   window_ns(timed["period_ns"], setting))))
            except FlowError as error:
                row["failed"] = f"{'ngspice' if row['opensta_ns'] else 'OpenSTA'}: {error}"

    # NGSPICE
    pool.run_jobs([ring_job for _, ring_job in jobs], project.runs, project.build / "work", workers=project.workers(),
                  executor=executor)
    for row, ring_job in jobs:
        record = pool.load_result(project.runs, ring_job)
        try:
            row["ngspice_ns"] = measured_period(record, setting)
            row["error_pct"] = ring_error(row["opensta_ns"], row["ngspice_ns"])
        except RingError as error:
            row["failed"] = f"ngspice: {error}"
        row["cpu_s"] = record.get("cpu_s") if record else None
        row["passed"] = row["error_pct"] is not None and abs(row["error_pct"]) <= BOUND_PCT

    entries = {}
    for cell in cells:
        entry = verdict([row for row in rows if row["cell"] == cell.full_name])
        try:
            entry["model_sha256"] = project.model(cell)[1]
        except FlowError as error:
            entry.update(model_sha256=None, passed=False)
            entry["failed"].append(str(error))
        if any(row.get("absent") for row in rows if row["cell"] == cell.full_name):
            carried(entry, (previous or {}).get(cell.full_name))
        entries[cell.full_name] = entry
    return rows, entries


def carried(entry, before):
    """A cell that an earlier ring miss left out of the libraries keeps the errors measured then,
    because it cannot be timed again until its model changes."""
    if not records.judges(before, entry["model_sha256"]) or before.get("passed", True):
        return
    entry.update(failed=list(before.get("failed") or []), worst=entry["worst"] or before.get("worst"),
                 carried=True)


# REPORT
def read_report(project, required=True):
    return records.read(records.report_path(project.build, REPORT), "rings", {"cells": dict}, error=RingError,
                        required=required)


def ring_miss(project, cell, digest):
    """Why predict leaves the cell out after its ring missed with this model, else None."""
    report = read_report(project, required=False)
    entry = report["cells"].get(cell.full_name) if report else None
    if not records.judges(entry, digest) or entry.get("passed"):
        return None
    return "ring period miss, " + "; ".join(entry.get("failed") or ["no reason recorded"])


def write_report(project, sample, points, rows, entries, earlier=None):
    """rings.json and rings.md; the entries of cells outside this sample stay as the last run left them."""
    folder = records.folder(project.build)
    setting = settings(project.config)
    kept = [{key: value for key, value in row.items() if key != "opensta"} | (
        {"slew_ns": row["opensta"]["slew_ns"], "passes_ns": row["opensta"]["passes"]} if "opensta" in row else {})
        for row in rows]
    cells = {name: entry for name, entry in (earlier or {}).items() if name not in entries} | entries
    report = {"sample": sample, "bound_pct": BOUND_PCT, "settings": setting,
              "points": [[p.vdd, p.temp] for p in points], "cells": cells, "rows": kept}
    records.write(folder / f"{REPORT}.json", report)

    lines = ["# Ring periods", "",
             f"`pavtfit --sample {sample} rings` at commit {commit()} timed each ring of {setting['stages']} "
             f"stages, opened at n0, in OpenSTA from the library that predict wrote at each point and the "
             f"ring's SPEF ({setting['wire_ff']:g} fF a net), with the input slew set to the ring's own over "
             f"{setting['slew_iterations']} passes. ngspice ran the closed ring on the extracted netlists from "
             f"an initial condition and took the mean period of {setting['cycles']} cycles after "
             f"{setting['settle_cycles']} settling cycles. The bound is {BOUND_PCT:g}%. The rings of cells "
             f"outside the sample were not run.", "",
             "| ring | point | OpenSTA ns | ngspice ns | error % | ngspice CPU s | result |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for row in rows:
        result = "pass" if row["passed"] else ("MISS" if row["error_pct"] is not None else row["failed"])
        lines.append(f"| {row['ring']} | {row['point']} | {_number(row['opensta_ns'], '.4f')} | "
                     f"{_number(row['ngspice_ns'], '.4f')} | {_number(row['error_pct'], '+.2f')} | "
                     f"{_number(row.get('cpu_s'), '.1f')} | {result} |")
    (folder / f"{REPORT}.md").write_text("\n".join(lines) + "\n")


def commit():
    proc = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          cwd=RINGS_DIR.parent)
    return proc.stdout.strip() or "unknown"


def _number(value, form):
    return "" if value is None else format(value, form)


# COMMANDS
def cmd_rings(project, args):
    point = args.vdd is not None or args.temp is not None
    modes = [name for name, asked in (("--netlists", args.netlists), ("--sweep", args.sweep),
                                      ("--vdd with --temp", point)) if asked]
    if len(modes) > 1:
        raise RingError(f"rings takes one of {', '.join(modes)}")
    if args.netlists:
        for path in write_files(RINGS.values(), project.config):
            print(f"rings: wrote {path}")
        return 0
    if args.sweep:
        from .ring_sweep import cmd_sweep
        return cmd_sweep(project, args)
    if point:
        if args.vdd is None or args.temp is None:
            raise RingError("rings: --vdd and --temp go together")
        return print_point(project, Point(args.vdd, args.temp))
    with cluster.executor(getattr(args, "scheduler", None)) as executor:
        return run_gate(project, args.sample, executor)


def print_point(project, point):
    library = library_path(project, point)
    if not library.is_file():
        raise RingError(f"{library} is missing: run pavtfit predict --vdd {point.vdd:g} --temp {point.temp:g}")
    status = 0
    for cell in project.cells():
        ring = ring_of(cell)
        caps = checked_files(ring, project.config)
        absent = missing_cells(library, ring)
        if absent:
            print(f"rings: {ring.name} not timed, {', '.join(absent)} not in {library.name}")
            status = 1
            continue
        timed = time_ring(project, ring, point, caps, project.build / "rings" / point.tag)
        print(f"rings: {ring.name} {point.tag} period {timed['period_ns']:.4f} ns, "
              f"{1e3 / timed['period_ns']:.1f} MHz")
    return status


def run_gate(project, sample, executor=None):
    points = sample_corners(project, sample)
    earlier = (read_report(project, required=False) or {}).get("cells")
    rows, entries = gate(project, points, executor, previous=earlier)
    write_report(project, sample, points, rows, entries, earlier)
    for row in rows:
        if row["error_pct"] is None:
            print(f"rings: {row['ring']} {row['point']} {row['failed']}")
            continue
        print(f"rings: {row['ring']} {row['point']} OpenSTA {row['opensta_ns']:.4f} ns, ngspice "
              f"{row['ngspice_ns']:.4f} ns, {row['error_pct']:+.2f}% {'pass' if row['passed'] else 'MISS'}")
    status = 0
    for name, entry in entries.items():
        worst = entry["worst"]
        print(f"rings: {name} {'pass' if entry['passed'] else 'MISS'}"
              + (f", worst {worst['error_pct']:+.2f}% ({worst['ring']} {worst['point']})" if worst else ""))
        for line in entry["failed"]:
            print(f"  {line}")
        if entry.get("carried"):
            print("  kept from the last run, because that miss left the cell out of these libraries")
        status |= 0 if entry["passed"] else 1
    return status
