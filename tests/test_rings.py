import argparse
import copy
import functools
import json
import re
import shutil

import numpy as np
import pytest

from pavtfit import configuration, flow, liberty, ring_gate, ring_spice, ring_sta, rings
from pavtfit.deck import Point
from pavtfit.predict import cmd_predict
from pavtfit.rings import RINGS, Ring, RingError
from pavtfit.flow import FlowError

from conftest import REPO, judged_model

LIBRARY = REPO / "lib" / "library" / "pavtfit_sky130hd__tt_025C_1v80.lib"   # predicted at 1.80 V, 25 C
POINT = Point(1.80, 25.0)
FLIP = {"rise": "fall", "fall": "rise"}
SETTING = {"stages": 11, "wire_ff": 1.0, "settle_cycles": 3, "cycles": 5, "slew_iterations": 3}


# HAND CALCULATION
def bilinear(table, slew, load):
    """OpenSTA's lookup: bilinear inside the axes, linear from the end intervals outside them."""
    x, y, v = table["index_1"], table["index_2"], table["values"]
    i = int(np.clip(np.searchsorted(x, slew) - 1, 0, len(x) - 2))
    j = int(np.clip(np.searchsorted(y, load) - 1, 0, len(y) - 2))
    tx = (slew - x[i]) / (x[i + 1] - x[i])
    ty = (load - y[j]) / (y[j + 1] - y[j])
    return ((1 - tx) * (1 - ty) * v[i, j] + tx * (1 - ty) * v[i + 1, j]
            + (1 - tx) * ty * v[i, j + 1] + tx * ty * v[i + 1, j + 1])


@functools.cache
def parsed(path):
    return liberty.parse(path.read_text(), str(path)), liberty.read_lvf(path)


def pin_capacitance(path, cell, pin):
    library = parsed(path)[0]
    group = next(g for g in library.groups if g.kind == "cell" and g.args == [cell])
    pin_group = next(g for g in group.groups if g.kind == "pin" and g.args == [pin])
    values = {name: value[0] for name, value, _ in pin_group.attributes}
    return {"rise": float(values["rise_capacitance"]), "fall": float(values["fall_capacitance"])}


def timing(path, cell, pin, when):
    groups = [t for t in parsed(path)[1][cell] if t["related_pin"] == pin and t["when"] == when]
    assert len(groups) == 1, f"{cell} {pin} when {when}: {len(groups)} timing groups"
    return groups[0]["tables"]


def hand_period(path, ring, whens, passes=6):
    """The ring's period from the tables: each stage at the slew it is driven with and the pin and wire
    load it drives, both traversals, the input slew set to the ring's own.

    OpenSTA 3.1.0 takes a stage's delay from the when arc whose condition holds but its output slew
    from the default arc, so the slews here come from the default arc too.
    """
    chain = rings.stages(ring, SETTING["stages"])
    wire = SETTING["wire_ff"] * 1e-3
    steps = []
    for k, stage in enumerate(chain):
        following = chain[(k + 1) % len(chain)]
        steps.append((timing(path, stage.cell.full_name, stage.pin, whens.get(stage.cell.name)),
                      timing(path, stage.cell.full_name, stage.pin, None),
                      pin_capacitance(path, following.cell.full_name, following.pin), stage.inverting))

    def traverse(edge, slew):
        total = 0.0
        for delays, slews, load, inverting in steps:
            edge = FLIP[edge] if inverting else edge
            total += bilinear(delays[f"cell_{edge}"], slew, load[edge] + wire)
            slew = bilinear(slews[f"{edge}_transition"], slew, load[edge] + wire)
        return total, slew

    # slews at the start port by edge, which are the ring's own at n0 once they settle
    odd = sum(inverting for *_, inverting in steps) % 2
    slews = {"rise": 0.0, "fall": 0.0}
    for _ in range(passes):
        ends = {end: traverse(FLIP[end] if odd else end, slews[FLIP[end] if odd else end]) for end in FLIP}
        slews = {end: ends[end][1] for end in ends}
    return sum(ends[edge][0] for edge in ends)


