import math
import re
from pathlib import Path

from . import checks, inversion, records
from .deck import corner_name
from .liberty import TABLES, sigma_group

TABLE_TYPES = TABLES + ("capacitance",)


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
        result = records.read(path, "characterize", error=checks.CheckError)
        if "cpu_s" not in result:
            raise checks.CheckError(f"{path} has no CPU time (stored before CPU was recorded)")
        total_runs += 1
        total_cpu += result["cpu_s"]
        meta = result["meta"]
        cell = meta.get("cell", "")
        if "seed" in meta:
            if meta["seed"] is not None and meta.get("grid") == "sample":
                per_sample.setdefault(cell, []).append(result["cpu_s"])
            continue
        runs, cpu = per_cell.get(cell, (0, 0.0))
        per_cell[cell] = (runs + 1, cpu + result["cpu_s"])
        loads = sum(1 for name in result["values"] if name.startswith("rdelay_"))
        vdd = meta.get("vdd")
        if loads and vdd in (1.2, 1.8):
            per_point.setdefault(vdd, []).append(result["cpu_s"] / loads)
    return (total_runs, total_cpu, {v: sum(x) / len(x) for v, x in per_point.items()}, per_cell,
            {cell: (len(x), sum(x) / len(x)) for cell, x in per_sample.items()})


# SIGMA NOTE
def read_report(path, required=True):
    return records.read(path, error=checks.CheckError, required=required)


def held_out_tags(judged_sigma):
    return [corner_name(vdd, temp) for vdd, temp in judged_sigma["points"]]


def sigma_rows(judged_sigma):
    """Worst held-out sigma record per cell, ocv_sigma group and point, over every arc and side."""
    if judged_sigma is None:
        raise checks.CheckError("no held-out sigma report")
    if not judged_sigma.get("cells"):
        raise checks.CheckError("the held-out sigma report has no cell")
    tags = held_out_tags(judged_sigma)
    if not tags:
        raise checks.CheckError("the held-out sigma report has no point")
    rows = []
    if all(entry.get("excused") for entry in judged_sigma["cells"].values()):
        raise checks.CheckError("no sigma table in the held-out sigma report, every cell is excused")
    for cell, entry in judged_sigma["cells"].items():
        if entry.get("excused"):
            continue
        if not entry["tables"]:
            why = "; ".join(entry.get("failed", [])) or "no table judged"
            raise checks.CheckError(f"{cell}: no sigma table in the held-out sigma report ({why})")
        by_point = entry.get("by_point")
        if not by_point:
            raise checks.CheckError(f"{cell}: the held-out sigma report has no record per point "
                                    "(judged before by_point was recorded)")
        for table in TABLES:
            for tag in tags:
                named = [(key, r) for key, r in by_point.get(tag, {}).items()
                         if key.rsplit(" ", 2)[1] == sigma_group(table)]
                if not named:
                    why = "; ".join(failure.split(": ", 1)[1] for failure in entry.get("failed", [])
                                    if failure.startswith(f"{tag}: "))
                    raise checks.CheckError(f"{cell}: no {sigma_group(table)} at {tag} in the held-out "
                                            "sigma report" + (f" ({why})" if why else ""))
                key, top = max(named, key=lambda item: item[1]["ratio"])
                arc, _, side = key.rsplit(" ", 2)
                rows.append((cell, table, tag, f"{arc} {side}", top))
    return rows


def other_misses(judged_sigma):
    """Misses of the gate that no table row shows, such as a point that could not be judged."""
    out = []
    for cell, entry in judged_sigma["cells"].items():
        out += [f"{cell.split('__')[-1]}: {failure}" for failure in entry.get("failed", [])
                if failure.split(": ", 1)[0] not in entry["tables"]]
    return out


def between_rows(between):
    rows = [row for row in between["rows"] if row.get("worst")]
    if not rows:
        raise checks.CheckError("the between study has no worst entry")
    return sorted(rows, key=lambda row: row["table"])


