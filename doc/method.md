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
| sensitivities | `build/reports/SCOPE/sensitivities.csv`, for the cells of the scope's sample |

Before anything is simulated, the six requested cells are confirmed against the kit's cell list. A name that is not there stops the run before a file is written.

## Sessions

Each job is one ngspice session for one cell. Its control script loops over all of the job's measurements. Input waveforms, loads and separations are set with `alter` and take effect at the next `tran`. The control script never uses `reset`, because `reset` rebuilds the circuit from the deck and discards every `alter`. Each measurement ends with `destroy all`, which frees its plot. ngspice's own size still grows by a few KB a transient over a session; `reports/cost.md` gives the figure and `signoff/pending` holds it as `figure:session-memory`. A value that must outlive its transient is carried in a control variable.

The deck includes the cell's subcircuit through the threshold-shift layer (below), with every source at zero for the nominal tables. It loads `cornerMOSlv.lib` at section `mos_tt` and sets the temperature, which `spec/criteria.tcl` must keep within -40 to 125 C or the spec is refused. ngspice runs with one thread (`.options num_threads=1`), since `OMP_NUM_THREADS` alone does not stop it from starting a second one. Its output is unbuffered (`stdbuf -o0 -e0`), so that a warning stays beside the measurement it belongs to.

Each measurement prints tagged lines that begin with `@EPC`. The parser reads only these. Any ngspice error or warning, failed measure or missing result inside a measurement fails that measurement, and an error outside every measurement fails the whole session. A failed measurement fails the table entries that use it, and such a table is left out of the library and listed. Nothing is filled in.

## Waveforms

Every input edge is a straight ramp whose 20 % to 80 % time is the table's slew, so the full swing takes the slew divided by 0.6. Delays are measured between 50 % points and slews between the 20 % and 80 % points, as the kit header's thresholds state.

Each transient starts from a known state. A flip-flop starts with its clear asserted, the latch starts open with its data at the value it must hold, and the clock gate starts with CLK low so that its latch follows the enable. A short preparation with edges at the first grid slew then stores the value that the measurement needs and moves the other inputs to their side state. The stored value is given time to settle at the measured load before the test edges start. On a scan flip-flop SCE stays through the whole preparation at its level before the test edge, so the stored value is captured through the data input that SCE selects there, while the other data input holds its side level. The setup and hold tables of SCE are therefore characterised with SCE already at that level at the capture before the test edge. They do not cover a capture made right after one through the other data input with SCE at its other level, as in the first capture after a scan shift: a probe of that case, outside the project's checks, found the rising hold of SCE on sg13g2_sdfbbp_1 larger than its table. Every input of the cell is driven in every transient, so a pin that an arc does not move is held at its inactive level (SCE low, SCD, SET_B high).

## Delay tables

Delays and slews use the kit's 7 input slews by its 7 loads plus the loads in `added_loads` of `spec/criteria.tcl` (6.6 and 12.2 fF), which split the kit's first load interval; the grid study (`bin/epcorner grid-study`, `reports/grid_study.md`) shows why. One transient measures both edges of a clocked or combinational arc of one output: a capture of 1, then a capture of 0. A clear or preset arc takes one transient per side state. The measured output carries the table's load and any other output the least grid load. Each event must leave the output within 2 % of the supply of its new rail at the end of its settling window, or the point fails.

| arc | timing_type | transient |
|---|---|---|
| CLK to Q, Q_N of a flip-flop | rising_edge | a capture of 1, then of 0 |
| RESET_B, SET_B to Q, Q_N | clear, preset | the asserting edge on a stored opposite value |
| D to Q of the latch | combinational | D rises and falls with the gate held open |
| GATE_N to Q of the latch | falling_edge | the opening edge, with D already at the new value |
| CLK to GCLK of the clock gate | combinational | one CLK pulse with the enable latched high |

## Side states

A table is characterised in the side state that gives it the greatest value at each of its points. Every table with more than one legal side state is simulated (delays and slews) or searched (constraints and pulse widths) in each of its states at every point of its grid, and each entry keeps the greatest, with ties going to the first state listed. The slowest state can change across a table, so no state chosen at one point is safe. On sg13g2_dfrbp_2 the clear of Q is up to 28 ps slower with CLK low at RESET_B slews up to 0.33 ns, and up to 121 ps slower with CLK high from 0.64 ns upward (the nominal stage of the full scope at e8d4a25). The latch's GATE_N pulse width needs the wider pulse for a captured 1 at the first slew and for a captured 0 at the others. The sensitivity, corner and Monte Carlo stages run every state at each point in the same way, so a corner or sample value is the greatest over the states with the same shifts. `build/reports/SCOPE/side_states.md` gives, for each table, how many of its points each state is the greatest at and how far apart the states lie.

`bin/epcorner side-check` holds every delay and slew table with more than one legal state to direct runs in each state. It runs the centre of the last slew interval at the centres of the first, a middle and the last load interval, and the last grid point, and compares the greatest state with the library within 5 % or 2 ps. CI runs it on the ci library, and the main job leaves out a table that misses and lists it. Its report is `build/reports/SCOPE/side_check.md`.

| table | legal side states |
|---|---|
| clear and preset arcs of a flip-flop | clock low or high, data low or high |
| CLK to Q of a scan flip-flop | scan enable low (capturing D) or high (capturing SCD) |
| setup and hold of SCE | D and SCD at different levels, either way round |
| clear arc of the latch | gate open or closed, data low or high, where Q starts at 1 |
| CLK to GCLK | GATE high, SCE high, or both |
| pulse width of a clock or gate | storing 1 or storing 0 |
| pulse width of a clear or set | the other inputs low or high |
| every other table | one state |

## Constraints

Every constraint is a search over the separation between the 50 % points of the constrained and the related edge. A larger separation always passes. Two rules decide whether a separation passes, and `spec/cells.tcl` gives each constraint table its rule.

| rule | passes when | used for |
|---|---|---|
| S | the output ends at its new level and its delay is at most 10 % over a reference delay, measured with the separation at 5 ns | setup, hold, recovery and pulse width of the flip-flops; setup and recovery of the latch (on the D-to-Q and RESET_B-to-Q delay); the clock gate's enabling setup (on the CLK-to-GCLK delay) and its disabling hold |
| K | the output stays within 10 % of the supply of its old level from the edge to the end of the window | removal; hold and removal of the latch; the clock gate's disabling setup and enabling hold (no GCLK pulse) |

