Design review
=============

The findings below came from the design reviews of the plan, the first held before any design work, the second on the change that brought the two-pass extraction and the ranking points, the third on the percentile instance by slope and repair, and the fourth on blocks and one pool, scale-out, recovery, mismatch and the second kit. Each is a failing case, with the fix that went into the plan and the test or run of this project that covers it. A finding whose part is not built yet names its row in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A replay netlist with every PMOS at its own 99th-percentile shift was 7.3% slower in rise delay than the Monte Carlo 99th percentile of clkinv_8 at 16 years, because twelve parallel devices average their shifts.
     - high
     - A library at percentile q holds one netlist, the percentile instance, whose every PMOS takes the shift of the rank-q sample of its group, and sign-off replays exactly that netlist.
     - ``signoff run signoff/aged.toml`` (arcs check on the instance's netlist) and ``make readback``
   * - 2
     - The three-state arcs of ebufn_4 were never measured. A floating Z sat past 0.9 V, so enable never crossed, and a disabled Z held its level, so disable never crossed.
     - high
     - Enable starts Z at the opposite rail by an initial condition. Disable uses a resistive pull and a 10%-of-supply criterion.
     - ``tests/test_three_state.py`` (disable delay and slew against R C by hand), ``tests/test_whencheck.py`` (a written library that lacks a TE_B arc fails ``make states``) and ``tests/test_montecarlo.py`` (the three-state decks and their parsing); ebufn_4 is built but left out of the written libraries, ``futlib:cells:ebufn_4`` in ``signoff/pending``
   * - 3
     - ``delvto`` and the gate-series source differ by up to 1.2% in rise delay and 2.8% in rise transition at the grid corners of clkinv_8 with 78 mV.
     - high
     - Playback uses its own gate-series source. The delvto test checks one mid-grid point within 1% and records every corner, listing each miss.
     - ``tests/test_delvto.py``, which on the RC netlist at 76.1 mV measured -0.41% and -0.07% in the mid point's delays, +2.11% in its rise transition and up to 7.27% at a corner, each listed under ``futlib:delvto:clkinv_8``; the playback gate (``make playback``, ``futlib/playback.py``), whose gate-series source is written apart from characterisation's and gives the same delays at one clkinv_8 point (``tests/test_playback.py``)
   * - 4
     - The budgets were several times too small, and a 45-minute CI on 8 cores is 180 minutes on 2.
     - high
     - Budgets are counted, time steps follow each point, and CI held at most 100 core-minutes, restated in the third review (finding 24) as 45 minutes of wall time on the 8-core machine and 200 core-minutes, and in the fourth (finding 30) as 90 core-minutes, which is 45 minutes on a 2-core machine. Fault builds redo only the stage that their check reads.
     - the core-seconds that ``.ci/run`` prints, the transients and core-seconds of one age a cell in ``reports/ci_16y_p99.md``, and ``reports/release.md``
   * - 5
     - Aratio mixed micrometres with metres, giving 2.4e12 instead of 2.38 and shifts of tens of nanovolts.
     - high
     - Sizes are converted to metres before any ratio.
     - ``tests/test_netlist.py`` (Aratio 2.38) and ``tests/test_kit.py`` (6.3e-14 m²)
   * - 6
     - A Vtp_nom check against the card's vth0 (-1.488 V) cannot pass a correct sweep (0.830 V).
     - high
     - The second figure is ngspice's own vth at the same bias, within 5%.
     - ``tests/test_vtp.py``
   * - 7
     - Yosys cannot map onto the six cells, because ABC needs a buffer and a two-input gate.
     - high
     - Every library also holds inv_1, buf_1 and nand2_1, aged the same way.
     - not built: ``futlib:cells:basis`` and ``futlib:mapping`` in ``signoff/pending``
   * - 8
     - ``make check`` ran sign-off on ``release.toml``, whose libraries CI never builds.
     - high
     - ``release.toml`` runs only under ``make release``.
     - ``.ci/run``, which runs ``make check`` on ``fresh.toml`` and ``aged.toml`` only
   * - 9
     - A negative Vtp_nom lowers the gate and makes the cell faster, and delvto agrees with the wrong result.
     - medium
     - Vtp_nom is a positive magnitude, and a hand calculation on one clkinv_8 PMOS gives about 55 mV at p = 0.5 and 78 mV at p = 0.01.
     - ``tests/test_nbti.py::test_clkinv_8_hand_value``, which also catches the planted wrong-sign fault
   * - 10
     - Each transient left in memory costs about 0.8 MB, so a deck of 2,000 transients reached 1.6 GB.
     - medium
     - ``destroy all`` after each measurement, and only measured nodes are saved.
     - peak RSS a worker in ``build/reports/reduce_LIBRARY.json`` of every aged build
   * - 11
     - Bilinear interpolation on the kit grid missed an aged clkinv_8 by 4.3% in rise delay and 4.6% in rise transition.
     - medium
     - Refine at 3% or 1.2 ps on the fresh and a strongly aged netlist. Where the cap of points an axis leaves room for only some intervals, those furthest past that bound are split first, not those with the largest relative error, and the cap is 16 points an axis. With a cap of 12 either order left clkinv_8's last load interval unsplit and 31 midpoints past the bound (worst 1.42 of it), and its playback worst was 0.959 fresh and 0.965 at 16 years. With 16 every midpoint of the three cells lies within the bound.
     - the committed grids ``futlib/grids/CELL.json`` written by ``make grids``, with the grids and playback before and after the change in ``reports/grids.md``; ``tests/test_refine.py`` (the interval furthest past its bound wins the one split left, in both orders, against one with the larger relative error; a case just past and just inside the bound; a garbled measurement; the rounds of a stub simulator); sign-off's between-point arcs; and the playback gate at two unseen points in every grid cell of every library (``make playback`` in CI, and each age of ``make release``)
   * - 12
     - The 1st and 99th percentile libraries of clkinv_8 differ by only 0.9% to 3.1%, so no value bound catches the planted percentile fault.
     - medium
     - The read-back check redoes the groups, ranks and attribution with its own code and takes q from the command.
     - the ``[[fault]]`` entry ``first_percentile`` in ``signoff/aged.toml``
   * - 13
     - Aged corners were compared with the kit's fresh tables, which they exceed by 7% to 30% by design.
     - low
     - Aged corners set ``unlike_kit`` with that reason.
     - ``signoff/aged.toml``

Second review
-------------

These findings are those of the design review's section "Second review: extraction, ranking points and the percentile instance", on the change that brought the two-pass extraction, the ranking points and the percentile instance built from groups. Findings 14 and 16 belong to the extraction, and the others to the ranking points and the group-built instance. Finding 16's basis cells are not built yet and name their rows in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - Magic 8.3's ``extresist`` counted each resisted pin net's coupling twice and dropped the substrate capacitance of resisted internal nets. clkinv_8's Y held 6.01 fF against 3.08 fF in the C-only extraction, so the fresh tables were slow at light loads, and sign-off, which replays the same netlist, agreed with the error.
     - high
     - Two-pass extraction: resistance on the signal pin nets alone from an extraction without coupling, then coupling from a second extraction. Supply and internal nets stay lumped. Every build compares each net's total capacitance with the C-only extraction (0.5% or 0.01 fF).
     - ``futlib/capacitance.py`` in every build and in ``make capacitance``; ``tests/test_capacitance.py``, whose hand sum of clkinv_8's Y is 3.07755 fF and which fails the former extraction's 6.012 fF; ``tests/test_extract.py`` and ``make capacitance`` on all nine cells; the kit median in ``signoff run signoff/fresh.toml``, which in the CI run of commit b5eb8c6 gave 4.05% (clkinv_8), 9.60% (a2bb2o_1) and 8.58% (mux2i_2) against 5.95%, 13.32% and 13.38% on the former extraction (release run of commit 42a5a01), in ``reports/extraction.md``
   * - 15
     - A point cannot reach 0.1 s at the required accuracy, because its step already sits at the accuracy limit, and one age of a2bb2o_1 cost 317 core-minutes.
     - high
     - The cost is cut by the count of transients: samples at the ranking points only, the instance alone on the whole grid, grids refined once and committed, and ``.options klu noinit`` in every deck.
     - committed grids: ``make grids`` and ``tests/test_gridstore.py``; the cost of one age of each cell of the CI sample in ``reports/ci_16y_p99.md`` (a2bb2o_1 under 30 core-minutes); ``tests/test_solver.py``, which finds KLU's delays and transitions identical to the default solver's on clkinv_8, although KLU saved no measurable CPU time there (13.4 s against 12.8 s, median of six runs of the 144-point fresh deck on a loaded machine), while ``noinit`` cut the deck's output eleven times
   * - 16
     - With the new extraction buf_1 sits 10.7% from the kit and is left out, and ABC cannot map onto a library without a buffer.
     - high
     - The basis buffer is the smallest kit buffer that meets the kit median, measured. buf_1 is listed with its figure.
     - not built: ``futlib:cells:basis`` and ``futlib:mapping`` in ``signoff/pending``
   * - 17
     - Ranking points at the 2nd, 4th and 6th index do not exist on sdfrtp_1's 3 x 3 constraint grid, and ebufn_4's disable transitions are scalar zeros, so the ranking statistic had no denominator.
     - high
     - Ranking points are the corners and centre of each table's own template, scalar tables take no part, and each entry's push-out is divided by its accuracy bound.
     - ``tests/test_percentile.py``: the ranking points of a 3 x 3 template on a refined grid and of the committed clkinv_8 grid, a scalar table with none, the statistic of a 3 x 3 constraint table over 10 ps and of a zero fresh value over 2 ps
   * - 18
     - One aged cell of every structure in CI came to about 31,500 transients, 115 core-minutes before tests and sign-off.
     - high
     - CI builds a fixed, counted sample: clkinv_8 and a2bb2o_1 aged, mux2i_2 fresh. mux2i_2 joined the aged sample when its measured cost (7.3 core-minutes at 16 years in the release run of commit ebe6d90) fitted the budget that finding 24 restated.
     - the core-seconds that ``.ci/run`` prints, and the transients of each cell in ``reports/ci_16y_p99.md``
   * - 19
     - Attribution of a device by slope times shift spread compared delay and constraint statistics in different units, which gave clock-to-Q an optimistic shift.
     - medium
     - Attribution by the correlation coefficient, which has no unit. The third review replaced it by the least-squares slope in bounds per volt (finding 21), which compares groups fairly because every statistic counts in bounds.
     - ``tests/test_percentile.py::test_slope_and_correlation_disagree`` and ``tests/test_readback.py::test_attribution_follows_slope_not_correlation``, each in both orders
   * - 20
     - Ranks at interior points cannot show a table that lies beyond every sample, and clkinv_8's known worst case lies at a grid corner.
     - medium
     - Ranking points include the corners, and the report gives the distance from the per-entry q-quantile in picoseconds and in bounds, both directions, at every ranking point.
     - the distances of every table in ``reports/ci_16y_p99.md``, with each table past its bound listed as ``futlib:percentile:CELL:TABLE``; ``tests/test_percentile.py::test_distance_of_one_table_by_hand`` and ``test_table_just_past_its_bound_is_listed``

Found in building the groups
----------------------------

This case came from the CI run of commit 1892ff7 and the ranking study on its build. The third review changed the plan's rule for it (finding 21).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - clkinv_8's rise and fall statistics both follow the sum of the twelve PMOS shifts, with opposite signs, so each device's absolute correlation with the two groups differs by 0.04 at most. Seven of the twelve devices go to Y fall, whose 99th-percentile sample (sample 1) is among the least aged, because a weaker PMOS speeds up the fall. On the whole grid the instance ranks 97 of 100 in Y rise and 8 of 100 in Y fall, although every table lies within 0.9 bounds of its per-entry quantile at the ranking points.
     - medium
     - Fixed. Each PMOS goes to the group on which its least-squares slope in bounds is largest, so all twelve go to Y A rise, and the repair then moves X16 from sample 11 to sample 46. In the rule study every table of clkinv_8 lies within 0.49 bounds of its quantile at the ranking points, against 0.90 by correlation and 1.08 by slope alone. On the whole grid the instance's group statistics lie 0.13 and 0.02 bounds below the quantile in Y A rise and Y A fall (ranks 45 and 52), where the ranking study now lists a group only past one bound.
     - ``reports/rule_study_16y.md``; ``tests/test_percentile.py::test_slope_and_correlation_disagree``, ``test_repair_makes_the_one_move_worked_by_hand`` and the repair's tie tests; ``tests/test_readback.py::test_readback_redoes_the_repair``; the distances in ``reports/ci_16y_p99.md`` and ``reports/ranking_study_clkinv_8_16y.md``

Third review
------------

These findings are those of the design review's section "Third review: the percentile instance by slope and repair, sequential cells, paths and budgets". Finding 22 belongs to the SDF round trip, which is not built yet (``futlib:spef-sdf``). Findings 23 to 25 are covered for the fresh sdfrtp_1 as far as its capped grid allows (``futlib:grids:sdfrtp_1``); its aged build, which uses finding 25's ranking points, is not built yet (``futlib:cells:sdfrtp_1``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - Attribution by the magnitude of the correlation could not tell clkinv_8's rise and fall groups apart, and groups per output edge left a2bb2o_1's B1 cell_fall 1.11 bounds below its 99th percentile. Slope attribution alone leaves clkinv_8's cell_fall 1.08 bounds below, because rise and fall move in opposite directions at slew 1.5 ns and the lightest load.
     - high
     - Groups per arc edge, attribution by the least-squares slope in bounds, and a repair by a per-entry linear model until the worst predicted distance is under half a bound or no single move lowers it. In the rule study every table of clkinv_8 and a2bb2o_1 lies within 0.49 bounds and every table of mux2i_2 within 0.76, where the repair stopped with no lowering move left at a predicted 0.75.
     - ``reports/rule_study_16y.md`` (study run of commit c984941); ``tests/test_percentile.py`` (groups per arc edge and per constraint kind, slopes in both orders and their ties, the repair's known move in both sample orders, a case where no move helps, its stop at half a bound, its three tie rules, too few switching samples); the distances in ``reports/ci_16y_p99.md``
   * - 23
     - The kit's 3 x 3 constraint grids are too coarse. D's fresh setup at CLK slew 0.5 ns is 48.9, 137.7 and 179.0 ps at data slews 0.01, 0.5 and 1.5 ns on the kit's schematic netlist, and interpolation misses a simulation at data slew 0.1325 ns by 14.7 ps, while crossed playback points showed at most 7.8 ps.
     - high
     - Constraint grids are refined by ``make grids`` like delay grids, on the fresh and the strongly aged netlist, splitting every interval, edge intervals included, whose midpoint misses interpolation by more than 6 ps, up to 9 points an axis. Playback searches each constraint table again by its own search at the midpoint of every interval along the four outer lines and at 0.25 and 0.7 of the last interval, crossed, within 10 ps.
     - the committed grid ``futlib/grids/sky130_fd_sc_hd__sdfrtp_1.json`` and its rounds; the constraint playback of a fresh library of sdfrtp_1 (``futlib playback --cells sdfrtp_1``), not yet run on the committed grid (``futlib:grids:sdfrtp_1``); ``tests/test_sequential.py::test_constraint_playback_points`` and ``test_constraint_playback_bound`` (10 ps and just past it)
   * - 24
     - sdfrtp_1 aged in CI would need about 22,200 transients, 74 to 123 core-minutes with the rest of CI, past the plan's 100.
     - high
     - sdfrtp_1 is built fresh in CI and aged by ``make release``. CI's budget was then 45 minutes of wall time on the 8-core machine and 200 core-minutes (90 core-minutes since finding 30), and CI ages another cell only where a measured cost fits it. By that rule mux2i_2 joined clkinv_8 and a2bb2o_1 in CI's aged sample, and it left again under finding 30. sdfrtp_1's fresh build does not fit CI either (finding 3 of "Found in building the flip-flop"), and its aged build is not built yet (``futlib:cells:sdfrtp_1``).
     - the wall time and core-seconds that ``.ci/run`` prints; the CI section of ``reports/release.md``, which judges each cell by its measured Monte Carlo cost against both limits (``tests/test_report.py::test_release_ci_budget_edge``, a case at and just past each limit)
   * - 25
     - Two sets of constraint ranking points (corners and centre in one section, the centre in another) gave 652 or 140 transients a sample.
     - medium
     - A constraint table ranks at the centre of its kit template alone, which refinement keeps; a pulse width at its middle slew.
     - ``tests/test_sequential.py::test_ranking_points_of_constraint_tables`` on a refined 3 x 3 and a refined 1-D table. The samples that use these points wait for the aged sdfrtp_1.
   * - 26
     - The read-back check redid groups, ranks and attribution but not the repair, so it would fail a correct clkinv_8 build, and loosening it would let the 1st-percentile fault through.
     - medium
     - The read-back check redoes the repair with its own normal-equation fit, greedy order and tie rules, from the stored ranking-point results and q from the command.
     - ``tests/test_readback.py::test_readback_redoes_the_repair`` (the repaired instance passes and the unrepaired one fails, in both sample orders) and ``test_too_few_switching_samples_for_the_model``; the ``first_percentile`` fault run in ``signoff/aged.toml``; ``make readback`` in the study run of commit c984941, which agreed with the build on all three cells, mux2i_2's 25 moves included
   * - 27
     - The plan's reason for lumping supplies, that Magic drops their capacitance, does not hold. Resisted supplies keep every net's capacitance and add the source-side contact resistance, which moves the kit median of a2bb2o_1, fa_1 and ebufn_4 past 10% while bringing clkinv_8 and mux2i_2 closer.
     - medium
     - Supplies stay lumped by choice, and every library header and the README state the rule. The project's study, run of commit 1850e99 on the kit's 7 x 7 grids, kept every net's capacitance with resisted supplies, found median changes of +3.3% to +7.1% in delay and +4.9% to +13.2% in transition, and kit medians lumped against resisted of 6.22% and 1.91% (clkinv_8), 9.60% and 14.66% (a2bb2o_1), 9.61% and 5.25% (mux2i_2), 7.47% and 13.57% (fa_1), and 11.59% and 14.81% (ebufn_4, A to Z alone).
     - ``reports/supplies.md``; the header test ``tests/test_flow.py::test_written_header_states_the_extraction_rule``; ``tests/test_extract.py`` for the study's extraction mode

Found in building the flip-flop
-------------------------------

The first two cases came from ``signoff run`` on a fresh library of sdfrtp_1 alone, on the kit's unrefined grids, before the change that fixed them. Its arcs check simulates each constraint at one grid point, and it failed six of 34 items. The third came from grid refinement and the cost of the searches.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Holds were searched only with Q already at the value that the clock edge captures, where a hold violation shows as a disturbance. Sign-off starts from the opposite level, so Q must switch at the edge, and found five holds too optimistic. D's falling hold at CLK slew 10 ps and D slew 500 ps was written -471 ps, and the flip-flop still failed at -447.5 ps.
     - high
     - Every hold table is also searched from the opposite stored level, where the flip-flop works when Q switches to the captured value with a clock-to-Q at most 10% over its value with the data change far later. The larger case is written. That case gives -320 ps there.
     - ``signoff run`` of ``signoff/fresh.toml``'s limits on a fresh library of sdfrtp_1 alone, on the kit's grids, which ended in SIGNOFF PASS after the fix; ``tests/test_sequential.py::test_hold_is_searched_from_either_stored_level`` and ``test_later_case_starts_from_the_earlier_value``
   * - 2
     - RESET_B's pulse width was searched with the clock low. Sign-off holds the clock high, where the slave latch is open and a narrower pulse leaves Q at 1: 178.8 ps at slew 10 ps was written, and the flip-flop still failed at 188 ps.
     - medium
     - The pulse is searched with the clock low and high, and the larger is written (290.8 ps there).
     - the same sign-off run; the same test
   * - 3
     - The plan's CI table puts sdfrtp_1's fresh build with its playback at about 5,700 transients and 29 core-minutes, on the assumption of 17 searches of about 8 transients at each point of a refined grid near 5 x 5. Grid refinement at 6 ps found every interval of the 5 x 5 constraint grid missing its midpoint, by 1.6 to 3.9 times the bound (SCE's rising setup at CLK slew 0.1325 ns and SCE slew 0.75 ns by 23.6 ps), so the grid grew to 9 x 9, where on the fresh netlist SCE's rising setup still missed by 11.6 ps at SCE slew 0.625 ns, the interval where SCE's two stored levels give the larger value in turn. The tables hold 26 cases (each hold from either stored level, SCE storing either level), which cost about 105 transients a point even when each later case needs one trial, at 0.25 s a transient with every core busy. That is about 55 core-minutes with the playback on 9 x 9, against 38.5 for the rest of CI in the CI run of commit 231c644 and up to about 60% more on slower days, so the two do not fit the budget of 90 with margin.
     - high
     - None yet within the budget. Constraint grids are capped at 9 points an axis, CI builds no sequential cell (``futlib:ci:sequential``), and sdfrtp_1's committed grid reached the caps (16 x 16 for its delays, 9 x 9 for its constraints) with midpoints still missing (``futlib:grids:sdfrtp_1``). A plan change is needed: a larger CI budget, a CI sample without a2bb2o_1's age, or constraint grids per table with a point placed where the cases cross.
     - ``futlib:ci:sequential`` and ``futlib:grids:sdfrtp_1`` in ``signoff/pending``; the per-point cost is the mean of the refinement's searches (``tests/test_sequential.py`` covers the chained and bounded searches that set it)

Fourth review
-------------

These findings are those of the design review's section "Fourth review: blocks and one pool, scale-out, recovery, mismatch and the second kit". Findings 28 and 32 belong to the mismatch samples, which are not built yet (``futlib:mismatch`` in ``signoff/pending``). Finding 31's Dask test comes with the Dask executor, and its hash and block parts are built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - The mismatch transform was written for the legacy per-bin model files, which the decks never load. The included continuous file has one active mismatch term in each FET subcircuit and special_nfet has three a bin, so every ``--mismatch`` build would have stopped at the transform.
     - high
     - The transform will follow the included files and replace each active ``MC_MM_SWITCH*AGAUSS(0,1.0,1)`` by a subcircuit parameter, one normal a replaced parameter, stopping on any count other than the kit's form gives.
     - not built: ``futlib:mismatch`` in ``signoff/pending``
   * - 29
     - Run folders and kit-level records did not name the kit or the settings. A second build with other settings in the same folder could read the first one's records, and a second kit would have reused sky130's Vtp_nom.
     - high
     - Everything that depends on the kit sits under ``build/sky130/``, and every kit-level record (kit facts, devices, Vtp_nom, stress, shift records, reduce records) names its kit. Stress records are named by their signal probabilities, a run folder by every setting that changes a deck, and a stage that finds a record of other settings stops and names both.
     - ``tests/test_flow.py``: ``test_record_of_another_kit_stops_the_stage``, ``test_kit_facts_of_another_kit_refused``, ``test_unknown_kit_refused``, ``test_stress_of_two_probability_sets_kept_apart`` and ``test_run_folder_of_other_settings_stops_the_stage``. On the former layout the stress records of two probability sets overwrote each other and a shift record of other settings was overwritten, with no message.
   * - 30
     - CI did not fit a 2-core machine. With the cells still to come it reaches about 94 core-minutes, and the plan's ceiling of 200 core-minutes is 100 minutes on 2 cores.
     - high
     - CI holds at most 90 core-minutes, a fixed list of cells chosen by measured cost, and prints its core count, wall time and core-minutes. CI of commit 1a9465c measured 96.5 core-minutes on the 8-core machine with mux2i_2 in its aged sample, whose age and playback cost 20.3 of them, so mux2i_2 is now aged by ``make release`` only and stays in CI's fresh list. CI of commit e55cb97 then measured 73.3 core-minutes (883 s of wall time on 8 cores).
     - the line that ``.ci/run`` prints, and the cost of each item in ``reports/ci_16y_p99.md``
   * - 31
     - A Dask-built folder would not read back on one machine. Deck hashes held the kit's absolute path, block sizes would follow the worker count, and a host with other models or another ngspice at the same path would reuse results.
     - medium
     - A deck's hash takes the kit root as a fixed token and adds the content hash of every included model file and the ngspice version. Whole-grid runs are split into blocks of 48 points in grid order, from the grid alone. Every reader of a stored result checks its hash.
     - ``tests/test_blocks.py``: ``test_kit_at_two_paths_gives_one_hash``, ``test_changed_model_file_gives_another_hash``, ``test_other_ngspice_gives_another_hash``, ``test_grid_split_into_blocks_of_48``, ``test_fresh_blocks_equal_one_deck`` and ``test_changed_deck_refused_by_every_reader``. The Dask test is not built (``futlib:dask`` in ``signoff/pending``).
   * - 32
     - The mismatch check's variance band was applied to standard deviations, so draws with twice the kit's variance passed 70% of the time.
     - medium
     - The band test is replaced by an exact one: the kit's own draws from a seeded ``tt_mm`` run, fed through the derived models, must give its measurements to the printed digit, and futlib's normals are checked as a distribution.
     - not built: ``futlib:mismatch`` in ``signoff/pending``

Review of ranking and playback
------------------------------

These cases came from a reading of the plan and the specification, with no simulation behind them, before the second review. Each row says what this project built or measured for the case.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The ranking took the logarithm of delays that can be negative. At a slow input and a light load clkinv_8's output crosses 50% before its input does, so a speed-up could count as slowdown and a sign change gave NaN, which sorts last.
     - high
     - Samples are ranked by the mean of aged minus fresh delay over the fresh output transition of each entry, which is always positive, and the read-back check uses the same measure in its own code. A non-finite entry stops the build.
     - ``tests/test_tables.py`` and ``tests/test_readback.py``; on the RC netlist the fresh clkinv_8 delays stay positive (19.1 ps at the least, CI run of commit 08c7ca3), so the case was not met there
   * - 2
     - The tables of a percentile library are those of one sample, ranked by its mean push-out over every arc, so a table (or a setup time) that depends on other devices can sit near its own median.
     - medium
     - The percentile instance is built from groups of tables (second review, findings 19 and 20), so each PMOS takes the rank-q shift of the tables it drives, and one replay netlist remains.
     - the distances in ``reports/ci_16y_p99.md``; before the groups, a2bb2o_1's single-sample instance at 16 years ranked 98 or 99 of 100 in cell_fall and 1 of 100 in cell_rise of every B1 and B2 arc, and with the groups its tables rank 60 to 99 at the ranking points, with one table listed as ``futlib:percentile:sky130_fd_sc_hd__a2bb2o_1:cell_fall``
   * - 3
     - The pass criterion of setup, hold, recovery and removal was not defined, so characterisation and playback could disagree for no real error.
     - medium
     - Constraints are defined as the offset that gives 10% clock-to-Q push-out with the opposite constraint relaxed, and hold and removal by a disturbance of Q under 10% of the supply, in characterisation and playback alike, and the library header states both.
     - ``tests/test_sequential.py`` (the sweep of each constraint kind against its bisection, and the push-out and disturbance at the edge of the sweep); the aged constraint tables are not built (``futlib:constraints``)
   * - 4
     - The acceptance points were the same midpoints that chose the grid, so an inflection inside an interval could pass at the midpoint and miss elsewhere.
     - medium
     - Playback uses fixed off-centre points that refinement never uses: in every grid cell, 0.25 of the slew interval with 0.7 of the load interval, and 0.7 with 0.25, the last intervals included.
     - ``tests/test_playback.py::test_unseen_points_are_off_grid_and_off_midpoints`` and the playback reports of ``make check`` and ``make release``
