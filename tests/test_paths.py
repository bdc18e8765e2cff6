import copy
import json
import shutil

import pytest

from pavtfit import configuration, flow, mapping, path_gate, path_sigma, path_spice, path_sta, paths
from pavtfit.deck import Point
from pavtfit.mapping import MappingError
from pavtfit.paths import PathError

from conftest import CASES, REPO, extract_cells
from test_rings import bilinear, pin_capacitance, timing

LIBRARY = REPO / "lib" / "library" / "pavtfit_sky130hd__tt_025C_1v80.lib"   # six cells at 1.80 V, 25 C
CI_LIBRARY = REPO / "lib" / "pavtfit_sky130hd__tt_n22C_1v45.lib"            # inv_1, nor2_1 and a21oi_1
POINT = Point(1.80, 25.0)
DESIGN = paths.files()


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mapped")
    netlist, path = mapping.map_design(LIBRARY, DESIGN["verilog"], paths.DESIGN, folder)
    return netlist, path


@pytest.fixture(scope="module")
def timed(mapped, tmp_path_factory):
    netlist, path = mapped
    setting, stages, caps = paths.load_design(netlist)
    folder = tmp_path_factory.mktemp("sta")
    text = path_sta.run_sta(LIBRARY, path, paths.DESIGN, DESIGN["spef"], folder / "path.sdf", setting, sorted(caps))
    found = path_sta.parse(text)
    path_sta.check_wires(found, caps)
    return setting, stages, caps, found, path_sta.timing(found, stages, setting)


# MAPPING
def test_design_maps_to_the_chain_of_the_spef(mapped):
    netlist, _ = mapped
    assert sorted({i.cell for i in netlist.instances}) == ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_1"]
    setting, stages, caps = paths.load_design(netlist)
    assert paths.spef(netlist, setting["wire_ff"]) == DESIGN["spef"].read_text()
    assert [s.cell.name for s in stages] == ["a21oi_1", "inv_1", "a21oi_1", "a21oi_1", "inv_1", "inv_1", "inv_1"]
    assert caps == {net: setting["wire_ff"] for net in ["n1", "n2", "n3", "n4", "n5", "n6", "out"]}


def test_vector_puts_a_state_other_than_the_slowest_on_the_path(mapped):
    _, stages, _ = paths.load_design(mapped[0])
    assert stages[0].pin == "B1" and stages[0].when == "!A1&!A2"


def test_ci_library_maps(tmp_path):
    netlist, _ = mapping.map_design(CI_LIBRARY, DESIGN["verilog"], paths.DESIGN, tmp_path)
    assert sorted({i.cell for i in netlist.instances}) == ["sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__inv_1"]


def without_cell(library, name, path):
    """The library with one cell group cut out."""
    text = library.read_text()
    start = text.index(f'  cell ("sky130_fd_sc_hd__{name}")')
    depth, end = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
        end += 1
    path.write_text(text[:start] + text[end + 2:])
    return path


def test_two_class_library_refusal_is_named(tmp_path):
    # abc refuses a library of inv_1 and a21oi_1 alone, which is why nor2_1 is in the CI sample
    two = without_cell(CI_LIBRARY, "nor2_1", tmp_path / "two.lib")
    with pytest.raises(MappingError, match="fewer than three cell classes, and this one has 2"):
        mapping.map_design(two, DESIGN["verilog"], paths.DESIGN, tmp_path)


def test_generic_gate_fails_the_mapping_check(tmp_path):
    with pytest.raises(MappingError, match=r"generic gates \$_DFF_P_"):
        mapping.map_design(LIBRARY, CASES / "path_with_flop.v", "path_with_flop", tmp_path)


MAPPED = """module top(in, out);
  input in;
  wire in;
  output out;
  wire out;
  wire n1;
  sky130_fd_sc_hd__inv_1 n1_gate (
    .A(in),
    .Y(n1)
  );
  sky130_fd_sc_hd__inv_1 out_gate (
    .A(n1),
    .Y(out)
  );
endmodule
"""
CELLS = {"sky130_fd_sc_hd__inv_1"}


