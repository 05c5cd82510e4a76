# Cost

Made by `bin/epcorner report --scope ci --minutes 23 --estimate 59 --ci-commit 4883319 --full-build ../mc-run/build --before reports/cost/before.tcl` at commit 4883319.
The figures come from the ci build in `build`, the full build in `../mc-run/build` and from `bin/epcorner cost-study`, on a machine with 8 cores. They are benchmark figures, not timed tests.

## One transient

| figure | seconds |
|---|---|
| a delay transient at slew 0.0186 ns and load 0.001 pF | 0.249 |
| a delay transient at slew 2.5074 ns and load 0.3 pF | 0.431 |
| a session load (models, netlist, first operating point) | 0.117 |

The plan's cost table assumed about 0.08 s a transient with a 50 ps step and reltol 1e-4. These transients use reltol 1e-5 and trtol 1 from `spec/criteria.tcl` and windows that let every output settle, so the sample sizes of later stages must be sized from the figures here, not from the plan's.

## Stages of the ci build

Each stage runs its sessions side by side, one worker a core. A cell's sensitivity sessions start as soon as its own nominal session ends, while the other cells' nominal sessions may still run. A cell's corner sessions (one for each corner) and its Monte Carlo samples (one session a sample) start as soon as its own sensitivities end, the corners first, in the same pool. The wall time is from the first start to the last end of the stage's sessions.

| stage | sessions | transients | searches | transients a search | wall time (s) | estimated on 2 cores (s) |
|---|---|---|---|---|---|---|
| nominal ci | 2 | 6470 | 781 | 7.34 | 607 | 607 |
| sensitivities sg13g2_dfrbp_1 | 74 | 7647 | 1332 | 5.24 | 262 | 959 |
| sensitivities between sg13g2_dfrbp_1 | 28 | 664 | 116 | 4.41 | 25 | 74 |
| corners ci | 2 | 2217 | 196 | 7.88 | 257 | 257 |
| montecarlo ci | 50 | 10465 | 1700 | 5.86 | 373 | 1139 |

## Stages of the full build

Each stage runs its sessions side by side, one worker a core. A cell's sensitivity sessions start as soon as its own nominal session ends, while the other cells' nominal sessions may still run. A cell's corner sessions start as soon as its own sensitivities end, in the same pool. A Monte Carlo stage whose label names cells ran on its own, later, from the files of the earlier stages, for those cells alone. The wall time is from the first start to the last end of the stage's sessions.

| stage | sessions | transients | searches | transients a search | wall time (s) | estimated on 2 cores (s) |
|---|---|---|---|---|---|---|
| nominal full | 6 | 26798 | 3562 | 6.67 | 6309 | 6559 |
| sensitivities sg13g2_dfrbp_1 | 68 | 5570 | 952 | 5.42 | 329 | 778 |
| sensitivities sg13g2_dfrbp_2 | 68 | 5569 | 952 | 5.42 | 227 | 627 |
| sensitivities sg13g2_sdfrbpq_1 | 84 | 11895 | 2184 | 5.29 | 1896 | 4742 |
| sensitivities sg13g2_sdfbbp_1 | 96 | 17319 | 3072 | 5.29 | 1448 | 4271 |
| sensitivities sg13g2_dllrq_1 | 40 | 2602 | 400 | 6.00 | 82 | 121 |
| sensitivities sg13g2_slgcp_1 | 44 | 2797 | 440 | 6.06 | 116 | 116 |
| corners full | 12 | 65426 | 7124 | 7.86 | 11057 | 13030 |
| montecarlo full sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dllrq_1 sg13g2_slgcp_1 | 200 | 201194 | 27600 | 6.93 | 15148 | 60074 |
| montecarlo full sg13g2_sdfrbpq_1 | 50 | 108014 | 17300 | 6.13 | 14970 | 56879 |
| montecarlo full sg13g2_sdfbbp_1 | 50 | 135006 | 20000 | 6.48 | 11518 | 44025 |

## Sensitivity stage on the slope grid

The ci build measures the slopes of its statistical set at the nine points of each table's slope grid (7647 transients, with the noise transistors at the finer step) and 664 transients more between slope-grid points, a share of 0.09. The full build's stage above measured every table at its reference point alone (45752 transients). On the slope grid it would take about nine times that and the same share more, about 447522 transients; this is an estimate from the two builds, not a run.

