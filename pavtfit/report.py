import json
import re
from pathlib import Path

import numpy as np

from . import checks

TABLE_TYPES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "capacitance")


def held_out_rows(report, point_set=None):
    """Worst held-out error per cell and table type, over every written arc, in one set or all."""
    rows = []
    for cell, entry in report["cells"].items():
        tables = entry["tables"] if point_set is None else entry.get("by_set", {}).get(point_set, {})
        for table in TABLE_TYPES:
            records = [r for key, r in tables.items() if key.endswith(table)]
            if not records:
                where = "" if point_set is None else f" for the set {point_set}"
                raise checks.CheckError(f"{cell}: no {table} record in the held-out report{where}")
            top = checks.merge(records)
            rows.append((cell, table, top))
    return rows


def kit_medians(signoff_report):
    figures = signoff_report.get("figures", {})
    found = {}
    for name, value in figures.items():
        match = re.fullmatch(r"kit_median_error_(\w+?)_extracted_pct", name)
        if match:
            found[match.group(1)] = value
    if not found:
        raise checks.CheckError("the signoff report has no kit median figure")
    return found


def run_budget(runs_dir):
    """Runs and ngspice CPU seconds from the stored results, with CPU per grid point by voltage."""
    total_runs, total_cpu = 0, 0.0
    per_point, per_cell, per_sample = {}, {}, {}
    for path in Path(runs_dir).glob("*.json"):
        result = json.loads(path.read_text())
        if "cpu_s" not in result:
            raise checks.CheckError(f"{path} has no CPU time (stored before CPU was recorded)")
        total_runs += 1
        total_cpu += result["cpu_s"]
        cell = result["meta"].get("cell", "")
        if "seed" in result["meta"]:
            # the decks between the sigma grid's hold fewer entries, so they are not counted here
            if result["meta"]["seed"] is not None and "between_grid" not in result["meta"]:
                per_sample.setdefault(cell, []).append(result["cpu_s"])
            continue
        runs, cpu = per_cell.get(cell, (0, 0.0))
        per_cell[cell] = (runs + 1, cpu + result["cpu_s"])
        loads = sum(1 for name in result["values"] if name.startswith("rdelay_"))
        vdd = result["meta"].get("vdd")
        if loads and vdd in (1.2, 1.8):
            per_point.setdefault(vdd, []).append(result["cpu_s"] / loads)
    return (total_runs, total_cpu, {v: sum(x) / len(x) for v, x in per_point.items()}, per_cell,
            {cell: (len(x), sum(x)) for cell, x in per_sample.items()})


SIGMA_NOTE_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a21oi_1")
SIGMA_NOTE_POINTS = ("tt_025C_1v80", "tt_n40C_1v20")


def sigma_rows(results, cells=SIGMA_NOTE_CELLS, points=SIGMA_NOTE_POINTS):
    """Per table: raw early and late (median, least and greatest, ps), worst residual and gate."""
    by_cell = {r["cell"]: r for r in results}
    rows = []
    for cell in cells:
        if cell not in by_cell:
            raise checks.CheckError(f"the sigma report has no {cell}")
        for point in points:
            entry = by_cell[cell]["points"].get(point)
            if entry is None or entry.get("failed") or not entry["tables"]:
                why = entry.get("failed") if entry else "no such point"
                raise checks.CheckError(f"the sigma report has no tables of {cell} at {point}: {why}")
            for key, record in entry["tables"].items():
                if "failed" in record:
                    rows.append((cell, point, key, None, None, record["failed"]))
                    continue
                spread = [tuple(1e3 * f(record[side]) for f in (np.median, np.min, np.max))
                          for side in ("raw_early", "raw_late")]
                rows.append((cell, point, key, spread, record, None))
    return rows


def write_sigma_note(folder, results, per_sample, header, samples):
    lines = ["# Sigma on the sigma grid", ""] + header + [
        f"Raw sigma early and late of {samples} samples (median over the 4 by 4 sigma grid, with the "
        "least and greatest entry, in ps), the surface form that the gate kept, and the surface's "
        "worst residual against the raw table over both sides. The full report of every cell and "
        "point is build/reports/sigma.md of the same build, which is not committed.", "",
        "| cell | point | arc and table | early | late | surface | worst residual | gate |",
        "| --- " * 8 + "|"]
    for cell, point, key, spread, record, failed in sigma_rows(results):
        short = cell.split("__")[-1]
        if failed:
            lines.append(f"| {short} | {point} | {key} | | | | | no sigma: {failed} |")
            continue
        early, late = (f"{m:.2f} ({lo:.2f} to {hi:.2f})" for m, lo, hi in spread)
        lines.append(f"| {short} | {point} | {key} | {early} | {late} | {' + '.join(record['form'])} | "
                     f"{record['residual_pct']:.1f}%, {record['residual_ps']:.2f} ps | "
                     f"{'pass' if record['passed'] else 'FAIL'} |")
    lines += ["", "CPU of the sample decks, summed from the pool's records of the same build:", "",
              "| cell | sample runs | CPU | CPU per sample |", "| --- | --- | --- | --- |"]
    if not per_sample:
        raise checks.CheckError("no sample run is stored")
    for cell in sorted(per_sample):
        count, seconds = per_sample[cell]
        lines.append(f"| {cell} | {count} | {seconds / 3600:.2f} h | {seconds / count:.2f} s |")
    (Path(folder) / "sigma.md").write_text("\n".join(lines) + "\n")


