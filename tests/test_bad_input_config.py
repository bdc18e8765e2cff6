import copy
import tomllib

import pytest

from conftest import REPO
from pavtfit import cells, cli, configuration, flow
from pavtfit.samples import Sampling

COMMITTED = REPO / "pavtfit.toml"
CELL_LINE = 'cells = ["inv_1", "inv_4", "nand2_1", "nor2_1", "a21oi_1", "mux2_1"]\n\n[domain]'


def one_line(capsys):
    err = capsys.readouterr().err
    lines = err.splitlines()
    assert len(lines) == 1 and "Traceback" not in err, err
    return lines[0]


def garbled(tmp_path, old, new):
    text = COMMITTED.read_text()
    assert old in text, old
    path = tmp_path / "pavtfit.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def cut(tmp_path, start, stop):
    text = COMMITTED.read_text()
    path = tmp_path / "pavtfit.toml"
    path.write_text(text[:text.index(start)] + text[text.index(stop):])
    return path


# COMMITTED FILE
def test_committed_configuration_passes_the_schema():
    written = tomllib.loads(COMMITTED.read_text())
    configuration.check(copy.deepcopy(written), COMMITTED)
    assert flow.load_config(COMMITTED) == written


# COMMAND-LINE NUMBERS
@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "NaN", "1.8x"])
def test_non_finite_number_is_refused(text):
    with pytest.raises(Exception, match=repr(text)):
        configuration.finite(text)


@pytest.mark.parametrize("text, value", [("1.8", 1.8), ("-40", -40.0), ("1e308", 1e308)])
def test_finite_number_is_taken(text, value):
    assert configuration.finite(text) == value


@pytest.mark.parametrize("argv", [
    ["predict", "--vdd", "nan", "--temp", "25"],
    ["predict", "--vdd", "1.8", "--temp", "inf"],
    ["pocv", "--vdd", "nan", "--temp", "25"],
    ["margin", "--vdd", "1.8", "--temp", "25", "--slew", "nan", "--load", "0.01"],
    ["mismatch", "--vdd=-inf", "--temp", "25"],
    ["rings", "--vdd", "1.8", "--temp", "nan"],
])
def test_non_finite_point_exits_2(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert stop.value.code == 2
    assert "not a finite number" in one_line(capsys)


@pytest.mark.parametrize("argv, message", [
    (["characterize", "--limit", "x"], "argument --limit: invalid int value: 'x'"),
    (["characterize", "--lim"], "argument --limit: expected one argument"),
    (["predict", "--vdd", "1.8"], "the following arguments are required: --temp"),
    (["nokit"], "argument command: invalid choice: 'nokit'"),
])
def test_bad_option_gives_one_line(argv, message, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    assert stop.value.code == 2
    line = one_line(capsys)
    assert message in line and line.endswith(" -h)"), line


# CELL NAMES
@pytest.mark.parametrize("argv", [
    ["characterize", "--cells", "nokit"],
    ["fit", "--cells", "inv_1", "nokit"],
    ["validate", "--cells", "nokit"],
    ["predict", "--vdd", "1.8", "--temp", "25", "--cells", "nokit"],
    ["sigma", "--cells", "nokit"],
    ["inversion", "--cells", "nokit"],
    ["margin", "--vdd", "1.8", "--temp", "25", "--slew", "0.1", "--load", "0.01", "--cells", "nokit"],
    ["mismatch", "--cell", "nokit"],
])
def test_unknown_cell_exits_2_listing_the_known_cells(argv, capsys):
    assert cli.main(argv) == 2
    line = one_line(capsys)
    assert "unknown cell nokit" in line
    assert all(name in line for name in cells.CELLS)


@pytest.mark.parametrize("command", ["sigma", "sampling", "order"])
@pytest.mark.parametrize("name", ["a21oi_1", cells.PREFIX + "a21oi_1"])
def test_cell_without_sigma_exits_2(tmp_path, monkeypatch, capsys, command, name):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["--sample", "ci", command, "--cells", "inv_1", name]) == 2
    assert one_line(capsys) == "pavtfit: a21oi_1 has no sigma in this configuration, whose sigma cells are inv_1"
    assert not (tmp_path / "build").exists()


def test_sigma_cells_by_short_and_full_name(config):
    local = configuration.for_sample(copy.deepcopy(config), "library")
    sampling = Sampling(flow.Project(local))
    assert sampling.cells(None) == sampling.cells() == [cells.cell(name) for name in local["sigma"]["cells"]]
    # the configured order, whatever the order asked
    for asked in (["nand2_1", cells.PREFIX + "inv_1"], [cells.PREFIX + "inv_1", "nand2_1"]):
        assert sampling.cells(asked) == [cells.cell("inv_1"), cells.cell("nand2_1")]
    local["sigma"]["cells"] = []
    with pytest.raises(flow.FlowError, match="inv_1 has no sigma in this configuration, whose sigma cells are none"):
        Sampling(flow.Project(local)).cells(["inv_1"])


def test_cell_lookup_takes_short_and_full_names():
    assert cells.cell("inv_1") is cells.cell(cells.PREFIX + "inv_1")
    with pytest.raises(KeyError, match="unknown cell nokit"):
        cells.cell("nokit")
    with pytest.raises(cells.UnknownCell):
        cells.cell(cells.PREFIX + "nokit")


# COUNTS
@pytest.mark.parametrize("limit", ["-1", "-1000"])
def test_negative_limit_exits_2(tmp_path, monkeypatch, capsys, limit):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["characterize", "--points", "training", "--cells", "inv_1", "--limit", limit]) == 2
    assert one_line(capsys) == f"pavtfit: --limit {limit}: a count of runs is never negative"
    assert not (tmp_path / "build").exists()


