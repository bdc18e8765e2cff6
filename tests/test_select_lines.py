import copy
import shutil

import numpy as np
import pytest

from pavtfit import configuration, flow, mapping, path_gate, path_sta, paths
from pavtfit.deck import Point
from pavtfit.liberty import TABLES
from pavtfit.paths import PathError

from conftest import REPO, extract_cells

LIBRARY = REPO / "lib" / "library" / "pavtfit_sky130hd__tt_025C_1v80.lib"   # six cells at 1.80 V, 25 C
POINT = Point(1.80, 25.0)
SELECT_CASES = ["select12_a01", "select12_a10", "select16_a01", "select16_a10"]
# inv_1 into the most S pins inside its load axis (47 x 3.752 fF + 2 fF = 178 fF of 181.3 fF), a
# 0.01 ns input and 10 fF at x0
LONG_CASES = ["select47_a01", "select47_a10"]

FANOUT = """module top(in, a0, a1, x0, x1);
  input in;
  input a0;
  input a1;
  output x0;
  output x1;
  wire sel;
  sky130_fd_sc_hd__inv_1 sel_gate (
    .A(in),
    .Y(sel)
  );
  sky130_fd_sc_hd__mux2_1 m0 (
    .A0(a0),
    .A1(a1),
    .S(sel),
    .X(x0)
  );
  sky130_fd_sc_hd__mux2_1 m1 (
    .A0(a0),
    .A1(a1),
    .S(sel),
    .X(x1)
  );
endmodule
"""
SETTING = {"design": "top", "input": "in", "output": "x0", "input_transition_ns": 0.1, "load_pf": 0.005,
           "wire_ff": 2.0, "vector": {"a0": 0, "a1": 1}}


def fanout(text=FANOUT):
    return mapping.parse_netlist(text, "fanout.v")


# TRACE
def test_fanout_is_one_stage_a_net_with_branches():
    stages = paths.trace(fanout(), SETTING)
    assert [(s.instance, s.pin) for s in stages] == [("sel_gate", "A"), ("m0", "S")]
    assert stages[1].when == "!A0&A1" and not stages[1].inverting
    inverted = paths.trace(fanout(), dict(SETTING, vector={"a0": 1, "a1": 0}))
    assert inverted[1].when == "A0&!A1" and inverted[1].inverting


def test_branch_that_feeds_another_instance_fails():
    text = FANOUT.replace(".X(x1)", ".X(w1)").replace("endmodule", """  sky130_fd_sc_hd__inv_1 x1_gate (
    .A(w1),
    .Y(x1)
  );
endmodule""")
    with pytest.raises(PathError, match="m1 is off the path and drives w1, which loads 1 pins"):
        paths.trace(fanout(text), SETTING)


def test_branch_on_a_net_that_is_neither_held_nor_on_the_path_fails():
    text = FANOUT.replace("    .A0(a0),\n    .A1(a1),\n    .S(sel),\n    .X(x1)",
                          "    .A0(loose),\n    .A1(a1),\n    .S(sel),\n    .X(x1)")
    with pytest.raises(PathError, match="m1 is off the path and its A0 is on loose"):
        paths.trace(fanout(text), SETTING)


def test_two_routes_to_the_output_fail():
    # both muxes drive x0, which driven_nets refuses, so the second route goes through A0 of one mux
    text = FANOUT.replace("    .A0(a0),\n    .A1(a1),\n    .S(sel),\n    .X(x1)",
                          "    .A0(sel),\n    .A1(a1),\n    .S(sel),\n    .X(x1)")
    text = text.replace("    .A0(a0),\n    .A1(a1),\n    .S(sel),\n    .X(x0)",
                        "    .A0(x1),\n    .A1(a1),\n    .S(sel),\n    .X(x0)")
    with pytest.raises(PathError, match="routes lead from in to x0, so the path is not one chain"):
        paths.trace(fanout(text), SETTING)


def test_branch_driving_the_path_output_fails():
    text = FANOUT.replace(".X(x1)", ".X(x0)")
    with pytest.raises(PathError, match="net x0 has more than one driver"):
        paths.trace(fanout(text), SETTING)


