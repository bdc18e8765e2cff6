pavtfit design as built
=======================

pavtfit follows the architecture of the project (extract, simulate, fit, write, verify). As
built today it writes nominal tables of inv_1, inv_4, nand2_1, nor2_1, a21oi_1 and mux2_1 at
any point of the domain, LVF sigma for every sigma cell whose sample decks are stored and whose
gate passed, and the temperature inversion flags of each cell in the library header. Each
written library is judged against direct runs at held-out points, by ring oscillators of every
cell, by a mapped design timed in OpenSTA against the same netlist in ngspice, and by signoff.
CharLib runs beside it as a peer. This note gives what the built flow does where it differs
from that plan or where the plan left a choice open, with the runs that led to each choice. What
is not built stands in ``signoff/pending`` under ``plan``, and measured times are in
``doc/results/budget.md``.

Runs and decks
--------------

One ngspice run holds one arc and one side state of a cell at one point (inv_1 1 run per
point, nand2_1 2, a21oi_1 5). The deck contains one instance of the cell with its input source
and load. Its ``.control`` block is written out by Python, with no ngspice loop, and runs one
transient per table entry (182 on the 14 by 13 grid). Before each transient the load is changed
with ``alter``, and at the start of each slew row the input ramp with ``alter @va_...[pwl]``.
Each transient is followed by the measures of its entry and by ``destroy all``.

- Measure names are those of the earlier row runs (``rdelay_a_none_3_5`` and so on), so the log
  readers did not change. Node and instance names carry the arc and state (``y_b1_a10a20``).
- ``destroy all`` keeps memory flat (24 MB peak for a21oi_1 B1 at 1.20 V and -40 C, 48 MB
  without it), and failed runs depend on it too. When ngspice refuses a transient it goes on
  with the next line, and without ``destroy all`` the measures read the entry before and the
  run passes. ``tests/test_alter_deck.py`` breaks one transient and
  requires its measures to be missing.
- The template takes a list of (arc, state) pairs, so that a statistical sample can hold every
  arc and state of a cell in one deck with ``seed`` and ``MC_MM_SWITCH=1``. The nominal flow
  gives one pair per deck.

The pool runs one ngspice process per core, each in a run folder of its own with
``set num_threads=1`` in its ``.spiceinit``, and stores each result under the hash of its deck.
Workers only run decks and return their results, and the process that called the pool writes
``build/runs``. The pool takes a ``concurrent.futures`` executor or a Dask distributed client
(``--scheduler ADDRESS`` or ``PAVTFIT_SCHEDULER``), so the same job list can run on a cluster
without a shared file system. The local process pool is the default.
``tests/test_cluster.py`` runs decks on a LocalCluster of two one-thread workers and finds
the same stored measures as the local pool. It kills a worker with runs in flight and finds
every job stored exactly once, and it requires an unreachable or garbled address to fail with
the address named. CPU is taken from ``wait4`` on the ngspice child itself, so a worker with
several threads still records each run's own time.
- Each transient keeps a window of 100 ns per input edge. The step is set by ngspice's error
  control (``reltol=1e-5``, ``trtol=1``, ``chgtol=1e-16``, at most 2 ns). With the default
  ``chgtol`` of 1e-14 C, fast rows were 5% off a 1 ps step at 1.20 V and -40 C.
- The output must lie within 2% of its rail before the next edge, or the run fails.
- ngspice goes on after an ``alter`` of a device it does not know, with an error line, and
  then simulates the entry before again. Every entry therefore reads back its own input
  20% to 80% time (within 0.1% of the table slew) and its load capacitor (within 0.001%),
  and a run whose log holds an error or warning line, an aborted analysis or a time step too
  small fails. No run of the current decks prints such a line.
- Pin capacitance is the charge drawn from the input source over one edge, divided by the
  swing. The charge is integrated on a node of its own (a current-controlled source into
  1 pF), because ngspice's ``integ`` over the stored points was 5% off at 1.20 V and -40 C. It
  is measured in the transient of the first load of the middle slew row, in the run of every
  arc and side state of the pin. The middle of the least and largest value of each edge is
  written, except for a pin with arcs of both senses (below).
- mux2_1 S draws 22% more with A0 A1 = 01 than with 10 (4.123 against 3.389 fF rising at
  1.80 V and 25 C), and a net that fans out to S pins takes either state. Its slow edge at a
  heavy fanout also draws its Miller charge at another time than the table's ramp, and the
  mux's own S arc sees a slew past its axis. So no charge rule holds both states. Written at the
  middle, as in the library of ``./run library --limit 0`` at commit 0659d06, select47_a01 timed
  -10.06% at tt_025C_1v80. Such a pin is written from reference lines
  (``pavtfit/reference_line.py``, ``[capacitance]`` in ``pavtfit.toml``). At every nominal point
  inv_1 drives 12, 24 and 47 instances of the cell (a quarter, a half and the whole of its last
  load), the pin of each on one net with 1 fF of wire and the other inputs held in one state,
  from the middle slew row of inv_1, with the first output at the cell's first load. One
  ngspice run per fanout and state holds both edges, in the deck form of the timed paths. The
  same line is predicted from the direct tables at that point as OpenSTA does it (inv_1's delay
  and slew at the net's load, then the state's own arc at that slew, linear past the axes). Each
  edge is written at the value, among 2001 from half the least to 1.5 times the largest charge,
  whose largest |predicted/direct - 1| over every fanout and state is least. An optimum at an
  end of that span, or one past the timed-path bound of 10%, fails the point. The 47-pin select
  lines of the timed-path gate repeat the driver and a count of the reference lines and differ
  only in input slew, first load and wire, so their passing does not show the rule on an unseen
  line. Other pins with side states (mux2_1 A0 and A1, a21oi_1 B1) keep the middle. Over the
  training and held-out
  points of the library build their states differ by at most 0.19% (mux2_1 A1 rising at
  (1.88 V, 110 C)).

Until this form, one run held one slew row, with an instance, source and load for each of the
13 loads in a single transient (14 runs per arc and state). ngspice time grows faster than the
instance count, because every instance shares the time step. At 1.80 V and 25 C, the 245
instances of a21oi_1 in one circuit took 56 s, the 49 instances of its A1 arc 3.5 s, and one
row of 7 instances 0.17 s.

Run store
~~~~~~~~~

