# epcorner

epcorner rebuilds the timing of IHP SG13G2 sequential cells from its own ngspice runs and writes Liberty that OpenSTA and Yosys read. It is a Tcl 8.6 program that drives ngspice 45 in batch mode on the kit's transistor netlists at the mos_tt process section, 1.2 V and 25 C. Every value in a written library comes from a simulation that the run itself made. No table is copied from the kit's Liberty, which is read only for its header: units, thresholds, slew derate, templates and index grids.

The request covers six cells, nominal NLDM tables, a per-transistor threshold-shift layer, n = 3 statistical corners, Monte Carlo LVF sigma tables and sensitivity-propagated sigma. This release builds the nominal tables of all six cells (two flip-flops, two scan flip-flops, the latch and the clock gate), the threshold-shift layer with its variation spec, the sensitivity of every arc to every transistor's threshold shift, the n = 3 statistical corners `stat3_slow` and `stat3_fast`, in which every arc has every transistor shifted by three of its own sigma in the direction that makes that arc larger or smaller, Monte Carlo samples of local threshold mismatch with fixed seeds, with the mean, standard deviation, skewness and excess kurtosis of every arc they measure, and the LVF sigma tables that those samples give, written into the nominal library beside every table whose samples passed their checks. Every deck runs the cell through the layer, with every shift at zero for the nominal tables. Everything else is listed in `signoff/pending`, which CI prints at the end of every run.

## Set-up

On a fresh machine you need two commands, run from the repository root:

```
bin/epcorner run
tests/run
```

The first is the main job. It characterises every cell of the full scope, measures the sensitivities of every arc of every cell, builds both statistical corners of every cell, runs 50 Monte Carlo samples of every arc of every cell and writes their sigma tables, checks every constraint table at unseen slews, every corner table against a second simulation and every sigma table against its samples and in OpenSTA, and times the scan shift register and the register behind the clock gate at all three corners. Only when every clock-to-capture delay of those registers agrees does it write `liberty/full/tt.lib`, `stat3_slow.lib` and `stat3_fast.lib`, sign them off and write the sign-off report beside them, and then the full scope's reports. The second is the test command that CI runs through `.ci/run`: the unit tests, the ci build with the sensitivities and both corners of sg13g2_dfrbp_1 and 50 Monte Carlo samples of its ci set, the project's own checks, the LVF check and `signoff run` on the ci library.

Both need `PDK_ROOT` to point at a folder holding `ihp-sg13g2`. Every ngspice run is started with `PDK=ihp-sg13g2`, whatever your own `PDK` says.

## Tools

| tool | use |
|---|---|
| tclsh 8.6 with tcltest | the program and its tests |
| ngspice 45 | every simulation, one thread a run |
| Yosys | maps the register designs in `sta/` onto the written library |
| OpenSTA (`sta`) | times the mapped registers |
| gnuplot (`gnuplot-nox`) | draws the error histograms of `reports/reference.md` and the sample histograms of `reports/montecarlo.md` |
| tcllib | reads signoff's `report.json` |
| `signoff` | the project's sign-off |

`signoff` is the sign-off command installed on the machine. It reads every written library with OpenSTA and Yosys, checks each cell's function against its transistors, re-simulates delays and slews on and off the grid, checks constraints roughly and compares the nominal tables with the kit's. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on `signoff/pending`, so it is not signed off.

## Commands

