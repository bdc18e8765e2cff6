import numpy as np

from . import checks, liberty, sigma
from .flow import TABLES, RunFailed, arc_key, arc_tables
from .kit import cell_area

SIDES = ("early", "late")


def group_name(table):
    return f"ocv_sigma_{table}"


def library_cell(project, cell, point, model, with_sigma=True):
    """A cell as predict writes it, with its sigma where the model has one and it is asked for."""
    tables, caps = project.predicted(cell, point, model)
    sigma_tables = None
    if with_sigma and "sigma" in model:
        sigma_tables = project.predicted_sigma(cell, point, tables, model)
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
    for arc in cell.arcs:
        shared = sum(other.pin == arc.pin for other in cell.arcs) > 1
        default = f"{arc.pin}/{arc.sense.split('_')[0]}/default" if shared else f"{arc.pin}/default"
        out[(arc.pin, arc.sense, None)] = (default, [arc_key(arc, state) for state in arc.states])
        if arc.has_side_states:
            for state in arc.states:
                out[(arc.pin, arc.sense, state.when)] = (arc_key(arc, state), [arc_key(arc, state)])
    return out


def on_delay_grid(record, rows, columns, where):
    """A worst record whose entry is given on the delay grid."""
    i, j = record["entry"]
    return {**record, "entry": [int(rows[i]), int(columns[j])], "where": where}


def judge_point(project, cell, point, model, folder):
    """Every LVF entry of the library written at this point against the same-seed direct run.

    The library is written and read back, so that the writer is judged too. Entries are those
    of the sigma grid and those between it (first and last interval of each axis, crossed).
    """
    count = project.sample_count()
    on_grid = direct_sigma(project.sampled(cell, point)[1], count)
    between = direct_sigma(project.sampled_between(cell, point), count)
    rows, columns = project.sigma_grid(cell)
    between_rows, between_columns = project.between_grid(cell)

    path = folder / point.tag / f"{cell.full_name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(path, point, project.header, [library_cell(project, cell, point, model)],
                          [f"held-out sigma check of {cell.full_name} at {point.tag}"],
                          project.waveform_slews())
    written = liberty.read_lvf(path).get(cell.full_name)
    if written is None:
        raise checks.CheckError(f"{path} has no cell {cell.full_name}")

    states = arc_states(cell)
    records, missing = {}, []
    for timing in written:
        where = (timing["related_pin"], timing["timing_sense"], timing["when"])
        if where not in states:
            raise checks.CheckError(f"{path}: a timing group of {cell.full_name} that no arc has: {where}")
        name, keys = states[where]
        for table in TABLES:
            for side in SIDES:
                found = timing["sigma"].get(group_name(table), {}).get(side)
                if found is None:
                    missing.append(f"{name} {group_name(table)} {side}")
                    continue
                values = np.asarray(found["values"])
                direct_grid = np.maximum.reduce([on_grid[k][table][side] for k in keys])
                direct_between = np.maximum.reduce([between[k][table][side] for k in keys])
                on_sigma_grid = on_delay_grid(checks.sigma_worst(values[np.ix_(rows, columns)], direct_grid),
                                              rows, columns, "sigma grid")
                off = on_delay_grid(checks.sigma_worst(values[np.ix_(between_rows, between_columns)],
                                                       direct_between), between_rows, between_columns, "between")
                record = dict(checks.merge([on_sigma_grid, off]))
                record.update(share_on_grid=on_sigma_grid["ratio"], share_between=off["ratio"])
                records[f"{name}/{table}/{side}"] = record
    return records, missing


def judge_cell(project, cell, model, folder):
    """The held-out sigma check of one cell at every sigma check point."""
    entry = {"passed": True, "tables": {}, "failed": []}
    per_table = {}
    for set_name, point in project.sigma_check_points():
        try:
            records, missing = judge_point(project, cell, point, model, folder)
        except (RunFailed, checks.CheckError, liberty.LibertyError, sigma.SigmaError) as error:
            entry["passed"] = False
            entry["failed"].append(f"{point.tag}: {error}")
            continue
        for name in missing:
            entry["passed"] = False
            entry["failed"].append(f"{point.tag}: {name} is missing from the written library")
        for name, record in records.items():
            record.update(point=[point.vdd, point.temp], set=set_name)
            per_table.setdefault(name, []).append(record)
    for name, records in per_table.items():
        worst = checks.merge(records)
        entry["tables"][name] = worst
        if not worst["passed"]:
            entry["passed"] = False
            entry["failed"].append(f"sigma {name}: {worst['error_pct']:.2f}% ({worst['error_ps']:.3f} ps) "
                                   f"at {worst['point']} entry {worst['entry']} ({worst['where']})")
    if not per_table and entry["passed"]:
        entry["passed"] = False
        entry["failed"].append("no sigma entry was compared")
    return entry
