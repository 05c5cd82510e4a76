# Cost

Made by `bin/epcorner report --scope ci --minutes 41 --estimate 86 --ci-commit aa36d62 --full-build ../full/build --before reports/cost/before.tcl --sample-build ../mcfull1/build --sample-commit 5350a67` at commit 37f1ac8.
The figures come from the ci build in `../ci-clone/build`, the full build in `../full/build` and from `bin/epcorner cost-study`, on a machine with 8 cores. They are benchmark figures, not timed tests.

## One transient

| figure | seconds |
|---|---|
| a delay transient at slew 0.0186 ns and load 0.001 pF | 0.364 |
| a delay transient at slew 2.5074 ns and load 0.3 pF | 0.555 |
| a session load (models, netlist, first operating point) | 0.113 |

The plan's cost table assumed about 0.08 s a transient with a 50 ps step and reltol 1e-4. These transients use reltol 1e-5 and trtol 1 from `spec/criteria.tcl` and windows that let every output settle, so the sample sizes of later stages must be sized from the figures here, not from the plan's.

## Stages of the ci build

Each stage runs its sessions side by side, one worker a core. A cell's sensitivity sessions start as soon as its own nominal session ends, while the other cells' nominal sessions may still run. A cell's corner sessions (one for each corner) and its Monte Carlo samples (one session a sample) start as soon as its own sensitivities end, the corners first, in the same pool. The wall time is from the first start to the last end of the stage's sessions.

| stage | sessions | transients | searches | transients a search | wall time (s) | estimated on 2 cores (s) |
|---|---|---|---|---|---|---|
| nominal ci | 2 | 6470 | 781 | 7.34 | 889 | 889 |
| sensitivities sg13g2_dfrbp_1 | 68 | 5570 | 952 | 5.42 | 214 | 821 |
| corners ci | 2 | 7598 | 746 | 7.93 | 1101 | 1101 |
| montecarlo ci | 50 | 12768 | 2000 | 6.13 | 655 | 1883 |

## Stages of the full build

Each stage runs its sessions side by side, one worker a core. A cell's sensitivity sessions start as soon as its own nominal session ends, while the other cells' nominal sessions may still run. This build's corner stage ran at an earlier commit, when it started after every sensitivity session of the scope had ended. The wall time is from the first start to the last end of the stage's sessions.

| stage | sessions | transients | searches | transients a search | wall time (s) | estimated on 2 cores (s) |
|---|---|---|---|---|---|---|
| nominal full | 6 | 26663 | 3532 | 6.69 | 3743 | 4352 |
| sensitivities sg13g2_dfrbp_1 | 68 | 5561 | 952 | 5.41 | 445 | 860 |
| sensitivities sg13g2_dfrbp_2 | 68 | 5557 | 952 | 5.41 | 468 | 910 |
| sensitivities sg13g2_sdfrbpq_1 | 84 | 11895 | 2184 | 5.29 | 967 | 2389 |
| sensitivities sg13g2_sdfbbp_1 | 96 | 17319 | 3072 | 5.29 | 1444 | 4204 |
| sensitivities sg13g2_dllrq_1 | 40 | 2602 | 400 | 6.00 | 168 | 104 |
| sensitivities sg13g2_slgcp_1 | 44 | 2797 | 440 | 6.06 | 129 | 126 |
| corners full | 12 | 64960 | 7064 | 7.86 | 4752 | 11782 |

## Before and after the new search

The earlier figures come from the runs that the table names. The later ones are the stages above.

| stage | search | transients | transients a search | wall time (s) | from |
|---|---|---|---|---|---|
| nominal session of sg13g2_dfrbp_1 | earlier | 4221 | 10.70 | 1235 | ci build at commit 442ebff |
| sensitivities of sg13g2_dfrbp_1 | earlier | 5988 | 5.86 | 307 | reports/cost/old_search.tcl at commit 282a246 on 6 workers, 0 measurements failed |
| nominal session of sg13g2_dfrbp_1 | new | 3042 | 6.90 | 889 | the ci build above |
| sensitivities of sg13g2_dfrbp_1 | new | 5570 | 5.42 | 214 | the stages above |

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

The session took 889 s, 0.292 s a transient. ngspice's own size was 37.090 MB after the first 25 measurements and 57.387 MB after the last, with a peak of 64.621 MB.
It grew by 20.3 MB, 6.8 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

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

The session took 412 s, 0.120 s a transient. ngspice's own size was 37.035 MB after the first 25 measurements and 57.258 MB after the last, with a peak of 64.363 MB.
It grew by 20.2 MB, 6.0 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Nominal stage of sg13g2_dfrbp_2

