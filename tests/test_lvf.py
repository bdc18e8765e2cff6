import copy
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from pavtfit import checks, flow, kit, liberty
from pavtfit.cells import cell
from pavtfit.checks import CheckError
from pavtfit.deck import Point
from pavtfit.liberty import LibertyError

POINT = Point(1.80, 25.0)
SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.01, 0.05, 0.1]
BASE = 0.02 + np.add.outer(0.3 * np.array(SLEWS), 4.0 * np.array(LOADS)) \
    + 2.0 * np.outer(SLEWS, LOADS)   # every entry differs
PAIRS = [(group, sigma_type) for group in liberty.SIGMA_GROUPS for sigma_type in liberty.SIGMA_TYPES]
OCV_BLOCK = re.compile(r'        ocv_sigma_\w+ \("\w+"\) \{\n.*?\n        \}\n', re.S)


@pytest.fixture(scope="module")
def header():
    return kit.read_header("sky130A", "tt_025C_1v80")


def arcs_of(name, sigma=None):
    """Written arcs of a cell on the small grid, each table a multiple of BASE."""
    target = cell(name)
    tables = {flow.arc_key(arc, state): {t: BASE * (1 + 0.1 * k) for k, t in enumerate(liberty.TABLES)}
              for arc in target.arcs for state in arc.states}
    arcs = flow.arc_tables(target, tables)
    for n, arc in enumerate(arcs):
        if sigma:
            arc["sigma"] = sigma(n, arc)
    return target, arcs


def write(path, header, *cells):
    entries = [{"cell": target, "area": 3.75, "grid": (SLEWS, LOADS), "arcs": arcs,
                "capacitance": {pin: (0.0023, 0.0022) for pin in target.inputs}}
               for target, arcs in cells]
    return liberty.write_library(path, POINT, header, entries, ["test"], SLEWS)


def scaled(early, late):
    """Sigma of every table, early and late as fixed shares of the nominal."""
    return lambda n, arc: {t: {"early": early * v, "late": late * v} for t, v in arc["tables"].items()}


@pytest.fixture
def full(tmp_path, header):
    path = tmp_path / "full.lib"
    text = write(path, header, arcs_of("inv_1", scaled(0.04, 0.06)))
    return path, text


def changed(tmp_path, text, old, new):
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# WRITER ROUND TRIP
@pytest.mark.parametrize("early, late", [(0.04, 0.06), (0.06, 0.04)])
def test_round_trip(tmp_path, header, early, late):
    assert len(np.unique(BASE)) == BASE.size
    target, arcs = arcs_of("inv_1", scaled(early, late))
    write(tmp_path / "a.lib", header, (target, arcs))
    timing, = liberty.read_lvf(tmp_path / "a.lib")[target.full_name]
    for table in liberty.TABLES:
        delay = timing["tables"][table]
        for sigma_type in liberty.SIGMA_TYPES:
            read = timing["sigma"][f"ocv_sigma_{table}"][sigma_type]
            np.testing.assert_allclose(read["values"], arcs[0]["sigma"][table][sigma_type], rtol=1e-4)
            assert read["template"] == delay["template"] == liberty.template_name(target)
            assert np.array_equal(read["index_1"], delay["index_1"])
            assert np.array_equal(read["index_2"], delay["index_2"])
        np.testing.assert_allclose(delay["values"], arcs[0]["tables"][table], rtol=1e-4)
    assert sorted(timing["sigma"]) == sorted(liberty.SIGMA_GROUPS)


def test_when_arcs_keep_their_sigma(tmp_path, header):
    target, arcs = arcs_of("a21oi_1", lambda n, arc: {t: {"early": (0.01 + 0.002 * n) * v,
                                                          "late": (0.02 + 0.002 * n) * v}
                                                      for t, v in arc["tables"].items()})
    assert sum(arc["when"] is not None for arc in arcs) == 3
    write(tmp_path / "a.lib", header, (target, arcs))
    read = {(t["related_pin"], t["when"]): t for t in liberty.read_lvf(tmp_path / "a.lib")[target.full_name]}
    assert len(read) == len(arcs)
    for arc in arcs:
        timing = read[(arc["pin"], arc["when"])]
        for table in liberty.TABLES:
            for sigma_type in liberty.SIGMA_TYPES:
                np.testing.assert_allclose(timing["sigma"][f"ocv_sigma_{table}"][sigma_type]["values"],
                                           arc["sigma"][table][sigma_type], rtol=1e-4)


