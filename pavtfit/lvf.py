import hashlib
import json
import math
import zipfile

import numpy as np

from . import checks, fit, liberty, lvf_expected, sigma
from .carry import CarryError, SplineGrid
from .flow import TABLE_KIND, TABLES, FlowError, RunFailed, arc_key, arc_tables
from .kit import cell_area
from .samples import Sampling

SIDES = ("early", "late")
FORM = ("each sample carried as ln(d + t_ramp/2) for delays and ln(x) for transitions by a tensor "
        "natural cubic spline in scaled 1/V and T over the sigma training grid, sigma one-sided "
        "about the mean of the carried samples")


def group_name(table):
    return f"ocv_sigma_{table}"


def model_path(project, cell):
    return project.build / "model" / f"{cell.full_name}.sigma.npz"


# TRAINING SAMPLES
def store_training(project, cell):
    """Every sample of every sigma training point, in the space the spline carries, as one file.

    A sample that is missing, failed or did not settle at any training point fails the cell.
    """
    sampling = Sampling(project)
    grid = SplineGrid(*sampling.axes())
    points = sampling.training_points()
    places = grid.place([(p.vdd, p.temp) for p in points])
    slews, loads = project.grid(cell)
    half = project.ramp_half(cell).reshape(len(slews), len(loads))
    count = sampling.count()
    arrays = {}
    for point, (i, j) in zip(points, places):
        nominal, stacked = sampling.stacked(cell, point)
        for key, tables in stacked.items():
            for table, values in tables.items():
                name = f"{key}/{table}"
                if name not in arrays:
                    arrays[name] = np.full(grid.shape + (count,) + half.shape, np.nan)
                    arrays[f"nominal:{name}"] = np.full(grid.shape + half.shape, np.nan)
                shift = half if TABLE_KIND[table] == "delay" else 0.0
                try:
                    arrays[name][i, j] = fit.to_fit_space(values, TABLE_KIND[table], shift)
                    arrays[f"nominal:{name}"][i, j] = fit.to_fit_space(nominal[key][table],
                                                                       TABLE_KIND[table], shift)
                except ValueError as error:
                    raise RunFailed(f"{cell.name} {point.tag} {name}: {error}")
    if any(not np.isfinite(a).all() for a in arrays.values()):
        raise RunFailed(f"{cell.name}: a sigma training point has no samples")
    meta = {"cell": cell.full_name, "form": FORM, "samples": count, "seeds": sampling.seeds(),
            "vdds": grid.vdds, "temps": grid.temps, "slews": slews, "loads": loads}
    path = model_path(project, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "wb") as handle:
        np.savez(handle, meta=np.array(json.dumps(meta)), **arrays)
    return path


class SigmaModel:
    """The stored training samples of one cell, carried to any point."""

    def __init__(self, project, cell):
        path = model_path(project, cell)
        if not path.is_file():
            raise FlowError(f"{path} is missing: run pavtfit fit")
        self.sha256 = hashlib.sha256(path.read_bytes()).hexdigest()
        try:
            with np.load(path) as stored:
                meta = json.loads(str(stored["meta"]))
                self.arrays = {name: stored[name] for name in stored.files if name != "meta"}
        except (OSError, EOFError, ValueError, KeyError, zipfile.BadZipFile) as error:
            raise FlowError(f"{path} cannot be read ({error}): run pavtfit fit")
        if not isinstance(meta, dict):
            raise FlowError(f"{path} cannot be read (no meta record): run pavtfit fit")
        sampling = Sampling(project)
        slews, loads = project.grid(cell)
        expected = {"cell": cell.full_name, "form": FORM, "samples": sampling.count(),
                    "seeds": sampling.seeds(), "vdds": sorted(sampling.axes()[0]),
                    "temps": sorted(sampling.axes()[1]), "slews": slews, "loads": loads}
        stale = [key for key, value in expected.items() if meta.get(key) != value]
        if stale:
            raise FlowError(f"{path} was stored with other {', '.join(stale)}: run pavtfit fit")
        self.cell, self.meta, self.path = cell, meta, path
        self.grid = SplineGrid(meta["vdds"], meta["temps"])
        self.half = project.ramp_half(cell).reshape(len(slews), len(loads))

        # a file cut short or written by an older cell table must fail here, not halfway through the gate
        shape = self.grid.shape + (sampling.count(), len(slews), len(loads))
        for key in self.keys():
            for table in TABLES:
                for name, expected_shape in ((f"{key}/{table}", shape),
                                             (f"nominal:{key}/{table}", shape[:2] + shape[3:])):
                    values = self.arrays.get(name)
                    if values is None or values.shape != expected_shape or not np.isfinite(values).all():
                        raise FlowError(f"{path}: {name} is missing, of another shape or not finite: "
                                        "run pavtfit fit")

    def keys(self):
        return [arc_key(arc, state) for arc in self.cell.arcs for state in arc.states]

    def carried(self, name, vdd, temp):
        """The carried samples (samples first) and the carried mismatch-free value of one table."""
        table = name.rsplit("/", 1)[1]
        shift = self.half if TABLE_KIND[table] == "delay" else 0.0
        kind = TABLE_KIND[table]
        samples = fit.from_fit_space(self.grid.carry(self.arrays[name], vdd, temp), kind, shift)
        nominal = fit.from_fit_space(self.grid.carry(self.arrays[f"nominal:{name}"], vdd, temp), kind, shift)
        return samples, nominal

    def at(self, point):
        """Sigma early and late of every table by arc key, from the samples carried to the point."""
        out = {}
        for key in self.keys():
            for table in TABLES:
                samples, _ = self.carried(f"{key}/{table}", point.vdd, point.temp)
                _, early, late = sigma.one_sided(samples, self.meta["samples"])
                out.setdefault(key, {})[table] = {"early": early, "late": late}
        return out


