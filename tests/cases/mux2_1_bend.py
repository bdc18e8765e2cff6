"""Writes mux2_1_bend.json: mux2_1 A0 fall_transition at 1.5 ns and 0.5 fF over a 25 mV sweep.

Run from the repository root after `signoff extract` of mux2_1:
    .venv/bin/python tests/cases/mux2_1_bend.py build/probe
"""
import json
import sys
from pathlib import Path

from pavtfit import flow, pool
from pavtfit.deck import Point, entry_name, render

VDDS = [round(1.20 + 0.025 * k, 3) for k in range(31)]
TEMPS = [-40.0, -30.0, -7.5, 25.0, 75.0, 125.0]

work = Path(sys.argv[1])
project = flow.Project(flow.load_config(), root=".")
cell = project.cells(["mux2_1"])[0]
slews, loads = project.grid(cell)
row = len(slews) - 1
arc = cell.arcs[0]
jobs = []
for state in arc.states:
    for vdd in VDDS:
        for temp in TEMPS:
            text = render(cell, Point(vdd, temp), (slews, loads), project.netlist(cell), project.header,
                          project.config, arc, state, row)
            jobs.append((state, vdd, temp, pool.Job(f"{state.tag} {vdd} {temp}", text, {})))
pool.run_jobs([job for *_, job in jobs], work / "runs", work / "work", workers=project.workers())

records = []
for state, vdd, temp, job in jobs:
    result = pool.load_result(work / "runs", job)
    if not result["ok"]:
        sys.exit(f"run failed: {job.label}")
    value = result["values"][f"fslew_{entry_name(arc, state, row, 0)}"]
    records.append({"state": state.tag, "vdd": vdd, "temp": temp, "fall_transition_ns": round(value * 1e9, 7)})
out = Path(__file__).with_suffix(".json")
head = {"generated_by": "tests/cases/mux2_1_bend.py", "cell": cell.full_name,
        "arc": f"{arc.pin} to X", "slew_ns": slews[row], "load_pf": loads[0]}
lines = [json.dumps(head)[:-1] + ', "records": [']
lines += [json.dumps(record) + "," for record in records]
lines[-1] = lines[-1][:-1]
out.write_text("\n".join(lines + ["]}"]) + "\n")
