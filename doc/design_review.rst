pavtfit design review
=====================

The plan went through a first review before any design work and was changed for each of its
findings. The sections below follow the order of the reviews:

- the first review of the plan (rows 1 to 12)
- a second review of the plan, which raised five more cases
- a third review, of the built design in ``doc/design.rst``
- a fourth review, of the repairs of the stepped decks, the voltage order of the fit, the
  driver waveform and the third point set
- the plan's second round on the statistical decks and LVF sigma (rows 13 to 17)
- a fifth review, of the sample decks and the sigma surface as built
- a sixth review, of the LVF plan
- the plan's third round on sigma from full-grid samples (rows 18 to 21)
- the review of the plan to leave out a region of the sigma training grid around a missed
  sigma held-out point
- the plan's fourth round on the library build across sessions and the CI levers (rows 22 to
  25)

The 4 by 4 sigma grid of table entries, its surface and gate, and the V/T fit of raw sigma were
retired after the sixth review. Sigma now comes from sample decks of the whole delay grid at
every point of the sigma training grid in ``[sigma]``. Rows that pointed at the retired parts
keep their history and say what covers the case now.

Each row gives the failing case, the severity (high, medium or low), the fix or the reason
there is none, and the test or run that covers it. A part that is not built yet stands in
``signoff/pending`` under the ``plan:`` row named in the table. Three notes on the tables:

- The held-out points are the seven points of ``points.held_out`` in ``pavtfit.toml``. The fit
  does not read their runs, and ``pavtfit validate`` compares the written tables with direct
  runs there.
- The sigma held-out points are the five points of ``held_out`` in ``[sigma]``, where
  ``pavtfit sigma`` compares the written ocv_sigma tables with direct statistical runs. CI
  judges the three of ``sigma_held_out`` in ``[ci]``.
- Tests marked ``build`` read ``build/`` and run after the build in ``./run tests``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The log fit of delay cannot hold negative or sign-changing delays.
     - inv_1 cell_fall at 1.5 ns and 0.5 fF is +472 ps at 1.20 V and -40 C and -110 ps at
       1.95 V and -40 C. ln d is undefined at every training voltage from 1.65 V up, and at
       (1.72 V, 85 C) an always-positive model misses the direct -25.6 ps by more than 25 ps.
     - high
     - Built. Each delay entry is fitted as ``ln(d + t_ramp/2)``, the time from the start of
       the input ramp to the output's 50% crossing, which stays positive. The built fit keeps
       this form with its polynomials in 1/V and a cubic temperature term
       (``doc/design.rst``).
     - - ``tests/test_negative_delay.py::test_measured_negative`` (-22.5 ps on our
         extracted inv_1 at 1.80 V and 25 C)
       - ``tests/test_negative_delay.py::test_negative_delay_predicted_at_held_out_point``
         (the same entry at each held-out point against a run of that entry alone, because
         CI runs no nominal deck at the held-out points since row 24)
       - ``tests/test_fit.py::test_fit_off_grid`` and
         ``tests/test_fit.py::test_negative_delay_entry_is_negative`` (synthetic entries that
         stay negative or change sign)
   * - 2
     - Sigma trained at two temperatures cannot follow its curvature in T.
     - inv_1 cell_rise (0.12 ns, 9.5 fF) at 1.20 V has a sigma of 57.0, 28.4, 20.2 and
       13.6 ps at -40, 0, 25 and 60 C. A two-temperature fit is 20% high at (1.28 V, 0 C).
     - high
     - Built. The plan's 12 sigma training points (-40, 25 and 125 C at four voltages) gave way
       to the V/T fit of raw sigma, which was retired with the 4 by 4 sigma grid. Each sample
       is now carried over the six temperature lines of the 8 by 6 sigma training grid by a
       tensor natural cubic spline. The added held-out point (1.24 V, 40 C) is built and is
       used for the nominal tables.
     - - ``tests/test_carry.py::test_against_two_pass_spline`` and
         ``tests/test_carry.py::test_every_training_point_reproduced``
       - ``pavtfit sigma`` at the sigma held-out points (-33 to 105 C)
       - ``pavtfit validate`` judges the nominal tables at (1.24 V, 40 C), and
         ``signoff/pavtfit.toml`` signs that point off as ``tt_040C_1v24``
   * - 3
     - Per-entry sigma is sampling noise, and common seeds hide it.
     - Two independent 50-sample sets of inv_1 at 1.80 V and 25 C differ by more than 15% or
       1 ps at 45 of 196 entries (worst 67%). At N = 100 a one-sided sigma carries about 11%
       standard error, which a same-seed check cannot see.
     - high
     - Partly built. The smoothing of ln sigma over ln slew and ln load was built as the surface
       of the 4 by 4 sigma grid and retired with it, so every entry now takes its sigma from its
       own samples. The library header states the sampling error (0.78/sqrt(N), 11% at 50
       samples, mostly common to a whole table). The 200-sample check on other seeds is not
       built (``plan:sigma_sampling``).
     - - ``tests/test_predict_header.py::test_header_states_samples_seeds_estimator_and_error``
       - Nothing yet for the check on other seeds (``plan:sigma_sampling``).
   * - 4
     - The sigma estimator as worded can be 1.41 times too large and pass every check.
     - For inv_1 fall at 1.80 V and 25 C, the RMS of the upper deviations is 5.98 ps against
       a standard deviation of 4.17 ps. Same-seed checks, same-estimator checks and the
       K-sigma arithmetic all pass.
     - medium
     - Built for the estimator. Sigma late is ``sqrt((2/N) * sum((x - m)**2 for x > m))`` and
       sigma early the same below m (``pavtfit/sigma.py``), and a test holds both to the
       standard deviation within 1% on a symmetric sample. The row ``plan:lvf_sigma`` that
       first held this was retired with the 4 by 4 sigma grid. The second-seed check that
       catches a factor of 1.4 is not built (``plan:sigma_sampling``).
     - - ``tests/test_sigma_estimator.py::test_symmetric_sample_gives_population_sigma``
       - ``tests/test_sigma_estimator.py::test_known_sigma_and_usual_slips``
       - Nothing yet for the second seeds (``plan:sigma_sampling``).
   * - 5
     - Early and late differ by less than their noise at nominal supply, so an entry-by-entry
       order check tests noise.
     - At N = 100, late over early for inv_1 fall at 1.80 V is +1.7% with a spread of 7.8%
       across entries, and only 56% of entries have late above early.
     - medium
     - Not built yet (``plan:early_late_order``). The asymmetry is to be pooled per arc, edge
       and point, and the order checked on other seeds only where the pooled asymmetry is
       significant. The planted fault that swaps early and late waits with it
       (``plan:fault_sigma_swapped``). The plan has since moved the check to the same-seed
       direct run at the sigma held-out points (rows 14 and 19).
     - Nothing yet (``plan:early_late_order``).
   * - 6
     - Temperature-inversion flags were not checked, and near the zero-temperature-coefficient
       voltage the fit error decides them.
     - inv_1 cell_fall at 1.20 V rises 11% from -40 to 125 C at 0.01 ns and 0.5 fF but falls
       44% at 1.5 ns and 0.5 fF. At 1.5 ns and 181 fF its whole swing (1.6%) is inside the fit
       error. The plan called the table inverted.
     - medium
     - Not built yet (``plan:temperature_inversion``). Flags are to be inverted, mixed or
       normal per table, an entry whose swing is below the measured check error decides
       nothing, and the flags are compared with direct runs at -40 C and 125 C at the
       training voltages. ``pavtfit predict`` writes no inversion flag today.
     - Nothing yet (``plan:temperature_inversion``).
   * - 7
     - The CI sample had no cell with side states, and its kit median sat at the bound.
     - inv_1 and nand2_1 have no side state, so a picker that keeps a21oi_1 B1 state 01 (6 to
       7% fast) passes CI. Their median against the kit is 9.7% against 10% at both tt
       corners.
     - medium
     - Built. CI signed off inv_1, inv_4, nand2_1 and a21oi_1 at first, and now signs off
       inv_1 and a21oi_1 to hold the CI time with inv_1's LVF (row 18). a21oi_1 keeps a cell
       with side states in CI (``[library]`` of ``signoff/pavtfit.toml``, ``[ci]`` of
       ``pavtfit.toml``). ``signoff/pavtfit-library.toml`` takes all held-out points and kit
       corners with all six cells.
     - - ``signoff run signoff/pavtfit.toml`` from ``./run tests``. Its arcs check judges the
         B1 default arc and each ``when`` arc of a21oi_1. Its kit reference gave a median of
         6.2% at tt_025C_1v80 and 5.4% at tt_100C_1v80 over the four cells, and ``signoff run
         --only reference`` on nominal libraries of inv_1 and a21oi_1 gave 5.92% and 5.26%.
       - ``tests/test_side_states.py::test_slowest_per_entry``,
         ``tests/test_side_states.py::test_slowest_swapped`` and
         ``tests/test_side_states.py::test_default_arc_of_a21oi_b1`` (the default arc takes
         the slowest state at every entry)
   * - 8
     - Choosing the fit order on the held-out points makes them fitted.
     - Up to 64 order combinations per entry were to be chosen by the same six points that
       then prove the 5% bound.
     - medium
     - Built. The orders of a, tc1, tc2 and tc3 are chosen per entry by leave-one-out over
       the 35 training points (``fit_entries`` in ``pavtfit/fit.py``), and the held-out points
       only judge. Note that the cubic temperature term itself was chosen from inv_4 runs at
       1.80 V that include 100 C, which is the held-out point tt_100C_1v80.
     - ``tests/test_fit.py::test_fit_cell_ignores_held_out_runs`` (the model file stays the
       same when the held-out runs change, and changes when a training run does)
   * - 9
     - Rings held in one side state are compared with tables of the slowest state.
     - a21oi_1 through B1 gives a Y rise of 88.8, 109.7 and 132.4 ps for A1 A2 = 00, 01 and
       10, so a ring at 00 runs 34% faster than OpenSTA's period. Holding A1 = A2 = 1 stops
       the ring. mux2_1 through A0 with A1 = 0 is 9% faster than its table (A1 = 1).
     - high
     - Built. Side states are written as ``when`` arcs next to the default arc. Each ring in
       ``rings/`` holds its side inputs in the state of the slowest arc (a21oi_1 through A1
       with A2 = 1 and B1 = 0, mux2_1 through A0 with S = 0 and A1 = 1 and one inv_1), and
       OpenSTA times it with those inputs as case constants, so a ring held in another state
       is timed on that state's ``when`` arc. mux2_1 has since been characterised, and its row
       ``plan:mux2_1`` is gone.
     - - ``tests/test_side_states.py::test_default_arc_of_a21oi_b1``
       - ``tests/test_sta_side_states.py::test_min_delay_takes_fastest_side_state``
       - ``tests/test_rings.py::test_rings_tie_the_states_of_the_slow_arcs``
       - ``tests/test_rings.py::test_side_inputs_choose_the_when_arc`` (a mux2_1 ring with
         A1 = 0 times on its ``when`` arc, 8.9% faster than the default arc)
       - The ring-period gate in ``./run tests`` and ``./run library``
   * - 10
     - The full-build CPU budget was low by about two times.
     - Windows at 1.20 V and -40 C are three times longer (65 ms per grid point), and eight
       concurrent runs give 4.5 times one core, so the full build is about 11 CPU hours, not
       5.6.
     - medium
     - Superseded by the second review's case 5. The build runs one transient per arc, side
       state and slew row, each in a separate run. The sigma runs, which hold most of that
       budget, came later as the full-grid sample decks, and their CPU per sample is measured
       (rows 13 and 18).
     - - The measured nominal build under case 5 of the second review
       - The CPU per sample of each cell's sample decks in ``doc/results/budget.md``
       - ``tests/test_deck_settings.py::test_step_settings_against_1ps`` (one slew-row run
         within 1% of a 1 ps step)
   * - 11
     - CI's signoff time was understated.
     - Every signoff run loads the whole tt section (6 to 8 s), about 5 to 8 runs per cell
       and corner, and each fault reruns checks in copies. CI came to 35 to 45 minutes on
       2 cores.
     - low
     - Built. CI signs off the CI sample at four corners (tt_025C_1v80, tt_100C_1v80 and,
       since row 24, tt_n22C_1v45 and tt_115C_1v93 of the third set; before that tt_110C_1v88
       and tt_040C_1v24). The tc1 fault names one arcs item at one corner
       (``arcs:sky130_fd_sc_hd__inv_1/tt_100C_1v80/delay/A-Y/fall``).
     - ``./run tests``, which ``.ci/run`` calls. In the last ``signoff run
       signoff/pavtfit.toml`` here the checks took 65 s in all, 53 s of it on the two
       faults, and the tc1 fault was caught on its item. The CI build is the nominal build of
       case 5. No time of the whole ``./run tests`` on 2 cores is recorded yet.
   * - 12
     - OpenSTA 3.1.0 crashes when the POCV mode is set after a report.
     - ``sta::set_pocv_mode normal`` after a report aborted with a malloc error. Set before
       ``read_liberty``, it gave 0.1 + 3 times 0.00368 ns as expected.
     - low
     - Built for the LVF test. The OpenSTA script of the LVF writer's test sets the POCV mode
       and quantile before ``read_liberty`` (``pavtfit/sta/side_states.tcl`` times the nominal
       tables only). The rule goes with the K-sigma test (``plan:k_sigma``) and the ring
       scripts (``plan:rings``).
     - - ``tests/test_lvf.py::test_opensta_reads_early_and_late`` (3 sigma early and late on
         a one-cell path)
       - Nothing yet for ``plan:k_sigma`` and ``plan:rings``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 14 22 7 30 24

   * - Case
     - Finding
     - Failing case
     - Severity
     - Result
     - Covered by
   * - 1
     - Hold timing used the slowest side state, so early delays were too long.
     - a21oi_1 B1 to Y. With only the default arc written, OpenSTA's minimum delay through B1
       is the slowest state's.
     - high
     - Fixed. Every pin with several side states has a default arc (the slowest state per
       entry) and one ``when`` arc per state. At 1.80 V and 25 C, slew 0.1225 ns and load
       6.09 fF, OpenSTA gives B1 to Y rise a minimum of 149.5 ps (A1 = A2 = 0) and a maximum
       of 201.7 ps (A1 = 1, A2 = 0). Per-state sigma is built as well, so a ``when`` arc
       carries its own state's sigma and the default arc the largest over its states.
     - - ``tests/test_sta_side_states.py::test_min_delay_takes_fastest_side_state``
       - signoff's arcs check, which judges each ``when`` arc against ngspice in its own
         state (items such as ``delay/B1-Y@!A1&!A2/rise``)
       - ``tests/test_sigma_library.py::test_arc_tables_default_takes_largest_and_when_its_own``
   * - 2
     - One failed arc left a usable cell with an untimed input.
     - A cell written without its missed arc (a21oi_1 without B1, say) reads and maps
       cleanly, and the paths through that input go untimed.
     - high
     - Fixed. A cell with any missed table or failed run is left out of the library as a
       whole and named in the library header with its measured error. ``pavtfit predict``
       also leaves out a model whose SHA-256 the check did not judge. Note that ``./run``
       stops at ``pavtfit characterize`` when any run fails, so in that case no library is
       written unless the steps are run one by one.
     - - ``tests/test_whole_cell_left_out.py::test_missed_arc_leaves_whole_cell_out``
       - ``tests/test_whole_cell_left_out.py::test_unjudged_model_is_left_out``
       - ``tests/test_failed_runs.py::test_measured_refuses_a_failed_run`` (a failed run
         stops the fit of its cell)
   * - 3
     - The sigma check smooths both sides alike.
     - The direct run is reduced by the same smoothing as the library, so an error of the
       smoothing surface cancels and the sigma check passes.
     - medium
     - Built with the surface of the 4 by 4 sigma grid (per row and per column of each table,
       the mean of raw over smoothed sigma within its sampling error) and retired with it. No
       sigma is smoothed now. The gate reads the written library back and compares it with a
       direct run reduced by the estimator alone.
     - - ``tests/test_sigma_gate.py::test_bound`` and
         ``tests/test_sigma_gate.py::test_exact_sigma_passes``
       - ``tests/test_sigma_library.py::test_written_entry_against_hand`` (one written entry
         against samples splined by hand)
   * - 4
     - The plan let a missed bound be doubled.
     - The plan allowed one wider bound for a class of arcs, up to twice the specification's,
       so a miss could be turned into a pass.
     - medium
     - Fixed in our plan. No wider bound is used for any class of arcs (``doc/design.rst``,
       Verification), and a miss leaves the cell out. The bound is 5% or 2 ps, whichever is
       larger, and 5% for pin capacitance.
     - - ``tests/test_checks.py::test_bound`` and
         ``tests/test_checks.py::test_capacitance_bound``
       - the signoff fault ``temperature_coefficient_sign_held_out`` (with the tc1 patch,
         ``pavtfit validate`` exits with 1 and prints MISS)
       - ``tests/test_whole_cell_left_out.py::test_missed_arc_leaves_whole_cell_out``
   * - 5
     - One transient per slew row multiplies run time.
     - One deck per cell and point holding all arcs, side states and grid points, with one
       transient per slew row.
     - medium
     - The finding holds. At 1.80 V and 25 C, 245 a21oi_1 instances in one circuit took
       56 s, 49 took 3.5 s and one row of 7 took 0.17 s, so ngspice time grows faster than
       the instance count. Fixed with one run per arc, side state and slew row, one transient
       each.
     - ``doc/results/budget.md``: the CI sample (4 cells, 49 points, 6174 runs) costs
       48.5 CPU minutes of ngspice, and a whole ``.ci/run`` on a clean clone took 8 min 27 s
       wall on 8 cores.