@pytest.mark.parametrize("change, match", [
    (lambda t: t.replace("sky130_fd_sc_hd__inv_1 out_gate", "\\$_NOT_ out_gate"), "generic gates"),
    (lambda t: t.replace("sky130_fd_sc_hd__inv_1 out_gate", "sky130_fd_sc_hd__inv_4 out_gate"), "does not hold"),
    (lambda t: t.replace("  wire n1;\n", "  wire n1;\n  assign n1 = in;\n"), "assign"),
    (lambda t: t.replace(".A(n1)", ".A(1'h0)"), "tied to a constant"),
])
def test_mapped_netlist_outside_the_library_fails(change, match):
    with pytest.raises(MappingError, match=match):
        mapping.check_mapped(mapping.parse_netlist(change(MAPPED), "mapped.v"), CELLS, "test.lib")


def test_mapped_netlist_inside_the_library_passes():
    netlist = mapping.check_mapped(mapping.parse_netlist(MAPPED, "mapped.v"), CELLS, "test.lib")
    assert [i.name for i in netlist.instances] == ["n1_gate", "out_gate"]


@pytest.mark.parametrize("text, match", [
    (MAPPED.replace(".Y(n1)\n  );", ".Y(n1)\n  ;"), "cannot be read|cannot read"),
    (MAPPED + MAPPED.replace("module top", "module other"), "2 modules"),
    ("", "0 modules"),
])
def test_garbled_mapped_netlist_fails(text, match):
    with pytest.raises(MappingError, match=match):
        mapping.parse_netlist(text, "mapped.v")


def test_missing_library_or_design_fails(tmp_path):
    with pytest.raises(MappingError, match="nokit.lib is missing"):
        mapping.map_design(tmp_path / "nokit.lib", DESIGN["verilog"], paths.DESIGN, tmp_path)
    with pytest.raises(MappingError, match="missing"):
        mapping.map_design(LIBRARY, tmp_path / "nokit.v", paths.DESIGN, tmp_path)


# VECTOR AND PATH
@pytest.mark.parametrize("old, new, match", [
    ("b2 = 1", "b2 = 2", "vector.b2 is 2"),
    ("load_pf = 0.01", "load_pf = -0.01", "not a positive number"),
    ("load_pf = 0.01", "load_ff = 10", "unknown key path.load_ff"),
    ("[vector]", "[levels]", "unknown section"),
    ("input = \"in\"", "input = \"a1\"", "own input"),
])
def test_garbled_vector_fails(tmp_path, old, new, match):
    path = tmp_path / "path_chain.toml"
    path.write_text(DESIGN["vector"].read_text().replace(old, new))
    with pytest.raises(PathError, match=match):
        paths.read_vector(path)


def test_vector_that_does_not_sensitize_the_path_fails(mapped):
    setting = paths.read_vector(DESIGN["vector"])
    held = dict(setting, vector=dict(setting["vector"], b1=1))
    with pytest.raises(PathError, match="n3_gate: .* has no arc from A1 with A2 = 1, B1 = 1"):
        paths.trace(mapped[0], held)
    loose = dict(setting, vector={k: v for k, v in setting["vector"].items() if k != "c2"})
    with pytest.raises(PathError, match="no level for input c2"):
        paths.trace(mapped[0], loose)


def test_spef_of_another_mapping_fails(mapped, tmp_path):
    netlist = copy.deepcopy(mapped[0])
    netlist.instances[1].name = "other_gate"
    with pytest.raises(PathError, match="not the SPEF of the netlist mapped here"):
        paths.load_design(netlist)


