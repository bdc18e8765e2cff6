# pavtfit

pavtfit predicts Liberty timing tables of sky130_fd_sc_hd cells at supply and temperature
points that were never simulated. It characterises each cell in ngspice at a few training
points, fits every table entry as a smooth function of voltage and temperature, checks the
fit against direct runs at held-out points, and writes a complete Liberty file at any point
asked for. Every number in a written library comes from our own ngspice runs on the netlists
that `signoff extract` gives. The kit's shipped tables serve only as a reference.

Built now: nominal cell_rise, cell_fall, rise_transition and fall_transition and pin
capacitance for inv_1, inv_4, nand2_1, nor2_1, a21oi_1 and mux2_1, and the mismatch runs that
LVF sigma will stand on. Sigma early and late of every table is measured on a 4 by 4 sigma
grid from one deck per sample, smoothed over slew and load and gated (`pavtfit sigma`), and
fitted over voltage and temperature. No ocv_sigma table is written yet: the held-out sigma
check of those tables (`pavtfit lvf`) runs as a study in the library command and shows that
the 4 by 4 grid is too coarse between its entries. The CI sample is inv_1, inv_4, nand2_1 and
a21oi_1 for the nominal tables and inv_1 at 50 samples for sigma (`[ci]` in `pavtfit.toml`).
What is not built yet is listed in `signoff/pending`.

## Commands

Both commands set up a fresh machine themselves (a venv in `.venv` with numpy and pytest).
ngspice runs one worker per core that the process may use, so `taskset -c 0,1 ./run tests`
runs two.

| command | what it does |
| --- | --- |
| `./run library` | extracts the cells, runs every training, held-out and kit-corner point and the sample decks of every sigma point (100 samples, with the decks between the sigma grid at the sigma check points), runs `pavtfit sigma`, fits, runs the held-out check and the `pavtfit lvf` study, writes a library at each held-out point and kit corner, and signs them off with `signoff run signoff/pavtfit-library.toml` |
| `./run tests` | builds the CI sample afresh (every point set, and inv_1's sample decks at 50 samples), runs the tests, the held-out check and `pavtfit sigma`, writes the four CI corners, runs `signoff run signoff/pavtfit.toml` and prints `signoff/pending` |

`.ci/run` calls `./run tests`.

The steps can be run one by one:

    signoff extract signoff/pavtfit-library.toml sky130_fd_sc_hd__inv_1 ...
    .venv/bin/pavtfit characterize --points all
    .venv/bin/pavtfit sigma
    .venv/bin/pavtfit fit
    .venv/bin/pavtfit validate
    .venv/bin/pavtfit predict --vdd 1.72 --temp 85

`fit` needs `sigma` first for the cells with sample decks, because it also fits their sigma.

`characterize --points all` runs the nominal decks of every point set and the sample decks of
the sigma training and held-out points (`--points sigma` runs the sample decks alone).
`--points sigma_fresh` adds the fresh sigma points, and `--between` the decks between the
sigma grid's entries at the sigma check points, which `pavtfit lvf` needs. `sigma` writes
`build/reports/sigma.md` with sigma early and late, the mean shift, the surface and its gate
per cell, arc, state, table and point. A table whose gate fails must stand in
`signoff/pending` as `plan:sigma_surface:...`, or the command fails.

`validate` judges every entry of every written arc at three point sets (`points.held_out`,
`points.fresh` and `points.third`), against direct runs, with a bound of 5% or 2 ps, whichever
is larger, and reports each set's worst apart. `predict` writes `build/lib/pavtfit_sky130hd__tt_085C_1v72.lib`. A point outside 1.20 V to
1.95 V or -40 C to 125 C is written but reported as extrapolated, on the terminal and in the
header comment. Only cells that passed the held-out check are written. A cell that missed is
left out whole and named in the header with its measured error.

## Tools

pavtfit needs ngspice, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and
`signoff`, the sign-off command of this machine. `signoff` judges every written library
(OpenSTA and Yosys reading, logic, arcs against fresh ngspice runs, the kit reference, the
committed sample and the planted faults). Only a run whose last line is SIGNOFF PASS is
signed off.

## Layout

| path | holds |
| --- | --- |
| `pavtfit/` | kit header reader, cell and arc table, deck rendering, pool, measurement, fit, Liberty writer, held-out check |
| `pavtfit/decks/` | SPICE deck template |
| `pavtfit/sta/` | OpenSTA scripts |
| `pavtfit.toml` | cells, point sets, grid refinement, simulation settings, CI sample |
| `signoff/` | signoff configurations, their locked limits, `pending` |
| `tests/` | pytest suite, `cases/` inputs, `faults/` planted patches |
| `doc/` | design notes (`design.rst`), `design_review.rst`, `results/` (written by `pavtfit report` after a build) |
| `lib/` | the committed sample library |
