# Cost

Made by `bin/epcorner report --scope ci --minutes 20 --estimate 22 --ci-commit 2a272f3 --full-build /work/fullrun/build` at commit d85a8fa.
The figures come from the ci build in `build`, the full build in `/work/fullrun/build` and from `bin/epcorner cost-study`, on a machine with 8 cores. They are benchmark figures, not timed tests.

## One transient

| figure | seconds |
|---|---|
| a delay transient at slew 0.0186 ns and load 0.001 pF | 0.291 |
| a delay transient at slew 2.5074 ns and load 0.3 pF | 0.503 |
| a session load (models, netlist, first operating point) | 0.222 |

The plan's cost table assumed about 0.08 s a transient with a 50 ps step and reltol 1e-4. These transients use reltol 1e-5 and trtol 1 from `spec/criteria.tcl` and windows that let every output settle, so the sample sizes of later stages must be sized from the figures here, not from the plan's.

## Nominal stage of sg13g2_dfrbp_1

From the ci build.

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 8 |
| delay and slew tables | 378 | 378 |
| constraint and pulse-width searches | 358 | 3832 (10.7 a search) |
| capacitance | 3 | 3 |
| all | | 4221 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 12 | 31.5 |
| constraint and pulse width | 9 | 425.8 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 1236 s, 0.293 s a transient. ngspice's own size was 33.633 MB after the first 25 measurements and 50.066 MB after the last, with a peak of 57.020 MB.
It grew by 16.4 MB, 4.0 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Nominal stage of sg13g2_slgcp_1

From the ci build.

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 3 |
| delay and slew tables | 189 | 189 |
| constraint and pulse-width searches | 408 | 4647 (11.4 a search) |
| capacitance | 3 | 3 |
| all | | 4842 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 4 | 47.2 |
| constraint and pulse width | 10 | 464.7 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 576 s, 0.119 s a transient. ngspice's own size was 33.305 MB after the first 25 measurements and 49.684 MB after the last, with a peak of 56.852 MB.
It grew by 16.4 MB, 3.5 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Nominal stage of sg13g2_dfrbp_2

From the full build.

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 8 |
| delay and slew tables | 378 | 378 |
| constraint and pulse-width searches | 358 | 3829 (10.7 a search) |
| capacitance | 3 | 3 |
| all | | 4218 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 12 | 31.5 |
| constraint and pulse width | 9 | 425.4 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 1306 s, 0.310 s a transient. ngspice's own size was 33.750 MB after the first 25 measurements and 50.246 MB after the last, with a peak of 57.062 MB.
It grew by 16.5 MB, 4.0 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Nominal stage of sg13g2_sdfrbpq_1

From the full build.

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 6 |
| delay and slew tables | 252 | 252 |
| constraint and pulse-width searches | 946 | 9593 (10.1 a search) |
| capacitance | 5 | 5 |
| all | | 9856 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 6 | 42.0 |
| constraint and pulse width | 17 | 564.3 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 3662 s, 0.372 s a transient. ngspice's own size was 59.539 MB after the first 25 measurements and 96.246 MB after the last, with a peak of 103.125 MB.
It grew by 36.7 MB, 3.8 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Nominal stage of sg13g2_sdfbbp_1

From the full build.

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 21 |
| delay and slew tables | 693 | 693 |
| constraint and pulse-width searches | 1076 | 11849 (11.0 a search) |
| capacitance | 6 | 6 |
| all | | 12569 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 16 | 43.3 |
| constraint and pulse width | 20 | 592.5 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 4928 s, 0.392 s a transient. ngspice's own size was 70.949 MB after the first 25 measurements and 118.254 MB after the last, with a peak of 125.023 MB.
It grew by 47.3 MB, 3.9 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Nominal stage of sg13g2_dllrq_1

From the full build.

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 3 |
| delay and slew tables | 252 | 252 |
| constraint and pulse-width searches | 326 | 3837 (11.8 a search) |
| capacitance | 3 | 3 |
| all | | 4095 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 10 | 25.2 |
| constraint and pulse width | 8 | 479.6 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 406 s, 0.099 s a transient. ngspice's own size was 29.344 MB after the first 25 measurements and 42.684 MB after the last, with a peak of 49.922 MB.
It grew by 13.3 MB, 3.3 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## Every cell

| cell | build | searches | transients a search | transients | session (s) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | ci | 358 | 10.7 | 4221 | 1236 |
| sg13g2_slgcp_1 | ci | 408 | 11.4 | 4842 | 576 |
| sg13g2_dfrbp_2 | full | 358 | 10.7 | 4218 | 1306 |
| sg13g2_sdfrbpq_1 | full | 946 | 10.1 | 9856 | 3662 |
| sg13g2_sdfbbp_1 | full | 1076 | 11.0 | 12569 | 4928 |
| sg13g2_dllrq_1 | full | 326 | 11.8 | 4095 | 406 |

The sessions of a stage run side by side with one worker a core, so the nominal stage takes about as long as its longest session on a machine with a core for each cell.

## CI

`tests/run` took 20 minutes in a clean clone at commit 2a272f3 on this machine with 8 cores. Its longest step is the ci build, whose two nominal sessions run side by side, one a core. The unit tests run beside the build, and after it the own checks run side by side beside the sign-off.

On 2 cores the build's two sessions still run side by side, and the rest is taken one step after another: the estimate that `tests/run` prints adds every stage's own 2-core estimate, the sign-off and the unit tests as measured here, and comes to about 22 minutes.
