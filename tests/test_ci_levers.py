import copy
import tomllib

import pytest

from conftest import REPO
from pavtfit import configuration, flow, heldout
from pavtfit.deck import Point, corner_name


@pytest.fixture(scope="module")
def written():
    """pavtfit.toml as the file holds it, read apart from the product's loader."""
    with open(REPO / "pavtfit.toml", "rb") as handle:
        return tomllib.load(handle)


def signoff_config(name):
    with open(REPO / "signoff" / name, "rb") as handle:
        return tomllib.load(handle)


def sample_project(config, sample, tmp_path):
    return flow.Project(configuration.for_sample(copy.deepcopy(config), sample), root=tmp_path)


# CI CONFIGURATION
def test_ci_sigma_grid_is_the_library_lines_up_to_1v50(config, written):
    ci = configuration.for_sample(copy.deepcopy(config), "ci")["sigma"]
    library = written["sigma"]
    assert ci["training_vdd"] == written["ci"]["sigma_training_vdd"]
    assert ci["training_vdd"] == [v for v in library["training_vdd"] if v <= 1.50]
    assert ci["training_temp"] == library["training_temp"]
    assert len(ci["training_vdd"]) * len(ci["training_temp"]) == 30
    assert len(library["training_vdd"]) * len(library["training_temp"]) == 48


def test_ci_sigma_held_out_points_lie_inside_the_ci_span(config, written):
    ci = configuration.for_sample(copy.deepcopy(config), "ci")["sigma"]
    assert ci["held_out"] == written["ci"]["sigma_held_out"]
    assert all(point in written["sigma"]["held_out"] for point in ci["held_out"])
    for vdd, temp in ci["held_out"]:
        assert min(ci["training_vdd"]) < vdd < max(ci["training_vdd"])
        assert min(ci["training_temp"]) < temp < max(ci["training_temp"])
        assert vdd not in ci["training_vdd"] and temp not in ci["training_temp"]


def test_ci_judges_third_and_kit_and_skips_sampling(config, written):
    ci = configuration.for_sample(copy.deepcopy(config), "ci")
    assert ci["points"]["judged"] == written["ci"]["judged"] == ["third", "kit"]
    assert ci["sigma"]["sampling"] is False
    assert ci["cells"] == written["ci"]["cells"]
    assert ci["sigma"]["cells"] == written["ci"]["sigma_cells"]
    assert ci["points"]["inversion_vdd"] == written["ci"]["inversion_vdd"]


def test_library_values_are_the_file_values(config, written):
    assert configuration.for_sample(copy.deepcopy(config), "library") == written
    assert written["points"]["judged"] == ["held_out", "fresh", "third"]
    assert written["sigma"].get("sampling", True) is True


def test_ci_sample_leaves_the_library_configuration_alone(config, written):
    local = copy.deepcopy(config)
    ci = configuration.for_sample(local, "ci")
    assert local == written
    for key in ("samples", "seed_base", "sampling_samples", "between_point"):
        assert ci["sigma"][key] == written["sigma"][key]
    for key in ("training_vdd", "training_temp", "held_out", "fresh", "third", "kit_corners"):
        assert ci["points"][key] == written["points"][key]


def test_ci_corners_are_kit_corners_and_third_set_points(written):
    ci = written["ci"]
    kit = [flow.parse_corner(name) for name in written["points"]["kit_corners"]]
    off_grid = [Point(*pair) for pair in ci["corners"] if Point(*pair) not in kit]
    assert len(off_grid) == 2
    assert all([p.vdd, p.temp] in written["points"]["third"] for p in off_grid)
    span = ci["sigma_training_vdd"], written["sigma"]["training_temp"]
    inside = [p for p in off_grid if min(span[0]) <= p.vdd <= max(span[0])
              and min(span[1]) <= p.temp <= max(span[1])]
    assert [p.tag for p in inside] == ["tt_n22C_1v45"]
    assert [p.tag for p in off_grid if p not in inside] == ["tt_115C_1v93"]


def test_ci_rebuilt_library_is_the_lvf_corner():
    signoff = signoff_config("pavtfit.toml")
    assert [entry["committed"] for entry in signoff["rebuilt"]] == [
        f"lib/pavtfit_sky130hd__{corner_name(1.45, -22.0)}.lib"]
    assert corner_name(1.45, -22.0) in [corner["name"] for corner in signoff["corner"]]


