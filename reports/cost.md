# Cost

Made by `bin/epcorner report --scope ci` at commit 7e72a80.
The figures come from the ci build in `build` and from `bin/epcorner cost-study`, on a machine with 8 cores. They are benchmark figures, not timed tests.

## One transient

| figure | seconds |
|---|---|
| a delay transient at slew 0.0186 ns and load 0.001 pF | 0.266 |
| a delay transient at slew 2.5074 ns and load 0.3 pF | 0.489 |
| a session load (models, netlist, first operating point) | 0.245 |

The plan's cost table assumed about 0.08 s a transient with a 50 ps step and reltol 1e-4. These transients use reltol 1e-5 and trtol 1 from `spec/criteria.tcl` and windows that let every output settle, so the sample sizes of later stages must be sized from the figures here, not from the plan's.

## Nominal stage of sg13g2_dfrbp_1

| stage | measurements | transients |
|---|---|---|
| side-state selection at the middle points | | 96 |
| delay and slew tables | 378 | 378 |
| constraint and pulse-width searches | 315 | 3349 (10.6 a search) |
| capacitance | 3 | 3 |
| all | | 3826 |

| tables | count | transients a table |
|---|---|---|
| delay and slew | 12 | 31.5 |
| constraint and pulse width | 9 | 372.1 |

One delay transient serves the delay and the slew table of its edge, and a clock transient serves both edges, so a delay table costs less than its point count.

The session took 862 s, 0.225 s a transient. ngspice's own size was 31.758 MB after the first 25 measurements and 46.645 MB after the last, with a peak of 53.438 MB.
It grew by 14.9 MB, 4.0 KB a transient, so it does not stay flat; signoff/pending holds this as figure:session-memory.

## CI

`tests/run` took 16 minutes on this machine with 8 cores. Its longest step is the ci build: one ngspice session a cell, here 862 s, each on one core whatever the machine. The unit tests run beside the build, and after it the own checks run one after another on one core beside the sign-off. A 2-core machine follows the same path, so the estimate for it is about the time measured here, within the 60-minute limit while the build's sessions fit on two cores.
