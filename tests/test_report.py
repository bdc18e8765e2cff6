import argparse
import json

import pytest

from pavtfit import checks, cli, flow, liberty, report

BOUND = checks.bound_text(checks.BOUND_PCT, checks.BOUND_PS)


def record(ratio, point):
    return {"ratio": ratio, "error_pct": 5 * ratio, "error_ps": 2 * ratio, "point": point,
            "entry": [0, 0], "predicted": 0.0, "direct": 0.0, "passed": ratio <= 1}


def held_out(first, second):
    tables = {f"A/default/{t}": record(0.1, [1.8, 25]) for t in report.TABLE_TYPES}
    tables["A/default/cell_rise"] = record(first, [1.24, 40])
    tables["A/a11/cell_rise"] = record(second, [1.88, 110])
    return {"sets": {"held_out": []}, "bound": "",
            "cells": {"cell": {"tables": tables, "by_set": {"held_out": tables}, "failed": [], "passed": True}}}


@pytest.mark.parametrize("first, second, point", [(0.3, 0.6, [1.88, 110]), (0.6, 0.3, [1.24, 40])])
def test_worst_over_arcs_in_both_orders(first, second, point):
    rows = {table: top for _, table, top in report.held_out_rows(held_out(first, second))}
    assert rows["cell_rise"]["point"] == point
    assert rows["cell_rise"]["ratio"] == 0.6


def test_worst_of_one_set():
    data = held_out(0.3, 0.6)
    data["cells"]["cell"]["by_set"]["third"] = {"A/a11/cell_rise": record(0.9, [1.93, 115])}
    rows = {table: top for _, table, top in report.held_out_rows(data, "held_out")}
    assert rows["cell_rise"]["ratio"] == 0.6
    with pytest.raises(checks.CheckError, match="no rise_transition record .* third"):
        report.held_out_rows(data, "third")


def test_missing_table_fails():
    data = held_out(0.1, 0.2)
    del data["cells"]["cell"]["tables"]["A/default/capacitance"]
    with pytest.raises(checks.CheckError, match="no capacitance"):
        report.held_out_rows(data)


def test_kit_median_read_and_missing():
    found = report.kit_medians({"figures": {"kit_median_error_tt_025C_1v80_extracted_pct": 6.2,
                                            "other": 1.0}})
    assert found == {"tt_025C_1v80": 6.2}
    with pytest.raises(checks.CheckError):
        report.kit_medians({"figures": {}})


def test_budget_needs_cpu_of_every_run(tmp_path):
    values = {f"rdelay_a_none_0_{j}": 1e-11 for j in range(4)}
    (tmp_path / "a.json").write_text(json.dumps({"cpu_s": 0.4, "meta": {"vdd": 1.8}, "values": values}))
    (tmp_path / "b.json").write_text(json.dumps({"cpu_s": 0.8, "meta": {"vdd": 1.2}, "values": values}))
    runs, cpu, per_point, per_cell, _ = report.run_budget(tmp_path)
    assert (runs, cpu) == (2, pytest.approx(1.2))
    assert per_point == {1.8: pytest.approx(0.1), 1.2: pytest.approx(0.2)}
    assert per_cell == {"": (2, pytest.approx(1.2))}
    (tmp_path / "c.json").write_text(json.dumps({"meta": {}, "values": {}}))
    with pytest.raises(checks.CheckError, match="no CPU time"):
        report.run_budget(tmp_path)


def test_cpu_per_sample_counts_only_sample_decks(tmp_path):
    values = {f"rdelay_a_none_0_{j}": 1e-11 for j in range(4)}
    meta = {"cell": "inv_1", "vdd": 1.8, "temp": 25.0}
    stored = {"nominal": (0.5, dict(meta, arc="A/none", sample=0)),
              "free": (9.0, dict(meta, sample=0, seed=None, grid="sample")),
              "seed1": (2.0, dict(meta, sample=1, seed=1, grid="sample")),
              "seed2": (4.0, dict(meta, sample=2, seed=2, grid="sample")),
              "between": (7.0, dict(meta, sample=1, seed=1, grid="between"))}
    for name, (cpu, run_meta) in stored.items():
        (tmp_path / f"{name}.json").write_text(json.dumps({"cpu_s": cpu, "meta": run_meta, "values": values}))
    runs, _, _, per_cell, per_sample = report.run_budget(tmp_path)
    assert runs == 5
    assert per_cell == {"inv_1": (1, pytest.approx(0.5))}
    assert per_sample == {"inv_1": (2, pytest.approx(3.0))}


