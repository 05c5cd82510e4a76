Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. A second set of cases came later from a reading of the plan and the specification, a third (L) from the first runs of the latch and the clock gate, a fourth (V) from building the LVF sigma tables, and a fifth from the review of the corner method (R19 to R24, R21 being the main job's resume), with the three causes (C) that runs on this machine had shown for its corner misses. Each finding is kept here with the fix and the test or run that covers it. Findings whose part is not built yet name the stage that will cover them, and their part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A removal check on sg13g2_dfrbp_1 keeps Q at 0, so a pushout rule has no reference delay and the point fails.
     - high
     - Rule S (the output switches, at most 10 % over the reference) and rule K (the output stays within 10 % of the supply of its old level). Each constraint names its rule in ``spec/cells.tcl``.
     - ``tests/sim.test``: recovery (rule S) and removal (rule K) of sg13g2_dfrbp_1 each pass at the found value and fail one step of twice the resolution short of it. ``tests/latch.test``: the hold of D on sg13g2_dllrq_1 under rule K passes at its answer, where Q moves 111.1 and 118.1 mV against the 120 mV band, and fails one resolution step short, at 134.1 and 127.0 mV.
   * - R2
     - The clock gate's hold passes a cut GCLK pulse.
     - high
     - Rule S on the GCLK falling edge for the disabling edge, with the high window of C1, and rule K for the enabling edge.
     - ``bin/epcorner gate-holds`` (``reports/clock_gate_holds.md``) runs both holds of GATE at the middle point. At 30 % short of the written value the enabling edge lets a whole GCLK pulse through and the disabling edge leaves no pulse (0.023 V); 1 ps short, the enabling edge passes a whole pulse and the disabling edge's rise ends too late. At the written values GCLK stays low (0.001 V) and reaches the supply without a sag. ``tests/gate.test`` judges GCLK traces in ngspice: a dip of 9.8 % of the supply passes, 10.2 % fails, and a pulse cut before CLK falls fails.
   * - R3
     - ``reset`` inside the control loop discards every ``alter``, so all points repeat the deck's own load.
     - high
     - Loads, edges and separations are set with ``alter`` alone. Each measurement ends with ``destroy all``.
     - ``tests/deck.test`` (no template holds ``reset``) and ``tests/sim.test`` (two points of one session at different loads and edges differ more than fivefold, and the first point repeats to 0.01 ps).
   * - R4
     - The kit's 4 by 4 constraint grid misses 5 % or 3 ps between points in its first interval.
     - high
     - Constraint and pulse-width axes gain 0.0966, 0.174 and 0.3294 ns.
     - ``bin/epcorner check-constraints`` in CI, at the middle of the first interval on each axis, a middle interval and the last interval of every constraint table.
   * - R5
     - CI and the full run cost more than the plan said.
     - high
     - Costs are counted in transients and measured per transient.
     - ``reports/cost.md``.
   * - R6
     - The scan shift register cannot be mapped or linked in CI.
     - high
     - Plain flip-flops are inferred and mapped onto sg13g2_dfrbp_1. The scan flip-flops and the clock gate are instantiated by name.
     - The plain register and the register behind the clock gate (``sta/gated_shift.v``) are mapped and timed in CI by ``bin/epcorner paths`` on the ci library. The scan register (``sta/scan_shift.v``) is mapped and timed by the main job on the full library, and a miss stops it before anything is published. ``tests/paths.test`` plants an unmapped cell in each design.
   * - R7
     - CI builds fewer cells than the committed libraries hold, so ``[[rebuilt]]`` can never match.
     - high
     - Two scopes, ci and full, each with its own libraries and sign-off configuration.
     - ``[[rebuilt]]`` in ``signoff/epcorner.toml`` in CI, and the full sign-off report committed beside ``liberty/full/``.
   * - R8
     - No check reads the sigma tables back, so swapped or mis-scaled tables pass.
     - high
     - Every sigma value is read back from the written library through ``libparse.tcl`` and compared with the standard deviation recomputed from the samples' values file, to the printed precision (5e-6 ns), with the table's timing group, axes and ``sigma_type``. The check names each LVF group by Liberty's rule (``ocv_sigma_`` and the table's name), not through the writer's list.
     - ``bin/epcorner lvf-check`` in CI (``reports/lvf.md``). ``tests/lvf.test``: rise and fall swapped with either one the larger, a table in ps, a table in the clear timing group, a missing table, a row too few, a non-numeric value, a missing ``sigma_type``, a value 0.49 and 0.51 of a printed unit off, a left-out table written. The ``lvf_swap`` fault of ``signoff/epcorner.toml`` swaps the writer's groups of ``cell_rise`` and ``cell_fall``.
   * - R9
     - A 200-sample order statistic biases the percentile report towards "the corner overstates".
     - medium
     - Cornish-Fisher percentiles from the sample moments with a confidence interval.
     - Not covered yet: built with the percentile report.
   * - R10
     - One vector cannot worsen a delay and its transition together.
     - medium
     - An arc is one Liberty table with its own signs and vectors.
     - ``tests/corners.test`` (partners-1), and every table keeps its own greatest side state at each point (``tests/tables.test``, assemble-1).
   * - C1
     - A GATE edge slightly too early lets the clock gate cut GCLK while CLK is high, and rule S still passes because GCLK ends low.
     - high
     - For the disabling-edge hold, GCLK must also stay within 10 % of the supply of its high level from the end of its rise until CLK falls, with the pushout limit on its rising edge. The end of the rise is where GCLK reaches the supply less half the band, and it may come at most 10 % later after CLK starts to rise than at the reference separation. Without that limit the written hold let GCLK rise to 0.955 V, sag to 0.719 V and only then reach the supply.
     - ``tests/gate.test``: GCLK traces judged in ngspice, a dip just inside and just outside the band, a cut pulse, and a rise that ends 9 % and 11 % of the reference rise late. ``reports/clock_gate_holds.md``.
   * - C2
     - Constraints have no side-state rule, so a constraint table can be searched in its easier state.
     - high
     - Every legal side state of a constraint table is searched at the table's middle point and the largest value is kept, as for delays. The choice is written to the plan file.
     - ``tests/plan.test`` and ``tests/tables.test`` (both orders of unequal values). On sg13g2_dfrbp_1 the pulse widths of CLK and RESET_B have more than one state, and so do the setup and hold of SCE on the scan flip-flops. Since L1, such tables are searched in every state at every point.
   * - C3
     - The middle and four corners of a sigma table cannot fill a 3 by 3 Liberty table, and all nine points break the CI budget at 100 samples.
     - high
     - Simulate all nine points and size the sample count from the measured cost.
     - Not built yet: listed on ``signoff/pending`` with Monte Carlo.
   * - C4
     - The kit's device lines pass ``m=1`` to its transistor subcircuit. A shift layer that copied them would write ``m=`` on a subcircuit instance of its own, which ngspice can drop, and a device with ``m=2`` would get one shift for two transistors.
     - medium
     - The layer leaves off ``m=1``, the kit subcircuit's default, and stops on any other ``m``, so such a device must be repeated.
     - ``tests/variation.test`` (no device line with ``m=``, and ``m=2`` stops the rewrite) and ``bin/epcorner zero-check`` (the layer at zero equals the kit netlist within 0.1 ps).
   * - C5
     - The kit's total mismatch coefficient is a bare number (0.0039 for NMOS). Read as mV um instead of V um, or under a model that divides by the gate area in other units, every sigma would be off by a factor of 1000 or more, and the 1 % comparison with the spec would still pass if both sides were read the same way.
     - medium
     - The reader confirms that the kit's model divides the coefficient by ``sqrt(m*l*w*1e12)``, the square root of the gate area in um squared, before it takes the value in V um.
     - ``tests/variation.test`` (the kit's totals read as 3.9 and 2.2 mV um, and a model with another area unit is refused).
   * - R11
     - sg13g2_sdfrbpq_1 in the ci sample would take about 42 minutes of CI for its nominal session alone, and ``tests/run`` ran every stage with one worker.
     - high
     - The ci scope holds sg13g2_dfrbp_1 and sg13g2_slgcp_1 at nominal. The scan register is timed by the main job. Every stage runs with one worker a core, in CI too, and the own checks run side by side.
     - ``tests/run`` prints every stage's transients and its estimate on 2 cores; ``reports/cost.md`` keeps the CI wall time of the run it names.
   * - L1
     - The latch's GATE_N pulse width was searched in the state chosen at the table's middle point. Its two states cross over the table: at the first slew capturing 1 needs 104.07 ps against 87.04 ps, at the other six capturing 0 needs up to 588.68 ps against 475.44 ps. signoff found the written 87.05 ps too narrow at 18.6 ps.
     - high
     - A constraint or pulse-width table with more than one legal state is searched in every state at every point and keeps the greatest at each. The unseen-point check takes the greatest of the same states.
     - ``tests/latch.test`` (the two states cross, and the plan searches both), ``tests/tables.test`` and ``tests/checks.test`` (the greater of two states in both orders, and a failed state fails the point), and signoff's arcs item on sg13g2_dllrq_1.
   * - L2
     - A combinational timing group carries no ``timing_type``, and the reader keyed it by an empty type, so the grid study found no table of D to Q or CLK to GCLK and passed without simulating them.
     - medium
     - The reader takes a missing ``timing_type`` as ``combinational``, Liberty's default, and the grid study fails on a delay table that the library does not hold.
     - ``tests/liberty.test`` (read-3).
   * - L3
     - The low CLK pulse of sg13g2_slgcp_1 bends inside the first pulse-width interval, where the pulse turns into a triangle, and linear interpolation missed a direct run at the centre of that interval by 7.53 ps against 5.71 ps.
     - medium
     - ``added_pulse_slews`` in ``spec/criteria.tcl`` adds 0.0576 ns to the pulse-width axis.
     - ``bin/epcorner check-constraints`` in CI (``reports/constraints.md``).
   * - L4
     - The recovery of RESET_B on sg13g2_sdfrbpq_1, and the recovery of SET_B and the falling setup of SCE on sg13g2_sdfbbp_1, bend inside the last interval of the constraint axis (1.263 to 2.5074 ns). At its centre the written tables of the main job at a65126f are 30.27, 22.18 and 12.13 ps above a direct search, against bounds of 19.58, 11.50 and 11.46 ps (30.16, 26.31 and 12.34 ps with the earlier search).
     - medium
     - The three tables gain 1.8852 ns on both axes (``added_slews`` in ``spec/cells.tcl``), under a template of their own, and the unseen-point check tests the middle of each new interval. In the main job at 8c36017 all three pass there (the worst, the recovery of SET_B at 1.5741 ns, 8.27 ps against 8.43 ps). The 8-point axis moves the middle interval of the check to 0.51636 to 1.263 ns, never tested before, where the recovery of SET_B misses by 16.68 ps against 3.08 ps. It stays out of the library on ``signoff/pending``, with a ``case:`` row for the interval that the 7-point axis leaves untested.
     - ``reports/full/constraints.md``, ``tests/checks.test`` (unseen-3, 4), ``tests/plan.test`` (axis-1 to 3), ``tests/spec.test`` (spec-cells-added-1, 2) and ``tests/stages.test`` (a table a check found wrong is left out and listed).
   * - L5
     - OpenSTA's clock latency through sg13g2_slgcp_1 into the four flip-flops of ``sta/gated_shift.v`` is 11.45 % above ngspice, because a flop's CLK pin capacitance (charge over the whole swing) is more than the load the gate's 50 % delay sees. The clock-to-capture delays agree within 1.04 %, since the slower tail of the real edge lengthens CLK to Q by about as much.
     - medium
     - Input capacitance is the charge to the 50 % crossing over half the swing (R15), and the latency is a gated row of the gated-register check, within the same 10 %. In the ci run at 8c36017 the latency is 114.6 ps early and 120.2 ps late in OpenSTA against 114.8 ps in ngspice (-0.14 % and +4.74 %). The clock-to-capture delays moved from within 1.04 % to -3.4 % (setup) and -6.3 % (hold), because the slower tail of the real GCLK edge no longer has a larger latency to offset it, and the hold takes the least capacitance of the ranges.
     - ``bin/epcorner paths --design gated`` in CI (``reports/paths.gated.tt.md``), ``tests/paths.test`` (report-1).
   * - R15
     - A capacitance taken over the whole swing or between the slew thresholds overstates the load that a driver's 50 % delay sees: on the CLK pin of sg13g2_dfrbp_1 the whole swing gives 3.75 fF and the 20 % to 80 % window 3.18 and 3.06 fF, against 2.70 and 2.61 fF of linear load that give sg13g2_slgcp_1 the same 50 % delay. The rise and fall values came out equal within 0.1 % while the kit's differ by up to 30 %.
     - high
     - The charge from the start of the edge to its 50 % crossing over half the swing, rise and fall apart, in every legal side state and at every slew of the delay axis. ``rise_capacitance`` and ``fall_capacitance`` are the greatest over the states at 0.0966 ns, the ranges span every state and slew, and ``capacitance`` is their mean. signoff's item for the CLK pin of sg13g2_dfrbp_1 fails its factor of 1.35 against the charge over the swing (2.71 against 3.747 fF) and stands on ``signoff/pending`` as a ``tool:`` row.
     - ``bin/epcorner cap-check`` in CI: at the slew that the gate gives four flip-flops (70.8 ps rising, 47.5 ps falling) the measured capacitance is 2.728 and 2.613 fF against a delay-matched 2.713 and 2.613 fF (+0.58 % and -0.01 % against 3 %), where the whole swing gives +38 % and +43 %. ``tests/capacitance.test`` (a logged transient integrated by hand within 0.1 %), ``tests/tables.test`` (capacitance-1 to 7: a hand calculation, greatest and least in both orders, a missing, garbled or swapped record), ``tests/capcheck.test``, and the gated latency above.
   * - P1
     - signoff's run of the full library noted an arc that the library left out: the release of RESET_B on sg13g2_dllrq_1, which lets Q rise with GATE_N low and D high. The kit ships it as a ``preset`` group, and ``signoff/pending`` did not name it.
     - medium
     - A ``preset`` arc of Q on RESET_B, positive unate, on the delay grid, measured with the clear asserted from the start and released by the table's ramp.
     - The main job's sign-off of ``liberty/full/tt.lib`` (``liberty/full/signoff.txt``), ``tests/latch.test`` (latch-times-3 worked by hand, latch-liberty-3 and 5).
   * - P2
     - The kit's sg13g2_sdfbbp_1 has a non-sequential setup and hold between SET_B and RESET_B (``non_seq_setup_rising``, ``non_seq_hold_rising``), which the library lacked and ``signoff/pending`` did not name.
     - low
     - Not built yet. Each stands on ``signoff/pending`` as a ``part:`` row, to be built with the Liberty conventions of step 5.
     - ``bin/epcorner pending`` prints both rows in CI.
   * - P3
     - ``spec/criteria.tcl`` could set any temperature, outside the range of the kit's models and of the request.
     - low
     - The spec reader refuses a temperature outside -40 to 125 C by name.
     - ``tests/spec.test`` (spec-criteria-9 to 12: both limits read, -40.1 and 125.1 fail, a word fails).
   * - P4
     - Six one-operator changes in the deck times survived the unit tests: the end of a clock-gate constraint window, the start of the GCLK high window, the stop time of a latch deck, the gate edge of the latch's open pulse, the clock waveform of the transistor-level path deck and the x range of the error histograms.
     - medium
     - A test for each that checks the planned times against a hand calculation.
     - ``tests/gate.test`` (gate-times-1, 2), ``tests/latch.test`` (latch-times-1, 2), ``tests/paths.test`` (stimulus-6), ``tests/reference.test`` (plot-1). Each fails in a copy with its change applied and passes on the unchanged code.
   * - R12
     - A search from the nominal answer costs 8 to 12 transients, not 5: a rule-S search measures its own reference, brackets by a coarse scan and closes close to bisection.
     - high
     - One rule-S reference for each table, side state and ramp of the edge the delay is timed from. Every search starts from its best prediction with a margin from ``spec/criteria.tcl`` and doubles a side's distance until it holds: the plane through three neighbours in the nominal run, the nominal answer at the same point in a variant. Regula falsi with the Illinois halving closes the bracket, with a bisection step at an end without a measure.
     - Each stage's printed average transients a search (``reports/cost.md``). ``bin/epcorner search-check`` in CI (one setup and one hold point from the nominal answer against a coarse scan, within the resolution), ``tests/search.test`` (an answer outside a 0.01 ps first bracket found after nine doublings, within the resolution of a coarse scan), ``tests/plan.test`` and ``tests/deck.test`` (predictions and their terms).
   * - R14
     - A job list written at the plan stage holds lines whose inputs do not exist yet.
     - medium
     - Each stage writes its own list for each cell once the files it reads exist: ``build/jobs/SCOPE/nominal.txt``, then ``build/jobs/SCOPE/sensitivities.CELL.txt`` when that cell's nominal results file is written, and ``corners.CELL.txt`` and ``montecarlo.CELL.txt`` when that cell's own sensitivity table ``sensitivities.CELL.csv`` is written as its last sensitivity session ends. Each stage's sessions then join the same pool.
     - ``tests/sensitivity_stage.test`` (the list of 68 sessions is written after the nominal results, ``bin/epcorner jobs`` prints the lists in stage order with the file each waits for and fails on a list without its input, one and two workers write the same table byte for byte, and a follower is called once, as the last sensitivity session ends, with the cell's rows and their file) and ``tests/pool.test`` (a job that ends lets new jobs start).
   * - S1
     - Sharing the rule-S reference across constrained slews moved the hold of D on sg13g2_dfrbp_1 by up to 1.3 ps at the slowest D slews. The reference measured at the first D slew is 0.13 ps longer than at 2.5074 ns (178.94 against 178.81 ps), and at slow D slews the delay near the hold changes so slowly with the separation that this 0.013 ps change of the limit moves the answer 100 times as far.
     - low
     - Kept: the reference does not depend on the constrained slew beyond the 0.16 ps that the step study gives, and the moved values lie well within the constraint bounds.
     - signoff's constraint checks and ``bin/epcorner check-constraints`` on the recommitted ci library.
   * - S2
     - Rule K's measure saturates on both sides of its answer: the flop either keeps its level or flips to the other rail, and the peak departure reads 0.119 V below or 1.08 V above the band. Regula falsi on it took 8 to 17 closing steps on the removal of RESET_B.
     - medium
     - An end whose output crossed half the supply has no measure and takes a bisection step, as a rule-S end that did not switch.
     - The nominal stage's printed average: the removal table of sg13g2_dfrbp_1 fell from 15.6 to 8.7 transients a search in a run of its constraint tables.
   * - S3
     - A search of a single point, as in the latch and clock-gate tests, was rendered with predictions from neighbouring points that its session never searched, and ngspice stopped on the missing vectors.
     - medium
     - A prediction is rendered only from points that the session searches.
     - ``tests/deck.test`` (predict-1) and ``tests/latch.test`` (single-point searches of the latch).
   * - K1
     - On sg13g2_dfrbp_1 the rising transitions of the CLK arc follow no single vector. At the least load the slow vector of Q's rise_transition, taken from the slopes at the reference point, gives 0.45 to 0.66 ps less than nominal, and at the reference point the implied sigma of Q and Q_N is 0.42 to 0.51 of the linear sum, below the output pull-up's own slope times sigma. A transition run with its delay's vector instead still came out 0.53 ps below nominal at 2.5074 ns and the least load.
     - medium
     - Kept as a miss: the table is left out of the corner and stands on ``signoff/pending`` with its error. Its delay partner goes with it, because OpenSTA warns on a timing group that holds one without the other, and the timed-path check names the paths that edge would launch instead of timing them.
     - The ordering and implied-sigma checks of the corner stage (``reports/corners.md``), ``tests/corners.test`` (partners-1) and ``tests/paths.test`` (expect-3b).
   * - K2
     - At the slow corner the rising hold of D on sg13g2_dfrbp_1 lies near zero, where the 3 ps floor is its bound, and the interpolation across 1.263 to 2.5074 ns missed a direct run at 1.8852 and 0.42288 ns by 4.62 ps against 3.29 ps.
     - medium
     - 1.8852 ns splits the last interval of that table's axis on both flip-flops with clear, as on the scan flip-flops.
     - ``bin/epcorner corner-check`` in CI (``reports/corner_check.md``).
   * - K3
     - The timed-path check read the SDC with its own reader, which refused any command it did not know. It now takes the clocks, units, input transitions and delays and output loads from OpenSTA's own report, so an SDC command that OpenSTA applies and the deck does not model (such as ``set_max_delay``) is no longer refused.
     - low
     - None yet: the designs in ``sta/`` use only the commands the deck models.
     - Not covered.
   * - R13
     - No sigma value is checked at a point the fit did not see: CI simulates sigma only on the 3 by 3 grid, and bilinear interpolation of the setup sigma of sg13g2_dfrbp_1 across 0.3294 to 2.5074 ns was estimated to overstate it by about 14 %. Measured on the 3 by 3 grid of the ci build at 0fc68a6, the four constraint tables of D overstate the samples at 1.263 ns on both axes by 2.50 to 3.40 ps (9 to 12 %) against 2 ps, while the four CLK to Q tables come within 1.5 ps.
     - high
     - The constraint and pulse-width sigma grids gain 1.263 ns on both axes (``sigma_constraint_slews``), so the shared constraint grid is 4 by 4. Every table is held at the centre of its sigma grid's upper interval on each axis (1.8852 ns on the constraint tables, 1.4184 ns and 0.1695 pF on the delays), measured with the same samples, within 5 % or 2 ps. A table that misses is left out and listed.
     - ``bin/epcorner lvf-check`` in CI (``reports/lvf.md``): on the ci build at 0fc68a6 with the samples run again at 90295f7, the rising and falling setup of D come within +0.92 and +0.72 ps of the samples at 1.8852 ns, and the CLK to Q tables within +1.39 ps. ``tests/lvf.test`` (unseen-1 to unseen-3) and ``tests/montecarlo.test`` (grid-1 to grid-7).
   * - R16
     - Slopes from the reference point do not predict a search at the slow ends of a table: the rising setup of D moves about 42 ps a sample sigma at 2.5074 ns on both axes where the reference slopes predict 5.5 ps.
     - medium
     - A sample's table is searched from its reference point outward. Each later point starts from the nominal answer moved by the sample's own deviation carried from the points already found: bilinear inside four done points, the plane through the reference lines at a point off both, a line through two done points of its row or column in proportion to the slew step, else the nearest done neighbour.
     - The stage's printed transients a search at each sigma grid point (``reports/montecarlo.md``), ``tests/montecarlo.test`` (predict-1 to predict-4, session-1 and session-2), and ``figure:montecarlo-search-cost`` on ``signoff/pending`` while the stage stays above 5.
   * - R17
     - An arc's sigma is not its increment in an OpenSTA report once an earlier arc of the path carries sigma.
     - medium
     - The OpenSTA check runs ``sta/shift.v``, and in the main job also ``sta/lvf_registers.v`` with one register of each flip-flop and of the latch, with an ideal clock, so CLK to Q is the first arc of each path that carries sigma, with the mode and quantile set in ``sta/lvf.tcl`` before the library is read. Each CLK to Q delay is held to the nominal table in ``scalar`` mode and to the nominal table plus 3 times the sigma table in ``normal`` mode, interpolated by ``interp.tcl``, within the report's printed precision.
     - ``bin/epcorner lvf-check`` in CI (``reports/lvf.md``), and in the main job on the full library (``reports/full/lvf.md``: 18 arcs of the four flip-flops and the latch at b0ae1d6, each within 2e-6 ns in both modes). ``tests/lvf.test``: a delay just past the tolerance on either side, swapped rise and fall sigma with either one the larger, a report cut short, of another mode, with a garbled or missing Q line or a Q line on the other edge, and OpenSTA on the committed ci library in both modes, and on a copy whose rise sigma is marked ``early``, which OpenSTA leaves out of a late path.
   * - R18
     - The budgets left out the validation run and part of each sample: a ci sample is about 250 transients, not 220.
     - medium
     - The Monte Carlo stage prints its sessions, transients, transients a search, wall time and 2-core estimate, and CI prints every stage line. A cell's samples join the pool as soon as its own sensitivities exist, beside its corner sessions, so in CI they run while the two corner sessions run.
     - The stage lines of CI and ``reports/cost.md``: 255 transients a sample of sg13g2_dfrbp_1 and about 5,560 a sample of the six cells of the main job.
   * - M1
     - A deviation carried along a line from the fast end through the reference point misses the slow end of a constraint table by 10 to 20 ps, because the deviation grows faster than linearly in the slew; at the far corner point the same line missed by 15.7 ps where the plane through the two reference lines missed by 0.6 ps (rising setup of D, sample 1).
     - medium
     - A point off both reference lines takes the plane first. The margin is 0.15 of the carried move, at least 0.5 ps, from ``spec/criteria.tcl``. Before this the first two samples took 6.60 transients a search (line first, margin 0.25 of the move and at least 1 ps); after it the first four took 5.81, and all 50 take 6.13 (runs of ``bin/epcorner montecarlo --scope ci`` on the files of the ci build at 0ac6416).
     - ``tests/montecarlo.test`` (predict-3) and the stage's printed figures.
   * - M2
     - Tcl's ``rand()`` is one stream for the interpreter, so a sample drawn with it would depend on what was drawn before it and on the order in which samples are planned.
     - high
     - Every sample has its own PCG32 generator, seeded from the FNV-1a hash of the cell name and sample index on the stream of the base seed.
     - ``tests/montecarlo.test`` (generator-1 to generator-5, sample-1 and sample-2) and ``bin/epcorner montecarlo-order`` in CI (the first three samples drawn in two orders, and run with 1 and 2 workers, byte for byte).
   * - V1
     - A read-back that names each LVF group through the writer's own list reads a group that the list puts in the wrong place back from that same place, so a writer that swaps ``ocv_sigma_cell_rise`` and ``ocv_sigma_cell_fall`` passes it.
     - high
     - The checks name the group by Liberty's rule, ``ocv_sigma_`` and the table's own name.
     - The ``lvf_swap`` fault in ``signoff/epcorner.toml``, caught by ``bin/epcorner lvf-check`` after ``bin/epcorner montecarlo --from statistics`` writes the library again with the planted writer.
   * - V2
     - The centre of the upper sigma interval of a 4 by 4 constraint grid, 1.8852 ns, is no point of the nominal 7-point axis, so no nominal answer starts a sample's search there.
     - medium
     - The point off the grid is measured with its own transients and searches, in every side state of its table, and a search there starts from the nominal table interpolated at it, moved by the sample's deviations at the four sigma-grid points around it, interpolated bilinearly.
     - ``tests/montecarlo.test`` (off-1, predict-1, predict-5, session-2) and the stage's transients a search off the grid (7.06 in the run of ``bin/epcorner montecarlo --scope ci`` at 90295f7 on the ci build at 0fc68a6).
   * - V3
     - An ideal clock without a transition reaches the CLK pins at 0 ns, below the first slew of every table, so the OpenSTA check would hold OpenSTA's extrapolation instead of its interpolation.
     - low
     - ``sta/shift.sdc`` sets a 0.05 ns clock transition, inside the first interval of the delay and sigma tables.
     - ``reports/lvf.md`` gives the clock slew of every arc.
   * - V4
     - In the main job the delay sigma grid (three slews by three loads) misses at its unseen point on six of the 62 delay and slew tables of the six cells, all by overstating the samples: the falling clear of Q on sg13g2_dfrbp_1, sg13g2_sdfrbpq_1, sg13g2_sdfbbp_1 and sg13g2_dllrq_1, the falling clear of Q_N by SET_B on sg13g2_sdfbbp_1 and the rising GATE_N to Q of sg13g2_dllrq_1, by +2.08 to +3.15 ps against 2 ps at 1.4184 ns and 0.1695 pF. The recovery of RESET_B on sg13g2_sdfrbpq_1 misses by +7.36 ps at 1.8852 ns, where the other 71 constraint and pulse-width tables come within 1.09 ps. Of the 56 delay and slew tables that pass, the closest comes within +1.996 ps. The ci set passes (CLK to Q within +1.39 ps).
     - medium
     - Each table that misses is left out of the sigma tables of ``liberty/full/tt.lib`` and stands on ``signoff/pending`` with its error. The delay class's grid gains a slew point inside 0.3294 to 2.5074 ns, and the recovery table a point inside 1.263 to 2.5074 ns, with the next main-job run of the Monte Carlo stage; every sample session measures all of a cell's points at once, so a point costs a run of the whole stage: its three parts in the main job took 444,214 transients and 41,636 s of wall time on this 8-core machine, shared with other runs (stage lines of ``bin/epcorner montecarlo --scope full``).
     - ``reports/full/lvf.md`` (main job: samples at cd16355 and 4c404bb on the stages at 0fc68a6, tables written at 50ddec6); ``signoff/pending`` rows ``arc:...@lvf``.
   * - V5
     - ``bin/epcorner run --scope full --from write --publish 1`` with ``--build`` naming a folder outside the checkout ran every check and then signed off nothing: the sign-off configurations name the libraries under ``build/`` of the checkout, so every signoff item failed on a missing file.
     - medium
     - ``bin/epcorner run`` refuses ``--publish 1`` with any other build folder before it starts, and names the way out (link ``build`` to it, or ``--publish 0``). The main job's publication at c79187f ran with ``build`` linked to its build folder, so signoff's report named the build by its absolute path; the one at b0ae1d6 ran with the build folder moved into the checkout.
     - ``tests/cli.test`` (cli-6).
   * - V6
     - OpenSTA 3.1 finds no path from the clock gate's CLK pin through GCLK with an ideal clock ('No paths found'), so the sigma of CLK to GCLK of sg13g2_slgcp_1 cannot be held in OpenSTA by the check's design.
     - medium
     - The check times the four flip-flops and the latch; the gate's sigma tables are held by the read-back and the point off the grid, and the arc stands on ``signoff/pending`` as ``case:lvf-sta-clock-gate``.
     - Tried on the main job's library at 57e9ed8 with the latch and the gate in one design; ``reports/full/lvf.md`` lists the arcs that are timed.
   * - V7
     - In the main job the falling pulse width of CLK on sg13g2_sdfrbpq_1 has a sample deviation of 4.15 ps at its reference point against a root-sum-square of 5.58 ps from the sensitivities, -1.43 ps against 3 standard errors (1.26 ps); the other 134 tables of the six cells agree.
     - medium
     - The table gets no sigma table and stands on ``signoff/pending`` as ``arc:sg13g2_sdfrbpq_1/CLK|CLK|min_pulse_width|fall_constraint@montecarlo``. Whether the linear sensitivities or the samples are off for this pulse width is not looked into yet.
     - ``reports/full/montecarlo.md`` (main job, samples at 4c404bb, statistics at 50ddec6).
   * - R19
     - On the rising transition of CLK to Q of sg13g2_dfrbp_1 one vector a table, taken from the slopes at the reference point, moved the edge 0.57 ps the wrong way at the table's first point, and a dozen slopes of simulation noise added about 2 ps to a linear sum of 3.9 ps, so the implied-sigma check left correct corner tables out.
     - high
     - Slopes on each table's 3 by 3 slope grid, between them where a sign is in doubt, and interpolated elsewhere; a vector for each table point; the noise of a slope measured from noise transistors at two maximum steps and kept out of the signs and the linear sum; a shift of two sigmas, which holds the noise within 0.1 ps.
     - ``tests/slopes.test`` (between-1 to between-5, noise-1 to noise-4), ``tests/corners.test`` (vector-5, session-8), ``reports/noise_study.md`` and ``reports/corners.md`` of the clean-clone CI run at 4883319, where both ci corner libraries hold all six tables of the ci set.
   * - R20
     - CI ran the statistical stages on all 21 tables of sg13g2_dfrbp_1, about 86 minutes by its own 2-core estimate at 0fc68a6, and slopes on the whole sigma grid would have added more.
     - high
     - The sensitivity, corner and Monte Carlo stages of CI take the ci set alone (CLK to Q of Q, both edges, delay and transition, and the setup of D); the other 15 tables of the cell stand on ``signoff/pending`` as not built in CI and go through the statistical stages in the main job.
     - The stage lines and the 2-core estimate that ``tests/run`` prints, and ``reports/cost.md`` (clean-clone CI run at 4883319).
   * - R21
     - A resume that reads a missing result line as not done runs a sample whose search reached its iteration limit again for ever, and a stop while a file is rewritten can leave a number cut short with every key present.
     - high
     - Not built yet: results files with an end line that holds the deck's hash and the count, written under a temporary name and renamed, and a failed point final for its hash. It is built with the main job's resume and stands on ``signoff/pending`` as ``part:resume``.
     - The resume tests of the main-job work (a cut last line, another deck's file, a failed point), not written yet.
   * - R22
     - Points of one row of a rule-S table with their own vectors would share the reference delay measured with the first point's vector, moving the pass limit of the others.
     - high
     - In a corner session a rule-S reference is shared only by the points of a table that have the same vector; a new vector gets a reference of its own.
     - ``tests/corners.test`` (session-8: the point with its own vector gets its own shift block and the reference key of its vector).
   * - R23
     - A one-sided slope taken against the nominal table carries the nominal search's error into every slope at the point.
     - medium
     - Every slope is a central difference of two variants with the variants' own search settings; no slope is taken against the nominal table.
     - ``lib/epcorner/stages.tcl`` (``Variants``, ``Slopes``); ``tests/sensitivity_stage.test`` (stage-2: a row for every transistor at all nine points of the slope grid, each from its minus and plus runs).
   * - R24
     - A slope that changes sign between two slope-grid points interpolates to the wrong sign in between.
     - medium
     - Where the slope-grid values around a point that lie outside their floors take both signs, or the interpolated slope falls inside the floor while they all lie outside theirs, the slope is measured at that point in a session of its own, and the corner takes it.
     - ``tests/slopes.test`` (between-2 in both orders, between-3, between-4); the stage line ``sensitivities between`` of the clean-clone CI run at 4883319.
   * - C1
     - Slope noise counted as signal: on the rising transition of CLK to Q, XP16 gave 1.913 ps of slope times sigma and a dozen other transistors 0.09 to 0.19 ps each, among them PMOS gated by RESET_B that are off throughout.
     - high
     - The noise transistors run again at a fifth of the maximum step; a slope within three times the root mean square of the difference is noise. At the 10 ps step XP16 gives 1.755 ps and the small slopes fall to a few hundredths of a ps. The off PMOS leave the time steps untouched and understate the noise, so they are not used for it.
     - ``reports/noise_study.md`` and ``reports/noise_steps.md``; ``reports/sensitivities.md`` names every slope inside the floor.
   * - C2
     - The response is linear, the prediction was not: the slow vector of that table moved the edge +1.73, +3.51 and +5.33 ps at n = 1, 2 and 3, an implied sigma of 1.73 to 1.78 ps against the project's 1.68 ps, while the linear sum was 3.9 ps.
     - high
     - The linear prediction leaves out the slopes inside the noise floor; at the reference point it comes to the measured response.
     - ``reports/corners.md`` of the clean-clone CI run at 4883319 (the rising transition within the bound at every point of its slope grid).
   * - C3
     - Signs that change across a table: the reference point's slow vector moved the rising transition -0.57 ps at the table's first point.
     - high
     - Each table point runs with the vector of its own slopes.
     - ``reports/corners.md`` of the clean-clone CI run at 4883319 (ordering margin of the rising transition at or above zero).
   * - D1
     - Delay tables took the state slowest at their middle point, but on sg13g2_dfrbp_2 CLK high is slower at large RESET_B slews, and its preset table fell 121 ps short.
     - high
     - Every state at every point, keeping the greatest.
     - ``bin/epcorner side-check``, ``tests/sidecheck.test``.
   * - D2
     - SCE setup and hold assume SCE at its pre-edge level at the prior capture; right after a capture through the other data input, its rising hold exceeded the table.
     - medium
     - Stated as outside the tables.
     - The method guide, Waveforms.
