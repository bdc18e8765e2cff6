import numpy as np

from . import checks, inversion, records
from .flow import FlowError, RunFailed, arc_tables


def validate(project, cells):
    sets = project.judged_sets()
    if not any(sets.values()):
        raise FlowError(f"the judged point sets {', '.join(sets)} hold no point")
    report = {"bound": checks.bound_text(checks.BOUND_PCT, checks.BOUND_PS),
              "sets": {name: [[p.vdd, p.temp] for p in points] for name, points in sets.items()},
              "cells": {}}
    for cell in cells:
        entry = {"passed": True, "tables": {}, "by_set": {}, "failed": [], "entry_share": {}}
        try:
            model, digest = project.model(cell)
            entry["model_sha256"] = digest
        except FlowError as error:
            entry.update(passed=False, failed=[str(error)])
            report["cells"][cell.full_name] = entry
            continue
        per_table, largest = {}, {}
        for set_name, points in sets.items():
            for point in points:
                try:
                    direct_tables, direct_caps = project.measured(cell, point)
                except RunFailed as error:
                    entry["passed"] = False
                    entry["failed"].append(str(error))
                    continue
                tables, caps = project.predicted(cell, point, model)
                direct_arcs = {a["key"]: a for a in arc_tables(cell, direct_tables)}
                records = []
                for arc in arc_tables(cell, tables):
                    for table, values in arc["tables"].items():
                        direct = direct_arcs[arc["key"]]["tables"][table]
                        name = f"{arc['key']}/{table}"
                        records.append((name, checks.worst(values, direct)))

                        # worst share of the bound of each entry over every judged point
                        share = checks.entry_errors(values, direct)[0]
                        largest[name] = share if name not in largest else np.maximum(largest[name], share)
                for pin in cell.inputs:
                    for edge, column in (("rise", 0), ("fall", 1)):
                        record = checks.capacitance_worst(caps[pin][column], direct_caps[pin][column])
                        records.append((f"{pin}/{edge}_capacitance", record))
                for key, record in records:
                    record.update(point=[point.vdd, point.temp], set=set_name)
                    per_table.setdefault(key, []).append(record)
        entry["entry_share"] = {name: share.tolist() for name, share in largest.items()}
        for key, records in per_table.items():
            entry["tables"][key] = checks.merge(records)
            for set_name in sets:
                in_set = [r for r in records if r["set"] == set_name]
                if in_set:
                    entry["by_set"].setdefault(set_name, {})[key] = checks.merge(in_set)
            if not entry["tables"][key]["passed"]:
                entry["passed"] = False
                entry["failed"].append(f"{key}: {entry['tables'][key]['error_pct']:.2f}% "
                                       f"({entry['tables'][key]['error_ps']:.2f} ps) at "
                                       f"{entry['tables'][key]['point']}")
        inversion.judge(project, cell, model, largest, entry)
        report["cells"][cell.full_name] = entry
    return report


def write_held_out(project, report):
    folder = records.folder(project.build)
    records.write(folder / "held_out.json", report)
    names = list(report["sets"])
    lines = ["# Held-out nominal check", "",
             f"Bound: {report['bound']}, at every entry of every table, at the points of each set: "
             + "; ".join(f"{name} {points}" for name, points in report["sets"].items()) + ".", "",
             "| cell | table | worst % | worst ps | at (V, C) | share of bound | "
             + " | ".join(f"share, {name}" for name in names) + " | result |",
             "| --- " * (7 + len(names)) + "|"]
    for name, entry in report["cells"].items():
        for key, record in sorted(entry["tables"].items()):
            shares = [entry["by_set"].get(s, {}).get(key) for s in names]
            lines.append(f"| {name} | {key} | {record['error_pct']:.2f} | {record['error_ps']:.2f} | "
                         f"{record['point']} | {record['ratio']:.2f} | "
                         + " | ".join(f"{r['ratio']:.2f}" if r else "none" for r in shares)
                         + f" | {'pass' if record['passed'] else 'MISS'} |")
        for failure in entry["failed"]:
            lines.append(f"| {name} | miss | " + "| " * (5 + len(names)) + f"{failure} |")
    (folder / "held_out.md").write_text("\n".join(lines) + "\n")
