# run from the repository root once build/extracted holds the cells, pinned to one idle core
# (taskset -c N .venv/bin/python doc/results/deck_forms.py), because CPU time grows with host load
import json
import subprocess
import sys
import tempfile
from pathlib import Path

from pavtfit import deck, flow, pool
from pavtfit.deck import Point
from pavtfit.samples import Sampling

CELLS = ["a21oi_1", "mux2_1"]
POINTS = [Point(1.20, -40.0), Point(1.80, 25.0)]
SEED = 1


def cpu_of(text, folder):
    job = pool.Job("deck form", text, {})
    pool.simulate(job, folder / "runs", folder / "work")
    result = pool.load_result(folder / "runs", job)
    if not result["ok"]:
        sys.exit(f"deck form probe failed: {result['missing'][:3] + result['errors'][:3]}")
    return result["cpu_s"]


def main():
    project = flow.Project(root=".")
    sampling = Sampling(project)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    records = []
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        for name in CELLS:
            cell = project.cells([name])[0]
            pairs = sampling.pairs(cell)
            for point in POINTS:
                args = (cell, point, project.grid(cell), project.netlist(cell), project.header,
                        project.config, pairs)
                forms = {"one instance a pair": deck.render(*args, sample=1, seed=SEED),
                         "one instance, pairs stepped": deck.render_single(*args, sample=1, seed=SEED)}
                for form, text in forms.items():
                    records.append({"cell": name, "vdd": point.vdd, "temp": point.temp,
                                    "form": form, "cpu_s": cpu_of(text, folder)})
                    print(records[-1], flush=True)
    out = Path("doc/results/deck_forms.json")
    out.write_text(json.dumps({"generator": "doc/results/deck_forms.py", "commit": commit,
                               "seed": SEED, "records": records}, indent=1) + "\n")


if __name__ == "__main__":
    main()