# OPENSTA
def test_when_arc_stage_delay_is_its_table_value(timed):
    # s1 is B1 with A1 A2 = 00, so its delay is that when arc's table at the input ramp and its
    # load, and the default arc (the slowest state) gives another value
    setting, stages, caps, found, result = timed
    first, second = stages[0], stages[1]
    cell = first.cell.full_name
    for edge in ("rise", "fall"):
        stage_out = paths.net_edges(stages, result[edge]["input_edge"])[first.output]
        row = result[edge]["stages"][0]
        load = pin_capacitance(LIBRARY, second.cell.full_name, second.pin)[stage_out] + caps[first.output] * 1e-3
        slew = setting["input_transition_ns"]
        conditioned = bilinear(timing(LIBRARY, cell, "B1", "!A1&!A2")[f"cell_{stage_out}"], slew, load)
        default = bilinear(timing(LIBRARY, cell, "B1", None)[f"cell_{stage_out}"], slew, load)
        assert row["when"] == "!A1&!A2"
        assert row["delay_ns"] == pytest.approx(conditioned, abs=2e-6)
        # the falling output's states lie 1.3% apart here, still far outside the printed digits
        assert abs(default - conditioned) > 100 * 2e-6
        if stage_out == "rise":
            assert abs(default - conditioned) > 0.2 * conditioned


@pytest.mark.xfail(strict=True, reason="OpenSTA 3.1.0 takes the slew after a when arc from the default arc "
                                       "(the slowest state), not from the arc whose condition holds")
def test_when_arc_stage_slew_is_its_table_value(timed):
    # the slew that s1 hands to s2 should be the !A1&!A2 arc's transition at s1's slew and load
    setting, stages, caps, found, result = timed
    first, second = stages[0], stages[1]
    for edge in ("rise", "fall"):
        stage_out = paths.net_edges(stages, result[edge]["input_edge"])[first.output]
        row = result[edge]["stages"][0]
        load = pin_capacitance(LIBRARY, second.cell.full_name, second.pin)[stage_out] + caps[first.output] * 1e-3
        table = timing(LIBRARY, first.cell.full_name, "B1", "!A1&!A2")[f"{stage_out}_transition"]
        assert row["slew_ns"] == pytest.approx(bilinear(table, setting["input_transition_ns"], load), abs=2e-6)


def hand_delay(stages, setting, caps, edge_at_input):
    """The path delay from the tables: each stage's delay from the arc that its side levels select,
    at the slew it is driven with and the pin and wire load it drives.

    OpenSTA 3.1.0 takes a when arc's output slew from the default arc, so the slews here come from
    the default arc too.
    """
    total, slew, edge = 0.0, setting["input_transition_ns"], edge_at_input
    for k, stage in enumerate(stages):
        edge = paths.FLIP[edge] if stage.inverting else edge
        if k + 1 < len(stages):
            following = stages[k + 1]
            load = pin_capacitance(LIBRARY, following.cell.full_name, following.pin)[edge]
        else:
            load = setting["load_pf"]
        load += caps[stage.output] * 1e-3
        delays = timing(LIBRARY, stage.cell.full_name, stage.pin, stage.when)
        slews = timing(LIBRARY, stage.cell.full_name, stage.pin, None)
        total += bilinear(delays[f"cell_{edge}"], slew, load)
        slew = bilinear(slews[f"{edge}_transition"], slew, load)
    return total, edge


def test_path_delay_is_the_hand_sum_of_stage_delays(timed):
    setting, stages, caps, _, result = timed
    for input_edge in ("rise", "fall"):
        total, out_edge = hand_delay(stages, setting, caps, input_edge)
        assert result[out_edge]["delay_ns"] == pytest.approx(total, rel=2e-5)
        assert sum(r["delay_ns"] for r in result[out_edge]["stages"]) == pytest.approx(total, rel=2e-5)
    # a swapped edge or a factor of 2 lands far from the hand sum
    assert abs(result["rise"]["delay_ns"] - result["fall"]["delay_ns"]) > 0.05 * result["fall"]["delay_ns"]


