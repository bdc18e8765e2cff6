import re
from pathlib import Path

BUDGET = Path(__file__).resolve().parent.parent / "doc" / "results" / "budget.md"
SAMPLE_ROW = re.compile(r"^\|\s*(\w+) sample decks: runs stored, CPU per sample\s*\|\s*\d+,\s*([\d.]+) s\s*\|", re.M)
FORM_ROW = re.compile(r"^\|\s*(\w+)\s*\|\s*[\d.]+,\s*-?[\d.]+\s*\|\s*[\d.]+\s*\|\s*([\d.]+)\s*\|", re.M)
ENTRY_ROW = re.compile(r"^\|\s*CPU per grid point at [\d.]+ V \(nominal runs\)\s*\|\s*([\d.]+) ms\s*\|", re.M)


class PlanError(Exception):
    pass


def form(job):
    """Deck form of a job for its cost: nominal, sample (every sample-deck grid) or readout."""
    return meta_form(job.meta)


def meta_form(meta):
    if "arc" in meta:
        return "nominal"
    if meta.get("grid") == "mismatch wiring":
        return "readout"
    if "grid" in meta:
        return "sample"
    return "other"


def entries(job):
    """Grid entries a deck measures, by its rising delay measures."""
    return max(1, job.deck.count("meas tran rdelay_"))


def budget_figures(path=BUDGET):
    """CPU s a sample deck by cell, and CPU s a nominal grid entry, from the committed budget note.

    The sample-deck rows of a library build come first; the single-instance column of the deck
    form table stands in for a cell that has none.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlanError(f"{path} cannot be read ({error.strerror})")
    per_sample = {}
    for cell, seconds in FORM_ROW.findall(text):
        per_sample.setdefault(cell, []).append(float(seconds))
    per_sample = {cell: sum(v) / len(v) for cell, v in per_sample.items()}
    per_sample.update({cell: float(seconds) for cell, seconds in SAMPLE_ROW.findall(text)})
    per_entry = [float(ms) / 1000 for ms in ENTRY_ROW.findall(text)]
    if not per_sample or not per_entry:
        raise PlanError(f"{path} has no CPU per sample deck or per nominal grid entry")
    return per_sample, max(per_entry)


class Estimate:
    """CPU seconds of a deck: the mean of stored runs of the same cell and form, else the budget note."""

    def __init__(self, stored, figures):
        self.per_sample, self.per_entry = figures
        sums = {}
        for record in stored:
            meta = record.get("meta") or {}
            cpu = record.get("cpu_s")
            if "cell" not in meta or not isinstance(cpu, (int, float)):
                continue
            group = (meta["cell"], meta_form(meta))
            total, count = sums.get(group, (0.0, 0))
            sums[group] = (total + cpu, count + 1)
        self.stored = {group: total / count for group, (total, count) in sums.items()}

    def source(self, job):
        group = (job.meta.get("cell"), form(job))
        return "stored" if group in self.stored else "budget"

    def __call__(self, job):
        group = (job.meta.get("cell"), form(job))
        if group in self.stored:
            return self.stored[group]
        kind = group[1]
        if kind in ("sample", "readout") and group[0] in self.per_sample:
            # a readout deck reads the models and one operating point, a small share of a sample
            return self.per_sample[group[0]] * (1.0 if kind == "sample" else 0.1)
        return self.per_entry * entries(job)


def summary(jobs, todo, estimate):
    """Rows of the plan by cell and form: decks, stored, to run, CPU hours left and where they come from."""
    rows = {}
    keys = {job.key for job in todo}
    for job in {job.key: job for job in jobs}.values():
        group = (job.meta.get("cell", "other"), form(job))
        row = rows.setdefault(group, {"decks": 0, "stored": 0, "run": 0, "cpu_s": 0.0, "from": set()})
        row["decks"] += 1
        if job.key in keys:
            row["run"] += 1
            row["cpu_s"] += estimate(job)
            row["from"].add(estimate.source(job))
        else:
            row["stored"] += 1
    return rows


def print_plan(rows, workers, stream):
    total_cpu = sum(r["cpu_s"] for r in rows.values())
    decks = sum(r["decks"] for r in rows.values())
    stored = sum(r["stored"] for r in rows.values())
    stream.write(f"plan: {decks} decks, {stored} stored, {decks - stored} to run, "
                 f"about {total_cpu / 3600:.2f} CPU hours left "
                 f"({total_cpu / 3600 / max(1, workers):.2f} h on {workers} workers)\n")
    for (cell, kind), row in sorted(rows.items()):
        if not row["run"]:
            continue
        source = " and ".join(sorted(row["from"]))
        stream.write(f"plan:   {cell} {kind}: {row['decks']} decks, {row['stored']} stored, "
                     f"{row['run']} to run, {row['cpu_s'] / 3600:.2f} CPU h ({source} CPU)\n")
    stream.flush()


