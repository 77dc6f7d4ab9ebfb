# futlib

futlib writes Liberty libraries for sky130_fd_sc_hd cells aged by PMOS NBTI. Every table comes from futlib's own ngspice runs on netlists that it re-extracts from the kit's layouts with Magic, with wire resistance on the signal pins (`extresist`). Each PMOS gets the threshold shift of the statistical NBTI model in "Statistical model of NBTI and reliability simulation for analogue circuits" (Sections 3 and 4), applied as a gate-series source and sampled by Monte Carlo with a fixed seed. The library at percentile q holds the tables of one netlist, the percentile instance, whose every PMOS takes its shift from the sample at rank q of the tables that the device drives. The instance ships beside the library as a netlist, so it can be replayed exactly.

## Set-up

You need the tools listed under Requirements on your PATH and `PDK_ROOT` pointing at a folder that holds `sky130A`. Then two commands build and check everything:

    make library
    make check

`make library` installs futlib into a virtual environment (`~/.cache/futlib/venv`) and writes the default aged library: sky130_fd_sc_hd__clkinv_8 and sky130_fd_sc_hd__a2bb2o_1 at 16 years and the 99th percentile, with eta = 10 years, beta = 2, 100 samples and seed 1. These eta and beta values are examples and are not measured for sky130. Give `CELLS="clkinv_8 a2bb2o_1 mux2i_2"` to age mux2i_2 as well. `make check` builds the time-zero library of clkinv_8 and mux2i_2 and the aged library of the CI sample (clkinv_8 and a2bb2o_1, each at 16 years), plays both back at unseen points, runs the capacitance, structure, read-back, side-state and interface checks and the unit and flow tests, and then `signoff run` on `signoff/fresh.toml` and `signoff/aged.toml`. The libraries are written to `build/sky130/lib/`.

## Continuous integration