## Before and after the new search

The earlier figures come from the runs that the table names. The later ones are the stages above.

| stage | search | transients | transients a search | wall time (s) | from |
|---|---|---|---|---|---|
| nominal session of sg13g2_dfrbp_1 | earlier | 4221 | 10.70 | 1235 | ci build at commit 442ebff |
| sensitivities of sg13g2_dfrbp_1 | earlier | 5988 | 5.86 | 307 | reports/cost/old_search.tcl at commit 282a246 on 6 workers, 0 measurements failed |
| nominal session of sg13g2_dfrbp_1 | new | 3042 | 6.90 | 607 | the ci build above |
| sensitivities of sg13g2_dfrbp_1 | new | 7647 | 5.24 | 262 | the stages above |

## Searches of the nominal session of sg13g2_dfrbp_1

Transients a search of each constraint table, with the closing steps and doublings a search. A search under rule K, or a pulse width whose too narrow pulse leaves the output still, has no measure on its failing side, so it closes by bisection.

| table | rule | searches | transients a search | closing steps a search | doublings a search |
|---|---|---|---|---|---|
| D\|CLK\|setup_rising\|rise_constraint | S | 49 | 6.00 | 3.24 | 0.76 |
| D\|CLK\|setup_rising\|fall_constraint | S | 49 | 5.84 | 3.53 | 0.35 |
| D\|CLK\|hold_rising\|rise_constraint | S | 64 | 5.73 | 2.98 | 0.70 |
| D\|CLK\|hold_rising\|fall_constraint | S | 49 | 6.33 | 3.18 | 1.10 |
| RESET_B\|CLK\|recovery_rising\|rise_constraint | S | 49 | 5.86 | 3.29 | 0.57 |
| RESET_B\|CLK\|removal_rising\|rise_constraint | K | 49 | 8.71 | 6.53 | 0.27 |
| CLK\|CLK\|min_pulse_width\|rise_constraint | S | 16 | 9.38 | 5.56 | 0.94 |
| CLK\|CLK\|min_pulse_width\|fall_constraint | S | 16 | 9.81 | 6.25 | 0.81 |
| RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | S | 32 | 9.19 | 5.44 | 0.88 |

## Nominal stage of sg13g2_dfrbp_1

From the ci build.

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 8 |
| delay and slew tables | 378 | 378 |
| constraint and pulse-width searches | 373 | 2572 (6.9 a search) |
| capacitance | 84 | 84 |
| all | | 3042 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 12 | 31.5 |
| constraint and pulse width | 9 | 285.8 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 607 s, 0.199 s a transient. ngspice's own size was 37.445 MB after the first 25 measurements and 57.805 MB after the last, with a peak of 64.621 MB.
It grew by 20.4 MB, 6.9 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Nominal stage of sg13g2_slgcp_1

From the ci build.

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 3 |
| delay and slew tables | 189 | 189 |
| constraint and pulse-width searches | 408 | 3163 (7.8 a search) |
| capacitance | 84 | 84 |
| all | | 3439 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 4 | 47.2 |
| constraint and pulse width | 10 | 316.3 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 277 s, 0.081 s a transient. ngspice's own size was 37.227 MB after the first 25 measurements and 57.453 MB after the last, with a peak of 64.367 MB.
It grew by 20.2 MB, 6.0 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Nominal stage of sg13g2_dfrbp_2

From the full build.

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 8 |
| delay and slew tables | 378 | 378 |
| constraint and pulse-width searches | 373 | 2563 (6.9 a search) |
| capacitance | 84 | 84 |
| all | | 3033 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 12 | 31.5 |
| constraint and pulse width | 9 | 284.8 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 1382 s, 0.456 s a transient. ngspice's own size was 37.297 MB after the first 25 measurements and 57.648 MB after the last, with a peak of 64.656 MB.
It grew by 20.4 MB, 6.9 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Nominal stage of sg13g2_sdfrbpq_1

From the full build.

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 6 |
| delay and slew tables | 252 | 252 |
| constraint and pulse-width searches | 961 | 5954 (6.2 a search) |
| capacitance | 224 | 224 |
| all | | 6436 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 6 | 42.0 |
| constraint and pulse width | 17 | 350.2 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 3528 s, 0.548 s a transient. ngspice's own size was 68.227 MB after the first 25 measurements and 114.559 MB after the last, with a peak of 121.758 MB.
It grew by 46.3 MB, 7.4 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Nominal stage of sg13g2_sdfbbp_1

