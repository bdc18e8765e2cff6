import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np
import yaml

from . import checks, deck, kit, liberty, pool, records, store
from .deck import Point
from .flow import PACKAGE_ROOT, library_path, parse_corner
from .peer_direct import PeerError, judge

RUNNER = Path(__file__).with_name("peer_charlib.py")
PYTHON = "PAVTFIT_CHARLIB_PYTHON"      # a Python with CharLib, where it is not this one
POINTS = ("tt_025C_1v80", "1.72:85")
CPU_CELL = "inv_1"
CPU_POINT = Point(1.80, 25.0)
TABLES = liberty.TABLES




# POINTS AND FOLDERS
def parse_point(text):
    """A corner name (tt_025C_1v80) or vdd:temp (1.72:85)."""
    if ":" not in text:
        return parse_corner(text)
    try:
        vdd, temp = (float(part) for part in text.split(":"))
    except ValueError:
        raise PeerError(f"peer: point {text} is neither a corner name nor vdd:temp")
    if not (np.isfinite(vdd) and np.isfinite(temp)):
        raise PeerError(f"peer: point {text} is not finite")
    return Point(vdd, temp)


def folder(project, point, cell=None):
    base = project.build / "peer" / point.tag
    return base / cell.name if cell else base


# CHARLIB CONFIGURATION
def thresholds(header):
    """CharLib's logic thresholds, which hold one pair for both edges and no slew derate."""
    t = header.thresholds
    pairs = [("input_threshold_pct_rise", "output_threshold_pct_rise"),
             ("input_threshold_pct_fall", "output_threshold_pct_fall"),
             ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
             ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")]
    for first, second in pairs:
        if t[first] != t[second]:
            raise PeerError(f"peer: CharLib takes one value for {first} and {second}, "
                            f"the kit header has {t[first]:g} and {t[second]:g}")
    if t["slew_derate_from_library"] != 1.0:
        raise PeerError(f"peer: CharLib has no slew derate, the kit header has "
                        f"{t['slew_derate_from_library']:g}")
    return {"low": t["slew_lower_threshold_pct_rise"] / 100, "high": t["slew_upper_threshold_pct_rise"] / 100,
            "low_to_high": t["input_threshold_pct_rise"] / 100, "high_to_low": t["input_threshold_pct_fall"] / 100}


def model_lines(project):
    """The model subset of the product's decks, without mismatch."""
    text = (deck.DECKS / "arcs.sp").read_text()
    lines = [line for line in text.splitlines() if line.startswith((".param", ".include"))]
    return Template("\n".join(lines)).substitute(
        mismatch=0, process=project.config.get("process", "tt"),
        models=str(kit.models_dir(project.config["kit"]))) + "\n"


def wrapped_netlist(netlist_text, cell):
    """The extracted cell under a wrapper that ties its wells to the rails.

    CharLib 1.0.0 knows only the supply and ground ports and leaves every other port on one
    floating net, so VPB and VNB would float together. The wrapper is written first because
    CharLib takes the first .subckt line that holds the cell name.
    """
    ports = deck.subckt_ports(netlist_text, cell)
    inner = f"{cell.full_name}_extracted"
    wells = {"VPB": "VPWR", "VNB": "VGND"}
    outer = [port for port in ports if port not in wells]
    renamed = re.sub(rf"\b{cell.full_name}\b", inner, netlist_text)
    return (f".subckt {cell.full_name} {' '.join(outer)}\n"
            f"x_cell {' '.join(wells.get(port, port) for port in ports)} {inner}\n"
            f".ends {cell.full_name}\n\n{renamed.strip()}\n")


def charlib_config(project, cell, point):
    header = project.header
    if header.units["time_unit"] != "1ns" or header.capacitive_load_unit != (1.0, "pf"):
        raise PeerError(f"peer: CharLib is set up here for ns and pF, the kit header has "
                        f"{header.units['time_unit']} and {header.capacitive_load_unit}")
    slews, loads = project.grid(cell)
    settings = {
        "lib_name": f"charlib_{point.tag}", "simulator": "ngspice-shared", "results_dir": "results",
        "units": {"time": "ns", "voltage": "V", "capacitive_load": "pF"},
        "named_nodes": {"vdd": {"name": "VPWR", "voltage": float(point.vdd)},
                        "vss": {"name": "VGND", "voltage": 0.0}},
        "logic_thresholds": thresholds(header),
        "temperature": float(point.temp),
        "cell_defaults": {"models": ["models.spice"], "slews": [float(s) for s in slews],
                          "loads": [float(c) for c in loads]},
    }
    # CharLib evaluates a function as Python with ! made into "not", which is a syntax error
    # right after &, so every negated pin goes in parentheses as in CharLib's own table
    expression = re.sub(r"!(\w+)", r"(!\1)", cell.function.replace(" ", ""))
    function = f"{cell.output}={expression}"
    cells = {cell.full_name: {"netlist": "cell.spice", "inputs": list(cell.inputs), "outputs": [cell.output],
                              "functions": [function]}}
    return {"settings": settings, "cells": cells}


def write_run_folder(project, cell, point):
    target = folder(project, point, cell)
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    (target / "charlib.yml").write_text(yaml.safe_dump(charlib_config(project, cell, point), sort_keys=False))
    (target / "models.spice").write_text(model_lines(project))
    (target / "cell.spice").write_text(wrapped_netlist(project.netlist(cell), cell))
    (target / ".spiceinit").write_text(pool.SPICEINIT)
    return target


def handed_grid(run_folder, cell):
    """Slews and loads as CharLib reads them from its configuration."""
    config = yaml.safe_load((Path(run_folder) / "charlib.yml").read_text())
    defaults = config["settings"]["cell_defaults"]
    own = config["cells"][cell.full_name]
    return own.get("slews", defaults["slews"]), own.get("loads", defaults["loads"])


# CHARLIB RUN
def charlib_python():
    return os.environ.get(PYTHON) or sys.executable


def run_charlib(project, cell, point):
    """CharLib on one cell at one point, in a process of its own; its CPU comes from wait4."""
    # CharLib runs inside its folder, so the folder is handed to it by its whole path
    target = write_run_folder(project, cell, point).resolve()
    python = charlib_python()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(target / "charlib.log", "w") as log:
        child = subprocess.Popen([python, str(RUNNER), str(target)], cwd=target, env=env,
                                 stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    wall = time.monotonic() - start
    record = {"cell": cell.name, "point": [point.vdd, point.temp], "cpu_s": usage.ru_utime + usage.ru_stime,
              "wall_s": wall, "folder": str(target)}
    try:
        outcome = json.loads((target / "status.json").read_text())
    except (OSError, ValueError):
        tail = (target / "charlib.log").read_text(errors="replace").strip().splitlines()[-1:]
        record.update(ok=False, crashed=True,
                      message=f"{python} ended with status {os.waitstatus_to_exitcode(status)} and no "
                              f"status.json ({tail[0] if tail else 'no output'})")
        return record
    record.update(ok=bool(outcome.get("ok")), crashed=False,
                  message=" ".join([outcome.get("message", "")] + outcome.get("ngspice", [])).strip())
    if record["ok"] and not (target / "results" / f"charlib_{point.tag}.lib").is_file():
        record.update(ok=False, message=f"CharLib wrote no results/charlib_{point.tag}.lib")
    return record


# LIBERTY READING
def attribute(group, name):
    for key, values, _ in group.attributes:
        if key == name:
            return values[0] if values else None
    return None


def same_axis(values, axis, exact):
    values, axis = np.asarray(values, dtype=float), np.asarray(axis, dtype=float)
    if values.shape != axis.shape:
        return False
    return bool(np.all(values == axis)) if exact else bool(np.allclose(values, axis, rtol=1e-6, atol=0))


def read_charlib(path, cell, grid):
    """CharLib's tables of one cell by related pin, on our grid exactly."""
    source = str(path)
    try:
        library = liberty.parse(Path(path).read_text(), source)
    except OSError as error:
        raise PeerError(f"{source}: CharLib's library cannot be read ({error.strerror or error})")
    except liberty.LibertyError as error:
        raise PeerError(f"CharLib's library is garbled: {error}")
    found = [g for g in library.groups if g.kind == "cell" and g.args and str(g.args[0]).upper() == cell.full_name.upper()]
    if len(found) != 1:
        raise PeerError(f"{source}: no cell {cell.full_name} in CharLib's library")
    tables = {}
    for pin in found[0].groups:
        if pin.kind != "pin" or not pin.args or str(pin.args[0]).upper() != cell.output:
            continue
        for timing in (g for g in pin.groups if g.kind == "timing"):
            related = attribute(timing, "related_pin")
            if related is None or related.upper() in tables:
                raise PeerError(f"{source}:{timing.line}: a timing group without a related pin, or one twice")
            own = {}
            for child in timing.groups:
                if child.kind not in TABLES:
                    continue
                try:
                    table = liberty.read_table(child, source, False)
                except liberty.LibertyError as error:
                    raise PeerError(f"CharLib's library is garbled: {error}")
                if not (same_axis(table["index_1"], grid[0], True) and same_axis(table["index_2"], grid[1], True)):
                    raise PeerError(f"{source}:{child.line}: CharLib's {child.kind} of {related} is not on our grid")
                own[child.kind] = table["values"]
            missing = [name for name in TABLES if name not in own]
            if missing:
                raise PeerError(f"{source}:{timing.line}: CharLib gave {related} no {', '.join(missing)}")
            tables[related.upper()] = own
    if not tables:
        raise PeerError(f"{source}: CharLib's {cell.full_name} has no timing group")
    return tables


def read_pavtfit(path, cell, grid):
    """pavtfit's arcs without when by related pin. A pin with arcs of both senses gives, per
    entry, the slowest of them, as CharLib keeps one timing group a pin."""
    if not Path(path).is_file():
        raise PeerError(f"{path} is missing: run pavtfit predict at this point")
    try:
        cells = liberty.read_lvf(path)
    except liberty.LibertyError as error:
        raise PeerError(f"pavtfit's library cannot be read: {error}")
    if cell.full_name not in cells:
        raise PeerError(f"{path} has no {cell.full_name}, so its CharLib entries have no partner")
    by_pin = {}
    for timing in cells[cell.full_name]:
        if timing["when"] is not None:
            continue
        for name, table in timing["tables"].items():
            if not (same_axis(table["index_1"], grid[0], False) and same_axis(table["index_2"], grid[1], False)):
                raise PeerError(f"{path}: {cell.full_name} {timing['related_pin']} {name} is not on the grid "
                                f"that CharLib was given")
        by_pin.setdefault(timing["related_pin"].upper(), []).append(timing["tables"])
    return {pin: {name: np.maximum.reduce([t[name]["values"] for t in group]) for name in TABLES}
            for pin, group in by_pin.items()}


def pairs(charlib, ours, cell, point):
    """Every arc of each side must have a partner on the other."""
    for pin in ours:
        if pin not in charlib:
            raise PeerError(f"{cell.name} at {point.tag}: pavtfit's {pin} to {cell.output} has no partner in CharLib's library")
    for pin in charlib:
        if pin not in ours:
            raise PeerError(f"{cell.name} at {point.tag}: CharLib's {pin} to {cell.output} has no partner in pavtfit's library")
    return sorted(ours)


# ARITHMETIC
def differences(charlib, ours):
    """CharLib over pavtfit minus one, per entry."""
    charlib, ours = np.asarray(charlib, dtype=float), np.asarray(ours, dtype=float)
    if charlib.shape != ours.shape:
        raise PeerError(f"tables of {charlib.shape} and {ours.shape} entries have no partner entry by entry")
    if not (np.isfinite(charlib).all() and np.isfinite(ours).all()):
        raise PeerError("a table value is missing or not finite")
    if (ours == 0).any():
        raise PeerError("a pavtfit value is 0, so CharLib over pavtfit is not defined there")
    return charlib / ours - 1.0


def summary(charlib, ours, slews, loads):
    """Entries, median difference, 95th percentile of its size, and the worst entry."""
    difference = differences(charlib, ours)
    size = np.abs(difference)
    i, j = np.unravel_index(int(np.argmax(size)), size.shape)
    share = checks.entry_errors(charlib, ours)[0]
    return {"entries": int(difference.size), "median": float(np.median(difference)),
            "p95": float(np.percentile(size, 95)), "worst": float(difference[i, j]),
            "entry": [int(i), int(j)], "slew": float(slews[i]), "load": float(loads[j]),
            "charlib": float(np.asarray(charlib)[i, j]), "pavtfit": float(np.asarray(ours)[i, j]),
            "disputed": int((share > 1.0).sum())}


EDGES = np.linspace(-0.6, 0.6, 49)     # 2.5% bins; differences beyond go to the outer bins


def histogram(difference, edges=EDGES):
    values = np.clip(np.ravel(difference), edges[0], edges[-1])
    counts, _ = np.histogram(values, bins=edges)
    return counts


# CPU OF BOTH TOOLS
def pavtfit_cpu(project, cell, point):
    """pavtfit's own decks of the cell at the point, run afresh into a store of the study's own."""
    runs = project.build / "peer" / "cpu_runs"
    if runs.exists():
        shutil.rmtree(runs)
    jobs = project.jobs(cell, point)
    pool.run_jobs(jobs, runs, project.build / "peer" / "work", workers=1, quiet=True)
    cpu = 0.0
    for job in jobs:
        result = store.load(runs, job)
        if result is None or not result["ok"] or "cpu_s" not in result:
            raise PeerError(f"{job.label}: pavtfit's run for the CPU comparison failed or has no CPU")
        cpu += result["cpu_s"]
    slews, loads = project.grid(cell)
    return cpu, len(jobs) * len(slews) * len(loads)


# STUDY
def compare_cell(project, cell, point, run, trained):
    grid = project.grid(cell)
    charlib = read_charlib(Path(run["folder"]) / "results" / f"charlib_{point.tag}.lib", cell, grid)
    ours = read_pavtfit(library_path(project, point), cell, grid)
    compared = {pin: {name: {"charlib": charlib[pin][name], "pavtfit": ours[pin][name]} for name in TABLES}
                for pin in pairs(charlib, ours, cell, point)}
    verdicts, direct_runs = judge(project, cell, point, compared, trained)
    slews, loads = grid
    return {"pins": {pin: {name: dict(summary(t["charlib"], t["pavtfit"], slews, loads),
                                      difference=differences(t["charlib"], t["pavtfit"]).tolist(),
                                      verdicts=verdicts.get(pin, {}).get(name, []))
                           for name, t in tables.items()} for pin, tables in compared.items()},
            "direct_runs": direct_runs}


def study(project, cells, points, workers=None):
    """CharLib on every cell at every point, compared entry by entry with pavtfit's library."""
    workers = workers or project.workers()
    trained = set(project.training_points())
    for point in points:
        if not library_path(project, point).is_file():
            raise PeerError(f"{library_path(project, point)} is missing: run pavtfit predict --vdd {point.vdd:g} "
                            f"--temp {point.temp:g} before the study")
    out = {"points": [[p.vdd, p.temp] for p in points], "cells": [c.name for c in cells],
           "runs": [], "compared": [], "not_characterised": [], "cpu": None,
           "python": charlib_python(), "ngspice": store.version_line(store.ngspice_version())}

    # CPU pair first and alone, so that neither tool shares its core
    todo = [(cell, point) for point in points for cell in cells]
    first = [(c, p) for c, p in todo if c.name == CPU_CELL and p == CPU_POINT]
    runs = {}
    if first:
        cell, point = first[0]
        runs[(cell.name, point)] = run_charlib(project, cell, point)
        cpu, entries = pavtfit_cpu(project, cell, point)
        run = runs[(cell.name, point)]
        if not run["ok"]:
            raise PeerError(f"peer: CharLib could not characterise {cell.name} at {point.tag} for the CPU "
                            f"comparison: {run['message']}")
        out["cpu"] = {"cell": cell.name, "point": [point.vdd, point.temp], "entries": entries,
                      "pavtfit_s": cpu, "charlib_s": run["cpu_s"], "charlib_wall_s": run["wall_s"]}
    rest = [(c, p) for c, p in todo if (c.name, p) not in runs]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as executor:
        for (cell, point), run in zip(rest, executor.map(lambda pair: run_charlib(project, *pair), rest)):
            runs[(cell.name, point)] = run

    crashed = [run for run in runs.values() if run["crashed"]]
    if crashed:
        raise PeerError(f"peer: CharLib's run of {crashed[0]['cell']} crashed: {crashed[0]['message']}")
    for point in points:
        if not any(runs[(cell.name, point)]["ok"] for cell in cells):
            raise PeerError(f"peer: CharLib characterised no cell at {point.tag}: "
                            f"{runs[(cells[0].name, point)]['message']}")
    for (name, point), run in runs.items():
        out["runs"].append({key: run[key] for key in ("cell", "point", "cpu_s", "wall_s", "ok", "message")})
        if not run["ok"]:
            out["not_characterised"].append({"cell": name, "point": [point.vdd, point.temp], "message": run["message"]})

    for point in points:
        for cell in cells:
            run = runs[(cell.name, point)]
            if run["ok"]:
                entry = compare_cell(project, cell, point, run, point in trained)
                entry.update(cell=cell.name, point=[point.vdd, point.temp])
                out["compared"].append(entry)
    return out


def commit():
    proc = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=PACKAGE_ROOT)
    return proc.stdout.strip() or "unknown"


def command_line(args):
    words = ["pavtfit", "peer"]
    if getattr(args, "cells", None):
        words += ["--cells", *args.cells]
    if getattr(args, "points", None):
        words += ["--points", *args.points]
    if getattr(args, "out", None) not in (None, "doc/results"):
        words += ["--out", str(args.out)]
    return " ".join(words)


def cmd_peer(project, args):
    from . import peer_report

    cells = project.cells(getattr(args, "cells", None))
    points = [parse_point(text) for text in (getattr(args, "points", None) or POINTS)]
    result = study(project, cells, points)
    result.update(command=command_line(args), commit=commit())
    records.write(records.report_path(project.build, "peer"), result)
    note = peer_report.write_note(Path(getattr(args, "out", None) or "doc/results") / "peer.md", result)
    figure = peer_report.write_figure(project.build / "reports" / "peer.png", result)
    print(f"peer: {note} and {figure}")
    for item in result["not_characterised"]:
        print(f"peer: CharLib could not characterise {item['cell']} at {item['point']}: {item['message']}")
    return 0