def test_sdf_is_written_and_read_back(timed):
    # the default arc is written after its when arcs, so the SDF keeps s1 and s4 on their when arcs
    result = timed[4]
    for edge in ("rise", "fall"):
        assert result[edge]["sdf_ns"] == pytest.approx(result[edge]["delay_ns"], rel=1e-5)


@pytest.mark.parametrize("sdf_ns, passed", [(0.5, True), (0.50005, True), (0.500051, False),
                                            (0.499949, False), (float("nan"), False)])
def test_sdf_read_back_just_past_the_limit(sdf_ns, passed):
    timed = {"rise": {"delay_ns": 0.5, "sdf_ns": sdf_ns}, "fall": {"delay_ns": 0.4, "sdf_ns": 0.4}}
    if passed:
        path_gate.check_sdf(timed)
    else:
        with pytest.raises(PathError, match="the SDF read back gives"):
            path_gate.check_sdf(timed)


def sta_output(pocv=False):
    lines = [f"wire {net} 1.000000e-15" for net in ("n1", "out")]
    labels = ["q0", "q1"] if pocv else ["q0"]
    for label in labels:
        for kind in ("max", "min"):
            for edge in ("rise", "fall"):
                lines += [f"point {label} {kind} {edge} in 0.1 0 0", f"point {label} {kind} {edge} n1_gate/Y 0.05 0.1 0.1",
                          f"point {label} {kind} {edge} out_gate/Y 0.05 0.1 0.2", f"point {label} {kind} {edge} out 0.05 0 0.2",
                          f"arrival {label} {kind} {edge} 0.2"]
    lines += ["arrival sdf max rise 0.2", "arrival sdf max fall 0.2"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change, match", [
    (lambda t: t + "Warning: path_chain.spef line 3, unknown net\n", "is not read"),
    (lambda t: t.replace("arrival sdf max fall 0.2\n", ""), "no arrival of sdf max fall"),
    (lambda t: t.replace("arrival q0 max rise 0.2", "arrival q0 max rise nan"), "no number"),
    (lambda t: t + "arrival q0 max rise 0.2\n", "repeats"),
    (lambda t: t + "arrival q1 max rise 0.3\n", "not asked for"),
    (lambda t: "", "no arrival"),
])
def test_garbled_sta_output_fails(change, match):
    with pytest.raises(PathError, match=match):
        path_sta.parse(change(sta_output()))


def test_wire_that_differs_from_the_spef_fails():
    found = path_sta.parse(sta_output().replace("wire n1 1.000000e-15", "wire n1 1.100000e-15"))
    with pytest.raises(PathError, match="n1 carries 1.1 fF"):
        path_sta.check_wires(found, {"n1": 1.0, "out": 1.0})
    # just past the bound of 1e-4 on either side fails, just inside passes
    for text, fails in (("1.000110e-15", True), ("9.998900e-16", True), ("1.000090e-15", False),
                        ("9.999600e-16", False)):
        found = path_sta.parse(sta_output().replace("wire n1 1.000000e-15", f"wire n1 {text}"))
        if fails:
            with pytest.raises(PathError, match="n1 carries"):
                path_sta.check_wires(found, {"n1": 1.0, "out": 1.0})
        else:
            path_sta.check_wires(found, {"n1": 1.0, "out": 1.0})
    with pytest.raises(PathError, match="the SPEF"):
        path_sta.check_wires(path_sta.parse(sta_output()), {"n1": 1.0, "out": 1.0, "n2": 1.0})