| command | what it does |
|---|---|
| `bin/epcorner run [--scope full\|ci] [--from simulate\|write\|corners]` | plans, simulates and writes the libraries of a scope (default full); `--from write` writes them again from an earlier run's files and `--from corners` runs the corners again from them |
| `bin/epcorner deck CELL [--variant FILE]` | writes the session deck of one cell without running it, nominal or with the shifts of a variant file (CSV, `transistor,shift_mV`) |
| `bin/epcorner variation` | writes the sigma of every transistor of the six requested cells from `spec/variation.tcl` |
| `bin/epcorner device-check` | sweeps one device of each class through the shift layer at plus and minus 20 mV |
| `bin/epcorner zero-check` | compares the layer at zero with the kit netlist on the CLK-to-Q delay and one setup |
| `bin/epcorner sensitivities --scope ci` | runs the sensitivity stage again from the plan and result files of an earlier nominal stage: the slopes of the statistical set on each table's 3 by 3 slope grid, between its points where a sign is in doubt, and the noise transistors at a finer step |
| `bin/epcorner corners --scope ci [--arcs LIST --points LIST]` | runs both statistical corners again from the files of the earlier stages, checks them against nominal and writes their libraries; with `--arcs` and `--points` it runs only those tables and grid points and writes no library |
| `bin/epcorner corner-check --scope ci` | simulates every table of both corner libraries again at its last grid point and off the grid, each with the vector of the table point nearest to it |
| `bin/epcorner corner-hand --scope ci` | runs the hand-written deck `templates/hand_delay.sp` on the slow netlist of CLK to Q `cell_rise` and compares it with the slow library |
| `bin/epcorner montecarlo --scope ci [--samples N] [--from simulate\|statistics]` | runs the Monte Carlo samples again from the files of the earlier stages, or takes their statistics and report again from an earlier run's sample results; either way it builds the sigma tables and writes the nominal library again with them |
| `bin/epcorner lvf-check --scope ci` | reads every sigma value of the nominal library back against its samples, lists the tables left out at their point off the sigma grid, and times the shift register (and with `--scope full` one register of each flip-flop and of the latch) in OpenSTA's scalar and normal modes against the tables; writes `lvf.md` |
| `bin/epcorner montecarlo-hand --scope ci` | runs the hand-written deck `templates/hand_delay.sp` on the netlist of Monte Carlo sample 1 and compares it with that sample's CLK to Q `cell_rise` |
| `bin/epcorner montecarlo-order --scope ci` | draws the first samples in two orders and runs them with 1 and 2 workers; the files and results must agree byte for byte |
| `bin/epcorner jobs --scope ci` | prints the job lists of a build in stage order, each with the file it waits for |
| `bin/epcorner noise-study --scope ci` | writes the noise of the slopes of a build by class of table and slope-grid position, from its noise transistors at two maximum steps, and fails past the spec's limit |
| `bin/epcorner slope-check --scope ci` | reruns CLK to Q cell_rise of sg13g2_dfrbp_1 with its largest transistor at half a sigma against the slope's prediction |
| `bin/epcorner search-check --scope ci` | searches one setup and one hold point of sg13g2_dfrbp_1 from the nominal answer and from a coarse scan |
| `bin/epcorner check-constraints --scope ci` | re-simulates every constraint table at unseen slews against the written library |
| `bin/epcorner side-check --scope ci [--library FILE]` | runs every delay and slew table with more than one legal side state again in each state at the large slews and compares the greatest with the library |
| `bin/epcorner assemble --scope full [--publish 1]` | writes the full libraries again from a build whose statistical stages ran on part of the tables, keeping the committed sigma and corner tables of the others, and with `--publish 1` publishes and signs them off |
| `bin/epcorner paths --scope ci [--design shift\|gated\|scan] [--corner tt\|stat3_slow\|stat3_fast]` | maps, times and simulates one register design in `sta/` on one corner's library |
| `bin/epcorner gate-holds` | runs both holds of the clock gate's enable at the written value, 1 ps short and 30 % short |
| `bin/epcorner cap-check` | measures the CLK capacitance of sg13g2_dfrbp_1 at the slew that the clock gate gives four flip-flops, against the load that gives the gate the same delay |
| `bin/epcorner pin-caps [--library FILE]` | writes every input pin's capacitance beside the kit's into `reports/pin_caps.md` |
| `bin/epcorner reference [--scope full\|ci]` | writes the error of each table kind against the kit's tables, with a histogram each, from signoff's own files |
| `bin/epcorner step-study` | compares delays at the spec's time step with a step ten times smaller |
| `bin/epcorner grid-study --scope ci` | simulates the centre of every delay and slew table interval |
| `bin/epcorner pending --scope ci` | prints `signoff/pending` and holds it to its rules |
| `bin/epcorner cost-study` | times sessions of repeated transients for the cost report |
| `bin/epcorner report --scope ci --minutes M [--cost 0]` | writes `reports/cost.md` and copies the short reports of a run into `reports/`; with `--cost 0` it copies the short reports alone |