def sigma_note(judged_sigma, between, header, per_sample=None, wall=()):
    rows = sigma_rows(judged_sigma)
    worst_between = between_rows(between) if between is not None else None
    seeds = judged_sigma["seeds"]
    cells = ", ".join(cell.split("__")[-1] for cell in judged_sigma["cells"])
    not_run = "" if worst_between else ", and the study of sigma between table entries was not run"
    lines = ["# Held-out sigma", ""] + header + [
        f"`pavtfit sigma` wrote the library of {cells} at every sigma held-out point "
        f"({', '.join(held_out_tags(judged_sigma))}), read its ocv_sigma tables back and compared "
        f"each entry, early and late, with a direct statistical run there with the same "
        f"{judged_sigma['samples']} samples (seeds {seeds[0]} to {seeds[-1]}), against a bound of "
        f"{judged_sigma['bound']}. The other cells of the library carry no LVF and were not "
        f"judged{not_run}.", "",
        "Each row gives the worst entry of one table kind at one point, taken over every arc "
        "and both sides.", "",
        "| cell | table | point | worst arc and side | worst % | worst ps | share of bound | result |",
        "| --- " * 8 + "|"]
    for cell, table, tag, where, top in rows:
        lines.append(f"| {cell.split('__')[-1]} | {table} | {tag} | {where} | "
                     f"{top['error_pct']:.1f} | {top['error_ps']:.3f} | {top['ratio']:.2f} | "
                     f"{'pass' if top['passed'] else 'MISS'} |")
    misses = other_misses(judged_sigma)
    if misses:
        lines += ["", "Misses of the gate that no row shows:", ""] + [f"- {miss}" for miss in misses]

    if worst_between:
        over = sum(1 for row in between["rows"] if not row.get("worst"))
        lines += ["", "## Between table entries", "",
                  f"`pavtfit between` looked up the written tables of {between['cell'].split('__')[-1]} "
                  f"at {between['point']} bilinearly between the table entries and compared them with a "
                  f"direct run there with the same {between['samples']} samples. This is a study, so "
                  f"its {over} entries over the bound are listed in build/reports/sigma_between.md and "
                  "not gated. The worst entry of each table:", "",
                  "| table | slew ns | load pF | error % | error ps | share of bound |",
                  "| --- " * 6 + "|"]
        for row in worst_between:
            lines.append(f"| {row['table']} | {row['slew']:.4g} | {row['load']:.4g} | "
                         f"{row['error_pct']:.1f} | {row['error_ps']:.3f} | {row['ratio']:.2f} |")
    if per_sample:
        lines += ["", "## Cost", "",
                  "CPU per sample is the mean ngspice time of the stored sample decks of each cell "
                  "(the mismatch-free decks are not counted). Wall times are those of the whole command.", "",
                  "| figure | value |", "| --- | --- |"]
        lines += [f"| {cell} CPU per sample ({count} sample decks) | {seconds:.2f} s |"
                  for cell, (count, seconds) in sorted(per_sample.items())]
        lines += [f"| {label} | {value} |" for label, value in wall]
    return lines


def deck_form_lines(probe):
    """CPU of one sample deck in each form, from the probe that doc/results/deck_forms.py writes."""
    records = probe.get("records")
    if not records:
        raise checks.CheckError("the deck form probe has no record")
    forms = sorted({r["form"] for r in records})
    by_key = {}
    for r in records:
        by_key.setdefault((r["cell"], r["vdd"], r["temp"]), {})[r["form"]] = r["cpu_s"]
    lines = ["", "## Sample deck forms", "",
             f"CPU of one sample deck (seed {probe['seed']}, the whole grid, every arc and side state) "
             f"in each form, from `{probe['generator']}` at commit {probe['commit']}, one deck at a time "
             "on one core.", "",
             "| cell | point (V, C) | " + " | ".join(f"{form}, CPU s" for form in forms) + " |",
             "| --- " * (2 + len(forms)) + "|"]
    for (cell, vdd, temp), cpu in sorted(by_key.items()):
        if set(cpu) != set(forms):
            raise checks.CheckError(f"the deck form probe lacks a form of {cell} at {vdd} V, {temp} C")
        lines.append(f"| {cell} | {vdd:g}, {temp:g} | " + " | ".join(f"{cpu[f]:.1f}" for f in forms) + " |")
    return lines