def test_missing_spef_sdf_library_or_netlist_fails(mapped, tmp_path):
    netlist, path = mapped
    setting, _, caps = paths.load_design(netlist)
    wires = sorted(caps)
    with pytest.raises(PathError, match="nokit.spef is missing"):
        path_sta.run_sta(LIBRARY, path, paths.DESIGN, tmp_path / "nokit.spef", tmp_path / "p.sdf", setting, wires)
    with pytest.raises(PathError, match="nokit.lib is missing"):
        path_sta.run_sta(tmp_path / "nokit.lib", path, paths.DESIGN, DESIGN["spef"], tmp_path / "p.sdf", setting, wires)
    with pytest.raises(PathError, match="nokit.v is missing"):
        path_sta.run_sta(LIBRARY, tmp_path / "nokit.v", paths.DESIGN, DESIGN["spef"], tmp_path / "p.sdf", setting, wires)
    with pytest.raises(PathError, match="sta exited|was not written"):
        path_sta.run_sta(LIBRARY, path, paths.DESIGN, DESIGN["spef"], tmp_path / "no" / "p.sdf", setting, wires)
    folder = tmp_path / "design"
    shutil.copytree(paths.DESIGNS_DIR, folder)
    (folder / "path_chain.spef").unlink()
    with pytest.raises(PathError, match="path_chain.spef is missing"):
        paths.load_design(netlist, folder)


def test_missing_library_of_a_point_fails(tmp_path, config):
    project = flow.Project(config, root=tmp_path)
    with pytest.raises(PathError, match="is missing: run pavtfit predict --vdd 1.8 --temp 25"):
        path_gate.time_point(project, POINT, tmp_path / "paths")


# NGSPICE
def inverter_path():
    netlist = mapping.parse_netlist(MAPPED, "mapped.v")
    setting = {"input": "in", "output": "out", "input_transition_ns": 0.1, "load_pf": 0.01, "wire_ff": 1.0,
               "vector": {}}
    return netlist, setting, paths.trace(netlist, setting)


def synthetic_deck(stages, setting, config, header, out_source):
    measures = "\n".join(path_spice.measure_lines(stages, setting, 1.8, header, config["simulation"]))
    return (f"* synthetic path\nvin in 0 pwl({path_spice.pwl(setting, 1.8, header, config['simulation'])})\n"
            f"vn1 n1 0 0\n{out_source}\nr0 out 0 1k\n.control\ntran 0.01n 200.2n 0 0.5n\n{measures}\n.endc\n.end\n")


def test_path_delay_of_a_known_waveform(simulate, config):
    # out follows in 0.3 ns later: two inversions, so it rises with the first edge and falls with the second
    netlist, setting, stages = inverter_path()
    header = flow.kit.read_header(config["kit"], config["header_corner"])
    cross = path_spice.input_cross_ns(0.1, 0.1, header, True)
    ramp = path_spice.ramp_ns(0.1, header)
    start = cross + 0.3 - ramp / 2
    second = 100.1 + 0.3 + path_spice.input_cross_ns(0, 0.1, header, False) - ramp / 2
    source = (f"vout out 0 pwl(0 0 {start:.6f}n 0 {start + ramp:.6f}n 1.8 "
              f"{second:.6f}n 1.8 {second + ramp:.6f}n 0)")
    deck = synthetic_deck(stages, setting, config, header, source)
    record = simulate(deck.replace("vn1 n1 0 0", "vn1 n1 0 pwl(0 1.8 0.2n 1.8 0.4n 0 100.2n 0 100.4n 1.8)"))
    measured = path_spice.measured_delays(record, stages, setting, 1.8)
    assert measured["rise"]["delay_ns"] == pytest.approx(0.3, abs=1e-5)
    assert measured["fall"]["delay_ns"] == pytest.approx(0.3, abs=1e-5)


def test_output_that_never_switches_fails(simulate, config):
    netlist, setting, stages = inverter_path()
    header = flow.kit.read_header(config["kit"], config["header_corner"])
    record = simulate(synthetic_deck(stages, setting, config, header, "vout out 0 0"))
    with pytest.raises(PathError, match="no crossing|no delay"):
        path_spice.measured_delays(record, stages, setting, 1.8)
    with pytest.raises(PathError, match="no ngspice run stored"):
        path_spice.measured_delays(None, stages, setting, 1.8)


