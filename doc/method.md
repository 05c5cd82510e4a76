# Method

This guide describes how epcorner turns the kit's transistor netlists into Liberty tables. The numbers that the method depends on are set once, in `spec/criteria.tcl`, the cells and their arcs in `spec/cells.tcl`, and the mismatch components in `spec/variation.tcl`.

## Data flow

A run moves through the stages below. Each stage writes its own files under `build/`, so you can look at any of them after a run.

| stage | writes |
|---|---|
| plan | `build/plan/SCOPE/CELL.tcl`: the tables, their grids and side states, and every measurement |
| decks | `build/runs/SCOPE/JOB/deck.sp`, with the kit's `.spiceinit` and the cell's subcircuit beside it |
| runs | `build/runs/SCOPE/JOB/run.log`, parsed into `build/results/SCOPE/JOB.tcl` |
| tables | NLDM tables in memory, and `build/reports/SCOPE/left_out.txt` for every table that failed |
| write | `build/liberty/SCOPE/tt.lib` |

Before anything is simulated, the six requested cells are confirmed against the kit's cell list. A name that is not there stops the run before a file is written.

## Sessions

Each job is one ngspice session for one cell. Its control script loops over all of the job's measurements. Input waveforms, loads and separations are set with `alter` and take effect at the next `tran`. The control script never uses `reset`, because `reset` rebuilds the circuit from the deck and discards every `alter`. Each measurement ends with `destroy all`, which frees its plot. ngspice's own size still grows by a few KB a transient over a session; `reports/cost.md` gives the figure and `signoff/pending` holds it as `figure:session-memory`. A value that must outlive its transient is carried in a control variable.

The deck includes the cell's subcircuit through the threshold-shift layer (below), with every source at zero for the nominal tables. It loads `cornerMOSlv.lib` at section `mos_tt` and sets the temperature. ngspice runs with one thread (`.options num_threads=1`), since `OMP_NUM_THREADS` alone does not stop it from starting a second one. Its output is unbuffered (`stdbuf -o0 -e0`), so that a warning stays beside the measurement it belongs to.

Each measurement prints tagged lines that begin with `@EPC`. The parser reads only these. Any ngspice error or warning, failed measure or missing result inside a measurement fails that measurement, and an error outside every measurement fails the whole session. A failed measurement fails the table entries that use it, and such a table is left out of the library and listed. Nothing is filled in.

## Waveforms

Every input edge is a straight ramp whose 20 % to 80 % time is the table's slew, so the full swing takes the slew divided by 0.6. Delays are measured between 50 % points and slews between the 20 % and 80 % points, as the kit header's thresholds state.

Each transient starts with the clear asserted, which fixes the state of the flop. A short preparation with edges at the first grid slew then stores the value that the measurement needs and moves the clock and data to their side state. The stored value is given time to settle at the measured load before the test edges start.

## Delay tables

Delays and slews use the kit's 7 input slews by its 7 loads plus the loads in `added_loads` of `spec/criteria.tcl` (6.6 and 12.2 fF), which split the kit's first load interval; the grid study (`bin/epcorner grid-study`, `reports/grid_study.md`) shows why. One transient measures both edges of the clock arc of one output: a capture of 1, then a capture of 0. The clear arc of one output takes one transient per side state. The measured output carries the table's load and the other output the least grid load. Each event must leave the output within 2 % of the supply of its new rail at the end of its settling window, or the point fails.

## Side states

A table is characterised in the side state that gives it the greatest value. The plan stage simulates every legal side state of a table at its middle point and keeps the greatest, with ties going to the first state listed. This holds for constraint tables as well as for delay tables.

| table | legal side states |
|---|---|
| clear and preset arcs | clock low or high, data low or high |
| pulse width of the clock | storing 1 or storing 0 |
| pulse width of the clear | clock low or high, data low or high |
| every other table | one state |

## Constraints

Every constraint is a search over the separation between the 50 % points of the constrained and the related edge. A larger separation always passes. Two rules decide whether a separation passes.

| rule | passes when | used for |
|---|---|---|
| S | the output ends at its new level and its delay is at most 10 % over a reference delay, measured with the separation at 5 ns | setup, hold, recovery, pulse width |
| K | the output stays within 10 % of the supply of its old level from the edge to the end of the window | removal |

The search starts at the answer of the previous point of the same table, or, at the first point of a row, at the answer of the first point of the row before. The first point of a table starts at a default. It steps away from that guess with doubling steps until it has one passing and one failing separation, inside a scan range set by the ramps. A bracket that cannot be found fails the point. It then closes the bracket by regula falsi on the pushout with the Illinois correction, taking a bisection step where the failing side did not switch at all, until the bracket is 0.1 ps wide. The passing end is the answer. The search fails the point if the bracket is still open after 24 closing steps, or if the scan needs more than 10 steps.

A pulse narrower than one ramp is a triangle whose 50 % width is still the separation, so its peak falls short of the rail. The constraint and pulse-width axes are the kit's four constraint slews with 0.0966, 0.174 and 0.3294 ns added in the first interval.

## Capacitance

Each input pin is driven by one rising and one falling ramp at the fourth grid slew while the other inputs hold a state in which no output switches. The charge drawn from the driving source during the ramp and 0.3 ns after it, divided by the supply, gives `rise_capacitance` and `fall_capacitance`. The pin's `capacitance` is their mean.

## Threshold-shift layer

Local threshold mismatch is applied outside the device model. The layer rewrites the kit's subcircuit of a cell so that every transistor gate is fed through its own DC voltage source. The source of transistor `XN11` is `vsh_XN11` and drives the internal gate node `g_XN11`. The cell keeps its name and port order, so the deck around it does not change.