SIGMA_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def lvf_rows(judged_sigma):
    """Worst held-out sigma error per cell and table type, over every arc, both sides and each set."""
    rows = []
    for cell, entry in judged_sigma["cells"].items():
        for table in SIGMA_TABLES:
            records = [r for key, r in entry["tables"].items() if key.rsplit("/", 2)[-2] == table]
            if not records:
                raise checks.CheckError(f"{cell}: no {table} sigma was judged")
            by_set = {name: checks.merge(in_set) for name in judged_sigma["sets"]
                      if (in_set := [r for r in records if r["set"] == name])}
            rows.append((cell, table, checks.merge(records), by_set))
    if not rows:
        raise checks.CheckError("the held-out report judged no sigma")
    return rows


def write_lvf_note(folder, judged_sigma, header):
    sets = judged_sigma["sets"]
    lines = ["# Held-out sigma error of the LVF tables", ""] + header + [
        "The LVF tables that the sigma fit gives are not written into any library yet. This study "
        "writes them for each cell at each sigma check point, reads them back from the .lib file and "
        "compares every entry (early and late, default and per side state arcs) with a direct "
        f"statistical run there with the library's seeds and {judged_sigma['samples']} samples, on the "
        f"sigma grid and between it. Bound: {judged_sigma['bound']}. The sets are "
        + "; ".join(f"{name} {points}" for name, points in sets.items()) + ".", "",
        "| cell | table | " + " | ".join(f"share of bound, {name}" for name in sets)
        + " | worst % | worst ps | at (V, C) | entry | within bound |",
        "| --- " * (7 + len(sets)) + "|"]
    for cell, table, top, by_set in lvf_rows(judged_sigma):
        shares = " | ".join(f"{by_set[name]['ratio']:.2f}" if name in by_set else "none" for name in sets)
        lines.append(f"| {cell.split('__')[-1]} | {table} | {shares} | {top['error_pct']:.1f} | "
                     f"{top['error_ps']:.3f} | {top['point']} | {top['entry']} {top['where']} | "
                     f"{'yes' if top['passed'] else 'no'} |")
    (Path(folder) / "held_out_sigma.md").write_text("\n".join(lines) + "\n")


def write_results(folder, held_out, signoff_report, runs_dir, command, commit, wall, ci_cells=(),
                  sigma_results=None, samples=None, judged_sigma=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = [f"Generated by `pavtfit report` (pavtfit/report.py) after `{command}` at commit {commit}.", ""]

    sets = held_out["sets"]
    by_set = {name: {(cell, table): top for cell, table, top in held_out_rows(held_out, name)}
              for name in sets}
    lines = ["# Held-out nominal error", ""] + header + [
        "Every entry of every written arc (default and per side state) against direct nominal runs "
        f"at each point set. Bound: {held_out['bound']} (5% for capacitance). The sets are "
        + "; ".join(f"{name} {points}" for name, points in sets.items()) + ".", "",
        "| cell | table | " + " | ".join(f"share of bound, {name}" for name in sets)
        + " | worst % | worst ps | at (V, C) |",
        "| --- " * (5 + len(sets)) + "|"]
    for cell, table, top in held_out_rows(held_out):
        lines.append(f"| {cell} | {table} | "
                     + " | ".join(f"{by_set[name][(cell, table)]['ratio']:.2f}" for name in sets)
                     + f" | {top['error_pct']:.2f} | {top['error_ps']:.2f} | {top['point']} |")
    (folder / "held_out.md").write_text("\n".join(lines) + "\n")

    medians = kit_medians(signoff_report)
    lines = ["# Kit reference", ""] + header + [
        "Median error of every delay and slew entry against the kit's tables, from signoff's "
        f"reference figure (verdict {signoff_report.get('verdict')}). The kit ships tt tables "
        "only at these corners.", "", "| corner | median % |", "| --- | --- |"]
    lines += [f"| {corner} | {value:.2f} |" for corner, value in sorted(medians.items())]
    (folder / "kit_reference.md").write_text("\n".join(lines) + "\n")

    runs, cpu, per_point, per_cell, per_sample = run_budget(runs_dir)
    lines = ["# Budget", ""] + header + [
        "CPU is the ngspice time of every stored run, summed from the pool's records. Wall "
        "times are those of the whole command on this machine.", "",
        "| figure | value |", "| --- | --- |",
        f"| ngspice runs | {runs} |", f"| ngspice CPU | {cpu / 60:.1f} min |"]
    if ci_cells:
        ci_runs = sum(per_cell.get(c, (0, 0))[0] for c in ci_cells)
        ci_cpu = sum(per_cell.get(c, (0, 0.0))[1] for c in ci_cells)
        lines += [f"| nominal ngspice runs of the CI sample ({', '.join(ci_cells)}) | {ci_runs} |",
                  f"| nominal ngspice CPU of the CI sample | {ci_cpu / 60:.1f} min |"]
    for label, value in wall:
        lines.append(f"| {label} | {value} |")
    for vdd in sorted(per_point):
        lines.append(f"| CPU per grid point at {vdd:.2f} V (nominal runs) | {1e3 * per_point[vdd]:.1f} ms |")
    for cell in sorted(per_sample):
        count, seconds = per_sample[cell]
        lines.append(f"| {cell} sample decks: runs, CPU, CPU per sample | {count}, {seconds / 60:.1f} min, "
                     f"{seconds / count:.2f} s |")
    (folder / "budget.md").write_text("\n".join(lines) + "\n")
    if sigma_results is not None:
        write_sigma_note(folder, sigma_results, per_sample, header, samples)
    if judged_sigma is not None:
        write_lvf_note(folder, judged_sigma, header)
    return folder
