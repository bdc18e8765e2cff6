# pavtfit

pavtfit predicts Liberty timing tables of sky130_fd_sc_hd cells at supply and temperature
points that were never simulated. It characterises each cell in ngspice at a few training
points, fits every table entry as a smooth function of voltage and temperature, checks the
fit against direct runs at held-out points, and writes a complete Liberty file at any point
asked for. Every number in a written library comes from our own ngspice runs on the netlists
that `signoff extract` gives. The kit's shipped tables serve only as a reference.

Built now: nominal cell_rise, cell_fall, rise_transition and fall_transition and pin
capacitance for inv_1, inv_4, nand2_1, nor2_1, a21oi_1 and mux2_1, and LVF ocv_sigma tables
(early and late, in ns, on the delay tables' grid) for every sigma cell of `[sigma] cells`
whose sample decks are all stored and whose held-out sigma gate passed. A sigma cell whose
sample decks are not all stored yet is written with nominal tables only, its header says how
many are stored and the CPU hours left, and it stands in `signoff/pending` as `plan:lvf:CELL`.
Pin capacitance is charge over swing, the middle of a pin's side states. mux2_1 S, whose
arcs have both senses, is written instead at the value that best balances OpenSTA's path
delay against ngspice over lines of inv_1 into 12, 24 and 47 S pins in both states, run at
every nominal point (`[capacitance]` in `pavtfit.toml`).
Sigma comes from 50 mismatch samples a point, one deck per sample holding every arc, side
state and grid entry, run at every point of the 8 by 6 sigma training grid. A cell with side
states has one instance in its sample deck, with its inputs stepped by `alter`. Each sample is
carried to the requested point by a tensor spline over voltage and temperature, and sigma is
taken there from the carried samples. Sigma is never extrapolated: a point outside the span of
the sigma training grid gets nominal tables only, and its header says why. The held-out sigma
gate (`pavtfit sigma`) compares the written tables with direct statistical runs at five sigma
held-out points, and it fails a sigma cell or arc whose LVF is missing unless the cell stands
as `plan:lvf:CELL`. Every library names, in its header, the cells and tables whose delay falls
as temperature rises at its voltage (temperature inversion), and `pavtfit validate` checks
those flags against direct runs at -40 C and 125 C at the held-out voltages. Each written
library maps a small design in Yosys, and OpenSTA's path delay on it must agree with a
transistor-level run of the same netlist within 10%. CharLib runs beside pavtfit as a peer on
the same netlists, grid and thresholds. The CI sample is inv_1, nor2_1 and a21oi_1 for the
nominal tables and inv_1 for LVF (`[ci]` in `pavtfit.toml`). nor2_1 is there because abc
refuses a library of fewer than three cell classes. What is not built yet is listed in
`signoff/pending`.

## Commands

Both commands set up a fresh machine themselves (a venv in `.venv` with numpy, scipy,
distributed, matplotlib, PyYAML and pytest, and CharLib 1.0.0 with PySpice 1.5 in a venv of its
own, `.venv-charlib`, because CharLib asks for numpy below 2). ngspice runs one worker per core that the process may use, so
`taskset -c 0,1 ./run tests` runs two.

| command | what it does |
| --- | --- |
| `./run library [--limit N]` | extracts the cells and runs every nominal deck, fits, runs the held-out nominal check and the temperature inversion check, writes the nominal library (`predict --nominal`) at each held-out point and kit corner, runs the ring and timed-path gates and the CharLib peer study on it, and signs it off with `signoff run signoff/pavtfit-nominal.toml`. Then it runs the sample decks cell by cell, cheapest first, with the sampling check's and the between study's decks, fits again, runs the held-out sigma gate and the order, sampling, mismatch and POCV checks, writes the libraries with LVF, runs the ring-period gate and the timed-path gate, the path sigma study, the study of sigma between table entries, and signs off with `signoff run signoff/pavtfit-library.toml`. `--limit N` stops the sample decks after N new runs, still writes and signs off what is complete, and exits non-zero with the decks left |
| `./run tests` | builds the CI sample afresh in its own store under `build/runs` (it ignores `PAVTFIT_RUNS`): the training points, the third point set, the kit corners, the inversion voltages 1.24 V and 1.88 V, and inv_1's sample decks on the sigma lines from 1.20 V to 1.50 V and at three sigma held-out points. It runs the held-out check on the third set and the kit corner tt_100C_1v80, the inversion check, the sigma gate, the order and mismatch checks, writes the four CI corners, runs the ring-period gate of its three cells and the timed-path gate there, the path sigma study at (1.45 V, -22 C), CharLib on inv_1 at tt_025C_1v80, runs POCV at (1.45 V, -22 C), the tests and `signoff run signoff/pavtfit.toml`, and prints `signoff/pending` |

`.ci/run` calls `./run tests`.

The steps can be run one by one:

    signoff extract signoff/pavtfit-library.toml sky130_fd_sc_hd__inv_1 ...
    .venv/bin/pavtfit characterize --points all
    .venv/bin/pavtfit fit
    .venv/bin/pavtfit validate
    .venv/bin/pavtfit inversion
    .venv/bin/pavtfit sigma
    .venv/bin/pavtfit sampling
    .venv/bin/pavtfit order
    .venv/bin/pavtfit mismatch
    .venv/bin/pavtfit predict --vdd 1.72 --temp 85
    .venv/bin/pavtfit rings
    .venv/bin/pavtfit paths
    .venv/bin/pavtfit peer

`characterize --points all` runs the nominal decks of every point set and the sample decks of
the sigma training and held-out points, with the sampling check's decks where the sample runs
that check (`--points nominal` runs the nominal decks alone, `--points sigma` the sample decks
alone, and `--between` adds the decks of the study between table entries). It exits 3 when
`--limit` left decks to run. `fit` fits the nominal tables
and stores the training samples of each sigma cell in `build/model/CELL.sigma.npz`. `between`
writes the library at `sigma.between_point` and compares its sigma, looked up between the table
entries, with direct runs there (`build/reports/sigma_between.md`), as a study.

`validate` judges every entry of every written arc at the point sets of `points.judged`
(`held_out`, `fresh` and `third` for the library, and `third` with the kit corner that is not
a training point for CI, by `[ci] judged`), against direct runs, with a bound of 5% or 2 ps, whichever
is larger, and reports each set's worst apart. It then checks the temperature inversion flags
of every delay table against direct runs at -40 C and 125 C at `points.inversion_vdd`
(`build/reports/inversion.md`). A flag that the direct runs give firmly must equal the model's,
and a cell that disagrees is left out like a held-out miss. `inversion` prints the flag of every
arc and delay table of each cell on a 50 mV grid from 1.20 V to 1.95 V (inverted, normal, mixed
or undecided) and the voltages, to 1 mV, where a flag changes. `sigma` writes a library at each sigma held-out
point, reads its ocv_sigma tables back and compares every entry with a direct statistical run
there with the library's seeds, with a bound of 15% or 1 ps, whichever is larger
(`build/reports/held_out_sigma.md`). `predict` writes
`build/lib/pavtfit_sky130hd__tt_085C_1v72.lib`. A point outside 1.20 V to 1.95 V or -40 C to
125 C is written but reported as extrapolated, on the terminal and in the header comment.
`sampling` compares the written sigma at `sigma.sampling_point` with a run of 200 samples on
seeds that no other run takes, as the median ratio over each table, within 4 times the combined
sampling error of both sides (`build/reports/sampling.md`). `order` checks, at the sigma
held-out points, that written late and early sigma keep the order of the same-seed direct run
wherever that run's asymmetry is larger than the gate's measured error could turn. `mismatch`
reads every device's delvto back from inv_1's sample decks by an operating point and compares
its spread with the kit's model. `pocv --vdd 1.8 --temp 100` times a one-arc path in OpenSTA's
POCV mode at K = 3 and 4 and compares the shift with K times the written sigma. A cell whose
arcs all have side states is timed on a `when` arc with its side inputs held by case analysis.
`margin --vdd V --temp T --slew S --load C --k K` prints the early and late delay of every
written arc at K sigma.

`rings` runs the ring-period gate. Every cell has a ring of 11 stages of its own in `rings/`
(a Verilog netlist opened at n0 and a SPEF with 1 fF on every net, both written by
`pavtfit rings --netlists` from one table in `pavtfit/rings.py`), with its side inputs held in
the state that the timed arc carries. ngspice runs the closed ring on the extracted netlists
with the same wire capacitance and takes the mean period of 5 cycles after 3 settling cycles.
OpenSTA times the opened ring from the library written at the point and the SPEF, with the
slew at n0 set to the ring's own over 3 passes, and writes and reads back its SDF. Each ring
must agree within 10% at every corner of the sample (`build/reports/rings.md`), and a cell
whose ring misses is left out of the libraries. `rings --vdd V --temp T` prints OpenSTA's
period and frequency of every ring at that point, from the library written there, and
`rings --sweep` writes the predicted period over the domain (50 mV by 5 C) as
`build/reports/ring_sweep.csv` and `ring_sweep.png`.

`predict` also prints the temperature inversion flags of every written cell at the requested
voltage and writes them into the header. Outside 1.20 V to 1.95 V it gives no flag. Only
cells that passed the held-out check are written, and a sigma cell only with LVF and after its
sigma gate passed. A cell that missed is left out whole and named in the header with its
measured error. A cell whose sample decks have not been run is written with nominal tables
only and named in the header.

## Mapping and timed paths

`designs/path_chain.v` is a chain of seven stages from `in` to `out` (a21oi_1 through B1, an
inverter, a21oi_1 through A1, a21oi_1 through B1 and three inverters). Each stage is a module of
its own marked `keep_hierarchy`, so abc maps every stage alone and cannot fold the inverters
into each other. `designs/path_chain.toml` holds the input ramp, the load at `out`, the wire
capacitance and the levels of the side inputs, and `designs/path_chain.spef` puts that wire
capacitance on every net a cell drives. The vector holds the first stage at A1 A2 = 00, the
fastest state of a21oi_1 B1, so OpenSTA must time a `when` arc that is not the default arc.

Each timed-path case is a file `designs/NAME.toml` (`[paths] cases` in `pavtfit.toml`), whose
`design` key names the Verilog and SPEF it times (by default its own name). Besides the chain,
the library sample times six select lines: an inv_1 driving the S pins of 12 or 16 mux2_1
(`designs/select_line12.v` and `select_line16.v`), with A0 A1 = 01 on every mux, so that X
follows S (`select12_a01`, `select16_a01`), or 10, so that X inverts S (`select12_a10`,
`select16_a10`). The path runs from `in` to the first mux's X with 5 fF there, the other X pins
carry only their wire, and every net has 2 fF. Two longer lines drive 47 S pins, the most that
stay inside inv_1's load axis, with a 0.01 ns input and 10 fF at the first X (`select47_a01`,
`select47_a10`, `designs/select_line47.v`). `designs/select_lines.py` writes the three select-line
netlists and their SPEF. The cells are placed by name, because abc maps a
2:1 mux to nand2_1 and inv_1. The CI sample holds no mux2_1, so CI times the chain alone
(`[ci] paths`). A case may have branches off its path, instances whose inputs are nets of the
path or held inputs and whose outputs load nothing, but exactly one route of instances may lead
from its input to its output.

