import json

import pytest

from pavtfit import checks, report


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
    with pytest.raises(checks.CheckError, match="no cell_fall record .* third"):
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
    sample = {"cpu_s": 3.0, "meta": {"cell": "inv_1", "vdd": 1.8, "seed": 7}, "values": values}
    (tmp_path / "s.json").write_text(json.dumps(sample))
    (tmp_path / "n.json").write_text(json.dumps(dict(sample, cpu_s=2.0, meta=dict(sample["meta"], seed=None))))
    runs, cpu, per_point, per_cell, per_sample = report.run_budget(tmp_path)
    assert (runs, cpu) == (4, pytest.approx(6.2))
    assert per_point == {1.8: pytest.approx(0.1), 1.2: pytest.approx(0.2)}
    assert per_cell == {"": (2, pytest.approx(1.2))}
    assert per_sample == {"inv_1": (1, pytest.approx(3.0))}
    (tmp_path / "c.json").write_text(json.dumps({"meta": {}, "values": {}}))
    with pytest.raises(checks.CheckError, match="no CPU time"):
        report.run_budget(tmp_path)


def sigma_result(cell, early):
    record = {"raw_early": early, "raw_late": [[0.002, 0.004], [0.006, 0.010]], "form": ["variance", "constant"],
              "residual_pct": 3.0, "residual_ps": 0.1, "passed": True}
    points = {point: {"tables": {"A/none/cell_rise": record}} for point in report.SIGMA_NOTE_POINTS}
    return {"cell": cell, "points": points}


def test_sigma_rows_median_least_and_greatest():
    results = [sigma_result(cell, [[0.001, 0.003], [0.002, 0.008]]) for cell in report.SIGMA_NOTE_CELLS]
    rows = report.sigma_rows(results)
    assert len(rows) == 4
    spread = rows[0][3]
    assert spread[0] == pytest.approx((2.5, 1.0, 8.0))
    assert spread[1] == pytest.approx((5.0, 2.0, 10.0))


def test_sigma_rows_missing_cell_or_point_fails():
    results = [sigma_result(report.SIGMA_NOTE_CELLS[0], [[0.001, 0.003], [0.002, 0.008]])]
    with pytest.raises(checks.CheckError, match="a21oi_1"):
        report.sigma_rows(results)
    results.append(sigma_result(report.SIGMA_NOTE_CELLS[1], [[0.001, 0.003], [0.002, 0.008]]))
    results[1]["points"]["tt_n40C_1v20"] = {"failed": "sample 3: no run stored", "tables": {}}
    with pytest.raises(checks.CheckError, match="sample 3"):
        report.sigma_rows(results)