def inversion_lines(held_out, sweep, header):
    """Flags per cell, arc and delay table at each training and inversion voltage, model then direct."""
    letters = {"inverted": "I", "normal": "N", "mixed": "M", "undecided": "U"}
    if "bound" not in held_out:
        raise checks.CheckError("the held-out report has no bound: run pavtfit validate again")
    lines = ["# Temperature inversion", ""] + header + [
        "Each flag compares the delays at -40 C and 125 C of every entry of a written delay table "
        "(I inverted, N normal, M mixed, U undecided). An entry whose swing is within its held-out error, "
        f"the entry's worst share of the bound ({held_out['bound']}) taken at both ends, decides nothing. "
        "Each cell gives the model's flag and then the direct runs' flag. The held-out voltages (marked h) are "
        "judged. Where a direct flag is firm (every model within the swing's error would give it) the "
        "model's flag must equal it, a disagreement is marked !, and a flag that is not firm is marked ~ "
        "and not judged. At the training "
        "voltages the direct runs are the fitted runs themselves. The change voltages come from "
        f"`pavtfit inversion` ({1e3 * inversion.SWEEP_STEP:g} mV sweep, bisected to "
        f"{1e3 * inversion.CHANGE_STEP:g} mV).", ""]
    for name, entry in held_out["cells"].items():
        result = entry.get("inversion")
        if not result or not result["rows"]:
            lines += [f"{name}: not judged ({'; '.join(entry['failed']) or 'no inversion rows'}).", ""]
            continue
        judged = sorted({row["vdd"] for row in result["rows"] if "failed" not in row})
        voltages = sorted(judged + [row["vdd"] for row in result["training_rows"] if "failed" not in row])
        voltages = sorted(set(voltages))
        flags = {}
        for row in result["rows"] + result["training_rows"]:
            if "failed" not in row:
                flags[(row["arc"], row["table"], row["vdd"])] = (
                    f"{letters[row['model']]}/{letters[row['direct']]}" + ("" if row["agrees"] else " !")
                    + ("" if row.get("gated", True) or row["vdd"] not in judged else " ~"))
        changes = {}
        for row in (sweep or {}).get("cells", {}).get(name, {}).get("rows", []):
            changes[(row["arc"], row["table"])] = ", ".join(
                f"{letters[c['from']]} to {letters[c['to']]} at {c['vdd']:.3f}" for c in row["changes"]) or "none"
        keys = sorted({(arc, table) for arc, table, _ in flags})
        lines += [f"## {name}", "",
                  "| arc | table | " + " | ".join(f"{v:g}{' h' if v in judged else ''}" for v in voltages)
                  + " | changes (V) |",
                  "| --- " * (3 + len(voltages)) + "|"]
        for arc, table in keys:
            lines.append(f"| {arc} | {table} | " + " | ".join(flags.get((arc, table, v), "") for v in voltages)
                         + f" | {changes.get((arc, table), 'not swept')} |")
        # the cell's own flag, by the same order as the sweep's
        rows = [row for row in result["rows"] + result["training_rows"] if "failed" not in row]
        cell_flags = []
        for vdd in voltages:
            here = [row for row in rows if row["vdd"] == vdd]
            cell_flags.append("/".join(letters[inversion.cell_flag(row[side] for row in here)]
                                       for side in ("model", "direct")))
        lines.append("| cell | | " + " | ".join(cell_flags) + f" | {changes.get(('cell', ''), 'not swept')} |")
        lines.append("")
    return lines


def generated(command, commit):
    return [f"Generated by `pavtfit report` (pavtfit/report.py) after `{command}` at commit {commit}.", ""]


def write_inversion_note(folder, held_out, sweep, header):
    path = Path(folder) / "inversion.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(inversion_lines(held_out, sweep, header)))
    return path


