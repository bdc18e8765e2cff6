import copy

import numpy as np
import pytest

from pavtfit import checks, flow, liberty, pool, sigma, sigma_gate
from pavtfit.deck import Point
from pavtfit.samples import Sampling
from pavtfit.sigma_model import model_path, store_training

from conftest import SAMPLE_GRID, sample_values, store_samples, write_result

POINTS = [Point(1.33, 45.0), Point(1.87, 100.0)]
TABLES = flow.TABLES


# STUB SAMPLES
def samples_with(early, late):
    """Four samples per entry about 0.1 ns whose one-sided sigmas are early and late (ratio below 1.4)."""
    early, late = np.asarray(early, float), np.asarray(late, float)
    spread = np.sqrt(np.abs(early ** 2 - late ** 2))
    late_low = np.stack([late, late, -(late + spread), -(late - spread)])
    early_low = np.stack([early + spread, early - spread, -early, -early])
    return 0.1 + np.where(early >= late, late_low, early_low)


def target(cell, point):
    """Sigma by arc key, table and side; every entry differs, early above late for the fall tables.

    The states of an arc lie 30% apart, and which one is largest changes from entry to entry.
    """
    i, j = np.meshgrid(range(3), range(2), indexing="ij")
    base = 0.002 + 0.004 * i + 0.003 * j + 0.001 * i * j
    out = {}
    for n, key in enumerate(flow.arc_key(arc, state) for arc in cell.arcs for state in arc.states):
        shift = (1 + 0.3 * ((n + i + j) % 3)) * (1 + 0.05 * (point.vdd - 1.33))
        out[key] = {table: {"early": base * shift * (1 + 0.1 * t),
                            "late": base * shift * (1 + 0.1 * t) * (1.2 if "rise" in table else 0.85)}
                    for t, table in enumerate(TABLES)}
    return out


class Written:
    """A sigma model giving the target, spoilt where asked, at every point."""

    def __init__(self, cell, spoil=None):
        self.cell, self.spoil = cell, spoil

    def at(self, point):
        out = copy.deepcopy(target(self.cell, point))
        if self.spoil:
            self.spoil(out, point)
        return out


MODEL = {"grid": {"slews": SAMPLE_GRID[0], "loads": SAMPLE_GRID[1]}}


def predicted(cell, point, model):
    """Nominal tables and pin capacitance in place of a fitted model's."""
    tables = {flow.arc_key(a, s): {t: np.full((3, 2), 0.1) for t in TABLES} for a in cell.arcs for s in a.states}
    return tables, {pin: (0.002, 0.002) for pin in cell.inputs}


@pytest.fixture
def gate(sample_project, tmp_path, monkeypatch):
    """judge_cell on stub samples of the target, with the library written by the product."""
    project, _ = sample_project
    project.config["sigma"]["samples"] = 4
    project.config["sigma"]["held_out"] = [[p.vdd, p.temp] for p in POINTS]

    def stacked(self, cell, point, grid=None, label="sample"):
        direct = target(cell, point)
        return None, {key: {table: samples_with(**direct[key][table]) for table in TABLES} for key in direct}
    monkeypatch.setattr(Sampling, "stacked", stacked)

    monkeypatch.setattr(project, "predicted", predicted)

    def judge(name="inv_1", spoil=None):
        cell = project.cells([name])[0]
        return sigma_gate.judge_cell(project, cell, MODEL, Written(cell, spoil), tmp_path / "gate")
    return judge


def spoiling(entries):
    """A spoil that sets written = direct * factor + offset at (point index, key, table, side, entry)."""
    def spoil(sigma_tables, point):
        for (at, key, table, side, entry), (factor, offset) in entries.items():
            if POINTS[at] == point:
                values = sigma_tables[key][table][side]
                values[entry] = values[entry] * factor + offset
    return spoil


def test_samples_with_gives_the_target():
    early, late = np.array([0.002, 0.003]), np.array([0.0024, 0.0025])
    _, found_early, found_late = sigma.one_sided(samples_with(early, late), 4)
    np.testing.assert_allclose(found_early, early, rtol=1e-9)
    np.testing.assert_allclose(found_late, late, rtol=1e-9)


# BOUND
def test_exact_sigma_passes(gate):
    entry = gate()
    assert entry["passed"] and entry["failed"] == []
    assert len(entry["tables"]) == 8
    assert all(r["error_ps"] < 1e-3 for r in entry["tables"].values())