Review of the built design
--------------------------

The third review takes the built design in ``doc/design.rst``. Its rows follow, with the same
columns as the tables above.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The CI budget was not recomputed, and it breaks once LVF sigma enters CI.
     - A cell at a point is 126 runs (inv_1 0.26 s, a21oi_1 0.68 s CPU a run), so nominal
       alone is about 43 CPU minutes for the CI sample (48.5 measured), and inv_1 sigma at 50 samples would add
       about 70.
     - high
     - The nominal budget is measured and given in ``doc/design.rst`` and
       ``doc/results/budget.md``. The row ``plan:lvf_sigma`` required CI to be timed again
       before sigma entered it, and was retired with the 4 by 4 sigma grid. inv_1's sample decks
       are in CI now, timed on two cores under rows 13 and 18. No gate is eased.
     - - ``./run tests`` timed on a clean clone (51 CPU minutes, 8 min 27 s wall on 8 cores)
       - The two-core CI timings in ``doc/results/budget.md``
   * - 2
     - No held-out point lies in the cold end of the first voltage interval.
     - (1.28 V, 0 C) is 5 mV from the 1.275 V training points. The review's own fit was 5.05%
       off at (1.20 V, -20 C) for inv_1 rise_transition at 0.65 ns and 0.5 fF.
     - high
     - (1.22 V, -20 C) and (1.31 V, -30 C) are added to the fresh held-out points and judged
       with the same bound. The finding held: inv_4 and nand2_1 rise_transition missed at
       (1.22 V, -20 C) by 1.07 and 1.04 of the bound. Training points at -7.5 C were added,
       after which every built cell but mux2_1 passed at every held-out and fresh point.
     - ``pavtfit validate`` in ``./run tests`` and ``./run library``.
   * - 3
     - Held-out points took part in choosing the form of the fit.
     - The cubic temperature term and the 1.275 V and 75 C training points were added after
       misses at (1.28 V, 0 C), (1.72 V, 85 C) and (1.80 V, 100 C).
     - medium
     - Written plainly in ``doc/design.rst``. A fresh held-out set, chosen after the form was
       settled, is judged too.
     - ``pavtfit validate`` (held-out and fresh points).
   * - 4
     - The model-hash gate and the tc1 fault could not both work.
     - If the fault build reran validate, inv_1 would be left out and the named arcs item
       would not exist.
     - medium
     - The fault build is ``pavtfit fit`` then ``pavtfit predict`` on the copied runs and
       report, model files are written from the runs alone and deck text has no project path.
       ``doc/design.rst`` states that the hash guards stale models and CI's validate guards the
       code.
     - signoff faults in ``signoff/pavtfit.toml`` (both entries caught).
   * - 5
     - The tc1 fault named an inv_1 cell_fall item, where a band of entries barely moves.
     - With tc1 flipped, 39 of 182 cell_fall entries at tt_100C_1v80 stayed within the bound,
       and the earlier catch was at +6.9% against 5%.
     - medium
     - The fault names ``arcs:sky130_fd_sc_hd__inv_1/tt_100C_1v80/delay/A-Y/rise``, which moves
       by 2.5 times the bound or more at every entry.
     - signoff faults in ``signoff/pavtfit.toml``.
   * - 6
     - The charge integrator does not start at zero.
     - The 1 pF node starts at 2.343 mV, so an end value alone would give 1.23 fF against
       2.42 fF.
     - medium
     - None needed. The measure takes the difference across each edge (``q1 - q0`` and
       ``q2 - q1`` in ``pavtfit/measure.py``).
     - ``tests/test_pin_capacitance.py`` (charge over swing against an AC analysis).
   * - 7
     - Per-state ``when`` arcs might raise the kit median.
     - The kit's a21oi_1 B1 arc has no ``when``, and our fastest state is 40% below it.
     - medium
     - None needed. signoff's reference check on libraries with the ``when`` arcs gave
       6.2% at tt_025C_1v80 and 5.4% at tt_100C_1v80.
     - ``signoff run signoff/pavtfit.toml``, reference check.
   * - 8
     - The step accuracy was overstated.
     - inv_1 fall_transition at 1.5 ns and 0.5 fF, 1.20 V and -40 C: 179.04 ps against
       177.76 ps with a 1 ps step (0.72%).
     - low
     - The figure in ``doc/design.rst`` is corrected, and the step test runs at 1.20 V and
       -40 C on the slowest row as well as at 1.80 V and 25 C.
     - ``tests/test_deck_settings.py::test_step_settings_against_1ps``.
   * - 9
     - Nothing of ours checks between grid points.
     - inv_4 cell_fall near 0.8 ns and 12.5 fF at (1.95 V, -40 C): interpolation of direct
       values alone is 0.92 of the bound.
     - low
     - Not built. It stands in ``signoff/pending`` as plan:between_points. signoff judges one
       point between grid points per table at each corner it signs off.
     - none yet

