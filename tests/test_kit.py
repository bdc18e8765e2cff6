import re

import pytest

from pavtfit import kit
from pavtfit.kit import KitError

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def header_text():
    text = kit.liberty_path("sky130A", CORNER).read_text()
    return text[:text.index("\n    cell (")]


def test_real_header():
    header = kit.read_header("sky130A", CORNER)
    for edge in ("rise", "fall"):
        assert header.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header.thresholds["slew_derate_from_library"] == 1.0
    assert header.units["time_unit"] == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")


def test_header_text_parses(header_text):
    assert kit.parse_header(header_text).thresholds["slew_lower_threshold_pct_rise"] == 20.0


def test_missing_key_is_named(header_text):
    text = re.sub(r"^\s*slew_lower_threshold_pct_rise\s*:.*\n", "", header_text, flags=re.M)
    assert "slew_lower_threshold_pct_rise" not in text
    with pytest.raises(KitError, match="slew_lower_threshold_pct_rise"):
        kit.parse_header(text)


@pytest.mark.parametrize("group", ['operating_conditions ("tt_025C_1v80")', 'wire_load("Medium")',
                                   "normalized_driver_waveform"])
def test_cut_in_a_group(header_text, group):
    start = header_text.index(group)
    middle = header_text.index("\n", header_text.index("{", start) + 1) + 1
    with pytest.raises(KitError):
        kit.parse_header(header_text[:middle])


def test_group_without_closing_brace(header_text):
    # the rest of the file is intact, so every key is still there to be read
    start = header_text.index('operating_conditions ("tt_025C_1v80")')
    close = header_text.index("}", start)
    text = header_text[:close] + header_text[close + 1:] + '\n    cell ("x") {\n    }\n}\n'
    with pytest.raises(KitError, match="garbled"):
        kit.parse_header(text)


def test_threshold_not_a_number(header_text):
    text = re.sub(r"(input_threshold_pct_rise\s*:\s*)[0-9.]+", r"\g<1>fifty", header_text)
    with pytest.raises(KitError, match="input_threshold_pct_rise"):
        kit.parse_header(text)


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        kit.read_header("nokit", CORNER)