All of them take `--build DIR` (default `build`) and most take `--workers N` (default one a core).

## Scopes

| scope | cells | built by | signed off by | committed |
|---|---|---|---|---|
| ci | sg13g2_dfrbp_1, sg13g2_slgcp_1 at tt; the statistical set of sg13g2_dfrbp_1 (CLK to Q of Q and the rising and falling setup of D) through the sensitivities, both statistical corners and 50 Monte Carlo samples, with its sigma tables | `tests/run` | `signoff run signoff/epcorner.toml` in CI, with the project's corner checks standing in for the corners | `liberty/ci/tt.lib`, compared with the rebuilt one by `[[rebuilt]]`, and `stat3_slow.lib` and `stat3_fast.lib` |
| full | all six at all three corners, and in 50 Monte Carlo samples of every arc, with their sigma tables | `bin/epcorner run` | `signoff run signoff/epcorner_full.toml` in the main job, with the same stand-ins | `liberty/full/` and its sign-off report |

The sessions of a stage run side by side, one worker a core, in CI too, so the two ci cells build at the same time, the 74 sensitivity sessions of sg13g2_dfrbp_1 start as soon as its own nominal session ends, followed by the sessions that measure slopes between slope-grid points, and its two corner sessions and 50 Monte Carlo samples as soon as its last sensitivity session ends. Each stage writes its own job list under `build/jobs/`, one self-contained line a session, which you can also hand to GNU parallel or a Slurm array. sg13g2_sdfrbpq_1 stays out of the ci scope because its nominal session alone takes about 40 minutes on one core; the scan register is timed by the main job instead.

## Results

The committed libraries come from `bin/epcorner run --scope ci --publish 1` and from the main job; `liberty/README.md` names the commits they ran at. The full libraries come from the main job's build at 0fc68a6: its nominal, sensitivity and corner stages ran in one `bin/epcorner run --scope full --publish 0` (nominal 6,309 s, corners 11,057 s, about six hours on 8 cores in all, with other runs sharing the machine), its Monte Carlo samples ran in three parts beside it and after it (below), and `bin/epcorner run --scope full --from write` checked, timed, published and signed them off at b0ae1d6. The tables whose greatest side state changed when every side state came to be run at every point were rebuilt through every stage and assembled into them at 81da2f8 (below). Their sign-off reports sit beside them (`signoff.txt`, `report.json`). Both end SIGNOFF OPEN, so neither is signed off. The open items are the two statistical corners, which signoff cannot judge because every arc has its own vector, and the capacitance of seven input pins (one in the ci library), which signoff holds to its own charge over the whole swing. Each stands on `signoff/pending` with a reason that starts with `tool:`, and the project's own check stands in for it in the same run.