| class | source | a positive shift |
|---|---|---|
| `sg13_lv_nmos` | from the gate net to the internal node | lowers the gate, so the device is weaker |
| `sg13_lv_pmos` | from the internal node to the gate net | raises the gate, so the device is weaker |

Because the shift sits in series with the gate, it works the same way for any PSP parameter set. The kit's device lines carry `m=1`, which is the default of the kit's transistor subcircuit, so the layer leaves it off. A device with any other `m` stops the rewrite, because the project repeats a device rather than passing `m=` to a subcircuit. The rewritten netlist is written as `cell.sp` beside each deck under `build/` and is never committed.

A variant is one shift for every transistor of a cell. The nominal run is the zero vector. You can write the deck of any variant with `bin/epcorner deck CELL --variant FILE`, where the file is a CSV with the header `transistor,shift_mV` and one row for every transistor of the cell. A missing, repeated or unknown transistor, or a shift that is not a number, stops the command. The deck folder `build/runs/deck/CELL.NAME` then holds exactly what a run of that variant simulates, and `ngspice -b deck.sp` in it reproduces the run (set `PDK=ihp-sg13g2` first).

## Variation spec

`spec/variation.tcl` gives three Pelgrom coefficients in mV um for each device class, one for each independent source of local threshold mismatch: random discrete dopants (`rdd`), line-edge roughness (`ler`) and oxide thickness variation (`otv`). A transistor's sigma is their root-sum-square divided by the square root of its gate area W times L in um squared, following equation 7.168 in section 7.9.2 of Technology Computer Aided Design: Simulation for VLSI MOSFET.

The kit gives only the total of each class, as the coefficient `sg13g2_lv_nmos_delvto_mm` (and its PMOS twin) in its mismatch parameter file. The reader takes that value in V um, and it first confirms that the kit's mismatch model divides it by `sqrt(m*l*w*1e12)`, the square root of the gate area in um squared. The root-sum-square of the spec's three components must lie within 1 % of the kit's total, or the spec is refused. The spec is also refused for an unknown device class, a missing or repeated component, or a coefficient that is negative or not a number.

| class | kit total (mV um) | rdd | ler | otv | root-sum-square (mV um) |
|---|---|---|---|---|---|
| `sg13_lv_nmos` | 3.9 | 3.10 | 2.10 | 1.10 | 3.9026 |
| `sg13_lv_pmos` | 2.2 | 1.75 | 1.18 | 0.62 | 2.1998 |

Note that the split among the three sources is an assumption of this project and not a measurement. The kit fixes only the total. The split gives dopants the largest share (about 63 % of the variance), as section 7.9.2.1 of the same text names them the major source of mismatch, then line-edge roughness (29 %) and oxide thickness (8 %), with the same shares in both classes. A 0.42 um by 0.13 um NMOS device has a sigma of 16.70 mV. `bin/epcorner variation` writes the sigma of every transistor of the six requested cells to `reports/variation.md`.

## Liberty

The library is named `epcorner_sg13g2_tt_1p20V_25C`. Units, thresholds, slew derate, defaults, operating conditions and wire loads are taken from the kit header. The delay template carries the added loads, and the constraint and pulse-width templates carry the extended axes. Each cell has `pg_pin` groups, an `ff` group from `spec/cells.tcl`, `function` on every output, `related_pin`, `timing_type` and, on delay arcs, `timing_sense` on every timing group, area from the kit LEF, and the measured capacitances. Times are printed in ns with five decimals and capacitances in pF with six, so that a rebuilt library can be compared with a committed one.

## Checks

The sign-off command `signoff` judges the written libraries. The project's own checks cover what it does not judge.

| check | bound | command |
|---|---|---|
| every constraint table at unseen slews against a direct search | 5 % or 3 ps | `bin/epcorner check-constraints` |
| clock-to-capture paths of the shift register, OpenSTA against a transistor-level run | 10 % | `bin/epcorner paths` |
| delays at the spec's time step against a step ten times smaller | 0.5 ps | `bin/epcorner step-study` |
| one device of each class swept through the shift layer at plus and minus 20 mV: the gate voltage at the kit device's current at half the supply moves by the shift, in the weakening direction | 1 % of the shift | `bin/epcorner device-check` |
| the CLK-to-Q delays and slews and one setup of the ci cell on the layer at zero against the kit netlist | 0.1 ps (`zero_shift_ps`) | `bin/epcorner zero-check` |
| one transistor's sigma (0.42 um by 0.13 um) against a hand calculation | 0.1 % | `tests/variation.test` |
| the pending list holds no accuracy check, and lists every table left out | none may be missing | `bin/epcorner pending` |

The zero check measured differences of 0.001 ps on the delays and slews and 0.006 ps on the setup (`reports/zero_shift.md` names its run). Its bound is the search resolution, because two searches may close their brackets at different steps.

## Deliberate test bugs

Each fault that the request names is a patch in `tests/faults/`, listed as a `[[fault]]` entry in `signoff/epcorner.toml`. `signoff run` applies each patch to a copy of the project and requires the named command to fail with the named text.

| fault | patch | caught by |
|---|---|---|
| the root-sum-square replaced by a linear sum | `linear_sum.patch` | the hand calculation in `tests/variation.test`, on components 3.0, 2.0 and 1.2 mV um (a linear sum 63 % over the root-sum-square) |
| the shift applied to NMOS only | `nmos_only.patch` | the PMOS sweeps of `bin/epcorner device-check` |

The sensitivity-sign and n faults wait for the statistical corners and stand on `signoff/pending`.
