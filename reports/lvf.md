# LVF sigma tables

Made by `bin/epcorner lvf-check --scope ci` at commit 4955748.

The nominal library build/liberty/ci/tt.lib carries an LVF table with `sigma_type : early_and_late` beside every table whose Monte Carlo samples passed their checks, in the same timing group: `ocv_sigma_cell_rise` and `ocv_sigma_cell_fall` beside the delays, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` beside the transitions, and `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` beside the constraints. Each value is the standard deviation, with N - 1, of the samples at that point of the table's sigma grid, in ns.

## Sigma tables

Every table is also held at one point off its sigma grid, the centre of the grid's upper interval on each axis, which the same samples measured: the deviation of the samples there against the table interpolated there must agree within 5.0 % or 2.0 ps, whichever is larger. A table that misses is left out of the library. Every value of the written tables was then read back from the library and compared with the deviation recomputed from the samples' values file, to the printed precision (read back: values compared, largest difference).

| cell | table | sigma grid | sigma at the reference point (ps) | point off the grid | samples there (ps) | table there (ps) | error (ps) | bound (ps) | read back | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_rise | 3 by 3 | 6.736 | (1.4184, 0.1695) | 21.788 | 21.951 | +0.163 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|rise_transition | 3 by 3 | 1.611 | (1.4184, 0.1695) | 6.770 | 6.731 | -0.038 | 2.000 | 9, 0.0050 ps | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_fall | 3 by 3 | 6.537 | (1.4184, 0.1695) | 22.615 | 24.001 | +1.386 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|fall_transition | 3 by 3 | 3.181 | (1.4184, 0.1695) | 13.309 | 13.279 | -0.030 | 2.000 | 9, 0.0045 ps | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | 4 by 4 | 8.692 | (1.8852, 1.8852) | 40.839 | 41.761 | +0.922 | 2.042 | 16, 0.0049 ps | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|fall_constraint | 4 by 4 | 7.986 | (1.8852, 1.8852) | 38.822 | 39.545 | +0.723 | 2.000 | 16, 0.0044 ps | pass |

## OpenSTA

OpenSTA timed sta/shift.v, mapped by Yosys onto the library, each with an ideal clock of 0.05 ns transition (its .sdc file beside it), once in `scalar` mode and once in `normal` mode at quantile 3, each mode set before the library was read (sta/lvf.tcl). With an ideal clock the clock to Q arc (from CLK, or from GATE_N on the latch, whose arc starts on the falling clock) is the first arc of each path that carries sigma, so its increment in `report_checks` is its own nominal delay plus 3 times its own sigma. Each clock to Q delay of the report must equal the nominal table in scalar mode, and the nominal table plus 3 times the sigma table in normal mode, both interpolated bilinearly at the reported clock slew and load, within half a unit of the report's sixth decimal plus what that rounding of the slew and load moves the expected value.

| instance | cell | edge | clock slew (ns) | load (pF) | nominal table (ns) | sigma table (ps) | scalar (ns) | normal (ns) | nominal + 3 sigma (ns) | tolerance (ns) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| shift/_4_ | sg13g2_dfrbp_1 | rise | 0.050000 | 0.001414 | 0.193728 | 3.508 | 0.193728 | 0.204252 | 0.204252 | 0.000002 | pass |
| shift/_4_ | sg13g2_dfrbp_1 | fall | 0.050000 | 0.001397 | 0.173611 | 2.270 | 0.173611 | 0.180421 | 0.180421 | 0.000002 | pass |
| shift/_5_ | sg13g2_dfrbp_1 | rise | 0.050000 | 0.001414 | 0.193728 | 3.508 | 0.193728 | 0.204252 | 0.204252 | 0.000002 | pass |
| shift/_5_ | sg13g2_dfrbp_1 | fall | 0.050000 | 0.001397 | 0.173611 | 2.270 | 0.173611 | 0.180421 | 0.180421 | 0.000002 | pass |
| shift/_6_ | sg13g2_dfrbp_1 | rise | 0.050000 | 0.001414 | 0.193728 | 3.508 | 0.193728 | 0.204252 | 0.204252 | 0.000002 | pass |
| shift/_6_ | sg13g2_dfrbp_1 | fall | 0.050000 | 0.001397 | 0.173611 | 2.270 | 0.173611 | 0.180421 | 0.180421 | 0.000002 | pass |
| shift/_7_ | sg13g2_dfrbp_1 | rise | 0.050000 | 0.010000 | 0.220768 | 3.558 | 0.220768 | 0.231443 | 0.231443 | 0.000002 | pass |
| shift/_7_ | sg13g2_dfrbp_1 | fall | 0.050000 | 0.010000 | 0.196963 | 2.575 | 0.196963 | 0.204686 | 0.204686 | 0.000002 | pass |

OpenSTA 3.1 reads `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` with no warning but does not apply them, because its reader looks the groups up under a misspelled name (`ocv_sigma_{}_constraiint`), so the constraint sigma tables are held to the samples by the read-back and the point off the grid alone.

0 tables left out off the grid, 0 problems.

