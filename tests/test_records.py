import json

import pytest

from pavtfit import checks, flow, inversion, predict, proof, records, report, ring_gate
from pavtfit.rings import RingError


@pytest.fixture
def reports(tmp_path):
    folder = records.folder(tmp_path / "build")
    folder.mkdir(parents=True)
    return folder


# ONE FORM OF ERROR
@pytest.mark.parametrize("content, what", [
    (None, "is missing: run pavtfit validate$"),
    ('{"cells": {"inv_1": {"passed": tr', r"cannot be read \(not JSON, Expecting value at line 1 column 32\): "
                                         "run pavtfit validate again$"),
    ("", r"cannot be read \(not JSON, Expecting value at line 1 column 1\): run pavtfit validate again$"),
    ('[{"cells": {}}]', r"cannot be read \(a list, not an object\): run pavtfit validate again$"),
    ('{"sets": {}}', r"cannot be read \(no cells\): run pavtfit validate again$"),
    ('{"cells": ["inv_1"]}', r"cannot be read \(cells is a list, not an object\): run pavtfit validate again$"),
    (b'{"cells": {"\xff": 1}}', r"cannot be read \(not UTF-8 text, byte 12\): run pavtfit validate again$"),
], ids=["missing", "truncated", "empty", "list", "no_cells", "cells_not_an_object", "not_utf8"])
def test_a_bad_record_fails_with_one_line(reports, content, what):
    path = reports / "held_out.json"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    with pytest.raises(records.RecordError) as caught:
        records.read(path, "validate", {"cells": dict})
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path} ")
    assert caught.match(what)


def test_a_folder_in_place_of_a_record_fails(reports):
    (reports / "held_out.json").mkdir()
    with pytest.raises(records.RecordError, match=r"held_out.json cannot be read \(a folder, not a file\)$"):
        records.read(reports / "held_out.json")


def test_a_record_that_is_not_required(reports):
    assert records.read(reports / "sigma_between.json", required=False) is None
    (reports / "sigma_between.json").write_text('{"rows": [')
    with pytest.raises(records.RecordError, match="sigma_between.json cannot be read"):
        records.read(reports / "sigma_between.json", required=False)


def test_written_and_read_back(reports):
    record = {"cells": {"inv_1": {"passed": True, "tables": {"A/none/cell_rise": {"ratio": 0.5}}}}, "bound": "b"}
    path = records.write(reports / "sub" / "held_out.json", record)
    assert path.read_text() == json.dumps(record, indent=1)
    assert records.read(path, "validate", {"cells": dict, "bound": str}) == record
    assert [p.name for p in path.parent.iterdir()] == ["held_out.json"]


# EVERY READER, THE SAME FORM
def project_at(config, tmp_path):
    return flow.Project(config, root=tmp_path)


def readers(project):
    cell = project.cells(["inv_1"])[0]
    folder = records.folder(project.build)
    return {
        "predict": (folder / "held_out.json", flow.FlowError,
                    lambda: predict.read_report(project, "held_out", "validate")),
        "inversion": (folder / "held_out.json", inversion.InversionError, lambda: inversion.read_held_out(project)),
        "proof": (folder / "held_out_sigma.json", proof.ProofError,
                  lambda: proof.gate_errors(project, cell, "a", "b")),
        "rings": (folder / "rings.json", RingError, lambda: ring_gate.read_report(project)),
        "report": (folder / "held_out.json", checks.CheckError,
                   lambda: report.read_report(folder / "held_out.json")),
    }


@pytest.mark.parametrize("reader", ["predict", "inversion", "proof", "rings", "report"])
@pytest.mark.parametrize("content, what", [(None, "is missing"), ('{"cells": {', "cannot be read (not JSON, "),
                                           ('"cells"', "cannot be read (a string, not an object)")],
                         ids=["missing", "truncated", "string"])
def test_every_reader_names_the_record(config, tmp_path, reader, content, what):
    project = project_at(config, tmp_path)
    path, error, read = readers(project)[reader]
    path.parent.mkdir(parents=True, exist_ok=True)
    if content is not None:
        path.write_text(content)
    with pytest.raises(error) as caught:
        read()
    assert str(caught.value).startswith(f"{path} {what}")
    assert "\n" not in str(caught.value)


def test_model_record_garbled(config, tmp_path):
    project = project_at(config, tmp_path)
    cell = project.cells(["inv_1"])[0]
    path = project.build / "model" / f"{cell.full_name}.json"
    with pytest.raises(flow.FlowError, match=f"{path} is missing: run pavtfit fit$"):
        project.model(cell)
    path.parent.mkdir(parents=True)
    path.write_text('{"cell": "sky130_fd_sc_hd__inv_1", "tables": {"A/none/cell_rise": [')
    with pytest.raises(flow.FlowError, match=r"inv_1.json cannot be read \(not JSON, .*\): run pavtfit fit again$"):
        project.model(cell)
    path.write_text('{"grid": {}, "tables": [], "capacitance": {}}')
    with pytest.raises(flow.FlowError, match=r"cannot be read \(tables is a list, not an object\)"):
        project.model(cell)


# MODEL HASHES
@pytest.mark.parametrize("entry, sigma, judged", [
    ({"model_sha256": "a"}, None, True),
    ({"model_sha256": "b"}, None, False),
    (None, None, False),
    ({"passed": True}, None, False),
    ({"model_sha256": "a", "sigma_sha256": "s"}, "s", True),
    ({"model_sha256": "a", "sigma_sha256": "t"}, "s", False),
    ({"model_sha256": "a"}, "s", False),
    ({"model_sha256": "b", "sigma_sha256": "s"}, "s", False),
])
def test_judges_names_this_model(entry, sigma, judged):
    assert records.judges(entry, "a", sigma) is judged


def test_digest_is_of_the_bytes(tmp_path):
    (tmp_path / "a").write_bytes(b"one")
    (tmp_path / "b").write_bytes(b"one ")
    assert records.digest(tmp_path / "a") != records.digest(tmp_path / "b")
    assert records.digest(tmp_path / "a") == "7692c3ad3540bb803c020b3aee66cd8887123234ea0c6e7143c0add73ff431ed"