`pavtfit paths` does the following for every case at each corner of the sample:

1. Yosys maps the design with the library that predict wrote there (`read_liberty -lib`,
   `synth`, `abc -liberty` with the script `strash; amap; topo`, because abc's default `&nf`
   crashed on every library we write), and the mapped netlist must hold only that library's
   cells, with no generic gate, no assign and no pin tied to a constant.
2. OpenSTA times the mapped netlist from that library and the SPEF, with the side inputs under
   `set_case_analysis`, writes SDF and reads SPEF and SDF back with no warning.
3. ngspice runs the same mapped netlist on the extracted netlists with the same ramp, load and
   wire capacitance, and the path delays of each output edge must agree within 10%. A case
   that misses is listed with its error at that corner, and the cells of its netlist are left
   out of that corner's library when predict runs again.

`pavtfit paths --vdd V --temp T` judges one point, and `pavtfit paths --sigma` runs the path
sigma study: OpenSTA's POCV late and early sigma of the path against 50 mismatch samples of the
transistor-level path, listed where they differ by more than 15% or 1 ps. Where a cell of the
path has no LVF (a21oi_1 in CI), the study times the last stages whose cells all carry it. The
results go to `build/reports/paths.md` and `build/reports/path_sigma.md`.

## CharLib as a peer

