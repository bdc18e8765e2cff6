import argparse
import copy
import json
import shutil

import pytest

from pavtfit import predict, flow

from conftest import REPO


def predict_with_report(config, tmp_path, change, vdd, temp):
    """Predict from the built models with an altered copy of the held-out report."""
    build = REPO / "build"
    assert (build / "reports" / "held_out.json").is_file(), "the build must run first"
    shutil.copytree(build / "model", tmp_path / "build" / "model")
    report = json.loads((build / "reports" / "held_out.json").read_text())
    change(report)
    (tmp_path / "build" / "reports").mkdir(parents=True)
    (tmp_path / "build" / "reports" / "held_out.json").write_text(json.dumps(report))
    # no sigma cells, so that predict does not ask for the held-out sigma report
    local = copy.deepcopy(config)
    local["sigma"]["cells"] = []
    project = flow.Project(local, root=tmp_path)
    out = tmp_path / "out.lib"
    args = argparse.Namespace(vdd=vdd, temp=temp, cells=None, out=out)
    assert predict.cmd_predict(project, args) == 0
    return out.read_text()


@pytest.mark.build
def test_missed_arc_leaves_whole_cell_out(config, tmp_path):
    # one missed table of a21oi_1 B1 must drop the cell, not just the arc
    name = "sky130_fd_sc_hd__a21oi_1"

    def miss(report):
        report["cells"][name]["passed"] = False
        report["cells"][name]["failed"] = ["B1/a10a21/cell_fall: 6.10% (3.20 ps) at [1.72, 85.0]"]

    text = predict_with_report(config, tmp_path, miss, 1.72, 85.0)

    assert f'cell ("{name}")' not in text
    assert 'related_pin : "B1"' not in text
    assert f"Left out: {name}: held-out miss, B1/a10a21/cell_fall: 6.10% (3.20 ps)" in text
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in text


@pytest.mark.build
def test_unjudged_model_is_left_out(config, tmp_path):
    def stale(report):
        report["cells"]["sky130_fd_sc_hd__inv_1"]["model_sha256"] = "0" * 64

    text = predict_with_report(config, tmp_path, stale, 1.80, 25.0)
    assert 'cell ("sky130_fd_sc_hd__inv_1")' not in text
    assert "sky130_fd_sc_hd__inv_1: the held-out check has not judged this model" in text


def test_predict_stops_without_held_out_report(config, tmp_path):
    project = flow.Project(config, root=tmp_path)
    args = argparse.Namespace(vdd=1.80, temp=25.0, cells=None, out=tmp_path / "out.lib")
    with pytest.raises(flow.FlowError, match="held_out.json is missing"):
        predict.cmd_predict(project, args)


def test_predict_stops_without_sigma_report(config, tmp_path):
    (tmp_path / "build" / "reports").mkdir(parents=True)
    (tmp_path / "build" / "reports" / "held_out.json").write_text(json.dumps({"cells": {}}))
    project = flow.Project(config, root=tmp_path)
    args = argparse.Namespace(vdd=1.80, temp=25.0, cells=None, out=tmp_path / "out.lib")
    with pytest.raises(flow.FlowError, match="held_out_sigma.json is missing"):
        predict.cmd_predict(project, args)
