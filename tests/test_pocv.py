import argparse
import json

import numpy as np
import pytest

from pavtfit import flow, kit, liberty, lvf_expected, pocv, pocv_check
from pavtfit.cells import Cell, cell
from pavtfit.checks import CheckError
from pavtfit.deck import Point
from pavtfit.flow import FlowError, library_path

from conftest import CASES, LVF_CASE, LVF_POINT, lvf_library

INVERTER = cell("inv_1")
MUX = cell("mux2_1")
I, J = LVF_CASE["entry"]
SLEW, LOAD = LVF_CASE["slews"][I], LVF_CASE["loads"][J]
QUANTILES = (3.0, 4.0)
EDGES = {"rise": "cell_rise", "fall": "cell_fall"}


def known(side, edge):
    return LVF_CASE["sigma"][EDGES[edge]][side][I][J]


def output(quantiles=(0.0, 3.0), mean=0.08454, sigma=0.00368):
    lines = []
    for kind, sign in (("min", -1), ("max", 1)):
        for edge in ("rise", "fall"):
            lines.append(f"mean {kind} {edge} {mean:.6f}")
            lines += [f"arrival {kind} {edge} {q} {mean + sign * q * sigma:.6f}" for q in quantiles]
    return "\n".join(lines) + "\n"


# PARSER
def test_parse_and_shift():
    found = pocv.parse(output(), [0.0, 3.0])
    for side in ("early", "late"):
        for edge in ("rise", "fall"):
            assert pocv.shifts(found)[(side, edge)][3.0] == pytest.approx(0.01104, abs=1e-6)


@pytest.mark.parametrize("change, match", [
    (lambda t: t + "Warning: a line of its own\n", "is not read"),
    (lambda t: t.replace("mean max fall 0.084540", "mean max fall 0.08x4540"), "no number"),
    (lambda t: t.replace("mean max fall", "mean max fall 3.0"), "is not read"),
    (lambda t: t.replace("arrival max fall 3.0 0.095580\n", ""), "no arrival of the max path to a fall"),
    (lambda t: t.replace("mean min rise 0.084540\n", ""), "no mean of the min path to a rise"),
    (lambda t: t + "arrival max rise 3.0 0.095580\n", "repeats"),
    (lambda t: t + "arrival max rise 5.0 0.102940\n", "not asked for"),
    (lambda t: "", "no mean"),
])
def test_parse_refuses(change, match):
    with pytest.raises(CheckError, match=match):
        pocv.parse(change(output()), [0.0, 3.0])


def test_quantile_zero_must_be_the_mean():
    text = output().replace("arrival max rise 0.0 0.084540", "arrival max rise 0.0 0.084543")
    with pytest.raises(CheckError, match="not the mean"):
        pocv.shifts(pocv.parse(text, [0.0, 3.0]))