def test_when_arcs_carry_sdf_cond(tmp_path, header):
    # write_sdf takes COND from sdf_cond, so each when arc has the same condition for SDF, in the
    # form of the kit's Verilog specify blocks; the default arc has neither
    target, arcs = arcs_of("a21oi_1")
    text = write(tmp_path / "a.lib", header, (target, arcs))
    whens = re.findall(r'when : "([^"]*)";\n *sdf_cond : "([^"]*)";', text)
    assert sorted(w for w, _ in whens) == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert all(w == s for w, s in whens)
    assert text.count("sdf_cond") == 3


@pytest.mark.parametrize("old, new", [('sdf_cond : "!A1&A2";', 'sdf_cond : "A1&!A2";'),
                                      ('        sdf_cond : "!A1&A2";\n', '')],
                         ids=["other_condition", "missing"])
def test_sdf_cond_that_is_not_the_when_fails(tmp_path, header, old, new):
    target, arcs = arcs_of("a21oi_1")
    text = write(tmp_path / "a.lib", header, (target, arcs))
    with pytest.raises(LibertyError, match="is not the when condition"):
        liberty.read_lvf(changed(tmp_path, text, old, new))


def test_arc_without_sigma_unchanged(tmp_path, header, full):
    _, with_sigma = full
    plain = write(tmp_path / "plain.lib", header, arcs_of("inv_1"))
    assert "ocv" not in plain and "sigma" not in plain
    assert OCV_BLOCK.sub("", with_sigma) == plain
    assert len(OCV_BLOCK.findall(with_sigma)) == 8
    timing, = liberty.read_lvf(tmp_path / "plain.lib")[cell("inv_1").full_name]
    assert timing["sigma"] == {}


@pytest.mark.parametrize("sigma", [
    {"cell_rise": {"early": BASE[:, :3], "late": BASE[:, :3]}},
    {"cell_rise": {"early": BASE}},
    {"cell_rise": {"early": BASE, "late": BASE, "typical": BASE}},
    {"cell_delay": {"early": BASE, "late": BASE}},
    {"cell_rise": {"early": BASE, "late": BASE * math.nan}},
])
def test_writer_refuses(tmp_path, header, sigma):
    target, arcs = arcs_of("inv_1", lambda n, arc: sigma)
    with pytest.raises(LibertyError):
        write(tmp_path / "a.lib", header, (target, arcs))


# OPENSTA
STA_SCRIPT = """sta::set_pocv_mode normal
sta::set_pocv_quantile 3.0
read_liberty {library}
read_verilog {netlist}
link_design top
create_clock -name virtual_clock -period 100
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
set_input_transition {slew} [all_inputs]
set_load {load} [get_ports y]
foreach kind {{min max}} {{
  foreach edge {{rise fall}} {{
    puts "arrival $kind $edge"
    report_checks -path_delay $kind -${{edge}}_to [get_ports y] -format end -digits 6
  }}
}}
"""
NETLIST = """module top (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));
endmodule
"""


def test_opensta_reads_early_and_late(tmp_path, header):
    # unequal early and late in both orders, so a swap by either side shows
    sigma = {"cell_rise": {"early": 0.03 * BASE, "late": 0.07 * BASE},
             "cell_fall": {"early": 0.08 * BASE, "late": 0.05 * BASE}}
    target, arcs = arcs_of("inv_1", lambda n, arc: sigma)
    write(tmp_path / "a.lib", header, (target, arcs))
    (tmp_path / "top.v").write_text(NETLIST)
    (tmp_path / "arrival.tcl").write_text(STA_SCRIPT.format(
        library=tmp_path / "a.lib", netlist=tmp_path / "top.v", slew=SLEWS[1], load=LOADS[1]))
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    proc = subprocess.run([sta, "-exit", "-no_init", str(tmp_path / "arrival.tcl")],
                          capture_output=True, text=True)
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0, output
    assert not re.search(r"\b(warning|error)\b", output, re.I), output
    # the arrival property of a path point is the mean under POCV, so the report is read
    found, key = {}, None
    for line in proc.stdout.splitlines():
        if line.startswith("arrival "):
            key = tuple(line.split()[1:])
        elif line.startswith("y (output)") and key:
            found[key] = float(line.split()[3])
            key = None
    assert len(found) == 4, output
    for edge in ("rise", "fall"):
        nominal = arcs[0]["tables"][f"cell_{edge}"][1, 1]
        pair = sigma[f"cell_{edge}"]
        assert found[("min", edge)] == pytest.approx(nominal - 3 * pair["early"][1, 1], abs=2e-6)
        assert found[("max", edge)] == pytest.approx(nominal + 3 * pair["late"][1, 1], abs=2e-6)


# READER FAILURES
@pytest.mark.parametrize("keep", [0.5, 0.97, -3])
def test_truncated(tmp_path, full, keep):
    _, text = full
    path = tmp_path / "cut.lib"
    path.write_text(text[:int(len(text) * keep)] if keep > 0 else text[:keep])
    with pytest.raises(LibertyError):
        liberty.read_lvf(path)


