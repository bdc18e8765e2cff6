import argparse
import copy

import numpy as np
import pytest

from pavtfit import flow, liberty, margin
from pavtfit.checks import CheckError
from pavtfit.flow import FlowError
from pavtfit.liberty import LibertyError

from conftest import LVF_CASE, LVF_POINT, lvf_library

CELL = "sky130_fd_sc_hd__inv_1"
SLEWS, LOADS = LVF_CASE["slews"], LVF_CASE["loads"]
I, J = LVF_CASE["entry"]


# ARITHMETIC
@pytest.mark.parametrize("k, shift", [(3.0, 0.01104), (4.0, 0.01472)])
def test_shift_is_k_sigma(k, shift):
    early, late = margin.margin(0.08454, 0.00368, 0.00368, k)
    assert late - 0.08454 == pytest.approx(shift, abs=1e-6)
    assert 0.08454 - early == pytest.approx(shift, abs=1e-6)


@pytest.mark.parametrize("sigma_early, sigma_late", [(0.00244, 0.00368), (0.00368, 0.00244)])
def test_each_side_takes_its_own_sigma(sigma_early, sigma_late):
    early, late = margin.margin(0.08454, sigma_early, sigma_late, 3.0)
    assert early == pytest.approx(0.08454 - 3.0 * sigma_early, abs=1e-9)
    assert late == pytest.approx(0.08454 + 3.0 * sigma_late, abs=1e-9)


@pytest.mark.parametrize("values", [(0.08, -1e-6, 0.003, 3.0), (0.08, 0.003, -1e-6, 3.0),
                                    (0.08, 0.003, 0.003, -0.5), (float("nan"), 0.003, 0.003, 3.0),
                                    (0.08, 0.003, float("inf"), 3.0)])
def test_margin_refuses(values):
    with pytest.raises(CheckError):
        margin.margin(*values)


# WRITTEN ARCS
@pytest.fixture
def library(tmp_path):
    return lvf_library(tmp_path / "inv_1.lib")


def rows_by_edge(path, slew, load, k=3.0):
    rows = margin.library_margins(path, [CELL], slew, load, k)
    assert [row["arc"] for row in rows] == ["A negative_unate"] * 2
    return {row["edge"]: row for row in rows}


def test_on_an_entry(library):
    rows = rows_by_edge(library, SLEWS[I], LOADS[J], 4.0)
    for edge in liberty.DELAYS:
        delay = LVF_CASE["tables"][edge][I][J]
        pair = LVF_CASE["sigma"][edge]
        assert rows[edge]["early"] == pytest.approx(delay - 4.0 * pair["early"][I][J], abs=1e-9)
        assert rows[edge]["late"] == pytest.approx(delay + 4.0 * pair["late"][I][J], abs=1e-9)


def test_between_entries_is_bilinear(library):
    # a third of the way in slew, a quarter in load, by hand
    u, v = 1 / 3, 1 / 4
    slew = SLEWS[I] + u * (SLEWS[I + 1] - SLEWS[I])
    load = LOADS[J] + v * (LOADS[J + 1] - LOADS[J])

    def hand(values):
        values = np.asarray(values)
        return ((1 - u) * (1 - v) * values[I, J] + u * (1 - v) * values[I + 1, J]
                + (1 - u) * v * values[I, J + 1] + u * v * values[I + 1, J + 1])

    rows = rows_by_edge(library, slew, load)
    for edge in liberty.DELAYS:
        pair = LVF_CASE["sigma"][edge]
        delay = hand(LVF_CASE["tables"][edge])
        assert rows[edge]["delay"] == pytest.approx(delay, abs=1e-9)
        assert rows[edge]["late"] == pytest.approx(delay + 3.0 * hand(pair["late"]), abs=1e-9)
        assert rows[edge]["early"] == pytest.approx(delay - 3.0 * hand(pair["early"]), abs=1e-9)


