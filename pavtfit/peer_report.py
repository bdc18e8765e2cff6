from pathlib import Path

import numpy as np

from . import checks
from .deck import corner_name
from .files import replace_text
from .liberty import TABLES
from .peer import CPU_CELL, EDGES, histogram

CAUSES = {
    "ramp shape": "CharLib applies the index slew as the 0 to 100% time of its input ramp. With the "
                  "kit's 20% and 80% slew thresholds and a derate of 1.0, the index is the 20 to 80% "
                  "time, so CharLib's input is 0.6 of the table's. Our direct run with CharLib's ramp "
                  "agrees with CharLib within 5% or 2 ps at these entries.",
    "ramp shape and side state": "As for the ramp shape, and the direct run with CharLib's ramp agrees "
                                 "with CharLib only in a side state that is not the slowest at that entry.",
    "side state": "CharLib keeps, for each pin and output edge, the side state whose mean delay over the "
                  "whole grid is largest, while pavtfit's arc without a when condition takes the slowest "
                  "state at each entry. The direct run of another state agrees with CharLib.",
    "unexplained": "No direct run, with either ramp or in any side state, agrees with CharLib within the "
                   "bound, so the cause lies in CharLib's own measurement (its window or thresholds).",
    "pavtfit fit": "pavtfit's table misses the direct run at a training point, where the table is the fit "
                   "evaluated at one of its own runs.",
    "pavtfit prediction": "pavtfit's prediction misses the direct run at a point it never simulated.",
    "split": "Both tools lie within 5% or 2 ps of the direct run, on either side of it.",
}


def point_name(point):
    return corner_name(*point)


def percent(value):
    return f"{100.0 * value:+.1f}%"


def summary_lines(result):
    lines = ["| point | cell | pin | table | entries | median | 95th percentile of size | worst | "
             "worst entry (slew ns, load pF) | CharLib, pavtfit (ns) | beyond 5% or 2 ps |",
             "| --- | --- | --- | --- | ---: | ---: | ---: | ---: | --- | --- | ---: |"]
    for entry in result["compared"]:
        for pin, tables in entry["pins"].items():
            for name in TABLES:
                s = tables[name]
                lines.append(f"| {point_name(entry['point'])} | {entry['cell']} | {pin} | {name} | {s['entries']} | "
                             f"{percent(s['median'])} | {100.0 * s['p95']:.1f}% | {percent(s['worst'])} | "
                             f"{s['slew']:g}, {s['load']:g} | {s['charlib']:.4f}, {s['pavtfit']:.4f} | {s['disputed']} |")
    return lines


def verdict_lines(result):
    counts = {}
    for entry in result["compared"]:
        for pin, tables in entry["pins"].items():
            for name, s in tables.items():
                for record in s["verdicts"]:
                    key = (point_name(entry["point"]), record["cause"], record["tool"])
                    counts.setdefault(key, []).append(f"{entry['cell']} {pin} {name} {record['entry']}")
    if not counts:
        return ["No entry differs by more than 5% or 2 ps, so no direct run was needed.", ""], []
    lines = ["| point | cause | tool off | entries | first entry (cell, pin, table, slew and load index) |",
             "| --- | --- | --- | ---: | --- |"]
    for (point, cause, tool), where in sorted(counts.items()):
        lines.append(f"| {point} | {cause} | {tool} | {len(where)} | {where[0]} |")
    shares = [abs(record["charlib"] - record["ramped"]) / max(checks.BOUND_PCT / 100.0 * abs(record["ramped"]), checks.BOUND_PS * 1e-3)
              for entry in result["compared"] for tables in entry["pins"].values()
              for s in tables.values() for record in s["verdicts"]]
    lines += ["", f"At these {len(shares)} entries, CharLib against our direct run with CharLib's ramp in the "
                  f"slowest side state reaches {max(shares):.2f} of the 5% or 2 ps bound at worst "
                  f"({float(np.median(shares)):.2f} in the median)."]
    causes = sorted({part for _, cause, _ in counts for part in cause.split(" and ") if part in CAUSES}
                    | {cause for _, cause, _ in counts if cause in CAUSES})
    return lines + [""], causes


