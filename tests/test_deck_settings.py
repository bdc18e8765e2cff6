import re

import numpy as np
import pytest

from pavtfit import kit
from pavtfit.deck import Point
from pavtfit.measure import TABLES

POINT = Point(1.80, 25.0)
ROW = 3


@pytest.fixture(scope="module")
def row(bench):
    slews, loads = bench.kit_grid
    return [slews[ROW]], loads


@pytest.fixture(scope="module")
def reference(bench, row):
    return bench.deck(POINT, *row)


def tables(bench, simulate, text, row):
    result = simulate(text)
    assert result["ok"], result["missing"][:5] + result["errors"]
    return bench.tables(result["values"], POINT, *row)


def test_model_subset_matches_full_library(bench, simulate, reference, row):
    models = kit.models_dir(bench.project.config["kit"])
    lines = reference.splitlines()
    kept = [line for line in lines
            if not (line.startswith(".include") and str(models) in line or line.startswith(".param MC_"))]
    assert len(lines) - len(kept) >= 2, "the deck no longer includes the model files it was expected to"
    kept.insert(1, f".lib {models}/sky130.lib.spice tt")

    subset = tables(bench, simulate, reference, row)
    full = tables(bench, simulate, "\n".join(kept) + "\n", row)
    for table in TABLES:
        np.testing.assert_allclose(subset[table], full[table], rtol=1e-3, err_msg=table)


@pytest.mark.parametrize("point, slew_index", [(POINT, ROW), (Point(1.20, -40.0), -1)])
def test_step_settings_against_1ps(bench, simulate, point, slew_index):
    # the slowest row at 1.20 V and -40 C was 0.24% off in fall_transition (0.98% at reltol 1e-4)
    slews, loads = bench.kit_grid
    row = ([slews[slew_index]], loads)
    text = bench.deck(point, *row)
    fine, count = re.subn(r"^(tran \S+ \S+ 0 )\S+$", r"\g<1>1p", text, flags=re.M)
    transients = sum(line.startswith("tran ") for line in text.splitlines())
    assert count == transients, f"{transients - count} tran lines without a maximum step"
    assert count == len(row[0]) * len(row[1]), f"{count} transients for {len(row[0]) * len(row[1])} entries"

    def measured(deck_text):
        result = simulate(deck_text)
        assert result["ok"], result["missing"][:5] + result["errors"]
        return bench.tables(result["values"], point, *row)

    usual, forced = measured(text), measured(fine)
    for table in TABLES:
        np.testing.assert_allclose(usual[table], forced[table], rtol=1e-2, err_msg=table)