def header_lines(sampling, cells_with_sigma, cells_without, reasons=()):
    """What a library's header says of its LVF tables; reasons say why sigma cells carry none."""
    count = sampling.count()
    seeds = sampling.seeds()
    vdds, temps = sampling.axes()
    lines = []
    if cells_with_sigma:
        lines += [
            f"LVF: ocv_sigma early and late of {', '.join(cells_with_sigma)}, in ns, from {count} mismatch "
            f"samples a point (kit tt_mm, MC_MM_SWITCH=1, seeds {seeds[0]} to {seeds[-1]}).",
            "Estimator: sigma late = sqrt((2/N) sum over x > m of (x - m)^2), early the same over x < m, "
            "about the mean m of the N samples.",
            f"Each sample is carried from the {len(vdds)} by {len(temps)} sigma training grid by a tensor "
            "natural cubic spline in 1/V and T, of ln(d + t_ramp/2) for delays and ln(x) for transitions.",
            f"Sampling error of a one-sided sigma: about {sigma.SE_NORMAL:.2f}/sqrt(N), "
            f"{100 * sigma.SE_NORMAL / count ** 0.5:.0f}% at N = {count}, mostly common to a whole table."]
    else:
        lines.append("LVF: no cell of this library carries ocv_sigma tables.")
    if cells_without:
        lines.append(f"No LVF (sigma not run yet): {', '.join(cells_without)}.")
    lines += [f"No LVF: {reason}." for reason in reasons]
    return lines


# LIBRARY CELLS
def library_cell(project, cell, point, model, sigma_model=None):
    """A cell as predict writes it, with the sigma of its carried samples where a sigma model is given."""
    tables, caps = project.predicted(cell, point, model)
    sigma_tables = sigma_model.at(point) if sigma_model is not None else None
    return {"cell": cell, "area": cell_area(project.config["kit"], cell.full_name),
            "grid": (model["grid"]["slews"], model["grid"]["loads"]), "capacitance": caps,
            "arcs": arc_tables(cell, tables, sigma_tables)}


def direct_sigma(samples, count):
    """Sigma early and late of every table, by arc key, from the stacked samples of one point."""
    out = {}
    for key, by_table in samples.items():
        for table in TABLES:
            _, early, late = sigma.one_sided(by_table[table], count)
            out.setdefault(key, {})[table] = {"early": early, "late": late}
    return out


def arc_states(cell):
    """The written arc's name and the arc keys it stands for, by (pin, sense, when)."""
    out = {}
    for (pin, sense, when), (name, _) in lvf_expected.written_arcs(cell).items():
        arc = next(a for a in cell.arcs if (a.pin, a.sense) == (pin, sense))
        out[(pin, sense, when)] = (name, [name] if when else [arc_key(arc, state) for state in arc.states])
    return out


