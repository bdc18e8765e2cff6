import hashlib
import json
import re
import tomllib
from pathlib import Path

import numpy as np

from . import fit, kit, measure, pool, sigma
from .cells import cell as find_cell
from .deck import Point, corner_name, ramp_ns, render

PACKAGE_ROOT = Path(__file__).resolve().parent.parent
TABLES = measure.TABLES
TABLE_KIND = {"cell_rise": "delay", "cell_fall": "delay",
              "rise_transition": "positive", "fall_transition": "positive"}


class FlowError(Exception):
    pass


class RunFailed(FlowError):
    pass


def load_config(path=None):
    if path is None:
        local = Path("pavtfit.toml")
        path = local if local.is_file() else PACKAGE_ROOT / "pavtfit.toml"
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    for key in ("kit", "cells", "points", "simulation", "domain"):
        if key not in config:
            raise FlowError(f"{path}: no '{key}'")
    return config


def parse_corner(name):
    match = re.fullmatch(r"(\w\w)_(n?)(\d+)C_(\d)v(\d\d)", name)
    if not match:
        raise FlowError(f"corner name {name} is not of the form tt_025C_1v80")
    temp = float(match.group(3)) * (-1 if match.group(2) else 1)
    return Point(float(f"{match.group(4)}.{match.group(5)}"), temp)