| figure | ci | full | from |
|---|---|---|---|
| median error of delays and slews against the kit's typical tables | 1.73 % | 2.27 % | `report.json`, `kit_median_error_tt_plain_pct` |
| median error of constraints against the kit's (not judged by signoff) | 12.61 % | 8.52 % | `report.json`, `kit_median_error_tt_constraints_pct` |
| items of signoff's arcs check passed (delays, slews, constraints, capacitance) | 55 of 56 | 211 of 218 | `signoff.txt`, the rest on `signoff/pending` |
| constraint points at unseen slews within 5 % or 3 ps | 67 of 67 | 262 of 263 | `reports/constraints.md`, `reports/full/constraints.md` |
| clock latency through sg13g2_slgcp_1, OpenSTA against ngspice (early, late) | -0.14 %, +4.74 % | -0.23 %, +4.83 % | `reports/paths.gated.tt.md`, `reports/paths.scan.tt.md` |
| CLK capacitance of sg13g2_dfrbp_1 against the delay-matched load (rise, fall) | +0.58 %, -0.01 % | | `reports/cap_check.md` |
| sigma tables in `tt.lib`, of its tables that the samples measured; the rest miss and stand on `signoff/pending` | 6 of 6 | 127 of 134 | `reports/lvf.md`, `reports/full/lvf.md`, `reports/full/rebuilt/lvf.md` |
| OpenSTA clock to Q arcs equal to the nominal table (scalar mode) and to it plus 3 sigma (normal mode) | 8 of 8 | 18 of 18 | `reports/lvf.md`, `reports/full/rebuilt/assembly.md` |
| delay and slew points of tables with more than one side state, every state run again at the large slews, within 5 % or 2 ps | 32 of 32 | 144 of 144 | `reports/side_check.md`, `reports/full/side_check.md` |

In the clean-clone CI run at a231806 the nominal stage took 6,722 transients in 915 s (7.34 a search), 252 more than at 4883319 now that the clear, preset and clock gate tables run every side state at every point, the sensitivity stage of the ci set 7,647 transients in 363 s on 8 cores (5.24 a search, with the noise transistors at the finer step) and 664 more between slope-grid points, the corners 2,217 transients in 370 s and the Monte Carlo samples 10,465 transients in 517 s, 30,642 transients in all stages with the side check's 44, and the whole of `tests/run` took 34 minutes on 8 cores and printed about 83 minutes estimated on 2 cores. The stages whose work did not change ran about 35 % longer than in the run at 4883319 (sensitivities 1,275 against 959 s estimated on 2 cores, Monte Carlo 1,582 against 1,139 s), so the machine's speed moved the estimate more than the added transients did. A clean clone pinned to two cores took 79 minutes at 502240f (53.6 minutes at f210a41), against the 50 minutes that CI must end in on 2 cores, so the 2-core figure is not met and stands on `signoff/pending` as `figure:ci-two-core-estimate`. The rule-S tables over two slews reach about 6 transients a search, while the removal (rule K) and the pulse widths stay near 9, because their failing side has no measure and closes by bisection. `reports/cost.md` gives every figure with the command that made it.

Every delay and slew table with more than one legal side state (the clear and preset arcs, CLK to Q of the scan flip-flops and CLK to GCLK) keeps its greatest state at every point, as the constraint tables do, because the slowest state can change across a table. On sg13g2_dfrbp_1 the clear of Q is greatest with CLK low at 27 of its 63 points and with CLK high at the other 36, and the states lie up to 137.58 ps apart at the largest RESET_B slew (`reports/side_states.md`, the clean-clone CI run at 4955748). `bin/epcorner side-check` runs every legal state of those tables again at the centre of the last slew interval and at the last grid point, and holds the greatest to the library within 5 % or 2 ps. All 32 points of the ci library pass (`reports/side_check.md`). The library committed before this rule held the clear and preset tables of sg13g2_dfrbp_2 in the state chosen at their middle point, and its side check misses at 8 of 144 points of the full scope, by up to 121.30 ps against 32.07 ps at 1.8852 ns and 3.8 fF, on those two tables alone (`reports/full/side_check.f210a41.md`, the side check at 83723b5 of `liberty/full/tt.lib` as committed at f210a41).

In the main job's build at 0fc68a6 a nominal search took 6.67 transients over the six cells (26,798 transients) and a search of the sensitivity stage 5.29 to 6.06, over 400 sensitivity sessions and 45,752 transients. The nominal stage run again at e8d4a25, with every side state at every point, took 28,058 transients (6.67 a search) in 4,939 s, its six sessions side by side.