# HELD-OUT SIGMA GATE
def written_pairs(path, cell, direct, grid):
    """Each ocv_sigma table of a written library beside its direct sigma, by arc key, on grid's axes.

    Gives (name, table, side, written, direct) for every table found, and a line for each expected
    group that is missing. A default arc is paired with the largest direct sigma over its side
    states at each entry.
    """
    written = liberty.read_lvf(path).get(cell.full_name)
    if written is None:
        raise checks.CheckError(f"{path} has no cell {cell.full_name}")
    states = arc_states(cell)
    seen = set()
    pairs = []
    for timing in written:
        where = (timing["related_pin"], timing["timing_sense"], timing["when"])
        if where not in states or where in seen:
            raise checks.CheckError(f"{path}: a timing group of {cell.full_name} that no arc has, "
                                    f"or has twice: {where}")
        seen.add(where)
        name, keys = states[where]
        for table in TABLES:
            for side in SIDES:
                found = timing["sigma"].get(group_name(table), {}).get(side)
                if found is None:
                    continue
                # values on other indexes can have the right shape and still be wrong everywhere
                for axis, expected in zip(("index_1", "index_2"), grid):
                    if found[axis].shape != (len(expected),) or not np.allclose(found[axis], expected,
                                                                                rtol=1e-6, atol=0.0):
                        raise checks.CheckError(f"{path}: {name} {group_name(table)} {side} has {axis} "
                                                f"{found[axis].tolist()}, not {list(expected)}")
                reference = np.maximum.reduce([direct[k][table][side] for k in keys])
                pairs.append((name, table, side, found["values"], reference))
    return pairs, lvf_expected.missing(cell, written)


def compare_written(path, cell, direct, grid):
    """Every ocv_sigma table of a written library against direct sigma: the worst record of each
    arc, group and side, and the groups that are missing."""
    pairs, missing = written_pairs(path, cell, direct, grid)
    return sigma_records(pairs), missing


def sigma_records(pairs):
    return {f"{name} {group_name(table)} {side}": checks.sigma_worst(values, reference)
            for name, table, side, values, reference in pairs}


def write_at(project, cell, point, model, sigma_model, path, purpose):
    """The library of one cell at a point, as predict writes its tables, for a check to read back."""
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(path, point, project.header,
                          [library_cell(project, cell, point, model, sigma_model)],
                          [f"{purpose} of {cell.full_name} at {point.tag}"]
                          + header_lines(Sampling(project), [cell.full_name], []),
                          project.waveform_slews())
    return path


def judge_point(project, cell, point, model, sigma_model, folder):
    """The library written at this point, read back, against the same-seed direct run there."""
    sampling = Sampling(project)
    direct = direct_sigma(sampling.stacked(cell, point)[1], sampling.count())
    path = write_at(project, cell, point, model, sigma_model, folder / point.tag / f"{cell.full_name}.lib",
                    "held-out sigma gate")
    pairs, missing = written_pairs(path, cell, direct, project.grid(cell))
    records = sigma_records(pairs)
    # worst relative error per table kind, taken over whichever labelling of early and late fits
    # an entry better, so that a writer that swaps them cannot widen the order check's threshold
    sides = {}
    for name, table, side, values, reference in pairs:
        sides.setdefault((name, table), {})[side] = (np.asarray(values, dtype=float), reference)
    relative = {}
    for (name, table), found in sides.items():
        if set(found) != set(SIDES):
            continue
        worst = unlabelled_error(found["early"][0], found["late"][0], found["early"][1], found["late"][1])
        relative[table] = max(relative.get(table, 0.0), worst)
    return records, missing, relative