@pytest.mark.parametrize("where, change, passed", [
    ((2, 1), (1.151, 0.0), False),     # 15% is above 1 ps at the large entry
    ((2, 1), (1.149, 0.0), True),
    ((2, 1), (0.849, 0.0), False),
    ((2, 1), (0.851, 0.0), True),
    ((0, 0), (1.0, 1.01e-3), False),   # 15% of 2.4 ps is below 1 ps, so 1 ps holds
    ((0, 0), (1.0, 0.99e-3), True),
    ((0, 0), (1.0, -1.01e-3), False),
    ((0, 0), (1.0, -0.99e-3), True),
])
def test_bound(gate, where, change, passed):
    entry = gate(spoil=spoiling({(1, "A/none", "cell_rise", "late", where): change}))
    record = entry["tables"]["A/default ocv_sigma_cell_rise late"]
    assert entry["passed"] is passed and record["passed"] is passed
    assert record["entry"] == list(where) and record["point"] == [1.87, 100.0]
    if not passed:
        assert entry["failed"] == [f"A/default ocv_sigma_cell_rise late: {record['error_pct']:.2f}% "
                                   f"({record['error_ps']:.3f} ps) at [1.87, 100.0] entry {list(where)}"]


@pytest.mark.parametrize("first, second", [(1.09, 1.135), (1.135, 1.09)])
def test_worst_entry_in_either_order(gate, first, second):
    # 0.6 and 0.9 of the bound at two entries of one table
    entry = gate(spoil=spoiling({(0, "A/none", "fall_transition", "early", (2, 1)): (first, 0.0),
                                 (0, "A/none", "fall_transition", "early", (1, 1)): (second, 0.0)}))
    record = entry["tables"]["A/default ocv_sigma_fall_transition early"]
    assert entry["passed"]
    assert record["entry"] == ([2, 1] if first > second else [1, 1])
    assert record["ratio"] == pytest.approx(0.9, rel=1e-4)


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_worst_point_in_either_order(gate, first, second):
    entry = gate(spoil=spoiling({(0, "A/none", "cell_fall", "late", (2, 0)): (first, 0.0),
                                 (1, "A/none", "cell_fall", "late", (2, 0)): (second, 0.0)}))
    record = entry["tables"]["A/default ocv_sigma_cell_fall late"]
    worst = POINTS[0] if first > second else POINTS[1]
    assert not entry["passed"] and record["point"] == [worst.vdd, worst.temp]
    assert record["error_pct"] == pytest.approx(30.0, rel=1e-4)
    assert len(entry["failed"]) == 1 and f"[{worst.vdd}, {worst.temp}]" in entry["failed"][0]


def test_early_and_late_swapped_fail(gate):
    def swap(sigma_tables, point):
        pair = sigma_tables["A/none"]["cell_rise"]
        pair["early"], pair["late"] = pair["late"], pair["early"]
    entry = gate(spoil=swap)
    assert not entry["passed"]
    assert {name for name, r in entry["tables"].items() if not r["passed"]} == \
        {"A/default ocv_sigma_cell_rise early", "A/default ocv_sigma_cell_rise late"}


# DEFAULT ARC
def test_default_arc_held_to_the_largest_state(gate, monkeypatch):
    # a21oi_1 B1 has three states and none is the largest at every entry, so a default arc
    # written with any one state's sigma must fail on B1 alone
    cell = flow.find_cell("a21oi_1")
    sigma_tables = target(cell, POINTS[0])
    b1 = cell.arcs[2]
    states = [sigma_tables[flow.arc_key(b1, s)]["cell_rise"]["late"] for s in b1.states]
    assert len({int(k) for k in np.argmax(states, axis=0).ravel()}) == 3
    entry = gate("a21oi_1")
    assert entry["passed"] and len(entry["tables"]) == 8 * 6
    for k in range(3):
        def one_state(by_state, k=k):
            return list(by_state.values())[min(k, len(by_state) - 1)]
        monkeypatch.setattr(flow, "largest_sigma", one_state)
        entry = gate("a21oi_1")
        failed = {name.split()[0] for name, r in entry["tables"].items() if not r["passed"]}
        assert not entry["passed"] and failed == {"B1/default"}, k


# MISSING AND GARBLED LIBRARIES
def editing(monkeypatch, edit):
    """The product's writer, with its text edited afterwards."""
    write = liberty.write_library

    def edited(path, *args):
        text = write(path, *args)
        path.write_text(edit(text))
        return text
    monkeypatch.setattr(liberty, "write_library", edited)


def without_block(text, group, side):
    start = text.index(f'sigma_type : "{side}";', text.index(f"{group} ("))
    start = text.rindex(f"        {group} (", 0, start)
    end = text.index("        }\n", start) + len("        }\n")
    return text[:start] + text[end:]


def first_sigma_row(text, group="ocv_sigma_cell_fall"):
    start = text.index('values("', text.index(f"{group} (")) + len('values("')
    return start, text.index('"', start)


def bad_number(text):
    start, end = first_sigma_row(text)
    row = text[start:end].split(", ")
    return text[:start] + ", ".join(["0.00x2"] + row[1:]) + text[end:]