@pytest.mark.parametrize("slew, load", [
    (SLEWS[0] * (1 - 1e-6), LOADS[J]), (SLEWS[-1] * (1 + 1e-6), LOADS[J]),
    (SLEWS[I], LOADS[0] * (1 - 1e-6)), (SLEWS[I], LOADS[-1] * (1 + 1e-6))])
def test_outside_the_table(library, slew, load):
    with pytest.raises(CheckError, match="outside the table"):
        margin.library_margins(library, [CELL], slew, load, 3.0)


@pytest.mark.parametrize("slew, load", [(SLEWS[0], LOADS[0]), (SLEWS[-1], LOADS[-1])])
def test_table_corners_are_inside(library, slew, load):
    assert len(margin.library_margins(library, [CELL], slew, load, 3.0)) == 2


def test_cell_without_lvf(tmp_path):
    path = lvf_library(tmp_path / "plain.lib", with_sigma=False)
    with pytest.raises(CheckError, match="no ocv_sigma_cell_rise"):
        margin.library_margins(path, [CELL], SLEWS[I], LOADS[J], 3.0)


def test_one_side_left_out(tmp_path, library):
    text = library.read_text()
    start = text.index("ocv_sigma_cell_fall")
    start = text.index("ocv_sigma_cell_fall", start + 1)   # the late group follows the early one
    start = text.rindex("\n", 0, start) + 1
    end = text.index("        }\n", start) + len("        }\n")
    path = tmp_path / "cut.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(CheckError, match="no ocv_sigma_cell_fall late"):
        margin.library_margins(path, [CELL], SLEWS[I], LOADS[J], 3.0)


def test_cell_not_in_library(library):
    with pytest.raises(CheckError, match="no cell sky130_fd_sc_hd__nand2_1"):
        margin.library_margins(library, ["sky130_fd_sc_hd__nand2_1"], SLEWS[I], LOADS[J], 3.0)


@pytest.mark.parametrize("keep", [0.5, -3])
def test_garbled_library(tmp_path, library, keep):
    text = library.read_text()
    path = tmp_path / "garbled.lib"
    path.write_text(text[:int(len(text) * keep)] if keep > 0 else text[:keep])
    with pytest.raises(LibertyError):
        margin.library_margins(path, [CELL], SLEWS[I], LOADS[J], 3.0)


# COMMAND
@pytest.fixture
def project(config, tmp_path):
    local = copy.deepcopy(config)
    local["sigma"]["cells"] = ["inv_1"]
    return flow.Project(local, root=tmp_path)


def arguments(**change):
    values = dict(vdd=LVF_POINT.vdd, temp=LVF_POINT.temp, k=margin.DEFAULT_K, slew=SLEWS[I],
                  load=LOADS[J], cells=None)
    values.update(change)
    return argparse.Namespace(**values)


def test_command_prints_each_edge(project, capsys):
    path = flow.library_path(project, LVF_POINT)
    path.parent.mkdir(parents=True)
    lvf_library(path)
    assert margin.cmd_margin(project, arguments(k=4.0)) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line.split() for line in lines[2:]]
    assert [row[3] for row in rows] == ["cell_rise", "cell_fall"]
    rise = [float(x) for x in rows[0][4:]]
    assert rise == pytest.approx([0.08454, 0.00244, 0.00368, 0.08454 - 4 * 0.00244, 0.08454 + 4 * 0.00368],
                                 abs=1e-6)


def test_command_missing_library(project):
    with pytest.raises(FlowError, match="is missing: run pavtfit predict"):
        margin.cmd_margin(project, arguments())


def test_command_unknown_cell(project):
    path = flow.library_path(project, LVF_POINT)
    path.parent.mkdir(parents=True)
    lvf_library(path)
    with pytest.raises(FlowError, match="nokit_inv"):
        margin.cmd_margin(project, arguments(cells=["nokit_inv"]))


def test_command_outside_the_table(project):
    path = flow.library_path(project, LVF_POINT)
    path.parent.mkdir(parents=True)
    lvf_library(path)
    with pytest.raises(FlowError, match="outside the table"):
        margin.cmd_margin(project, arguments(load=LOADS[-1] * 1.01))