@pytest.mark.parametrize("old, new", [
    ('timing_sense : "negative_unate";\n',
     'timing_sense : "negative_unate";\n        garbled sigma 0.1\n'),
    ('timing_sense : "negative_unate";\n',
     'timing_sense : "negative_unate";\n        sigma_type : "late";\n'),
    ('          sigma_type : "early";\n', '          sigma_type : "early"\n'),
    ('          sigma_type : "early";\n', '          sigma_type : "early";\n          rise : 1;\n'),
], ids=["garbled", "stray_attribute", "no_semicolon", "unknown_in_table"])
def test_unparsed_line(tmp_path, full, old, new):
    _, text = full
    with pytest.raises(LibertyError):
        liberty.read_lvf(changed(tmp_path, text, old, new))


def test_values_of_wrong_shape(tmp_path, full):
    _, text = full
    block = text[text.index("ocv_sigma_cell_rise"):]
    row = re.search(r'values\("([^"]*)"', block).group(1)
    with pytest.raises(LibertyError, match="not 3 by 4"):
        liberty.read_lvf(changed(tmp_path, text, f'values("{row}"', f'values("{row.rsplit(",", 1)[0]}"'))
    values = re.search(r'values\(.*?\);', block, re.S).group()
    with pytest.raises(LibertyError, match="not 3 by 4"):
        liberty.read_lvf(changed(tmp_path, text, values, values.rsplit(", \\", 1)[0] + ");"))


@pytest.mark.parametrize("sigma_type, match", [("typical", "neither early nor late"),
                                               ("early", "second ocv_sigma_cell_rise early")])
def test_sigma_type(tmp_path, full, sigma_type, match):
    _, text = full
    with pytest.raises(LibertyError, match=match):
        liberty.read_lvf(changed(tmp_path, text, 'sigma_type : "late"', f'sigma_type : "{sigma_type}"'))


# HELD-OUT SIGMA BOUND
@pytest.mark.parametrize("direct, error, passed", [
    (0.020, 0.00301, False),    # 15% of 20 ps is 3 ps
    (0.020, 0.00299, True),
    (0.020, -0.00301, False),
    (0.002, 0.00101, False),    # 15% of 2 ps is below 1 ps, so 1 ps holds
    (0.002, 0.00099, True),
    (0.002, -0.00101, False),
])
def test_sigma_bound(direct, error, passed):
    record = checks.sigma_worst(np.array([[direct + error]]), np.array([[direct]]))
    assert record["passed"] is passed
    assert (record["ratio"] <= 1.0) is passed


def test_sigma_worst_either_order():
    direct = np.array([[0.020, 0.002]])
    written = np.array([[0.0218, 0.0027]])     # 0.6 and 0.7 of the bound
    assert checks.sigma_worst(written, direct)["entry"] == [0, 1]
    assert checks.sigma_worst(written[:, ::-1], direct[:, ::-1])["entry"] == [0, 0]
    assert checks.sigma_worst(written, direct)["ratio"] == pytest.approx(0.7)


def test_sigma_worst_refuses():
    with pytest.raises(CheckError):
        checks.sigma_worst(np.array([[0.01, math.nan]]), np.array([[0.01, 0.02]]))
    with pytest.raises(CheckError):
        checks.sigma_worst(np.array([[0.01, 0.02]]), np.array([[0.01, math.nan]]))
    with pytest.raises(CheckError, match="shape"):
        checks.sigma_worst(np.zeros((3, 4)), np.zeros((4, 3)))


# LVF COMPLETE
def test_lvf_complete(full):
    path, _ = full
    timing, = liberty.read_lvf(path)[cell("inv_1").full_name]
    checks.lvf_complete(timing)
    for group, sigma_type in PAIRS:
        short = copy.deepcopy(timing)
        del short["sigma"][group][sigma_type]
        with pytest.raises(CheckError, match=f"no {group} {sigma_type}$"):
            checks.lvf_complete(short)


def test_lvf_complete_table_left_out(tmp_path, header):
    target, arcs = arcs_of("inv_1", lambda n, arc: {t: {"early": 0.04 * v, "late": 0.06 * v}
                                                    for t, v in arc["tables"].items()
                                                    if t != "fall_transition"})
    write(tmp_path / "a.lib", header, (target, arcs))
    timing, = liberty.read_lvf(tmp_path / "a.lib")[target.full_name]
    with pytest.raises(CheckError, match="ocv_sigma_fall_transition early, ocv_sigma_fall_transition late"):
        checks.lvf_complete(timing)