Three constraint tables of the scan flip-flops bend inside the last slew interval and carry 1.8852 ns on both axes: the recovery of RESET_B on sg13g2_sdfrbpq_1, and the recovery of SET_B and the falling setup of SCE on sg13g2_sdfbbp_1. All three now pass at the middles of the two new intervals, and the first and the last are back in `liberty/full/tt.lib`. The recovery of SET_B misses at 0.88968 ns, the middle of 0.51636 to 1.263 ns, which the 8-point axis makes its middle interval (16.68 ps against 3.08 ps). The unseen-point check had never tested that interval on the 7-point axis. The table stays out of the library, and it and the untested interval stand on `signoff/pending`.

## Statistical corners

`liberty/ci/` and `liberty/full/` hold `stat3_slow.lib` and `stat3_fast.lib` beside `tt.lib`. Every point of every table of the statistical set is simulated with each transistor shifted by three of its own sigma in its direction at that point, one ngspice session for each cell and corner, but in the full corner libraries only the 40 rebuilt tables (below) have a vector for each point: the other 94 take one vector a table, from the slopes at its reference point, and away from that point they can understate the n-sigma shift. The fast corner of the RESET_B pulse width of sg13g2_dfrbp_1 at 0.0186 ns, for one, lies 0.44 ps below nominal in `liberty/full/stat3_fast.lib` (main job at 0fc68a6), while three times its sigma in `tt.lib` there is 5.70 ps. The directions come from slopes taken at each table's 3 by 3 slope grid (both ends and the middle of each axis), interpolated between them, and measured between them where a sign is in doubt; a slope within the measured noise floor takes the positive direction and counts as zero in the linear prediction. Before a corner table is written it must order fast, nominal and slow at every point, its implied sigma at every slope-grid point must lie within 30 % of that point's linear prediction (or 0.2 ps), and a second simulation must agree with it at its last grid point and off the grid. `reports/corners.md` gives every table of the ci set at its reference point, `reports/corner_check.md` the second simulation, and `reports/noise_study.md` the noise of the slopes.

In CI the statistical set is CLK to Q of Q (both edges, delay and transition) and the rising and falling setup of D on sg13g2_dfrbp_1, which keeps CI within 60 minutes on 2 cores. In the clean-clone CI run at 4883319 both corner libraries hold all six tables: every one passes the ordering check, its implied sigma at all nine slope-grid points and its second simulation (24 points), and the register at each corner is timed on its rising and falling paths (`reports/paths.stat3_slow.md`, `reports/paths.stat3_fast.md`). The other 15 tables of sg13g2_dfrbp_1 are left out of the ci corner libraries and stand on `signoff/pending` as not built in CI, and the clock gate is not in the ci corner sample; the main job builds them. The hand-written deck of CLK to Q `cell_rise` agrees with the slow corner's run within 0.1 ps (`reports/corner_hand.md`).

The main job's build at 0fc68a6 built both corners of all six cells with the earlier method, one vector a table from the slopes at its reference point (12 sessions, 65,426 transients, 7.86 a search, 11,057 s on 8 cores while its first Monte Carlo parts shared the machine), with the same misses as the earlier build at 8cd6c5a. Over its 135 tables the ordering and implied-sigma checks record 59 misses of one corner or the other: 33 on transitions, most of them rising, 8 on pulse widths and 18 on other constraints and delays, and 2 tables miss their second simulation between grid points, the rising hold of D on both flip-flops with clear (7.98 and 7.80 ps against 3 ps on the slow corner), although their related-slew axis now carries 1.8852 ns as in the ci scope. `stat3_slow.lib` leaves out 31 tables and `stat3_fast.lib` 42 and the whole of sg13g2_dllrq_1, whose enable arc lost every table (`reports/full/corners.md`, `reports/full/corner_check.md`). The register behind the clock gate and the scan register, timed at each corner on their falling paths and their clock latency, agree with ngspice within 6.7 % (`reports/full/paths.gated.stat3_slow.md` and the three others, run again at 81da2f8 on the assembled libraries below).