def unlabelled_error(early, late, direct_early, direct_late):
    """Worst relative error of a pair of tables, each entry under the labelling of early and late that fits it better."""
    early, late = np.asarray(early, dtype=float), np.asarray(late, dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        kept = np.maximum(np.abs(early - direct_early) / direct_early, np.abs(late - direct_late) / direct_late)
        swapped = np.maximum(np.abs(late - direct_early) / direct_early, np.abs(early - direct_late) / direct_late)
        worst = float(np.max(np.minimum(kept, swapped)))
    return worst if np.isfinite(worst) else math.inf


def judge_cell(project, cell, model, sigma_model, folder):
    """The held-out sigma gate of one cell at every sigma held-out point."""
    entry = {"passed": True, "tables": {}, "failed": [], "relative_error": {}}
    per_table = {}
    sampling = Sampling(project)
    for point in lvf_expected.judged_points(sampling, entry):
        try:
            records, missing, relative = judge_point(project, cell, point, model, sigma_model, folder)
        except (FlowError, checks.CheckError, liberty.LibertyError, sigma.SigmaError, CarryError) as error:
            entry["passed"] = False
            entry["failed"].append(f"{point.tag}: {error}")
            continue
        for line in missing:
            entry["passed"] = False
            entry["failed"].append(f"{point.tag}: {line}")
        # worst relative error of each table kind, for the early and late order check
        for table, worst in relative.items():
            entry["relative_error"][table] = max(entry["relative_error"].get(table, 0.0), worst)
        for name, record in records.items():
            record.update(point=[point.vdd, point.temp])
            per_table.setdefault(name, []).append(record)
            entry.setdefault("by_point", {}).setdefault(point.tag, {})[name] = record
    for name, records in sorted(per_table.items()):
        worst = checks.merge(records)
        entry["tables"][name] = worst
        if not worst["passed"]:
            entry["passed"] = False
            entry["failed"].append(f"{name}: {worst['error_pct']:.2f}% ({worst['error_ps']:.3f} ps) "
                                   f"at {worst['point']} entry {worst['entry']}")
    if not per_table and entry["passed"]:
        entry["passed"] = False
        entry["failed"].append("no sigma entry was compared")
    return entry


def mean_shift(project, cell, point):
    """Sample mean less the mismatch-free run at a point: the largest in ps, and the largest in standard errors."""
    sampling = Sampling(project)
    nominal, stacked = sampling.stacked(cell, point)
    count = sampling.count()
    records = []
    for key, tables in stacked.items():
        for table in TABLES:
            samples = sigma._samples(tables[table], count)
            shift = samples.mean(axis=0) - nominal[key][table]
            ratio = np.abs(shift) / np.maximum(samples.std(axis=0, ddof=1) / np.sqrt(count), 1e-15)
            for pick in (np.abs(shift), ratio):
                k = np.unravel_index(int(np.argmax(pick)), pick.shape)
                records.append({"table": f"{key}/{table}", "entry": [int(i) for i in k],
                                "shift_ps": float(1e3 * shift[k]), "standard_errors": float(ratio[k])})
    return {"largest": max(records, key=lambda r: abs(r["shift_ps"])),
            "most_standard_errors": max(records, key=lambda r: r["standard_errors"])}


# SIGMA BETWEEN ENTRIES
def bilinear(index_1, index_2, values, x, y):
    """A table looked up as OpenSTA does: linear in each index between the two entries around it."""
    index_1, index_2 = np.asarray(index_1, float), np.asarray(index_2, float)
    values = np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise checks.CheckError(f"a table of shape {values.shape} on indexes of {len(index_1)} and {len(index_2)}")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise checks.CheckError(f"({x}, {y}) lies outside the table")
    i = int(np.clip(np.searchsorted(index_1, x) - 1, 0, len(index_1) - 2))
    j = int(np.clip(np.searchsorted(index_2, y) - 1, 0, len(index_2) - 2))
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def between_study(project, cell, point, library):
    """Written sigma looked up between the entries against a direct run there with the library's seeds."""
    sampling = Sampling(project)
    slews, loads = sampling.between_grid(cell)
    direct = direct_sigma(sampling.stacked(cell, point, (slews, loads), label="between")[1], sampling.count())
    written = liberty.read_lvf(library).get(cell.full_name)
    if written is None:
        raise checks.CheckError(f"{library} has no cell {cell.full_name}")
    states = arc_states(cell)
    rows = []
    for timing in written:
        name, keys = states[(timing["related_pin"], timing["timing_sense"], timing["when"])]
        for table in TABLES:
            for side in SIDES:
                found = timing["sigma"].get(group_name(table), {}).get(side)
                if found is None:
                    raise checks.CheckError(f"{library}: {name} has no {group_name(table)} {side}")
                looked_up = np.array([[bilinear(found["index_1"], found["index_2"], found["values"], s, c)
                                       for c in loads] for s in slews])
                reference = np.maximum.reduce([direct[k][table][side] for k in keys])
                ratio, error_ps, error_pct = checks.entry_errors(looked_up, reference,
                                                                 checks.SIGMA_PCT, checks.SIGMA_PS)
                for i, j in zip(*np.nonzero(ratio > 1.0)):
                    rows.append({"table": f"{name} {group_name(table)} {side}", "slew": slews[i],
                                 "load": loads[j], "written": float(looked_up[i, j]),
                                 "direct": float(reference[i, j]), "error_pct": float(error_pct[i, j]),
                                 "ratio": float(ratio[i, j])})
                worst = checks.sigma_worst(looked_up, reference)
                worst.update(table=f"{name} {group_name(table)} {side}",
                             slew=slews[worst["entry"][0]], load=loads[worst["entry"][1]])
                rows.append({**worst, "worst": True})
    return rows


# REPORTS
def write_gate_report(folder, report):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "held_out_sigma.json").write_text(json.dumps(report, indent=1))
    seeds = report["seeds"]
    lines = ["# Held-out sigma gate", "",
             f"Every ocv_sigma table of the library written at each sigma held-out point {report['points']}, "
             f"read back, against a direct statistical run there with the library's {report['samples']} "
             f"samples (seeds {seeds[0]} to {seeds[-1]}) and the same estimator. Bound: {report['bound']}.", "",
             "| cell | arc, group, side | worst % | worst ps | share of bound | at (V, C) | entry | result |",
             "| --- " * 8 + "|"]
    for name, entry in report["cells"].items():
        for table, record in entry["tables"].items():
            lines.append(f"| {name} | {table} | {record['error_pct']:.2f} | {record['error_ps']:.3f} | "
                         f"{record['ratio']:.2f} | {record['point']} | {record['entry']} | "
                         f"{'pass' if record['passed'] else 'MISS'} |")
        for failure in entry["failed"]:
            lines.append(f"| {name} | miss | | | | | | {failure} |")
        if entry.get("excused"):
            lines.append(f"| {name} | excused | | | | | | {entry['excused']} |")
    shifts = [(name, tag, record) for name, entry in report["cells"].items()
              for tag, record in entry.get("mean_shift", {}).items()]
    if shifts:
        lines += ["", "Mean shift (sample mean less the mismatch-free run), the largest in ps and the largest in "
                  "standard errors of the mean:", "",
                  "| cell | point | largest ps | at | most standard errors | at |", "| --- " * 6 + "|"]
        for name, tag, record in shifts:
            if "failed" in record:
                lines.append(f"| {name} | {tag} | | | | {record['failed']} |")
                continue
            big, most = record["largest"], record["most_standard_errors"]
            lines.append(f"| {name} | {tag} | {big['shift_ps']:.3f} | {big['table']} {big['entry']} | "
                         f"{most['standard_errors']:.1f} | {most['table']} {most['entry']} |")
    (folder / "held_out_sigma.md").write_text("\n".join(lines) + "\n")