# CONFIGURATION FILE
def test_missing_configuration_exits_2(tmp_path, capsys):
    path = tmp_path / "none.toml"
    assert cli.main(["--config", str(path), "cells"]) == 2
    assert one_line(capsys) == f"pavtfit: configuration {path}: no such file"


def test_configuration_folder_exits_2(tmp_path, capsys):
    assert cli.main(["--config", str(tmp_path), "cells"]) == 2
    assert one_line(capsys) == f"pavtfit: configuration {tmp_path} is a folder, not a file"


def test_truncated_configuration_names_the_line(tmp_path, capsys):
    text = COMMITTED.read_text()
    path = tmp_path / "pavtfit.toml"
    path.write_text(text[:text.index("  [1.57, -20.0],")])
    assert cli.main(["--config", str(path), "cells"]) == 2
    line = one_line(capsys)
    assert str(path) in line and f"line {len(path.read_text().splitlines())}" in line


def test_garbled_configuration_names_the_line(tmp_path, capsys):
    path = garbled(tmp_path, 'process = "tt"', 'process = "tt')
    assert cli.main(["--config", str(path), "cells"]) == 2
    line = one_line(capsys)
    row = COMMITTED.read_text().splitlines().index('process = "tt"') + 1
    assert str(path) in line and f"line {row}," in line


# SCHEMA
@pytest.mark.parametrize("old, new, message", [
    (CELL_LINE, CELL_LINE.replace("cells", "celss", 1), "unknown key celss"),
    ("samples = 50", "samples = 50\nsamplez = 50", "unknown key sigma.samplez"),
    (CELL_LINE, CELL_LINE.replace('["inv_1", "inv_4", "nand2_1", "nor2_1", "a21oi_1", "mux2_1"]', '"inv_1"'),
     "cells is 'inv_1', not a list of cell names"),
    (CELL_LINE, CELL_LINE.replace('"inv_4"', '"nokit"'), "cells is ['inv_1', 'nokit'"),
    ("workers = 0", 'workers = "many"', "workers is 'many', not a whole number"),
    ("workers = 0", "workers = -1", "workers is -1, not a whole number of at least 0"),
    ("samples = 50", 'samples = "fifty"', "sigma.samples is 'fifty', not a whole number"),
    ("samples = 50", "samples = 1", "sigma.samples is 1, not a whole number of at least 2"),
    ("vdd = [1.20, 1.95]", "vdd = 1.2", "domain.vdd is 1.2, not a pair of voltages"),
    ("vdd = [1.20, 1.95]", "vdd = [1.95, 1.20]", "domain.vdd is [1.95, 1.2], not a pair"),
    ("reltol = 1e-5", "reltol = nan", "simulation.reltol is nan, not a positive number"),
    ("reltol = 1e-5", "reltol = 0", "simulation.reltol is 0, not a positive number"),
    ('kit_corners = ["tt_025C_1v80", "tt_100C_1v80"]', 'kit_corners = ["tt_025C_1v80", "typical"]',
     "points.kit_corners is ['tt_025C_1v80', 'typical'], not a list of corner names"),
    ("sampling = false", 'sampling = "false"', "ci.sampling is 'false', not true or false"),
    ("stages = 11", "stages = 11.0", "rings.stages is 11.0, not a whole number"),
    ('header_corner = "tt_025C_1v80"', "", "no header_corner"),
    ("max_step_ns = 2.0", "", "no simulation.max_step_ns"),
])
def test_bad_key_exits_2_naming_it(tmp_path, capsys, old, new, message):
    path = garbled(tmp_path, old, new)
    assert cli.main(["--config", str(path), "cells"]) == 2
    line = one_line(capsys)
    assert line.startswith(f"pavtfit: {path}: ") and message in line, line


def test_missing_sigma_section_exits_2(tmp_path, capsys):
    path = cut(tmp_path, "[sigma]", "[ci]")
    assert cli.main(["--config", str(path), "cells"]) == 2
    assert one_line(capsys) == f"pavtfit: {path}: no [sigma] section"


def test_missing_ci_section_stops_the_ci_sample_only(tmp_path, capsys):
    path = cut(tmp_path, "[ci]", "[grid]")
    assert cli.main(["--config", str(path), "--sample", "ci", "cells"]) == 2
    assert "no [ci] section" in one_line(capsys)
    assert cli.main(["--config", str(path), "cells"]) == 0


def test_section_that_is_not_a_table_exits_2(tmp_path, capsys):
    path = cut(tmp_path, "[grid]", "[rings]")
    path.write_text("grid = 3\n" + path.read_text())
    assert cli.main(["--config", str(path), "cells"]) == 2
    assert "grid is 3, not a [grid] section" in one_line(capsys)


def test_just_inside_each_limit_passes():
    local = tomllib.loads(COMMITTED.read_text())
    local.update(workers=0, cells=[cells.PREFIX + "inv_1"])
    local["sigma"].update(samples=2, cells=[], seed_base=1)
    local["simulation"]["trtol"] = 1
    local["domain"]["vdd"] = [1.20, 1.2000001]
    configuration.check(local, "here")


# REAL BUGS
def test_an_unexpected_error_keeps_its_traceback(monkeypatch):
    def broken(project, args):
        raise ZeroDivisionError("planted")
    monkeypatch.setattr(configuration, "cmd_corners", broken)
    with pytest.raises(ZeroDivisionError):
        cli.main(["corners"])