# 1% COMPARISON
@pytest.mark.parametrize("ratio, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_shift_bound(ratio, passed):
    assert pocv.shift_check(0.01104 * ratio, 0.01104)["passed"] is passed


@pytest.mark.parametrize("found, expected", [(0.011, 0.0), (0.011, -0.01), (float("nan"), 0.011)])
def test_shift_check_refuses(found, expected):
    with pytest.raises(CheckError):
        pocv.shift_check(found, expected)


# OPENSTA
@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return lvf_library(tmp_path_factory.mktemp("pocv") / "inv_1.lib")


@pytest.fixture(scope="module")
def found(library, tmp_path_factory):
    return pocv.shifts(pocv.run_sta(library, INVERTER, "A", SLEW, LOAD, QUANTILES,
                                    tmp_path_factory.mktemp("sta")))


def test_known_sigma_at_the_entry():
    # late above early at the rise and below it at the fall
    assert known("late", "rise") == 0.00368
    assert known("early", "rise") < known("late", "rise")
    assert known("early", "fall") > known("late", "fall")


@pytest.mark.parametrize("k", QUANTILES)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", ["late", "early"])
def test_opensta_shift_is_k_sigma(found, side, edge, k):
    record = pocv.shift_check(found[(side, edge)][k], k * known(side, edge))
    assert record["passed"], record


@pytest.mark.parametrize("k", QUANTILES)
def test_doubled_sigma_fails(tmp_path, k):
    doubled = lvf_library(tmp_path / "doubled.lib", late_scale=2.0)
    shifted = pocv.shifts(pocv.run_sta(doubled, INVERTER, "A", SLEW, LOAD, [k], tmp_path / "sta"))
    for edge in ("rise", "fall"):
        record = pocv.shift_check(shifted[("late", edge)][k], k * known("late", edge))
        assert not record["passed"]
        assert record["error_pct"] == pytest.approx(100.0, abs=1.0)


def test_missing_library(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        pocv.run_sta(tmp_path / "none.lib", INVERTER, "A", SLEW, LOAD, QUANTILES, tmp_path / "sta")


@pytest.mark.parametrize("keep", [0.4, 0.9])
def test_garbled_library(tmp_path, library, keep):
    text = library.read_text()
    path = tmp_path / "garbled.lib"
    path.write_text(text[:int(len(text) * keep)])
    with pytest.raises(CheckError, match="sta exited with 1"):
        pocv.run_sta(path, INVERTER, "A", SLEW, LOAD, QUANTILES, tmp_path / "sta")


def test_nonzero_exit(tmp_path, library):
    with pytest.raises(CheckError, match="sta exited with 3"):
        pocv.run_sta(library, INVERTER, "A", SLEW, LOAD, [3.0], tmp_path / "sta",
                     script=CASES / "pocv_exit.tcl")


def test_sta_not_on_path(tmp_path, library, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="not on PATH"):
        pocv.run_sta(library, INVERTER, "A", SLEW, LOAD, QUANTILES, tmp_path / "sta")


def test_unknown_pin(tmp_path, library):
    with pytest.raises(CheckError, match="no input B"):
        pocv.run_sta(library, INVERTER, "B", SLEW, LOAD, QUANTILES, tmp_path / "sta")


# ARC CHOICE
def test_named_arcs():
    for name, pin in (("inv_1", "A"), ("nand2_1", "A"), ("nor2_1", "A"), ("a21oi_1", "A1")):
        arc, state = pocv_check.named_arc(cell(name))
        assert (arc.pin, state) == (pin, None)
    arc, state = pocv_check.named_arc(MUX)
    assert arc.pin == "A0" and state.levels == (("A1", 0), ("S", 0)) and state.when == "!A1&!S"
    assert pocv_check.arc_label(MUX, arc, state) == "A0/a10s0 (when !A1&!S, A1 = 0, S = 0 by case analysis)"


def test_pin_of_both_senses_is_never_named():
    select = Cell("nokit", ("S",), "X", "S", tuple(a for a in MUX.arcs if a.pin == "S"))
    with pytest.raises(CheckError, match="no arc that one path can name"):
        pocv_check.named_arc(select)


def test_case_levels():
    assert pocv.case_levels(MUX, "A0", (("A1", 0), ("S", 0))) == "a1 0 s 0"
    assert pocv.case_levels(INVERTER, "A", ()) == ""


@pytest.mark.parametrize("levels, match", [
    ((("A0", 0),), "no side input A0"), ((("B", 1),), "no side input B"), ((("S", 2),), "held at 2")])
def test_case_levels_refused(levels, match):
    with pytest.raises(CheckError, match=match):
        pocv.case_levels(MUX, "A0", levels)


def test_timing_group_of_the_named_arc():
    arc, state = pocv_check.named_arc(MUX)
    group = {"related_pin": "A0", "timing_sense": "positive_unate", "when": "!A1&!S"}
    other = dict(group, when="A1&!S")
    assert pocv_check.timing_of([other, group], arc, state, "A0") is group
    for timings, count in (([other], 0), ([group, other, dict(group)], 2)):
        with pytest.raises(CheckError, match=f"A0: {count} timing groups, not one"):
            pocv_check.timing_of(timings, arc, state, "A0")


# TIMED ARC
@pytest.mark.parametrize("step, passed", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_delay_bound(step, passed, sign):
    assert pocv_check.delay_check(0.1 + sign * step * pocv.MEAN_NS, 0.1)["passed"] is passed


def test_inverter_on_a_written_library(tmp_path):
    entry = judge(lvf_library(tmp_path / "a.lib"), INVERTER, tmp_path)
    assert entry["passed"] and entry["arc"] == "A/default" and entry["when"] is None
    assert len(entry["delays"]) == 4 and all(d["passed"] for d in entry["delays"])
    assert {(r["side"], r["edge"], r["k"]) for r in entry["rows"]} == {
        (side, edge, k) for side in ("early", "late") for edge in ("rise", "fall") for k in QUANTILES}


def test_doubled_sigma_fails_the_check(tmp_path, monkeypatch):
    # OpenSTA reads the doubled library, the expected shift comes from the one with true sigma
    true, doubled = lvf_library(tmp_path / "a.lib"), lvf_library(tmp_path / "b.lib", late_scale=2.0)
    run = pocv.run_sta
    monkeypatch.setattr(pocv, "run_sta", lambda library, *rest, **kw: run(doubled, *rest, **kw))
    entry = judge(true, INVERTER, tmp_path)
    assert not entry["passed"] and all(d["passed"] for d in entry["delays"])
    assert all(r["passed"] is (r["side"] == "early") for r in entry["rows"])


# MUX2_1 UNDER CASE ANALYSIS
SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.01, 0.05, 0.1]
BASE = 0.02 + np.add.outer(0.3 * np.array(SLEWS), 4.0 * np.array(LOADS)) + 2.0 * np.outer(SLEWS, LOADS)
# delay scale of each written arc of A0: the named one (!A1&!S) is neither the fastest nor the slowest
A0_DELAY = {None: 1.3, "!A1&!S": 1.2, "A1&!S": 1.1}


def mux_arcs(sigma=True):
    """Written arcs of mux2_1, each with a delay and an early and late sigma of its own."""
    tables = {flow.arc_key(arc, state): {t: BASE for t in liberty.TABLES} for arc in MUX.arcs for state in arc.states}
    arcs = flow.arc_tables(MUX, tables)
    for n, arc in enumerate(arcs):
        scale = A0_DELAY[arc["when"]] if arc["pin"] == "A0" else 1.0 + 0.05 * n
        arc["tables"] = {t: scale * (1 + 0.1 * k) * BASE for k, t in enumerate(liberty.TABLES)}
        if sigma:
            # early above late at the fall and below it at the rise
            arc["sigma"] = {t: {"early": (0.02 + 0.01 * n) * (1.6 if "fall" in t else 1.0) * v,
                                "late": (0.03 + 0.01 * n) * v} for t, v in arc["tables"].items()}
    return arcs


def write_mux(path, arcs):
    header = kit.read_header("sky130A", "tt_025C_1v80")
    entry = {"cell": MUX, "area": 11.26, "grid": (SLEWS, LOADS), "arcs": arcs,
             "capacitance": {pin: (0.0017, 0.0016) for pin in MUX.inputs}}
    liberty.write_library(path, LVF_POINT, header, [entry], ["test"], SLEWS)
    return path


def judge(library, target, folder, excused=frozenset(), pending=CASES / "pending_no_lvf"):
    timings = liberty.read_lvf(library).get(target.full_name)
    return pocv_check.judge_cell(library, timings, target, folder / "sta", excused, pending)


@pytest.fixture(scope="module")
def mux_library(tmp_path_factory):
    return write_mux(tmp_path_factory.mktemp("mux") / "mux2_1.lib", mux_arcs())


def test_mux_arcs_differ_at_the_entry():
    a0 = {arc["when"]: arc for arc in mux_arcs() if arc["pin"] == "A0"}
    for table in ("cell_rise", "cell_fall"):
        for side in ("early", "late"):
            values = [arc["sigma"][table][side][1, 2] for arc in a0.values()]
            assert len(set(values)) == 3
        delays = {when: arc["tables"][table][1, 2] for when, arc in a0.items()}
        assert min(delays.values()) < delays["!A1&!S"] < max(delays.values())


def test_mux_when_arc_under_case_analysis(mux_library, tmp_path):
    entry = judge(mux_library, MUX, tmp_path)
    assert entry["passed"], entry
    assert entry["when"] == "!A1&!S" and entry["pin"] == "A0"
    assert (entry["slew"], entry["load"]) == (SLEWS[1], LOADS[2])
    assert len(entry["rows"]) == 8 and len(entry["delays"]) == 4


@pytest.mark.parametrize("levels", [(), (("A1", 1), ("S", 0))], ids=["default_arc", "other_state"])
def test_mux_other_arc_fails(mux_library, tmp_path, monkeypatch, levels):
    # OpenSTA is run with other side inputs, the check still expects A0 when !A1&!S
    run = pocv.run_sta
    monkeypatch.setattr(pocv, "run_sta", lambda *rest, **kw: run(*rest, **dict(kw, levels=levels)))
    entry = judge(mux_library, MUX, tmp_path)
    assert not entry["passed"]
    assert not any(r["passed"] for r in entry["rows"])
    assert not any(d["passed"] for d in entry["delays"])
    assert any("so OpenSTA timed another arc" in line for line in entry["failed"])


# PLAN:LVF
@pytest.mark.parametrize("pending, excused", [("pending_lvf", True), ("pending_no_lvf", False)])
def test_cell_without_lvf(tmp_path, pending, excused):
    path = CASES / pending
    entry = judge(lvf_library(tmp_path / "a.lib", with_sigma=False), INVERTER, tmp_path,
                  lvf_expected.excused_cells(path), path)
    assert entry["passed"] is excused and entry["rows"] == []
    if excused:
        assert entry["excused"].startswith(f"no LVF, plan:lvf:{INVERTER.full_name} stands in {path} (a.lib "
                                           "carries none of the 8 LVF groups")
        assert entry["failed"] == []
    else:
        assert entry["failed"][0].startswith(f"no LVF and no plan:lvf:{INVERTER.full_name} row in {path}")
        assert "A/default: all 8 LVF groups are missing" in entry["failed"]


def test_mux_without_lvf_is_excused(tmp_path):
    path = CASES / "pending_no_lvf"
    entry = judge(write_mux(tmp_path / "a.lib", mux_arcs(sigma=False)), MUX, tmp_path,
                  lvf_expected.excused_cells(path), path)
    assert entry["passed"] and entry["excused"]


@pytest.mark.parametrize("drop", ["A0/a11s0", "S/negative/default"])
def test_part_of_the_lvf_fails(tmp_path, drop):
    arcs = mux_arcs()
    lacking = next(arc for arc in arcs if arc["key"] == drop)
    del lacking["sigma"]
    path = CASES / "pending_lvf"
    entry = judge(write_mux(tmp_path / "a.lib", arcs), MUX, tmp_path, lvf_expected.excused_cells(path), path)
    assert not entry["passed"] and "excused" not in entry and entry["rows"] == []
    assert entry["failed"][0] == (f"plan:lvf:{MUX.full_name} stands in {path}, but it excuses a cell with "
                                  "no LVF at all")
    assert any(line.startswith(drop) and "all 8 LVF groups are missing" in line for line in entry["failed"])


def test_one_table_short_fails(tmp_path):
    arcs = mux_arcs()
    del arcs[0]["sigma"]["fall_transition"]
    entry = judge(write_mux(tmp_path / "a.lib", arcs), MUX, tmp_path)
    assert not entry["passed"]
    assert entry["failed"] == [f"A0/a10s0 (when !A1&!S) ocv_sigma_fall_transition {side} is missing from the "
                               "written library" for side in ("early", "late")]


def test_cell_not_in_library(tmp_path):
    entry = judge(lvf_library(tmp_path / "a.lib"), MUX, tmp_path, {MUX.full_name})
    assert not entry["passed"] and entry["failed"] == [f"a.lib has no cell {MUX.full_name}"]


# COMMAND
def command(project, pending, vdd=LVF_POINT.vdd, temp=LVF_POINT.temp):
    return pocv_check.cmd_pocv(project, argparse.Namespace(vdd=vdd, temp=temp, cells=None), pending=pending)


def library_at(project, point, **options):
    path = library_path(project, point)
    path.parent.mkdir(parents=True, exist_ok=True)
    return lvf_library(path, **options)


def report_of(project):
    folder = project.build / "reports"
    return json.loads((folder / "pocv.json").read_text())["cells"], (folder / "pocv.md").read_text()


def test_command_times_a_written_library(sample_project, capsys):
    project, _ = sample_project
    library_at(project, LVF_POINT)
    assert command(project, CASES / "pending_no_lvf") == 0
    out = capsys.readouterr().out
    slew, load = (LVF_CASE[axis][len(LVF_CASE[axis]) // 2] for axis in ("slews", "loads"))
    assert out.startswith(f"pocv: {INVERTER.full_name} pass, A/default at {slew:g} ns and {load:g} pF\n")
    entries, text = report_of(project)
    assert entries[INVERTER.full_name]["passed"]
    assert text.count(f"| {INVERTER.full_name} | A/default |") == 8


@pytest.mark.parametrize("pending, status", [("pending_lvf", 0), ("pending_no_lvf", 1)])
def test_command_excuse(sample_project, capsys, pending, status):
    project, _ = sample_project
    library_at(project, LVF_POINT, with_sigma=False)
    assert command(project, CASES / pending) == status
    out = capsys.readouterr().out
    entries, text = report_of(project)
    if status == 0:
        assert out.startswith(f"pocv: {INVERTER.full_name} excused, no LVF, plan:lvf:")
        assert entries[INVERTER.full_name]["excused"] and f"| {INVERTER.full_name} | excused |" in text
    else:
        assert out.startswith(f"pocv: {INVERTER.full_name} MISS\n  no LVF and no plan:lvf:")
        assert f"| {INVERTER.full_name} | miss |" in text


def test_command_outside_the_sigma_span(sample_project, capsys):
    project, _ = sample_project
    point = Point(1.10, 25.0)
    library_at(project, point)
    assert command(project, CASES / "pending_lvf", point.vdd, point.temp) == 1
    assert "no LVF is written at" in capsys.readouterr().out


@pytest.mark.parametrize("keep, match", [(None, "is missing"), (0.5, "is not read")])
def test_command_without_a_library(sample_project, capsys, keep, match):
    project, _ = sample_project
    if keep is not None:
        path = library_at(project, LVF_POINT)
        text = path.read_text()
        path.write_text(text[:int(len(text) * keep)])
    assert command(project, CASES / "pending_lvf") == 1
    assert match in capsys.readouterr().out


def test_command_needs_the_pending_list(sample_project, tmp_path):
    project, _ = sample_project
    with pytest.raises(FlowError, match="pending cannot be read"):
        command(project, tmp_path / "pending")