From the full build.

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 21 |
| delay and slew tables | 693 | 693 |
| constraint and pulse-width searches | 1121 | 7188 (6.4 a search) |
| capacitance | 252 | 252 |
| all | | 8154 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 16 | 43.3 |
| constraint and pulse width | 20 | 359.4 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 6309 s, 0.774 s a transient. ngspice's own size was 83.070 MB after the first 25 measurements and 142.785 MB after the last, with a peak of 149.250 MB.
It grew by 59.7 MB, 7.5 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Nominal stage of sg13g2_dllrq_1

From the full build.

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 3 |
| delay and slew tables | 315 | 315 |
| constraint and pulse-width searches | 326 | 2334 (7.2 a search) |
| capacitance | 91 | 91 |
| all | | 2743 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 12 | 26.2 |
| constraint and pulse width | 8 | 291.8 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 194 s, 0.071 s a transient. ngspice's own size was 32.922 MB after the first 25 measurements and 49.871 MB after the last, with a peak of 56.938 MB.
It grew by 16.9 MB, 6.3 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Sigma grid points of the ci build

Constraint and pulse-width tables add 1.263 ns to both axes of their sigma grid (`sigma_constraint_slews`). The table splits each cell's sample transients into the searches at a point on an added row or column and the rest (delays, rule-S references and the other searches), over every sample of the build.

| cell | samples | transients a sample | searches a sample at added points | their transients a sample | share |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 50 | 209 | 14.0 | 79 | 38.0 % |

## Sigma grid points of the full build

Constraint and pulse-width tables add 1.263 ns to both axes of their sigma grid (`sigma_constraint_slews`). The table splits each cell's sample transients into the searches at a point on an added row or column and the rest (delays, rule-S references and the other searches), over every sample of the build.

| cell | samples | transients a sample | searches a sample at added points | their transients a sample | share |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 50 | 1026 | 50.0 | 315 | 30.7 % |
| sg13g2_dfrbp_2 | 50 | 1031 | 50.0 | 316 | 30.7 % |
| sg13g2_dllrq_1 | 50 | 857 | 46.0 | 291 | 34.0 % |
| sg13g2_sdfbbp_1 | 50 | 2700 | 152.0 | 931 | 34.5 % |
| sg13g2_sdfrbpq_1 | 50 | 2160 | 134.0 | 757 | 35.0 % |
| sg13g2_slgcp_1 | 50 | 1110 | 58.0 | 421 | 37.9 % |

## Every cell

| cell | build | searches | transients a search | transients | session (s) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | ci | 373 | 6.9 | 3042 | 607 |
| sg13g2_slgcp_1 | ci | 408 | 7.8 | 3439 | 277 |
| sg13g2_dfrbp_2 | full | 373 | 6.9 | 3033 | 1382 |
| sg13g2_sdfrbpq_1 | full | 961 | 6.2 | 6436 | 3528 |
| sg13g2_sdfbbp_1 | full | 1121 | 6.4 | 8154 | 6309 |
| sg13g2_dllrq_1 | full | 326 | 7.2 | 2743 | 194 |

The sessions of a stage run side by side with one worker a core, so the nominal stage takes about as long as its longest session on a machine with a core for each cell.

## CI

`tests/run` took 23 minutes in a clean clone at commit 4883319 on this machine with 8 cores. Its longest chain is the ci build: the nominal session of sg13g2_dfrbp_1, then the sessions of its sensitivity stage, which start when that session ends, and those between its slope-grid points, then its two corner sessions and its Monte Carlo samples in one pool, the corners first and the samples on the other cores (the stage table above gives all four), and the corner check, which runs both corners again at two points of every table. After the build the hand checks of a corner and of a sample, the sample order check and the timed paths at the corners run among the own checks. The unit tests run beside the build, and after it the own checks run side by side beside the sign-off.

On 2 cores the build's two nominal sessions still run side by side, and the rest is taken one step after another: the estimate that `tests/run` prints adds every stage's own 2-core estimate, from its sessions' measured times, with the sign-off and the unit tests as measured here, and comes to about 59 minutes.