def gate_record(ratio, point):
    return dict(record(ratio, point), error_ps=ratio, error_pct=15 * ratio)


POINTS = {"tt_n22C_1v225": [1.225, -22.0], "tt_045C_1v33": [1.33, 45.0], "tt_100C_1v87": [1.87, 100.0]}


def judged(first, second):
    by_point = {tag: {f"A/default ocv_sigma_{t} {side}": gate_record(0.1, point)
                      for t in liberty.TABLES for side in ("early", "late")}
                for tag, point in POINTS.items()}
    by_point["tt_n22C_1v225"]["A/default ocv_sigma_cell_rise early"] = gate_record(first, POINTS["tt_n22C_1v225"])
    by_point["tt_n22C_1v225"]["B/b1 ocv_sigma_cell_rise late"] = gate_record(second, POINTS["tt_n22C_1v225"])
    by_point["tt_100C_1v87"]["A/default ocv_sigma_cell_fall late"] = gate_record(0.4, POINTS["tt_100C_1v87"])
    names = {name for records in by_point.values() for name in records}
    tables = {name: checks.merge(records[name] for records in by_point.values() if name in records)
              for name in sorted(names)}
    return {"bound": "15.0% or 1.0 ps, whichever is larger", "samples": 50, "seeds": list(range(1, 51)),
            "points": list(POINTS.values()),
            "cells": {"sky130_fd_sc_hd__cell": {"passed": True, "failed": [], "tables": tables,
                                                "by_point": by_point}}}


def sigma_by_point(data):
    return {(table, tag): (where, top) for _, table, tag, where, top in report.sigma_rows(data)}


@pytest.mark.parametrize("first, second, where", [
    (0.3, 0.7, "B/b1 late"), (0.7, 0.3, "A/default early")])
def test_sigma_worst_per_point_in_both_orders(first, second, where):
    rows = sigma_by_point(judged(first, second))
    assert len(rows) == 4 * len(POINTS)
    assert rows[("cell_rise", "tt_n22C_1v225")][0] == where
    assert rows[("cell_rise", "tt_n22C_1v225")][1]["ratio"] == 0.7
    assert rows[("cell_rise", "tt_n22C_1v225")][1]["point"] == [1.225, -22.0]
    assert rows[("cell_rise", "tt_045C_1v33")][1]["ratio"] == 0.1
    assert rows[("cell_fall", "tt_100C_1v87")][0] == "A/default late"
    assert rows[("cell_fall", "tt_100C_1v87")][1]["ratio"] == 0.4
    assert rows[("cell_fall", "tt_n22C_1v225")][1]["ratio"] == 0.1


def test_sigma_rows_pass_over_an_excused_cell():
    data = judged(0.3, 0.7)
    data["cells"]["sky130_fd_sc_hd__mux2_1"] = {"passed": True, "excused": "no LVF, plan:lvf row", "tables": {},
                                                "failed": []}
    assert sigma_by_point(data) == sigma_by_point(judged(0.3, 0.7))
    del data["cells"]["sky130_fd_sc_hd__cell"]
    with pytest.raises(checks.CheckError, match="no sigma table"):
        report.sigma_rows(data)


def test_sigma_point_missing_a_group_fails():
    data = judged(0.3, 0.7)
    records = data["cells"]["sky130_fd_sc_hd__cell"]["by_point"]["tt_045C_1v33"]
    for name in [name for name in records if "ocv_sigma_fall_transition" in name]:
        del records[name]
    with pytest.raises(checks.CheckError, match="no ocv_sigma_fall_transition at tt_045C_1v33"):
        report.sigma_rows(data)


