"""The mismatch-wiring check: kit figures by hand, its bands, unread runs, and real runs of inv_1."""
import copy
import math
import re
import shutil

import numpy as np
import pytest

from pavtfit import flow, kit, mismatch, pool
from pavtfit.deck import Point
from pavtfit.samples import Sampling

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"


@pytest.fixture(scope="module")
def models(config):
    return mismatch.kit_models(config["kit"], config.get("process", "tt"), str(kit.pdk_root()))


@pytest.fixture(scope="module")
def setup(project, models):
    cell, point = mismatch.configured(project)
    jobs, devices = mismatch.wiring_jobs(project, cell, point, models)
    return cell, point, jobs, devices


def kit_param(name):
    """A matching constant as written in models_global.spice, read here by a pattern of its own."""
    text = (kit.models_dir("sky130A") / "continuous" / "models_global.spice").read_text()
    values = re.findall(rf"^\+\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    assert len(values) == 1, name
    return float(values[0])


# EXPECTED SPREAD FROM THE KIT
@pytest.mark.parametrize("w, l", [(0.65, 0.15), (2.0, 0.5)])
def test_expected_spread_by_hand(models, w, l):
    # the device lines these hand formulas copy, so that a changed kit says so here
    fet = (kit.models_dir("sky130A") / "continuous" / "models_fet.spice").read_text()
    assert "delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in fet
    assert ("-0.0025/l+4e-4/(l*w)+sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt*mismatch_factor*MC_MM_SWITCH"
            "*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}") in fet
    # nfet_01v8: the draw sits in swx_vth, which the geometry factors of its threshold multiply
    geometry = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    nfet = kit_param("sw_mm_vth0_sky130_fd_pr__nfet_01v8") / math.sqrt(l * w) * geometry
    # pfet_01v8_hvt: the draw is added after the geometry factors
    pfet = kit_param("sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt") / math.sqrt(l * w)
    size = {"w": str(w), "l": str(l)}
    assert models.mismatch(NFET, size)["sigma_v"] == pytest.approx(nfet, rel=1e-12)
    assert models.mismatch(PFET, size)["sigma_v"] == pytest.approx(pfet, rel=1e-12)
    assert models.mismatch(PFET, size)["nominal_v"] == pytest.approx(-0.0025 / l + 4e-4 / (l * w), rel=1e-12)
    if (w, l) == (0.65, 0.15):
        assert geometry == pytest.approx(2.995, abs=1e-3)
        assert nfet * 1e3 == pytest.approx(32.19, abs=0.01)
        # inv_1's pfet is 1 wide
        inv_pfet = kit_param("sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt") / math.sqrt(l * 1.0)
        assert models.mismatch(PFET, {"w": "1", "l": str(l)})["sigma_v"] == pytest.approx(inv_pfet, rel=1e-12)
        assert inv_pfet * 1e3 == pytest.approx(14.20, abs=0.01)


def test_expected_spread_follows_the_section(models):
    # with MC_MM_SWITCH of the plain tt section the same devices have no spread
    plain = copy.copy(models)
    plain.globals = dict(models.globals, mc_mm_switch="0")
    assert plain.mismatch(NFET, {"w": "0.65", "l": "0.15"})["sigma_v"] == 0.0


# BANDS
def exact_columns(n, count, seed=3):
    """count columns of n values, each of mean 0 and sample deviation 1, uncorrelated exactly."""
    x = np.random.default_rng(seed).standard_normal((n, count))
    q, _ = np.linalg.qr(x - x.mean(axis=0))
    return q * math.sqrt(n - 1)


N = 50
REL = mismatch.K / math.sqrt(2 * (N - 1))
BAND_R = mismatch.K / math.sqrt(N)


@pytest.mark.parametrize("factor, passed", [(1 + 1.01 * REL, False), (1 + 0.99 * REL, True),
                                            (1 - 1.01 * REL, False), (1 - 0.99 * REL, True)])
def test_spread_band(factor, passed):
    z = exact_columns(N, 2)
    expected = {"n": 0.032, "p": 0.014}
    shifts = {"n": expected["n"] * factor * z[:, 0], "p": expected["p"] * z[:, 1]}
    devices, correlations, failed = mismatch.judge(expected, shifts)
    assert devices["n"]["passed"] is passed
    assert devices["p"]["passed"]
    assert correlations[0]["passed"]
    assert bool(failed) is not passed
    if not passed:
        assert failed[0].startswith("n: spread")


@pytest.mark.parametrize("r, passed", [(1.01 * BAND_R, False), (0.99 * BAND_R, True),
                                       (-1.01 * BAND_R, False), (-0.99 * BAND_R, True)])
def test_correlation_band(r, passed):
    z = exact_columns(N, 2)
    tied = r * z[:, 0] + math.sqrt(1 - r * r) * z[:, 1]
    expected = {"n": 0.032, "p": 0.014}
    devices, correlations, failed = mismatch.judge(expected, {"n": 0.032 * z[:, 0], "p": 0.014 * tied})
    assert correlations[0]["value"] == pytest.approx(r, abs=1e-12)
    assert correlations[0]["passed"] is passed
    assert all(d["passed"] for d in devices.values())
    assert failed == ([] if passed else [failed[0]])


def test_false_fail_under_a_thousandth():
    assert all(p < 1e-3 for p in mismatch.false_fail(N).values())


# UNREAD RUNS
def good_results(devices, models, seeds, scale=1.0):
    """Stored results that pass: mismatch-free values of the kit, then exact shifts of its spread."""
    z = exact_columns(len(seeds), len(devices))
    out = [{"ok": True, "values": {d["vector"]: models.mismatch(d["model"], d["params"])["nominal_v"]
                                   for d in devices}}]
    for k in range(len(seeds)):
        out.append({"ok": True, "values": {
            d["vector"]: (models.mismatch(d["model"], d["params"])["nominal_v"]
                          + scale * models.mismatch(d["model"], d["params"])["sigma_v"] * z[k, i])
            for i, d in enumerate(devices)}})
    return out


def test_synthetic_results_pass(setup, models):
    cell, point, jobs, devices = setup
    seeds = [job.meta["seed"] for job in jobs[1:]]
    report = mismatch.assess(cell, point, devices, models, good_results(devices, models, seeds), seeds)
    assert report["passed"], report["failed"]
    assert [d["model"] for d in report["devices"].values()] == [NFET, PFET]


@pytest.mark.parametrize("where", [0, 17])
@pytest.mark.parametrize("fault", ["garbled", "nan", "absent", "failed", "missing seed"])
def test_unread_delvto_fails(setup, models, fault, where):
    cell, point, jobs, devices = setup
    seeds = [job.meta["seed"] for job in jobs[1:]]
    results = good_results(devices, models, seeds)
    vector = devices[0]["vector"]
    if fault == "garbled":
        results[where]["values"][vector] = "-5.9e-0x2"
    elif fault == "nan":
        results[where]["values"][vector] = float("nan")
    elif fault == "absent":
        del results[where]["values"][vector]
    elif fault == "failed":
        results[where] = {"ok": False, "missing": [vector], "errors": ["Error: no such device"], "values": {}}
    else:
        results[where] = None
    report = mismatch.assess(cell, point, devices, models, results, seeds)
    assert not report["passed"]
    who = "mismatch-free deck" if where == 0 else f"seed {seeds[where - 1]}"
    assert any(reason.startswith(who) for reason in report["failed"]), report["failed"]
    assert "measured_mv" not in report["devices"][devices[0]["name"]]


def test_unparsed_line_fails(setup, models):
    # the pool's own reading of a log whose delvto line is garbled leaves the run failed
    cell, point, jobs, devices = setup
    seeds = [job.meta["seed"] for job in jobs[1:]]
    results = good_results(devices, models, seeds)
    log = "\n".join([f"{devices[0]['vector']} = -5.93546e-0x2", f"{devices[1]['vector']} = -2.32023e-02"])
    values, missing = pool.check_run(jobs[5].deck, log)
    assert missing == [devices[0]["vector"]]
    results[5] = {"ok": not missing, "missing": missing, "errors": [], "values": values}
    report = mismatch.assess(cell, point, devices, models, results, seeds)
    assert not report["passed"]
    assert any(r.startswith(f"seed {seeds[4]}: run failed") for r in report["failed"])


def test_wrong_mismatch_free_delvto_fails(setup, models):
    cell, point, jobs, devices = setup
    seeds = [job.meta["seed"] for job in jobs[1:]]
    results = good_results(devices, models, seeds)
    results[0]["values"][devices[1]["vector"]] = -0.0021   # the pfet's delvto at l = w = 1
    report = mismatch.assess(cell, point, devices, models, results, seeds)
    assert not report["passed"]
    assert any("mismatch-free delvto" in reason for reason in report["failed"])


@pytest.fixture
def own_store(config, extracted, tmp_path):
    shutil.copytree(extracted / "build" / "extracted", tmp_path / "build" / "extracted")
    return flow.Project(copy.deepcopy(config), root=tmp_path)


def test_garbled_store_fails_through_check(own_store, models):
    # every result is stored, so check runs nothing and judges what it finds
    project = own_store
    cell, point = mismatch.configured(project)
    jobs, devices = mismatch.wiring_jobs(project, cell, point, models)
    seeds = Sampling(project).seeds()
    for job, result in zip(jobs, good_results(devices, models, seeds)):
        pool.store_result(project.build / "runs", job, dict(result, cpu_s=0.0))
    assert mismatch.check(project, cell, point)["passed"]
    # the store keeps the first record of a key, so the good one goes first
    pool.result_path(project.build / "runs", jobs[9]).unlink()
    pool.store_result(project.build / "runs", jobs[9], {"ok": True, "cpu_s": 0.0,
                                                 "values": {devices[1]["vector"]: -0.01}})
    report = mismatch.check(project, cell, point)
    assert not report["passed"]
    assert f"seed {seeds[8]}: delvto of {devices[0]['name']} not read (None)" in report["failed"]


def test_point_outside_the_domain_is_refused(own_store):
    cell, _ = mismatch.configured(own_store)
    with pytest.raises(mismatch.MismatchError, match="outside"):
        mismatch.check(own_store, cell, Point(2.1, 25.0))


# REAL RUNS
def test_real_run_passes(project, tmp_path, capsys):
    cell, point = mismatch.configured(project)
    assert cell.name == "inv_1"
    status = mismatch.cmd_mismatch(project, type("Args", (), {"quiet": True})())
    out = capsys.readouterr().out
    report = __import__("json").loads((project.build / "reports" / "mismatch_wiring.json").read_text())
    assert status == 0, out
    assert report["passed"] and report["runs"] == 51 and report["seeds"] == list(range(1, 51))
    nfet, pfet = report["devices"].values()
    assert nfet["mismatch_free_mv"] == pytest.approx(0.0, abs=1e-6)
    assert pfet["mismatch_free_mv"] == pytest.approx(-14.0, abs=1e-3)
    assert (project.build / "reports" / "mismatch_wiring.md").is_file()
    assert len(out.strip().splitlines()) == 4


def test_real_run_with_doubled_mismatch_fails(own_store, monkeypatch):
    # a sample deck whose mismatch is scaled twice over: the expected spread stays the kit's
    class Doubled(Sampling):
        def jobs(self, cell, point, grid=None, label="sample"):
            out = super().jobs(cell, point, grid, label)
            for job in out:
                if job.meta["seed"] is not None:
                    job.deck = job.deck.replace("mismatch_factor=1", "mismatch_factor=2")
            return out

    monkeypatch.setattr(mismatch, "Sampling", Doubled)
    cell, point = mismatch.configured(own_store)
    report = mismatch.check(own_store, cell, point)
    assert not report["passed"]
    nfet, pfet = report["devices"].values()
    assert not nfet["passed"] and not pfet["passed"]
    assert nfet["measured_mv"] > nfet["band_mv"][1] and pfet["measured_mv"] > pfet["band_mv"][1]
    assert report["correlation"]["passed"]