def write_results(folder, held_out, signoff_report, runs_dir, header, wall, ci_cells=(),
                  judged_sigma=None, between=None, deck_forms=None, sweep=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runs, cpu, per_point, per_cell, per_sample = run_budget(runs_dir)
    sigma_lines = (sigma_note(judged_sigma, between, header, per_sample, wall)
                   if judged_sigma is not None else None)

    sets = held_out["sets"]
    by_set = {name: {(cell, table): top for cell, table, top in held_out_rows(held_out, name)}
              for name in sets}
    lines = ["# Held-out nominal error", ""] + header + [
        "Every entry of every written arc (default and per side state) against direct nominal runs "
        f"at each point set. Bound: {held_out['bound']} (with no ps floor for capacitance). The sets are "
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
        lines.append(f"| {cell} sample decks: runs stored, CPU per sample | {count}, {seconds:.2f} s |")
    if deck_forms is not None:
        lines += deck_form_lines(deck_forms)
    (folder / "budget.md").write_text("\n".join(lines) + "\n")

    if sigma_lines is not None:
        (folder / "sigma.md").write_text("\n".join(sigma_lines) + "\n")
    write_inversion_note(folder, held_out, sweep, header)
    return folder


def proof_lines(sampling, order, pocv, wiring, header):
    """The sigma proof: sampling medians, the order check's qualifying entries, OpenSTA's shifts, delvto."""
    lines = ["# Sigma proof", ""] + header
    first = next(iter(sampling.values()), None)
    if first is None:
        raise checks.CheckError("the sampling report has no cell")
    if "library_samples" not in first:
        raise checks.CheckError("the sampling report has no library sample count (written before it was "
                                "recorded): run pavtfit sampling again")
    lines += [
        "## Sampling check", "",
        f"Written sigma at ({first['point'][0]:g} V, {first['point'][1]:g} C) against {first['samples']} samples "
        f"on seeds {first['seeds'][0]} to {first['seeds'][1]}. The combined sampling error of "
        f"{first['library_samples']} and {first['samples']} samples is {100 * first['error']:.1f}%, so a factor "
        f"of 2 lies {math.log(2) / first['error']:.1f} of it away in ln. The limit is k = {first['k']:g}, because a "
        "two-sided false fail under 1% over about 100 tables of a library build needs 3.9 per table.", "",
        "| cell | table | median written over check | standard errors | result |",
        "| --- | --- | --- | --- | --- |"]
    for name, entry in sampling.items():
        if entry.get("excused"):
            lines.append(f"| {name} | excused | | | {entry['excused']} |")
        lines += [f"| {name} | {label} | {t['median_ratio']:.3f} | {t['standard_errors']:.2f} | "
                  f"{'pass' if t['passed'] else 'MISS'} |" for label, t in entry["tables"].items()]
        lines += [f"| {name} | miss | | | {failure} |" for failure in entry["failed"]]
    lines += ["", "## Early and late order", "",
              "Entries qualify where the same-seed direct run's late over early, or early over late, exceeds "
              "(1 + e)/(1 - e), e being the held-out sigma gate's worst relative error of that cell and table "
              "kind. A table with no qualifying entry decides nothing.", "",
              "| cell | point | arc | table | e | threshold | largest asymmetry | late above | early above | "
              "wrong order |", "| --- " * 10 + "|"]
    for name, entry in order.items():
        if entry.get("excused"):
            lines.append(f"| {name} | excused | | | | | | | | {entry['excused']} |")
        lines += [f"| {name} | {t['point']} | {t['arc']} | {t['table']} | {t['error']:.3f} | {t['threshold']:.3f} | "
                  f"{t['largest_asymmetry']:.3f} | {t['late_above']} | {t['early_above']} | {len(t['wrong'])} |"
                  for t in entry["tables"]]
        lines += [f"| {name} | miss | | | | | | | | {failure} |" for failure in entry["failed"]]
    lines += ["", "## K sigma in OpenSTA", "",
              f"POCV mode, one-arc path through {Path(pocv['library']).name}, at the middle entry of the arc, "
              "against K times the written sigma, bound 1%.", "",
              "| cell | side | edge | K | sigma ns | OpenSTA shift ns | error % |", "| --- " * 7 + "|"]
    for name, entry in pocv["cells"].items():
        lines += [f"| {name} | {r['side']} | {r['edge']} | {r['k']:g} | {r['sigma']:.6f} | {r['found']:.6f} | "
                  f"{r['error_pct']:.3f} |" for r in entry["rows"]]
        lines += [f"| {name} | miss | | | | | {failure} |" for failure in entry.get("failed", [])]
    lines += ["", "## Mismatch wiring", "", "Each device's delvto read back by an operating point from the "
              "sample decks' own setup, against the spread of the kit's model.", ""]
    from .mismatch import lines as wiring_lines
    lines += [f"- {line}" for line in wiring_lines(wiring)]
    return lines + [""]


def write_proof_note(folder, sampling, order, pocv, wiring, header):
    path = Path(folder) / "sigma_proof.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(proof_lines(sampling, order, pocv, wiring, header)))
    return path