def opensta_record(tmp_path, ring, config=None):
    folder = tmp_path / "rings"
    rings.write_files([ring], config or {"rings": SETTING}, folder)
    text = ring_sta.run_sta(LIBRARY, [ring], folder, tmp_path, SETTING["slew_iterations"])
    caps = rings.wire_caps(rings.files(ring, folder)[1].read_text(), "spef")
    return ring_sta.parse(text, [ring], SETTING["slew_iterations"])[ring.name], caps


def opensta_period(tmp_path, ring, config=None):
    record, caps = opensta_record(tmp_path, ring, config)
    return ring_sta.period(record, caps, ring.name)


@pytest.mark.parametrize("name", list(RINGS))
def test_period_is_both_traversals_of_the_tables(tmp_path, name):
    # the tied inputs add nothing: their arcs are disabled, so every stage slew is the through arc's
    timed = opensta_period(tmp_path, RINGS[name])
    hand = hand_period(LIBRARY, RINGS[name], {"mux2_1": "A1&!S"})
    assert timed["period_ns"] == pytest.approx(hand, rel=1e-5)
    # one traversal is about half the period, so a factor of 2 or a missing half cycle is far outside
    assert 0.25 < timed["rise_ns"] / timed["period_ns"] < 0.75


def test_side_inputs_choose_the_when_arc(tmp_path):
    # A1 = 0 is not the slowest state of mux2_1 A0, so the period follows that when arc, not the default
    faster = Ring("mux2_1", "A0", (("A1", 0), ("S", 0)), inverter="inv_1")
    record, caps = opensta_record(tmp_path, faster)
    timed = sum(record["passes"][SETTING["slew_iterations"]][2:4])
    by_condition = hand_period(LIBRARY, faster, {"mux2_1": "!A1&!S"})
    by_default = hand_period(LIBRARY, faster, {})
    assert timed == pytest.approx(by_condition, rel=1e-5)
    assert abs(by_default - by_condition) > 0.02 * by_condition

    # Each when arc's IOPATH carries its sdf_cond as COND, and the default arc, written after its
    # when arcs, comes first in the SDF without COND, so the ring read back keeps the when arc
    sdf = (tmp_path / f"{faster.name}.sdf").read_text()
    assert "(COND !A1&!S\n" in sdf and "(COND A1&!S\n" in sdf
    assert sdf.index("(IOPATH A0 X") < sdf.index("(COND A1&!S")
    assert sum(record["sdf"]) == pytest.approx(by_condition, rel=1e-5)
    ring_sta.period(record, caps, faster.name)


# OPENSTA
def test_every_spef_and_sdf_is_read_back_without_warning(tmp_path):
    # the strict parser refuses any line that ring.tcl does not print, a warning included
    every = list(RINGS.values())
    text = ring_sta.run_sta(LIBRARY, every, rings.RINGS_DIR, tmp_path, SETTING["slew_iterations"])
    found = ring_sta.parse(text, every, SETTING["slew_iterations"])
    config = flow.load_config(REPO / "pavtfit.toml")
    together = {ring.name: ring_sta.period(found[ring.name], rings.checked_files(ring, config), ring.name)
                for ring in every}
    assert all((tmp_path / f"{ring.name}.sdf").stat().st_size > 0 for ring in every)

    # one OpenSTA run for several rings carries nothing from one ring to the next
    alone = opensta_period(tmp_path / "alone", RINGS["a21oi_1"], config=config)
    assert together["ring_a21oi_1"]["period_ns"] == alone["period_ns"]