def short_row(text):
    start, end = first_sigma_row(text)
    return text[:start] + text[start:end].rsplit(", ", 1)[0] + text[end:]


def other_index(text):
    start = text.index("index_2(", text.index("ocv_sigma_rise_transition ("))
    end = text.index(";", start)
    return text[:start] + 'index_2("0.001, 0.02")' + text[end:]


@pytest.mark.parametrize("edit, message", [
    (lambda text: without_block(text, "ocv_sigma_rise_transition", "late"),
     "A/default ocv_sigma_rise_transition late is missing"),
    (lambda text: without_block(text, "ocv_sigma_cell_rise", "early"),
     "A/default ocv_sigma_cell_rise early is missing"),
], ids=["late", "early"])
def test_missing_group_fails(gate, monkeypatch, edit, message):
    editing(monkeypatch, edit)
    entry = gate()
    assert not entry["passed"]
    assert any(message in line for line in entry["failed"])
    assert all(line.startswith(("tt_045C_1v33", "tt_100C_1v87")) for line in entry["failed"])


@pytest.mark.parametrize("edit, message", [
    (bad_number, "is not a list of numbers"),
    (short_row, "are not 3 by 2"),
    (other_index, "has index_2 [0.001, 0.02]"),
    (lambda text: text[:text.rindex("ocv_sigma_")], "truncated"),
    (lambda text: text.replace('sigma_type : "late"', 'sigma_type : "typical"', 1), "neither early nor late"),
    (lambda text: text.replace("ocv_sigma_cell_fall", "ocv_sigma_cell_fell", 1),
     "ocv_sigma_cell_fell is not read"),
], ids=["bad_number", "wrong_shape", "other_index", "truncated", "sigma_type", "group_name"])
def test_garbled_library_fails(gate, monkeypatch, edit, message):
    editing(monkeypatch, edit)
    entry = gate()
    assert not entry["passed"] and entry["tables"] == {}
    assert [line.split(":")[0] for line in entry["failed"]] == [p.tag for p in POINTS]
    assert all(message in line for line in entry["failed"])


def test_compare_written_refuses(sample_project, tmp_path):
    project, cell = sample_project
    direct = target(cell, POINTS[0])
    arcs = flow.arc_tables(cell, {"A/none": {t: np.full((3, 2), 0.1) for t in TABLES}}, direct)
    entry = {"cell": cell, "area": 1.0, "grid": SAMPLE_GRID, "capacitance": {"A": (0.002, 0.002)},
             "arcs": arcs}
    path = tmp_path / "a.lib"
    liberty.write_library(path, POINTS[0], project.header, [entry], ["test"], SAMPLE_GRID[0])
    records, missing = sigma_gate.compare_written(path, cell, direct, SAMPLE_GRID)
    assert missing == [] and len(records) == 8 and all(r["passed"] for r in records.values())

    with pytest.raises(checks.CheckError, match="no cell"):
        sigma_gate.compare_written(path, flow.find_cell("inv_4"), direct, SAMPLE_GRID)
    liberty.write_library(path, POINTS[0], project.header, [dict(entry, arcs=arcs + arcs)], ["test"],
                          SAMPLE_GRID[0])
    with pytest.raises(checks.CheckError, match="timing group .* twice: \\('A', 'negative_unate', None\\)"):
        sigma_gate.compare_written(path, cell, direct, SAMPLE_GRID)
    liberty.write_library(path, POINTS[0], project.header, [entry], ["test"], SAMPLE_GRID[0])
    path.write_text(path.read_text().replace('related_pin : "A";', 'related_pin : "B";', 1))
    with pytest.raises(checks.CheckError, match="timing group .* \\('B', 'negative_unate', None\\)"):
        sigma_gate.compare_written(path, cell, direct, SAMPLE_GRID)


def test_judge_point_writes_the_header(gate, tmp_path):
    assert gate()["passed"]
    text = (tmp_path / "gate" / "tt_045C_1v33" / "sky130_fd_sc_hd__inv_1.lib").read_text()
    assert "held-out sigma gate of sky130_fd_sc_hd__inv_1 at tt_045C_1v33" in text
    assert "ocv_sigma_cell_rise" in text


# FAILED, MISSING AND UNSETTLED SAMPLES
def scales(count):
    return [1.0 + 0.02 * (k - 2) for k in range(count)]


def spoil_run(project, cell, point, seed, how):
    job = next(j for j in Sampling(project).jobs(cell, point) if j.meta["seed"] == seed)
    values = sample_values(project, cell, point, scales(5)[seed - 1] if seed else 1.0)
    if how == "missing":
        pool.result_path(project.build / "runs", job).unlink()
    elif how == "failed":
        write_result(project, job, values, ok=False, missing=["rdelay_a_none_1_0"])
    elif how == "unsettled":
        values["fend_a_none_1_0"] = 0.4 * point.vdd   # off the low rail before the next edge
        write_result(project, job, values)


