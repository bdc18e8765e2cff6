import copy
import shutil
from pathlib import Path

import numpy as np
import pytest

from pavtfit import flow, peer, peer_charlib, peer_direct, peer_report
from pavtfit.deck import Point

SLEWS = [0.01, 1.5]
LOADS = [0.0005, 0.1]
OURS = np.array([[1.0, 2.0], [4.0, 5.0]])
CHARLIB = np.array([[1.11, 1.82], [4.44, 2.95]])     # +11%, -9%, +11%, -41%

CHARLIB_TEXT = """library (charlib_tt_025C_1v80) {
  time_unit : "1ns";
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 1.5");
    index_2 ("0.0005, 0.1");
  }
  cell (SKY130_FD_SC_HD__INV_1) {
    cell_footprint : inv;
    area : 0;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
$tables
      }
    }
  }
}
"""


def charlib_library(path, index_1="0.01, 1.5", tables=peer.TABLES):
    blocks = []
    for name in tables:
        blocks.append(f"""        {name} (delay_template_2x2) {{
          index_1 ("{index_1}");
          index_2 ("0.0005, 0.1");
          values ( \\
            "0.020000, 0.700000", \\
            "0.200000, 1.100000");
        }}""")
    path.write_text(CHARLIB_TEXT.replace("$tables", "\n".join(blocks)))
    return path


def one_line(error):
    text = str(error.value)
    assert text and "\n" not in text
    return text


# DIFFERENCES AND HISTOGRAM
def test_differences_on_two_tables_whose_corners_all_differ():
    difference = peer.differences(CHARLIB, OURS)
    assert difference == pytest.approx(np.array([[0.11, -0.09], [0.11, -0.41]]))
    s = peer.summary(CHARLIB, OURS, SLEWS, LOADS)
    assert s["entries"] == 4
    assert s["median"] == pytest.approx((-0.09 + 0.11) / 2)
    # sizes 0.09, 0.11, 0.11, 0.41: the 95th percentile lies 0.85 of the way from 0.11 to 0.41
    assert s["p95"] == pytest.approx(0.11 + 0.85 * 0.30)
    assert s["worst"] == pytest.approx(-0.41)
    assert (s["entry"], s["slew"], s["load"]) == ([1, 1], 1.5, 0.1)
    assert (s["charlib"], s["pavtfit"]) == (2.95, 5.0)
    assert s["disputed"] == 4


def test_worst_entry_in_the_other_order():
    # the largest size now sits at the first corner and is positive, the negative one is smaller
    charlib = np.array([[1.41, 1.82], [4.44, 4.55]])
    s = peer.summary(charlib, OURS, SLEWS, LOADS)
    assert s["worst"] == pytest.approx(0.41)
    assert (s["entry"], s["slew"], s["load"]) == ([0, 0], 0.01, 0.0005)
    swapped = peer.summary(OURS, charlib, SLEWS, LOADS)
    assert swapped["worst"] == pytest.approx(1.0 / 1.41 - 1.0)
    assert swapped["entry"] == [0, 0]


def test_histogram_of_the_same_tables():
    counts = peer.histogram(peer.differences(CHARLIB, OURS))
    assert counts.sum() == 4
    # 2.5% bins from -60%: +11% in bin 28, -9% in bin 20, -41% in bin 7
    assert (counts[28], counts[20], counts[7]) == (2, 1, 1)
    outside = peer.histogram(np.array([-2.0, 1.5]))
    assert (outside[0], outside[-1], outside.sum()) == (1, 1, 2)


def test_disputed_just_past_each_limit():
    ours = np.array([[1.0, 0.02]])
    inside = np.array([[1.0499, 0.0219]])    # 4.99% and 1.9 ps
    beyond = np.array([[1.0501, 0.0221]])    # 5.01% and 2.1 ps
    assert peer.summary(inside, ours, [0.1], [0.001, 0.002])["disputed"] == 0
    assert peer.summary(beyond, ours, [0.1], [0.001, 0.002])["disputed"] == 2



def test_disputed_entries_split_into_decks_in_order():
    entries = [(i, j) for i in range(5) for j in range(5)]
    parts = peer_direct.chunks(entries, 12)
    assert [len(part) for part in parts] == [12, 12, 1]
    assert [entry for part in parts for entry in part] == entries
    assert peer_direct.chunks([], 12) == []