From the full build.

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 8 |
| delay and slew tables | 378 | 378 |
| constraint and pulse-width searches | 358 | 2495 (7.0 a search) |
| capacitance | 84 | 84 |
| all | | 2965 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 12 | 31.5 |
| constraint and pulse width | 9 | 277.2 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 820 s, 0.277 s a transient. ngspice's own size was 36.504 MB after the first 25 measurements and 56.234 MB after the last, with a peak of 63.223 MB.
It grew by 19.7 MB, 6.8 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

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

The session took 2607 s, 0.405 s a transient. ngspice's own size was 68.906 MB after the first 25 measurements and 115.176 MB after the last, with a peak of 121.758 MB.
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

The session took 3743 s, 0.459 s a transient. ngspice's own size was 82.652 MB after the first 25 measurements and 142.367 MB after the last, with a peak of 149.250 MB.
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

The session took 243 s, 0.088 s a transient. ngspice's own size was 32.875 MB after the first 25 measurements and 49.762 MB after the last, with a peak of 56.934 MB.
It grew by 16.9 MB, 6.3 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Monte Carlo stage of the main job

The main job's Monte Carlo stage has not been run with its 50 samples. The figures below come from a run of its first samples of all six cells, `bin/epcorner montecarlo --scope full --samples 1` on the nominal and sensitivity files of the main job, in `../mcfull1/build` at commit 5350a67. Each cell's samples are scaled to 50 at the mean of its own sessions.

| stage | sessions | transients | searches | transients a search | wall time (s) | estimated on 2 cores (s) |
|---|---|---|---|---|---|---|
| montecarlo full | 6 | 5513 | 808 | 6.39 | 621 | 806 |

| cell | samples run | transients a sample | session (s) | transients at 50 samples | core-hours at 50 samples |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 1 | 718 | 185 | 35900 | 2.57 |
| sg13g2_dfrbp_2 | 1 | 673 | 187 | 33650 | 2.59 |
| sg13g2_sdfrbpq_1 | 1 | 1254 | 437 | 62700 | 6.06 |
| sg13g2_sdfbbp_1 | 1 | 1638 | 621 | 81900 | 8.62 |
| sg13g2_dllrq_1 | 1 | 587 | 49 | 29350 | 0.68 |
| sg13g2_slgcp_1 | 1 | 643 | 65 | 32150 | 0.90 |

At 50 samples the stage is about 275650 transients and 21.4 core-hours: about 2.7 hours on 8 cores and 10.7 hours on 2, beside the corner sessions that share its pool.

With it the main job would take well over 2 hours on 8 cores: the stages of the full build above took their wall times one after another on the chain of sg13g2_sdfbbp_1, and the samples add the figure above. The lever is the job list: each sample is one self-contained line of `build/jobs/full/montecarlo.CELL.txt`, written as soon as that cell's sensitivities exist, so GNU parallel over several hosts or a Slurm array that depends on the cell's sensitivity array cuts the stage's wall time in proportion to the cores it gets. The sample count is the request's least and the sigma grid the plan's, so neither is cut here; the next release's grid study of the sigma tables may drop points that the unseen-point check shows are not needed.

## Every cell

| cell | build | searches | transients a search | transients | session (s) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | ci | 373 | 6.9 | 3042 | 889 |
| sg13g2_slgcp_1 | ci | 408 | 7.8 | 3439 | 412 |
| sg13g2_dfrbp_2 | full | 358 | 7.0 | 2965 | 820 |
| sg13g2_sdfrbpq_1 | full | 961 | 6.2 | 6436 | 2607 |
| sg13g2_sdfbbp_1 | full | 1121 | 6.4 | 8154 | 3743 |
| sg13g2_dllrq_1 | full | 326 | 7.2 | 2743 | 243 |

The sessions of a stage run side by side with one worker a core, so the nominal stage takes about as long as its longest session on a machine with a core for each cell.

## CI

`tests/run` took 41 minutes in a clean clone at commit aa36d62 on this machine with 8 cores. Its longest chain is the ci build: the nominal session of sg13g2_dfrbp_1, then the 68 sessions of its sensitivity stage, which start when that session ends, then its two corner sessions and its Monte Carlo samples in one pool, the corners first and the samples on the other cores (the stage table above gives all four), and the corner check, which runs both corners again at two points of every table. After the build the hand checks of a corner and of a sample, the sample order check and the timed paths at the corners run among the own checks. The unit tests run beside the build, and after it the own checks run side by side beside the sign-off.

On 2 cores the build's two nominal sessions still run side by side, and the rest is taken one step after another: the estimate that `tests/run` prints adds every stage's own 2-core estimate, from its sessions' measured times, with the sign-off and the unit tests as measured here, and comes to about 86 minutes.
