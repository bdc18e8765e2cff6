"""Writes tests/cases/deck_hashes.json, the sha256 of a fixed list of rendered decks.

Run from the repository root as `.venv/bin/python tests/cases/deck_hashes.py` only where a deck
is meant to change, because every stored run is keyed by its deck's text.
"""
import hashlib
import json
import shutil
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from pavtfit import flow  # noqa: E402
from pavtfit.deck import Point  # noqa: E402
from pavtfit.samples import Sampling  # noqa: E402

FIXTURES = REPO / "tests" / "fixtures" / "extracted"
TARGET = Path(__file__).with_suffix(".json")
CELLS = ["inv_1", "a21oi_1"]
POINTS = [Point(1.20, -40.0), Point(1.80, 25.0)]
SEEDS = [1, 50]


def decks(root):
    """Nominal decks of every arc and state, and sample decks (one instance a pair for inv_1, one
    instance with its pairs stepped for a21oi_1), mismatch-free and at two seeds, at two points."""
    config = flow.load_config(REPO / "pavtfit.toml")
    config["cells"] = CELLS
    config["sigma"]["cells"] = CELLS
    extracted = Path(root) / "build" / "extracted"
    extracted.mkdir(parents=True, exist_ok=True)
    for path in FIXTURES.glob("*.spice"):
        shutil.copy(path, extracted / path.name)
    project = flow.Project(config, root=root)
    sampling = Sampling(project)
    out = {}
    for cell in project.cells():
        for point in POINTS:
            for job in project.jobs(cell, point):
                out[f"nominal {job.label}"] = job.deck
            for job in sampling.jobs(cell, point)[:1] + [j for j in sampling.jobs(cell, point)
                                                         if j.meta["seed"] in SEEDS]:
                out[f"sample {job.label}"] = job.deck
    return out


def hashes(root):
    return {label: hashlib.sha256(text.encode()).hexdigest() for label, text in decks(root).items()}


if __name__ == "__main__":
    with tempfile.TemporaryDirectory() as root:
        table = hashes(root)
    TARGET.write_text(json.dumps({"generated_by": "tests/cases/deck_hashes.py", "decks": table},
                                 indent=1, sort_keys=True) + "\n")
    print(f"{TARGET}: {len(table)} decks")