class Project:
    def __init__(self, config=None, root="."):
        self.config = config or load_config()
        self.root = Path(root)
        self.build = self.root / "build"
        self.header = kit.read_header(self.config["kit"], self.config["header_corner"])
        self._grids = {}

    # POINT SETS
    def training_points(self):
        p = self.config["points"]
        return [Point(v, t) for v in p["training_vdd"] for t in p["training_temp"]]

    def held_out_points(self):
        return [Point(v, t) for v, t in self.config["points"]["held_out"]]

    def fresh_points(self):
        return [Point(v, t) for v, t in self.config["points"].get("fresh", [])]

    def third_points(self):
        return [Point(v, t) for v, t in self.config["points"].get("third", [])]

    def judged_sets(self):
        """Every point set that validate judges, in the order the sets were chosen."""
        return {"held_out": self.held_out_points(), "fresh": self.fresh_points(),
                "third": self.third_points()}

    def kit_corner_points(self):
        return [parse_corner(name) for name in self.config["points"]["kit_corners"]]

    def cells(self, names=None):
        return [find_cell(name) for name in (names or self.config["cells"])]

    # INPUTS
    def grid(self, cell):
        """The kit's axes, with the points that interpolation between entries needs."""
        if cell.name not in self._grids:
            slews, loads = kit.cell_axes(self.config["kit"], self.config["header_corner"], cell.full_name)
            refine = self.config.get("grid", {})
            if refine.get("geometric_midpoints", False):
                slews = slews + [(a * b) ** 0.5 for a, b in zip(slews, slews[1:])]
                loads = loads + [(a * b) ** 0.5 for a, b in zip(loads, loads[1:])]
            slews = sorted(set(round(s, 7) for s in slews + refine.get("extra_slews", [])))
            loads = sorted(set(round(c, 9) for c in loads))
            self._grids[cell.name] = (slews, loads)
        return self._grids[cell.name]

    def waveform_slews(self):
        """Every slew of the configured cells' grids, for the driver waveform."""
        return sorted(set(s for cell in self.cells() for s in self.grid(cell)[0]))

    def netlist(self, cell):
        path = self.build / "extracted" / f"{cell.full_name}.spice"
        if not path.is_file():
            raise FlowError(f"{path} is missing: run 'signoff extract signoff/pavtfit-library.toml'")
        return path.read_text()

    def jobs(self, cell, point):
        """One run per arc and side state, holding its whole grid."""
        grid = self.grid(cell)
        netlist = self.netlist(cell)
        out = []
        for arc in cell.arcs:
            for state in arc.states:
                deck = render(cell, point, grid, netlist, self.header, self.config, [(arc, state)])
                meta = {"cell": cell.name, "arc": arc_key(arc, state),
                        "vdd": point.vdd, "temp": point.temp, "sample": 0}
                out.append(pool.Job(f"{cell.name} {arc_key(arc, state)} {point.tag}", deck, meta))
        return out

    # STATISTICAL RUNS
    def sigma_training_points(self):
        s = self.config["sigma"]
        return [Point(v, t) for v in s["training_vdd"] for t in s["training_temp"]]

    def sigma_held_out_points(self):
        return [Point(v, t) for v, t in self.config["sigma"]["held_out"]]

    def sigma_fresh_points(self):
        return [Point(v, t) for v, t in self.config["sigma"].get("fresh", [])]

    def sigma_check_points(self):
        """Points of the held-out sigma check: the held-out set and the fresh set."""
        return [("held_out", p) for p in self.sigma_held_out_points()] + \
               [("fresh", p) for p in self.sigma_fresh_points()]

    def sigma_cells(self):
        """The cells with sample decks: sigma.cells, or every cell where it is not given."""
        names = self.config["sigma"].get("cells")
        if names is None:
            return self.cells()
        return [find_cell(name) for name in names]

    def sample_count(self):
        return int(self.config["sigma"]["samples"])

    def seeds(self):
        base = int(self.config["sigma"]["seed_base"])
        return [base + k for k in range(self.sample_count())]

    def sigma_grid(self, cell):
        """Indices into the delay grid: both ends of each axis and the entries nearest to even steps in ln between."""
        slews, loads = self.grid(cell)
        counts = self.config["sigma"]["grid"]
        picked = []
        for axis, count in zip((slews, loads), counts):
            logs = np.log(axis)
            targets = np.linspace(logs[0], logs[-1], count)
            chosen = sorted(set(int(np.argmin(np.abs(logs - t))) for t in targets))
            if len(chosen) != count:
                raise FlowError(f"{cell.name}: the delay grid has too few entries for a sigma grid of {counts}")
            picked.append(chosen)
        return picked

    def sigma_axes(self, cell):
        """Slews and loads of the sigma grid."""
        slews, loads = self.grid(cell)
        rows, columns = self.sigma_grid(cell)
        return [slews[i] for i in rows], [loads[j] for j in columns]

    def between_grid(self, cell):
        """Delay-grid indices inside the first and the last interval of the sigma grid, on each axis.

        Each is the entry nearest the interval's middle in ln, so that the held-out sigma check
        judges the written tables where no sample deck was run.
        """
        picked = []
        for axis, chosen in zip(self.grid(cell), self.sigma_grid(cell)):
            logs = np.log(axis)
            middles = []
            for low, high in (chosen[:2], chosen[-2:]):
                inside = range(low + 1, high)
                if not inside:
                    raise FlowError(f"{cell.name}: no delay-grid entry between {low} and {high}")
                middles.append(min(inside, key=lambda k: abs(logs[k] - (logs[low] + logs[high]) / 2)))
            picked.append(middles)
        return picked

    def pairs(self, cell):
        return [(arc, state) for arc in cell.arcs for state in arc.states]

    def sample_jobs(self, cell, point):
        """The mismatch-free deck and one deck per sample, each with every arc and state on the sigma grid."""
        return self._sample_decks(cell, point, self.sigma_axes(cell), {"sigma_grid": self.sigma_grid(cell)},
                                  with_nominal=True)

    def between_axes(self, cell):
        """Slews and loads of the entries between the sigma grid's."""
        rows, columns = self.between_grid(cell)
        slews, loads = self.grid(cell)
        return [slews[i] for i in rows], [loads[j] for j in columns]

    def between_jobs(self, cell, point):
        """One deck per sample on the entries between the sigma grid's, with the library's seeds."""
        return self._sample_decks(cell, point, self.between_axes(cell),
                                  {"between_grid": self.between_grid(cell)}, with_nominal=False)

    def _sample_decks(self, cell, point, grid, grid_meta, with_nominal):
        netlist = self.netlist(cell)
        pairs = self.pairs(cell)
        runs = ([(None, None)] if with_nominal else []) + list(enumerate(self.seeds()))
        label = "sample" if with_nominal else "between sample"
        out = []
        for k, seed in runs:
            sample = "nominal" if seed is None else k
            deck = render(cell, point, grid, netlist, self.header, self.config, pairs,
                          sample=sample, seed=seed)
            meta = {"cell": cell.name, "vdd": point.vdd, "temp": point.temp, "sample": sample,
                    "seed": seed, **grid_meta}
            out.append(pool.Job(f"{cell.name} {point.tag} {label} {sample}", deck, meta))
        return out

    def sampled_between(self, cell, point):
        """The tables of every sample by arc key, on the entries between the sigma grid's."""
        return self._stacked(cell, point, self.between_jobs(cell, point), self.between_axes(cell))[1]

    def sampled(self, cell, point):
        """Nominal tables and the tables of every sample by arc key, on the sigma grid."""
        grid = self.sigma_axes(cell)
        nominal, stacked = self._stacked(cell, point, self.sample_jobs(cell, point), grid)
        return nominal, stacked, grid

    def _stacked(self, cell, point, jobs, grid):
        """The mismatch-free tables (if run) and every sample's tables stacked, by arc key.

        A sample run that is missing or failed raises RunFailed, so no sigma is taken from
        fewer samples than were asked for.
        """
        sim = self.config["simulation"]
        nominal, samples = None, []
        for job in jobs:
            result = pool.load_result(self.build / "runs", job)
            if result is None:
                raise RunFailed(f"{job.label}: no run stored (run pavtfit characterize)")
            if not result["ok"]:
                raise RunFailed(f"{job.label}: run failed, {result['missing_count']} measures "
                                f"missing ({', '.join(result['missing'][:3] + result['errors'][:2])})")
            try:
                tables = {arc_key(arc, state): measure.entry_tables(result["values"], cell, arc, state,
                                                                    point, grid, self.header, sim)
                          for arc, state in self.pairs(cell)}
            except measure.MeasureError as error:
                raise RunFailed(f"{job.label}: {error}")
            if job.meta["seed"] is None:
                nominal = tables
            else:
                samples.append(tables)
        if len(samples) != self.sample_count():
            raise RunFailed(f"{cell.name} {point.tag}: {len(samples)} samples where {self.sample_count()} were asked for")
        stacked = {key: {table: np.array([s[key][table] for s in samples]) for table in TABLES}
                   for key in samples[0]}
        return nominal, stacked

    def sigma_cell(self, cell):
        """Raw and smoothed sigma of every table at every sigma point, as stored in build/sigma."""
        slews, loads = self.grid(cell)
        rows, columns = self.sigma_grid(cell)
        sigma_slews, sigma_loads = self.sigma_axes(cell)
        count = self.sample_count()
        out = {"cell": cell.full_name, "samples": count, "seeds": self.seeds(),
               "sigma_grid": {"rows": rows, "columns": columns, "slews": sigma_slews, "loads": sigma_loads},
               "grid": {"slews": slews, "loads": loads}, "points": {}}
        sets = [("training", p) for p in self.sigma_training_points()]
        sets += self.sigma_check_points()
        for set_name, point in sets:
            entry = {"vdd": point.vdd, "temp": point.temp, "set": set_name, "tables": {}}
            out["points"][point.tag] = entry
            try:
                nominal, samples, grid = self.sampled(cell, point)
                for key in nominal:
                    for table in TABLES:
                        try:
                            result = sigma.smooth(*grid, samples[key][table], count, (slews, loads))
                        except sigma.SigmaError as error:
                            # one table without sigma leaves the others of the point standing
                            entry["tables"][f"{key}/{table}"] = {"passed": False, "failed": str(error)}
                            continue
                        early, late = result["surface"].evaluate(slews, loads)
                        smooth_early, smooth_late = result["surface"].evaluate(*grid)
                        error_early, error_late = result["relative_error"]
                        misfit = np.abs(np.concatenate([(result["raw_early"] - smooth_early).ravel(),
                                                        (result["raw_late"] - smooth_late).ravel()]))
                        entry["tables"][f"{key}/{table}"] = {
                            "residual_ps": float(1e3 * misfit.max()),
                            "nominal": nominal[key][table].tolist(),
                            "mean_shift": (result["mean"] - nominal[key][table]).tolist(),
                            "raw_early": result["raw_early"].tolist(),
                            "raw_late": result["raw_late"].tolist(),
                            "smoothed_early": smooth_early.tolist(),
                            "smoothed_late": smooth_late.tolist(),
                            "early": early.tolist(), "late": late.tolist(),
                            "relative_error_early": error_early.tolist(),
                            "relative_error_late": error_late.tolist(),
                            **result["verdict"]}
            except RunFailed as error:
                entry["failed"] = str(error)
                entry["tables"] = {}
        path = self.build / "sigma" / f"{cell.full_name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(out, indent=1))
        return out

    def workers(self):
        count = self.config.get("workers", 0)
        return count if count > 0 else pool.usable_cores()

    # SIMULATE
    def characterize(self, cells, points, limit=None, quiet=False, sigma_cells=(), sigma_points=(),
                     between=False):
        jobs = [job for c in cells for p in points for job in self.jobs(c, p)]
        jobs += [job for p in sigma_points for c in sigma_cells for job in self.sample_jobs(c, p)]
        if between:
            checked = [p for _, p in self.sigma_check_points()]
            jobs += [job for p in sigma_points if p in checked for c in sigma_cells
                     for job in self.between_jobs(c, p)]
        count = pool.run_jobs(jobs, self.build / "runs", self.build / "work",
                              workers=self.workers(), limit=limit, quiet=quiet)
        failed = []
        for job in jobs:
            result = pool.load_result(self.build / "runs", job)
            if result is not None and not result["ok"]:
                failed.append((job.label, result["missing_count"], result["errors"][:3]))
        return count, failed

    # MEASURE
    def measured(self, cell, point):
        """Tables by arc key, and pin capacitance, from the stored runs of this point."""
        values = {}
        for job in self.jobs(cell, point):
            result = pool.load_result(self.build / "runs", job)
            if result is None:
                raise RunFailed(f"{job.label}: no run stored (run pavtfit characterize)")
            if not result["ok"]:
                raise RunFailed(f"{job.label}: run failed, {result['missing_count']} measures "
                                f"missing ({', '.join(result['missing'][:3])})")
            values[job.meta["arc"]] = result["values"]
        grid = self.grid(cell)
        sim = self.config["simulation"]
        tables, caps = {}, {}
        try:
            for arc in cell.arcs:
                for state in arc.states:
                    key = arc_key(arc, state)
                    tables[key] = measure.entry_tables(values[key], cell, arc, state, point,
                                                       grid, self.header, sim)
                # the charge is measured in the run of the arc's first state
                caps[arc.pin] = measure.pin_capacitance(values[arc_key(arc, arc.states[0])], cell, arc,
                                                        grid, point)
        except measure.MeasureError as error:
            raise RunFailed(f"{cell.name} {point.tag}: {error}")
        return tables, caps

    def ramp_half(self, cell):
        slews, loads = self.grid(cell)
        return np.repeat([ramp_ns(s, self.header) / 2 for s in slews], len(loads))

    # FIT
    def fit_cell(self, cell):
        points = self.training_points()
        measured = [self.measured(cell, p) for p in points]
        slews, loads = self.grid(cell)
        model = {"cell": cell.full_name, "kit": self.config["kit"], "form": fit.FORM,
                 "grid": {"slews": slews, "loads": loads},
                 "training_points": [[p.vdd, p.temp] for p in points],
                 "tables": {}, "capacitance": {}}
        half = self.ramp_half(cell)
        for key in measured[0][0]:
            for table in TABLES:
                values = np.array([m[0][key][table].ravel() for m in measured])
                kind = TABLE_KIND[table]
                model["tables"][f"{key}/{table}"] = fit.fit_entries(
                    [(p.vdd, p.temp) for p in points], values, kind, half if kind == "delay" else None)
        for pin in cell.inputs:
            for edge, column in (("rise", 0), ("fall", 1)):
                values = np.array([[m[1][pin][column]] for m in measured])
                model["capacitance"][f"{pin}/{edge}"] = fit.fit_entries(
                    [(p.vdd, p.temp) for p in points], values, "linear")
        if cell in self.sigma_cells():
            model["sigma"] = self.fit_sigma_cell(cell, dict(zip(points, measured)), half)
        path = self.build / "model" / f"{cell.full_name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(model, indent=1))
        return path

    def fit_sigma_cell(self, cell, measured, half):
        """Raw sigma early and late of every table on the sigma grid, fitted over the sigma training points.

        The raw one-sided sigma is fitted, not the surface, so that the written values at the
        sigma grid's entries carry no smoothing error. predicted_sigma fills the delay grid
        between them from the nominal tables.
        """
        path = self.build / "sigma" / f"{cell.full_name}.json"
        if not path.is_file():
            raise RunFailed(f"{path} is missing: run pavtfit sigma")
        stored = json.loads(path.read_text())
        if stored["samples"] != self.sample_count() or stored["seeds"] != self.seeds():
            raise RunFailed(f"{path} holds {stored['samples']} samples of other seeds: run pavtfit sigma")
        rows, columns = self.sigma_grid(cell)
        if [stored["sigma_grid"]["rows"], stored["sigma_grid"]["columns"]] != [rows, columns]:
            raise RunFailed(f"{path} was taken on another sigma grid: run pavtfit sigma")
        points = self.sigma_training_points()
        by_point = []
        for point in points:
            entry = stored["points"].get(point.tag)
            if entry is None or entry.get("set") != "training":
                raise RunFailed(f"{path} has no sigma at training point {point.tag}: run pavtfit sigma")
            if "failed" in entry:
                raise RunFailed(f"{cell.name} {point.tag}: {entry['failed']}")
            broken = [f"{name}: {record['failed']}" for name, record in entry["tables"].items()
                      if "failed" in record]
            if broken:
                raise RunFailed(f"{cell.name} {point.tag}: no sigma for {'; '.join(broken)}")
            if point not in measured:
                raise RunFailed(f"{cell.name} {point.tag}: sigma training point without a nominal run")
            by_point.append(entry["tables"])
        errors = np.array([t[name][f"relative_error_{side}"] for t in by_point for name in t
                           for side in ("early", "late")])
        out = {"form": fit.SIGMA_FORM, "samples": stored["samples"], "seeds": stored["seeds"],
               "sigma_grid": [rows, columns], "training_points": [[p.vdd, p.temp] for p in points],
               "relative_error": {"median": float(np.median(errors)), "largest": float(errors.max())},
               "tables": {}}
        on_grid = np.ix_(rows, columns)
        for name in by_point[0]:
            key, table = name.rsplit("/", 1)
            nominal = np.array([measured[p][0][key][table][on_grid].ravel() for p in points])
            if TABLE_KIND[table] == "delay":
                nominal = nominal + half.reshape(self.grid_shape(cell))[on_grid].ravel()
            out["tables"][name] = {side: fit.fit_sigma([(p.vdd, p.temp) for p in points],
                                                       np.array([np.ravel(t[name][f"raw_{side}"]) for t in by_point]),
                                                       nominal)
                                   for side in ("early", "late")}
        return out

    def grid_shape(self, cell):
        slews, loads = self.grid(cell)
        return len(slews), len(loads)

    def model(self, cell):
        path = self.build / "model" / f"{cell.full_name}.json"
        if not path.is_file():
            raise FlowError(f"{path} is missing: run pavtfit fit")
        model = json.loads(path.read_text())
        if model.get("form") != fit.FORM:
            raise FlowError(f"{path} was fitted in another form: run pavtfit fit")
        return model, hashlib.sha256(path.read_bytes()).hexdigest()

    # EVALUATE
    def predicted(self, cell, point, model=None):
        model = model or self.model(cell)[0]
        slews, loads = model["grid"]["slews"], model["grid"]["loads"]
        shape = (len(slews), len(loads))
        half = self.ramp_half(cell)
        tables = {}
        for name, entries in model["tables"].items():
            key, table = name.rsplit("/", 1)
            kind = TABLE_KIND[table]
            values = fit.evaluate(entries, point.vdd, point.temp, kind, half if kind == "delay" else None)
            tables.setdefault(key, {})[table] = values.reshape(shape)
        caps = {pin: (float(fit.evaluate(model["capacitance"][f"{pin}/rise"], point.vdd, point.temp, "linear")[0]),
                      float(fit.evaluate(model["capacitance"][f"{pin}/fall"], point.vdd, point.temp, "linear")[0]))
                for pin in cell.inputs}
        return tables, caps

    def predicted_sigma(self, cell, point, tables, model):
        """Sigma early and late by arc key and table at a point, from the nominal tables predicted there.

        The fit gives sigma at the sigma grid's entries. Between them, ln(sigma / r) is
        interpolated bilinearly in ln slew and ln load, with r the predicted d + t_ramp/2 of a
        delay or the predicted transition, so that sigma follows the shape of the nominal table.
        """
        rows, columns = model["sigma"]["sigma_grid"]
        slews, loads = model["grid"]["slews"], model["grid"]["loads"]
        half = self.ramp_half(cell).reshape(len(slews), len(loads))
        on_grid = np.ix_(rows, columns)
        out = {}
        for name, sides in model["sigma"]["tables"].items():
            key, table = name.rsplit("/", 1)
            reference = tables[key][table] + (half if TABLE_KIND[table] == "delay" else 0.0)
            out.setdefault(key, {})[table] = {
                side: sigma.spread(fit.evaluate_sigma(entries, point.vdd, point.temp,
                                                      reference[on_grid].ravel()).reshape(len(rows), len(columns)),
                                   reference, rows, columns, slews, loads)
                for side, entries in sides.items()}
        return out