# FAILURES
def test_missing_charlib_result_fails_with_one_line(tmp_path):
    with pytest.raises(peer_charlib.PeerRunError) as error:
        peer_charlib.measured("Measurements for Transient Analysis\ntrans_out = 1e-11\n", ["prop_in_out", "trans_out"])
    assert "prop_in_out" in one_line(error)
    with pytest.raises(peer.PeerError) as error:
        peer.read_charlib(tmp_path / "results" / "charlib_tt_025C_1v80.lib", flow.find_cell("inv_1"), (SLEWS, LOADS))
    assert "charlib_tt_025C_1v80.lib" in one_line(error)


def test_charlib_without_a_table_fails_with_one_line(tmp_path):
    path = charlib_library(tmp_path / "charlib.lib", tables=peer.TABLES[:3])
    with pytest.raises(peer.PeerError) as error:
        peer.read_charlib(path, flow.find_cell("inv_1"), (SLEWS, LOADS))
    assert "fall_transition" in one_line(error)


def test_entry_without_partner_fails_with_one_line(tmp_path):
    inv = flow.find_cell("inv_1")
    path = charlib_library(tmp_path / "charlib.lib", index_1="0.01, 1.4")
    with pytest.raises(peer.PeerError) as error:
        peer.read_charlib(path, inv, (SLEWS, LOADS))
    assert "not on our grid" in one_line(error)
    with pytest.raises(peer.PeerError) as error:
        peer.pairs({"A": {}}, {"A": {}, "B": {}}, flow.find_cell("nand2_1"), Point(1.8, 25.0))
    assert "pavtfit's B to Y has no partner" in one_line(error)
    with pytest.raises(peer.PeerError) as error:
        peer.pairs({"A": {}, "B": {}}, {"B": {}}, flow.find_cell("nand2_1"), Point(1.8, 25.0))
    assert "CharLib's A to Y has no partner" in one_line(error)
    with pytest.raises(peer.PeerError) as error:
        peer.differences(CHARLIB[:1], OURS)
    one_line(error)


def test_garbled_charlib_output_fails_with_one_line(tmp_path):
    path = charlib_library(tmp_path / "charlib.lib")
    path.write_text(path.read_text()[:-40])
    with pytest.raises(peer.PeerError) as error:
        peer.read_charlib(path, flow.find_cell("inv_1"), (SLEWS, LOADS))
    assert "garbled" in one_line(error)
    with pytest.raises(peer_charlib.PeerRunError) as error:
        peer_charlib.measured("Measurements for Transient Analysis\nprop_in_out = 2.9e-1l targ= 1\n", ["prop_in_out"])
    assert "2.9e-1l" in one_line(error)
    with pytest.raises(peer_charlib.PeerRunError) as error:
        peer_charlib.measured("Doing analysis at TEMP = 25\n", ["prop_in_out"])
    one_line(error)


def test_measures_read_after_the_last_heading():
    stdout = ("Measurements for Transient Analysis\nprop_in_out = 9e-11\n"
              "Measurements for Transient Analysis\nPROP_IN_OUT         =  2.911879e-11 targ=  1.79e-10 trig=  1.5e-10\n")
    assert peer_charlib.measured(stdout, ["prop_in_out"]) == {"prop_in_out": 2.911879e-11}


def test_charlib_library_read_back(tmp_path):
    tables = peer.read_charlib(charlib_library(tmp_path / "charlib.lib"), flow.find_cell("inv_1"), (SLEWS, LOADS))
    assert list(tables) == ["A"]
    assert tables["A"]["cell_fall"] == pytest.approx(np.array([[0.02, 0.7], [0.2, 1.1]]))


# VERDICTS
def test_verdict_names_the_tool_and_the_cause():
    # one state: CharLib matches our run with its own ramp
    record = peer_direct.verdict(0.80, 1.00, [1.00], [0.81], trained=True)
    assert (record["tool"], record["cause"]) == ("CharLib", "ramp shape")
    # three states, CharLib matches a state that is not the slowest, with our ramp
    record = peer_direct.verdict(0.70, 1.00, [0.70, 1.00, 0.85], [0.50, 0.80, 0.60], trained=True)
    assert (record["tool"], record["cause"]) == ("CharLib", "side state")
    record = peer_direct.verdict(0.50, 1.00, [0.70, 1.00], [0.50, 0.80], trained=True)
    assert record["cause"] == "ramp shape and side state"
    record = peer_direct.verdict(0.30, 1.00, [1.00], [0.80], trained=True)
    assert record["cause"] == "unexplained"
    record = peer_direct.verdict(1.00, 0.90, [1.00], [0.80], trained=False)
    assert (record["tool"], record["cause"]) == ("pavtfit", "pavtfit prediction")
    record = peer_direct.verdict(1.04, 0.96, [1.00], [0.80], trained=True)
    assert (record["tool"], record["cause"]) == ("neither", "split")