def sta_output(passes=((0.0, 0.0, 0.45, 0.44, 0.05, 0.02), (0.05, 0.02, 0.46, 0.45, 0.05, 0.02),
                       (0.05, 0.02, 0.46, 0.45, 0.05, 0.02)), sdf=(0.46, 0.45), wire=1e-15):
    lines = [f"ring_inv_1 wire n{k} {wire:.6e}" for k in range(11)]
    lines += [f"ring_inv_1 pass {k} " + " ".join(f"{x:.6f}" for x in numbers) for k, numbers in enumerate(passes, 1)]
    lines.append(f"ring_inv_1 sdf {sdf[0]:.6f} {sdf[1]:.6f}")
    return "\n".join(lines) + "\n"


CAPS = {f"n{k}": 1.0 for k in range(11)}


def test_parsed_output_gives_the_sum_of_both_traversals():
    record = ring_sta.parse(sta_output(), [RINGS["inv_1"]], 3)["ring_inv_1"]
    assert ring_sta.period(record, CAPS, "ring_inv_1")["period_ns"] == pytest.approx(0.91)


@pytest.mark.parametrize("change, match", [
    (lambda t: t + "Warning: ring_inv_1.spef line 3, unknown net\n", "is not read"),
    (lambda t: t.replace("ring_inv_1 sdf", "ring_inv_4 sdf"), "is not read"),
    (lambda t: t.replace("ring_inv_1 pass 3 0.050000", "ring_inv_1 pass 3 0.05x000"), "no number"),
    (lambda t: t.replace("ring_inv_1 pass 3", "ring_inv_1 pass 2"), "repeats"),
    (lambda t: t.replace("ring_inv_1 sdf 0.460000 0.450000\n", ""), "no SDF"),
    (lambda t: t.replace("ring_inv_1 sdf", "ring_inv_1 sdf nan"), "is not read"),
    (lambda t: "", "not 1 to 3"),
])
def test_garbled_output_fails(change, match):
    with pytest.raises(RingError, match=match):
        ring_sta.parse(change(sta_output()), [RINGS["inv_1"]], 3)


@pytest.mark.parametrize("text, caps, match", [
    (sta_output(wire=1.1e-15), CAPS, "carries 1.1 fF in OpenSTA"),
    (sta_output(), dict(CAPS, n11=1.0), "the SPEF"),
    (sta_output(sdf=(0.47, 0.45)), CAPS, "SDF read back"),
    (sta_output(passes=((0.0, 0.0, 0.40, 0.40, 0.05, 0.02), (0.05, 0.02, 0.45, 0.44, 0.06, 0.02),
                        (0.06, 0.02, 0.46, 0.45, 0.06, 0.02))), CAPS, "moved from"),
])
def test_unannotated_unsettled_or_disagreeing_sdf_fails(text, caps, match):
    with pytest.raises(RingError, match=match):
        ring_sta.period(ring_sta.parse(text, [RINGS["inv_1"]], 3)["ring_inv_1"], caps, "ring_inv_1")


def test_missing_spef_fails(tmp_path):
    rings.write_files([RINGS["inv_1"]], {"rings": SETTING}, tmp_path)
    rings.files(RINGS["inv_1"], tmp_path)[1].unlink()
    with pytest.raises(RingError, match="ring_inv_1.spef is missing"):
        rings.checked_files(RINGS["inv_1"], {"rings": SETTING}, tmp_path)
    with pytest.raises(RingError, match="ring_inv_1.spef is missing"):
        ring_sta.run_sta(LIBRARY, [RINGS["inv_1"]], tmp_path, tmp_path, 3)


def test_sdf_that_cannot_be_written_fails(tmp_path):
    with pytest.raises(RingError, match="sta exited"):
        ring_sta.run_sta(LIBRARY, [RINGS["inv_1"]], rings.RINGS_DIR, tmp_path / "no" / "folder", 3)


def test_missing_library_fails(tmp_path, config):
    project = flow.Project(config, root=tmp_path)
    with pytest.raises(RingError, match="is missing: run pavtfit predict --vdd 1.8 --temp 25"):
        ring_gate.time_ring(project, RINGS["inv_1"], POINT, CAPS, tmp_path)
    with pytest.raises(RingError, match="is missing"):
        ring_gate.print_point(project, POINT)


