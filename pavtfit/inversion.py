import numpy as np

from . import checks, records
from .deck import Point
from .flow import FlowError, RunFailed, arc_tables
from .liberty import DELAYS

INVERTED, NORMAL, MIXED, UNDECIDED = "inverted", "normal", "mixed", "undecided"
SWEEP_STEP = 0.05          # V
CHANGE_STEP = 0.001        # V, where bisection of a flag change stops
LETTERS = {INVERTED: "I", NORMAL: "N", MIXED: "M", UNDECIDED: "U"}


class InversionError(FlowError):
    pass


# RULE
def swing_error(cold, hot, share):
    """The held-out error of the swing: the entry's worst share of the bound, taken at both ends."""
    def bound(delay):
        return np.maximum(checks.BOUND_PCT / 100.0 * np.abs(delay), checks.BOUND_PS * 1e-3)
    return share * (bound(cold) + bound(hot))


def entry_signs(cold, hot, share):
    """-1 where the delay falls from -40 C to 125 C by more than the swing's error, +1 where it rises by more, else 0."""
    cold, hot, share = (np.asarray(a, dtype=float) for a in (cold, hot, share))
    if not cold.shape == hot.shape == share.shape:
        raise InversionError(f"table shapes differ: {cold.shape}, {hot.shape} and held-out share {share.shape}")
    if not (np.isfinite(cold).all() and np.isfinite(hot).all() and np.isfinite(share).all()):
        raise InversionError("a delay or held-out share is missing or not finite")
    if (share < 0).any():
        raise InversionError("a held-out share is negative")
    swing = hot - cold
    return np.where(np.abs(swing) > swing_error(cold, hot, share), np.sign(swing), 0).astype(int)


def flag_of(signs):
    decided = signs[signs != 0]
    if decided.size == 0:
        return UNDECIDED
    if (decided < 0).all():
        return INVERTED
    if (decided > 0).all():
        return NORMAL
    return MIXED


def table_flag(cold, hot, share):
    return flag_of(entry_signs(cold, hot, share))


def firm(swing, error):
    """Whether a direct table's flag holds for every model within the swing's error.

    Such a model's swing lies within error of the direct one, so it must decide every entry beyond
    twice the error and may decide any other entry with its direct sign. The flag is firm when
    both extremes give the same flag.
    """
    swing, error = np.asarray(swing, dtype=float), np.asarray(error, dtype=float)
    certain = np.where(np.abs(swing) > 2 * error, np.sign(swing), 0)
    possible = np.sign(swing)
    return flag_of(certain) == flag_of(possible)


def cell_flag(every):
    """Inverted when any delay table is, else mixed, normal or undecided by the same order."""
    every = set(every)
    if not every:
        raise InversionError("no delay table to flag")
    for flag in (INVERTED, MIXED, NORMAL):
        if flag in every:
            return flag
    return UNDECIDED


# FLAGS OF ONE CELL
def entry_shares(held_out, cell):
    """Worst held-out error of each entry as a share of its bound, by arc key and table, from held_out.json."""
    entry = held_out.get("cells", {}).get(cell.full_name)
    if entry is None or not entry.get("entry_share"):
        raise InversionError(f"{cell.full_name}: the held-out report has no entry shares (run pavtfit validate)")
    return {name: np.asarray(values, dtype=float) for name, values in entry["entry_share"].items()}


def decisions(cell, cold_tables, hot_tables, shares):
    """Per written arc and delay table: the swing from -40 C to 125 C, its error and the signs."""
    hot_arcs = {arc["key"]: arc["tables"] for arc in arc_tables(cell, hot_tables)}
    out = {}
    for arc in arc_tables(cell, cold_tables):
        for table in DELAYS:
            name = f"{arc['key']}/{table}"
            if name not in shares:
                raise InversionError(f"{cell.full_name}: no held-out share of {name}")
            cold, hot = np.asarray(arc["tables"][table]), np.asarray(hot_arcs[arc["key"]][table])
            out.setdefault(arc["key"], {})[table] = {
                "swing": hot - cold, "error": swing_error(cold, hot, shares[name]),
                "signs": entry_signs(cold, hot, shares[name])}
    return out