def test_nominal_signoff_has_the_library_cells_and_corners():
    nominal, library = signoff_config("pavtfit-nominal.toml"), signoff_config("pavtfit-library.toml")
    assert nominal["include"] == library["include"] == "signoff/pavtfit-library.limits.toml"
    assert nominal["library"] == library["library"]
    assert nominal["corner"] == library["corner"]
    assert "rebuilt" not in nominal and "fault" not in nominal


# GARBLED CI SECTION
@pytest.mark.parametrize("change, message", [
    (lambda ci: ci.pop("sigma_training_vdd"), "no ci.sigma_training_vdd"),
    (lambda ci: ci.pop("judged"), "no ci.judged"),
    (lambda ci: ci.update(sigma_training_temp=[25.0]), "unknown key ci.sigma_training_temp"),
    (lambda ci: ci.update(sampling="false"), "sampling is 'false'"),
])
def test_garbled_ci_section_fails(config, change, message):
    local = copy.deepcopy(config)
    change(local["ci"])
    with pytest.raises(flow.FlowError, match=message):
        configuration.for_sample(local, "ci")


def test_missing_ci_section_fails(config):
    local = copy.deepcopy(config)
    del local["ci"]
    with pytest.raises(flow.FlowError, match=r"no \[ci\] section"):
        configuration.for_sample(local, "ci")


def test_library_sampling_flag_must_be_true_or_false(config):
    local = copy.deepcopy(config)
    local["sigma"]["sampling"] = 0
    with pytest.raises(flow.FlowError, match="sampling is 0"):
        configuration.for_sample(local, "library")


# POINT SETS
def test_nominal_sets_of_each_sample(config, tmp_path):
    assert sample_project(config, "library", tmp_path).nominal_sets() == [
        "training", "held_out", "fresh", "third", "kit", "inversion"]
    assert sample_project(config, "ci", tmp_path).nominal_sets() == [
        "training", "third", "kit", "inversion"]


def test_judged_sets_follow_the_configured_order(config, tmp_path):
    project = sample_project(config, "ci", tmp_path)
    project.config["points"]["judged"] = ["kit", "held_out"]
    assert list(project.judged_sets()) == ["kit", "held_out"]
    assert project.nominal_sets() == ["training", "kit", "held_out", "inversion"]


@pytest.mark.parametrize("kit_corners", [["tt_025C_1v80", "tt_100C_1v80"], ["tt_100C_1v80", "tt_025C_1v80"]])
def test_judged_kit_set_leaves_out_a_training_corner(config, tmp_path, kit_corners):
    project = sample_project(config, "ci", tmp_path)
    project.config["points"]["kit_corners"] = kit_corners
    assert Point(1.80, 25.0) in project.training_points()
    assert project.judged_sets()["kit"] == [Point(1.80, 100.0)]


@pytest.mark.parametrize("name", ["tt_026C_1v80", "tt_025C_1v81"])
def test_kit_corner_just_off_a_training_point_is_judged(config, tmp_path, name):
    project = sample_project(config, "ci", tmp_path)
    project.config["points"]["kit_corners"] = ["tt_025C_1v80", name]
    assert [p.tag for p in project.judged_sets()["kit"]] == [name]


@pytest.mark.parametrize("judged, message", [
    (None, "must be a list"), ([], "must be a list"), ("third", "must be a list"),
    (["third", "nokit"], "has nokit"), (["third", "third"], "names a set twice")])
def test_garbled_judged_list_fails(config, tmp_path, judged, message):
    project = sample_project(config, "library", tmp_path)
    if judged is None:
        del project.config["points"]["judged"]
    else:
        project.config["points"]["judged"] = judged
    with pytest.raises(flow.FlowError, match=message):
        project.judged_sets()
    with pytest.raises(flow.FlowError, match=message):
        project.nominal_sets()


def test_validate_with_no_judged_point_fails(config, tmp_path):
    project = sample_project(config, "ci", tmp_path)
    project.config["points"].update(judged=["kit"], kit_corners=["tt_025C_1v80"])
    with pytest.raises(flow.FlowError, match="hold no point"):
        heldout.validate(project, project.cells())