def test_branch_cells_are_cells_of_the_case():
    text = FANOUT.replace("sky130_fd_sc_hd__mux2_1 m1", "sky130_fd_sc_hd__a21oi_1 m1").replace(
        "    .A0(a0),\n    .A1(a1),\n    .S(sel),\n    .X(x1)", "    .A1(a0),\n    .A2(a1),\n    .B1(sel),\n    .Y(x1)")
    netlist = fanout(text)
    paths.trace(netlist, SETTING)
    assert paths.cells_on(netlist) == ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_1",
                                       "sky130_fd_sc_hd__mux2_1"]


def test_path_through_two_inputs_of_one_instance_fails():
    text = FANOUT.replace("    .A0(a0),\n    .A1(a1),\n    .S(sel),\n    .X(x0)",
                          "    .A0(sel),\n    .A1(a1),\n    .S(sel),\n    .X(x0)")
    with pytest.raises(PathError, match="2 routes lead from in to x0"):
        paths.trace(fanout(text), SETTING)


# CASES
@pytest.mark.parametrize("old, new, match", [
    ('design = "select_line12"', 'design = "select-line"', "path.design is 'select-line', not a module name"),
    ('design = "select_line12"', "design = 12", "path.design is 12"),
])
def test_garbled_design_name_fails(tmp_path, old, new, match):
    path = tmp_path / "select12_a01.toml"
    path.write_text((paths.DESIGNS_DIR / "select12_a01.toml").read_text().replace(old, new))
    with pytest.raises(PathError, match=match):
        paths.read_vector(path)


def test_case_without_design_times_its_own_name(tmp_path):
    path = tmp_path / "path_chain.toml"
    path.write_text((paths.DESIGNS_DIR / "path_chain.toml").read_text())
    assert paths.read_vector(path)["design"] == "path_chain"


@pytest.mark.parametrize("cases, match", [
    ([], "paths.cases is"), (["select-line"], "paths.cases is"), ("path_chain", "paths.cases is"),
])
def test_garbled_case_list_fails(config, tmp_path, cases, match):
    local = copy.deepcopy(config)
    local["paths"] = {"cases": cases}
    with pytest.raises(flow.FlowError, match=match):
        configuration.check(local, tmp_path / "pavtfit.toml")


def test_case_named_twice_fails(config):
    with pytest.raises(PathError, match="names a case twice"):
        paths.cases({"paths": {"cases": ["path_chain", "path_chain"]}})


def test_ci_sample_times_the_chain_alone(config):
    assert paths.cases(configuration.for_sample(copy.deepcopy(config), "ci")) == ["path_chain"]
    assert paths.cases(config) == ["path_chain"] + SELECT_CASES + LONG_CASES


def test_missing_case_file_fails(config, tmp_path):
    with pytest.raises(PathError, match="nokit_case.toml is missing"):
        paths.case_files("nokit_case", tmp_path)


# MAPPING
@pytest.mark.parametrize("count", [12, 16, 47])
def test_select_line_maps_to_the_cells_of_its_spef(count, tmp_path):
    design = paths.files(name=f"select_line{count}")
    netlist, _ = mapping.map_design(LIBRARY, design["verilog"], f"select_line{count}", tmp_path)
    cells = sorted(i.cell for i in netlist.instances)
    assert cells == ["sky130_fd_sc_hd__inv_1"] + ["sky130_fd_sc_hd__mux2_1"] * count
    for case, inverting in ((f"select{count}_a01", False), (f"select{count}_a10", True)):
        setting, stages, caps = paths.load_design(netlist, case=case)
        assert paths.spef(netlist, setting["wire_ff"]) == design["spef"].read_text()
        assert [(s.cell.name, s.pin, s.inverting) for s in stages] == [("inv_1", "A", True),
                                                                      ("mux2_1", "S", inverting)]
        assert caps == {net: 2.0 for net in ["sel"] + [f"x{k}" for k in range(count)]}