def temperature_ends(project):
    low, high = project.config["domain"]["temp"]
    return low, high


def model_decisions(project, cell, model, vdd, shares):
    low, high = temperature_ends(project)
    cold, _ = project.predicted(cell, Point(vdd, low), model)
    hot, _ = project.predicted(cell, Point(vdd, high), model)
    return decisions(cell, cold, hot, shares)


def direct_decisions(project, cell, vdd, shares):
    """From the stored runs at (vdd, -40 C) and (vdd, 125 C); a missing or failed run raises RunFailed."""
    low, high = temperature_ends(project)
    cold, _ = project.measured(cell, Point(vdd, low))
    hot, _ = project.measured(cell, Point(vdd, high))
    return decisions(cell, cold, hot, shares)


def flags_of(decided):
    return {key: {table: flag_of(d["signs"]) for table, d in tables.items()} for key, tables in decided.items()}


def model_flags(project, cell, model, vdd, shares):
    return flags_of(model_decisions(project, cell, model, vdd, shares))


# POINTS OF THE CHECK
def check_voltages(project):
    """points.inversion_vdd: held-out voltages, none of them a training voltage."""
    voltages = project.config["points"].get("inversion_vdd") or []
    if not voltages:
        raise InversionError("points.inversion_vdd is empty, so the inversion check has no voltage")
    low, high = project.config["domain"]["vdd"]
    for vdd in voltages:
        if any(abs(vdd - v) < 1e-9 for v in project.config["points"]["training_vdd"]):
            raise InversionError(f"inversion voltage {vdd} V is a training voltage")
        if not low <= vdd <= high:
            raise InversionError(f"inversion voltage {vdd} V is outside {low} V to {high} V")
    return list(voltages)


def points(project):
    low, high = temperature_ends(project)
    return [Point(vdd, temp) for vdd in check_voltages(project) for temp in (low, high)]


# CHECK AGAINST DIRECT RUNS
def compare(project, cell, model, shares, voltages):
    """Model and direct flags of every written delay table at each voltage; a failed run is a row of its own."""
    slews, loads = project.grid(cell)
    rows = []
    for vdd in voltages:
        predicted = model_decisions(project, cell, model, vdd, shares)
        try:
            direct = direct_decisions(project, cell, vdd, shares)
        except RunFailed as error:
            rows.append({"vdd": vdd, "failed": str(error)})
            continue
        for key, tables in direct.items():
            for table, seen in tables.items():
                fitted = predicted[key][table]
                row = {"vdd": vdd, "arc": key, "table": table,
                       "model": flag_of(fitted["signs"]), "direct": flag_of(seen["signs"]),
                       "model_decided": int(np.count_nonzero(fitted["signs"])),
                       "direct_decided": int(np.count_nonzero(seen["signs"])),
                       "entries": int(seen["signs"].size)}
                row["gated"] = row["direct"] != UNDECIDED and firm(seen["swing"], seen["error"])
                row["agrees"] = not row["gated"] or row["model"] == row["direct"]
                row["differing"] = [
                    {"slew": slews[i], "load": loads[j],
                     "model_swing_ps": float(fitted["swing"][i, j]) * 1e3,
                     "direct_swing_ps": float(seen["swing"][i, j]) * 1e3,
                     "error_ps": float(seen["error"][i, j]) * 1e3}
                    for i, j in np.argwhere(fitted["signs"] != seen["signs"])]
                rows.append(row)
    return rows