@pytest.mark.parametrize("how, message", [("missing", "no run stored"), ("failed", "run failed"),
                                          ("unsettled", "not settled")])
@pytest.mark.parametrize("seed", [3, None], ids=["seed", "mismatch_free"])
def test_bad_sample_fails_the_cell(sample_project, tmp_path, monkeypatch, how, message, seed):
    project, cell = sample_project
    monkeypatch.setattr(project, "predicted", predicted)
    sampling = Sampling(project)
    good, bad = sampling.held_out_points()
    for point in (good, bad):
        store_samples(project, cell, point, scales(5))
    spoil_run(project, cell, bad, seed, how)

    # the good point is written with its own direct sigma, so that it passes
    direct = sigma.direct_sigma(sampling.stacked(cell, good)[1], 5)
    written = Written(cell)
    written.at = lambda point: direct if point == good else pytest.fail("sigma asked for at the bad point")
    entry = sigma_gate.judge_cell(project, cell, MODEL, written, tmp_path / "gate")
    who = "seed 3" if seed else "mismatch-free deck"
    assert not entry["passed"]
    assert len(entry["tables"]) == 8 and all(r["passed"] for r in entry["tables"].values())
    assert len(entry["failed"]) == 1
    assert entry["failed"][0].startswith(f"{bad.tag}: inv_1 {bad.tag} {who}: ")
    assert message in entry["failed"][0]


@pytest.mark.parametrize("how, message", [("missing", "no run stored"), ("failed", "run failed"),
                                          ("unsettled", "not settled")])
def test_bad_training_sample_fails_the_store(sample_project, how, message):
    project, cell = sample_project
    sampling = Sampling(project)
    for point in sampling.training_points():
        store_samples(project, cell, point, scales(5))
    bad = Point(1.50, 125.0)
    spoil_run(project, cell, bad, 4, how)
    with pytest.raises(flow.RunFailed, match=f"inv_1 {bad.tag} seed 4: .*{message}"):
        store_training(project, cell)
    assert not model_path(project, cell).exists()


# NOTHING COMPARED
def test_no_entry_compared_fails(gate, monkeypatch):
    monkeypatch.setattr(sigma_gate, "written_pairs", lambda path, cell, direct, grid: ([], []))
    entry = gate()
    assert not entry["passed"]
    assert "no sigma entry was compared" in entry["failed"]


# MEAN SHIFT
def shifted_store(monkeypatch, shifts_ps):
    """Four samples about a mismatch-free 0.1 ns at every entry, offset by shifts_ps[table] in ps."""
    def stacked(self, cell, point, grid=None, label="sample"):
        keys = [flow.arc_key(a, s) for a in cell.arcs for s in a.states]
        nominal = {key: {table: np.full((3, 2), 0.1) for table in TABLES} for key in keys}
        spread = np.array([1.0, 2.0, 3.0, 4.0])[:, None, None] * 1e-3
        samples = {key: {table: 0.1 + spread + (shifts_ps.get(table, 0.0) - 2.5) * 1e-3 for table in TABLES}
                   for key in keys}
        return nominal, samples
    monkeypatch.setattr(Sampling, "stacked", stacked)


@pytest.mark.parametrize("first, second", [(2.5, 6.0), (6.0, 2.5)])
def test_mean_shift_against_hand(sample_project, monkeypatch, first, second):
    # samples 1, 2, 3, 4 ps about their mean, shifted so that the mean is first or second ps off;
    # the standard error of the mean is sqrt(5/3) / 2 = 0.6455 ps
    project, _ = sample_project
    project.config["sigma"]["samples"] = 4
    shifted_store(monkeypatch, {"cell_rise": first, "fall_transition": second})
    record = sigma_gate.mean_shift(project, project.cells(["inv_1"])[0], POINTS[0])
    largest = max(first, second)
    assert record["largest"]["shift_ps"] == pytest.approx(largest, abs=1e-9)
    assert record["largest"]["table"].endswith("cell_rise" if first > second else "fall_transition")
    assert record["most_standard_errors"]["standard_errors"] == pytest.approx(largest / (np.sqrt(5 / 3) / 2), rel=1e-9)


def test_mean_shift_needs_every_sample(sample_project, monkeypatch):
    project, _ = sample_project
    project.config["sigma"]["samples"] = 5
    shifted_store(monkeypatch, {})
    with pytest.raises(sigma.SigmaError, match="4 samples where 5"):
        sigma_gate.mean_shift(project, project.cells(["inv_1"])[0], POINTS[0])