def test_sigma_point_not_judged_or_no_record_per_point_fails():
    data = judged(0.3, 0.7)
    entry = data["cells"]["sky130_fd_sc_hd__cell"]
    del entry["by_point"]["tt_100C_1v87"]
    entry["failed"] = ["tt_100C_1v87: ngspice failed", "tt_045C_1v33: other"]
    with pytest.raises(checks.CheckError, match=r"no ocv_sigma_cell_rise at tt_100C_1v87 .*\(ngspice failed\)$"):
        report.sigma_rows(data)
    del entry["by_point"]
    with pytest.raises(checks.CheckError, match="no record per point"):
        report.sigma_rows(data)


def test_sigma_report_missing_or_without_tables_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="missing"):
        report.read_report(tmp_path / "held_out_sigma.json")
    assert report.read_report(tmp_path / "sigma_between.json", required=False) is None
    data = judged(0.3, 0.7)
    data["cells"]["sky130_fd_sc_hd__other"] = {"passed": False, "tables": {},
                                               "failed": ["no such model: run pavtfit fit"]}
    with pytest.raises(checks.CheckError, match="other: no sigma table .*pavtfit fit"):
        report.sigma_note(data, None, [])
    with pytest.raises(checks.CheckError, match="no cell"):
        report.sigma_note(dict(data, cells={}), None, [])


def test_sigma_note_with_the_between_study():
    worst = dict(gate_record(0.8, [1.225, -22.0]), table="A/default ocv_sigma_cell_fall late",
                 slew=0.1, load=0.005, worst=True)
    miss = {"table": "A/default ocv_sigma_cell_rise early", "slew": 0.1, "load": 0.005, "written": 0.02,
            "direct": 0.03, "error_pct": 33.0, "ratio": 2.2}
    between = {"cell": "sky130_fd_sc_hd__cell", "point": [1.225, -22.0], "samples": 50, "rows": [worst, miss]}
    lines = report.sigma_note(judged(0.3, 0.7), between, [])
    assert "| cell | cell_rise | tt_n22C_1v225 | B/b1 late | 10.5 | 0.700 | 0.70 | pass |" in lines
    assert "| cell | cell_fall | tt_100C_1v87 | A/default late | 6.0 | 0.400 | 0.40 | pass |" in lines
    assert lines[-1] == "| A/default ocv_sigma_cell_fall late | 0.1 | 0.005 | 12.0 | 0.800 | 0.80 |"
    assert not any("was not run" in line for line in lines)


def test_sigma_note_gives_cpu_per_sample_and_wall_times():
    lines = report.sigma_note(judged(0.3, 0.7), None, [], {"inv_1": (2550, 1.64), "inv_4": (2650, 5.34)},
                              [("two-core CI", "48 min 53 s")])
    text = "\n".join(lines)
    assert "| inv_1 CPU per sample (2550 sample decks) | 1.64 s |" in text
    assert "| inv_4 CPU per sample (2650 sample decks) | 5.34 s |" in text
    assert "| two-core CI | 48 min 53 s |" in text
    assert "## Cost" not in "\n".join(report.sigma_note(judged(0.3, 0.7), None, []))


# DECK FORM PROBE
def deck_probe(records):
    return {"generator": "doc/results/deck_forms.py", "commit": "abc1234", "seed": 1, "records": records}


def test_deck_form_table():
    records = [{"cell": "a21oi_1", "vdd": 1.2, "temp": -40.0, "form": "one instance a pair", "cpu_s": 29.0},
               {"cell": "a21oi_1", "vdd": 1.2, "temp": -40.0, "form": "one instance, pairs stepped", "cpu_s": 17.5}]
    lines = report.deck_form_lines(deck_probe(records))
    assert lines[-1] == "| a21oi_1 | 1.2, -40 | 29.0 | 17.5 |"
    assert "abc1234" in "\n".join(lines)


def test_deck_form_probe_incomplete_fails():
    records = [{"cell": "mux2_1", "vdd": 1.8, "temp": 25.0, "form": "one instance a pair", "cpu_s": 120.0},
               {"cell": "a21oi_1", "vdd": 1.8, "temp": 25.0, "form": "one instance, pairs stepped", "cpu_s": 19.0}]
    with pytest.raises(checks.CheckError, match="lacks a form"):
        report.deck_form_lines(deck_probe(records))
    with pytest.raises(checks.CheckError, match="no record"):
        report.deck_form_lines(deck_probe([]))