`pavtfit peer` runs CharLib 1.0.0 (PyPI `charlib`) on the same extracted netlists, model subset,
thresholds and 14 by 13 grid as pavtfit, and compares every table entry with pavtfit's library
at the same point. By default it runs every cell at tt_025C_1v80, where both tools simulate, and
at (1.72 V, 85 C), where pavtfit predicts and CharLib simulates:

    .venv/bin/python -m pavtfit predict --vdd 1.80 --temp 25
    .venv/bin/python -m pavtfit predict --vdd 1.72 --temp 85
    .venv/bin/python -m pavtfit peer
    .venv/bin/python -m pavtfit peer --cells inv_1 --points tt_025C_1v80 --out build/reports

The study writes `doc/results/peer.md` (or `--out`), `build/reports/peer.json` and the
histograms in `build/reports/peer.png`, one panel per table kind with both points. A difference
is CharLib over pavtfit minus one. The study has no bound of its own. It fails only when CharLib
cannot run at all, when an entry of either tool has no partner, or when a direct run fails. A
cell that CharLib cannot characterise is listed in the note with CharLib's own message.

CharLib runs in `.venv-charlib` (`PAVTFIT_CHARLIB_PYTHON` names its Python) on PyPI's PySpice
1.5. CharLib 1.0.0 was written for its author's PySpice fork, which hands back the results of
`.meas` lines as `result['prop_in_out']`. PySpice 1.5 runs the same deck but drops those
results, so CharLib fails on its first result. We keep PyPI's release and patch one method at
import in `pavtfit/peer_charlib.py`: after each run in shared mode, the adapter reads the
measurement lines that ngspice printed and answers CharLib's lookups by name. A measure that is
missing or not a finite number stops that cell with one line. The same patch drops the
waveforms CharLib never reads and removes each circuit from libngspice after its run, because
PySpice keeps every circuit loaded (inv_1's grid grew CharLib's process to 2.6 GB without it,
0.2 GB with it, with the same tables). We chose the adapter because the fork is not on PyPI.