def test_library_without_mux2_1_cannot_map_the_select_line(tmp_path):
    ci_library = REPO / "lib" / "pavtfit_sky130hd__tt_n22C_1v45.lib"
    design = paths.files(name="select_line12")
    with pytest.raises(mapping.MappingError):
        mapping.map_design(ci_library, design["verilog"], "select_line12", tmp_path)


# WHEN ARCS OF S
def test_s_of_mux2_1_is_written_with_a_when_arc_for_each_sense():
    cell = flow.find_cell("mux2_1")
    blank = {table: np.zeros((1, 1)) for table in TABLES}
    tables = {flow.arc_key(arc, state): blank for arc in cell.arcs for state in arc.states}
    written = [(a["pin"], a["sense"], a["when"], a["key"]) for a in flow.arc_tables(cell, tables) if a["pin"] == "S"]
    assert written == [("S", "positive_unate", "!A0&A1", "S/a00a11"), ("S", "negative_unate", "A0&!A1", "S/a01a10"),
                       ("S", "positive_unate", None, "S/positive/default"),
                       ("S", "negative_unate", None, "S/negative/default")]
    inverter = flow.find_cell("inv_1")
    assert [a["when"] for a in flow.arc_tables(inverter, {"A/none": blank})] == [None]


@pytest.mark.parametrize("case, when", [("select12_a01", "!A0&A1"), ("select12_a10", "A0&!A1")])
def test_sdf_of_either_select_line_reads_back_its_own_arc(tmp_path, case, when):
    design = paths.files(name="select_line12")
    netlist, mapped = mapping.map_design(LIBRARY, design["verilog"], "select_line12", tmp_path)
    setting, stages, caps = paths.load_design(netlist, case=case)
    text = path_sta.run_sta(LIBRARY, mapped, "select_line12", design["spef"], tmp_path / "s.sdf", setting, sorted(caps))
    timed = path_sta.timing(path_sta.parse(text), stages, setting)
    path_gate.check_sdf(timed)
    assert timed["rise"]["stages"][1]["when"] == when
    assert f"COND {when}" in (tmp_path / "s.sdf").read_text()


# GATE
def case_entry(case, error, edge="rise"):
    row = {"case": case, "point": "tt_025C_1v80", "edge": edge, "error_pct": error,
           "opensta_ns": 1.0 + error / 100, "ngspice_ns": 1.0}
    return dict(path_gate.verdict([row]), case=case)


def test_point_fails_when_one_case_misses_in_either_order():
    good, bad = case_entry("path_chain", 3.0), case_entry("select12_a01", -10.64)
    for order in ([good, bad], [bad, good]):
        found = path_gate.point_verdict({entry["case"]: entry for entry in order})
        assert not found["passed"]
        assert found["worst"]["case"] == "select12_a01"
        assert found["failed"] == ["select12_a01 tt_025C_1v80 rise: OpenSTA 0.8936 ns, ngspice 1.0000 ns, "
                                   "-10.64% (bound 10%)"]
    assert path_gate.point_verdict({"path_chain": good})["passed"]
    with pytest.raises(PathError, match="no case was timed"):
        path_gate.point_verdict({})


@pytest.fixture(scope="module")
def select_cells(tmp_path_factory):
    return extract_cells(tmp_path_factory.mktemp("extract_select"),
                         ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__mux2_1"])


@pytest.mark.parametrize("names", [SELECT_CASES, LONG_CASES])
def test_select_lines_against_ngspice_on_the_committed_library(select_cells, config, monkeypatch, names):
    project = flow.Project(copy.deepcopy(config), root=select_cells)
    library = flow.library_path(project, POINT)
    library.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(LIBRARY, library)
    monkeypatch.setattr(project, "model", lambda cell: ({}, "0" * 64))
    rows, entries = path_gate.gate(project, [POINT], names=names)
    assert len(rows) == 2 * len(names)
    misses = [f"{r['case']} {r['edge']} {r.get('error_pct')} {r.get('failed') or ''}" for r in rows
              if r["error_pct"] is None or abs(r["error_pct"]) > path_gate.BOUND_PCT]
    assert not misses, misses
    assert entries[POINT.tag]["passed"]