The 36 tables whose greatest side state changed (the clear and preset arcs of every cell, CLK to Q of both scan flip-flops and CLK to GCLK) and the four CLK to Q tables of Q of sg13g2_dfrbp_1, whose vectors the timed registers at the corners need, 40 tables in all, went through every statistical stage again with the method of the ci scope: slopes on the slope grid (47,220 transients at 049fdee), both corners with a vector for each point (16,506 transients) and 50 Monte Carlo samples (24,500 transients), after a nominal stage of all six cells at e8d4a25 (28,058 transients). `bin/epcorner assemble` then wrote the full libraries at 81da2f8 from these tables and the committed sigma and corner tables of the 94 others, whose nominal tables print exactly as before (`reports/full/rebuilt/assembly.md`). 34 of the 40 tables hold at both corners, among them CLK to Q of sg13g2_dfrbp_1 and of sg13g2_sdfbbp_1 and the clear of the latch, which the earlier method left out; every table holds its second simulation (116 points, `reports/full/rebuilt/corner_check.md`). Six miss their implied sigma and go out with their partners, 8 tables of `stat3_slow.lib` and 10 of `stat3_fast.lib`: the clear and preset of sg13g2_dfrbp_2 at the fast corner, where the other clock level becomes the greatest state under the fast vector, and the falling transition of the clear of sg13g2_sdfrbpq_1 and three transitions of sg13g2_sdfbbp_1 at the largest slews or the least load, where the states lie within a few ps and trade places or respond far from additively. Each stands on `signoff/pending` with the run that shows its cause. `stat3_slow.lib` now leaves out 27 tables and `stat3_fast.lib` 52, among them the whole of sg13g2_dllrq_1 as before.

Input capacitance is the charge that a pin draws from the start of an edge to its 50 % crossing, which is the load that a driver's 50 % delay sees (`doc/method.md`). `reports/pin_caps.md` sets every input pin of the full library beside the kit's values. It is reported, not gated, and the project's values lie between 0.68 and 1.28 of the kit's.

The project's own checks of the ci library are in `reports/`: constraints at unseen slews (`constraints.md`), the timed registers (`paths.tt.md`, `paths.gated.tt.md`), the side state of each table (`side_states.md`), the time step (`step_study.md`), the delay grid (`grid_study.md`) and the cost (`cost.md`). The shift layer's checks are there too: the sigma of every transistor (`variation.md`), the single-device sweeps (`device_check.md`) and the layer at zero against the kit netlist (`zero_shift.md`). `sensitivities.md` gives, for every arc of sg13g2_dfrbp_1, the five transistors that move it most at one sigma, the linear sum and the root-sum-square, and the transistors that move a rise table and its fall table apart. `slope_check.md` holds one slope against a second simulation, and `search_check.md` the searches from the nominal answer against a coarse scan. `corners.md`, `corner_check.md`, `corner_hand.md`, `paths.stat3_slow.md` and `paths.stat3_fast.md` hold the statistical corners of sg13g2_dfrbp_1, their second simulation, the hand-written deck and the register timed at each corner, and `reports/full/` holds the same for the main job. The main job writes the full scope's constraint check, side states and the sensitivities of every cell into `reports/full/`, the timed scan register into `paths.scan.tt.md`, and the error against the kit's tables, with a histogram for each table kind, into `reference.md`. `clock_gate_holds.md` shows both holds of the clock gate at and short of their written values, `cap_check.md` the CLK capacitance against the delay-matched load, and `pin_caps.md` every input pin against the kit's. Each names the command and commit that made it.

## Monte Carlo

