import math

from . import checks, liberty
from .deck import Point
from .flow import FlowError, library_path
from .liberty import DELAYS, SIGMA_TYPES, sigma_group
from .lookup import bilinear
from .samples import Sampling

DEFAULT_K = 3.0


def margin(delay, sigma_early, sigma_late, k):
    """Early and late delay of an arc in ns, the delay less k sigma early and plus k sigma late."""
    if not all(math.isfinite(v) for v in (delay, sigma_early, sigma_late, k)):
        raise checks.CheckError(f"a delay of {delay}, sigma of {sigma_early} and {sigma_late} or K of {k} "
                                "is not finite")
    if sigma_early < 0 or sigma_late < 0:
        raise checks.CheckError(f"a negative sigma ({sigma_early} early, {sigma_late} late)")
    if k < 0:
        raise checks.CheckError(f"K of {k} is negative")
    return delay - k * sigma_early, delay + k * sigma_late


def arc_name(timing):
    name = f"{timing['related_pin']} {timing['timing_sense']}"
    return name + (f" when {timing['when']}" if timing["when"] else "")


def arc_margin(timing, slew, load, k):
    """Margin of a timing group of read_lvf at slew (ns) and load (pF), by edge."""
    out = {}
    for edge in DELAYS:
        group = sigma_group(edge)
        pair = timing["sigma"].get(group, {})
        missing = [side for side in SIGMA_TYPES if side not in pair]
        if missing:
            raise checks.CheckError(f"{arc_name(timing)} has no {group} {' or '.join(missing)}")

        def at(table, name):
            try:
                return bilinear(table["index_1"], table["index_2"], table["values"], slew, load)
            except checks.CheckError as error:
                raise checks.CheckError(f"{arc_name(timing)} {name}: {error} (slews {table['index_1'][0]:g} "
                                        f"to {table['index_1'][-1]:g} ns, loads {table['index_2'][0]:g} "
                                        f"to {table['index_2'][-1]:g} pF)")

        delay = at(timing["tables"][edge], edge)
        sigma_early = at(pair["early"], f"{group} early")
        sigma_late = at(pair["late"], f"{group} late")
        early, late = margin(delay, sigma_early, sigma_late, k)
        out[edge] = {"delay": delay, "sigma_early": sigma_early, "sigma_late": sigma_late,
                     "early": early, "late": late}
    return out


def library_margins(path, names, slew, load, k):
    """Rows of cell, arc, edge and margin for every written arc of the named cells."""
    cells = liberty.read_lvf(path)
    rows = []
    for name in names:
        if name not in cells:
            raise checks.CheckError(f"{path} has no cell {name} (predict names the cells it left out "
                                    "in the header)")
        if not cells[name]:
            raise checks.CheckError(f"{path}: {name} has no timing group")
        if not any(timing["sigma"] for timing in cells[name]):
            raise checks.CheckError(f"{path} has no LVF for {name}, its timing groups have no "
                                    f"{sigma_group(DELAYS[0])} or other sigma table")
        for timing in cells[name]:
            try:
                by_edge = arc_margin(timing, slew, load, k)
            except checks.CheckError as error:
                raise checks.CheckError(f"{path}: {name} {error}")
            rows += [{"cell": name, "arc": arc_name(timing), "edge": edge, **values}
                     for edge, values in by_edge.items()]
    return rows


def cmd_margin(project, args):
    point = Point(args.vdd, args.temp)
    path = library_path(project, point)
    if not path.is_file():
        raise FlowError(f"{path} is missing: run pavtfit predict --vdd {args.vdd} --temp {args.temp}")
    try:
        cells = project.cells(args.cells) if args.cells else Sampling(project).cells()
    except KeyError as error:
        raise FlowError(error.args[0])
    if not cells:
        raise FlowError("margin: no cell to read, the configuration has no sigma cells, so name them "
                        "with --cells")
    try:
        rows = library_margins(path, [cell.full_name for cell in cells], args.slew, args.load, args.k)
    except (liberty.LibertyError, checks.CheckError) as error:
        raise FlowError(f"margin: {error}")

    print(f"margin: {path} at {args.slew:g} ns and {args.load:g} pF, K = {args.k:g}, in ns")
    width = max(len(f"{row['cell']} {row['arc']}") for row in rows)
    print(f"  {'cell, arc':{width}}  {'edge':9}  {'delay':>9}  {'sigma e':>9}  {'sigma l':>9}  "
          f"{'early':>9}  {'late':>9}")
    for row in rows:
        print(f"  {row['cell'] + ' ' + row['arc']:{width}}  {row['edge']:9}  {row['delay']:9.6f}  "
              f"{row['sigma_early']:9.6f}  {row['sigma_late']:9.6f}  {row['early']:9.6f}  {row['late']:9.6f}")
    return 0