The whole library takes about 70 CPU hours from an empty store, more than a working day of this
machine, so the store lives where ``PAVTFIT_RUNS`` points (default ``build/runs``) and a later
build goes on from it. A record is named by a hash of the deck text, of the content of every
file the deck includes and of those files' own includes, and of the whole ``ngspice
--version`` text. A store kept across checkouts, machines or a change of the model files
therefore never hands a run of one model or simulator to another. The client sends its
version with every deck, and a worker whose ngspice differs raises one line and runs nothing.
The hash of an included file is cached by its modification time, size and inode, so keying
the 2703 sample decks of a cell reads each model file once.

A record is written to a name of the writing thread and linked to its final name. A link
fails where the name exists, so two processes on one store never replace each other's records
and each deck is stored once, by whichever finished first. They can still run the same deck
at the same time, because nothing claims a deck before it runs. A record that is not JSON or
lacks a field is renamed to ``NAME.json.unreadable-N``, named on the terminal and run again.
A record whose deck text differs from the job's (its full sha256 is stored beside the values)
stops the command, because then the store itself is suspect.

A refactor that changed a deck's text would lose every stored run of it.
``tests/cases/deck_hashes.json``, written by ``tests/cases/deck_hashes.py`` from committed
netlists in ``tests/fixtures/extracted``, holds the text hashes of 24 nominal and sample decks
(inv_1, and a21oi_1 in the single-instance form) and ``tests/test_store.py`` renders them
again. The hashes of commit c14d48f and of the run store change agreed.

``characterize`` reads every record of its job list once, prints the decks by cell and form
with those stored and the CPU hours left, and then runs the rest. The estimate takes the mean
stored CPU of the same cell and form, and where none is stored the per-sample figures of
``doc/results/budget.md`` (nominal decks by the CPU per grid entry there). The progress line
scales the elapsed time by the estimated CPU left over that done, because a cheap cell runs
first.

Library command
~~~~~~~~~~~~~~~