Each Monte Carlo sample draws every transistor's threshold shift from its own generator (PCG32 seeded from the cell name and sample index, on the stream of base seed 1), writes it to `build/reports/SCOPE/montecarlo/CELL/sample_INDEX.csv`, and runs one ngspice session that measures every table of the set on its sigma grid and at one point off that grid. The sigma grid is both ends and the middle of each axis, 3 by 3 on the delay and transition tables, and the constraint and pulse-width tables add 1.263 ns to both axes. `reports/montecarlo.md` gives, for every arc of the ci set at its reference point, the nominal value, the mean, the mean less nominal, the standard deviation beside the root-sum-square of slope times sigma from the sensitivities, the skewness and the excess kurtosis, the deviation at every point measured, the transients a search at each grid point, and histograms of CLK to Q `cell_rise` and the rising setup of D with the normal curve of the same mean and deviation. `reports/montecarlo_hand.md` holds sample 1 against the hand-written deck, and `reports/montecarlo_order.md` the samples drawn in two orders and run with 1 and 2 workers. `doc/method.md` names the generator, the normal transform and the estimators.

In the clean-clone CI run at 4883319 the 50 samples of the ci set (CLK to Q of Q and the rising and falling setup of D on sg13g2_dfrbp_1) took 10,465 transients (209 a sample, 5.86 a search) in 373 s on the cores that its two corner sessions left free. At every reference point the standard deviation lies within three standard errors of the root-sum-square of slope times sigma, now from slopes at two sigmas: 6.74 ps against 6.21 ps on CLK to Q `cell_rise`, 1.61 against 1.80 ps on its `rise_transition`, and 8.69 against 9.43 ps on the rising setup of D. The stage misses its target of 5 transients a search, which stands on `signoff/pending` as `figure:montecarlo-search-cost`.

The main job ran 50 samples of every arc of the six cells, 135 tables, in three parts on the files of its nominal, sensitivity and corner stages at 0fc68a6: the two flip-flops with clear, the latch and the clock gate at cd16355 (200 sessions, 201,194 transients, 6.93 a search, 15,148 s), sg13g2_sdfrbpq_1 at 4c404bb (50 sessions, 108,014 transients, 6.13 a search, 14,970 s) and sg13g2_sdfbbp_1 at 4c404bb (50 sessions, 135,006 transients, 6.48 a search, 11,518 s), on this 8-core machine while other runs shared it. `bin/epcorner montecarlo --scope full --from statistics` then took the statistics of all six from those sample results at 50ddec6. The sensitivities file of the full scope that it reads was put together from the six cells' own files of the same build. At 134 of the 135 reference points the deviation lies within three standard errors of the root-sum-square; the falling pulse width of CLK on sg13g2_sdfrbpq_1 does not (4.15 ps against 5.58 ps) and stands on `signoff/pending` as `arc:sg13g2_sdfrbpq_1/CLK|CLK|min_pulse_width|fall_constraint@montecarlo` (`reports/full/montecarlo.md`). The rebuild of the 40 tables above drew the same 50 samples again for those tables at 049fdee (300 sessions, 24,500 transients). At 39 of their 40 reference points the deviation lies within three standard errors of the root-sum-square; the falling clear of Q on sg13g2_dfrbp_1 does not (4.375 ps against 5.744 ps) and has no sigma table (`reports/full/rebuilt/montecarlo.md`).

## LVF sigma tables