def test_output_off_its_rail_before_the_next_edge_fails():
    netlist, setting, stages = inverter_path()
    values = {"d1_n1": 1e-10, "d1_out": 2e-10, "end1": 1.5, "d2_n1": 1e-10, "d2_out": 2e-10, "end2": 0.0}
    with pytest.raises(PathError, match="not within 2% of 1.8 V"):
        path_spice.measured_delays({"ok": True, "values": values}, stages, setting, 1.8)
    values["end1"] = 1.79
    assert path_spice.measured_delays({"ok": True, "values": values}, stages, setting, 1.8)["rise"]["delay_ns"] == \
        pytest.approx(0.2)


# GATE
def row(error, edge="rise", point="tt_025C_1v80"):
    if error is None:
        return {"point": point, "edge": edge, "error_pct": None, "failed": "ngspice: no crossing"}
    return {"point": point, "edge": edge, "error_pct": error, "opensta_ns": 1.0 + error / 100, "ngspice_ns": 1.0}


@pytest.mark.parametrize("error, passed", [(9.99, True), (10.01, False), (-9.99, True), (-10.01, False)])
def test_bound(error, passed):
    assert path_gate.verdict([row(error)])["passed"] is passed


def test_worst_path_in_either_order():
    small, large = row(3.0, "rise"), row(-8.0, "fall")
    for rows in ([small, large], [large, small]):
        assert path_gate.verdict(rows)["worst"] is large


def test_path_without_delay_fails():
    result = path_gate.verdict([row(1.0), row(None, "fall")])
    assert not result["passed"] and "no crossing" in result["failed"][0]
    with pytest.raises(PathError, match="no path was judged"):
        path_gate.verdict([])
    with pytest.raises(PathError, match="cannot be judged"):
        path_gate.path_error(float("nan"), 1.0)


def test_path_miss_leaves_its_cells_out_at_that_point(tmp_path, config):
    project = flow.Project(config, root=tmp_path)
    cell, inverter = project.cells(["a21oi_1", "inv_1"])
    (tmp_path / "build" / "reports").mkdir(parents=True)
    entry = {"case": "path_chain", "passed": False, "failed": ["path_chain tt_025C_1v80 rise: +12.00%"],
             "cells": [cell.full_name], "model_sha256": {cell.full_name: "abc"}}
    passed = {"case": "select12_a01", "passed": True, "failed": [], "cells": [inverter.full_name],
              "model_sha256": {inverter.full_name: "abc"}}
    report = {"points": {"tt_025C_1v80": {"passed": False, "cases": {"path_chain": entry, "select12_a01": passed}}}}
    (tmp_path / "build" / "reports" / "paths.json").write_text(json.dumps(report))
    assert "+12.00%" in path_gate.path_miss(project, cell, "abc", POINT)
    assert path_gate.path_miss(project, inverter, "abc", POINT) is None
    assert path_gate.path_miss(project, cell, "other", POINT) is None
    assert path_gate.path_miss(project, cell, "abc", Point(1.8, 100.0)) is None
    assert path_gate.path_miss(project, project.cells(["inv_4"])[0], "abc", POINT) is None