def write_between_report(folder, cell, point, sampling, rows):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sigma_between.json").write_text(json.dumps(
        {"cell": cell.full_name, "point": [point.vdd, point.temp], "samples": sampling.count(),
         "rows": rows}, indent=1))
    lines = ["# Sigma between table entries", "",
             f"{cell.full_name} at {point.tag}: the written ocv_sigma tables looked up bilinearly at the "
             "geometric middle of every slew and load interval (the last ones included), against a direct "
             f"statistical run there with the library's {sampling.count()} samples. The bound of "
             f"{checks.SIGMA_PCT}% or {checks.SIGMA_PS} ps is reported, not gated.", "",
             "| table | slew ns | load pF | written ns | direct ns | error % | share of bound | row |",
             "| --- " * 8 + "|"]
    for row in sorted(rows, key=lambda r: (not r.get("worst"), r["table"], -r["ratio"])):
        lines.append(f"| {row['table']} | {row['slew']:.5g} | {row['load']:.5g} | "
                     f"{row.get('written', row.get('predicted')):.5g} | {row['direct']:.5g} | "
                     f"{row['error_pct']:.1f} | {row['ratio']:.2f} | {'worst' if row.get('worst') else 'miss'} |")
    (folder / "sigma_between.md").write_text("\n".join(lines) + "\n")