The nominal library carries the Monte Carlo sigma of every table whose samples passed their checks, as `ocv_sigma_cell_rise`, `ocv_sigma_cell_fall`, `ocv_sigma_rise_transition`, `ocv_sigma_fall_transition`, `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` groups with `sigma_type : early_and_late`, each in the timing group of its nominal table and on its own template (`SIGMA_DELAY_3x3`, `SIGMA_CONSTRAINT_4x4`). OpenSTA applies the cell and transition groups when you set `sta::set_pocv_mode normal` before the first timing command, at the quantile of `sta::set_pocv_quantile` (3 unless you set it). OpenSTA 3.1 reads the constraint groups but does not apply them, so a setup or hold time in its reports is the nominal one in either mode. The sigma tables hold the spread from threshold mismatch alone: each sample shifts only the threshold of each transistor, and leaves out the kit's other mismatch parameters (its ngspice mismatch model of the low-voltage MOS also varies each transistor's mobility factor, width and length), so the tables understate the cells' whole local variation.

`bin/epcorner lvf-check` holds every sigma table three ways, in CI on the ci library and in the main job on the full one. Every table is held at the centre of its sigma grid's upper interval, which the same samples measured, within 5 % or 2 ps. Every written value is read back and compared with the deviation recomputed from the samples' values file, to the printed precision. OpenSTA times `sta/shift.v`, and in the main job also `sta/lvf_registers.v` with one register of each flip-flop and of the latch, with an ideal clock in scalar mode, where each clock to Q delay must equal the nominal table, and in normal mode at quantile 3, where it must equal the nominal table plus 3 times the sigma table. In the clean-clone CI run at 580e925 the CLK to Q tables come within 1.39 ps of their samples at 1.4184 ns and 0.1695 pF, the rising and falling setup of D within 0.92 and 0.72 ps at 1.8852 ns on both axes, every value reads back within half a printed unit, and OpenSTA's eight CLK to Q arcs agree with the tables within 2e-6 ns in both modes (`reports/lvf.md`). On the 3 by 3 grid of the first Monte Carlo release the constraint tables overstated their samples at 1.263 ns by 2.50 to 3.40 ps, which is why that point joined their grid (the method's LVF section, finding R13 of the design review). A table that misses off its grid is left out of the library and stands on `signoff/pending` as `arc:CELL/KEY@lvf`.

In the main job the sigma tables of 94 tables come from the samples run at cd16355 and 4c404bb, written at 50ddec6 and checked at b0ae1d6 (`reports/full/lvf.md`), and those of the 40 rebuilt tables from their samples at 049fdee, checked by `bin/epcorner lvf-check` at 4d42009 on the build before the assembly (`reports/full/rebuilt/lvf.md`). `liberty/full/tt.lib` carries 127 sigma tables of its 134 tables; the recovery of SET_B on sg13g2_sdfbbp_1 stays out of it with its nominal table. The passing delay and slew tables come within 2.00 ps of their samples off the grid and the passing constraint and pulse-width tables within 1.09 ps. Four delay tables miss by +2.08 to +2.53 ps at 1.4184 ns and 0.1695 pF, all of them above the samples there: the falling clear of Q on sg13g2_sdfbbp_1 and on the latch, Q_N by SET_B on sg13g2_sdfbbp_1, and GATE_N to Q rising on the latch. The recovery of RESET_B on sg13g2_sdfrbpq_1 misses by +7.36 ps at 1.8852 ns. The falling pulse width of CLK on sg13g2_sdfrbpq_1 and the falling clear of Q on sg13g2_dfrbp_1 missed their sample check and have no sigma table. Each stands on `signoff/pending` with its error, and finding V4 of the design review gives the grid points that the delay tables need. OpenSTA's 18 clock to Q arcs of the four flip-flops and the latch agree with the assembled library in both modes, within the rounding of OpenSTA's report (`reports/full/rebuilt/assembly.md`). OpenSTA finds no path through the clock gate's CLK to GCLK arc with an ideal clock, so that arc is not timed in either mode; it stands on `signoff/pending` as `case:lvf-sta-clock-gate`.

## Where to read on

The method and the file layout are described in `doc/method.md`. Its numbers are set in `spec/criteria.tcl`, and the mismatch components in `spec/variation.tcl`. The findings of the design review and the tests that cover them are in `doc/design_review.rst`. Measured costs are in `reports/cost.md`.