def test_cell_missing_from_library_is_not_timed(tmp_path, config):
    library = tmp_path / "two.lib"
    shutil.copy(REPO / "lib" / "pavtfit_sky130hd__tt_n22C_1v45.lib", library)
    assert ring_gate.missing_cells(library, RINGS["a21oi_1"]) == []
    assert ring_gate.missing_cells(library, RINGS["mux2_1"]) == ["sky130_fd_sc_hd__mux2_1"]
    with pytest.raises(RingError, match="sky130_fd_sc_hd__mux2_1 not in two.lib"):
        ring_gate.time_ring(flow.Project(config, root=tmp_path), RINGS["mux2_1"], POINT, CAPS, tmp_path, library=library)


# NETLISTS AND SPEF
def test_committed_netlists_are_those_of_the_table(config):
    for ring in RINGS.values():
        caps = rings.checked_files(ring, config)
        chain = rings.stages(ring, config["rings"]["stages"])
        assert caps == {net: config["rings"]["wire_ff"] for net in rings.nets(chain)}


def test_stale_netlist_fails(tmp_path):
    rings.write_files([RINGS["nand2_1"]], {"rings": SETTING}, tmp_path)
    with pytest.raises(RingError, match="differs from the ring table"):
        rings.checked_files(RINGS["nand2_1"], {"rings": dict(SETTING, wire_ff=2.0)}, tmp_path)


@pytest.mark.parametrize("name", list(RINGS))
def test_ring_holds_the_state_of_its_arc_and_inverts(name):
    ring = RINGS[name]
    chain = rings.stages(ring, 11)
    assert len(chain) == 11 + (ring.inverter is not None)
    assert sum(stage.inverting for stage in chain) % 2 == 1
    assert len({stage.name for stage in chain}) == len(chain)
    arc = next(a for a in chain[0].cell.arcs if a.pin == ring.pin)
    assert dict(ring.ties) in [dict(state.levels) for state in arc.states]


def test_rings_tie_the_states_of_the_slow_arcs():
    assert RINGS["a21oi_1"].pin == "A1" and dict(RINGS["a21oi_1"].ties) == {"A2": 1, "B1": 0}
    assert dict(RINGS["mux2_1"].ties) == {"A1": 1, "S": 0} and RINGS["mux2_1"].inverter == "inv_1"
    assert dict(RINGS["nand2_1"].ties) == {"B": 1} and dict(RINGS["nor2_1"].ties) == {"B": 0}


def test_even_ring_is_refused():
    with pytest.raises(RingError, match="even count"):
        rings.stages(RINGS["inv_1"], 12)
    with pytest.raises(RingError, match="no single arc"):
        rings.stages(Ring("a21oi_1", "A1", (("A2", 0), ("B1", 0))), 11)


@pytest.mark.parametrize("change, match", [
    (lambda s: s.update(stages=12), "odd count of at least 11"),
    (lambda s: s.update(stages=9), "odd count of at least 11"),
    (lambda s: s.update(stages=11.0), "not a whole number"),
    (lambda s: s.update(slew_iterations=1), "at least 2"),
    (lambda s: s.update(wire_ff=-1.0), "must be positive"),
    (lambda s: s.update(cycles=True), "not a whole number"),
    (lambda s: s.pop("cycles"), "no rings.cycles"),
    (lambda s: s.update(seconds=3), "unknown key rings.seconds"),
])
def test_settings_refuse(change, match):
    setting = dict(SETTING)
    change(setting)
    with pytest.raises(RingError, match=match):
        rings.settings({"rings": setting})
    with pytest.raises(RingError, match="no \\[rings\\] section"):
        rings.settings({})


def test_smallest_ring_is_accepted():
    assert rings.settings({"rings": dict(SETTING, stages=11)})["stages"] == 11