The clock gate's disabling hold judges the GCLK pulse as a whole, because a GATE edge just too early cuts the pulse short while GCLK still ends low. GCLK must reach the supply less half the keep band (1.14 V) no more than 10 % later after CLK starts to rise than at the reference separation, stay above the supply less the band (1.08 V) from then until CLK starts to fall, and fall no more than 10 % later after CLK falls than at the reference. `bin/epcorner gate-holds` runs both holds of GATE at the middle point at the written value, 1 ps short and 30 % short, and writes `reports/clock_gate_holds.md`.

Every search starts from its best prediction and brackets it by a margin. In the nominal run a table is searched row by row, and a point is predicted from the answers before it: from the plane through its three neighbours above and to the left, or else by carrying the last two answers of its row or column on in proportion to the axis step, each with the nominal margin (`margin_nominal`, 2 ps). A point with a single neighbour starts from that answer, and the first point of a table from the plan's guess, each with the coarse scan step (20 ps). In a variant, such as a sensitivity run, every search starts from the nominal answer at the same point with the variant margin (`margin_variant`, 0.5 ps). The search first tries the prediction plus the margin and then the prediction less the margin. A side that does not hold is moved out again with its distance doubled, until one separation passes and one fails. The scan range set by the ramps bounds every step, and a search that needs more than 10 doublings or hits an end of the range twice fails the point.

The bracket is then closed by regula falsi on the measure of each end with the Illinois halving, to 0.1 ps. Under rule S the measure is the pushout, the delay less 110 % of the reference. Under rule K it is the peak departure from the kept level less the band. An end without a measure takes a bisection step instead: a rule-S end whose output did not switch, or a rule-K end whose output crossed half the supply, because its peak then sits at the other rail whatever the separation. The passing end is the answer. The search fails the point if the bracket is still open after 24 closing steps. Each result line carries the search's transients, closing steps and doublings, and each stage prints its average transients a search.

The rule-S reference depends only on the edge that the delay is timed from. A session therefore measures it once for each table, side state and ramp of that edge, and the other searches of the same table reuse it: a 7 by 7 table needs 7 references instead of 49. The disabling hold of the clock gate times its fall just after the enable's edge, so it measures its reference at every point.

A pulse narrower than one ramp is a triangle whose 50 % width is still the separation, so its peak falls short of the rail. The constraint axes are the kit's four constraint slews with 0.0966, 0.174 and 0.3294 ns added in the first interval. A table whose curve bends inside the last interval (1.263 to 2.5074 ns) gains 1.8852 ns on both axes through `added_slews` in `spec/cells.tcl`, under a template of its own (`CONSTRAINT_8x8_1p8852`), and the unseen-point check then tests the middle of each of the two new intervals. The recovery of RESET_B on sg13g2_sdfrbpq_1, and the recovery of SET_B and the falling setup of SCE on sg13g2_sdfbbp_1, carry it, because they missed the bound at the middle of the last interval on the shared axis in the main job at a65126f, and no other table missed there. On an 8-point axis the middle interval is 0.51636 to 1.263 ns, which the check never tests on the 7-point axis. There the recovery of SET_B misses (main job at 8c36017), so that table stays out of the library, and the untested interval stands on `signoff/pending`. The pulse-width axis also carries `added_pulse_slews` (0.0576 ns), because the low CLK pulse of sg13g2_slgcp_1 bends where the pulse turns into a triangle and missed the unseen-point bound at the centre of the first interval without it.

## Capacitance

An input pin's capacitance is the charge that it draws from its driving source from the start of an input edge to the edge's 50 % crossing, divided by half the supply. That is the load that a driver's 50 % delay sees. The charge over the whole swing is the same in both directions and includes the charge drawn after the receiving stage has switched, so it overstates that load: on the CLK pin of sg13g2_dfrbp_1 it gave 3.75 fF, where 2.70 fF (rising) and 2.61 fF (falling) of linear load give sg13g2_slgcp_1 the same 50 % delay as a flip-flop, and the clock latency through the gate into four flip-flops came out 11.45 % above ngspice. A window between the 20 % and 80 % points is no better, because the receiving inverter switches inside it and its Miller charge is counted there.

Each transient drives the pin through two straight ramps of one slew, each starting after the cell has settled, while the other inputs hold one legal side state. The clear and preset pins, and the gate pin of the latch, fall first from their inactive level; every other pin rises first. The side states include those in which the edge flips internal nodes or the output, such as a clear falling on a stored 1 or a clock rising on new data.

| cell kind | pin | side states |
|---|---|---|
| flip-flop | CLK | stored value and D, both ways (the rising edge captures D) |
| flip-flop | D, SCD | clock low or high, stored value, and on a scan flop SCE low or high |
| flip-flop | SCE | clock low or high, D and SCD at every pair of levels |
| flip-flop | RESET_B, SET_B | clock low or high, stored value |
| latch | GATE_N | value held at closing and D while closed (opening passes D) |
| latch | D | gate open, or closed on a stored 0 or 1 |
| latch | RESET_B | gate open with D low or high, or closed with every D and stored value |
| clock gate | CLK | GATE and SCE at every pair of levels (e0t0 gives no GCLK pulse) |
| clock gate | GATE, SCE | CLK low or high, the other enable low or high |

Every state is run at every slew of the delay axis. The library takes:

| attribute | value |
|---|---|
| `rise_capacitance`, `fall_capacitance` | the greatest over the side states at the stated slew, 0.0966 ns (`capacitance_slew_index` in `spec/criteria.tcl`, the grid slew nearest the edge that sg13g2_slgcp_1 gives four flip-flops) |
| `rise_capacitance_range`, `fall_capacitance_range` | the least and the greatest over every side state and every slew of the axis |
| `capacitance` | the mean of `rise_capacitance` and `fall_capacitance`, the rule of the kit's own Liberty |

