import pytest

from pavtfit import pocv
from pavtfit.cells import cell
from pavtfit.checks import CheckError

from conftest import CASES, LVF_CASE, lvf_library

INVERTER = cell("inv_1")
I, J = LVF_CASE["entry"]
SLEW, LOAD = LVF_CASE["slews"][I], LVF_CASE["loads"][J]
QUANTILES = (3.0, 4.0)
EDGES = {"rise": "cell_rise", "fall": "cell_fall"}


def known(side, edge):
    return LVF_CASE["sigma"][EDGES[edge]][side][I][J]


def output(quantiles=(0.0, 3.0), mean=0.08454, sigma=0.00368):
    lines = []
    for kind, sign in (("min", -1), ("max", 1)):
        for edge in ("rise", "fall"):
            lines.append(f"mean {kind} {edge} {mean:.6f}")
            lines += [f"arrival {kind} {edge} {q} {mean + sign * q * sigma:.6f}" for q in quantiles]
    return "\n".join(lines) + "\n"


# PARSER
def test_parse_and_shift():
    found = pocv.parse(output(), [0.0, 3.0])
    for side in ("early", "late"):
        for edge in ("rise", "fall"):
            assert pocv.shifts(found)[(side, edge)][3.0] == pytest.approx(0.01104, abs=1e-6)


@pytest.mark.parametrize("change, match", [
    (lambda t: t + "Warning: a line of its own\n", "is not read"),
    (lambda t: t.replace("mean max fall 0.084540", "mean max fall 0.08x4540"), "no number"),
    (lambda t: t.replace("mean max fall", "mean max fall 3.0"), "is not read"),
    (lambda t: t.replace("arrival max fall 3.0 0.095580\n", ""), "no arrival of the max path to a fall"),
    (lambda t: t.replace("mean min rise 0.084540\n", ""), "no mean of the min path to a rise"),
    (lambda t: t + "arrival max rise 3.0 0.095580\n", "repeats"),
    (lambda t: t + "arrival max rise 5.0 0.102940\n", "not asked for"),
    (lambda t: "", "no mean"),
])
def test_parse_refuses(change, match):
    with pytest.raises(CheckError, match=match):
        pocv.parse(change(output()), [0.0, 3.0])


def test_quantile_zero_must_be_the_mean():
    text = output().replace("arrival max rise 0.0 0.084540", "arrival max rise 0.0 0.084543")
    with pytest.raises(CheckError, match="not the mean"):
        pocv.shifts(pocv.parse(text, [0.0, 3.0]))


# 1% COMPARISON
@pytest.mark.parametrize("ratio, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_shift_bound(ratio, passed):
    assert pocv.shift_check(0.01104 * ratio, 0.01104)["passed"] is passed


@pytest.mark.parametrize("found, expected", [(0.011, 0.0), (0.011, -0.01), (float("nan"), 0.011)])
def test_shift_check_refuses(found, expected):
    with pytest.raises(CheckError):
        pocv.shift_check(found, expected)


# OPENSTA
@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return lvf_library(tmp_path_factory.mktemp("pocv") / "inv_1.lib")


@pytest.fixture(scope="module")
def found(library, tmp_path_factory):
    return pocv.shifts(pocv.run_sta(library, INVERTER, "A", SLEW, LOAD, QUANTILES,
                                    tmp_path_factory.mktemp("sta")))


def test_known_sigma_at_the_entry():
    # late above early at the rise and below it at the fall
    assert known("late", "rise") == 0.00368
    assert known("early", "rise") < known("late", "rise")
    assert known("early", "fall") > known("late", "fall")


@pytest.mark.parametrize("k", QUANTILES)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", ["late", "early"])
def test_opensta_shift_is_k_sigma(found, side, edge, k):
    record = pocv.shift_check(found[(side, edge)][k], k * known(side, edge))
    assert record["passed"], record


@pytest.mark.parametrize("k", QUANTILES)
def test_doubled_sigma_fails(tmp_path, k):
    doubled = lvf_library(tmp_path / "doubled.lib", late_scale=2.0)
    shifted = pocv.shifts(pocv.run_sta(doubled, INVERTER, "A", SLEW, LOAD, [k], tmp_path / "sta"))
    for edge in ("rise", "fall"):
        record = pocv.shift_check(shifted[("late", edge)][k], k * known("late", edge))
        assert not record["passed"]
        assert record["error_pct"] == pytest.approx(100.0, abs=1.0)


def test_missing_library(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        pocv.run_sta(tmp_path / "none.lib", INVERTER, "A", SLEW, LOAD, QUANTILES, tmp_path / "sta")


@pytest.mark.parametrize("keep", [0.4, 0.9])
def test_garbled_library(tmp_path, library, keep):
    text = library.read_text()
    path = tmp_path / "garbled.lib"
    path.write_text(text[:int(len(text) * keep)])
    with pytest.raises(CheckError, match="sta exited with 1"):
        pocv.run_sta(path, INVERTER, "A", SLEW, LOAD, QUANTILES, tmp_path / "sta")


def test_nonzero_exit(tmp_path, library):
    with pytest.raises(CheckError, match="sta exited with 3"):
        pocv.run_sta(library, INVERTER, "A", SLEW, LOAD, [3.0], tmp_path / "sta",
                     script=CASES / "pocv_exit.tcl")


def test_sta_not_on_path(tmp_path, library, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="not on PATH"):
        pocv.run_sta(library, INVERTER, "A", SLEW, LOAD, QUANTILES, tmp_path / "sta")


def test_unknown_pin(tmp_path, library):
    with pytest.raises(CheckError, match="no input B"):
        pocv.run_sta(library, INVERTER, "B", SLEW, LOAD, QUANTILES, tmp_path / "sta")