def arc_key(arc, state):
    return f"{arc.pin}/{state.tag}"


def slowest(tables_by_state):
    """Per entry and per table, the slowest (largest) value over the side states."""
    states = list(tables_by_state.values())
    return {table: np.maximum.reduce([s[table] for s in states]) for table in TABLES}


def largest_sigma(sigma_by_state):
    """Per entry and side, the largest sigma over the side states, for tables that every state has.

    Where two states nearly tie, which one is slowest follows fit error, and their sigmas come
    from independent instances, so the default arc does not take the slowest state's sigma.
    """
    states = list(sigma_by_state.values())
    shared = [table for table in TABLES if all(table in s for s in states)]
    return {table: {side: np.maximum.reduce([s[table][side] for s in states]) for side in ("early", "late")}
            for table in shared}


def arc_tables(cell, tables, sigma_tables=None):
    """Written arcs: the default arc of each pin, and one arc per side state where there are several.

    With sigma_tables (by arc key, table and side) every arc also carries its sigma.
    """
    written = []
    for arc in cell.arcs:
        by_state = {state: tables[arc_key(arc, state)] for state in arc.states}
        shared = sum(other.pin == arc.pin for other in cell.arcs) > 1
        default = f"{arc.pin}/{arc.sense.split('_')[0]}/default" if shared else f"{arc.pin}/default"
        written.append({"pin": arc.pin, "sense": arc.sense, "when": None, "key": default,
                        "tables": slowest({s.tag: t for s, t in by_state.items()})})
        if sigma_tables is not None:
            written[-1]["sigma"] = largest_sigma({s.tag: sigma_tables.get(arc_key(arc, s), {})
                                                  for s in arc.states})
        if arc.has_side_states:
            for state, state_tables in by_state.items():
                written.append({"pin": arc.pin, "sense": arc.sense, "when": state.when,
                                "key": arc_key(arc, state), "tables": state_tables})
                if sigma_tables is not None:
                    written[-1]["sigma"] = sigma_tables.get(arc_key(arc, state), {})
    return written


def extrapolated(project, point):
    low_v, high_v = project.config["domain"]["vdd"]
    low_t, high_t = project.config["domain"]["temp"]
    notes = []
    if not low_v <= point.vdd <= high_v:
        notes.append(f"vdd {point.vdd} V is outside {low_v} V to {high_v} V")
    if not low_t <= point.temp <= high_t:
        notes.append(f"temperature {point.temp} C is outside {low_t} C to {high_t} C")
    return notes


def library_path(project, point):
    return project.build / "lib" / f"pavtfit_sky130hd__{corner_name(point.vdd, point.temp)}.lib"
