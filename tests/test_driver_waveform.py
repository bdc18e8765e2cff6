import re

import numpy as np
import pytest

from pavtfit import deck, kit, liberty
from pavtfit.deck import Point

POINT = Point(1.80, 25.0)
SLEW = 0.0806684        # one slew of the refined axis, in ns


def written_waveform(text):
    group = re.search(r"normalized_driver_waveform\s*\(\s*\"\w+\"\s*\)\s*\{(.*?)\}", text, re.S)
    assert group, "no normalized_driver_waveform group"
    body = group.group(1)
    axes = [np.array([float(x) for x in re.search(rf'{name}\("([^"]*)"\)', body).group(1).split(",")])
            for name in ("index_1", "index_2")]
    rows = re.findall(r'"([^"]*)"', body.split("values", 1)[1])
    values = np.array([[float(x) for x in row.split(",")] for row in rows])
    assert values.shape == (len(axes[0]), len(axes[1]))
    return axes[0], axes[1], values


def deck_ramp(text):
    """Start and end of the input's first edge in the deck's pwl, in ns."""
    source = next(line for line in text.splitlines() if line.startswith("va_"))
    times = [float(t[:-1]) for t in re.findall(r"([0-9.]+n)", source)]
    return times[0], times[1]


@pytest.fixture
def library(project, tmp_path):
    slews = project.waveform_slews()
    path = tmp_path / "w.lib"
    text = liberty.write_library(path, POINT, project.header, [], ["test"], slews)
    return text, slews


def test_waveform_is_the_deck_ramp(project, bench, library):
    text, slews = library
    index_1, index_2, values = written_waveform(text)
    np.testing.assert_allclose(index_1, slews, rtol=1e-6)
    row = values[list(np.round(index_1, 7)).index(round(SLEW, 7))]

    loads = bench.kit_grid[1][:1]
    start, end = deck_ramp(bench.deck(POINT, [SLEW], loads))
    ramp = end - start
    # 0 to 100% of the swing takes exactly as long as the deck's pwl edge
    assert np.interp(1.0, index_2, row) - np.interp(0.0, index_2, row) == pytest.approx(ramp, rel=1e-5)
    # and 20% to 80% is the table slew itself, so 10% to 90% or a factor of 2 shows here
    assert np.interp(0.8, index_2, row) - np.interp(0.2, index_2, row) == pytest.approx(SLEW, rel=1e-5)
    # by hand: 0.0806684 / 0.6 = 0.1344473 ns to the rail, 20% at 0.0268895 ns
    assert np.interp(1.0, index_2, row) == pytest.approx(0.1344473, rel=1e-6)
    assert np.interp(0.2, index_2, row) == pytest.approx(0.0268895, rel=1e-5)


def test_no_kit_waveform(library):
    text, _ = library
    kit_text = kit.liberty_path("sky130A", "tt_025C_1v80").read_text()
    kit_axis = re.search(r'normalized_driver_waveform.*?index_1\("([^"]*)"\)', kit_text, re.S).group(1)
    index_1, _, _ = written_waveform(text)
    assert len(index_1) != len(kit_axis.split(","))
    assert "0.0166666670" not in text
    assert "Driver waveform: the linear ramp that the decks apply" in text


def test_waveform_values_follow_the_thresholds(project):
    # a header with 10% and 90% slew thresholds gives a ramp of slew / 0.8
    header = project.header
    wide = dict(header.thresholds, slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0)
    other = kit.Header(wide, header.units, header.capacitive_load_unit, header.voltage_names, "test")
    lines = "\n".join(liberty.driver_waveform(other, [SLEW]))
    _, index_2, values = written_waveform(lines)
    assert np.interp(1.0, index_2, values[0]) == pytest.approx(SLEW / 0.8, rel=1e-5)
    assert deck.ramp_ns(SLEW, other) == pytest.approx(SLEW / 0.8)
