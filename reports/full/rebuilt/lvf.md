# LVF sigma tables

Made by `bin/epcorner lvf-check --scope full` at commit 4d42009.

The nominal library build/liberty/full/tt.lib carries an LVF table with `sigma_type : early_and_late` beside every table whose Monte Carlo samples passed their checks, in the same timing group: `ocv_sigma_cell_rise` and `ocv_sigma_cell_fall` beside the delays, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` beside the transitions, and `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` beside the constraints. Each value is the standard deviation, with N - 1, of the samples at that point of the table's sigma grid, in ns.

## Sigma tables

Every table is also held at one point off its sigma grid, the centre of the grid's upper interval on each axis, which the same samples measured: the deviation of the samples there against the table interpolated there must agree within 5.0 % or 2.0 ps, whichever is larger. A table that misses is left out of the library. Every value of the written tables was then read back from the library and compared with the deviation recomputed from the samples' values file, to the printed precision (read back: values compared, largest difference).

| cell | table | sigma grid | sigma at the reference point (ps) | point off the grid | samples there (ps) | table there (ps) | error (ps) | bound (ps) | read back | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_rise | 3 by 3 | 6.736 | (1.4184, 0.1695) | 21.788 | 21.951 | +0.163 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|rise_transition | 3 by 3 | 1.611 | (1.4184, 0.1695) | 6.770 | 6.731 | -0.038 | 2.000 | 9, 0.0050 ps | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_fall | 3 by 3 | 6.537 | (1.4184, 0.1695) | 22.615 | 24.001 | +1.386 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|fall_transition | 3 by 3 | 3.181 | (1.4184, 0.1695) | 13.309 | 13.279 | -0.030 | 2.000 | 9, 0.0045 ps | pass |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|cell_fall | - | - | - | - | - | - | - | - | left out: standard deviation 4.375 ps at the reference point against a root-sum-square of 5.744 ps, -1.369 ps against 1.326 ps (3 standard errors of 50 samples) |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|fall_transition | 3 by 3 | 3.165 | (1.4184, 0.1695) | 13.270 | 13.261 | -0.009 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|cell_rise | 3 by 3 | 4.449 | (1.4184, 0.1695) | 17.402 | 18.596 | +1.194 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|rise_transition | 3 by 3 | 1.738 | (1.4184, 0.1695) | 7.801 | 7.731 | -0.071 | 2.000 | 9, 0.0033 ps | pass |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|cell_fall | 3 by 3 | 6.307 | (1.4184, 0.1695) | 17.561 | 18.315 | +0.755 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|fall_transition | 3 by 3 | 1.117 | (1.4184, 0.1695) | 4.785 | 4.763 | -0.021 | 2.000 | 9, 0.0042 ps | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|cell_rise | 3 by 3 | 5.407 | (1.4184, 0.1695) | 17.437 | 17.745 | +0.308 | 2.000 | 9, 0.0044 ps | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|rise_transition | 3 by 3 | 1.165 | (1.4184, 0.1695) | 2.653 | 2.932 | +0.279 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_rise | 3 by 3 | 6.329 | (1.4184, 0.1695) | 19.514 | 19.932 | +0.418 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|rise_transition | 3 by 3 | 1.635 | (1.4184, 0.1695) | 6.938 | 6.900 | -0.038 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_fall | 3 by 3 | 6.126 | (1.4184, 0.1695) | 21.739 | 22.813 | +1.074 | 2.000 | 9, 0.0045 ps | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|fall_transition | 3 by 3 | 2.869 | (1.4184, 0.1695) | 12.176 | 12.098 | -0.079 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|cell_fall | 3 by 3 | 5.537 | (1.4184, 0.1695) | 20.560 | 22.303 | +1.743 | 2.000 | 9, 0.0037 ps | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|fall_transition | 3 by 3 | 2.515 | (1.4184, 0.1695) | 12.115 | 13.432 | +1.317 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_rise | 3 by 3 | 7.619 | (1.4184, 0.1695) | 23.712 | 23.902 | +0.190 | 2.000 | 9, 0.0047 ps | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|rise_transition | 3 by 3 | 1.579 | (1.4184, 0.1695) | 6.607 | 6.603 | -0.005 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_fall | 3 by 3 | 7.743 | (1.4184, 0.1695) | 26.740 | 27.708 | +0.968 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|fall_transition | 3 by 3 | 3.225 | (1.4184, 0.1695) | 13.332 | 13.356 | +0.024 | 2.000 | 9, 0.0047 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_rise | 3 by 3 | 6.778 | (1.4184, 0.1695) | 23.366 | 23.772 | +0.406 | 2.000 | 9, 0.0042 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|rise_transition | 3 by 3 | 1.749 | (1.4184, 0.1695) | 7.644 | 7.573 | -0.072 | 2.000 | 9, 0.0044 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_fall | 3 by 3 | 9.589 | (1.4184, 0.1695) | 30.249 | 31.302 | +1.053 | 2.000 | 9, 0.0046 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|fall_transition | 3 by 3 | 3.642 | (1.4184, 0.1695) | 16.780 | 16.619 | -0.161 | 2.000 | 9, 0.0046 ps | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|cell_fall | 3 by 3 | 5.318 | (1.4184, 0.1695) | 18.745 | 21.271 | +2.526 | 2.000 | - | miss |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|fall_transition | 3 by 3 | 3.218 | (1.4184, 0.1695) | 13.390 | 13.348 | -0.042 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|cell_rise | 3 by 3 | 5.028 | (1.4184, 0.1695) | 16.608 | 18.393 | +1.785 | 2.000 | 9, 0.0036 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|rise_transition | 3 by 3 | 1.851 | (1.4184, 0.1695) | 7.533 | 7.590 | +0.057 | 2.000 | 9, 0.0040 ps | pass |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|cell_rise | 3 by 3 | 4.252 | (1.4184, 0.1695) | 13.782 | 15.111 | +1.329 | 2.000 | 9, 0.0045 ps | pass |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|rise_transition | 3 by 3 | 1.591 | (1.4184, 0.1695) | 6.606 | 6.613 | +0.007 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|cell_fall | 3 by 3 | 4.650 | (1.4184, 0.1695) | 16.389 | 18.465 | +2.076 | 2.000 | - | miss |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|fall_transition | 3 by 3 | 3.655 | (1.4184, 0.1695) | 16.771 | 16.535 | -0.236 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|cell_fall | 3 by 3 | 4.489 | (1.4184, 0.1695) | 15.732 | 18.242 | +2.510 | 2.000 | - | miss |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|fall_transition | 3 by 3 | 3.316 | (1.4184, 0.1695) | 14.921 | 14.487 | -0.435 | 2.000 | 9, 0.0041 ps | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | 3 by 3 | 5.728 | (1.4184, 0.1695) | 19.885 | 20.299 | +0.414 | 2.000 | 9, 0.0047 ps | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|rise_transition | 3 by 3 | 1.666 | (1.4184, 0.1695) | 7.031 | 6.936 | -0.095 | 2.000 | 9, 0.0040 ps | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_fall | 3 by 3 | 3.804 | (1.4184, 0.1695) | 15.891 | 17.888 | +1.997 | 2.000 | 9, 0.0043 ps | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|fall_transition | 3 by 3 | 2.794 | (1.4184, 0.1695) | 11.862 | 11.592 | -0.270 | 2.000 | 9, 0.0048 ps | pass |

## OpenSTA

OpenSTA timed sta/shift.v and sta/lvf_registers.v, mapped by Yosys onto the library, each with an ideal clock of 0.05 ns transition (its .sdc file beside it), once in `scalar` mode and once in `normal` mode at quantile 3, each mode set before the library was read (sta/lvf.tcl). With an ideal clock the clock to Q arc (from CLK, or from GATE_N on the latch, whose arc starts on the falling clock) is the first arc of each path that carries sigma, so its increment in `report_checks` is its own nominal delay plus 3 times its own sigma. Each clock to Q delay of the report must equal the nominal table in scalar mode, and the nominal table plus 3 times the sigma table in normal mode, both interpolated bilinearly at the reported clock slew and load, within half a unit of the report's sixth decimal plus what that rounding of the slew and load moves the expected value.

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
| lvf_registers/r_dfrbp_1 | sg13g2_dfrbp_1 | rise | 0.050000 | 0.004000 | 0.202352 | 3.523 | 0.202352 | 0.212922 | 0.212922 | 0.000002 | pass |
| lvf_registers/r_dfrbp_1 | sg13g2_dfrbp_1 | fall | 0.050000 | 0.004000 | 0.181209 | 2.362 | 0.181209 | 0.188296 | 0.188296 | 0.000002 | pass |
| lvf_registers/r_dfrbp_2 | sg13g2_dfrbp_2 | rise | 0.050000 | 0.020000 | 0.267684 | none | 0.267684 | 0.267684 | 0.267684 | 0.000001 | pass |
| lvf_registers/r_dfrbp_2 | sg13g2_dfrbp_2 | fall | 0.050000 | 0.020000 | 0.230645 | none | 0.230645 | 0.230645 | 0.230645 | 0.000001 | pass |
| lvf_registers/r_dllrq_1 | sg13g2_dllrq_1 | rise | 0.050000 | 0.030000 | 0.299752 | none | 0.299752 | 0.299752 | 0.299752 | 0.000002 | pass |
| lvf_registers/r_dllrq_1 | sg13g2_dllrq_1 | fall | 0.050000 | 0.030000 | 0.237462 | none | 0.237462 | 0.237462 | 0.237462 | 0.000002 | pass |
| lvf_registers/r_sdfbbp_1 | sg13g2_sdfbbp_1 | rise | 0.050000 | 0.120000 | 0.626052 | 6.075 | 0.626052 | 0.644277 | 0.644277 | 0.000002 | pass |
| lvf_registers/r_sdfbbp_1 | sg13g2_sdfbbp_1 | fall | 0.050000 | 0.120000 | 0.515680 | 9.008 | 0.515680 | 0.542703 | 0.542703 | 0.000002 | pass |
| lvf_registers/r_sdfrbpq_1 | sg13g2_sdfrbpq_1 | rise | 0.050000 | 0.050000 | 0.325312 | 4.008 | 0.325312 | 0.337335 | 0.337335 | 0.000002 | pass |
| lvf_registers/r_sdfrbpq_1 | sg13g2_sdfrbpq_1 | fall | 0.050000 | 0.050000 | 0.306428 | 4.042 | 0.306428 | 0.318553 | 0.318553 | 0.000002 | pass |

OpenSTA 3.1 reads `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` with no warning but does not apply them, because its reader looks the groups up under a misspelled name (`ocv_sigma_{}_constraiint`), so the constraint sigma tables are held to the samples by the read-back and the point off the grid alone.

3 tables left out off the grid, 0 problems.

- left out: sg13g2_sdfbbp_1 `Q|RESET_B|clear|cell_fall`: sigma off the grid at (1.4184, 0.1695): table 21.271 ps against 18.745 ps from the samples, error +2.526 ps against 2.000 ps
- left out: sg13g2_sdfbbp_1 `Q_N|SET_B|clear|cell_fall`: sigma off the grid at (1.4184, 0.1695): table 18.465 ps against 16.389 ps from the samples, error +2.076 ps against 2.000 ps
- left out: sg13g2_dllrq_1 `Q|RESET_B|clear|cell_fall`: sigma off the grid at (1.4184, 0.1695): table 18.242 ps against 15.732 ps from the samples, error +2.510 ps against 2.000 ps