The charge to 50 % grows slowly with the slew (on the CLK pin of sg13g2_dfrbp_1 from 2.61 fF rising at 0.0186 ns to 3.07 fF at 2.5074 ns), which the ranges show. A transient that fails, or whose rising edge does not draw charge and falling edge return it, fails its pin, and the pin is written without a capacitance and listed. `bin/epcorner cap-check` repeats the measurement at the slew that the clock gate gives four flip-flops and holds it to the delay-matched load within 3 %. `bin/epcorner pin-caps` writes `reports/pin_caps.md`, which sets every pin beside the kit's values.

signoff compares pin capacitance with its own charge over the whole swing within a factor of 1.35. A pin whose charge to 50 % lies below that floor fails signoff's item although the delay-matched check and the clock latency through the gate agree with it. Such an item stays on `signoff/pending` with a reason that starts with `tool:`, and the value is not raised to pass it.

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

## Sensitivities

The sensitivity stage measures how each transistor's threshold shift moves each arc. An arc is one Liberty table, so a delay and its transition are separate arcs. Every transistor in turn is shifted by minus and by plus `slope_step` (2, in `spec/criteria.tcl`) of its own sigma from `spec/variation.tcl`, with every other transistor at zero, and each of these variants is one ngspice session that measures every arc at every point of its slope grid: both ends and the middle of each axis, 3 by 3 points, where the middle is the arc's reference point. A constraint table with more than one side state is searched in each of them there and keeps the greatest, as in the nominal table. A search starts from the nominal answer at the same point with the variant margin. The slope of an arc to a transistor at a point is the central difference, (plus less minus) over twice the shift, in ns per mV, at every point of the grid, so no slope is taken against the nominal table, whose answer can be off by part of the search resolution (finding R23). Its sign is that transistor's direction for the arc there. A transistor whose two values print alike at six digits takes the positive direction and is marked `+=`.

The statistical set of a scope names the tables that go through the sensitivity, corner and Monte Carlo stages (`sigma_tables SCOPE CELL KEYS` in `spec/cells.tcl`; a cell without a set takes every table whose nominal run passed). The ci set is CLK to Q of Q, both edges, delay and transition, and the rising and falling setup of D on sg13g2_dfrbp_1, which write every kind of sigma table and keep CI within 60 minutes on 2 cores (finding R20). The hold tables and every other table of the cell go through the statistical stages in the main job.

### Noise of a slope

A shifted run places its own time steps, so a slope carries simulation noise. The spec names, for each cell, a few noise transistors (`noise_transistors CELL TRANSISTORS` in `spec/cells.tcl`), from its data input and its output stage. The stage runs their variants a second time at `noise_step_share` of the maximum step (0.2, so 10 ps against 50 ps), and the noise of a table word (`cell_rise`, `rise_transition` and so on) at a position of the slope grid is the root mean square of the difference of their slope times sigma between the two steps, over those transistors and the cell's tables of that word. Each word is a class of its own because the edges differ: at the largest slew and the least load of CLK to Q, the rising transition's noise was about three times the falling one's, and a floor taken over both (0.19 ps there) counted every slope of the falling transition as noise, the 0.16 ps of XN16, the pull-down of Q, among them, while the corner moved that transition by 0.27 ps a sigma (a trial of the pooled classes on the ci build of this change, before the shift of two sigmas). It is written to `build/reports/SCOPE/CELL.noise.tcl`. A slope within `noise_factor` times that noise (3, in `spec/criteria.tcl`) is taken for noise: it takes the positive direction in a corner vector and counts as zero in the linear prediction, and the cell's sensitivity report names every such slope at every point with slopes of its own. `bin/epcorner noise-study` writes the figures of a build to `build/reports/SCOPE/noise_study.md` (`reports/noise_study.md` holds those of the ci build) and fails when one passes `noise_limit_ps` (0.1 ps), a twentieth of the 2 ps that the request allows a sigma table at unseen points. With a shift of one sigma the rising transition of CLK to Q reached 0.138 ps at two positions, over the limit (`reports/noise_steps.md`, clean-clone CI build at 4883319), so the stage shifts by two sigmas, which halves the noise of a slope per sigma; `bin/epcorner noise-study --compare 1` runs the noise transistors at one sigma beside the stage's figures (`reports/noise_steps.md`). A central difference over plus and minus two sigmas carries the third-order curvature of the response and no second-order term, and `bin/epcorner slope-check` holds a slope to a run at half a sigma.

The plan took the noise from transistors that are off throughout an arc, such as the PMOS of sg13g2_dfrbp_1 gated by RESET_B on CLK to Q. Being off, they leave the waveform and so its time steps untouched, and their slopes understate the noise of the transistors that move the edge: on the rising transition of CLK to Q their slopes came to 0.010 to 0.082 ps in root mean square by point, while six active transistors' slopes moved by 0.072 ps between the 50 ps and the 10 ps step (a run of the project's stage functions at both steps on the ci build of this change, outside the commands of the tool), and XP16's slope times sigma at the reference point went from 1.913 to 1.755 ps. The two-step measure is therefore the one the stage uses.

### Slopes between grid points

A point of a table off the slope grid takes each transistor's slope interpolated bilinearly, in the axis values, from the slope-grid points around it. Interpolation, not the nearest grid point, because the slopes of a table move smoothly with slew and load between the points measured (on the rising transition of CLK to Q the linear sum runs from 0.5 ps at the first point to 14 ps at the last), and a nearest point would jump at the middle of each interval. Where the slope-grid values around a point that lie outside their floors take both signs, or where the interpolated value falls inside the floor while all of them lie outside theirs, the sign there is in doubt, and the stage measures that transistor's slope at that point: the transistor is shifted by minus and plus its sigma in a session of its own and measured at every such point (finding R24). These rows carry their point like the others, and a corner takes them in place of the interpolated value.