SPEF = rings.spef(RINGS["inv_1"], 11, 1.0)


@pytest.mark.parametrize("change, match", [
    (lambda t: t.replace("*CAP\n1 s0:Y 1\n", "*CAP\n1 s0:Y 1.5\n"), "does not sum"),
    (lambda t: t.replace("1 s0:Y 1\n", "1 s0:Y one\n"), "not a number"),
    (lambda t: t.replace("*END\n\n", "", 1), "inside"),
    (lambda t: t.rsplit("*END", 1)[0], "has no \\*END"),
    (lambda t: t.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF"), "not in 1 FF"),
    (lambda t: t.replace("*CONN", "*CONNECTIONS", 1), "cannot read"),
    (lambda t: t.split("*D_NET")[0], "no \\*D_NET"),
    (lambda t: "", "not a SPEF"),
])
def test_garbled_spef_fails(change, match):
    with pytest.raises(RingError, match=match):
        rings.wire_caps(change(SPEF), "spef")


# NGSPICE PERIOD
def synthetic_deck(source, window_ns):
    measures = "\n".join(ring_spice.measure_lines(SETTING, "n0", 0.9))
    return (f"* synthetic waveform on n0\n{source}\nr0 n0 0 1k\n.control\n"
            f"tran 0.01n {window_ns}n 0 0.05n\n{measures}\n.endc\n.end\n")


# 1 ns period; rising crossings at 0.25 ns + k ns, the ninth (3 settling + 5 counted + 1) at 8.25 ns
PULSE = "v0 n0 0 pulse(0 1.8 0.2n 0.1n 0.1n 0.4n 1n)"


def test_period_of_a_known_waveform(simulate):
    assert ring_spice.measured_period(simulate(synthetic_deck(PULSE, 8.3)), SETTING) == pytest.approx(1.0, rel=1e-6)


def test_one_crossing_short_fails(simulate):
    record = simulate(synthetic_deck(PULSE, 8.2))
    with pytest.raises(RingError, match="5 of the 6 rising crossings .* so no period"):
        ring_spice.measured_period(record, SETTING)


def test_still_node_fails(simulate):
    with pytest.raises(RingError, match="0 of the 6 rising crossings"):
        ring_spice.measured_period(simulate(synthetic_deck("v0 n0 0 1.8", 20)), SETTING)


def test_stored_run_without_crossings_or_record_fails():
    with pytest.raises(RingError, match="no ngspice run stored"):
        ring_spice.measured_period(None, SETTING)
    record = {"ok": False, "values": {name: 1e-9 * k for k, name in enumerate(ring_spice.crossing_names(SETTING), 1)},
              "errors": ["Error: timestep too small"]}
    with pytest.raises(RingError, match="timestep too small, so no period"):
        ring_spice.measured_period(record, SETTING)
    record.update(ok=True, values=dict(record["values"], cross_9=1e-9))
    with pytest.raises(RingError, match="not increasing"):
        ring_spice.measured_period(record, SETTING)


@pytest.mark.parametrize("period, window", [(1.0107, 19.0), (0.1, 1.8), (4.839, 88.0), (2.5, 45.0)])
def test_window_holds_twice_the_counted_cycles(period, window):
    assert ring_spice.window_ns(period, SETTING) == pytest.approx(window)
    assert ring_spice.window_ns(period, SETTING) >= 2 * 9 * period


def test_initial_levels_disagree_only_at_the_open_net():
    chain = rings.stages(RINGS["mux2_1"], 11)
    levels = ring_spice.initial_levels(chain, 1.8)
    wrong = [stage.name for k, stage in enumerate(chain)
             if levels[chain[(k + 1) % len(chain)].input] != (1.8 - levels[stage.input] if stage.inverting
                                                              else levels[stage.input])]
    assert wrong == [chain[-1].name]


def test_real_ring_against_opensta(project, tmp_path, monkeypatch):
    # inv_1 ring in ngspice on the extracted netlist, against OpenSTA on the committed library
    # that predict wrote at 1.80 V and 25 C
    local = copy.deepcopy(project.config)
    local["cells"] = ["inv_1"]
    shutil.copytree(project.build / "extracted", tmp_path / "build" / "extracted")
    (tmp_path / "build" / "lib").mkdir(parents=True)
    shutil.copy(LIBRARY, flow.library_path(flow.Project(local, root=tmp_path), POINT))
    local_project = flow.Project(local, root=tmp_path)
    monkeypatch.setattr(local_project, "model", lambda cell: ({}, "0" * 64))
    rows, entries = ring_gate.gate(local_project, [POINT])
    assert len(rows) == 1 and rows[0]["error_pct"] is not None, rows[0].get("failed")
    assert abs(rows[0]["error_pct"]) <= ring_gate.BOUND_PCT, rows[0]
    assert entries["sky130_fd_sc_hd__inv_1"]["passed"]


@pytest.mark.build
def test_ci_build_ring_at_the_kit_corner(config):
    # the CI build's own library at 1.80 V and 25 C, its model and its run store
    local = configuration.for_sample(copy.deepcopy(config), "ci")
    local["cells"] = ["inv_1"]
    project = flow.Project(local, root=REPO)
    assert flow.library_path(project, POINT).is_file(), "the build must run first"
    rows, entries = ring_gate.gate(project, [POINT])
    assert rows[0]["error_pct"] is not None, rows[0].get("failed")
    assert entries["sky130_fd_sc_hd__inv_1"]["passed"], entries


# GATE
def row(error, ring="ring_inv_1", point="tt_025C_1v80"):
    if error is None:
        return {"ring": ring, "point": point, "error_pct": None, "failed": "ngspice: 2 of the 6 rising crossings"}
    return {"ring": ring, "point": point, "error_pct": error, "opensta_ns": 1.0 + error / 100, "ngspice_ns": 1.0}


@pytest.mark.parametrize("error, passed", [(9.99, True), (10.01, False), (-9.99, True), (-10.01, False)])
def test_bound(error, passed):
    assert ring_gate.verdict([row(error)])["passed"] is passed


def test_worst_ring_in_either_order():
    small, large = row(3.0, point="tt_025C_1v80"), row(-8.0, point="tt_100C_1v80")
    for rows in ([small, large], [large, small]):
        assert ring_gate.verdict(rows)["worst"] is large


def test_ring_without_period_fails_and_writes_none(tmp_path, config):
    verdict = ring_gate.verdict([row(1.0), row(None, point="tt_100C_1v80")])
    assert not verdict["passed"]
    assert verdict["failed"] == ["ring_inv_1 tt_100C_1v80: ngspice: 2 of the 6 rising crossings"]
    project = flow.Project(config, root=tmp_path)
    rows = [dict(row(None), cell="sky130_fd_sc_hd__inv_1", opensta_ns=1.0, ngspice_ns=None, passed=False)]
    ring_gate.write_report(project, "ci", [POINT], rows, {"sky130_fd_sc_hd__inv_1": dict(verdict, model_sha256="0")})
    written = json.loads((tmp_path / "build" / "reports" / "rings.json").read_text())
    assert written["rows"][0]["ngspice_ns"] is None and written["rows"][0]["error_pct"] is None


@pytest.mark.parametrize("opensta, ngspice", [(1.0, float("nan")), (0.0, 1.0), (1.0, None)])
def test_error_of_a_missing_period_fails(opensta, ngspice):
    with pytest.raises(RingError, match="cannot be judged"):
        ring_gate.ring_error(opensta, ngspice)


def test_empty_gate_fails():
    with pytest.raises(RingError, match="no ring was judged"):
        ring_gate.verdict([])


def test_miss_kept_while_the_cell_is_left_out():
    before = {"passed": False, "model_sha256": "a", "failed": ["ring_inv_1 tt_025C_1v80: ... +12.00%"], "worst": {}}
    entry = {"passed": False, "model_sha256": "a", "failed": ["ring_inv_1 tt_100C_1v80: OpenSTA: not in"],
             "worst": None}
    ring_gate.carried(entry, before)
    assert entry["failed"] == before["failed"] and entry["carried"]
    fresh = dict(entry, failed=["x"], model_sha256="b", carried=False)
    ring_gate.carried(fresh, before)
    assert fresh["failed"] == ["x"] and not fresh["carried"]


def test_gate_keeps_a_miss_whose_cell_was_left_out(config, tmp_path, monkeypatch):
    local = copy.deepcopy(config)
    local["cells"] = ["mux2_1"]
    project = flow.Project(local, root=tmp_path)
    (tmp_path / "build" / "lib").mkdir(parents=True)
    shutil.copy(REPO / "lib" / "pavtfit_sky130hd__tt_n22C_1v45.lib", flow.library_path(project, POINT))
    monkeypatch.setattr(project, "model", lambda cell: ({}, "a"))
    rows, entries = ring_gate.gate(project, [POINT])
    assert rows[0]["absent"] and rows[0]["ngspice_ns"] is None
    assert entries["sky130_fd_sc_hd__mux2_1"]["failed"] == [
        "ring_mux2_1 tt_025C_1v80: OpenSTA: sky130_fd_sc_hd__mux2_1 not in pavtfit_sky130hd__tt_025C_1v80.lib"]
    before = {"sky130_fd_sc_hd__mux2_1": {"passed": False, "model_sha256": "a", "failed": ["ring_mux2_1: +11.00%"]}}
    _, entries = ring_gate.gate(project, [POINT], previous=before)
    assert entries["sky130_fd_sc_hd__mux2_1"]["failed"] == ["ring_mux2_1: +11.00%"]
    assert not entries["sky130_fd_sc_hd__mux2_1"]["passed"]


@pytest.mark.parametrize("sample", ["ci", "library"])
def test_gate_corners_are_those_of_the_libraries(config, tmp_path, capsys, sample):
    project = flow.Project(configuration.for_sample(config, sample), root=tmp_path)
    configuration.cmd_corners(project, argparse.Namespace(sample=sample))
    printed = capsys.readouterr().out.split()
    assert [f"{p.vdd:g}:{p.temp:g}" for p in ring_gate.sample_corners(project, sample)] == printed


# PREDICT
@pytest.fixture
def fitted(synthetic_store):
    project, cell = synthetic_store
    return project, judged_model(project, cell)


def predict_text(project, name="out.lib"):
    out = project.root / name
    cmd_predict(project, argparse.Namespace(vdd=1.8, temp=25.0, cells=["inv_1"], out=out, nominal=True))
    return out.read_text()


def write_rings(project, digest, passed):
    folder = project.build / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    entry = {"passed": passed, "model_sha256": digest,
             "failed": [] if passed else ["ring_inv_1 tt_100C_1v80: OpenSTA 1.1300 ns, ngspice 1.0200 ns, +10.78% (bound 10%)"]}
    (folder / "rings.json").write_text(json.dumps({"cells": {"sky130_fd_sc_hd__inv_1": entry}}))


def test_predict_leaves_out_a_cell_whose_ring_missed(fitted):
    project, digest = fitted
    write_rings(project, digest, passed=False)
    # the cell is the project's only one, so predict refuses and writes nothing
    with pytest.raises(FlowError, match=re.escape("sky130_fd_sc_hd__inv_1: ring period miss, ring_inv_1 "
                                                  "tt_100C_1v80: OpenSTA 1.1300 ns, ngspice 1.0200 ns, +10.78%")):
        predict_text(project)
    assert not (project.root / "out.lib").exists()


def test_predict_keeps_a_cell_whose_ring_passed_or_judged_another_model(fitted):
    project, digest = fitted
    write_rings(project, digest, passed=True)
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in predict_text(project, "passed.lib")
    write_rings(project, "0" * 64, passed=False)
    assert 'cell ("sky130_fd_sc_hd__inv_1")' in predict_text(project, "other.lib")


def test_predict_stops_on_a_garbled_ring_report(fitted):
    project, _ = fitted
    (project.build / "reports" / "rings.json").write_text("{not json")
    with pytest.raises(RingError, match="rings.json cannot be read"):
        predict_text(project)


# COMMAND
def test_point_prints_period_and_frequency(config, tmp_path, capsys):
    project = flow.Project(config, root=tmp_path)
    (tmp_path / "build" / "lib").mkdir(parents=True)
    shutil.copy(LIBRARY, flow.library_path(project, POINT))
    assert ring_gate.print_point(project, POINT) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(config["cells"])
    inverter = next(line for line in lines if "ring_inv_1 " in line)
    period = float(inverter.split("period ")[1].split(" ns")[0])
    frequency = float(inverter.split(", ")[1].split(" MHz")[0])
    assert frequency == pytest.approx(1e3 / period, rel=1e-3)


@pytest.mark.parametrize("arguments, message", [
    (["rings", "--vdd", "1.8", "--temp", "25"], "pavtfit_sky130hd__tt_025C_1v80.lib is missing"),
    (["rings", "--vdd", "1.8"], "--vdd and --temp go together"),
    (["rings", "--sweep", "--vdd", "1.8", "--temp", "25"], "rings takes one of --sweep, --vdd with --temp"),
])
def test_command_fails_with_one_line(tmp_path, monkeypatch, capsys, arguments, message):
    from pavtfit.cli import main
    monkeypatch.chdir(tmp_path)
    assert main(["--config", str(REPO / "pavtfit.toml"), *arguments]) == 2
    error = capsys.readouterr().err
    assert len(error.splitlines()) == 1 and message in error


def test_sweep_covers_the_domain_and_writes_table_and_plot(config, tmp_path):
    from pavtfit import ring_sweep
    points = ring_sweep.sweep_points(config)
    assert len(points) == 16 * 34
    assert {(p.vdd, p.temp) for p in points} >= {(1.2, -40.0), (1.95, -40.0), (1.2, 125.0), (1.95, 125.0), (1.5, 0.0)}
    both = [RINGS["inv_1"], RINGS["a21oi_1"]]
    periods = [{"ring_inv_1": 1.0 / p.vdd, "ring_a21oi_1": None if p.temp > 100 else 2.5 / p.vdd} for p in points]
    table = ring_sweep.write_table(tmp_path / "sweep.csv", points, periods, both)
    rows = table.read_text().splitlines()
    assert rows[0] == "vdd,temp,ring,period_ns,frequency_mhz" and len(rows) == 1 + 2 * len(points)
    assert "1.2,-40,ring_inv_1,0.833333,1200.000" in rows
    assert "1.95,125,ring_a21oi_1,," in rows
    plot = ring_sweep.plot_sweep(points, periods, both, tmp_path / "sweep.png")
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_report_keeps_the_entries_of_cells_outside_the_sample(config, tmp_path):
    project = flow.Project(config, root=tmp_path)
    earlier = {"sky130_fd_sc_hd__mux2_1": {"passed": False, "model_sha256": "m", "failed": ["miss"]},
               "sky130_fd_sc_hd__inv_1": {"passed": False, "model_sha256": "i", "failed": ["old"]}}
    now = {"sky130_fd_sc_hd__inv_1": {"passed": True, "model_sha256": "i", "failed": [], "worst": None}}
    ring_gate.write_report(project, "ci", [POINT], [], now, earlier)
    cells = json.loads((tmp_path / "build" / "reports" / "rings.json").read_text())["cells"]
    assert cells["sky130_fd_sc_hd__mux2_1"]["failed"] == ["miss"]
    assert cells["sky130_fd_sc_hd__inv_1"]["passed"]