Three more things are set around CharLib, because it cannot be told them:

- CharLib knows only the supply and ground ports and leaves every other port on one floating
  net. The netlist it gets is therefore a wrapper that ties VPB to VPWR and VNB to VGND around
  the unchanged extracted subcircuit.
- Each cell runs in a process and run folder of its own (`build/peer/POINT/CELL`), whose
  `.spiceinit` sets `num_threads=1`. The runner checks that libngspice read it.
- CharLib applies the index slew as the 0 to 100% time of its input ramp. With the kit's 20% and
  80% slew thresholds and a derate of 1.0 the index is the 20 to 80% time, so CharLib's input
  ramp is 0.6 of the table's. We hand CharLib our grid unchanged and report the effect.

Where the two tools differ by more than 5% or 2 ps, a deck of our own
(`pavtfit/decks/peer_entry.sp`) simulates that entry in every side state of the pin, with our
ramp and with CharLib's. The tool that lies beyond 5% or 2 ps of that run is off, and the note
gives the cause of each kind of difference. CPU of both tools comes from inv_1 at tt_025C_1v80
in the same run, one tool after the other on the same cores.

## Run store and the library build

Every run's result is a record in the run store, a folder named by `PAVTFIT_RUNS` (default
`build/runs`). A record's name is a hash of the deck text, of the content of every file that the
deck includes (the model files) and of `ngspice --version`, so one store can serve several
checkouts, sessions and machines without mixing models or simulators. Records are written
under a temporary name and linked in, so two processes on one store lose nothing and the first
record of a deck stays. A record that cannot be read is named on the terminal, set aside as
`NAME.json.unreadable-N` and run again, and a record that holds another deck's run stops the
command.

The whole library takes about 70 CPU hours from an empty store, so we keep its store outside
the checkout and let the library command continue from it:

    export PAVTFIT_RUNS=/var/lib/pavtfit/runs
    ./run library --limit 2000      # run at most 2000 sample decks, then write what is complete

Before it runs anything, `characterize` prints the decks it will run, those already stored and
the CPU hours left by cell and deck form, taken from the stored CPU of the same cell and form
or, where none is stored, from `doc/results/budget.md`. While it runs, a line gives the runs
done, the elapsed time and the time left, every 100 runs in a log and redrawn on a terminal.

A user's first library needs only the nominal part: `./run library --limit 0` runs every
nominal deck, writes and signs off the nominal libraries, and leaves every sample deck for
later. `pavtfit predict --vdd V --temp T` then writes a library at the user's own point. The
1156 nominal decks of the six cells took 3.2 CPU hours from an empty store in this machine's
session of 2026-12-24 (38.7 minutes of wall time on six of its eight cores, with a two-core CI
run and test suites beside them). In the next session (commit fcc3cfc), 1155 of them took 18 min
17 s of wall time on all eight cores, with a sample build beside them at lower priority
(`nice -n 10`); on eight idle cores they were not timed. The fit, the held-out and inversion
checks and the nominal libraries at all eight points then took about six minutes (in the first
of those sessions, `./run library --limit 0` from a full store), and one `predict` about three
seconds.

