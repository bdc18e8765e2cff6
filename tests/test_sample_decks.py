import copy

import numpy as np
import pytest

from pavtfit import deck, flow
from pavtfit.deck import Point
from pavtfit.samples import Sampling

GRID = [0.0531329, 1.5], [0.0005, 0.0254232]


@pytest.fixture
def sampling(config, extracted):
    local = copy.deepcopy(config)
    local["sigma"]["samples"] = 3
    return Sampling(flow.Project(local, root=extracted))


def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith(("x_", "va_", "cl_", "fq_"))]


def run_values(simulate, text):
    result = simulate(text)
    assert result["ok"], result["missing"][:5] + result["errors"]
    return result["values"]


# SAME DEVICES AT EVERY POINT
def test_same_seed_same_instance_order(sampling):
    # a training point and a held-out point take the same seeds
    cell = sampling.project.cells(["inv_1"])[0]
    training, held_out = (sampling.jobs(cell, p) for p in (Point(1.20, -40.0), Point(1.225, -22.0)))
    assert [j.meta["seed"] for j in training] == [None, 1, 2, 3] == [j.meta["seed"] for j in held_out]
    for a, b in zip(training, held_out):
        assert [line.split()[0] for line in instance_lines(a.deck)] == \
               [line.split()[0] for line in instance_lines(b.deck)]
        assert ("seed=" in a.deck) == (a.meta["seed"] is not None)
    assert ".param MC_MM_SWITCH=0 " in training[0].deck and ".param MC_MM_SWITCH=1 " in training[1].deck


def test_mismatch_free_deck_is_the_nominal_deck(sampling):
    # inv_1 has one arc and state, so its nominal run serves as the mismatch-free sample
    project = sampling.project
    cell = project.cells(["inv_1"])[0]
    point = Point(1.50, 25.0)
    nominal, = project.jobs(cell, point)
    free = sampling.jobs(cell, point)[0]
    assert free.meta["seed"] is None and free.meta["sample"] == 0
    assert free.deck == nominal.deck and free.key == nominal.key
    assert ", sample 0\n" in free.deck.splitlines(keepends=True)[0]


def test_sample_deck_holds_every_arc_and_state(sampling):
    # a21oi_1 has five (arc, state) pairs, each with entries of its own in a sample deck
    pairs = sampling.pairs(flow.find_cell("a21oi_1"))
    assert len(pairs) == 5
    assert len({deck.instance_name(arc, state) for arc, state in pairs}) == 5


def test_sample_decks_cover_the_whole_grid(sampling):
    project = sampling.project
    cell = project.cells(["inv_1"])[0]
    slews, loads = project.grid(cell)
    job = sampling.jobs(cell, Point(1.50, 25.0))[1]
    assert sum(line.startswith("tran ") for line in job.deck.splitlines()) == len(slews) * len(loads)


# ONE SEED, ONE SET OF DEVICES
def test_one_seed_gives_identical_runs(bench, simulate):
    project = bench.project
    pairs = [(bench.arc, bench.state)]

    def render(seed, point=Point(1.80, 25.0)):
        return deck.render(bench.cell, point, GRID, project.netlist(bench.cell), project.header,
                           project.config, pairs, sample=seed, seed=seed)

    first, again, other = (run_values(simulate, render(seed)) for seed in (5, 5, 6))
    delays = [name for name in first if name.startswith(("rdelay_", "fdelay_"))]
    assert len(delays) == 8
    assert all(first[name] == again[name] for name in delays)
    assert max(abs(other[name] / first[name] - 1.0) for name in delays) > 1e-3, \
        "seed 6 gave the delays of seed 5, so the seed does not reach the mismatch draws"

    nominal = run_values(simulate, bench.deck(Point(1.80, 25.0), *GRID))
    assert not all(np.isclose(first[name], nominal[name], rtol=1e-4, atol=0.0) for name in delays)


def test_one_seed_same_devices_at_two_temperatures(bench, simulate):
    # the draws are made when the deck is read, so seed k must move a delay the same way at
    # 25 C and at 100 C (a correlation near 1), where independent draws would give about 0
    project = bench.project
    grid = [0.0531329], [0.0254232]

    def delays(seed, temp):
        text = deck.render(bench.cell, Point(1.80, temp), grid, project.netlist(bench.cell), project.header,
                           project.config, [(bench.arc, bench.state)], sample=seed, seed=seed)
        values = run_values(simulate, text)
        return values["fdelay_a_none_0_0"], values["rdelay_a_none_0_0"]

    seeds = range(11, 17)
    room = np.array([delays(seed, 25.0) for seed in seeds])
    hot = np.array([delays(seed, 100.0) for seed in seeds])
    for column in range(2):
        assert np.std(room[:, column]) > 1e-3 * np.mean(room[:, column])
        assert np.corrcoef(room[:, column], hot[:, column])[0, 1] > 0.9


# ENTRIES BETWEEN THE TABLE'S
def test_between_grid_lies_inside_every_interval(sampling):
    project = sampling.project
    for name in ("inv_1", "a21oi_1", "mux2_1"):
        cell = project.cells([name])[0]
        for axis, between in zip(project.grid(cell), sampling.between_grid(cell)):
            assert len(between) == len(axis) - 1
            assert all(a < b < c for a, b, c in zip(axis, between, axis[1:]))


def test_between_decks_take_the_library_seeds(sampling):
    cell = sampling.project.cells(["inv_1"])[0]
    point = Point(1.225, -22.0)
    jobs = sampling.between_jobs(cell, point)
    assert [j.meta["seed"] for j in jobs] == [None] + sampling.seeds() == [None, 1, 2, 3]
    assert all("MC_MM_SWITCH=1 " in j.deck for j in jobs[1:])
    assert all(j.meta["grid"] == "between" for j in jobs)
    keys = {j.key for j in sampling.jobs(cell, point)}
    assert not keys & {j.key for j in jobs}


def test_a_deck_of_other_entries_has_the_same_devices(bench, simulate):
    # the between decks step other slews and loads, so the draws must not depend on the
    # control block: one entry of the sample deck, run alone with its seed, must agree exactly
    project = bench.project
    pairs = [(bench.arc, bench.state)]

    def values(grid):
        text = deck.render(bench.cell, Point(1.80, 25.0), grid, project.netlist(bench.cell), project.header,
                           project.config, pairs, sample=7, seed=7)
        return run_values(simulate, text)

    whole = values(GRID)
    alone = values(([GRID[0][1]], [GRID[1][1]]))
    for edge in ("fdelay", "rdelay"):
        assert alone[f"{edge}_a_none_0_0"] == whole[f"{edge}_a_none_1_1"]
