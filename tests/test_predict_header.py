import argparse
import copy

import pytest

from pavtfit import flow
from pavtfit.predict import cmd_predict
from pavtfit.deck import Point
from pavtfit.samples import Sampling
from pavtfit.sigma_model import header_lines

from conftest import judged_model

INSIDE = "Extrapolated: no, the point is inside the fit domain."


# LVF LINES
def test_header_states_samples_seeds_estimator_and_error(config, tmp_path):
    project = flow.Project(config, root=tmp_path)
    lines = header_lines(Sampling(project), ["sky130_fd_sc_hd__inv_1"], ["sky130_fd_sc_hd__a21oi_1"])
    text = "\n".join(lines)
    assert "ocv_sigma early and late of sky130_fd_sc_hd__inv_1, in ns, from 50 mismatch samples a point" in text
    assert "seeds 1 to 50" in text
    assert "sigma late = sqrt((2/N) sum over x > m of (x - m)^2), early the same over x < m" in text
    assert "about the mean m of the N samples" in text
    assert "about 0.78/sqrt(N), 11% at N = 50" in text
    assert "8 by 6 sigma training grid" in text
    assert lines[-1] == "No LVF (sigma not run yet): sky130_fd_sc_hd__a21oi_1."


def test_header_follows_the_configuration(config, tmp_path):
    local = copy.deepcopy(config)
    local["sigma"].update(samples=100, seed_base=101)
    text = "\n".join(header_lines(Sampling(flow.Project(local, root=tmp_path)), ["inv_1"], []))
    assert "from 100 mismatch samples" in text and "seeds 101 to 200" in text
    assert "about 0.78/sqrt(N), 8% at N = 100" in text
    assert "No LVF" not in text


def test_header_without_sigma_cells(config, tmp_path):
    lines = header_lines(Sampling(flow.Project(config, root=tmp_path)), [], ["inv_1"])
    assert lines == ["LVF: no cell of this library carries ocv_sigma tables.", "No LVF (sigma not run yet): inv_1."]


# EXTRAPOLATION
@pytest.fixture
def fitted(synthetic_store):
    """inv_1 fitted on the synthetic store, with a held-out report that judged this model."""
    project, cell = synthetic_store
    judged_model(project, cell)
    return project


def predict(project, capsys, vdd, temp):
    out = project.root / f"at_{vdd}_{temp}.lib"
    assert cmd_predict(project, argparse.Namespace(vdd=vdd, temp=temp, cells=["inv_1"], out=out)) == 0
    text = out.read_text()
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in text
    return capsys.readouterr().out, text


@pytest.mark.parametrize("vdd, temp, notes", [
    (1.951, 25.0, ["vdd 1.951 V is outside 1.2 V to 1.95 V"]),
    (1.199, 25.0, ["vdd 1.199 V is outside 1.2 V to 1.95 V"]),
    (1.80, 125.1, ["temperature 125.1 C is outside -40.0 C to 125.0 C"]),
    (1.80, -40.1, ["temperature -40.1 C is outside -40.0 C to 125.0 C"]),
    (1.951, 125.1, ["vdd 1.951 V is outside 1.2 V to 1.95 V",
                    "temperature 125.1 C is outside -40.0 C to 125.0 C"]),
])
def test_past_an_edge_is_extrapolated(fitted, capsys, vdd, temp, notes):
    terminal, text = predict(fitted, capsys, vdd, temp)
    for note in notes:
        assert f"predict: extrapolated, {note}\n" in terminal
    assert f"   * Extrapolated: {'; '.join(notes)}\n" in text
    assert INSIDE not in text


def test_on_the_edges_is_not_extrapolated(fitted, capsys):
    for vdd, temp in [(1.20, -40.0), (1.95, 125.0), (1.20, 125.0), (1.95, -40.0)]:
        terminal, text = predict(fitted, capsys, vdd, temp)
        assert "extrapolated" not in terminal
        assert f"   * {INSIDE}\n" in text


@pytest.mark.parametrize("point, count", [(Point(1.20, -40.0), 0), (Point(1.95, 125.0), 0),
                                          (Point(1.9501, 25.0), 1), (Point(1.1999, 25.0), 1),
                                          (Point(1.5, 125.01), 1), (Point(1.5, -40.01), 1)])
def test_extrapolated_notes(config, tmp_path, point, count):
    assert len(flow.extrapolated(flow.Project(config, root=tmp_path), point)) == count
