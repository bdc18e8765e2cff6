import re
import tomllib
from pathlib import Path

import numpy as np

from . import fit, kit, measure, pool, records, store
from .cells import cell as find_cell
from .deck import Point, corner_name, ramp_ns, render, subckt_ports
from .errors import FlowError, RunFailed
from .liberty import DELAYS, SIGMA_TYPES, TABLES

PACKAGE_ROOT = Path(__file__).resolve().parent.parent
TABLE_KIND = {table: "delay" if table in DELAYS else "positive" for table in TABLES}


def load_config(path=None):
    # imported here because configuration imports this module
    from . import configuration

    if path is None:
        local = Path("pavtfit.toml")
        path = local if local.is_file() else PACKAGE_ROOT / "pavtfit.toml"
    path = Path(path)
    try:
        text = path.read_bytes().decode()
        config = tomllib.loads(text)
    except FileNotFoundError:
        raise FlowError(f"configuration {path}: no such file")
    except IsADirectoryError:
        raise FlowError(f"configuration {path} is a folder, not a file")
    except OSError as error:
        raise FlowError(f"configuration {path}: {error.strerror or error}")
    except UnicodeDecodeError as error:
        raise FlowError(f"configuration {path}: not UTF-8 text (byte {error.start})")
    except tomllib.TOMLDecodeError as error:
        # tomllib names no line when the file stops inside a value
        where = str(error).replace("(at end of document)", f"(at the end, line {len(text.splitlines())})")
        raise FlowError(f"configuration {path}: {where}")
    configuration.check(config, path)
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
        self.runs = store.runs_dir(self.build)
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

    def kit_corner_points(self):
        return [parse_corner(name) for name in self.config["points"]["kit_corners"]]

    def judged_kit_points(self):
        """Kit corners that are not training points; the others are the fitted runs themselves."""
        training = self.training_points()
        return [p for p in self.kit_corner_points() if p not in training]

    def judged_sets(self):
        """The point sets that validate judges, by name, in the configured order."""
        sets = {"held_out": self.held_out_points, "fresh": self.fresh_points,
                "third": self.third_points, "kit": self.judged_kit_points}
        names = self.config["points"].get("judged")
        if not isinstance(names, list) or not names:
            raise FlowError("configuration: points.judged must be a list of point set names")
        unknown = [name for name in names if name not in sets]
        if unknown:
            raise FlowError(f"configuration: points.judged has {unknown[0]}, not one of {', '.join(sets)}")
        if len(set(names)) < len(names):
            raise FlowError("configuration: points.judged names a set twice")
        return {name: sets[name]() for name in names}

    def nominal_sets(self):
        """Names of the nominal point sets the sample characterizes."""
        names = ["training"] + list(self.judged_sets()) + ["kit", "inversion"]
        return list(dict.fromkeys(names))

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
        text = path.read_text()
        if not text.strip():
            raise FlowError(f"{path} is empty: run 'signoff extract signoff/pavtfit-library.toml'")
        try:
            subckt_ports(text, cell)
        except ValueError as error:
            raise FlowError(f"{path} {error}" if str(error).startswith("has no") else f"{path}: {error}")
        return text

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

    def workers(self):
        count = self.config.get("workers", 0)
        return count if count > 0 else pool.usable_cores()

    # MEASURE
    def measured(self, cell, point):
        """Tables by arc key, and pin capacitance, from the stored runs of this point."""
        # imported here because capacitance and reference_line import this module
        from . import capacitance, reference_line

        values = {job.meta["arc"]: stored_values(self, job, job.label) for job in self.jobs(cell, point)}
        grid = self.grid(cell)
        sim = self.config["simulation"]
        tables = {}
        try:
            for arc in cell.arcs:
                for state in arc.states:
                    key = arc_key(arc, state)
                    tables[key] = measure.entry_tables(values[key], cell, arc, state, point,
                                                       grid, self.header, sim)
            caps = capacitance.written(values, cell, grid, point)
            caps.update(reference_line.balanced(self, cell, point, tables,
                                                capacitance.charges(values, cell, grid, point)))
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
        return records.write(self.build / "model" / f"{cell.full_name}.json", model)

    def grid_shape(self, cell):
        slews, loads = self.grid(cell)
        return len(slews), len(loads)

    def model(self, cell):
        path = self.build / "model" / f"{cell.full_name}.json"
        model = records.read(path, "fit", {"grid": dict, "tables": dict, "capacitance": dict}, error=FlowError)
        if model.get("form") != fit.FORM:
            raise FlowError(f"{path} was fitted in another form: run pavtfit fit")
        return model, records.digest(path)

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