def cpu_lines(result):
    cpu = result["cpu"]
    if cpu is None:
        return [f"The CPU comparison runs with {CPU_CELL} at tt_025C_1v80, which this run did not include.", ""]
    per_pavtfit = 1e3 * cpu["pavtfit_s"] / cpu["entries"]
    per_charlib = 1e3 * cpu["charlib_s"] / cpu["entries"]
    return [f"Both tools characterised {cpu['cell']} at {point_name(cpu['point'])} in this run, one after "
            f"the other, each alone on the cores of the command. pavtfit's figure is the CPU of its own deck, "
            f"run afresh into a store of the study. CharLib's is the whole process (Python, PySpice, the "
            f"shared ngspice and its AC run for the pin capacitance). An entry is one slew and load of one "
            f"arc, which gives all four tables.", "",
            "| tool | CPU s | entries | CPU per entry |", "| --- | ---: | ---: | ---: |",
            f"| pavtfit | {cpu['pavtfit_s']:.2f} | {cpu['entries']} | {per_pavtfit:.1f} ms |",
            f"| CharLib | {cpu['charlib_s']:.2f} | {cpu['entries']} | {per_charlib:.1f} ms |", "",
            f"CharLib took {cpu['charlib_s'] / cpu['pavtfit_s']:.1f} times pavtfit's CPU.", ""]


def write_note(path, result):
    points = ", ".join(point_name(p) for p in result["points"])
    lines = ["# CharLib as a peer", "",
             f"Generated by `{result['command']}` at commit {result['commit']}.", "",
             f"We ran CharLib 1.0.0 on the extracted netlists of {', '.join(result['cells'])} at {points}, with "
             f"the models, thresholds (50%, 20% and 80%, slew derate 1.0) and 14 by 13 grid of pavtfit, and "
             f"compared every entry with pavtfit's library at the same point. A difference is CharLib over "
             f"pavtfit minus one. CharLib ran under {result['python']} with {result['ngspice']}.", "",
             "## Differences", ""]
    lines += summary_lines(result) + [""]
    lines += ["Histograms of the differences, one panel per table and both points, are in build/reports/peer.png.", "",
              "## Entries beyond 5% or 2 ps", "",
              "Each such entry was simulated again with a deck of our own (every side state of the pin, our "
              "ramp and CharLib's, a 1 ps step), and the tool whose value lies beyond 5% or 2 ps of that run "
              "is off.", ""]
    table, causes = verdict_lines(result)
    lines += table
    for cause in causes:
        lines += [f"- {cause}: {CAUSES[cause]}"]
    lines += [""] if causes else []
    lines += ["## Cells CharLib could not characterise", ""]
    if result["not_characterised"]:
        lines += ["| cell | point | CharLib's message |", "| --- | --- | --- |"]
        lines += [f"| {item['cell']} | {point_name(item['point'])} | {item['message'].replace('|', '/')} |"
                  for item in result["not_characterised"]]
    else:
        lines.append("CharLib characterised every cell at every point.")
    lines += ["", "## CPU", ""] + cpu_lines(result)
    lines += ["| cell | point | CharLib CPU s | wall s |", "| --- | --- | ---: | ---: |"]
    lines += [f"| {run['cell']} | {point_name(run['point'])} | {run['cpu_s']:.1f} | {run['wall_s']:.1f} |"
              for run in result["runs"]]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    replace_text(path, "\n".join(lines) + "\n")
    return path


def write_figure(path, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(10, 7))
    centres = 100.0 * (EDGES[:-1] + EDGES[1:]) / 2
    width = 100.0 * (EDGES[1] - EDGES[0])
    for axis, name in zip(axes.ravel(), TABLES):
        for k, point in enumerate(result["points"]):
            values = [np.asarray(tables[name]["difference"]) for entry in result["compared"]
                      if entry["point"] == point for tables in entry["pins"].values()]
            if not values:
                continue
            counts = histogram(np.concatenate([v.ravel() for v in values]))
            axis.bar(centres + (k - 0.5) * width / 2, counts, width=width / 2, label=point_name(point))
        axis.set_title(name)
        axis.set_xlabel("CharLib over pavtfit minus one (%), outer bins hold the rest")
        axis.tick_params(labelbottom=True)
        axis.set_ylabel("entries")
        axis.legend()
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path
