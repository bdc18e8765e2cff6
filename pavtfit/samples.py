import numpy as np

from . import measure, pool
from .cells import cell as find_cell
from .deck import Point, render, render_single
from .flow import TABLES, FlowError, RunFailed, arc_key, stored_values


class Sampling:
    """Sample decks of the sigma cells: the point sets, seeds and stored samples of [sigma]."""

    def __init__(self, project):
        self.project = project
        self.config = project.config["sigma"]

    # POINT SETS
    def axes(self):
        """Voltage and temperature lines of the sigma training grid."""
        return list(self.config["training_vdd"]), list(self.config["training_temp"])

    def training_points(self):
        vdds, temps = self.axes()
        return [Point(v, t) for v in vdds for t in temps]

    def held_out_points(self):
        return [Point(v, t) for v, t in self.config["held_out"]]

    def between_point(self):
        """The point of the study of sigma between table entries, if one is configured."""
        where = self.config.get("between_point")
        return Point(*where) if where else None

    def cells(self, names=None):
        """The sigma cells, or those of names, where a cell that is not a sigma cell is an error."""
        cells = [find_cell(name) for name in self.config["cells"]]
        if names is None:
            return cells
        asked = [find_cell(name) for name in names]
        for cell in asked:
            if cell not in cells:
                known = ", ".join(c.name for c in cells) or "none"
                raise FlowError(f"{cell.name} has no sigma in this configuration, whose sigma cells are {known}")
        return [cell for cell in cells if cell in asked]

    def count(self):
        return int(self.config["samples"])

    def seeds(self):
        base = int(self.config["seed_base"])
        return [base + k for k in range(self.count())]

    # DECKS
    def pairs(self, cell):
        return [(arc, state) for arc in cell.arcs for state in arc.states]

    def single_instance(self, cell):
        """A cell with side states takes one instance a sample deck, its pairs stepped by alter."""
        return any(arc.has_side_states for arc in cell.arcs)

    def jobs(self, cell, point, grid=None, label="sample", seeds=None):
        """The mismatch-free deck and one deck per sample, every arc and state on the whole grid.

        The mismatch-free deck is titled as sample 0 like the nominal decks, so that a cell with
        one arc and state shares it with its nominal run at the same point.
        """
        project = self.project
        grid = grid or project.grid(cell)
        netlist = project.netlist(cell)
        pairs = self.pairs(cell)
        form = render_single if self.single_instance(cell) else render
        out = []
        for k, seed in [(None, None)] + list(enumerate(seeds or self.seeds())):
            title = 0 if seed is None else f"{k + 1}, seed {seed}"
            deck = form(cell, point, grid, netlist, project.header, project.config, pairs,
                        sample=title, seed=seed)
            meta = {"cell": cell.name, "vdd": point.vdd, "temp": point.temp,
                    "sample": 0 if seed is None else k + 1, "seed": seed, "grid": label}
            name = "mismatch-free" if seed is None else f"seed {seed}"
            out.append(pool.Job(f"{cell.name} {point.tag} {label} {name}", deck, meta))
        return out

    def between_grid(self, cell):
        """Slews and loads at the geometric middle of every interval of the delay grid."""
        slews, loads = self.project.grid(cell)
        middle = lambda axis: [float(np.sqrt(a * b)) for a, b in zip(axis, axis[1:])]
        return middle(slews), middle(loads)

    def between_jobs(self, cell, point):
        return self.jobs(cell, point, self.between_grid(cell), label="between")

    # STORED SAMPLES
    def stacked(self, cell, point, grid=None, label="sample", seeds=None):
        """Mismatch-free tables and every sample's tables stacked on a first axis, by arc key.

        A sample that is missing, failed or did not settle fails the cell at this point and is
        named by its seed. No sigma is taken from fewer samples than were asked for.
        """
        project = self.project
        grid = grid or project.grid(cell)
        sim = project.config["simulation"]
        nominal, samples = None, []
        for job in self.jobs(cell, point, grid, label, seeds):
            seed = job.meta["seed"]
            who = f"{cell.name} {point.tag} " + ("mismatch-free deck" if seed is None else f"seed {seed}")
            values = stored_values(project, job, who)
            try:
                tables = {arc_key(arc, state): measure.entry_tables(values, cell, arc, state,
                                                                    point, grid, project.header, sim)
                          for arc, state in self.pairs(cell)}
                if self.single_instance(cell):
                    for arc, state in self.pairs(cell):
                        measure.check_side_levels(values, cell, arc, state, grid, point)
            except measure.MeasureError as error:
                raise RunFailed(f"{who}: {error}")
            if seed is None:
                nominal = tables
            else:
                samples.append(tables)
        stacked = {key: {table: np.array([s[key][table] for s in samples]) for table in TABLES}
                   for key in nominal}
        return nominal, stacked