## Running on a cluster

`characterize` can send its decks to a Dask distributed cluster instead of the local process
pool. Every machine of the cluster needs ngspice, this package installed and the sky130A kit
at the same `PDK_ROOT` as the machine that runs `./run`, because the decks include the models
by that path. We start the scheduler on one machine and, on each of the others, one worker
process of one thread a core (N cores):

    dask scheduler
    dask worker tcp://host:8786 --nthreads 1 --nworkers N

Then `PAVTFIT_SCHEDULER=tcp://host:8786 ./run library` builds the library with the runs done on
the cluster. `./run` calls `python -m pavtfit`, which reads the variable itself, so `./run` needs
no change. The option `--scheduler ADDRESS` of `pavtfit` does the same and takes precedence over
the variable. A scheduler that can't be reached, or an address that can't be parsed, stops
`characterize` with an error that names the address.

Workers only run the decks and send each result back, and the process that called
`characterize` writes `build/runs`, so the machines need not share a file system. Each worker thread
runs ngspice in a folder of its own, under `build/work` when the worker has the client's build
folder and under the system's temporary folder otherwise. A run lost with a worker is run again
by Dask on another one and is still stored once. Fitting, the checks and `signoff` still run on
the local machine.

## Tools

pavtfit needs ngspice, OpenSTA (`sta`), Yosys, the sky130A kit under `$PDK_ROOT`, and
`signoff`, the sign-off command of this machine. `signoff` judges every written library
(OpenSTA and Yosys reading, logic, arcs against fresh ngspice runs, the kit reference, the
committed sample and the planted faults). Only a run whose last line is SIGNOFF PASS is
signed off.

## Layout

| path | holds |
| --- | --- |
| `pavtfit/` | the package (modules below) |
| `pavtfit/decks/` | SPICE deck template |
| `pavtfit/sta/` | OpenSTA scripts |
| `pavtfit.toml` | cells, point sets, grid refinement, simulation settings, CI sample |
| `signoff/` | signoff configurations, their locked limits, `pending` |
| `rings/` | ring netlists and their SPEF, written by `pavtfit rings --netlists` |
| `designs/` | the timed-path design, its vector and settings, and its SPEF |
| `tests/` | pytest suite, `cases/` inputs, `faults/` planted patches |
| `doc/` | design notes (`design.rst`), `design_review.rst`, `results/` (written by `pavtfit report` after a build) |
| `lib/` | the CI sample's library at tt_n22C_1v45 (inside the CI sigma span, so it carries inv_1's LVF), and in `lib/library/` the library command's at tt_025C_1v80, both rebuilt and compared by signoff |

The package's modules, by job:

| job | modules |
| --- | --- |
| command line, configuration | `cli`, `configuration` (the schema of `pavtfit.toml`), `flow` (the project, its point sets and paths), `errors`, `records` (every report and model file under `build/`) |
| cells and decks | `cells` (cell, arc and side-state table), `kit` (kit header), `deck` and `decks/` (SPICE templates), `samples` (sample decks and their point sets) |
| running ngspice | `characterize` (job lists, the plan), `plan` (CPU left), `pool` (workers, progress, Ctrl-C), `store` (the run store), `cluster` (Dask) |
| measuring and fitting | `measure`, `fit`, `fitting`, `heldout` (the held-out nominal check), `inversion`, `checks` (bounds and entry errors), `carry` (the spline that carries a sample to a point) |
| sigma | `sigma` (estimator), `sigma_model` (stored samples, carried to a point), `sigma_gate` (held-out sigma, the study between entries), `lvf_expected` (the groups each check expects), `proof` (sampling and order), `mismatch`, `pocv`, `pocv_check`, `margin` |
| writing libraries | `predict`, `liberty` (writer, reader, table and group names), `lookup` (bilinear lookup), `library_check` (finite, positive, nondecreasing in load), `files` (write and rename) |
| rings | `rings`, `ring_spice`, `ring_sta`, `ring_gate`, `ring_sweep` |
| mapping and timed paths | `mapping` (Yosys), `paths` (design, vector, SPEF), `path_sta`, `path_spice`, `path_gate`, `path_sigma` |
| CharLib peer | `peer`, `peer_charlib` (runner and PySpice adapter), `peer_direct` (deciding runs), `peer_report` |
| notes | `report` (doc/results) |