@pytest.fixture(scope="module")
def two_cells(tmp_path_factory):
    return extract_cells(tmp_path_factory.mktemp("extract_paths"),
                         ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a21oi_1"])


def test_real_path_against_opensta(two_cells, config, monkeypatch):
    # the path in ngspice on the extracted netlists, against OpenSTA on the committed library that
    # predict wrote at 1.80 V and 25 C
    project = flow.Project(copy.deepcopy(config), root=two_cells)
    library = flow.library_path(project, POINT)
    library.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(LIBRARY, library)
    monkeypatch.setattr(project, "model", lambda cell: ({}, "0" * 64))
    rows, entries = path_gate.gate(project, [POINT], names=["path_chain"])
    assert [r["edge"] for r in rows] == ["rise", "fall"]
    for found in rows:
        assert found["error_pct"] is not None, found.get("failed")
        assert abs(found["error_pct"]) <= path_gate.BOUND_PCT, found
    assert entries[POINT.tag]["passed"]
    assert entries[POINT.tag]["cases"]["path_chain"]["cells"] == ["sky130_fd_sc_hd__a21oi_1",
                                                                   "sky130_fd_sc_hd__inv_1"]


# PATH SIGMA
def test_timed_part_is_the_last_stages_with_lvf(mapped):
    _, stages, _ = paths.load_design(mapped[0])
    inv, aoi = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a21oi_1"
    assert path_sigma.timed_part(stages, {inv, aoi}) == 0
    assert path_sigma.timed_part(stages, {inv}) == 4
    with pytest.raises(PathError, match="carries no LVF"):
        path_sigma.timed_part(stages, {aoi})


@pytest.mark.parametrize("opensta, ngspice, is_listed", [
    (11.6, 10.0, True), (11.4, 10.0, False), (8.4, 10.0, True), (8.6, 10.0, False),
    (3.01, 2.0, True), (2.99, 2.0, False), (1.01, 2.0, False), (0.99, 2.0, True),
])
def test_listed_past_15_percent_or_1_ps(opensta, ngspice, is_listed):
    assert path_sigma.listed(opensta, ngspice) is is_listed


def test_pocv_sigma_of_the_part_after_a_pin():
    text = sta_output(pocv=True)
    for kind, sign in (("max", 1), ("min", -1)):
        for edge in ("rise", "fall"):
            text = text.replace(f"point q1 {kind} {edge} n1_gate/Y 0.05 0.1 0.1",
                                f"point q1 {kind} {edge} n1_gate/Y 0.05 0.1 {0.1 + sign * 0.003}")
            text = text.replace(f"arrival q1 {kind} {edge} 0.2", f"arrival q1 {kind} {edge} {0.2 + sign * 0.005}")
    found = path_sta.parse(text, pocv=True)
    whole = path_sta.pocv_sigma(found, "rise")
    part = path_sta.pocv_sigma(found, "rise", "n1_gate/Y")
    assert whole["late"] == pytest.approx(0.005) and whole["early"] == pytest.approx(0.005)
    assert part["late"] == pytest.approx(0.004) and part["early"] == pytest.approx(0.004)
    with pytest.raises(PathError, match="does not pass"):
        path_sta.pocv_sigma(found, "rise", "nokit/Y")


def test_study_with_no_point_in_the_span_fails(config, tmp_path):
    local = copy.deepcopy(config)
    local["ci"] = dict(local["ci"], corners=[[1.8, 25.0]])
    project = flow.Project(configuration.for_sample(local, "ci"), root=tmp_path)
    with pytest.raises(PathError, match="no point of the ci sample lies inside the sigma span"):
        path_sigma.cmd_path_sigma(project, type("Args", (), {"sample": "ci"})())


def test_earlier_miss_is_kept_while_its_cells_are_out():
    before = {"passed": False, "failed": ["tt_025C_1v80 rise: +12.00%"], "cells": ["sky130_fd_sc_hd__a21oi_1"],
              "model_sha256": {"sky130_fd_sc_hd__a21oi_1": "abc"}, "worst": None, "path": "a21oi_1 B1 (00)"}
    entry = {"passed": False, "failed": ["OpenSTA: abc refuses"], "worst": None, "cells": []}
    path_gate.carried(entry, before)
    assert entry["carried"] and entry["failed"] == before["failed"] and entry["cells"] == before["cells"]
    passed = {"passed": True, "failed": [], "worst": None, "cells": []}
    path_gate.carried(passed, before | {"passed": True})
    assert "carried" not in passed


def test_point_needs_both_coordinates(config, tmp_path):
    project = flow.Project(config, root=tmp_path)
    args = type("Args", (), {"vdd": 1.8, "temp": None, "sample": "ci", "sigma": False})()
    with pytest.raises(PathError, match="--vdd and --temp go together"):
        path_gate.cmd_paths(project, args)