CI runs `bash .ci/run` on a clean clone. It installs what it uses, runs `make check` and prints `signoff/pending`. Its cells are a fixed list chosen by their measured cost: the fresh library of clkinv_8 and mux2i_2 (mux2i_2's S arcs are binate), and the aged sample of clkinv_8 and a2bb2o_1 at 16 years. Every other cell and age is built and signed off by `make release`, among them the fresh a2bb2o_1 and fa_1, and mux2i_2 and fa_1 at 16 years. sdfrtp_1 is built by `futlib fresh --cells sdfrtp_1` on its committed grid, which reached its caps with midpoints still missing (`futlib:grids:sdfrtp_1` in `signoff/pending`). ebufn_4, the three-state cell, is built by `futlib fresh --cells ebufn_4` but left out of every written library until its tables pass (see `signoff/pending`). CI's budget is 90 core-minutes, so that it ends within 45 minutes on a 2-core machine. `.ci/run` prints its core count, wall time and core-minutes, and no test is timed.

sdfrtp_1 does not fit CI. On a 9 x 9 constraint grid its fresh build and playback need about 55 core-minutes (see `doc/design_review.rst`, Found in building the flip-flop), and the rest of CI measured 38.5 core-minutes in the CI run of commit 231c644, where the same items have measured up to about 60% more on slower days. CI therefore holds no sequential cell until the plan changes (`futlib:ci:sequential` in `signoff/pending`). Its searches, sweeps and stress are still tested in CI by `tests/test_sequential.py` and `tests/test_stress_sequential.py`. mux2i_2 took fa_1's place as CI's binate cell, because its fresh run and playback cost 140 and 127 core-seconds in a build of this change, where fa_1's cost 925 and 983 core-seconds in CI of commit 9d93d81. mux2i_2 left CI's aged sample when CI of commit 1a9465c measured 96.5 core-minutes with it. `reports/ci_16y_p99.md` gives each item's cost in the last CI run.

## Release

    make release
    make release AGE=4

`make release` builds every cell of the release at 0.5, 1, 2, 4, 8 and 16 years and the 99th percentile, plays every library back, and runs `signoff run signoff/release.toml`. With `AGE` it builds and plays back that age only, so ages can run side by side in separate shells. The stages that every age shares run once under a lock (see Interruptions and stored results). Plain `make release` first runs `make release-fresh`, which writes the fresh library and plays it back. An age builds the fresh tables it needs but plays back only its own library, and every age reads the committed grids. Each step appends its wall time and core-seconds, measured by GNU time (`/usr/bin/time`), to `build/release.log`.

The release holds clkinv_8, a2bb2o_1, mux2i_2 and fa_1. The last release run (`reports/release.md`, the release run of commit 2afc3ad) built all four at every age, played every library back within its bound (worst 0.51 of the bound) and ended in SIGNOFF PASS on `signoff/release.toml`. It took 8,517 s of wall time and 1,084 core-minutes on the 8-core machine, fresh step included, and fa_1 alone took 101 core-minutes of Monte Carlo at 16 years. `reports/ci_16y_p99.md` gives the transients and core-seconds of one age of each cell of the CI sample.

The release report is written by `python3 -m futlib.report release` from the build and its `build/release.log`. You give it the cells that CI ages with `--ci-cells` (the Makefile's `CELLS`), and its CI section adds every other cell's measured cost at 16 years to the core-minutes of CI's last run and judges the sum against CI's budget of 90 core-minutes, which is 45 minutes on a 2-core machine. An age without a reduce record, or without a cell's entry in it, is listed as not built.

## Requirements

| Tool | Used for |
|---|---|
| ngspice (45) | every simulation, one thread a run |
| Magic (8.3) | re-extraction of each cell's layout |
| OpenSTA (`sta`) and Yosys | reading the written libraries, in the tests and in sign-off |
| `signoff` | the project's sign-off of every library |
| Python 3.11 or newer | futlib itself, with numpy and liberty-parser from PyPI |
| the sky130A kit in `$PDK_ROOT` | the tt Liberty, LEF, layouts and the combined device models |

`signoff` is the sign-off. It reads every library with OpenSTA and Yosys, compares the fresh tables with the kit's, and simulates delays and slews on and off the grid on the same netlists that futlib characterised. Only a run whose last line is `SIGNOFF PASS` is signed off. `make check` fails on any other verdict.

## Writing a library

    futlib lib --cells clkinv_8 --age 16 --percentile 99 --eta 10 --beta 2
    futlib fresh --cells clkinv_8 a2bb2o_1 mux2i_2

The stages write under `build/`, and each reads what the one before it wrote, so a stage can be rerun alone. Every value of the command line is checked before the first stage runs, and a bad one (`--percentile 100`, `--age nan`, `--jobs 0`, a probability outside 0 to 1 or for a pin that the cell lacks) stops the command with every problem listed and nothing written.

| Stage | Writes |
|---|---|
| kit facts | `build/sky130/kit/header.json`, `build/sky130/kit/cells/CELL.json`, `build/sky130/kit/pmos.json` |
| extraction and capacitance check | `build/sky130/tt/CELL.sp`, `build/sky130/c/CELL.sp` (capacitance only), `build/sky130/reports/capacitance_CELL.json` |
| devices | `build/sky130/devices/CELL.json` (Aratio of each PMOS) |
| Vtp_nom | `build/sky130/vtp/tt.json` |
| stress | `build/sky130/stress/CELL_spHASH.json`, one record for each set of signal probabilities |
| fresh characterisation | `build/sky130/runs/CELL/probe/`, `build/sky130/runs/CELL/fresh/`, each a block folder `bNNN` a block and the merged `result.json` |
| samples | `build/sky130/runs/CELL/RUN/shifts.json`, `build/sky130/runs/CELL/RUN/sNNN/` |
| percentile instance | `build/sky130/runs/CELL/RUN/instance_pQ/`, in blocks like the fresh run |
| library | `build/sky130/lib/CORNER/LIBRARY.lib`, `build/sky130/CORNER/CELL.sp` (the instance netlist), `build/sky130/reports/reduce_LIBRARY.json` |
| playback | `build/sky130/playback/CORNER/CELL.sp`, `build/sky130/reports/playback_LIBRARY.csv` and `.json` |

Everything that depends on the kit sits under a folder named for it (`build/sky130/`), and every record of the kit's stages names its kit. A run folder is named from every setting that changes a deck, for example `16y_eta10_beta2_seed1_n100_sp49a4305f`, where the last field is a hash of the signal probabilities that `shifts.json` records in full with the kit, age, eta, beta, seed, sample count and Vtp_nom. A run with other settings therefore never replaces the samples that a written library names, and the reduce record names the run folder of each cell. A stage that finds a record made with another kit or other settings stops and names both values (for example a `shifts.json` with `eta_years 5.0` in the folder of a run at `eta_years 10.0`), and you then use another build folder or remove the record.

### Interruptions and stored results

Each deck's result is stored beside it with two hashes, one of the deck that ran and one of the result's own content. The deck's hash is taken with the kit's root written as `$PDK_ROOT`, together with the netlist, the content hash of every model file that the deck includes and what `ngspice -v` prints. The same deck therefore hashes alike with the kit at another path, and a host with other model files or another ngspice never reuses a result. A later build reuses a stored result only when both hashes still hold. A result that is truncated, edited or made by another deck is named in the log and simulated again, so a build that was stopped resumes where it stopped and writes the same library as one that ran through. Every stage that reads stored results (the reduce, the read-back and the studies) works out each deck's hash again from the build's records and refuses a result made by another deck.

The fresh cell, the percentile instance, playback and grid refinement run over whole grids. Each such run is split into blocks of 48 points in grid order, the last block holding the rest, and each block is one deck in a folder of its own (`b000`, `b001` and so on). The split depends on the grid alone, never on the worker count. Every transient of a block starts from its own operating point, so the merged blocks give the same measurements as one deck, digit for digit. The blocks are merged in point order into the run's `result.json`, and a block that is missing stops the merge with its folder named.

One pool of worker processes serves a whole command. The blocks and samples of every cell are queued into it as soon as what they read exists, so one cell's samples run while another cell's fresh blocks do. Press Ctrl-C to stop a build: the queued decks are cancelled, the running ones end, and one line tells you how many finished before futlib exits with status 130. A rerun of the same command resumes from the stored results. The first deck that fails stops the pool in the same way, and the error names its deck. When futlib is killed, its workers and their ngspice runs end with it.

Every output (libraries, netlists, JSON records, the plan and the playback tables) is written to a temporary file and renamed into place, so a kill never leaves half a file. The reduce record is written before its library. A run folder is locked while its deck runs, and a stage that every age shares (kit facts, extraction, devices, Vtp_nom, stress, the fresh library and its playback) runs under a lock in `build/sky130/locks/`. A file whose content is unchanged is not written again. Two ages built at once in the same `build/` folder therefore simulate the shared decks once, and each age has its own run and playback folders.

Every build reads the refined index grids from `futlib/grids/CELL.json`, which are committed. `make grids` writes them again (see Method), and a build stops, naming the cell, when the committed grid was made from another netlist.

Signal probabilities default to 0.5 for every input. Give others as `--probability A=0.2` or, for one cell, `--probability clkinv_8:A=0.2`. A pin given without a cell applies to every cell that has it, and at least one must.

| Option | Meaning |
|---|---|
| `--age` | years of operation (the paper's 0.5, 1, 2, 4, 8 or 16) |
| `--percentile` | percentile of the written instance, strictly between 0 and 100 |
| `--eta`, `--beta` | Weibull scale (years) and shape of the minimum device's failure time, with no default |
| `--samples`, `--seed` | Monte Carlo count (100) and seed (1) |
| `--jobs` | worker processes, at least 1 (default: every core) |

A library is named `sky130_fd_sc_hd__tt_025C_1v80_nbti_AGEy_pPCT.lib`, with `p` for a decimal point (`..._nbti_0p5y_p99.lib`). Names and headers carry the shortest digits that read back as exactly the value given, so 99.99999 is written `p99p99999` and never collides with another percentile. Its header comment states the model, n, gamma, eta, beta, age, percentile, the rule that built the percentile instance with each group's sample, the seed, the sample count, the signal probabilities, the temperature, Vtp_nom and the command.

## Method

Each cell is extracted from the kit's layout in two passes, because Magic 8.3's `extresist` counts a resisted net's coupling capacitance twice and drops the substrate capacitance of a resisted internal net. The first pass extracts without coupling and resists only the signal pin nets (every pin but VPWR, VGND, VPB and VNB), so the resistor nodes carry no capacitance. The second extracts again with coupling, and `ext2spice extresist on` merges the resistor networks into it. futlib then renames the nodes of each resistor network and sorts the resistors and capacitors, because Magic numbers them differently from run to run, so one layout always gives the same netlist text.

Every build also extracts each cell with capacitance only and compares every net's total capacitance, to ground and coupling, with resistor nodes summed back to their net. A difference over 0.5% of the net's total or 0.01 fF fails the build. `reports/extraction.md` gives the figures of every cell.

The extraction rule, which every library header states, is that every net carries its capacitance to ground and coupling, wire resistance is extracted on the signal pin nets only, and the supply nets (VPWR, VGND, VPB and VNB) and internal nets are lumped. Internal nets stay lumped because Magic drops their capacitance when they are resisted. The supplies stay lumped by choice, which leaves out the source-side contact and diffusion resistance of every device, a real parasitic.

The report Supply resistance measures what that leaves out, in the study run of commit 1850e991f2b2 (2026-12-20) on clkinv_8, a2bb2o_1, mux2i_2, fa_1 and ebufn_4's enabled A to Z arc, each characterised on the kit's own 7 x 7 grids. With the supplies resisted too, every net keeps exactly the capacitance of the C-only extraction. By cell, the median change of a delay table kind lies between +3.3% and +7.1% and that of a transition table kind between +4.9% and +13.2%. The largest single changes are on light-load delays of a few tens of picoseconds, such as clkinv_8's fall delay at 1.5 ns and 0.5 fF (16.59 ps lumped, 26.77 ps resisted). Against the kit's tt tables, sign-off's reference check gives these medians:

| Cell | Lumped supplies | Resisted supplies |
|---|---|---|
| clkinv_8 | 6.22% | 1.91% |
| a2bb2o_1 | 9.60% | 14.66% |
| mux2i_2 | 9.61% | 5.25% |
| fa_1 | 7.47% | 13.57% |
| ebufn_4 (A to Z, TE_B low) | 11.59% | 14.81% |

Resisted supplies would bring the wide drivers closer to the kit but put a2bb2o_1 and fa_1 past the 10% bound and ebufn_4 further past it, so the rule stays. To repeat the study, run

    python3 -m futlib.supplies --out DIR --jobs 3

which extracts the cells lumped, with resisted supplies (`python3 -m futlib.extract --supplies resisted`) and with capacitance only, characterises both RC netlists and writes their two libraries and `DIR/supplies.json`. The report gives the sign-off configuration and commands, and `python3 -m futlib.report supplies` writes it from that record and the two sign-off runs.

Vtp_nom is the threshold of the kit's minimum `pfet_01v8_hvt` (W 0.42 um, L 0.15 um) by a DC sweep at |Vds| = 50 mV, extrapolated at peak transconductance. Aratio is a device's gate area over the smallest W times L of the `pfet_01v8_hvt` bins in the kit's combined models (W 0.42 um by L 0.15 um), both in square metres. A PMOS is under stress in an input vector when its gate sits below Vdd/2 in that vector's operating point, and unequal stress voltages fold into one equivalent time at Vgs = Vdd.

Each sample is one ngspice deck that holds every measurement of the cell at its ranking points: one transient a point with both input edges, delays and transitions at the thresholds of the kit's library header (50%, and 20% to 80%), and the pin capacitance as charge over swing. The largest time step of a point is 0.05 of the smaller of its fresh output transitions, and at most a sixth of its input ramp, which ngspice follows exactly at the ramp's corners. The window of each edge ends one and a half fresh edges after the input edge.

A cell with side inputs gets one arc per sensitising side state, each with its `when` and its own `timing_sense`. a2bb2o_1 has 12 such states, mux2i_2 has 6 and fa_1 has 18, of which SUM's 12 are binate: positive_unate where the other two inputs are equal and negative_unate where they differ. The side inputs are held at their levels for the whole transient. A state in which a three-state output is disabled sensitises nothing, so ebufn_4's A to Z arc has the one state `!TE_B`.

ebufn_4's arcs from TE_B are written as the kit lists them, without a `when`, and each of their grid points runs one transient for each output edge.

| Arc | Set-up | Delay |
|---|---|---|
| `three_state_enable` (negative_unate) | Z is held at the opposite rail through a switch that opens at time zero, as `.ic` would release it, and A is at the level Z goes to | TE_B's 50% point to Z's 50% point; Z's 20% to 80% time is its slew |
| `three_state_disable` (positive_unate) | Z carries a 20 kohm pull to the opposite rail beside the table load, and A sets the driven level | TE_B's 50% point to Z moving 10% of the supply (0.18 V) from the level it was driven to |

A disable arc's `cell_rise` is 0 to Z and its `cell_fall` is 1 to Z, as OpenSTA reads them. Its transition tables hold Z's 20% to 80% time as the pull takes it to the other rail, because OpenSTA warns about a disable arc without them. Past the driver's turn-off, Z moves 0.18 V in R C ln(V / (V - 0.18 V)), where V is the distance from the driven level to the opposite rail, so the delay grows with load by about 0.105 R when the driven level is at the rail. The pull holds the driven level 0.07 V (low) and 0.21 V (high) off the rails, which puts the slope at 0.11 R and 0.12 R, and `tests/test_three_state.py` compares the simulated slope with both figures. The pull resistance is stated in every library header that holds a three-state cell. Z's capacitance is charge over swing with the driver off (TE_B high), ramped through the hold switch with no load, and TE_B's is charge over swing on a point of its own, since TE_B relates to no combinational arc.

### Flip-flops

sky130_fd_sc_hd__sdfrtp_1 is written with the kit's interface: its `ff ("IQ","IQ_N")` group (`clocked_on`, `next_state` and `clear`), its `test_cell` group, and every pin's direction, function, `clock` and `nextstate_type`, all read from the kit's Liberty. `make interface` (`python3 -m futlib.checks.interface`) fails when any of them is missing from a written library or differs from the kit's. Its tables are futlib's own.

| Arc | Tables | How it is measured |
|---|---|---|
| CLK to Q (`rising_edge`) | cell_rise, cell_fall and both transitions | a fast clock pulse stores 0, then clock edges at the point's slew store 1 and 0 again, all in one transient, through the D path (SCE low) and the scan path (SCE high); the slower path is written edge by edge |
| RESET_B to Q (`clear`) | cell_fall, fall_transition | a fast pulse stores 1, then RESET_B falls at the point's slew, with the clock low and with it high; the slower is written |
| D, SCD and SCE (`setup_rising`, `hold_rising`) | rise_constraint, fall_constraint | a search at each point, on CLK slew by constrained slew |
| RESET_B (`recovery_rising`, `removal_rising`) | rise_constraint | a search at each point |
| CLK, RESET_B (`min_pulse_width`) | rise_constraint (high pulse) and fall_constraint (low pulse) of CLK, fall_constraint of RESET_B | a search at each slew |

A constraint is the smallest offset between the 50% points of the constrained edge and the clock edge (or between the 50% points of a pulse) at which the flip-flop still works, with the opposite constraint relaxed. The criteria are stated in the library header:

| Constraint | The flip-flop works when |
|---|---|
| setup, recovery, pulse width of CLK | Q takes its new value with a clock-to-Q delay at most 10% over its value with the edge far earlier (or the pulse wide), and settles within 10% of the rail |
| hold, removal | Q keeps its old value, disturbed by less than 10% of the supply; a hold that starts from the opposite level works when Q switches to the captured value within 10% of its clock-to-Q |
| pulse width of RESET_B | Q is brought to 0 and stays there |

Each search runs inside its deck's `.control` block. It measures the reference clock-to-Q once for each clock slew and bisects its bracket to 1 ps. An end of the bracket that no trial judged is tried once the bisection closes on it, and where it proves wrong that end marches outward by the bracket's width, doubling, at most six times, before the new bracket is bisected. A bracket that still does not hold the edge stops the build and names the table, case and slews. Each transient lasts as long as its offset needs. The searches of a table run in rows along the constrained slew, one row a clock slew, and each starts from those before it: 8 ps either side of the row above shifted by this row's last step from it, or 32 ps either side of the row above, or 16 ps either side of the line through this row's last two. The first search of the first row takes the middle third of the allowed offsets. A select pin (SCE) is searched storing either level, every hold is searched from either stored level (Q keeping its value, and Q switching to the captured value with a clock-to-Q at most 10% over its value with the data change far later), and the larger value is written. The first case of a table is searched at every point, and each later case is first tried at the largest value found there so far: where it works, it cannot raise the table's value and its search ends after that one trial. D and SCD are searched with the other data pin low. Flip-flop decks integrate with Gear's method, because trapezoidal steps collapsed ("timestep too small") in a search that left the latch close to metastable, and on that deck's 56 searches Gear's values were within 1.04 ps of the trapezoidal ones. Constraints are searched at the lightest load of Q's delay grid (0.5 fF). A search's time step is at most a sixth of its ramps and 10 ps, which moved no value by more than 0.93 ps from a run at 5 ps in 68 searches over five slew pairs (`tests/test_sequential.py::test_search_step_is_converged` repeats the two largest). Every input's capacitance is charge over swing, at the middle slew of the delay grid.

Constraint grids are refined by `make grids` like delay grids, on the fresh and the strongly aged netlist, splitting every interval (edge intervals included) whose midpoint misses bilinear interpolation by more than 6 ps, up to 9 points an axis, because each point costs about 105 transients over the 26 tables and cases. The 2-D tables of a cell share one grid, and the pulse widths share another.

The method is checked by a second simulation (`tests/test_sequential.py`): at one point of each constraint kind, a sweep of the offset in 2 ps steps on a grid of its own finds its first working offset within 2 ps of the bisection. The rising setup of D is also worked from the sweep's stored clock-to-Q delays (the first offset from which every delay is within 10% of the reference), and it differs from the falling setup by far more than the bound.

Playback of a flip-flop simulates CLK to Q and clear at the unseen points of the other cells, within 5% or 2 ps. Each constraint table is searched again by playback's own search (`futlib/checks/flipflop.py`: a bracket 12 ps either side of the library's value, moved by 12 ps steps and then halved to 1 ps) at the midpoint of every interval along the grid's four outer lines and at 0.25 and 0.7 of the last interval, crossed. It must lie within 10 ps of the library's bilinear value, and a miss fails.

A flip-flop's stress follows its stored value. Its operating points are solved for every input vector with IQ at 0 and at 1, each held by a transient that stores the value before the vector is applied, and each state weighs the vector's probability times the probability that next_state gives the stored value. With RESET_B low the stored value is 0. An aged flip-flop (its samples, constraint groups and percentile instance) is not built yet, so `futlib lib` refuses sdfrtp_1.

The kit's index grids are refined once a cell by `make grids`, on the fresh netlist and on one with every PMOS at p = 0.01 and 16 years (eta 10 years, beta 2). An interval gains its midpoint when bilinear interpolation misses the simulated midpoint or cell centre by more than 3% or 1.2 ps, whichever is larger, up to 16 points an axis (`futlib grids --max-points`). Where the cap leaves room for only some intervals, those furthest past that bound are split first, ties to the lower index, because a light-load interval can miss by a large relative error on a delay of a few picoseconds. `reports/grids.md` compares the grids and their playback with those of the former cap of 12. The grids are committed in `futlib/grids/`, each with a hash of its netlist's sorted element lines, and every library of a cell shares its grid. Run `make grids` again after any change to extraction.

The ranking points of a table are the four corners and the centre of its kit template, which refinement keeps. Every sample is simulated at the ranking points of every arc and side state only, in one deck, and the fresh cell and the percentile instance are each simulated on the whole grid in blocks of 48 points. Every deck sets `.options klu noinit`.

The percentile instance is built from groups of tables.

| Step | Rule |
|---|---|
| groups | a rise group (`cell_rise` and `rise_transition`) and a fall group (`cell_fall` and `fall_transition`) of each output pin and related pin, over every side state of that arc |
| statistic | the mean over the group's tables and ranking points of aged minus fresh, each over its accuracy bound, max(5% of the fresh value, 2 ps) |
| rank | the group's sample is the one at rank ceil(qN / 100) by its statistic, ties broken by sample index |
| attribution | each PMOS belongs to the group on which the least-squares slope of the statistic against its shift, in bounds per volt, is largest in magnitude, ties to the first group (kit pin order, rise before fall) |
| instance | each PMOS takes its shift in its group's sample; a device that no vector stresses has no shift and no group |
| repair | a linear model of every ranking-point entry on the shifts, fitted by least squares over the samples that switch everywhere, predicts the instance's distance from each entry's q-quantile; while the worst exceeds half a bound, one device takes another of its sampled shifts, the move that lowers the worst most (ties to the smaller sum of squared distances, then device order, then sample index), until no move lowers it or 50 moves are made |

A sample that does not switch at a ranking point ranks slowest in every group, and is left out of the slopes and the model. The model needs at least two more such samples than stressed devices, and the build stops with the count when there are fewer. It also stops when an entry's quantile falls on a sample that does not switch there. A library is refused before any simulation when the sample count is below 100/q or 100/(100 - q). The library header states the rule and each device that the repair moved, with the sample its shift came from. The reduce record gives, at every ranking point of every table, the instance's rank among the samples, its distance from the per-entry q-quantile in ps and in bounds, and the model's prediction of that distance, with the model's largest residual for every table. A table whose instance is more than one bound from the quantile is listed in `signoff/pending` as `futlib:percentile:CELL:TABLE`. Such a table still replays its netlist exactly, but one netlist cannot sit at q in it.

    futlib study-rules --cells clkinv_8 a2bb2o_1 mux2i_2 --age 16 --percentile 99 --eta 10 --beta 2

builds the instance of a built age by each former rule as well (correlation or slope, groups per output edge or per arc edge, with and without the repair) and simulates each at the ranking points, and `python3 -m futlib.report rule-study` writes `reports/rule_study_16y.md` from it.

    futlib study-ranking --cells clkinv_8 --age 16 --percentile 99 --eta 10 --beta 2

simulates the samples of a built age again on the whole grid, in `wNNN` folders beside the `sNNN` ones, and gives for each group the rank correlation of the two statistics, the instance's rank on the whole grid and its distance there from the quantile sample's statistic in bounds. A group more than one bound from it is listed in `signoff/pending`. `python3 -m futlib.report ranking-study` writes its report, and `reports/ranking_study_clkinv_8_16y.md` is the one for clkinv_8 at 16 years.

## Checks of your own build

| Command | Checks |
|---|---|
| `make capacitance` | each of the nine cells (the six of the statement of work, inv_1, buf_1 and nand2_1), extracted where it is not yet, holds in every net the capacitance of its C-only extraction, within 0.5% or 0.01 fF |
| `make check-structure` | every aged netlist has one gate-series source a PMOS, none elsewhere, each equal to its recorded shift |
| `make readback` | the written library holds the instance's tables, and each PMOS of the instance netlist has the shift that the groups, ranks, slopes and repair give when they are worked again by separate code (its own normal-equation fit, greedy order and tie rules) from the stored ranking-point results, with q taken from the command |
| `make playback` | the percentile instance, with its shifts applied by playback's own gate-series source, simulated at two unseen points in every grid cell (0.25 and 0.7 of each interval, crossed, the last intervals included) is within 5% or 2 ps of the library's bilinear lookup in every delay and transition; a miss fails. Each point's windows and step are planned from the library's lookup there, as a probe's would be, so playback runs no probe, and a library far from its netlist shows as an edge that did not switch |
| `make states` | every written cell has one arc for each sensitising side state of its kit function, with the right sense, by code separate from the writer's |
| `make interface` | every written cell's pins, directions, functions, `clock` and `nextstate_type`, and a flip-flop's `ff` and `test_cell` groups, are the kit's, read back with a parser of its own |
| `make test` | the unit and flow tests |

The planted faults in `tests/faults/` are patches that `signoff run signoff/aged.toml` applies to a copy of the project. Each must make one of these checks fail.

## Unmet items

`signoff/pending` lists every figure not yet met and every part of the statement of work not yet built. CI prints it. `doc/design_review.rst` lists the findings of the design review and the test or run that covers each.
