import pytest

from conftest import INVERTER, REPO
from pavtfit import checks, flow
from pavtfit.deck import Point

SLEW, LOAD = 1.5, 0.0005   # ns and pF
BUILD = REPO / "build"
HELD_OUT = flow.load_config(REPO / "pavtfit.toml")["points"]["held_out"]


def test_measured_negative(bench, simulate):
    point = Point(1.80, 25.0)
    slews, loads = bench.kit_grid
    assert SLEW in slews and LOAD in loads
    result = simulate(bench.deck(point, [SLEW], [LOAD]))
    assert result["ok"], result["missing"]
    delay = bench.tables(result["values"], point, [SLEW], [LOAD])["cell_fall"][0, 0]

    # -22.4 ps when measured in the deck of the whole grid
    assert delay < 0
    assert delay == pytest.approx(-0.0225, abs=0.003)


@pytest.mark.build
@pytest.mark.parametrize("vdd, temp", HELD_OUT)
def test_negative_delay_predicted_at_held_out_point(vdd, temp, bench, simulate):
    # CI runs no nominal deck at the held-out points, so the entry is simulated here alone
    model_path = BUILD / "model" / f"{INVERTER}.json"
    assert model_path.is_file(), f"{model_path} is missing: run the build first"

    project = flow.Project(flow.load_config(REPO / "pavtfit.toml"), root=REPO)
    cell = project.cells(["inv_1"])[0]
    point = Point(vdd, temp)
    model, _ = project.model(cell)
    i = model["grid"]["slews"].index(SLEW)
    j = model["grid"]["loads"].index(LOAD)
    predicted = project.predicted(cell, point, model)[0]["A/none"]["cell_fall"][i:i + 1, j:j + 1]
    result = simulate(bench.deck(point, [SLEW], [LOAD]))
    assert result["ok"], result["missing"]
    direct = bench.tables(result["values"], point, [SLEW], [LOAD])["cell_fall"]
    record = checks.worst(predicted, direct)
    assert record["passed"], (f"({vdd} V, {temp} C): predicted {record['predicted'] * 1e3:.2f} ps, "
                              f"direct {record['direct'] * 1e3:.2f} ps, {record['ratio']:.2f} of the bound")