def stored_values(project, job, who):
    """The measures of a stored run; a run that is missing or failed raises RunFailed."""
    result = pool.load_result(project.runs, job)
    if result is None:
        raise RunFailed(f"{who}: no run stored (run pavtfit characterize)")
    if not result["ok"]:
        raise RunFailed(f"{who}: run failed, {result['missing_count']} measures missing "
                        f"({', '.join(result['missing'][:3] + result['errors'][:2])})")
    return result["values"]


def arc_key(arc, state):
    return f"{arc.pin}/{state.tag}"


def slowest(tables_by_state):
    """Per entry and per table, the slowest (largest) value over the side states."""
    states = list(tables_by_state.values())
    return {table: np.maximum.reduce([s[table] for s in states]) for table in TABLES}


def largest_sigma(sigma_by_state):
    """Per entry and side, the largest sigma over the side states.

    Where two states nearly tie, which one is slowest follows fit error, and their sigmas come
    from independent instances, so the default arc does not take the slowest state's sigma.
    """
    states = list(sigma_by_state.values())
    return {table: {side: np.maximum.reduce([s[table][side] for s in states]) for side in SIGMA_TYPES}
            for table in TABLES}


def default_key(cell, arc):
    """Name of an arc's default timing group; a pin with arcs of both senses names the sense too."""
    shared = sum(other.pin == arc.pin for other in cell.arcs) > 1
    return f"{arc.pin}/{arc.sense.split('_')[0]}/default" if shared else f"{arc.pin}/default"


def arc_tables(cell, tables, sigma_tables=None):
    """Written arcs: the default arc of each pin and sense, and one arc per side state where the cell
    writes when arcs for it (several states, or a pin with arcs of both senses).

    With sigma_tables (by arc key, table and side) every arc also carries its sigma, and an arc
    key or table missing from them is an error.
    """
    def sigma_of(key):
        if key not in sigma_tables or any(table not in sigma_tables[key] for table in TABLES):
            raise FlowError(f"{cell.name} {key}: no sigma for every table")
        return sigma_tables[key]

    # The default arcs of a pin go after all of its when arcs. OpenSTA 3.1.0's write_sdf writes
    # the arcs of a pin in the reverse order, and read_sdf gives an IOPATH without COND to every
    # arc of the pin, whatever its sense, with the last IOPATH winning. So the defaults come first
    # in the SDF and each when arc then keeps its own delay from its COND.
    written = []
    for pin in dict.fromkeys(arc.pin for arc in cell.arcs):
        arcs = [arc for arc in cell.arcs if arc.pin == pin]
        for arc in arcs:
            if not cell.has_when_arcs(arc):
                continue
            for state in arc.states:
                written.append({"pin": arc.pin, "sense": arc.sense, "when": state.when,
                                "key": arc_key(arc, state), "tables": tables[arc_key(arc, state)]})
                if sigma_tables is not None:
                    written[-1]["sigma"] = sigma_of(arc_key(arc, state))
        for arc in arcs:
            by_state = {state: tables[arc_key(arc, state)] for state in arc.states}
            written.append({"pin": arc.pin, "sense": arc.sense, "when": None, "key": default_key(cell, arc),
                            "tables": slowest({s.tag: t for s, t in by_state.items()})})
            if sigma_tables is not None:
                written[-1]["sigma"] = largest_sigma({s.tag: sigma_of(arc_key(arc, s)) for s in arc.states})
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
