import copy
import json
import math

import numpy as np
import pytest

from pavtfit import flow, liberty, proof, sigma, sigma_gate


# SAMPLING CHECK
def test_combined_error_by_hand():
    # 0.78 / sqrt(50) and 0.78 / sqrt(200) together: about 12.3%
    error = proof.combined_error(50, 200)
    assert error == pytest.approx(sigma.SE_NORMAL * math.sqrt(0.02 + 0.005))
    assert 0.12 < error < 0.126
    assert math.log(2) / error > 5.5


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, passed", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_median_just_inside_and_just_past_k_errors(sign, factor, passed):
    error = 0.125
    ratio = math.exp(sign * factor * proof.SAMPLING_K * error)
    assert proof.sampling_verdict(ratio, error)[1] is passed


@pytest.mark.parametrize("ratio", [2.0, 0.5])
def test_factor_of_two_fails(ratio):
    assert not proof.sampling_verdict(ratio, proof.combined_error(50, 200))[1]


def test_median_over_entries_in_both_orders():
    check = np.ones((1, 3))
    assert proof.median_ratio(np.array([[1.0, 2.0, 10.0]]), check) == 2.0
    assert proof.median_ratio(np.array([[10.0, 1.0, 2.0]]), check) == 2.0


@pytest.mark.parametrize("written, check", [
    (np.ones((2, 2)), np.ones((2, 3))),
    (np.ones((2, 2)), np.zeros((2, 2))),
    (np.full((2, 2), np.nan), np.ones((2, 2))),
    (np.ones((0, 2)), np.ones((0, 2))),
])
def test_garbled_tables_fail(written, check):
    with pytest.raises(proof.ProofError):
        proof.median_ratio(written, check)


def test_sampling_seeds_must_be_new(config, tmp_path):
    local = copy.deepcopy(config)
    local["sigma"]["sampling_seed_base"] = 40
    with pytest.raises(proof.ProofError, match="overlap"):
        proof.sampling_settings(flow.Project(local, root=tmp_path))
    local["sigma"].pop("sampling_point")
    with pytest.raises(proof.ProofError, match="are needed"):
        proof.sampling_settings(flow.Project(local, root=tmp_path))


# EARLY AND LATE ORDER
def test_threshold_by_hand():
    assert proof.order_threshold(0.1) == pytest.approx(1.1 / 0.9)
    assert proof.order_threshold(1.0) == math.inf


def order(written_early, written_late, direct_early, direct_late, error=0.1):
    return proof.order_entries(*(np.array([[v]]) for v in (written_early, written_late, direct_early, direct_late)),
                               error)


@pytest.mark.parametrize("direct, key", [((1.0, 1.3), "late_above"), ((1.3, 1.0), "early_above")])
def test_qualified_order_kept_and_swapped(direct, key):
    kept = order(*direct, *direct)
    assert kept["qualified"] == kept[key] == 1 and kept["wrong"] == []
    swapped = order(*direct[::-1], *direct)
    assert swapped["qualified"] == 1 and swapped["wrong"] == [[0, 0]]


def test_below_threshold_decides_nothing():
    found = order(1.3, 1.0, 1.0, 1.2)
    assert found["qualified"] == 0 and found["wrong"] == []
    assert found["largest_asymmetry"] == pytest.approx(1.2)


@pytest.mark.parametrize("factor, qualified", [(1 + 1e-9, 1), (1 - 1e-9, 0)])
def test_just_past_the_threshold(factor, qualified):
    limit = proof.order_threshold(0.1)
    assert order(1.0, 2.0, 1.0, limit * factor)["qualified"] == qualified


def test_errors_of_e_in_opposite_directions_pass():
    # late written e low and early e high still keep their order where the direct run qualifies
    direct_early, direct_late, error = 1.0, 1.3, 0.1
    found = order(direct_early * (1 + error), direct_late * (1 - error), direct_early, direct_late, error)
    assert found["qualified"] == 1 and found["wrong"] == []


def test_order_of_a_garbled_table_fails():
    with pytest.raises(proof.ProofError):
        proof.order_entries(np.ones((2, 2)), np.ones((2, 2)), np.ones((2, 2)), np.zeros((2, 2)), 0.1)
    with pytest.raises(proof.ProofError):
        proof.order_entries(np.ones((2, 2)), np.ones((2, 3)), np.ones((2, 2)), np.ones((2, 2)), 0.1)


def test_missing_direct_run_fails(sample_project):
    project, cell = sample_project
    entry = proof.order_cell(project, cell, None, None, project.build / "check" / "order",
                             dict.fromkeys(liberty.TABLES, 0.1))
    assert not entry["passed"]
    assert any("no run stored" in failure for failure in entry["failed"])


def test_gate_errors_must_judge_this_model(config, tmp_path):
    project = flow.Project(config, root=tmp_path)
    cell = project.cells(["inv_1"])[0]
    with pytest.raises(proof.ProofError, match="held_out_sigma.json is missing"):
        proof.gate_errors(project, cell, "a", "b")
    reports = tmp_path / "build" / "reports"
    reports.mkdir(parents=True)
    gate = {"model_sha256": "a", "sigma_sha256": "b", "relative_error": {"cell_rise": 0.1}}
    (reports / "held_out_sigma.json").write_text(json.dumps({"cells": {cell.full_name: gate}}))
    with pytest.raises(proof.ProofError, match="has not judged this model"):
        proof.gate_errors(project, cell, "a", "c")
    with pytest.raises(proof.ProofError, match="no relative error of rise_transition, cell_fall, fall_transition"):
        proof.gate_errors(project, cell, "a", "b")


@pytest.mark.parametrize("swap", [False, True])
def test_order_error_does_not_grow_when_early_and_late_swap(swap):
    direct_early, direct_late = np.array([1.0, 2.0]), np.array([1.3, 2.6])
    early, late = np.array([1.05, 2.0]), np.array([1.3, 2.4])
    if swap:
        early, late = late, early
    assert sigma_gate.unlabelled_error(early, late, direct_early, direct_late) == pytest.approx(0.2 / 2.6)


def test_order_error_of_a_zero_direct_sigma_is_infinite():
    assert sigma_gate.unlabelled_error([1.0], [1.0], np.array([0.0]), np.array([1.0])) == math.inf
    assert proof.order_threshold(math.inf) == math.inf