``./run library`` works in the order a user needs results. It runs every nominal deck, fits,
runs the held-out and inversion checks, writes the nominal library at every held-out point and
kit corner with ``predict --nominal`` and signs it off with ``signoff/pavtfit-nominal.toml``
(the library's cells and corners without the committed LVF sample and the faults). Then it runs
the sample decks cell by cell, cheapest first by the budget's CPU per sample, each cell's
sampling-check decks after its own, and the decks of the study between entries. It fits
again, runs the sigma checks, writes the libraries with LVF and signs off with
``signoff/pavtfit-library.toml``. ``--limit N`` stops the sample decks after N new runs, and the
command still writes and signs off what is complete and then exits non-zero with the decks
left.

A sigma cell whose sample decks are not all stored is fitted and written with nominal tables
only. Its header gives the stored share and the CPU hours left, and it must stand in
``signoff/pending`` as ``plan:lvf:CELL``, because the held-out sigma, order and sampling checks
take the arcs and the eight LVF groups they expect from the cell and arc table and fail on any
that the written library lacks. Only a cell with no LVF at all is excused by such a row. A
point outside the span of the sigma training grid gets nominal tables only, because the end
pieces of the spline follow no physics of the cell.

Step settings of the stepped deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A lone instance takes longer steps than a row of 13, where the fastest instance sets the step
for all. At the row runs' ``reltol=1e-4`` the stepped deck was therefore less accurate than the
rows, so we tightened ``reltol`` to 1e-5. We ran both forms on the full grid of inv_1 (A) and
a21oi_1 (B1 with A1 A2 = 00) at 1.80 V and 25 C and at 1.20 V and -40 C, and the same entries
with a 1 ps maximum step (20 ns per edge, enough for every first edge to settle). The worst
entry is given as a share of 0.5% or 0.1 ps, whichever is larger.

========  =================================  ===================  ================
deck      settings                           worst against 1 ps   worst transition
========  =================================  ===================  ================
rows      ``reltol=1e-4``, at most 0.5 ns    2.6 of the bound     0.90%
stepped   ``reltol=1e-4``, at most 0.5 ns    3.2 of the bound     1.27%
stepped   ``reltol=1e-5``, at most 2 ns      0.54 of the bound    0.27%
========  =================================  ===================  ================

With the first two settings the worst share is cell_fall at slow slews, where the delay is
near zero (0.26 ps for the row runs). The worst transitions are fall_transition at 1.20 V and
-40 C. The 2 ns limit moved no value by more than 0.09% against 0.5 ns at ``reltol=1e-5``, and
``tests/test_deck_settings.py`` holds the product's own deck to a 1 ps step within 1% at two
points (the slowest row at 1.20 V and -40 C was 0.24% off).

Against the row runs themselves, the stepped deck agreed within 0.5% or 0.1 ps in 12 of the 16
tables. The misses are cell_fall at 1.80 V and 25 C (0.14 ps for inv_1 and 0.25 ps for
a21oi_1, at 1.5 ns) and fall_transition at 1.20 V and -40 C (0.76% and 0.73%). At each of
these entries the row run lies further from the 1 ps run than the stepped deck. Pin
capacitance agreed within 0.001%.

CPU seconds of ngspice, the median of five runs on two cores while the other six cores of the
host were busy (single runs lay up to 51% from the median):

==========  ==============  ============  =============
cell        point           14 row runs   stepped deck
==========  ==============  ============  =============
inv_1       1.80 V, 25 C    5.2           2.6
inv_1       1.20 V, -40 C   4.9           1.7
a21oi_1 B1  1.80 V, 25 C    11.3          4.8
a21oi_1 B1  1.20 V, -40 C   11.9          5.7
==========  ==============  ============  =============

Grid
----

The kit's 7 by 7 axes of each cell gain the geometric middle of every interval, and the last
slew interval is split once more at 1.244 ns, giving 14 slews by 13 loads. On the kit's axes,
linear interpolation missed the 5% or 2 ps bound at interval middles by up to 2.7 times
(cell_fall at slow slews and small loads, where the delay is near zero and strongly curved in
both slew and load). On the refined grid the worst was 0.86 of the bound, before the last
slew split.

Fit
---

Each table entry is fitted on its own over the training points:

    ln(d + t_ramp/2) = a(x) + tc1(x) (T - 25) + tc2(x) (T - 25)^2 + tc3(x) (T - 25)^3

with x a scaled 1/V, and ln of the value for transitions. The changes from the plan are:

- The polynomials are in 1/V, not V. Over the same training points this halved the
  leave-one-out error (mean normalised score 0.44 to 0.21 for inv_1).
- A cubic temperature term. At 1.80 V, inv_4 cell_fall at 1.5 ns and 0.5 fF is -51.3, -57.7,
  -49.5, -35.6 and -25.5 ps at -40, 25, 60, 100 and 125 C. A quadratic through three
  temperatures is 2.7 ps off at 60 C and 100 C, and a least-squares quadratic over five is
  still 1.5 ps off, against a 2 ps bound. A cubic is within 0.2 ps.
- Orders of a, tc1, tc2 and tc3 are chosen per entry over the training points alone. Each
  interior voltage column (1.275 V to 1.80 V) and each interior temperature row (-7.5, 25 and
  75 C) is left out in turn, and the score is the RMS of the error at the left-out points over
  each point's own bound (5% or 2 ps). a and tc1 may reach x^5, tc2 and tc3 x^3, and tc2 and
  tc3 may be absent. Least squares is weighted by the same bound in fit space. The quintic
  terms and the lines left out came with the mux2_1 fix below.
- Training points are 1.20, 1.275, 1.35, 1.50, 1.65, 1.80 and 1.95 V by -40, -7.5, 25, 75 and
  125 C (35 points). The 75 C points carry the cubic. The -7.5 C points (the middle of -40 C
  and 25 C) were added after the fresh point (1.22 V, -20 C) missed for inv_4 and nand2_1
  rise_transition (1.07 and 1.04 of the bound, slow slews into small loads), so that point has
  now taken part in choosing the training set too. The 1.275 V points halve the first
  voltage interval, where the output transition of slow inputs into small loads changes
  regime (inv_1 rise_transition at 0.65 ns and 1.3 fF, -40 C: 182 ps at 1.20 V and 129 ps at
  1.35 V). Note that the held-out point (1.28 V, 0 C) lies 5 mV from these points, so it tests
  the temperature direction there more than the voltage direction.

mux2_1 at slow inputs
~~~~~~~~~~~~~~~~~~~~~

mux2_1 was left out after A0 and A1 fall_transition missed at the fresh point (1.42 V, -30 C)
by 5.53% (4.37 ps), at 1.5 ns and 0.5 fF. Two sweeps of that slew row (arc A0, both side
states, 13 loads, row runs) show the cause:

- At 1.42 V, from -40 C to 125 C in 5 C steps, the entry with A1 = 0 falls from 79.7 ps to
  78.6 ps near -17 C and then rises to 98.1 ps. At 1.35 V the minimum lies near 25 C, and at
  1.50 V the entry rises with temperature throughout.
- At -30 C, from 1.20 V to 1.95 V in 25 mV steps, it falls steeply up to about 1.45 V (183.8,
  96.7 and 78.0 ps at 1.20, 1.35 and 1.425 V) and is nearly flat above (72.5 ps at 1.50 V,
  62.8 ps at 1.95 V). The same shape holds at -40 C and -7.5 C and fades by 75 C.

The output edge changes regime between 1.35 V and 1.50 V when cold. Below the bend it follows
the slow internal node, above it the output stage sets the edge. A cubic in 1/V cannot follow
a bend that sharp. We fitted the training grid (7 voltages by 5 temperatures) taken from the
25 mV sweep at -40, -7.5, 25, 75 and 125 C and compared the fit with the whole sweep, which
also runs at -30 C:

============================================  ==============================
fit                                            worst over the sweep
============================================  ==============================
cubic cap, 7 training voltages                 1.32 of the bound
cubic cap, 1.425 V added                       1.05 of the bound
a and tc1 up to x^5, 7 training voltages       0.80 of the bound
============================================  ==============================

A training point at 1.425 V alone does not fix the form, so we raised the order of a(x) and
tc1(x) instead. With orders chosen by leaving out one point at a time, the worst score of
mux2_1 fall_transition over its 35 training points (row runs) fell from 0.59 to 0.41 and that
of cell_rise from 0.20 to 0.09. These scores read about half the error between training
voltages (0.59 against 1.32, 0.41 against 0.80), because a point left out still has four
neighbours at its own voltage. The orders are therefore chosen by leaving out whole interior
lines, which makes the fit bridge two intervals. On the sweep this gives 0.73 of the bound
with the quintic terms and 1.35 with the cubic cap. ``tests/test_fit.py`` holds both figures
(``tests/cases/mux2_1_bend.json``, written by ``tests/cases/mux2_1_bend.py``). Note that the
-30 C line was swept because the fresh point lies on it, and (1.425 V, -30 C) lies 5 mV from
that point. The fresh set had already shaped the training set (see below).

How the held-out points were used
---------------------------------

The first fits (polynomials in V, three temperatures, six voltages) missed the held-out bound
at (1.28 V, 0 C), (1.72 V, 85 C) and (1.80 V, 100 C). Those misses, and direct runs at
further points near them, led to the cubic temperature term and to the 1.275 V and 75 C
training points. The held-out set therefore took part in choosing the form of the fit, though
its runs are never fitted and never choose an order. A second set of seven points
(``points.fresh`` in ``pavtfit.toml``) was chosen after the form was settled and was first
simulated with the form as it stood. Its cold low-voltage point (1.22 V, -20 C) then led to
the -7.5 C training points, and its miss at (1.42 V, -30 C) to the quintic voltage terms, so
it has shaped choices too.

A third set of seven points (``points.third``) was chosen after the quintic terms and the
choice of orders by left-out lines were taken. Every coordinate lies at least 10 mV from a
training voltage and 5 C from a training temperature, no point lies within both 10 mV and
5 C of a sweep run that shaped the method, and three points lie in the last interval of an
axis. Two points sit where the method was repaired: (1.26 V, -20 C) in the cold end of the
first voltage interval and (1.45 V, -22 C) on the mux2_1 bend. A first choice of the set had
none there, and it was replaced before any prediction was compared with a run at its points.
The set was first judged with the method as it now stands. ``pavtfit validate`` judges all
three sets with the same bound,
and ``doc/results/held_out.md`` gives the worst share of each set apart.

Temperature inversion flags
---------------------------

A delay table is flagged from its entries at -40 C and 125 C at one voltage. An entry decides
when its swing (the delay at 125 C less the one at -40 C) is larger than the swing's held-out
error, and its sign says which way. A table is inverted when every deciding entry falls,
normal when every one rises, mixed when both occur and undecided when none decides. A cell is
inverted at a voltage when any of its delay tables is (cell_rise or cell_fall of a default or
``when`` arc), and otherwise takes mixed, normal or undecided in that order.

The swing's error comes from the held-out check. ``pavtfit validate`` keeps, for each entry of
each written table, its worst error over the 21 judged points as a share of the 5% or 2 ps
bound. The swing's error is that share of the bound taken at both ends, because the swing is a
difference of two predictions. An entry at 0.3 of the bound, at 100 ps and 60 ps, has a swing
error of 0.3 times 8 ps. A share rather than an absolute error keeps a low-voltage miss from
swamping the short delays at 1.9 V.

The check compares the model's flags with flags from direct runs at -40 C and 125 C, with the
same rule and errors, at ``points.inversion_vdd``: the six held-out voltages that are not
training voltages in the library and 1.24 V and 1.88 V in CI. A correct model's swing lies
within its error of the direct swing, so near the voltage where a flag changes a correct model
and the direct runs can give different flags from entries close to the error. A direct flag is
therefore judged only where it is firm, meaning the flag is the same when just the entries
beyond twice the error decide as when every entry with a nonzero swing decides. The model's
flag must equal every firm direct flag. A disagreement or a missing direct run fails the cell,
which ``predict`` then leaves out with the disagreement. Flags that are not firm are reported
as within error. At the training voltages the same comparison is reported but not judged,
because those runs were fitted. Note that the architecture placed this comparison at the
training voltages, and the check moved to the held-out voltages, where it proves something.

``pavtfit predict`` prints each written cell's flags at the requested voltage and writes them
into the header comment. Outside 1.20 V to 1.95 V it writes no flag, because the quintic
voltage terms of the fit can turn a trend there. A temperature outside the domain at a voltage
inside it still gets flags. ``pavtfit inversion`` flags every arc and delay table of the
cells that passed the held-out check on a 50 mV grid from 1.20 V to 1.95 V, and bisects each
interval whose ends differ down to 1 mV. A midpoint that differs from both ends splits the
search, so a step from inverted to normal through a mixed stretch gives both changes. Two
changes that cancel inside one 50 mV interval are not seen.

The nominal steps of the library command (every cell, the six held-out voltages) gave 240
flags, every one firm and equal to the direct runs' flag. inv_1 cell_rise is inverted at every
voltage, and cell_fall is mixed up to 1.856 V and normal above. mux2_1 is the only cell whose
own flag changes, from inverted to mixed at 1.807 V. ``doc/results/inversion.md`` gives the
table and names the run.

The planted fault ``tests/faults/inversion_ends_swapped.patch`` takes the model's delays at
125 C as the cold end, and the check fails inv_1 cell_rise at 1.24 V under it. Note that a
model that misses the held-out check by far also widens its own swing errors. With the sign of
tc1 flipped, the direct runs decided only 13 of inv_1's 182 cell_rise entries at 1.24 V, and
the flag was not firm. The held-out check leaves such a cell out anyway.

Sigma proof
-----------

The held-out sigma gate compares the written tables with runs that share their seeds. Four
further checks prove the LVF tables in other ways, each in ``./run`` after the gate.

- Sampling. At (1.55 V, 40 C), off every line of the sigma grid and away from every held-out
  set, 200 samples on seeds 100001 to 100200 are run. For each written table the median over
  its entries of written over check sigma must lie within 4 combined sampling errors of one, in
  ln. The combined error of 50 and 200 samples is 0.78 times the root of 1/50 plus 1/200, or
  12.4%, and it is mostly common to a table, so the median does not shrink it. A two-sided
  false fail under 1% over about 100 tables of a library needs 3.9 errors a table, hence 4. A
  factor of 2 lies 5.6 errors away, and errors near 1.4 are left to the estimator's tests.
- Early and late order. At each sigma held-out point an entry qualifies where the same-seed
  direct run's late over early, or early over late, exceeds (1 + e)/(1 - e). e is the worst
  relative error of that cell and table kind that the held-out sigma gate measured on the
  same model, read from its report. Taking e from the library under test would let a writer
  fault widen its own threshold (with early and late swapped no entry qualified). Every
  qualifying entry must keep the direct order, and a cell with no qualifying entry at all
  fails, because its check decided nothing. The fault
  ``tests/faults/sigma_early_late_swapped.patch`` fails inv_1 cell_rise at (1.22 V, -33 C).
- Mismatch wiring. The sample decks of inv_1 at (1.80 V, 25 C) are rendered again with an
  operating point and a readout of every device's delvto in place of the transients. The
  shifts from the mismatch-free deck over seeds 1 to 50 must have the spread that the kit's
  tt_mm section and the device expressions give (within 3.5 standard errors of a standard
  deviation of 50 samples), a mean near zero and no correlation between devices.
- K sigma. ``pavtfit margin`` gives the delay plus K sigma late and less K sigma early of a
  written arc. ``pavtfit pocv`` times a one-arc path of each sigma cell in OpenSTA's POCV mode
  (set before ``read_liberty``) at K = 3 and 4 and needs the shift of both edges and sides
  within 1% of K times the written sigma at the arc's middle entry. The arc has no side
  states where the cell has one. Otherwise (mux2_1) the first state of the first pin with side
  states is held by ``set_case_analysis``, OpenSTA then times that state's ``when`` arc, and
  its sigma is the one compared (A0 with A1 = 0 and S = 0). A pin with arcs of both senses is
  never chosen, because the report does not name the arc it took. The arrival at quantile 0
  must also equal the chosen arc's delay, so a path through another arc fails. A cell that
  carries no LVF at all is excused by its ``plan:lvf`` row as in the sigma checks, and a cell
  with part of its LVF fails.

``doc/results/sigma_proof.md`` gives the figures of the CI sample. The library command runs
the same checks on every sigma cell but has not run since they were built
(``plan:library_build``).

Liberty
-------

- Every pin with several side states gets one arc per side state with its own ``when`` and
  ``sdf_cond`` (the same expression, in the form of the kit's Verilog specify conditions), and
  after them a default arc with the slowest state at every entry. OpenSTA then takes the
  fastest state for minimum delay, so hold paths see it.
- The default arc comes last because of SDF. OpenSTA 3.1.0's ``write_sdf`` writes a pin's arcs
  in the reverse order and puts COND only on arcs with ``sdf_cond``, and ``read_sdf`` keeps the
  last IOPATH of a pin, an IOPATH without COND applying to every arc. With the default arc
  first in the cell, its IOPATH came last in the SDF and overrode every ``when`` arc, so the
  mux2_1 ring read back 0.04 to 0.30% slow and the cell was left out of the library command's
  libraries (``./run library --limit 0`` at commit 22631a4). With the default arc last, the ring
  read back 2.947542 against 2.947543 ns (``tests/test_rings.py``).
- The header's ``normalized_driver_waveform`` is the ramp that the decks apply, written on the
  refined slew axis at 0, 20, 50, 80 and 100% of the swing. Its 0 to 100% time is the slew
  times ``slew_derate_from_library`` over the 20% to 80% share (slew / 0.6 here). The kit's
  own waveform table is not read. ``tests/test_driver_waveform.py`` holds the written table to
  the pwl edge of a rendered deck at 0.081 ns.
- A cell whose model misses any part of the held-out check, or whose runs failed, is left out
  of the library as a whole and listed in its header with the measured error. A cell with an
  input that has no arc would leave paths through that pin untimed.
- ``pavtfit predict`` writes only cells that the held-out report judged, by the SHA-256 of
  the model file. Without a report it stops. The hash guards against a stale or unjudged
  model, not against a change of code: CI's fresh ``pavtfit validate`` guards the code. The
  planted tc1 fault relies on this, because it changes evaluation and not the model file, so
  its build (``pavtfit predict``, from the copied models and report) writes a wrong library
  that signoff must catch. The fit does not call the evaluation, so refitting in the copy
  would give the same model files and is not part of the build. Model files are written from the runs alone, and
  deck text holds no path of the project, so a copy reuses every stored run.

Statistical runs
----------------

Each sample is one deck of a cell at one point that holds every arc and side state and every
entry of the 14 by 13 delay grid, with the same template, settings, 100 ns window and
``alter`` steps as the nominal runs. A cell with side states (a21oi_1, mux2_1) has a single
instance in its sample deck. Each input has a source of its own, and before every slew row of
every (arc, state) pair ``alter`` sets the switching input's ramp and holds the side inputs at
their levels with flat PWL lists of the same length, so every arc and state of a sample is
measured on the same devices, as in a placed cell. Each entry reads its side levels back at the
second edge, and a level off by more than 0.1% of the supply fails the sample. The other cells
keep one instance per arc (inv_1 1, inv_4 1, nand2_1 2, nor2_1 2). Their arcs have no side
states, and their library sample decks were already stored in that form.

The single instance is the cheaper deck, because the instances of one deck share every time
step that any of them needs. One a21oi_1 sample took 17.4 and 18.9 CPU s at (1.20 V, -40 C)
and (1.80 V, 25 C) against 23.1 and 24.2 s with five instances, and one mux2_1 sample 48.9
and 51.4 s against 95.7 and 93.1 s (``doc/results/deck_forms.py``, one deck at a time on an
otherwise idle core, in ``doc/results/budget.md``). The mismatch-free single-instance deck of
a21oi_1 agrees with its nominal decks, one instance a pair, within 0.5% or 0.1 ps at every
entry at (1.20 V, -40 C) and (1.95 V, 125 C). The worst entries reached 0.35 and 0.67 of that
bound (``tests/test_single_instance.py``, which CI runs on its own build). With mismatch on, the
two forms draw different devices, so samples of one seed are not compared across forms.

The
kit's ``tt_mm`` mismatch is switched on with ``MC_MM_SWITCH=1`` and ``.options seed=N``, and
the samples take the seeds ``seed_base``, ``seed_base + 1`` and so on (``[sigma]`` in
``pavtfit.toml``) at every point. A deck
of the same form with mismatch off, titled as sample 0, gives the mean shift, which
``pavtfit sigma`` reports at each held-out point. For a cell with
one arc and state it is the nominal deck itself, so inv_1's nominal training runs are its
mismatch-free sample decks and are stored once. Both the library and CI take 50 samples a
point.

Sample decks run at every point of the sigma training grid, which has axes of its own in
``[sigma]`` (1.20, 1.2375, 1.275, 1.35, 1.50, 1.65, 1.80 and 1.95 V by -40, -25, -7.5, 25, 75
and 125 C, 48 points), and at the five sigma held-out points (1.22 V, -33 C), (1.26 V, 10 C),
(1.42 V, 55 C), (1.62 V, -15 C) and (1.91 V, 105 C). Every held-out coordinate lies at least
10 mV and 5 C from the training lines, (1.22 V, -33 C) lies inside the grid's cold low-voltage
corner cell, and (1.91 V, 105 C) in the last interval of both axes. CI runs inv_1's samples at
the 48 training points and at (1.22 V, -33 C), (1.42 V, 55 C) and (1.91 V, 105 C).

- The mismatch draws are made when the deck is read, so one seed gives the same devices at
  every entry and at every point. Two runs of one seed give identical values, and six seeds
  at 25 C and at 100 C give delays with a correlation above 0.9
  (``tests/test_sample_decks.py``).
- A sample run that failed, is missing or did not settle within 2% of its rail fails its
  cell, named by seed and point. No sample is dropped or reseeded, and no sigma is taken from
  fewer samples than were run. The window is the full 100 ns at every point, so the rerun of
  an unsettled sample at the full window would repeat the same deck. A shorter window sized
  from a deck at 4 sigma in the slow direction is not built (``plan:sample_window``).

Estimator
~~~~~~~~~

Per entry, over the N samples x with mean m, sigma late is the square root of (2/N) times the
sum of (x - m) squared over the samples above m, and sigma early the same below. The mean
shift is m minus the mismatch-free run. For normal samples the relative standard error of a
one-sided sigma is 0.5 sqrt(5 - 8/pi) / sqrt(N) = 0.783 / sqrt(N), 11.1% at 50 samples, by the
delta method. Every entry of a sample shares its devices, so this error is mostly common to a
whole table. ``tests/test_sigma_estimator.py`` holds the estimator to synthetic samples of
known sigma, where 1/N for 2/N or variance for sigma fall far outside 3%, and to the skewed
sample {0, 0, 0, 0, 10} ps (late 5.06 ps, early 2.53 ps) and its mirror, which swaps them.

Sigma carried over V and T
--------------------------

Sigma is not fitted. ``pavtfit fit`` stores, for every sigma cell, each sample of every entry
at every sigma training point in ``build/model/CELL.sigma.npz``, as ln(d + t_ramp/2) for
delays and ln x for transitions. At a requested point each sample is carried over the 8 by 6
grid by a tensor natural cubic spline (scipy's ``CubicSpline``, natural ends) in the scaled
1/V of the fit and in T, the mismatch-free deck the same way, and sigma early and late are
taken from the carried samples with the estimator above. The spline is linear in the values,
so carrying a point is one weighted sum of the 48 training values per sample and entry.
Because a seed makes the same devices at every point, each sample is a smooth function of V
and T with no sampling noise between points, and the spline reproduces every training run.
Outside the domain the end pieces extrapolate and the point is flagged like the nominal
tables. The stored axes, seeds, sample count and grid must equal the configuration, and a
point off the grid's lines or a grid that is not filled is refused.

The writer gives every timing group ocv_sigma_cell_rise, ocv_sigma_cell_fall,
ocv_sigma_rise_transition and ocv_sigma_fall_transition, each with ``sigma_type`` early and
late, in ns, on the template of the delay tables. A ``when`` arc carries its own state's sigma,
and a default arc the largest over its states at each entry and side. The header states the
sample count, seeds, estimator and sampling error. A sigma cell is written only after its
held-out sigma gate passed on the same model and sample file (by SHA-256), and a cell whose
gate missed is left out whole. A cell whose samples have not been run is written with nominal
tables only, named in the header, and listed as ``plan:lvf:CELL``.

Held-out sigma gate
~~~~~~~~~~~~~~~~~~~

``pavtfit sigma`` writes each sigma cell's library at every sigma held-out point, reads its
ocv_sigma tables back from the .lib file, and compares every entry of every group (early and
late, default and ``when`` arcs) with a direct statistical run there with the library's seeds
and sample count, reduced by the same estimator. For a default arc the direct value is the
largest over its states. The worst error must be at most 15% or 1 ps, whichever is larger.
A missing group, a garbled table or a failed sample run fails the cell. This is an accuracy
gate: a miss fails ``./run tests`` and ``./run library`` and leaves the cell out of every
library. The planted fault ``tests/faults/sigma_coefficient_of_variation.patch`` writes sigma
over the nominal value, and its ``[[fault]]`` in ``signoff/pavtfit.toml`` requires the gate to
name inv_1's default arc.

Sigma grid
~~~~~~~~~~

The grid started as the nominal 7 by 5, with the sigma held-out set (1.225 V, -22 C),
(1.33 V, 45 C), (1.43 V, 100 C), (1.58 V, -15 C) and (1.87 V, 100 C). On inv_1 (50 samples,
``pavtfit --sample ci sigma`` with the code of commit 67199f9 on the stored runs) the gate passed at four of them with worst shares of the bound
of 0.18, 0.36, 0.52 and 0.20, and missed at (1.225 V, -22 C). rise_transition late reached
1.74 of the bound there (3.36 ps written, 1.62 ps direct) and early 1.37, at the two slowest
slews into small loads. Every other table at that point stayed within 0.51.

The cause is a near-threshold corner. At (1.20 V, -40 C) the rise_transition of a 1.5 ns
input into 3.6 fF spreads by 14.8 ps (one weak pull-up seed moves it by 69 ps), against
1.36 ps at (1.20 V, -7.5 C) and 0.99 ps at (1.275 V, -40 C). No interpolation over the 7 by 5
grid follows that, and each carried sample was 2.3 ps off at (1.225 V, -22 C). Probe runs of the same
gate arithmetic on the stored samples gave these worst shares there:

==========================================  ===================
carrying                                    (1.225 V, -22 C)
==========================================  ===================
natural cubic spline, 7 by 5                1.74
PCHIP, 7 by 5                               1.30
modified Akima, 7 by 5                      1.19
linear, 7 by 5                              3.32
natural cubic spline, 1.2375 V line added   1.17
natural cubic spline, -25 C line added      1.22
natural cubic spline, both lines (8 by 6)   0.19
==========================================  ===================

PCHIP and Akima also did worse than the natural spline at the other four points. Direct runs
at four diagnostic points, (1.30 V, -30 C), (1.21 V, 0 C), (1.30 V, 0 C) and (1.25 V, -30 C),
gave 0.77, 0.74, 0.56 and 1.22 with the 7 by 5 grid and 0.52, 0.30, 0.40 and 0.16 with the
8 by 6 grid. On the lines next to the corner the 7 by 5 grid missed too (1.48 at
(1.20 V, -25 C) and 1.43 at (1.2375 V, -40 C)), because the spline reproduces the training
runs only where two lines cross.

The grid therefore grew by both whole lines to 8 by 6. The first held-out set and the
diagnostic points shaped that choice and no longer prove anything unseen, so the present set
was chosen after it, by the rule above. A plan that kept the 7 by 5 grid and left the cell out
only inside the grid cell of the missed point was dropped after review (``doc/design_review.rst``).
On the CI build at commit 7d311c3 inv_1 passed the gate at (1.22 V, -33 C), (1.42 V, 55 C) and
(1.91 V, 105 C) with worst shares of 0.31, 0.42 and 0.16 (rise_transition early,
fall_transition early and rise_transition late).

``./run library`` at commit d1ffb7e passed the gate for inv_1, inv_4, nand2_1 and nor2_1 at
all five held-out points, with worst shares of the bound of 0.42, 0.28, 0.36 and 0.39. At
commit a937678 the same command ran a21oi_1's 2703 sample decks in the single-instance form,
with the other cells' runs stored (``doc/results/sigma.md``). a21oi_1 passed the gate at all
five points on every default and ``when`` arc, with a worst share of 0.39 (13.4%, 0.39 ps, at
(1.42 V, 55 C)), and the four other cells passed with the shares above. Every library of that
build carries LVF for the five cells and ends SIGNOFF PASS. mux2_1 is written with nominal
tables only (``plan:lvf:sky130_fd_sc_hd__mux2_1``). ``lib/library/`` holds the library at
tt_025C_1v80 of ``./run library --limit 0`` at commit f7ac122, which carries LVF for inv_1 and
nand2_1 only (``plan:library_build``). The library command rebuilds it and signoff compares.

Sigma between entries
~~~~~~~~~~~~~~~~~~~~~

OpenSTA looks sigma up bilinearly between the written entries. ``pavtfit between`` writes the
library at (1.225 V, -22 C), the cold point of the first held-out set, and compares inv_1's written sigma, looked up that way at the
geometric middle of every slew and load interval (the last ones included), with a direct
statistical run there with the library's seeds. It is a study: its worst entry per table is
reported in ``build/reports/sigma_between.md``, and an entry that misses 15% or 1 ps is listed.
At commit d1ffb7e the delay tables stayed within 0.32 of the bound and rise_transition within
0.82, while 4 of the 156 entries of the early fall_transition table and 4 of the late one
missed, by up to 2.03 times (5.19 ps looked up against 3.16 ps direct, at 1.366 ns and 32.5 fF).
Every miss lies above the direct run, on the ridge of transition sigma between two slew rows,
so OpenSTA's look-up is pessimistic there. The entries stand in ``signoff/pending`` as
``plan:sigma_between``. A finer delay grid in slew would close them, at a cost to every deck.

Retired: the sigma grid and its surface
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Earlier builds ran sample decks on a 4 by 4 subset of the delay grid, smoothed sigma over
ln slew and ln load with a surface and a gate, fitted the raw sigma over V and T, and filled
the delay grid by ln(sigma / r). On inv_1 at 50 samples that missed the held-out sigma bound by
1.5 to 3.8 times between the grid's entries, and only a subset of about 10 by 12 entries kept
every table within it, because sigma has a ridge where the input ramp is about as long as the
output transition, running diagonally in ln slew and ln load. Transition sigma drops to about
0.1 ps across it within two or three entries, a knee that no low-order surface followed (the
surface gate failed inv_1's transition tables at 22 and 23 of 23 points). The V/T fit of
transition sigma also missed by up to 2.1 times at slow slews and light loads, where a
sample's deviation changes sign over V and T. The sigma grid, the surface and its gate, the
decks between the grid, ``pavtfit lvf`` and their tests and pending rows are removed.

Budget
------

The nominal library (6 cells, 56 points, 952 runs) cost 99.0 CPU minutes of ngspice at commit
6fc1663, of which mux2_1 took 61.3. CPU per grid point is about 33 ms at 1.20 V and 36 ms at
1.80 V. ``doc/results/budget.md`` gives the figures of the latest library build with the runs
that made them.

A full-grid sample deck costs, on this host with the other cores busy, about 2.0 CPU s for
inv_1, 5.3 s for inv_4 and 5.2 s for nand2_1 (means over the stored runs of the library build),
and 29 to 40 s for a21oi_1 and 118 to 129 s for mux2_1 in the deck of one instance a pair
(single decks at 1.20 V and -40 C and at 1.80 V and 25 C). On one otherwise idle core the same
decks took 23 to 24 s and 93 to 96 s, and the single-instance form 17 to 19 s and 49 to 51 s
(``doc/results/budget.md``). A sigma cell needs 53 points by 51 decks (48 training and 5
held-out points, 50 samples and the mismatch-free deck), 2703 decks, so a21oi_1 needs about 14
CPU hours in the single-instance form and mux2_1 about 38. a21oi_1's decks were run by the
library command. mux2_1 stands in ``signoff/pending`` as a ``plan:lvf`` row, because 38 CPU
hours is more than this machine gives a session. Its decks can run on a cluster through
the Dask executor.

The window of each transient was the lever expected to save most within one machine. It was
measured before being built, on seeded sample decks with each row's window sized from a deck
with every ``delvto`` at 4 sigma in the slow direction (a ladder of 20, 30, 50 and 100 ns and
a margin of 1.5 on the settle time after the ramp):

- For inv_1 it saved 8.8% of a sample's CPU over (1.20 V, -40 C), (1.20 V, 125 C), (1.50 V,
  25 C) and (1.80 V, 25 C), about 7% after the sizing deck. The cold point keeps 100 ns,
  because its 4-sigma deck settles 34.5 ns after the ramp, and the edges at ``reltol=1e-5``
  take most of the time everywhere. A window below 20 ns bought nothing. Counts of transient
  iterations, which do not depend on host load, fell by 11 to 13%.
- For a21oi_1 the sized samples missed the full-window values by up to 5.6 times 0.5% or
  0.1 ps, although the output settled. The node between the A1 and B1 pfets still discharges
  when the next edge starts, and its charge changes that edge.
- The same history reaches the full-window tables. A1 cell_rise at 1.5 ns and 0.5 fF at
  (1.20 V, 125 C) is 711.0 ps with 100 ns windows and 717.4 ps with 400 ns, and rise_transition
  moves 1.7%. The sample minus mismatch-free difference there moved 0.01 ps, so sigma is hardly
  touched. ``tests/test_single_instance.py`` holds the case as a listed miss, and
  ``plan:internal_settle`` stands in ``signoff/pending`` until the settle rule covers internal
  nodes. Until then no window is sized (``plan:sample_window``).

CI must end within 60 minutes on two cores, with 50 as the aim, so it is timed on a clean
clone with ``taskset -c 0,1 bash .ci/run`` on an otherwise idle host whenever runs are added
(the library build in the background is stopped for the timing). ``workers = 0`` takes the
cores of the process's affinity, so such a run uses two workers. CI's cells are inv_1 (the
LVF cell), a21oi_1 (side states) and nor2_1 (nominal only, the third cell class that abc needs
to map the timed-path design, see Timed paths). The kit median of inv_1 and a21oi_1 was 5.92%
at tt_025C_1v80 and 5.26% at tt_100C_1v80 (``signoff run --only reference`` on nominal
libraries of the two cells), and 6.01% at tt_025C_1v80 with nor2_1, clear of the 10% bound.

Three levers brought CI under the limit, and none lowers a bound, the sample count or a point
set of the library build:

- CI's sigma grid is the library's lines from 1.20 V to 1.50 V by every temperature line (30
  of 48 points), with the CI sigma held-out points (1.22 V, -33 C), (1.26 V, 10 C) and (1.42 V,
  55 C) inside it. (1.42 V, 55 C) lies in the CI grid's last voltage interval and reached 0.68
  of the bound in CI, against 0.42 on the library's eight lines, so CI judges a last interval
  too. The CI corners tt_025C_1v80, tt_100C_1v80 and (1.93 V, 115 C) lie outside that span and
  carry no LVF, and POCV runs at (1.45 V, -22 C) inside it.
- The sampling check runs in the library command only.
- CI judges the third set and the kit corner tt_100C_1v80, and its off-grid corners come from
  the third set. The held-out and fresh sets shaped the fit and are judged by the library
  command.

Earlier measured times of CI and of the library command, with the commit and the load of the
host for each, and the CPU per sample deck of every cell, which ``pavtfit/plan.py`` reads as its
estimate where no run of a cell is stored, are in ``doc/results/budget.md`` (commit 47a8c89, from
a store that held the sample decks of five cells). The library command at commit fcc3cfc stored
the sample decks of inv_1 and nand2_1 alone, so its budget note would have lost the figures of
the other cells and was not committed. At commit d34a003, with nor2_1, the timed paths and
the CharLib peer in CI, ``taskset -c 0,1 bash .ci/run`` on a clean clone took 45 min 2 s on an
otherwise idle host (RC 0, SIGNOFF PASS, 951 tests passed and 2 listed misses), with 73.5 CPU
minutes of ngspice in its run store. That is inside the 60-minute limit and the 50-minute aim,
and 2 s over the 45-minute hold of the review's rows, so ``plan:ci_budget`` keeps the figure.
Beside a library build on the other six cores, the same CI took 75 min 11 s at commit e69b386,
where every ngspice run took up to 1.8 times its CPU on an idle host.

Timed paths
-----------

The design (``designs/path_chain.v``) is a chain rather than a tree, so that one input vector
switches exactly one path and every other input is a case constant. The vector holds the first
stage (a21oi_1 B1) at A1 A2 = 00, the fastest of its three states, and the fourth at A1 A2 = 01.
OpenSTA must therefore time a ``when`` arc that is not the default arc, and a test compares
that stage's delay with the ``when`` arc's table value.

Every stage stays in a module of its own through ``synth`` and ``abc``, and is then flattened
(``setattr -mod -unset keep_hierarchy``, ``flatten``, ``opt_clean -purge``) with each instance
named after the net it drives (``n1_gate`` drives ``n1``). The mapped netlist of every library
that holds inv_1 and a21oi_1 is then the same, so one SPEF serves every corner, and a library
that maps the design otherwise fails because its netlist no longer matches the SPEF.

abc needed two settings:

- Its default script for ``-liberty`` (``&nf``) crashed on every library we write, none of
  which holds a buffer, while the kit's own library mapped with it. The mapping runs
  ``strash; amap; topo``.
- abc refuses a library of fewer than three cell classes. The CI sample was inv_1 and a21oi_1,
  so nor2_1 joined it with nominal tables only. The specification notes that inv_1 and nand2_1
  sit near the kit-median bound, and nor2_1's series pull-up is a topology the CI sample
  lacked. signoff's reference figure at tt_025C_1v80 (``--only reference`` on the committed
  library cut to these cells) was 5.92% for inv_1 and a21oi_1 and 6.01% with nor2_1.

The select lines test what a chain cannot, a net that fans out to many pins of one cell. An
inv_1 drives the S pins of 12, 16 or 47 mux2_1, with A0 A1 held at 01 or 10 on every mux, so the
load of the net is mostly S pin capacitance and both senses of S are timed. 47 pins are the most
that keep the net inside inv_1's load axis (47 x 3.752 fF + 2 fF = 178 fF of 181.3 fF); those two
lines take a 0.01 ns input, the first entry of the slew axis, and 10 fF at the first X. The cells
are placed by name in ``designs/select_line12.v``, ``select_line16.v`` and ``select_line47.v``
(written with their SPEF by ``designs/select_lines.py``), because abc maps a 2:1 mux to
nand2_1 and inv_1 and never to mux2_1, and could map the driver to inv_4. The other muxes are
branches off the path. The trace therefore accepts instances whose inputs are nets of the path
or held inputs and whose outputs load nothing, and it still requires exactly one route of
instances from input to output and one driver a net. The cells of every instance, branches
included, count as the case's cells when a miss leaves cells out.

In ``./run library --limit 0`` at commit f7ac122 (``doc/results/paths.md``) the six lines
passed at all eight corners, with S written from its reference lines. Lines with A0 A1 = 01
still time fast and lines with 10 slow on the edge where S rises. The worst rows were
select16_a01 rising at -6.86% at (1.24 V, 40 C) and select47_a10 falling (S rising) at +6.78%
at (1.28 V, 0 C). At tt_025C_1v80 select47_a01 rising is -6.16% and select47_a10 falling
+5.02%.

A pin with arcs of both senses (mux2_1 S, positive_unate with A0 A1 = 01 and negative_unate with
10) is written like a pin with side states: a ``when`` arc with ``sdf_cond`` for each arc's state,
then the arcs without ``when``. OpenSTA 3.1.0 writes an arc without ``when`` into SDF with no
COND, and read_sdf gives such an IOPATH to every arc of the pin, whatever its sense, with the
last one winning. Without the ``when`` arcs, the select line with A0 A1 = 10 read back the
positive_unate delay (0.4433 against 0.4926 ns at tt_025C_1v80). The writer puts all of a pin's
``when`` arcs before its default arcs, so the defaults come first in the SDF and each COND then
sets its own arc.

OpenSTA 3.1.0 needs three workarounds here:

- The arcs from held pins are disabled, as in the rings, because case analysis alone still
  lets their slew reach the output.
- A ``when`` arc's delay comes from that arc, but its output slew comes from the default arc
  (the slowest state) on the max path, 0.1293 against 0.0837 ns after the first stage at
  1.80 V and 25 C. The hand sum in the tests follows the same rule, and a test of the slew
  stands as a listed miss.
- Asking for the output net's wire capacitance before ``set_load`` dropped that wire from the
  last stage's load, so the script reads the wire capacitance after timing.

OpenSTA writes SDF for the mapped design and reads SPEF and SDF back. Any warning fails the
run, and the path read back from the SDF must equal the path timed from the library within
0.01%. ngspice measures each output edge from the input's 50% to the output's 50%, with the
output within 2% of its rail before the next input edge. The gate is 10% for every path and
edge. A point that misses is listed with its error, and its cells are left out of that point's
library when predict runs again (``path_miss`` in ``pavtfit/path_gate.py``, beside
``ring_miss``).

The path sigma study runs at the CI corner inside the sigma span and at every sigma held-out
point in the library command. OpenSTA times the path in POCV mode (late sigma is the arrival
at quantile 1 less the mean on the max path, early sigma the mean less the arrival at
quantile 1 on the min path), and ngspice runs the path once for each of the 50 seeds with
device mismatch. Where a cell of the path carries no LVF, the study times the last stages whose
cells all carry it, from the net before them, in both tools. In CI only inv_1 carries LVF, so
the study times the three inverters from ``n4`` to ``out``.

CharLib peer
------------

``pavtfit peer`` runs CharLib 1.0.0 under PyPI's PySpice 1.5 with an adapter of our own
(``pavtfit/peer_charlib.py``) that reads the ``.meas`` results from ngspice's output, which the
PySpice release drops. CharLib runs in a venv of its own (``.venv-charlib``), because it asks
for numpy below 2, and in a process of its own per cell and point, so its CPU is taken with
``wait4`` like ngspice's, and a crash of libngspice stops only that cell. The runner leaves its
own folder off ``sys.path``, because ``pavtfit/liberty.py`` would otherwise stand in for the
liberty-parser package.

CharLib leaves every port other than supply and ground on one floating net, so its netlist is a
wrapper that ties the wells to the rails around the extracted subcircuit. It applies the index
slew as the 0 to 100% ramp, 0.6 of the Liberty ramp, and for a pin with side states it keeps the
state of largest mean delay over the grid. For a pin with arcs of both senses (mux2_1 S), it
writes one timing group, which we compare with the per-entry slowest of pavtfit's two. Its
``!`` in a function becomes Python's ``not``, which is a syntax error after ``&``, so negated
pins are handed to it in parentheses.

Verification
------------

The held-out nominal check compares every entry of every written arc (default and per-state)
and the pin capacitance at the three judged point sets (21 points) with direct runs. Its bound is 5% or
2 ps, whichever is larger (5% for capacitance), and no wider bound is used for any class of
arcs. signoff judges the libraries at the CI corners and at every held-out point and kit
corner.