Review of the repairs
---------------------

The fourth review had only the requirements and ``doc/design.rst`` with ``pavtfit.toml``, as
they stood after the quintic voltage terms and the stepped decks were taken. It worked cases
with numpy and with short ngspice runs on an RC circuit and a sky130 inverter.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Orders chosen by leaving out one point cannot see errors between training voltages.
     - A synthetic mux2_1 A0 fall_transition entry that follows the 25 mV sweep within 0.1%:
       one-point scores picked orders (3, 2, 3) with 1.36 of the bound at (1.445 V, -40 C)
       over (5, 5, 3) with 0.71. Our own pairs agree (score 0.59 against 1.32 between
       voltages, 0.41 against 0.80).
     - high
     - Fixed. Orders are chosen by leaving out each interior voltage column and temperature
       row. The deleted residuals come from the full fit, (I - H_gg)^-1 times its residual.
       No training point was added, because the bend is met without one (0.73 of the bound).
     - - ``tests/test_fit.py::test_bend_needs_higher_voltage_order`` (our sweep: 0.73 with
         the product's orders, 1.35 with a cubic cap)
       - ``tests/test_fit.py::test_line_out_matches_a_refit`` and
         ``tests/test_fit.py::test_held_back_groups``
       - ``pavtfit validate`` on the third point set
   * - 2
     - Quintic voltage terms can swing between training voltages.
     - Noise alone stays small (0.1% noise gave at most 0.065 of the bound, a gain of 3.3).
       The shape matters: a quintic through seven voltages at -40 C is 0.53 of the bound at
       1.435 V, and 1.14 for a bend twice as sharp as mux2_1's.
     - medium
     - Fixed as far as the training points can show it, by the lines left out (row 1). A bend
       sharper than any we have run would still show only at a judged point.
     - As row 1.
   * - 3
     - The third set had no point where the method was repaired.
     - Below 1.30 V when cold and 1.35 V to 1.50 V below 15 C, the first choice of the set had
       no point, so a miss of 1.36 there would pass the set at 0.45.
     - medium
     - Fixed. The set was chosen again, with (1.26 V, -20 C) and (1.45 V, -22 C), before any
       prediction was compared with a run at its points.
     - ``pavtfit validate``, third set, in ``./run library`` and ``./run tests``.
   * - 4
     - No judged set is wholly unseen.
     - The 25 mV sweep that chose the fit form runs at -30 C, 3 C from the first choice's
       (1.70 V, -33 C). (1.28 V, 0 C) lies 5 mV from 1.275 V, and (1.92 V, -10 C) 2.5 C
       from -7.5 C.
     - low
     - The third set keeps clear of every sweep run that shaped the method (never within both
       10 mV and 5 C). The first two sets are stated in ``doc/design.rst`` as having shaped
       choices. Their points are not reported apart beyond the per-set columns.
     - ``pavtfit.toml`` (``points.third`` and its comment).
   * - 5
     - A refused ``alter`` makes an entry report the entry before.
     - An ``alter`` of an unknown device prints an error line and the next transient repeats
       the previous ramp and load under the new names. ``destroy all`` cannot help.
     - high
     - Fixed. Every entry reads back its input 20% to 80% time and its load capacitor, and a
       run whose log holds an error or warning line fails.
     - - ``tests/test_alter_deck.py::test_refused_alter_fails_the_run`` (load and ramp)
       - ``tests/test_failed_runs.py::test_entry_reads_back_its_ramp_and_load`` (just inside
         and just past each limit, both directions, and a missing read-back)
   * - 6
     - A transient that ngspice aborted can still give every measure.
     - "Timestep too small" at 90 ns of a 150 ns window left a partial plot, and the measures
       before the abort were reported.
     - medium
     - Fixed. A log with an aborted analysis or a time step too small fails the run. The settle
       probe 1 ps before each stop must also be present.
     - ``tests/test_alter_deck.py::test_problem_lines``
   * - 7
     - The budget was stale and the stepped decks untimed on two cores.
     - The plan's 8 min 27 s and 51 CPU minutes predate the issue's 103.9 CPU minutes, and the
       third set raises CI to 56 points.
     - high
     - A clean clone is timed with ``taskset -c 0,1 bash .ci/run`` and the figures go in
       ``doc/results/budget.md``.
     - ``doc/results/budget.md``
   * - 8
     - The sigma training voltages in ``pavtfit.toml`` did not match the plan.
     - ``[sigma] training_vdd`` held four voltages, where the plan has six (1.275 V and
       1.35 V missing), and no sigma held-out list.
     - medium
     - Fixed in ``pavtfit.toml`` at the time. Those lists have since become the sigma training
       grid's own axes in ``[sigma]`` (8 by 6 now), which the sample decks and the stored
       sample file read, and the sigma held-out list is there too.
     - - ``tests/test_sigma_library.py::test_training_points_are_the_sigma_grid``
       - ``tests/test_sigma_library.py::test_stale_sigma_file_refused``
   * - 9
     - The driver waveform test might not catch an error shared by table and deck.
     - With 10% and 90% thresholds both would use slew / 0.8.
     - low
     - None needed for that case, because the test compares the written 20% to 80% time with
       the table slew itself, which 10% and 90% make 0.75 times too short. Hand-worked
       numbers at 0.0806684 ns were added (0.1344473 ns to the rail).
     - ``tests/test_driver_waveform.py::test_waveform_is_the_deck_ramp``
   * - 10
     - The step test's 1% is loose at slow rows and strict at near-zero delays.
     - Going back to ``reltol=1e-4`` moved the slowest row by 0.91% on a plain inverter, which
       1% passes. A near-zero cell_fall moved 5.8% (0.12 ps).
     - low
     - Not changed. The test holds the product's deck to a 1 ps step within 1% at two points
       and passes with ``reltol=1e-5`` (0.24% at the slowest row). A bound of 0.5% or 0.1 ps
       over the whole grid is not built.
     - ``tests/test_deck_settings.py::test_step_settings_against_1ps``
   * - 11
     - The default arc of mux2_1 S could merge states of opposite sense.
     - S is positive unate with A0 A1 = 01 and negative unate with 10.
     - low
     - None needed. S has two timing groups, one per sense, each with its single state, and no
       default is formed across them (``pavtfit/cells.py``, ``flow.arc_tables``).
     - signoff's liberty and arcs checks of mux2_1 in ``./run library``
   * - 12
     - Quintic terms extrapolate worse outside the domain.
     - On the synthetic bend at 1.10 V the quintic is -52, -29 and +37% off at -40, 25 and
       125 C, where the cubic was +64, +24 and -14%, so a temperature trend flips.
     - low
     - Not changed. A point outside the domain is written and reported as extrapolated.
       Temperature inversion flags are not built, and ``plan:temperature_inversion`` now says
       that they must not be printed outside the domain.
     - ``pavtfit predict`` output and header comment

Second round of the plan: statistical decks and LVF sigma
---------------------------------------------------------

Rows 13 to 17 of the plan's review, with what is built of each fix.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - CI does not fit 60 minutes on two cores.
     - 103.9 CPU minutes of nominal ngspice in one clean-clone CI run, with sigma and signoff
       still to come, against 120 CPU minutes in an hour on two cores.
     - high
     - Built. The nominal runs hold one instance per arc and state with ``alter`` between
       transients (``doc/design.rst``). CI is timed with ``taskset -c 0,1`` on a clean clone,
       with inv_1's sample decks at 50 samples. At commit 5c68e36 it took 46 min 24 s, over
       the 45-minute hold. With the faster fit and the tc1 fault's build cut to predict, it
       took 40 min 33 s at commit 8b70dd6 and 43 min 23 s at 381bf53 with the same runs.
       The 8 by 6 sigma training grid and the narrower CI cell list are timed under row 18.
     - The two-core CI run in ``doc/results/budget.md``.
       ``tests/test_deck_forms.py::test_stepped_deck_matches_row_runs`` holds the stepped deck
       to the earlier row form within 0.5% or 0.5 ps at the fastest and slowest slew.
   * - 14
     - The swapped early and late fault is caught by no check.
     - Other seeds carry 11 to 22% sampling error in late over early, against an asymmetry of
       1 to 8%.
     - high
     - Partly built. The cold low-voltage sigma held-out point was first (1.24 V, -20 C) and
       went with the 4 by 4 sigma grid. It is now (1.22 V, -33 C), with the library's seeds.
       The writer is built, and its round trip holds unequal early and late in both orders. The
       held-out sigma gate compares early and late each with its own direct value, so a
       written swap misses there wherever the two differ by more than the bound. The order
       check against the same-seed direct run and its planted fault are not built
       (``plan:early_late_order``, ``plan:fault_sigma_swapped``).
     - - ``tests/test_lvf.py::test_round_trip`` and
         ``tests/test_lvf.py::test_opensta_reads_early_and_late``
       - ``tests/test_sigma_gate.py::test_early_and_late_swapped_fail``
       - ``pavtfit sigma`` at (1.22 V, -33 C), early and late each against its own direct
         value
   * - 15
     - The sampling check cannot catch a factor of 1.4 at 50 samples.
     - A 50-sample library against a 200-sample run has a ratio error of 12.5 to 17.7%.
     - medium
     - Built for the estimator. Deterministic tests on synthetic samples of known sigma catch
       1/N in place of 2/N and variance in place of sigma. The sampling check itself is not
       built (``plan:sigma_sampling``).
     - ``tests/test_sigma_estimator.py::test_known_sigma_and_usual_slips``
   * - 16
     - A held-out run on a subset of the library's seeds fails correct libraries.
     - 50 held-out samples nested in 100 leave 8 to 11% of uncancelled sampling error.
     - high
     - Built. Training and held-out sample decks come from one function with the seeds and
       count of the configuration, so a held-out point has exactly the training seeds.
     - ``tests/test_sample_decks.py::test_same_seed_same_instance_order`` (a training and a
       held-out point)
   * - 17
     - A default arc's sigma switches between independent instances where side states nearly
       tie.
     - a21oi_1 B1 cell_rise with A1 A2 = 01 and 10 differ by about 0.2% at 180 fF.
     - high
     - Built. The sample decks hold every side state as its own instance, so each state has its
       own sigma. The default arc takes the largest over its states at each entry and side,
       the gate holds it to the largest direct value, and ``when`` arcs are judged state by
       state. a21oi_1's sample decks are not run yet (``plan:lvf:sky130_fd_sc_hd__a21oi_1``).
     - - ``tests/test_sigma_library.py::test_largest_sigma_over_states``
       - ``tests/test_sigma_gate.py::test_default_arc_held_to_the_largest_state`` (a21oi_1
         B1, where no state is the largest at every entry)

Review of the sample decks and the sigma surface
------------------------------------------------

The fifth review had only the requirements of the statistical runs and the plan as built: the
sigma grid, one deck per sample, the estimator with its delta-method error, the surface forms
in ln slew and ln load, and a gate on the mean ratio of each row and column within the
sampling error of sigma. It worked synthetic samples through ``pavtfit/sigma.py`` with numpy
and ran no ngspice. The 4 by 4 sigma grid and its surface were retired later, and
``tests/test_sigma_surface.py`` and ``tests/test_sigma_flow.py`` with them.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A gate on row and column means cannot see a twist.
     - A residual c u v averages to zero along every row and column. ln sigma = plane +
       0.5 u v at 100 samples passed as a plane, 65% off at the corners. A delay sigma made of
       a constant, a slew and a load term passed as a quadratic in ln slew and ln load, 29%
       (8.3 ps) off at (0.01 ns, 0.181 pF). Our inv_1 runs showed the same (cell_fall at
       1.80 V and 25 C passed as a quadratic, 33% and 16 ps off at one entry).
     - high
     - Fixed. Every entry must also lie within two of its own standard errors of its raw
       sigma, and a first surface form was added, the variance of a delay linear in slew and
       load with random coefficients (a quadratic in slew and load). In a probe on inv_1's
       100-sample runs at all 23 sigma points, its worst entry was 11% for cell_fall and 28%
       for cell_rise, against 43% and 48% for the quadratic in ln slew and ln load. The
       surface was retired with the 4 by 4 sigma grid, so no sigma is smoothed over slew and
       load now. Every entry takes its sigma from its own carried samples and is judged on its
       own against a direct run.
     - - ``tests/test_sigma_library.py::test_written_entry_against_hand``
       - ``tests/test_sigma_gate.py::test_bound``
   * - 2
     - One entry off is diluted by four in a line mean.
     - A bump of 1.49 at entry (1, 1) passed at 100 samples with the surface 27% low there. A
       bump of 2.0 at the slow-slew, large-load corner passed at 50 and 100 samples.
     - high
     - Fixed for interior entries by the entry test of row 1. A corner entry 50% off still
       passed, because a biquadratic bends to it, and was a listed miss
       (``plan:miss_sigma_corner_entry``). The surface and that row were retired with the 4 by 4
       sigma grid. The gate now takes the worst single entry, so a corner entry past 15% or
       1 ps fails.
     - ``tests/test_sigma_gate.py::test_bound`` (the slow-slew, large-load corner of the test
       grid, just inside and just past 15%, and a small entry at 1 ps)
   * - 3
     - The band follows the sample count, not the accuracy wanted.
     - A table with a worst line mean of 1.09 passes at 50 samples and fails at 100.
     - medium
     - Not changed at the time, because that gate asked whether the surface was within the
       sampling error of the raw table. The surface gate and its pending rows per sample count
       were retired with the 4 by 4 sigma grid. The written table is judged by the held-out
       sigma gate alone, whose 15% or 1 ps does not follow the sample count.
     - ``tests/test_sigma_gate.py::test_bound``
   * - 4
     - No run compares sigma between the entries of the sigma grid.
     - 166 of the 182 entries of a 14 by 13 table are never simulated with mismatch. A slow-slew
       term fitted as a biquadratic was 19.9% off at the grid and 34.3% between, though under
       1 ps in every case tried.
     - medium
     - Moot since the 4 by 4 sigma grid was retired. The sample decks run every entry of the
       14 by 13 delay grid, and the gate judges every entry. Sigma between the entries of the
       written table is studied by ``pavtfit between`` (see the note after the plan's third
       round).
     - ``tests/test_sample_decks.py::test_sample_decks_cover_the_whole_grid``
   * - 5
     - The false-fail rate of the gate depends on the correlation and skew of the samples.
     - With independent normal noise between entries 3.5 to 4% of correct tables fail, and
       11.5% with a lognormal skew. With correlation 0.9 or two devices, none.
     - low
     - None needed. Entries of one sample share their devices, so the correlation is high.
       The delta-method error was 20 to 25% low for skewed samples, and 4 to 7% low for normal
       ones at 50 to 100 samples. The surface gate was retired with the 4 by 4 sigma grid, and
       the delta-method error for normal samples is now stated in the library header only.
     - ``tests/test_sigma_estimator.py::test_relative_error_against_bootstrap``
   * - 6
     - The mean shift is below its own noise.
     - For a delay that goes as (1 - k z)^-1.3 with 5% sigma the true shift is 0.045 sigma and
       its standard error 0.10 sigma at 100 samples.
     - low
     - Fixed in the report of the 4 by 4 sigma grid, which gave sigma over the square root of N
       beside the worst mean shift. That report was retired with the grid. No report of the
       mean shift is written now, and no pending row holds one.
     - Nothing now.
   * - 7
     - The held-out check cannot see sampling error.
     - Held-out points use the training seeds, so the 11% error of one-sided sigma at 50
       samples is common to both and passes unseen.
     - low
     - None needed in this part. The held-out sigma gate judges the carry over V and T against
       the same samples, and the sampling check on other seeds (``plan:sigma_sampling``)
       judges the samples.
     - Nothing yet (``plan:sigma_sampling``).
   * - 8
     - One table without sigma cleared every table of its point, and the seed test only read
       the deck text.
     - A zero raw sigma in one table raised for the whole point. No test showed that one seed
       gives the same devices at two points.
     - low
     - Fixed. A table that cannot be fitted is reported as failed on its own. A test runs six
       seeds at 25 C and 100 C and requires a correlation above 0.9 between the two delays of
       each seed. The per-table surfaces and ``build/sigma`` were retired with the 4 by 4 sigma
       grid. A stored sample file that lacks one table is now refused whole, and a cell whose
       gate missed is left out of the library.
     - - ``tests/test_sigma_library.py::test_sigma_file_without_a_table_refused``
       - ``tests/test_sigma_library.py::test_predict_leaves_out_a_cell_the_gate_did_not_pass``
       - ``tests/test_sample_decks.py::test_one_seed_same_devices_at_two_temperatures``

Review of the LVF plan
----------------------

The sixth review had only the requirements of LVF in the library and the plan for it: a fit of
smoothed sigma over V and T, failing tables left out and listed, the writer, and a held-out
sigma check on the sigma grid and at four entries between it. It worked cases with numpy,
read OpenSTA's table model, and ran no ngspice. The plan was then changed and built in part,
and the built part was run on the CI build (inv_1, 50 samples). Its misses led to the
retirement of the 4 by 4 sigma grid, its fit and ``pavtfit lvf``, and the rows below say what
covers each case now.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Leaving out a table whose surface failed leaves groups missing, and OpenSTA reads a
       missing group as no sigma.
     - Transition tables fail the surface gate at most points for every cell, so nearly every
       arc would lack both transition groups. In OpenSTA's gate delay the sigma starts at zero
       and is read only where the table exists, with no warning.
     - high
     - Fixed in the design. No table is left out. The fit of raw sigma on the 4 by 4 sigma grid
       was retired with it, and every group is still written from the carried samples. A
       missing group fails the held-out sigma gate, and a cell that misses is left out whole.
     - - ``tests/test_sigma_gate.py::test_missing_group_fails``
       - ``tests/test_lvf.py::test_lvf_complete_table_left_out``
   * - 2
     - The surface gate is scaled by the sampling error and has no 1 ps floor, so it is too
       loose for the written values and too strict at the knee.
     - Two standard errors at 100 samples allow 15.8% of smoothing misfit, all of which
       reaches the held-out error. A transition sigma of 0.3 ps smoothed to 0.45 ps fails the
       gate, though it is 0.15 ps off against a 1 ps floor.
     - high
     - Changed. The V/T fit takes the raw sigma at the sigma grid's entries, and the delay
       grid is filled by interpolating ln(sigma / r) in ln slew and ln load, with r the
       nominal d + t_ramp/2 or transition. The surface and its gate stayed as a report. Run on
       inv_1, this fill missed the bound between the entries (row 7), and it was retired with
       the surface and the 4 by 4 sigma grid. Every entry of the delay grid now has its own
       samples, and the held-out sigma gate applies the 1 ps floor.
     - - ``tests/test_sample_decks.py::test_sample_decks_cover_the_whole_grid``
       - ``tests/test_sigma_gate.py::test_bound`` (15% at a large entry, 1 ps at a small one)
   * - 3
     - Nothing checks at run time that a deck of the entries between the grid holds the same
       devices as the sample deck.
     - With independent devices one entry misses 15% with probability 0.34 at 50 samples, so
       every build would fail.
     - medium
     - A test runs one entry of a sample deck alone with its seed and requires the identical
       value, in every CI run. A sentinel entry in each deck was not added, because it would
       rerun every deck between the grid that is stored. The decks between the 4 by 4 sigma
       grid were retired with it, and the test now guards the decks of ``pavtfit between``.
     - - ``tests/test_sample_decks.py::test_a_deck_of_other_entries_has_the_same_devices``
       - ``tests/test_sample_decks.py::test_between_decks_take_the_library_seeds``
   * - 4
     - With three temperatures the fit's shape in temperature is never left out.
     - A synthetic sigma calibrated to inv_1's 29.4 to 13.0 ps fall along 1.20 V is 10.6% off at
       -20 C and 8.0% at -30 C with a quadratic in T, and leaving out voltage columns cannot
       see it.
     - medium
     - Open at the time. The fresh point (1.23 V, -30 C) and the held-out (1.24 V, -20 C)
       judged it, and on inv_1 the fit on the 4 by 4 sigma grid reached 0.60 of the bound for
       cell_rise and 0.12 for cell_fall at the check points, and 1.4 to 2.0 for the
       transitions. That fit and ``pavtfit lvf`` were retired. Each sample is now carried over
       the six temperature lines of the 8 by 6 sigma training grid by a natural cubic spline,
       and the sigma held-out points lie at -33, -15, 10, 55 and 105 C.
     - - ``pavtfit --sample ci sigma`` (inv_1 at (1.22 V, -33 C), (1.42 V, 55 C) and
         (1.91 V, 105 C))
       - ``pavtfit sigma`` in ``./run library`` at all five sigma held-out points
   * - 5
     - The ratio form is scored with the nominal runs and predicted with the nominal model.
     - A ratio fit that leaves lines out within 8% plus a 5% nominal error is 13% off, and
       would be taken over an ln fit of 10%. Per entry, the form could also step between
       neighbours.
     - medium
     - Partly fixed at the time (one form served a whole table). The ratio form was retired
       with the 4 by 4 sigma grid. The carry stores the samples themselves in the space of the
       nominal fit and uses no nominal model, so there is nothing left to score.
     - ``tests/test_sigma_library.py::test_stored_samples_in_fit_space``
   * - 6
     - The default arc lost a group when one state's table was left out.
     - a21oi_1 B1's default arc takes the largest over three states, so one state without
       rise_transition sigma removed it from the default arc too.
     - medium
     - Fixed with row 1, because no table is left out.
     - ``tests/test_sigma_gate.py::test_default_arc_held_to_the_largest_state``
   * - 7
     - Four entries between the grid judge only the corner intervals.
     - Rows 2 and 11 by columns 2 and 10 leave the middle intervals unjudged.
     - medium
     - The four entries missed by 1.5 to 3.8 times the bound on inv_1, and the 4 by 4 sigma
       grid was retired. The gate now judges every entry of the 14 by 13 grid at each sigma
       held-out point. ``pavtfit between`` studies the middle of every slew and load interval,
       the last ones included, at one point and lists each miss.
     - - ``tests/test_sample_decks.py::test_sample_decks_cover_the_whole_grid``
       - ``tests/test_sample_decks.py::test_between_grid_lies_inside_every_interval``
   * - 8
     - The plan gives no CI time, and the check's decks add to it.
     - inv_1 needs 1400 sample decks and 500 decks between the grid at 50 samples.
     - medium
     - The decks between the grid and the fresh sigma points ran in the library command only,
       and were retired with the 4 by 4 sigma grid. CI runs inv_1's sample decks at the points
       of the sigma training grid and at three sigma held-out points, and is timed on two
       cores (row 18 of the plan's third round). ``pavtfit between`` runs in ``./run library``
       only.
     - The two-core CI time, measured in ``doc/results/budget.md``
   * - 9
     - The fault's expected text names one table, and a nominal value near zero gives a huge
       or negative coefficient of variation.
     - Every table fails under the fault. inv_1 cell_fall at 1.5 ns and 0.5 fF is about
       -22 ps at 1.80 V.
     - low
     - Built. ``tests/faults/sigma_coefficient_of_variation.patch`` divides every written sigma
       by the magnitude of its nominal value, and its ``[[fault]]`` requires ``pavtfit
       --sample ci sigma`` to say the inv_1 ``A/default ocv_sigma_cell_rise late`` miss. The
       gate names every table that misses, so one named table is enough. The writer refuses a
       negative or non-finite sigma. The row ``plan:fault_sigma_cov`` is removed.
     - - the ``[[fault]]`` ``sigma_coefficient_of_variation`` in ``signoff/pavtfit.toml``
       - ``tests/test_lvf.py::test_writer_refuses``
   * - 10
     - The sampling error of the written sigma, the points, the tests and the pending rows
       were missing from the plan.
     - The header gave only a median sampling error.
     - low
     - The sets are in ``pavtfit.toml``, the tests are listed above, and the pending rows
       say what is left. The library header states the sample count, seeds, estimator and
       sampling error.
     - - ``tests/test_predict_header.py::test_header_states_samples_seeds_estimator_and_error``
       - ``signoff/pending``

Third round of the plan: sigma from full-grid samples
-----------------------------------------------------

Rows 18 to 21 of the plan's review came after the 4 by 4 sigma grid was retired. The reviewer
had only the requirements and the plan for the new part (full-grid sample decks at every point
of the sigma training grid, each sample carried to the requested point by a tensor natural
cubic spline, sigma taken from the carried samples) and worked cases by arithmetic. The
reviewer found the error of the spline and the stated sampling error sound.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - CI misses 45 minutes on two cores once inv_1's LVF is in it.
     - 1938 sample decks at 1.45 CPU s (47 minutes), about 30 CPU minutes of nominal runs and
       10 to 20 of signoff come to 45 to 50 minutes on two quiet cores, and about twice that
       on a loaded host.
     - high
     - The plan takes a narrower fixed CI cell list and other levers that keep every bound,
       count and point set, and lists a two-core time over 45 minutes with its figure. As built,
       CI signs off inv_1 (the LVF cell) and a21oi_1 (the cell with side states). On
       nominal libraries of these two cells ``signoff run --only reference`` gave a kit median
       of 5.92% at tt_025C_1v80 and 5.26% at tt_100C_1v80. The window per slew row and the
       single-instance decks with side states stepped by ``alter`` are not built
       (``plan:sample_window``, ``plan:single_instance_decks``). The sigma training grid has
       since grown to 8 by 6 (see the review of the left-out region plan, row 5).
     - - The two-core CI time of a clean clone, measured in ``doc/results/budget.md``
       - A ``plan:ci_budget`` row with its figure in ``signoff/pending`` if that time is over
         45 minutes
   * - 19
     - Nothing tells early from late inside the estimator.
     - Every sigma check reduces its reference with the same estimator, so an estimator that
       sums the samples below m into late passes them all. {0, 0, 0, 0, 10} ps must give late
       5.06 ps and early 2.53 ps. An order threshold of 1 + 2e also fails a correct library
       (direct late over early of 1.155 qualifies at e = 7.5%, and errors of -7.5% late and
       +7.5% early write 0.994).
     - medium
     - Built. Hand-worked tests cover that sample, a skewed six-sample set and the mirror of
       the outlier sample, which must swap early and late. The order check, which qualifies
       an entry only where late over early exceeds (1 + e)/(1 - e), is not built
       (``plan:early_late_order``).
     - - ``tests/test_sigma_estimator.py::test_skewed_sample_by_hand``
       - ``tests/test_sigma_estimator.py::test_one_outlier_by_hand``
       - ``tests/test_sigma_estimator.py::test_mirrored_outlier_swaps_early_and_late``
       - Nothing yet for the order check (``plan:early_late_order``).
   * - 20
     - One unsettled sample drops the cell from every build.
     - A window cut from 100 to 30 ns settled one inv_1 sample at 1.20 V and -40 C with a
       margin of at most 1.5, while the slowest of 50 samples settles 30 to 43% later than a
       typical one. With fixed seeds the same sample fails in every build.
     - medium
     - The plan sizes a shorter window from a deck with every delvto at 4 sigma in the slow
       direction and reruns an unsettled sample once at the full window. As built, every sample
       runs the full 100 ns window, so that rerun would repeat the same deck and is not
       made. A sample that is missing, failed or unsettled fails its cell, named by seed and
       point, and no sample is dropped or reseeded. The shorter window is not built
       (``plan:sample_window``).
     - - ``tests/test_sigma_gate.py::test_bad_sample_fails_the_cell`` (a seed and the
         mismatch-free deck at a held-out point)
       - ``tests/test_sigma_gate.py::test_bad_training_sample_fails_the_store``
   * - 21
     - The sigma grid cannot take one added point.
     - Sigma training was defined as the nominal training points, and the nominal fit may
       grow by one point, but a tensor spline has no place for a single point. Its 51 decks
       per cell would be ignored or would break ``predict``.
     - medium
     - Built. ``[sigma]`` has its own axes, and the grid grows only by a whole line. A point
       off its lines, a point given twice and a grid that is not filled are refused, and so
       is a stored sample file of other axes, seeds or sample count. The grid has since grown
       by two whole lines (1.2375 V and -25 C), and CI is timed again under row 18.
     - - ``tests/test_carry.py::test_point_off_the_lines_refused``
       - ``tests/test_carry.py::test_point_twice_refused``
       - ``tests/test_carry.py::test_grid_not_filled_refused``
       - ``tests/test_sigma_library.py::test_stale_sigma_file_refused``

The reviewer also noted that sigma between the entries of the written tables, where OpenSTA
interpolates across the ridge of transition sigma, is judged nowhere. It could not be sized by
arithmetic, so it has no row. ``pavtfit between`` studies it for inv_1 at (1.225 V, -22 C) in
``./run library`` and lists each miss in ``build/reports/sigma_between.md``.

Review of the left-out region plan
----------------------------------

The sigma training grid first took the nominal 7 by 5 lines (1.20, 1.275, 1.35, 1.50, 1.65,
1.80 and 1.95 V by -40, -7.5, 25, 75 and 125 C), with the sigma held-out points (1.225 V,
-22 C), (1.33 V, 45 C), (1.43 V, 100 C), (1.58 V, -15 C) and (1.87 V, 100 C). On inv_1 at 50
samples the gate passed at the last four, with worst shares of the bound from 0.18 to 0.52. It
missed at (1.225 V, -22 C), where rise_transition late reached 1.74 of the bound (written
3.36 ps, direct 1.62 ps) and early 1.37, at the two slowest slews into small loads.

The miss comes from the corner node (1.20 V, -40 C), which is near threshold. The sample
spread of the missed entry is 14.8 ps there, against 1.36 ps at (1.20 V, -7.5 C) and 0.99 ps at
(1.275 V, -40 C). PCHIP, modified Akima and linear interpolation reached 1.30, 1.19 and 3.32 of
the bound at the missed point and did worse elsewhere. A probe that added the lines 1.2375 V
and -25 C gave 1.17 and 1.22 with one line alone and 0.19 with both. Diagnostic direct runs
gave the worst shares below.

.. list-table::
   :header-rows: 1

   * - Point
     - 7 by 5 grid
     - 8 by 6 grid
   * - (1.20 V, -25 C)
     - 1.48
     - a grid node
   * - (1.2375 V, -40 C)
     - 1.43
     - a grid node
   * - (1.25 V, -30 C)
     - 1.22
     - 0.16
   * - (1.30 V, -30 C)
     - 0.77
     - 0.52
   * - (1.21 V, 0 C)
     - 0.74
     - 0.30
   * - (1.30 V, 0 C)
     - 0.56
     - 0.40

A first plan for the miss kept the 7 by 5 grid, left inv_1 out only at points inside the grid
cell of the missed point (1.20 to 1.275 V, -40 to -7.5 C), and listed that region in
``signoff/pending`` so that the gate passed. That plan went to one review with only the
requirements and the plan. Every finding was adopted as a reason to drop it, and we did the
following instead:

- The sigma training grid grew by the two whole lines to 8 by 6 (1.20, 1.2375, 1.275, 1.35,
  1.50, 1.65, 1.80 and 1.95 V by -40, -25, -7.5, 25, 75 and 125 C).
- A new set of sigma held-out points was chosen after that. Every coordinate lies at least
  10 mV and 5 C from the lines, one point lies inside the cold low-voltage corner cell of the
  grid and one in the last interval of both axes. The set is (1.22 V, -33 C), (1.26 V, 10 C),
  (1.42 V, 55 C), (1.62 V, -15 C) and (1.91 V, 105 C), and CI gates inv_1 at (1.22 V, -33 C),
  (1.42 V, 55 C) and (1.91 V, 105 C).
- The old set and the diagnostic points shaped that choice, so they no longer prove anything
  unseen.
- On the CI build at commit 7d311c3 (``pavtfit --sample ci sigma``) inv_1 passed at the three
  CI points, with worst shares of 0.31, 0.42 and 0.16.
- The CI cell list is now inv_1 and a21oi_1 (row 18 of the plan's third round).

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Listing a miss in ``signoff/pending`` lets a missed gate pass CI.
     - The region's row would let the gate miss at (1.225 V, -22 C) while CI passes, against
       the rule that an accuracy gate never stands on that list.
     - high
     - Plan dropped. No sigma miss is listed. A miss of the held-out sigma gate fails
       ``./run tests`` and ``./run library``, and ``pavtfit predict`` leaves the cell out
       whole.
     - - ``tests/test_sigma_library.py::test_predict_leaves_out_a_cell_the_gate_did_not_pass``
       - the ``[[fault]]`` ``sigma_coefficient_of_variation`` in ``signoff/pavtfit.toml``,
         which requires ``pavtfit --sample ci sigma`` to say the inv_1
         ``A/default ocv_sigma_cell_rise late`` miss
   * - 2
     - The spline reproduces the training runs only at grid nodes, not along a training line.
     - Points on the lines next to the corner node weigh it heavily (0.44 at (1.20 V, -25 C)
       and 0.38 at (1.2375 V, -40 C), against 0.196 at the missed point), so they are as wrong
       as the missed point (1.48 and 1.43 in the table above).
     - high
     - The grid grew by the 1.2375 V and -25 C lines, so both points are now nodes. The
       diagnostic runs near the corner are within the bound on the 8 by 6 grid (table above),
       but they shaped the choice and prove nothing unseen.
     - - ``tests/test_carry.py::test_every_training_point_reproduced``
       - ``pavtfit --sample ci sigma`` at (1.22 V, -33 C), inside the corner cell of the
         8 by 6 grid
   * - 3
     - The region follows the grid lines, not the cause, and had no held-out support.
     - The error follows the weight of the corner node, which does not stop at a grid line,
       and no sigma held-out point judged where the region ended.
     - medium
     - Region dropped. The grid grew at the cause, by lines next to the corner node, and the
       new set has a point inside the corner cell.
     - ``pavtfit --sample ci sigma`` at (1.22 V, -33 C)
   * - 4
     - The held-out set had shaped the choices, so it proved nothing unseen.
     - The region, keeping the grid and rejecting the other interpolations were all chosen
       on the old set.
     - high
     - A new set was chosen after the 8 by 6 grid was settled, by the rule above. The old set
       and the diagnostic points are stated as having shaped the choice.
     - - ``held_out`` in ``[sigma]`` of ``pavtfit.toml``, with its comment
       - ``pavtfit --sample ci sigma`` at the three CI points
       - ``pavtfit sigma`` in ``./run library`` at all five points
   * - 5
     - Growing the grid by both lines meets the bound but costs CI too much.
     - About 57 to 63 minutes on two cores, over the 45-minute hold.
     - medium
     - The grid grew anyway, because it was the only change tried that met the bound. To hold
       CI, its cell list was cut to inv_1 and a21oi_1 (row 18 of the plan's third round). A
       two-core time over 45 minutes goes into ``signoff/pending`` as ``plan:ci_budget`` with
       its figure.
     - The two-core CI time with the 8 by 6 grid, measured in ``doc/results/budget.md``
   * - 6
     - Only inv_1 had been measured, and CI checks only three points.
     - The 7 by 5 result and the probe are inv_1's alone, and CI judges three of the five
       sigma held-out points.
     - medium
     - Not changed in scope. ``./run library`` gates every sigma cell at all five points, and
       CI gates inv_1 at three. The figures given here are inv_1's. a21oi_1 and mux2_1 have no
       sample runs yet.
     - - ``pavtfit sigma`` in ``./run library``
       - ``plan:lvf:sky130_fd_sc_hd__a21oi_1`` and ``plan:lvf:sky130_fd_sc_hd__mux2_1``
   * - 7
     - A gate that finds no entry must fail.
     - Under the plan inv_1 is left out at the missed point, so the gate there finds no entry
       to compare and has nothing to miss.
     - medium
     - Built. The gate fails a cell with no compared entry ("no sigma entry was compared"),
       with a missing group, or with a garbled table, and the sigma report refuses a cell
       without tables. The case of no entry at all has no test of its own.
     - - ``tests/test_sigma_gate.py::test_missing_group_fails``
       - ``tests/test_sigma_gate.py::test_garbled_library_fails``
       - ``tests/test_report.py::test_sigma_report_missing_or_without_tables_fails``
   * - 8
     - Extending the region past the domain was left open.
     - The region reached the corner of the domain at (1.20 V, -40 C).
     - low
     - None needed, because no region is built.
     - Nothing (no region)

Review of the temperature inversion plan
----------------------------------------

The plan for the inversion flags went to one review with only the requirements and the plan.
It took the swing's error as the entry's largest absolute held-out error and gated every
direct flag that decided anything. The rows below give the findings and what was done.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A correct model fails near the voltage where a flag changes.
     - A direct cell_fall table with every deciding entry falling but one rising at 1.1 times
       its error, where the model puts that entry at 0.9 times, is mixed for the direct runs and
       inverted for the model, although both are within error.
     - high
     - A direct flag is judged only where it is firm: the same when just the entries beyond
       twice the swing's error decide as when every entry with a nonzero swing decides. Other
       flags are reported as within error.
     - - ``tests/test_inversion.py::test_firm_flags``
       - ``tests/test_inversion.py::test_firm_in_both_orders``
   * - 2
     - The largest absolute error over 21 points is too large at high voltage.
     - 6 ps from a 300 ps entry at 1.20 V and -40 C hides every swing below 6% of a 100 ps
       entry at 1.88 V, so a wrong sign there passes.
     - high
     - The error is kept as the entry's worst share of the 5% or 2 ps bound and taken at the
       delays of the swing's two ends.
     - ``tests/test_inversion.py::test_swing_error_by_hand``
   * - 3
     - The swing is a difference of two predictions.
     - Errors of e at -40 C and at 125 C in opposite directions move the swing by 2e, so an
       entry decided at 1.5e can have the other sign.
     - medium
     - The share is taken at both ends, so the swing's error is the sum of the two bounds
       times the share.
     - ``tests/test_inversion.py::test_swing_error_by_hand``
   * - 4
     - Tables that the direct runs leave undecided are never checked.
     - Direct runs decide nothing at 1.57 V while the model decides one entry at 1.1e.
     - medium
     - None in the gate. Under the error model a model that decides an entry gives it the
       direct sign, so such a flag is within error. The report lists it as not firm.
     - ``build/reports/inversion.md`` rows marked within error
   * - 5
     - Bisection on a four-valued flag finds one of two changes.
     - An inverted to normal step passes through a mixed or undecided stretch.
     - medium
     - A midpoint that differs from both ends splits the search, and the cell's own flag is
       swept too. Two changes that cancel inside one interval are still not seen.
     - ``tests/test_inversion.py::test_two_changes_in_one_interval_are_both_found``
   * - 6
     - A float grid can end past 1.95 V.
     - ``arange(1.20, 1.95, 0.05)`` ends at 1.9500000000000006.
     - low
     - The grid is 1.20 V plus 50 mV steps, rounded.
     - ``tests/test_inversion.py::test_sweep_voltages_end_on_the_domain``
   * - 7
     - The error of a default-arc entry may belong to another side state.
     - The slowest state at the judged points may differ from the one at -40 C or 125 C.
     - low
     - None. The default arc's error is measured on the default arc itself, which takes the
       slowest state at every point on both sides.
     - ``pavtfit validate``
   * - 8
     - A cell flag of "not inverted" hides mixed tables.
     - inv_1 with cell_fall mixed would read as not inverted.
     - low
     - The cell's flag is inverted, mixed, normal or undecided in that order.
     - ``tests/test_inversion.py::test_cell_flag``
   * - 9
     - Failed cells drop out of the reports.
     - A cell that missed the held-out check has no sweep.
     - low
     - The sweep and the result note name every such cell with its reason.
     - ``tests/test_report.py::test_inversion_note_gives_model_and_direct_flags_and_changes``
   * - 10
     - Extrapolation tests at every edge.
     - Only 125.1 C and 1.951 V were named.
     - low
     - They were there already, at 1.951 V, 1.199 V, 125.1 C, -40.1 C and on all four corners.
     - ``tests/test_predict_header.py``
   * - 11
     - Pending row, library sample and CI time were missing from the plan.
     - None.
     - low
     - Added to the work of the change.
     - ``signoff/pending`` (``plan:ci_budget`` and ``plan:library_build``) and ``lib/``
   * - 12
     - The architecture compares flags at the training voltages.
     - Those runs were fitted, so agreement there proves little.
     - note
     - The check runs at the held-out voltages. The training voltages are reported only.
     - ``doc/design.rst``

Review of the sigma proof
-------------------------

The sampling, order, mismatch-wiring and K-sigma checks went to one review with only the
requirements and the design as built, with the CI figures. The rows give its findings.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The order threshold breaks when e reaches 1.
     - An entry on the 1 ps floor written 2.1 times its direct sigma gives e = 1.1 and a
       negative threshold.
     - high
     - None needed. An e of 1 or more, or an infinite e from a zero direct sigma, gives an
       infinite threshold, so that table kind decides nothing.
     - ``tests/test_proof.py::test_threshold_by_hand``,
       ``test_order_error_of_a_zero_direct_sigma_is_infinite``
   * - 2
     - e is measured on the labels it checks.
     - A real swap of early and late inflates the gate's error and so the threshold, and the
       fault hides it by copying a correct gate report.
     - high
     - The gate's relative error of each entry is taken under whichever labelling of early and
       late fits it better. With the writer swapped and the gate run again, e stayed at 0.026
       for cell_rise and the order check still failed inv_1 cell_rise at (1.22 V, -33 C).
     - ``tests/test_proof.py::test_order_error_does_not_grow_when_early_and_late_swap``
   * - 3
     - A cell with no qualifying entry fails.
     - A correct cell whose asymmetry stays small everywhere fails the library command.
     - medium
     - Not changed. A check that decides nothing cannot pass, so such a cell stands as a miss
       with its largest asymmetries in the report. inv_1 qualified at 1086 entries in CI.
     - ``build/reports/order.md``
   * - 4
     - The combined sampling error assumes normal samples.
     - A late side skewed at cold low voltage can carry more error than 0.78/sqrt(N).
     - medium
     - None yet. k stays 4. The largest distance in CI was 1.49 errors. A per-table error from
       the samples' influence (``sigma.relative_error``) is the natural next step.
     - ``build/reports/sampling.md``
   * - 5
     - No floor in the sampling check.
     - Entries under 1 ps follow the floor, and a zero check sigma fails a whole table.
     - medium
     - Not changed. The median is not moved by a minority of such entries, and a zero sigma on
       the check's side is a check that cannot decide, so it fails.
     - ``tests/test_proof.py::test_garbled_tables_fail``
   * - 6
     - The wiring check replaces the deck's control block.
     - A seed set inside ``.control`` and lost there would pass.
     - medium
     - None needed. The seed and mismatch switch are set before ``.control`` and kept byte for
       byte. delvto read inside real sample decks equalled the check's for seeds 1, 2 and 50.
     - ``tests/test_mismatch.py``
   * - 7
     - Both measured spreads are about 12% high.
     - 35.75 against 32.19 mV and 16.11 against 14.20 mV.
     - medium
     - None. Over 1000 seeds the ratios were 1.029 and 1.007 (a scratch run, not kept), so
       seeds 1 to 50 are high by chance. A common scale of 1.12 would pass the band.
     - ``build/reports/mismatch_wiring.md``
   * - 8
     - OpenSTA's shift bypasses the margin function.
     - The margin function is never compared with OpenSTA.
     - low
     - The expected shift is now the product's margin less the delay. Arrivals are read with
       six decimals in ns.
     - ``pavtfit pocv`` in ``./run tests``
   * - 9
     - Stored e may be rounded.
     - 0.026 stored for 0.0264.
     - low
     - None needed. The report stores full precision.
     - ``build/reports/held_out_sigma.json``
   * - 10
     - Items missing from the plan.
     - The margin command, tests, wiring into ``./run``, CI time, the note and pending rows.
     - low
     - Built, and listed in ``doc/design.rst``. The library command has not run them
       (``plan:library_build``), and CI time stands in ``plan:ci_budget``.
     - ``./run tests``


Fourth round of the plan: the library build across sessions
-----------------------------------------------------------

Rows 22 to 25 of the plan's review cover the run store outside the checkout, the order of the
library command, the rule that sigma is never extrapolated and the CI levers. The reviewer had
only the requirements and the plan and worked cases by arithmetic. Row 26 (case analysis and
``when`` arcs in timed paths) belongs to the mapping and timed-path part and was added when
that part was built.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The CI levers leave two-core CI at the edge of 60 minutes.
     - From the run at f3aed1e: 1683 sample decks (71 CPU minutes), 240 a21oi_1 nominal decks
       (29) and 3 more give 102 CPU minutes, 59 minutes on two idle cores.
     - high
     - Built, all three levers together. CI's sigma grid is the library's lines from 1.20 V
       to 1.50 V by every temperature line (``[ci] sigma_training_vdd``), with the CI sigma
       held-out points (1.22 V, -33 C), (1.26 V, 10 C) and (1.42 V, 55 C) inside it. The
       sampling check runs in the library command only (``[ci] sampling = false``). CI judges
       the third set and the kit corner tt_100C_1v80 (``[ci] judged``). CI is timed on two
       otherwise idle cores on a clean clone, and a figure over 50 minutes stands in
       ``plan:ci_budget`` with its measurement.
     - - ``taskset -c 0,1 bash .ci/run`` on a clean clone on an idle host: 38 min 16 s at
         38fa86b and, with the rings, 40 min 33 s at 333ac65, SIGNOFF PASS both times
         (``doc/design.rst``, Budget)
       - ``tests/test_ci_levers.py::test_ci_sigma_grid_is_the_library_lines_up_to_1v50``
       - ``tests/test_ci_levers.py::test_ci_judges_third_and_kit_and_skips_sampling``
   * - 23
     - A sigma cell or arc without LVF passes every sigma check.
     - A library command stopped by ``--limit`` with a21oi_1 partly stored writes a21oi_1
       nominal only, and the sigma checks, which judged the groups the file held, passed it.
       A writer that drops one ``when`` arc's LVF passed the same way.
     - high
     - Built. The held-out sigma, order and sampling checks take the arcs they expect from
       the cell and arc table and the eight LVF groups of each, and fail on any group the
       written library lacks. A sigma cell with no LVF passes only where it stands as
       ``plan:lvf:CELL`` in ``signoff/pending``, and a cell that has LVF but lacks part of it
       always fails. A held-out point outside the sigma span fails its check. A library
       command stopped by ``--limit`` exits non-zero with the decks left. The planted patch
       ``tests/faults/lvf_when_arc_dropped.patch`` drops the LVF of a21oi_1 B1 when
       ``!A1&A2`` in the writer and is a ``[[fault]]`` of ``signoff/pavtfit-library.toml``,
       because a21oi_1 has no LVF in CI.
     - - ``tests/test_lvf_expected.py::test_gate_fails_a_cell_without_lvf_or_row``
       - ``tests/test_lvf_expected.py::test_when_arc_without_lvf_fails``
       - ``tests/test_lvf_expected.py::test_planted_when_arc_fault_is_caught``
       - ``tests/test_run_script.py::test_decks_left_still_sign_off_and_fail``
       - The ``lvf_when_arc_dropped`` fault in ``./run library``
   * - 24
     - CI judged a nominal set that had shaped the fit.
     - The held-out set shaped the fit form, so a change of form that suits its seven points
       would pass every landing, and three of the off-grid CI corners were held-out points.
     - medium
     - Built. CI judges the third set, chosen last, with the inversion voltages and the kit
       corner that is not a training point. Its off-grid corners are (1.45 V, -22 C), inside
       the CI sigma span, so it carries LVF, and (1.93 V, 115 C), in the last interval of both
       axes, which carries none. The held-out and fresh sets are judged by the library command.
     - - ``tests/test_ci_levers.py::test_ci_corners_are_kit_corners_and_third_set_points``
       - ``tests/test_ci_levers.py::test_judged_kit_set_leaves_out_a_training_corner``
   * - 25
     - The store key leaves out what a deck includes.
     - A build resumed on another machine, or after the models change, reused stored runs
       whose deck text names the model files by path only, so runs on two model versions or
       two ngspice builds would mix, and a ``PAVTFIT_RUNS`` exported where CI runs would let
       CI reuse stored runs.
     - high
     - Built. A record's name hashes the deck text, the content of every file the deck
       includes (and of the files those include) and the whole of ``ngspice --version``. A
       worker whose ngspice differs from the client's refuses every deck with one line.
       ``./run tests`` sets ``PAVTFIT_RUNS`` to its own ``build/runs``.
     - - ``tests/test_store.py::test_key_follows_included_files``
       - ``tests/test_store.py::test_key_follows_simulator_version``
       - ``tests/test_store.py::test_worker_with_other_ngspice_refuses``
       - ``tests/test_run_script.py::test_tests_command_uses_its_own_store``
       - ``tests/test_store.py::test_rendered_decks_keep_their_text`` (a refactor that
         changes a deck's text would lose its stored runs)
   * - 26
     - Case analysis might not make OpenSTA time a ``when`` arc.
     - A path through a21oi_1 B1 with A1 A2 = 00 timed on the default arc (the slowest state),
       34% slower than that state, would miss the 10% timed-path gate. A probe refuted it (B1 to
       Y rising at 0.1 ns and 10 fF gave 0.444, 0.596 and 0.651 ns for A1 A2 = 00, 01 and 10
       under case analysis).
     - none (refuted by a run)
     - No change to the method. The design's vector holds its first stage (a21oi_1 B1) at
       A1 A2 = 00, so the timed path passes a ``when`` arc that is not the slowest state.
     - ``tests/test_paths.py::test_when_arc_stage_delay_is_its_table_value``: that stage's
       delay equals the ``!A1&!A2`` arc's table value at the input ramp and its load, and
       differs from the default arc's (0.1094 against 0.1510 ns on the rising output at
       1.80 V and 25 C)


Review of the timed paths, the CharLib peer and the third CI cell
-----------------------------------------------------------------

This review covered the plan of the round that built the Yosys mapping and timed paths, the
path sigma study, the CharLib peer, ``sdf_cond`` in the writer, the POCV check on a ``when``
arc, and nor2_1 in the CI sample. The reviewer had only the requirements and the plan, and
probed OpenSTA 3.1.0, Yosys 0.69 and ngspice-45 with toy libraries of made-up values, where
the rows say so.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A cell left out of a library breaks the mapping.
     - A library without a21oi_1 mapped the design to nand2_1, inv_1 and nor2_1 in a probe, so
       it no longer matches the committed SPEF, and a CI library without a21oi_1 has two cell
       classes, which abc refuses. A miss of a path cell at one point therefore fails the
       mapping there as well.
     - high
     - None in the method. A cell is only left out after a miss that already fails the library
       command, and the mapping then fails with one line (abc's refusal, or a netlist that does
       not match the SPEF), so nothing passes that should fail. A pin swap by abc (A1 for A2) would fail against the SPEF in the same
       loud way, and none has been seen.
     - ``tests/test_paths.py::test_design_maps_to_the_chain_of_the_spef``,
       ``tests/test_paths.py::test_two_class_library_refusal_is_named``
   * - 2
     - OpenSTA takes the slew after a ``when`` arc from the default arc.
     - a21oi_1 B1 with A1 A2 = 00 under case analysis: the max path used that arc's delay but
       the default arc's output slew, so the next stage is timed at the slowest state's slew
       (0.1293 against 0.0837 ns at s1 of the design at 1.80 V and 25 C, in the committed
       library).
     - high
     - None in OpenSTA. The timed paths stay within 10% with it (worst +4.15% rising at
       1.45 V and -22 C, before this round's changes), the hand sum of the tests follows the
       same rule, and the behaviour stands as a listed miss.
     - ``tests/test_paths.py::test_when_arc_stage_slew_is_its_table_value`` (listed miss)
   * - 3
     - The SDF read-back reason was wrong, and the default arc's place decides it.
     - In the probe the last IOPATH of a pin in the file won, not the greater. With the
       default arc written first in the cell, ``write_sdf`` put its IOPATH without COND last,
       and it overrode every COND, so a ``when`` arc read back the default arc's delay.
     - medium
     - Built. The writer puts each pin's default arc after its ``when`` arcs, and with
       ``sdf_cond`` each ``when`` arc keeps its own delay on read-back. The timed-path check
       now judges the SDF path against the path timed from the library (0.01%), as the ring
       check does for its period, and the mux2_1 ring's read-back agrees (2.947542 against
       2.947543 ns rising in a probe on the committed library).
     - ``tests/test_rings.py::test_side_inputs_choose_the_when_arc``,
       ``tests/test_paths.py::test_sdf_is_written_and_read_back``,
       ``tests/test_paths.py::test_sdf_read_back_just_past_the_limit``,
       ``tests/test_lvf_expected.py::test_written_arcs_of_the_side_state_cells``
   * - 4
     - CI time was to be measured for nor2_1 alone.
     - nor2_1's nominal decks, the timed paths at four corners, the 50 path mismatch decks and
       CharLib on inv_1 all add runs.
     - medium
     - CI is timed with all of them together on a clean clone with ``taskset -c 0,1``.
     - The CI timing in ``doc/results/budget.md``
   * - 5
     - CharLib's ngspice might run with several threads.
     - PySpice's shared ngspice starts its own threads unless told otherwise, which inflates
       CharLib's CPU and CI time.
     - medium
     - Built. Each CharLib run has a folder of its own with a ``.spiceinit`` that sets
       ``num_threads=1``, the runner checks that libngspice read it, and CPU is taken from
       ``wait4`` on CharLib's process.
     - ``tests/test_peer.py::test_charlib_runs_through_the_adapter``
   * - 6
     - The CI path sigma study might compare different paths.
     - OpenSTA's sigma covers the last three inverters only, while ngspice would measure the
       whole path.
     - medium
     - None needed. ngspice measures the same part (from the 50% crossing of the net before
       it to the output's 50%), and POCV runs in an OpenSTA process of its own with the mode
       set before ``read_liberty``.
     - ``pavtfit paths --sigma`` in ``./run tests``
   * - 7
     - ``flatten`` skips modules marked ``keep_hierarchy``.
     - The mapped netlist stays hierarchical, and ``opt_clean`` alone leaves assigns.
     - low
     - Built as the fix says: ``setattr -mod -unset keep_hierarchy``, ``flatten``,
       ``opt_clean -purge``, and any assign left fails the mapping check.
     - ``tests/test_paths.py::test_design_maps_to_the_chain_of_the_spef``
   * - 8
     - The third CI cell was chosen by its measured kit error.
     - nor2_1 was taken over nand2_1 after a reference run gave 6.01% against 6.49%.
     - low
     - The reason is the specification's note that inv_1 and nand2_1 sit near the kit-median
       bound, and nor2_1's series pull-up adds a topology the CI sample lacked. Both figures
       were far inside 10%, so the score decided nothing.
     - ``signoff run signoff/pavtfit.toml`` in CI
   * - 9
     - The POCV check on a ``when`` arc has a tight tolerance and a loose premise.
     - The quantile-0 arrival must equal the arc's table delay within 2e-6 ns, the 14-point
       slew axis has no middle entry, and mux2_1's default A0 and A1 arcs are not timed by
       this check.
     - low
     - The 2e-6 ns is two steps of the six digits that OpenSTA prints, against tables written
       with more digits. The entry is the one at index 7 of 14 slews and 6 of 13 loads (the
       upper middle of an even axis). The default arcs of mux2_1 are covered by the held-out
       sigma gate, not by POCV.
     - ``tests/test_pocv.py``
   * - 10
     - The path's input transition might be taken as the full ramp.
     - ``set_input_transition`` must be the table slew, 0.6 of the 0 to 100% ramp that ngspice
       applies, or the first stage is timed at 1.67 times its slew.
     - low
     - None needed. The ngspice ramp is made from the input transition by the decks' own
       ``ramp_ns`` with the kit's thresholds and derate.
     - ``tests/test_paths.py`` (the hand sum of stage delays)

Review of the select lines and pin capacitance over every state
---------------------------------------------------------------

The plan for the select-line cases, the ``when`` arcs of mux2_1 S and the pin capacitance
taken over every arc and side state went to one review with only the requirements and the
plan. The reviewer ran nothing, and the error figures of rows 1 and 2 are its arithmetic from
the runs that the requirements quote.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The middle of the states leaves less margin than the plan said, and other corners were
       not run.
     - At N = 16 the middle puts A0 A1 = 01 near -6.5% and 10 near +2% at 25 C, and a line of
       40 S pins near -9%. A wider spread at a cold corner could pass 10%.
     - high
     - The middle is kept, because the largest value moves the 10 lines to +7.5% at N = 16 and
       past 10% sooner. The four lines run at every corner of the library command. No check of
       the state spread is built (``plan:paths:select_lines`` holds any miss), and no 40-pin
       line was run.
     - The timed-path gate in ``./run library``
   * - 2
     - A miss deletes cells, and the rerun cannot map the case.
     - A select line that misses at one corner takes inv_1 and mux2_1 out of that library, so
       every case there fails to map. Branch cells were not counted as the case's cells.
     - high
     - A case that cannot be mapped after a miss keeps the errors measured before it
       (``carried``, per case). Every instance's cell counts as the case's cell, branches
       included.
     - ``tests/test_select_lines.py::test_branch_cells_are_cells_of_the_case``,
       ``tests/test_paths.py::test_earlier_miss_is_kept_while_its_cells_are_out``
   * - 3
     - Missing files, CI coverage and the pending row.
     - A missing case file might pass, CI runs no select line, and a non-strict listed miss
       would turn green unseen.
     - medium
     - A missing case, Verilog or SPEF file fails the case. CI times the four lines on the
       committed ``lib/library`` against ngspice and checks the charge of both S states in
       ngspice. The listed miss was strict while it stood.
     - ``tests/test_select_lines.py::test_missing_case_file_fails``,
       ``tests/test_select_lines.py::test_select_lines_against_ngspice_on_the_committed_library``,
       ``tests/test_capacitance.py::test_mux2_1_in_ngspice``
   * - 4
     - The held-out check cannot catch a wrong capacitance rule.
     - Written and direct values come from the same rule, so a dropped state passes.
     - medium
     - None in the held-out check, which judges the fit. The rule is held by tests on
       fabricated and simulated charges of every state.
     - ``tests/test_capacitance.py``
   * - 5
     - The SDF round trip is exact only because of the order of the arcs.
     - read_sdf gives an IOPATH without COND to every arc of the pin, so the default written
       last would set the other sense.
     - medium
     - The writer puts every ``when`` arc of a pin before its default arcs, so the defaults
       come first in the SDF. The default S arcs stay, because the peer and signoff read them.
     - ``tests/test_select_lines.py::test_sdf_of_either_select_line_reads_back_its_own_arc``
   * - 6
     - The trace accepts netlists it should refuse.
     - A branch output on the path's output net, and a net that drives two pins of one
       instance on the path.
     - medium
     - A net with more than one driver fails, and routes are counted by pin, so two pins of
       one instance on the path give two routes.
     - ``tests/test_select_lines.py::test_branch_driving_the_path_output_fails``,
       ``tests/test_select_lines.py::test_path_through_two_inputs_of_one_instance_fails``
   * - 7
     - The driver is not pinned.
     - abc could map the behavioural inverter to inv_4 and the SPEF would still match.
     - medium
     - The select lines place inv_1 and mux2_1 by name.
     - ``tests/test_select_lines.py::test_select_line_maps_to_the_cells_of_its_spef``

Review of the reference lines of a pin with arcs of both senses
---------------------------------------------------------------

The plan that writes mux2_1 S from reference lines went to one review with only the
requirements and the plan. The reviewer ran nothing. The plan then held one line of 47 pins,
and rows 1, 3, 6 and 7 changed it.

.. list-table::
   :header-rows: 1
   :widths: 3 14 24 7 28 24

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The balanced value is not held to the path bound.
     - At a cold, low-voltage point both states could cross at 11%, and the rule would write
       that value with no case to see it.
     - high
     - The rule fails the point when the least largest error over the lines passes 10%.
     - ``tests/test_reference_line.py::test_balance_past_the_path_bound_fails``
   * - 2
     - The held-out check cannot catch a wrong rule, and 5% is loose for this pin.
     - Both sides of the held-out check share the predictor and the lines. A fit 4.9% off
       moves a 47-pin path by about 3.5 points, and the balanced value can kink over voltage
       and temperature where the binding line changes.
     - high
     - None in the held-out check, whose bound is the specification's. The 47-pin select
       lines in both states run on the fitted libraries at every corner of the library
       command. No timed path runs at the 21 held-out points.
     - The timed-path gate in ``./run library``
   * - 3
     - One fanout of 47 fills the axis only near tt and says nothing about lighter lines.
     - At (1.20 V, -40 C) the 47-pin balance wrote S rising at 3.36 fF, where a 16-pin line
       timed -10.0% in the rule's own prediction.
     - high
     - Lines of 12, 24 and 47 pins (a quarter, a half and the whole of inv_1's last load)
       are balanced together. The counts stay fixed over the points, because the jobs are
       listed before any run.
     - ``tests/test_reference_line.py::test_balanced_takes_each_edge_from_its_own_lines``
   * - 4
     - Pins with side states of one sense keep the middle unguarded.
     - A spread like that of S on mux2_1 A0 or a21oi_1 B1 would leave about 10% per state.
     - medium
     - None. Their states differ by at most 0.19% (mux2_1 A1 rising at (1.88 V, 110 C)) over
       the training and held-out points, and rise and fall come from separate readings of
       the integrator.
     - ``tests/test_capacitance.py::test_mux2_1_s_over_its_two_arcs``
   * - 5
     - The gate lines are not independent of the reference lines.
     - The 47-pin gate cases repeat the driver, the net and the pin count. Other drivers and
       nets with S pins in mixed states are not timed.
     - medium
     - None. The gate cases differ in input slew, first load and wire, and the documents say
       that their passing does not show the rule on an unseen line.
     - ``doc/design.rst``
   * - 6
     - A garbled measure could pass as an optimum.
     - A NaN from one state dropped by max() would leave a one-state optimum inside the span.
     - medium
     - The balance fails on a missing or non-finite error. Each line must cross every path
       net at a positive time and settle within 2% before the next edge.
     - ``tests/test_reference_line.py::test_balance_with_a_garbled_error_fails``,
       ``tests/test_reference_line.py::test_missing_or_failed_line_run_fails``
   * - 7
     - The second calculation does not reach extrapolation or a swapped edge.
     - On the committed library the 47-pin net lies inside inv_1's axis.
     - medium
     - The prediction is compared with OpenSTA's path delay within 2e-6, both states and
       edges, also on a copy with S at 3 fF rising and 6 fF falling, whose net lies past the
       axis.
     - ``tests/test_reference_line.py::test_prediction_is_opensta_path_delay``
   * - 8
     - CI cost is not estimated.
     - Each nominal point adds runs of 47 mux2_1.
     - low
     - CI holds no mux2_1, so it runs no line. In ``./run library --limit 0`` at commit f7ac122
       the six lines of a point took 28 to 46 CPU seconds, 42 CPU minutes over the 68 nominal
       points. The instances are repeated, with no ``m=``.
     - ``taskset -c 0,1 bash .ci/run``