def test_inversion_note_gives_model_and_direct_flags_and_changes():
    row = {"arc": "A/default", "table": "cell_fall", "agrees": True}
    held_out = {"bound": BOUND, "cells": {"inv_1": {"failed": [], "inversion": {
        "rows": [dict(row, vdd=1.24, model="mixed", direct="mixed"),
                 dict(row, vdd=1.88, model="normal", direct="mixed", agrees=False),
                 dict(row, table="cell_rise", vdd=1.24, model="inverted", direct="mixed", gated=False)],
        "training_rows": [dict(row, vdd=1.20, model="mixed", direct="mixed"), {"vdd": 1.35, "failed": "no run"}]}},
        "nand2_1": {"failed": ["temperature inversion: no held-out share"], "inversion": {"rows": [], "training_rows": []}}}}
    sweep = {"cells": {"inv_1": {"rows": [
        {"arc": "A/default", "table": "cell_fall", "changes": [{"vdd": 1.612, "from": "mixed", "to": "normal"}]},
        {"arc": "cell", "table": "", "changes": []}]}}}
    text = "\n".join(report.inversion_lines(held_out, sweep, ["header"]))
    assert "| arc | table | 1.2 | 1.24 h | 1.88 h | changes (V) |" in text
    assert "| A/default | cell_fall | M/M | M/M | N/M ! | M to N at 1.612 |" in text
    assert "| A/default | cell_rise |  | I/M ~ |  | not swept |" in text
    assert "| cell | | M/M | I/M | N/M | none |" in text
    assert "nand2_1: not judged (temperature inversion: no held-out share)." in text
    assert "worst share of the bound (5% or 2 ps, whichever is larger)" in text
    assert "(50 mV sweep, bisected to 1 mV)" in text

    del held_out["bound"]
    with pytest.raises(checks.CheckError, match="the held-out report has no bound"):
        report.inversion_lines(held_out, sweep, ["header"])


def test_inversion_note_alone_needs_both_reports(config, tmp_path):
    project = flow.Project(config, root=tmp_path)
    args = argparse.Namespace(only="inversion", out=tmp_path / "notes", command_line="pavtfit validate",
                              signoff=None, wall=[])
    reports = tmp_path / "build" / "reports"
    reports.mkdir(parents=True)
    (reports / "held_out.json").write_text(json.dumps({"bound": BOUND, "cells": {}}))
    with pytest.raises(checks.CheckError, match="inversion_sweep.json is missing"):
        cli.cmd_report(project, args)
    (reports / "inversion_sweep.json").write_text(json.dumps({"cells": {}}))
    assert cli.cmd_report(project, args) == 0
    assert "after `pavtfit validate` at commit" in (tmp_path / "notes" / "inversion.md").read_text()


# SIGMA PROOF NOTE
def sampling_entry(**changes):
    entry = {"point": [1.55, 40.0], "samples": 200, "seeds": [100001, 100200], "library_samples": 30,
             "error": 0.16, "k": 4.0, "tables": {}, "failed": [], "passed": True}
    return {key: value for key, value in {**entry, **changes}.items() if value is not None}


WIRING = {"devices": {}, "correlation": {"pairs": []}, "seeds": [1, 30], "cell": "inv_1", "point": [1.8, 25.0],
          "passed": True, "runs": 31, "cpu_s": 60.0, "failed": []}


def test_proof_note_takes_the_library_sample_count_from_the_record():
    text = "\n".join(report.proof_lines({"inv_1": sampling_entry()}, {}, {"library": "a.lib", "cells": {}},
                                        WIRING, []))
    assert "The combined sampling error of 30 and 200 samples is 16.0%" in text


def test_proof_note_without_the_library_sample_count_fails():
    with pytest.raises(checks.CheckError, match="the sampling report has no library sample count"):
        report.proof_lines({"inv_1": sampling_entry(library_samples=None)}, {}, {"library": "a.lib", "cells": {}},
                           WIRING, [])
