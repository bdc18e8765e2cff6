import json
import zipfile

import numpy as np

from . import fit, records, sigma
from .carry import SplineGrid
from .flow import TABLE_KIND, FlowError, RunFailed, arc_key, arc_tables
from .kit import cell_area
from .liberty import TABLES
from .samples import Sampling

FORM = ("each sample carried as ln(d + t_ramp/2) for delays and ln(x) for transitions by a tensor "
        "natural cubic spline in scaled 1/V and T over the sigma training grid, sigma one-sided "
        "about the mean of the carried samples")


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
        self.sha256 = records.digest(path)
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
                out.setdefault(key, {})[table] = sigma.sides(samples, self.meta["samples"])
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