def disagreements(rows):
    out = []
    for row in rows:
        if "failed" in row:
            out.append(f"temperature inversion at {row['vdd']:g} V: {row['failed']}")
        elif not row["agrees"]:
            out.append(f"temperature inversion at {row['vdd']:g} V: {row['arc']} {row['table']} "
                       f"model {row['model']}, direct {row['direct']}")
    return out


def judge(project, cell, model, shares, entry):
    """The check at the inversion voltages, gated, and the same comparison at the training voltages, reported."""
    try:
        rows = compare(project, cell, model, shares, check_voltages(project))
        fitted = compare(project, cell, model, shares, project.config["points"]["training_vdd"])
    except InversionError as error:
        entry["passed"] = False
        entry["failed"].append(f"temperature inversion: {error}")
        entry["inversion"] = {"rows": [], "training_rows": []}
        return
    entry["inversion"] = {"rows": rows, "training_rows": fitted}
    missed = disagreements(rows)
    if missed:
        entry["passed"] = False
        entry["failed"] += missed


def write_report(project, held_out):
    folder = records.folder(project.build)
    folder.mkdir(parents=True, exist_ok=True)
    low, high = temperature_ends(project)
    lines = ["# Temperature inversion check", "",
             f"Flags of every written delay table from the delays at {low:g} C and {high:g} C, by the model and "
             f"by direct runs, at the inversion voltages {check_voltages(project)} V. An entry whose swing is "
             "within the swing's held-out error (its worst share of the bound, taken at both ends) decides "
             "nothing. A direct flag is judged where it is firm, that is where every model within that error "
             "would give it, and the model's flag must then equal it. A flag that entries near the error "
             "could turn is listed as within error. The training voltages are listed too, as fitted points, "
             "and are not judged.", "",
             "| cell | V | arc | table | model | direct | entries deciding, model / direct | result |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, entry in held_out["cells"].items():
        result = entry.get("inversion", {"rows": [], "training_rows": []})
        for label, rows in (("check", result["rows"]), ("fitted", result["training_rows"])):
            for row in rows:
                if "failed" in row:
                    lines.append(f"| {name} | {row['vdd']:g} | | | | | | run failed: {row['failed']} |")
                    continue
                verdict = ("fitted" if label == "fitted" else "within error" if not row["gated"]
                           else "agrees" if row["agrees"] else "DISAGREES")
                lines.append(f"| {name} | {row['vdd']:g} | {row['arc']} | {row['table']} | {row['model']} | "
                             f"{row['direct']} | {row['model_decided']} / {row['direct_decided']} of "
                             f"{row['entries']} | {verdict} |")
        for failure in entry["failed"]:
            if failure.startswith("temperature inversion"):
                lines.append(f"| {name} | miss | | | | | | {failure} |")
    (folder / "inversion.md").write_text("\n".join(lines) + "\n")


# SWEEP OVER VOLTAGE
def sweep_voltages(project):
    low, high = project.config["domain"]["vdd"]
    count = int(round((high - low) / SWEEP_STEP))
    return [round(low + k * SWEEP_STEP, 6) for k in range(count + 1)]


def boundaries(flag_at, low, high, low_flag, high_flag):
    """Every change of flag between two voltages, bisected down to CHANGE_STEP.

    A midpoint whose flag differs from both ends splits the search, so that an inverted to normal
    step through a mixed or undecided stretch gives both of its changes. Two changes that cancel
    inside one interval are not seen.
    """
    if low_flag == high_flag:
        return []
    if high - low <= CHANGE_STEP:
        return [{"vdd": round((low + high) / 2, 3), "from": low_flag, "to": high_flag}]
    middle = (low + high) / 2
    middle_flag = flag_at(middle)
    return (boundaries(flag_at, low, middle, low_flag, middle_flag)
            + boundaries(flag_at, middle, high, middle_flag, high_flag))


def sweep(project, cell, model, shares):
    """Flags of every delay table and of the cell on the sweep voltages, and the voltages where each changes."""
    cache = {}

    def flags_at(vdd):
        if vdd not in cache:
            flags = model_flags(project, cell, model, vdd, shares)
            flags["cell"] = {"": cell_flag(flag for tables in flags.values() for flag in tables.values())}
            cache[vdd] = flags
        return cache[vdd]

    grid = sweep_voltages(project)
    rows = []
    for key, tables in flags_at(grid[0]).items():
        for table in tables:
            def flag_at(vdd, key=key, table=table):
                return flags_at(vdd)[key][table]
            series = [flag_at(vdd) for vdd in grid]
            changes = [change for v0, v1, f0, f1 in zip(grid, grid[1:], series, series[1:])
                       for change in boundaries(flag_at, v0, v1, f0, f1)]
            rows.append({"arc": key, "table": table, "flags": series, "changes": changes})
    return {"voltages": grid, "rows": rows}


def judged_model(project, cell, held_out):
    """The model that the held-out report passed, or the reason there is none."""
    model, digest = project.model(cell)
    entry = held_out["cells"].get(cell.full_name)
    if not records.judges(entry, digest):
        raise InversionError(f"{cell.full_name}: the held-out check has not judged this model")
    if not entry["passed"]:
        raise InversionError(f"{cell.full_name}: held-out miss, {'; '.join(entry['failed'])}")
    return model


def read_held_out(project):
    return records.read(records.report_path(project.build, "held_out"), "validate", {"cells": dict},
                        error=InversionError)


def cmd_inversion(project, args):
    held_out = read_held_out(project)
    report, status = {"cells": {}, "left_out": {}}, 0
    for cell in project.cells(args.cells):
        try:
            model = judged_model(project, cell, held_out)
            result = sweep(project, cell, model, entry_shares(held_out, cell))
        except FlowError as error:
            report["left_out"][cell.full_name] = str(error)
            print(f"inversion: left out {error}")
            status = 1
            continue
        report["cells"][cell.full_name] = result
        print_sweep(cell.full_name, result)
    records.write(records.report_path(project.build, "inversion_sweep"), report)
    return status


def print_sweep(name, result):
    voltages = result["voltages"]
    width = max(len(f"{row['arc']} {row['table']}") for row in result["rows"])
    print(f"inversion: {name}, flag at each voltage (I inverted, N normal, M mixed, U undecided)")
    print(f"  {'':{width}}  " + " ".join(f"{v:.2f}" for v in voltages))
    for row in result["rows"]:
        print(f"  {(row['arc'] + ' ' + row['table']).strip():{width}}  "
              + " ".join(f"{LETTERS[flag]:>4}" for flag in row["flags"]))
    for row in result["rows"]:
        for change in row["changes"]:
            print(f"  {(row['arc'] + ' ' + row['table']).strip()}: {change['from']} to {change['to']} "
                  f"at {change['vdd']:.3f} V")


# PREDICT
def header_lines(project, vdd, flagged, held_out):
    """Flags at vdd of each written cell, as printed by predict and written in the Liberty header."""
    low, high = project.config["domain"]["vdd"]
    if not low <= vdd <= high:
        return [f"Temperature inversion: not flagged, because {vdd:g} V is outside {low:g} V to {high:g} V, "
                "where the fit's voltage terms can turn a trend."]
    low_t, high_t = temperature_ends(project)
    lines = [f"Temperature inversion at {vdd:g} V, from the delays at {low_t:g} C and {high_t:g} C "
             "(an entry whose swing is within its held-out error decides nothing):"]
    for cell, model in flagged:
        flags = model_flags(project, cell, model, vdd, entry_shares(held_out, cell))
        arcs = "; ".join(f"{key}: cell_rise {tables['cell_rise']}, cell_fall {tables['cell_fall']}"
                         for key, tables in flags.items())
        every = [flag for tables in flags.values() for flag in tables.values()]
        lines.append(f"  {cell.full_name} {cell_flag(every)} ({arcs})")
    return lines