| file | holds |
|---|---|
| `build/reports/SCOPE/sensitivities.csv` | one row for each cell, arc, point and transistor: `cell,arc,point,transistor,sigma,minus,plus,slope,sign`, the point as `I.J` (indices on the table's two axes), sigma in mV, values in ns, slope in ns per mV |
| `build/reports/SCOPE/CELL.reference_values.tcl` | the nominal value of every arc at its reference point |
| `build/reports/SCOPE/sensitivities.CELL.md` | for every arc, the five transistors with the largest slope times sigma at the reference point, the linear sum and the root-sum-square, every transistor that moves a rise table and its fall table apart, the noise of each class and position with its floor, and at every point with slopes of its own the linear sum and the slopes inside the floor |

The slope and sign are taken from the values as printed, so the file checks itself: the reader refuses a missing or unknown cell, arc or transistor, a missing row at a point of the slope grid, a repeated row, a point that does not read as `I.J`, a number that does not read, and a slope or sign that does not follow from the row's own values. An arc whose nominal table failed has no nominal answer to start its searches from. It is already left out of the library and listed, and it is not measured here. A failed measurement in any variant stops the stage, because no slope can be taken from it.

The search resolution limits what the slopes of constraints can show. A transistor that moves a setup by less than 0.1 ps at one sigma can come out with either sign, and the same holds for delay slopes below a few hundredths of a ps, where two runs differ by the simulation's own step. Such transistors fill the list of rise and fall tables pulled apart, and the report gives both sizes so that you can tell them from the transistors that matter.

The ci scope runs the sensitivities of the ci set of sg13g2_dfrbp_1 and the full scope those of every table of every cell. The samples are fixed lists in `spec/cells.tcl` (`sample SCOPE sensitivities CELLS`). `bin/epcorner sensitivities --scope SCOPE` runs the stage again from the plan and result files of an earlier nominal stage.

Two checks stand beside the stage. `bin/epcorner slope-check` runs CLK to Q `cell_rise` of sg13g2_dfrbp_1 at its reference point again with its largest transistor alone at half its sigma, and holds the change to half a sigma times the slope within `slope_check_share` of the predicted change. `bin/epcorner search-check` searches the setup and the hold of D (rising) of the same cell at their middle points twice in one session at zero shift, once from a coarse scan and once from the nominal answer with the variant margin, and requires the two to agree within the resolution.

## Statistical corners

The two statistical corners, `stat3_slow` and `stat3_fast`, are the worst-case recipe of section 7.9.3.1 of Technology Computer Aided Design: Simulation for VLSI MOSFET (equation 7.169), with n = 3 (`corner_n` in `spec/criteria.tcl`) around mos_tt. Every point of every table gets its own pair of vectors (finding R19), but in the full corner libraries only the 40 tables rebuilt at 049fdee have a vector for each point: the other 94 take one vector a table, from the slopes at its reference point (main job at 0fc68a6), and away from that point they can understate the n-sigma shift. On the slow corner every transistor is shifted by n times its own sigma in its direction for that table at that point, the sign of its slope there, so that the value grows. The fast corner shifts every transistor the other way. A slope within the noise floor, and one marked `+=`, takes the positive direction. A point of the slope grid takes its own slopes, any other point the slopes interpolated between the slope-grid points around it or those measured there (see Sensitivities). A delay and its transition are separate arcs, because one vector cannot worsen both. In CI only the ci set goes through the corners: every other table of sg13g2_dfrbp_1 is left out of the ci corner libraries with the reason that it is not in the statistical set, and stands on `signoff/pending`, and sg13g2_slgcp_1 is not in the ci corner sample, so the ci corner libraries hold no clock gate. The main job builds them all.

| file | holds |
|---|---|
| `build/reports/SCOPE/CORNER/vectors.csv` | one row for each cell, arc, table point and transistor: `cell,arc,point,transistor,sigma_mV,sign,shift_mV`, the point as `I.J` and the sign `+`, `-`, `+=` or `noise` |
| `build/reports/SCOPE/CORNER/variants/CELL/ARC@I_J.csv` | the vector of each table point as a variant file (`transistor,shift_mV`), with the bars of the arc key written as dots; `ARC.csv` holds the vector of the reference point |
| `build/liberty/SCOPE/CORNER.lib` | the corner library, named `epcorner_sg13g2_stat3_slow_1p20V_25C` or `epcorner_sg13g2_stat3_fast_1p20V_25C` |
| `build/reports/SCOPE/CORNER/left_out.txt` | every table left out of that corner, with its reason |
| `build/reports/SCOPE/corners.md` | every arc at its reference point: nominal, slow and fast values, the implied sigma of each side against the linear prediction, the count of slope-grid points within the bound, and the least ordering margin over the table |

You reproduce any point of a corner by hand with `bin/epcorner deck CELL --variant build/reports/SCOPE/CORNER/variants/CELL/ARC@I_J.csv`, which writes the whole nominal deck on that point's netlist.

Each cell and corner is one ngspice session. Every point is measured with its own vector, which an `alter` of every gate source (`@v.xdut.vsh_NAME[dc]`) sets before the point wherever it differs from the vector already set, so a delay transient that feeds four tables at nominal runs four times here. A rule-S reference is shared only by the points of a table that have the same vector, because a reference taken with another point's vector would move the pass limit (finding R22). A table is measured from its reference point outward. At the reference point a constraint search starts from the nominal answer moved by n times that point's linear sum (the sum over transistors of the absolute slope times sigma outside the noise floor), on the side of the corner. Each later point starts from the nominal answer there, moved by the deviation from nominal that the points between it and the reference point already found, carried on in proportion to the slew step as the nominal run carries its answers. The first bracket is that start plus and minus the larger of `margin_corner` and `margin_corner_share` of the move, widened by doubling where a side does not hold. The input capacitances are measured in the same session with every shift at zero, because no arc vector belongs to a pin, so the corner libraries carry the nominal pin capacitance from their own runs.

Every corner table is checked against nominal before it is written. The order fast, nominal, slow must hold at every point of every table, compared as the library prints the values. At every point of the slope grid the implied sigma of each side, its distance from nominal over n, must lie within `implied_share` of that point's linear prediction or within `implied_floor_ps`, whichever is larger. The stage then runs the corner check below on the written libraries. A table that misses any of these checks, or whose corner run failed, is left out of that corner's library, which is written again, and must stand on `signoff/pending` as `arc:CELL/KEY@CORNER` with its measured error. A delay table goes with its transition table and the other way round, because OpenSTA warns on a timing group that holds one without the other. The timed-path check then names the paths that such an edge would launch instead of timing them.

A table with more than one side state takes its slopes, and so its vector and its linear prediction, from its greatest value at each point, and the corner run takes the greatest state under that vector. Where the states lie within a few sigma of each other, another state can become the greatest under the vector, or the states trade places, and the corner then moves less than the prediction. In the full scope's rebuild at 049fdee this left out the clear and preset of sg13g2_dfrbp_2 at the fast corner, where CLK high overtakes CLK low near 0.33 ns of RESET_B slew, and four transition tables of the scan flip-flops at their largest slews or least load, where the states trade places or the greatest state responds far from additively to the shifts, each listed on `signoff/pending` with the corner run that shows it.

Signoff cannot judge these corners, because it simulates one netlist for each cell and corner, while every arc here has its own vector. The sign-off configurations therefore give them no `lib`, and their `present` rows stand on `signoff/pending` with a reason that starts with `tool:`. Three checks of the project stand in for them, and `bin/epcorner pending --corners 1` accepts those rows only when the build ran the corner check and the timed paths at both corners passed in the same run.

| check | bound | command |
|---|---|---|
| every table of both corners simulated again in a session of its own, at its last grid point and at a point off the grid on both axes (in the last interval of the first axis and above the reference point on the second), each with the vector of the table point nearest to it, against the library interpolated there | delays and slews 5 % or 2 ps, constraints 5 % or 3 ps | `bin/epcorner corner-check` |
| CLK to Q `cell_rise` of sg13g2_dfrbp_1 at its reference point in the slow corner's run, against the hand-written deck `templates/hand_delay.sp` on the netlist that `bin/epcorner deck` writes for the arc's variant file (the corner value is taken from the run, because the ordering check leaves that table out of the library) | 0.1 ps | `bin/epcorner corner-hand` |
| the shift register mapped by Yosys onto each corner library and timed by OpenSTA with no warning, against a transistor-level run with every instance at the vector of the arc timed at its reference point | 10 % | `bin/epcorner paths --corner stat3_slow`, `--corner stat3_fast` |

`bin/epcorner corners --scope SCOPE` runs the corner stage with its corner check again from the files of the earlier stages, and `--from write` checks and writes the libraries again from the corner runs' own files. `bin/epcorner run --from corners` runs the stage and then checks and publishes as the main job does. With `--arcs` and `--points` (for example `--arcs 'Q|CLK|rising_edge|cell_rise' --points '3,4 0,0 6,8'`) it runs only those tables at those grid points, applies the ordering and implied-sigma checks to them, fails on a miss and writes no library. The fault builds of the sign-off use this form.

## Monte Carlo

The Monte Carlo stage draws local threshold mismatch at random and measures what it does to every arc. A sample gives every transistor of a cell, in netlist order, three independent standard normal draws, one for each component of `spec/variation.tcl` in the order `rdd`, `ler`, `otv`. Each draw is multiplied by that component's sigma at the transistor's W and L (its coefficient over the square root of W times L in um squared), and the three are summed into the transistor's shift. The sum of independent normals is normal with the root-sum-square sigma, so a shift over its transistor's sigma is a standard normal draw.

The draws come from a generator defined in `lib/epcorner/random.tcl`, not from Tcl's `rand()`, which is one stream for the whole interpreter. It is PCG32, the XSH RR output function on a 64-bit linear congruential state, from M. E. O'Neill, PCG: A Family of Simple Fast Space-Efficient Statistically Good Algorithms for Random Number Generation (2014), seeded as the reference code's `pcg32_srandom_r`. Its state is seeded with the 64-bit FNV-1a hash (Fowler, Noll and Vo) of the text `CELL:INDEX`, and its sequence is the base seed, so a sample depends only on the base seed, the cell name and the sample index: it is the same on every machine, with any worker count and in any order. A uniform draw is (k + 0.5) / 2^32 for an output k, and the normal draws come from the basic Box-Muller transform, G. E. P. Box and M. E. Muller, A Note on the Generation of Random Normal Deviates (Annals of Mathematical Statistics 29, 1958): two uniforms u1 and u2 give sqrt(-2 ln u1) cos(2 pi u2) and then sqrt(-2 ln u1) sin(2 pi u2). A transistor takes three draws from two uniform pairs, so the sine of its second pair is dropped and the next transistor starts on a new pair.

`spec/criteria.tcl` sets the base seed (`montecarlo_seed`, 1) and the sample count (`montecarlo_samples`, 50), in CI and in the main job alike. `spec/cells.tcl` names the cells of each scope (`sample SCOPE montecarlo CELLS`) and, where a scope measures only some tables of a cell, those tables (`sigma_tables SCOPE CELL KEYS`). The ci set is CLK to Q of Q (`cell_rise`, `rise_transition`, `cell_fall`, `fall_transition`) and the rising and falling setup of D on sg13g2_dfrbp_1, which write every kind of sigma table in CI. The hold tables of D go through the samples in the main job, which takes every table of every built cell whose nominal run passed.

| file | holds |
|---|---|
| `build/reports/SCOPE/montecarlo/CELL/sample_INDEX.csv` | one sample's shifts in the variant format (`transistor,shift_mV`) |
| `build/plan/SCOPE/CELL.montecarlo.tcl` | the tables, points and measurements of the cell's samples |
| `build/results/SCOPE/montecarlo/CELL/sample_INDEX.tcl` | the parsed results of one sample's session |
| `build/reports/SCOPE/montecarlo/CELL.values.csv` | every value of every sample at every point, `key,i,j,role,sample,value_ns`; i and j are nominal indices on the sigma grid and axis values (ns, pF) on the row whose role is `off` |
| `build/reports/SCOPE/montecarlo/CELL.statistics.tcl` | the moments of every table point, or the count of samples that failed there |
| `build/reports/SCOPE/montecarlo/misses.txt` | every table whose samples missed a check, with its reason |
| `build/reports/SCOPE/montecarlo.md` | the report below, with the histograms in `montecarlo/pictures/` |

You reproduce any sample by hand with `bin/epcorner deck CELL --variant build/reports/SCOPE/montecarlo/CELL/sample_INDEX.csv`. The session of a sample runs the shifts read back from that file, so the two agree to the printed digits.

Each sample of a cell is one ngspice session that holds every measurement of that sample: every table of the set at every point of its sigma grid, and at one point off that grid. The sigma grid of a delay or transition table is 3 by 3, both ends and the middle of each axis, where the middle is the table's reference point. Constraint and pulse-width tables add the points of `sigma_constraint_slews` in `spec/criteria.tcl` to each axis (1.263 ns, so 4 by 4 on the shared constraint axis); a table with one axis takes its two ends, its middle and those points. The point off the grid is the centre of the sigma grid's upper interval on each axis, between its last two points: 1.4184 ns and 0.1695 pF on the delay tables and 1.8852 ns on both axes of the constraint tables, which is off the nominal grid of the 7-point axes. It is measured with the same samples as the grid, so most of the sampling error cancels when the sigma table's interpolation is held to it (finding R13, see LVF sigma tables). A delay transient that feeds several tables runs once a sample.

A table is measured from its reference point outward. At the reference point a constraint search starts from the nominal answer moved by the sample's linear prediction, the sum over transistors of slope times shift with the slopes of the sensitivity stage at that point. Every later point starts from the nominal answer there, moved by the sample's own deviation from nominal carried from the points of the same table already found in the session. Starting the points of the slope grid from their own slopes instead (their own linear prediction, and what the points found departed from theirs) cost more in four trials on the ci build of this change, 6.16 to 6.56 transients a search against 5.86, most of it on the added 1.263 ns row and column, so the stage keeps the carried start and `signoff/pending` holds the search cost as `figure:montecarlo-search-cost`. Deviations are carried as follows: a point inside four done points takes their bilinear interpolation in the axis values, a point off both reference lines the plane through them (the deviation at the row's reference point plus that at the column's, less the reference point's), another point the line through the two nearest done points of its row or column, in proportion to the slew step, and otherwise the nearest done neighbour's deviation. The point off the grid, which no nominal run measured, starts from the nominal table interpolated there, moved by the deviations of the four sigma-grid points around it interpolated bilinearly (two on a one-axis table). The first bracket is that start plus and minus the larger of `margin_sample` and `margin_sample_share` of the move, widened by doubling where a side does not hold, with the bracket rules of the earlier stages. The stage prints its transients a search at each place of the sigma grid and off it.

The statistics of each table point are taken over the samples, in ns: the mean; the standard deviation with N - 1; the skewness and excess kurtosis by the bias-adjusted estimators G1 and G2 of D. N. Joanes and C. A. Gill, Comparing Measures of Sample Skewness and Kurtosis (The Statistician 47, 1998), G1 = n / ((n - 1)(n - 2)) times the sum of cubed deviations over s cubed, and G2 = n (n + 1) / ((n - 1)(n - 2)(n - 3)) times the sum of fourth powers over s to the fourth, less 3 (n - 1)^2 / ((n - 2)(n - 3)); the standard error of the standard deviation, s / sqrt(2 (N - 1)), which holds for normal samples; and the least and greatest sample. The kurtosis needs at least four samples, and the stage refuses fewer. A failed measurement in any sample fails its table at that point: the point gets no statistics, the table is written to the misses with the count of failed samples, and it must stand on `signoff/pending` as `arc:CELL/KEY@montecarlo`. No statistic is taken over the samples that passed, because failures gather at the extreme shifts.

| check | bound | where |
|---|---|---|
| the moments of a small set of values against the textbook formulas worked in the test | 1e-9 relative | `tests/montecarlo.test` (moments-1) |
| one transistor's shift in one sample, recomputed in the test from the generator's draws and the spec's components | exact to the printed digits | `tests/montecarlo.test` (sample-1) |
| PCG32 at seed 42 and sequence 54 against the published outputs of the PCG demonstration program, and FNV-1a against the published values of its test strings | exact | `tests/montecarlo.test` (generator-1, generator-3) |
| the shifts of every transistor of a cell over all samples, each over its own sigma, pooled: mean and standard deviation | within three standard errors of 0 and 1 | the stage, which stops when it misses, in `montecarlo.md` |
| the first three samples drawn in two orders, against each other and the stage's files; and run with 1 and with 2 workers | byte for byte | `bin/epcorner montecarlo-order`, in CI |
| sample 1 re-simulated with the hand-written deck `templates/hand_delay.sp` on the netlist that `bin/epcorner deck` writes from its shift file: CLK to Q `cell_rise` at the reference point | 0.1 ps | `bin/epcorner montecarlo-hand`, in CI |
| the standard deviation at each table's reference point against the root-sum-square of slope times sigma from the sensitivity stage | within three standard errors of the deviation | the stage; a table that misses stands on `signoff/pending` |

The last check catches a factor of 2 in the sampler or a sigma in the wrong unit, not the agreement of the two methods, which the validation run of the next release proves with 200 samples.

`bin/epcorner montecarlo --scope SCOPE` runs the stage alone from the files of the nominal and sensitivity stages, `--samples N` runs only the first N samples, and `--from statistics` takes the statistics, the checks and the report again from the sample results of an earlier run. Either way it builds the sigma tables again and writes the scope's library again with them. `bin/epcorner run --from corners` runs the corners and the samples again in one pool.

## LVF sigma tables

The nominal library carries the Monte Carlo sigma of every table whose samples passed their checks, as Liberty's LVF groups with `sigma_type : early_and_late`: `ocv_sigma_cell_rise` and `ocv_sigma_cell_fall` beside the delays, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` beside the transitions, and `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` beside the constraints and pulse widths, each in the timing group of its nominal table. A sigma table holds the standard deviation, with N - 1, of the samples at every point of the table's sigma grid, in ns, on its own `lu_table_template`: `SIGMA_DELAY_3x3` (input transition and output load), `SIGMA_CONSTRAINT_4x4` (constrained and related pin transition) and `SIGMA_MPW_4`. A table whose sigma grid differs from the shared one, such as a constraint table with 1.8852 ns added to its nominal axis, gets a template whose name adds the values that the shared grid lacks. The sigma tables hold the spread from threshold mismatch alone: a sample shifts only each transistor's threshold, and leaves out the kit's other mismatch parameters (its ngspice mismatch model of the low-voltage MOS also varies each transistor's mobility factor, width and length).

The sigma grid of the constraint tables gains 1.263 ns on both axes (`sigma_constraint_slews`). On the 3 by 3 grid of the ci build at 0fc68a6, the interpolated sigma of the four constraint tables of D overstated the samples at 1.263 ns on both axes by 2.50 to 3.40 ps (9 to 12 %), against 5 % or 2 ps, because the sigma grows faster than linearly across 0.3294 to 2.5074 ns, while the four CLK to Q tables came within 1.5 ps of theirs (finding R13). The delay tables keep their 3 by 3 grid.

Each table is held at its point off the grid, the centre of the sigma grid's upper interval on each axis, which the same samples measure: the deviation of the samples there and the sigma table interpolated there must agree within `sigma_unseen_pct` (5 %) of the samples' deviation or `sigma_unseen_ps` (2 ps), whichever is larger. This is an accuracy gate. In CI a miss fails the LVF check. In the main job the table gets no sigma table and must stand on `signoff/pending` as `arc:CELL/KEY@lvf` with its error. A table whose samples missed a check of the Monte Carlo stage gets no sigma table either, and stands there as `arc:CELL/KEY@montecarlo`.

After the library is written, `bin/epcorner lvf-check --scope SCOPE` checks it in three ways.

| check | bound | catches |
|---|---|---|
| every sigma value read back from the written library through `libparse.tcl`, against the standard deviation recomputed from the samples' values file; every table of the samples present in the timing group of its nominal table, with `sigma_type : early_and_late` and the sigma grid's axes, unless it missed; no other LVF group | half a unit of the printed fifth decimal (5e-6 ns) | a swapped rise and fall, a wrong unit, a table in the wrong timing group or on the wrong grid |
| OpenSTA on `sta/shift.v`, and in the main job also on `sta/lvf_registers.v` (one register of each flip-flop and of the latch, each output at its own load; the latch's arc starts at GATE_N on the falling clock), with an ideal clock, in `scalar` mode: every CLK to Q delay of `report_checks` against the nominal table at the reported clock slew and load | half a unit of the report's sixth decimal, plus what the same rounding of the slew and load moves the table | a mode that adds sigma where it must not |
| the same in `normal` mode at quantile 3, against the nominal table plus 3 times the sigma table, both interpolated bilinearly by `interp.tcl` | the same | a sigma table that OpenSTA reads otherwise than it is written, a factor of 2 in the sigma |
| the samples' deviation at the point off the grid against the sigma table there | 5 % or 2 ps | too coarse a sigma grid |

The OpenSTA check sets the mode and the quantile in `sta/lvf.tcl` before the library is read, because OpenSTA 3.1 crashes when the mode is changed after timing has been computed. With an ideal clock the CLK to Q arc is the first arc of each path that carries sigma, so its increment is its own nominal delay plus 3 times its own sigma; behind an arc that carries sigma OpenSTA adds the variances along the path, and an arc's increment is no longer its own sigma (finding R17). OpenSTA 3.1 reads `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` with no warning but does not apply them, because its reader looks the groups up under a misspelled name (`ocv_sigma_{}_constraiint`). The constraint sigma tables are therefore held to the samples directly, by the read-back and the point off the grid, and a setup or hold time in an OpenSTA report is the nominal table's in either mode. With an ideal clock OpenSTA 3.1 finds no path from the clock gate's CLK pin through GCLK, so CLK to GCLK of sg13g2_slgcp_1 is not timed by this check; its sigma tables are held by the read-back and the point off the grid alone, and `signoff/pending` lists it as `case:lvf-sta-clock-gate`.

| file | holds |
|---|---|
| `build/reports/SCOPE/lvf/sigma.tcl` | the sigma tables and their templates, which every later write of the library takes |
| `build/reports/SCOPE/lvf/unseen.tcl` | every table's deviation at its reference point and off the grid, with the interpolation and the verdict |
| `build/reports/SCOPE/lvf/misses.txt` | every table left out off the grid, with its error |
| `build/reports/SCOPE/lvf.md` | the report of the LVF check, copied to `reports/lvf.md` (ci) and `reports/full/lvf.md` (main job) |

## Job lists and stages

Each stage writes its own job list once the files it reads exist: `build/jobs/SCOPE/nominal.txt` before the nominal sessions start, `build/jobs/SCOPE/sensitivities.CELL.txt` when that cell's nominal results file has been written, and `build/jobs/SCOPE/corners.CELL.txt` and `build/jobs/SCOPE/montecarlo.CELL.txt` when that cell's own sensitivity table `build/reports/SCOPE/sensitivities.CELL.csv` has been written, which happens as its last sensitivity session ends. A cell's corner sessions and its Monte Carlo samples join the pool then, the corners first, while the other cells' earlier stages still run. Each line is a self-contained shell command that changes into its run folder and starts ngspice with the kit's environment, so you can hand a list to GNU parallel, or submit it as a Slurm array that depends on the array of the stage before. The local pool runs the same lines with one worker a core. No result depends on the worker count or the order in which sessions end. `bin/epcorner jobs --scope SCOPE` prints the lists in stage order, each with the file it waits for.

Each stage prints one line with its sessions, transients, average transients a search, wall time and an estimate on 2 cores, which `tests/run` gathers into the CI summary and `reports/cost.md` keeps.

## Liberty

The library is named `epcorner_sg13g2_tt_1p20V_25C`. Units, thresholds, slew derate, defaults, operating conditions and wire loads are taken from the kit header. The delay template carries the added loads, and the constraint and pulse-width templates carry the extended axes. Each cell has `pg_pin` groups, area from the kit LEF, the measured capacitances, and on every timing group `related_pin`, `timing_type` (left out for a combinational arc, which is Liberty's default) and, on delay arcs, `timing_sense`. Times are printed in ns with five decimals and capacitances in pF with six, so that a rebuilt library can be compared with a committed one.

| cell | state group and pin attributes |
|---|---|
| flip-flops | `ff (IQ,IQN)` with `clocked_on`, `next_state` and `clear`; the scan flip-flops add the scan term to `next_state`, `nextstate_type` on D, SCD and SCE, and `when` with `sdf_cond` on the setup and hold of D (SCE low) and SCD (SCE high); sg13g2_sdfbbp_1 adds `preset` and the two `clear_preset_var` values read from a simulation with both asserted |
| sg13g2_dllrq_1 | `latch (IQ,IQN)` with `enable : "!GATE_N"`, `data_in : "D"` and `clear : "!RESET_B"`, and `clock : true` on GATE_N |
| sg13g2_slgcp_1 | `clock_gating_integrated_cell : "latch_posedge_precontrol"`, a `statetable` over CLK, GATE and SCE with the internal pin int_GATE, `state_function : "CLK * int_GATE"` on GCLK, and the `clock_gate_clock_pin`, `clock_gate_enable_pin`, `clock_gate_test_pin` and `clock_gate_out_pin` attributes |

The kit's Liberty writes `clock_gate_test_pin` as a quoted string; it is written here as the boolean. The latch's RESET_B has two timing groups on Q: `clear` (Q falls as RESET_B falls) and `preset`, positive unate, for its release with GATE_N low and D high, which lets Q rise. The release is measured with the clear asserted from the start, so Q starts low.

## Checks

The sign-off command `signoff` judges the written libraries. The project's own checks cover what it does not judge.

| check | bound | command |
|---|---|---|
| every constraint table at unseen slews against a direct search | 5 % or 3 ps | `bin/epcorner check-constraints` |
| every delay and slew table with more than one legal side state, in each state at the last slew interval and the last grid point, the greatest against the library | 5 % or 2 ps | `bin/epcorner side-check` |
| clock-to-capture paths of the shift register, OpenSTA against a transistor-level run | 10 % | `bin/epcorner paths` |
| the same for the register behind the clock gate (CI, ci library) and the scan register behind it (main job, full library), with the clock latency through the gate | 10 % | `bin/epcorner paths --design gated`, `--design scan` |
| the CLK capacitance of sg13g2_dfrbp_1 at the slew that sg13g2_slgcp_1 gives four flip-flops, against the linear load that gives the gate the same 50 % delay | 3 % | `bin/epcorner cap-check` |
| every input pin against the kit's typical Liberty | reported, not gated | `bin/epcorner pin-caps` |
| both holds of the clock gate's enable at the written value, 1 ps short and 30 % short | a run, not a gate | `bin/epcorner gate-holds` |
| delays at the spec's time step against a step ten times smaller | 0.5 ps | `bin/epcorner step-study` |
| one device of each class swept through the shift layer at plus and minus 20 mV: the gate voltage at the kit device's current at half the supply moves by the shift, in the weakening direction | 1 % of the shift | `bin/epcorner device-check` |
| the CLK-to-Q delays and slews and one setup of the ci cell on the layer at zero against the kit netlist | 0.1 ps (`zero_shift_ps`) | `bin/epcorner zero-check` |
| one transistor's sigma (0.42 um by 0.13 um) against a hand calculation | 0.1 % | `tests/variation.test` |
| CLK to Q `cell_rise` of sg13g2_dfrbp_1 with its largest transistor at half a sigma against the slope's linear prediction | 10 % of the predicted change (`slope_check_share`) | `bin/epcorner slope-check` |
| one setup and one hold point of sg13g2_dfrbp_1 searched from the nominal answer against a search from a coarse scan | the search resolution, 0.1 ps | `bin/epcorner search-check` |
| a variant answer outside a 0.01 ps first bracket, found by widening and not clipped | the resolution of a coarse scan of the same variant | `tests/search.test` |
| the sensitivity stage with one and with two workers | byte for byte | `tests/sensitivity_stage.test` |
| the pending list holds no accuracy check, and lists every table left out; a `tool:` row of signoff's capacitance item counts only when the capacitance check and the gated register passed in the same run (`--capacitance 1`), and a statistical corner's row only when the build ran the corner check and the register passed at both corners (`--corners 1`); every table a corner left out stands as `arc:CELL/KEY@CORNER` | none may be missing | `bin/epcorner pending` |

Before the main job publishes anything, it runs the constraint check and the side check on every cell of the full scope. A table that misses is left out of the library, which is written again from the plan and result files, and it must stand on `signoff/pending` by name with its error, or the job stops. The job then times the scan register (`bin/epcorner paths --design scan`), and a miss there also stops it, so the committed library and reports stay as they were. Only then is the library published and signed off, and `reports/full/constraints.md`, `reports/full/side_states.md`, `reports/paths.scan.tt.md` and `reports/reference.md` with its histograms are written. `bin/epcorner run --from write` repeats these steps from the files of an earlier run without simulating again. The clock latency through the gate, OpenSTA's latency at GCLK against the simulated CLK to GCLK delay, is held to the same 10 % as the paths in the same report.

A build whose statistical stages ran on part of the tables (a statistical set named in a copy of the spec) is turned into full libraries by `bin/epcorner assemble --scope full`. It needs the nominal stage of every cell in the same build. Every nominal table outside the set must print exactly as in the committed `liberty/full/tt.lib`, or the command stops, because only then do the committed sigma and corner tables still belong to it. The libraries are then written with the build's tables of the set and the committed sigma and corner tables of every other table, and a table that the committed library left out stays out. Every table outside the set is read back against the committed one, OpenSTA times the LVF registers on the assembled nominal library in both modes, and `build/reports/full/assembly.md` lists what came from where. With `--publish 1` the libraries are published and signed off as the main job does.

The zero check measured differences of 0.001 ps on the delays and slews and 0.006 ps on the setup (`reports/zero_shift.md` names its run). Its bound is the search resolution, because two searches may close their brackets at different steps.

## Deliberate test bugs

Each fault that the request names is a patch in `tests/faults/`, listed as a `[[fault]]` entry in `signoff/epcorner.toml`, and so is one fault of the LVF writer. `signoff run` applies each patch to a copy of the project and requires the named command to fail with the named text.

| fault | patch | caught by |
|---|---|---|
| the root-sum-square replaced by a linear sum | `linear_sum.patch` | the hand calculation in `tests/variation.test`, on components 3.0, 2.0 and 1.2 mV um (a linear sum 63 % over the root-sum-square) |
| the shift applied to NMOS only | `nmos_only.patch` | the PMOS sweeps of `bin/epcorner device-check` |
| the sensitivity sign of CLK to Q `cell_rise` turned round | `sensitivity_sign.patch` | the ordering check of a small corner build of that arc at three grid points, where the slow corner comes out below nominal |
| n multiplying the corner's distance from nominal where it should divide | `n_multiplies.patch` | the implied-sigma check of the same small build, where the implied sigma reads nine times the linear prediction |
| the writer putting the sigma of CLK to Q `cell_rise` in `ocv_sigma_cell_fall` and that of `cell_fall` in `ocv_sigma_cell_rise` | `lvf_swap.patch` | the read-back of `bin/epcorner lvf-check`, after `bin/epcorner montecarlo --from statistics` has written the library again from the stored sample statistics |