def test_points_of_the_command_line():
    assert peer.parse_point("tt_025C_1v80") == Point(1.8, 25.0)
    assert peer.parse_point("1.72:85") == Point(1.72, 85.0)
    with pytest.raises(peer.PeerError):
        peer.parse_point("1.72:nan")


# CONFIGURATION
def test_grid_handed_to_charlib_is_ours(project):
    cell = project.cells(["inv_1"])[0]
    point = Point(1.72, 85.0)
    run_folder = peer.write_run_folder(project, cell, point)
    assert peer.handed_grid(run_folder, cell) == tuple(list(axis) for axis in project.grid(cell))
    assert len(project.grid(cell)[0]) == 14 and len(project.grid(cell)[1]) == 13
    mux = peer.charlib_config(project, flow.find_cell("mux2_1"), point)["cells"]["sky130_fd_sc_hd__mux2_1"]
    assert mux["functions"] == ["X=(A0&(!S))|(A1&S)"]

    # the wrapper comes first and ties the wells to the rails
    text = (run_folder / "cell.spice").read_text()
    assert text.startswith(".subckt sky130_fd_sc_hd__inv_1 A VGND VPWR Y\n")
    assert "x_cell A VGND VGND VPWR VPWR Y sky130_fd_sc_hd__inv_1_extracted" in text
    assert (run_folder / ".spiceinit").read_text().count("set num_threads=1") == 1


# CHARLIB ITSELF
@pytest.fixture
def small_project(config, extracted, tmp_path, monkeypatch):
    local = copy.deepcopy(config)
    shutil.copytree(extracted / "build" / "extracted", tmp_path / "build" / "extracted")
    # a project rooted at ".", as ./run makes it, so that CharLib is handed a relative folder
    monkeypatch.chdir(tmp_path)
    project = flow.Project(local, root=Path("."))
    monkeypatch.setattr(project, "grid", lambda cell: ([0.0151824, 1.244], [0.00133517]))
    return project


def test_charlib_runs_through_the_adapter(small_project):
    cell = small_project.cells(["inv_1"])[0]
    point = Point(1.80, 25.0)
    run = peer.run_charlib(small_project, cell, point)
    assert run["ok"], run["message"]
    tables = peer.read_charlib(peer.folder(small_project, point, cell) / "results" / "charlib_tt_025C_1v80.lib",
                               cell, small_project.grid(cell))
    for name in peer.TABLES:
        assert tables["A"][name].shape == (2, 1) and np.isfinite(tables["A"][name]).all()
    # rise delay grows with the input slew
    assert 0.0 < tables["A"]["cell_rise"][0, 0] < tables["A"]["cell_rise"][1, 0]


# REPORT
def test_note_and_figure_of_a_small_result(tmp_path):
    difference = peer.differences(CHARLIB, OURS).tolist()
    tables = {name: dict(peer.summary(CHARLIB, OURS, SLEWS, LOADS), difference=difference, verdicts=[])
              for name in peer.TABLES}
    tables["cell_rise"]["verdicts"] = [dict(peer_direct.verdict(2.95, 5.0, [5.0], [2.9], True), entry=[1, 1],
                                            charlib=2.95, pavtfit=5.0)]
    result = {"points": [[1.8, 25.0]], "cells": ["inv_1"], "python": "python", "ngspice": "ngspice-45",
              "command": "pavtfit peer --cells inv_1", "commit": "abc1234",
              "compared": [{"cell": "inv_1", "point": [1.8, 25.0], "pins": {"A": tables}}],
              "not_characterised": [{"cell": "mux2_1", "point": [1.8, 25.0], "message": "LookupError: no harness"}],
              "cpu": {"cell": "inv_1", "point": [1.8, 25.0], "entries": 182, "pavtfit_s": 2.0, "charlib_s": 60.0},
              "runs": [{"cell": "inv_1", "point": [1.8, 25.0], "cpu_s": 60.0, "wall_s": 61.0}]}
    text = peer_report.write_note(tmp_path / "peer.md", result).read_text()
    assert "`pavtfit peer --cells inv_1` at commit abc1234" in text
    assert "| tt_025C_1v80 | inv_1 | A | cell_rise | 4 | +1.0% | 36.5% | -41.0% |" in text
    assert "| tt_025C_1v80 | ramp shape | CharLib | 1 |" in text
    assert "| mux2_1 | tt_025C_1v80 | LookupError: no harness |" in text
    assert "CharLib took 30.0 times pavtfit's CPU." in text
    assert peer_report.write_figure(tmp_path / "peer.png", result).stat().st_size > 0
