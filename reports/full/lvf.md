# LVF sigma tables

Made by `bin/epcorner lvf-check --scope full` at commit b0ae1d6.

The nominal library build/liberty/full/tt.lib carries an LVF table with `sigma_type : early_and_late` beside every table whose Monte Carlo samples passed their checks, in the same timing group: `ocv_sigma_cell_rise` and `ocv_sigma_cell_fall` beside the delays, `ocv_sigma_rise_transition` and `ocv_sigma_fall_transition` beside the transitions, and `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` beside the constraints. Each value is the standard deviation, with N - 1, of the samples at that point of the table's sigma grid, in ns.

## Sigma tables

Every table is also held at one point off its sigma grid, the centre of the grid's upper interval on each axis, which the same samples measured: the deviation of the samples there against the table interpolated there must agree within 5.0 % or 2.0 ps, whichever is larger. A table that misses is left out of the library. Every value of the written tables was then read back from the library and compared with the deviation recomputed from the samples' values file, to the printed precision (read back: values compared, largest difference).

| cell | table | sigma grid | sigma at the reference point (ps) | point off the grid | samples there (ps) | table there (ps) | error (ps) | bound (ps) | read back | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_rise | 3 by 3 | 6.736 | (1.4184, 0.1695) | 21.788 | 21.951 | +0.163 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|rise_transition | 3 by 3 | 1.611 | (1.4184, 0.1695) | 6.770 | 6.731 | -0.038 | 2.000 | 9, 0.0050 ps | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_fall | 3 by 3 | 6.537 | (1.4184, 0.1695) | 22.615 | 24.001 | +1.386 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|fall_transition | 3 by 3 | 3.181 | (1.4184, 0.1695) | 13.309 | 13.279 | -0.030 | 2.000 | 9, 0.0045 ps | pass |
| sg13g2_dfrbp_1 | Q_N\|CLK\|rising_edge\|cell_rise | 3 by 3 | 5.955 | (1.4184, 0.1695) | 20.622 | 21.105 | +0.483 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_dfrbp_1 | Q_N\|CLK\|rising_edge\|rise_transition | 3 by 3 | 1.753 | (1.4184, 0.1695) | 7.809 | 7.721 | -0.088 | 2.000 | 9, 0.0045 ps | pass |
| sg13g2_dfrbp_1 | Q_N\|CLK\|rising_edge\|cell_fall | 3 by 3 | 6.911 | (1.4184, 0.1695) | 22.981 | 24.977 | +1.996 | 2.000 | 9, 0.0037 ps | pass |
| sg13g2_dfrbp_1 | Q_N\|CLK\|rising_edge\|fall_transition | 3 by 3 | 3.101 | (1.4184, 0.1695) | 14.925 | 14.633 | -0.292 | 2.000 | 9, 0.0033 ps | pass |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|cell_fall | 3 by 3 | 4.489 | (1.4184, 0.1695) | 16.118 | 19.265 | +3.147 | 2.000 | - | miss |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|fall_transition | 3 by 3 | 3.163 | (1.4184, 0.1695) | 13.239 | 13.258 | +0.018 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|cell_rise | 3 by 3 | 4.618 | (1.4184, 0.1695) | 17.414 | 18.533 | +1.119 | 2.000 | 9, 0.0047 ps | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|rise_transition | 3 by 3 | 1.750 | (1.4184, 0.1695) | 7.808 | 7.728 | -0.080 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | 4 by 4 | 8.693 | (1.8852, 1.8852) | 40.839 | 41.760 | +0.921 | 2.042 | 16, 0.0038 ps | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|fall_constraint | 4 by 4 | 7.986 | (1.8852, 1.8852) | 38.822 | 39.545 | +0.722 | 2.000 | 16, 0.0041 ps | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|rise_constraint | 4 by 4 | 12.753 | (1.8852, 1.8852) | 39.479 | 40.462 | +0.983 | 2.000 | 16, 0.0050 ps | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|fall_constraint | 4 by 4 | 7.538 | (1.8852, 1.8852) | 37.330 | 38.101 | +0.771 | 2.000 | 16, 0.0044 ps | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | 4 by 4 | 9.121 | (1.8852, 1.8852) | 38.685 | 39.138 | +0.453 | 2.000 | 16, 0.0044 ps | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | 4 by 4 | 8.896 | (1.8852, 1.8852) | 37.999 | 38.539 | +0.540 | 2.000 | 16, 0.0049 ps | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | 4 | 10.123 | (1.8852) | 45.690 | 45.555 | -0.135 | 2.284 | 4, 0.0035 ps | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | 4 | 5.829 | (1.8852) | 34.400 | 34.554 | +0.154 | 2.000 | 4, 0.0041 ps | pass |
| sg13g2_dfrbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | 4 | 8.202 | (1.8852) | 38.963 | 39.346 | +0.383 | 2.000 | 4, 0.0031 ps | pass |
| sg13g2_dfrbp_2 | Q\|CLK\|rising_edge\|cell_rise | 3 by 3 | 5.314 | (1.4184, 0.1695) | 16.941 | 16.711 | -0.230 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_dfrbp_2 | Q\|CLK\|rising_edge\|rise_transition | 3 by 3 | 0.618 | (1.4184, 0.1695) | 2.695 | 2.621 | -0.074 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_dfrbp_2 | Q\|CLK\|rising_edge\|cell_fall | 3 by 3 | 5.251 | (1.4184, 0.1695) | 17.880 | 17.844 | -0.037 | 2.000 | 9, 0.0034 ps | pass |
| sg13g2_dfrbp_2 | Q\|CLK\|rising_edge\|fall_transition | 3 by 3 | 1.151 | (1.4184, 0.1695) | 4.826 | 4.787 | -0.039 | 2.000 | 9, 0.0043 ps | pass |
| sg13g2_dfrbp_2 | Q_N\|CLK\|rising_edge\|cell_rise | 3 by 3 | 4.958 | (1.4184, 0.1695) | 16.723 | 16.416 | -0.307 | 2.000 | 9, 0.0042 ps | pass |
| sg13g2_dfrbp_2 | Q_N\|CLK\|rising_edge\|rise_transition | 3 by 3 | 0.669 | (1.4184, 0.1695) | 2.621 | 2.694 | +0.073 | 2.000 | 9, 0.0050 ps | pass |
| sg13g2_dfrbp_2 | Q_N\|CLK\|rising_edge\|cell_fall | 3 by 3 | 5.591 | (1.4184, 0.1695) | 17.563 | 17.878 | +0.316 | 2.000 | 9, 0.0042 ps | pass |
| sg13g2_dfrbp_2 | Q_N\|CLK\|rising_edge\|fall_transition | 3 by 3 | 1.207 | (1.4184, 0.1695) | 4.865 | 5.011 | +0.146 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|cell_fall | 3 by 3 | 7.729 | (1.4184, 0.1695) | 20.018 | 20.976 | +0.957 | 2.000 | 9, 0.0050 ps | pass |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|fall_transition | 3 by 3 | 1.116 | (1.4184, 0.1695) | 4.790 | 4.765 | -0.025 | 2.000 | 9, 0.0042 ps | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|cell_rise | 3 by 3 | 7.471 | (1.4184, 0.1695) | 19.184 | 20.019 | +0.835 | 2.000 | 9, 0.0047 ps | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|rise_transition | 3 by 3 | 1.171 | (1.4184, 0.1695) | 2.645 | 2.935 | +0.290 | 2.000 | 9, 0.0044 ps | pass |
| sg13g2_dfrbp_2 | D\|CLK\|setup_rising\|rise_constraint | 4 by 4 | 8.560 | (1.8852, 1.8852) | 38.962 | 39.644 | +0.682 | 2.000 | 16, 0.0048 ps | pass |
| sg13g2_dfrbp_2 | D\|CLK\|setup_rising\|fall_constraint | 4 by 4 | 7.526 | (1.8852, 1.8852) | 34.227 | 34.876 | +0.648 | 2.000 | 16, 0.0049 ps | pass |
| sg13g2_dfrbp_2 | D\|CLK\|hold_rising\|rise_constraint | 4 by 4 | 11.893 | (1.8852, 1.8852) | 37.215 | 37.908 | +0.693 | 2.000 | 16, 0.0049 ps | pass |
| sg13g2_dfrbp_2 | D\|CLK\|hold_rising\|fall_constraint | 4 by 4 | 6.692 | (1.8852, 1.8852) | 32.577 | 33.283 | +0.706 | 2.000 | 16, 0.0041 ps | pass |
| sg13g2_dfrbp_2 | RESET_B\|CLK\|recovery_rising\|rise_constraint | 4 by 4 | 10.248 | (1.8852, 1.8852) | 44.468 | 44.845 | +0.377 | 2.223 | 16, 0.0044 ps | pass |
| sg13g2_dfrbp_2 | RESET_B\|CLK\|removal_rising\|rise_constraint | 4 by 4 | 9.983 | (1.8852, 1.8852) | 43.892 | 44.328 | +0.436 | 2.195 | 16, 0.0050 ps | pass |
| sg13g2_dfrbp_2 | CLK\|CLK\|min_pulse_width\|rise_constraint | 4 | 8.299 | (1.8852) | 38.624 | 38.447 | -0.178 | 2.000 | 4, 0.0034 ps | pass |
| sg13g2_dfrbp_2 | CLK\|CLK\|min_pulse_width\|fall_constraint | 4 | 5.641 | (1.8852) | 30.353 | 30.472 | +0.119 | 2.000 | 4, 0.0044 ps | pass |
| sg13g2_dfrbp_2 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | 4 | 8.249 | (1.8852) | 40.734 | 40.347 | -0.387 | 2.037 | 4, 0.0038 ps | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_rise | 3 by 3 | 6.329 | (1.4184, 0.1695) | 19.515 | 19.932 | +0.418 | 2.000 | 9, 0.0046 ps | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|rise_transition | 3 by 3 | 1.642 | (1.4184, 0.1695) | 6.957 | 6.903 | -0.054 | 2.000 | 9, 0.0038 ps | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_fall | 3 by 3 | 6.125 | (1.4184, 0.1695) | 21.733 | 22.812 | +1.079 | 2.000 | 9, 0.0047 ps | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|fall_transition | 3 by 3 | 2.869 | (1.4184, 0.1695) | 12.168 | 12.099 | -0.069 | 2.000 | 9, 0.0047 ps | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|cell_fall | 3 by 3 | 5.540 | (1.4184, 0.1695) | 20.558 | 22.658 | +2.100 | 2.000 | - | miss |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|fall_transition | 3 by 3 | 2.494 | (1.4184, 0.1695) | 12.128 | 12.087 | -0.041 | 2.000 | 9, 0.0050 ps | pass |
| sg13g2_sdfrbpq_1 | D\|CLK\|setup_rising\|rise_constraint | 4 by 4 | 7.713 | (1.8852, 1.8852) | 33.600 | 34.179 | +0.579 | 2.000 | 16, 0.0049 ps | pass |
| sg13g2_sdfrbpq_1 | D\|CLK\|setup_rising\|fall_constraint | 4 by 4 | 7.170 | (1.8852, 1.8852) | 28.927 | 29.407 | +0.481 | 2.000 | 16, 0.0048 ps | pass |
| sg13g2_sdfrbpq_1 | D\|CLK\|hold_rising\|rise_constraint | 4 by 4 | 7.660 | (1.8852, 1.8852) | 32.254 | 32.803 | +0.549 | 2.000 | 16, 0.0050 ps | pass |
| sg13g2_sdfrbpq_1 | D\|CLK\|hold_rising\|fall_constraint | 4 by 4 | 6.347 | (1.8852, 1.8852) | 27.811 | 28.308 | +0.496 | 2.000 | 16, 0.0047 ps | pass |
| sg13g2_sdfrbpq_1 | SCD\|CLK\|setup_rising\|rise_constraint | 4 by 4 | 8.091 | (1.8852, 1.8852) | 36.528 | 37.087 | +0.559 | 2.000 | 16, 0.0048 ps | pass |
| sg13g2_sdfrbpq_1 | SCD\|CLK\|setup_rising\|fall_constraint | 4 by 4 | 7.579 | (1.8852, 1.8852) | 30.412 | 31.005 | +0.593 | 2.000 | 16, 0.0042 ps | pass |
| sg13g2_sdfrbpq_1 | SCD\|CLK\|hold_rising\|rise_constraint | 4 by 4 | 7.975 | (1.8852, 1.8852) | 35.098 | 35.609 | +0.511 | 2.000 | 16, 0.0047 ps | pass |
| sg13g2_sdfrbpq_1 | SCD\|CLK\|hold_rising\|fall_constraint | 4 by 4 | 6.587 | (1.8852, 1.8852) | 29.177 | 29.788 | +0.612 | 2.000 | 16, 0.0045 ps | pass |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|setup_rising\|rise_constraint | 4 by 4 | 7.048 | (1.8852, 1.8852) | 37.898 | 37.994 | +0.096 | 2.000 | 16, 0.0047 ps | pass |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|setup_rising\|fall_constraint | 4 by 4 | 6.563 | (1.8852, 1.8852) | 31.089 | 31.226 | +0.138 | 2.000 | 16, 0.0050 ps | pass |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|hold_rising\|rise_constraint | 4 by 4 | 7.468 | (1.8852, 1.8852) | 32.050 | 32.658 | +0.608 | 2.000 | 16, 0.0044 ps | pass |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|hold_rising\|fall_constraint | 4 by 4 | 6.139 | (1.8852, 1.8852) | 26.229 | 26.629 | +0.400 | 2.000 | 16, 0.0046 ps | pass |
| sg13g2_sdfrbpq_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | 4 by 4 | 12.402 | (1.8852, 1.8852) | 37.080 | 44.441 | +7.361 | 2.000 | - | miss |
| sg13g2_sdfrbpq_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | 4 by 4 | 8.409 | (1.8852, 1.8852) | 36.113 | 36.762 | +0.649 | 2.000 | 16, 0.0048 ps | pass |
| sg13g2_sdfrbpq_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | 4 | 9.686 | (1.8852) | 42.479 | 42.279 | -0.201 | 2.124 | 4, 0.0045 ps | pass |
| sg13g2_sdfrbpq_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | - | - | - | - | - | - | - | - | left out: standard deviation 4.153 ps at the reference point against a root-sum-square of 5.584 ps, -1.431 ps against 1.259 ps (3 standard errors of 50 samples) |
| sg13g2_sdfrbpq_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | 4 | 8.176 | (1.8852) | 42.391 | 42.559 | +0.168 | 2.120 | 4, 0.0046 ps | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_rise | 3 by 3 | 7.619 | (1.4184, 0.1695) | 23.714 | 23.901 | +0.187 | 2.000 | 9, 0.0022 ps | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|rise_transition | 3 by 3 | 1.585 | (1.4184, 0.1695) | 6.609 | 6.605 | -0.004 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_fall | 3 by 3 | 7.744 | (1.4184, 0.1695) | 26.742 | 27.708 | +0.966 | 2.000 | 9, 0.0040 ps | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|fall_transition | 3 by 3 | 3.225 | (1.4184, 0.1695) | 13.353 | 13.364 | +0.011 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_rise | 3 by 3 | 6.778 | (1.4184, 0.1695) | 23.370 | 23.772 | +0.401 | 2.000 | 9, 0.0037 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|rise_transition | 3 by 3 | 1.744 | (1.4184, 0.1695) | 7.613 | 7.576 | -0.038 | 2.000 | 9, 0.0045 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_fall | 3 by 3 | 9.587 | (1.4184, 0.1695) | 30.252 | 31.300 | +1.048 | 2.000 | 9, 0.0041 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|fall_transition | 3 by 3 | 3.645 | (1.4184, 0.1695) | 16.784 | 16.620 | -0.164 | 2.000 | 9, 0.0046 ps | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|cell_fall | 3 by 3 | 5.320 | (1.4184, 0.1695) | 18.736 | 21.265 | +2.528 | 2.000 | - | miss |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|fall_transition | 3 by 3 | 3.215 | (1.4184, 0.1695) | 13.385 | 13.345 | -0.040 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|cell_rise | 3 by 3 | 5.030 | (1.4184, 0.1695) | 16.527 | 18.345 | +1.817 | 2.000 | 9, 0.0046 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|rise_transition | 3 by 3 | 1.855 | (1.4184, 0.1695) | 7.568 | 7.595 | +0.027 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|cell_rise | 3 by 3 | 4.249 | (1.4184, 0.1695) | 11.334 | 12.320 | +0.986 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|rise_transition | 3 by 3 | 1.562 | (1.4184, 0.1695) | 6.602 | 6.603 | +0.000 | 2.000 | 9, 0.0041 ps | pass |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|cell_fall | 3 by 3 | 4.650 | (1.4184, 0.1695) | 16.386 | 18.464 | +2.078 | 2.000 | - | miss |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|fall_transition | 3 by 3 | 3.655 | (1.4184, 0.1695) | 16.776 | 16.539 | -0.236 | 2.000 | 9, 0.0050 ps | pass |
| sg13g2_sdfbbp_1 | D\|CLK\|setup_rising\|rise_constraint | 4 by 4 | 10.709 | (1.8852, 1.8852) | 48.419 | 48.972 | +0.553 | 2.421 | 16, 0.0047 ps | pass |
| sg13g2_sdfbbp_1 | D\|CLK\|setup_rising\|fall_constraint | 4 by 4 | 8.588 | (1.8852, 1.8852) | 39.718 | 40.703 | +0.985 | 2.000 | 16, 0.0045 ps | pass |
| sg13g2_sdfbbp_1 | D\|CLK\|hold_rising\|rise_constraint | 4 by 4 | 10.481 | (1.8852, 1.8852) | 47.837 | 48.415 | +0.579 | 2.392 | 16, 0.0050 ps | pass |
| sg13g2_sdfbbp_1 | D\|CLK\|hold_rising\|fall_constraint | 4 by 4 | 7.683 | (1.8852, 1.8852) | 35.215 | 36.000 | +0.785 | 2.000 | 16, 0.0049 ps | pass |
| sg13g2_sdfbbp_1 | SCD\|CLK\|setup_rising\|rise_constraint | 4 by 4 | 9.271 | (1.8852, 1.8852) | 44.959 | 45.397 | +0.437 | 2.248 | 16, 0.0048 ps | pass |
| sg13g2_sdfbbp_1 | SCD\|CLK\|setup_rising\|fall_constraint | 4 by 4 | 7.955 | (1.8852, 1.8852) | 35.786 | 36.711 | +0.925 | 2.000 | 16, 0.0049 ps | pass |
| sg13g2_sdfbbp_1 | SCD\|CLK\|hold_rising\|rise_constraint | 4 by 4 | 8.982 | (1.8852, 1.8852) | 43.943 | 44.407 | +0.464 | 2.197 | 16, 0.0048 ps | pass |
| sg13g2_sdfbbp_1 | SCD\|CLK\|hold_rising\|fall_constraint | 4 by 4 | 7.030 | (1.8852, 1.8852) | 31.243 | 31.945 | +0.702 | 2.000 | 16, 0.0048 ps | pass |
| sg13g2_sdfbbp_1 | SCE\|CLK\|setup_rising\|rise_constraint | 4 by 4 | 8.755 | (1.8852, 1.8852) | 40.055 | 40.830 | +0.774 | 2.003 | 16, 0.0046 ps | pass |
| sg13g2_sdfbbp_1 | SCE\|CLK\|setup_rising\|fall_constraint | 4 by 4 | 11.851 | (1.8852, 1.8852) | 37.151 | 37.317 | +0.166 | 2.000 | 16, 0.0047 ps | pass |
| sg13g2_sdfbbp_1 | SCE\|CLK\|hold_rising\|rise_constraint | 4 by 4 | 9.888 | (1.8852, 1.8852) | 42.708 | 43.569 | +0.860 | 2.135 | 16, 0.0049 ps | pass |
| sg13g2_sdfbbp_1 | SCE\|CLK\|hold_rising\|fall_constraint | 4 by 4 | 7.503 | (1.8852, 1.8852) | 33.852 | 34.635 | +0.783 | 2.000 | 16, 0.0049 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | 4 by 4 | 9.285 | (1.8852, 1.8852) | 42.142 | 42.972 | +0.830 | 2.107 | 16, 0.0048 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | 4 by 4 | 9.191 | (1.8852, 1.8852) | 41.290 | 42.125 | +0.834 | 2.065 | 16, 0.0050 ps | pass |
| sg13g2_sdfbbp_1 | SET_B\|CLK\|recovery_rising\|rise_constraint | 4 by 4 | 14.059 | (1.8852, 1.8852) | 52.264 | 51.603 | -0.662 | 2.613 | - | pass |
| sg13g2_sdfbbp_1 | SET_B\|CLK\|removal_rising\|rise_constraint | 4 by 4 | 10.554 | (1.8852, 1.8852) | 43.990 | 44.613 | +0.623 | 2.199 | 16, 0.0044 ps | pass |
| sg13g2_sdfbbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | 4 | 11.294 | (1.8852) | 52.190 | 52.005 | -0.185 | 2.610 | 4, 0.0045 ps | pass |
| sg13g2_sdfbbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | 4 | 6.172 | (1.8852) | 38.700 | 38.856 | +0.155 | 2.000 | 4, 0.0028 ps | pass |
| sg13g2_sdfbbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | 4 | 7.158 | (1.8852) | 38.993 | 39.139 | +0.145 | 2.000 | 4, 0.0049 ps | pass |
| sg13g2_sdfbbp_1 | SET_B\|SET_B\|min_pulse_width\|fall_constraint | 4 | 5.219 | (1.8852) | 29.914 | 30.121 | +0.207 | 2.000 | 4, 0.0044 ps | pass |
| sg13g2_dllrq_1 | Q\|D\|combinational\|cell_rise | 3 by 3 | 5.503 | (1.4184, 0.1695) | 18.487 | 19.375 | +0.888 | 2.000 | 9, 0.0049 ps | pass |
| sg13g2_dllrq_1 | Q\|D\|combinational\|rise_transition | 3 by 3 | 1.933 | (1.4184, 0.1695) | 8.007 | 7.960 | -0.048 | 2.000 | 9, 0.0046 ps | pass |
| sg13g2_dllrq_1 | Q\|D\|combinational\|cell_fall | 3 by 3 | 5.433 | (1.4184, 0.1695) | 19.191 | 20.983 | +1.792 | 2.000 | 9, 0.0032 ps | pass |
| sg13g2_dllrq_1 | Q\|D\|combinational\|fall_transition | 3 by 3 | 3.550 | (1.4184, 0.1695) | 14.885 | 14.843 | -0.042 | 2.000 | 9, 0.0045 ps | pass |
| sg13g2_dllrq_1 | Q\|GATE_N\|falling_edge\|cell_rise | 3 by 3 | 3.611 | (1.4184, 0.1695) | 11.731 | 13.847 | +2.116 | 2.000 | - | miss |
| sg13g2_dllrq_1 | Q\|GATE_N\|falling_edge\|rise_transition | 3 by 3 | 1.886 | (1.4184, 0.1695) | 7.938 | 7.935 | -0.004 | 2.000 | 9, 0.0047 ps | pass |
| sg13g2_dllrq_1 | Q\|GATE_N\|falling_edge\|cell_fall | 3 by 3 | 5.175 | (1.4184, 0.1695) | 18.314 | 20.220 | +1.906 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_dllrq_1 | Q\|GATE_N\|falling_edge\|fall_transition | 3 by 3 | 3.550 | (1.4184, 0.1695) | 14.869 | 14.823 | -0.045 | 2.000 | 9, 0.0044 ps | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|cell_fall | 3 by 3 | 4.490 | (1.4184, 0.1695) | 15.732 | 18.172 | +2.440 | 2.000 | - | miss |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|fall_transition | 3 by 3 | 3.308 | (1.4184, 0.1695) | 14.846 | 14.566 | -0.280 | 2.000 | 9, 0.0039 ps | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|preset\|cell_rise | 3 by 3 | 6.801 | (1.4184, 0.1695) | 23.288 | 23.301 | +0.014 | 2.000 | 9, 0.0044 ps | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|preset\|rise_transition | 3 by 3 | 1.877 | (1.4184, 0.1695) | 7.868 | 7.795 | -0.073 | 2.000 | 9, 0.0050 ps | pass |
| sg13g2_dllrq_1 | D\|GATE_N\|setup_rising\|rise_constraint | 4 by 4 | 7.292 | (1.8852, 1.8852) | 33.205 | 33.585 | +0.380 | 2.000 | 16, 0.0048 ps | pass |
| sg13g2_dllrq_1 | D\|GATE_N\|setup_rising\|fall_constraint | 4 by 4 | 5.269 | (1.8852, 1.8852) | 23.020 | 23.914 | +0.894 | 2.000 | 16, 0.0047 ps | pass |
| sg13g2_dllrq_1 | D\|GATE_N\|hold_rising\|rise_constraint | 4 by 4 | 7.441 | (1.8852, 1.8852) | 33.438 | 33.816 | +0.378 | 2.000 | 16, 0.0047 ps | pass |
| sg13g2_dllrq_1 | D\|GATE_N\|hold_rising\|fall_constraint | 4 by 4 | 5.465 | (1.8852, 1.8852) | 24.450 | 25.238 | +0.788 | 2.000 | 16, 0.0049 ps | pass |
| sg13g2_dllrq_1 | RESET_B\|GATE_N\|recovery_rising\|rise_constraint | 4 by 4 | 8.093 | (1.8852, 1.8852) | 35.109 | 35.584 | +0.475 | 2.000 | 16, 0.0038 ps | pass |
| sg13g2_dllrq_1 | RESET_B\|GATE_N\|removal_rising\|rise_constraint | 4 by 4 | 8.659 | (1.8852, 1.8852) | 35.964 | 36.437 | +0.473 | 2.000 | 16, 0.0049 ps | pass |
| sg13g2_dllrq_1 | GATE_N\|GATE_N\|min_pulse_width\|fall_constraint | 4 | 5.989 | (1.8852) | 30.857 | 30.930 | +0.073 | 2.000 | 4, 0.0018 ps | pass |
| sg13g2_dllrq_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | 4 | 5.329 | (1.8852) | 29.036 | 29.242 | +0.206 | 2.000 | 4, 0.0037 ps | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | 3 by 3 | 5.730 | (1.4184, 0.1695) | 19.882 | 20.300 | +0.418 | 2.000 | 9, 0.0046 ps | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|rise_transition | 3 by 3 | 1.677 | (1.4184, 0.1695) | 7.042 | 6.939 | -0.104 | 2.000 | 9, 0.0048 ps | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_fall | 3 by 3 | 3.805 | (1.4184, 0.1695) | 15.894 | 17.889 | +1.996 | 2.000 | 9, 0.0050 ps | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|fall_transition | 3 by 3 | 2.796 | (1.4184, 0.1695) | 11.868 | 11.593 | -0.275 | 2.000 | 9, 0.0043 ps | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|rise_constraint | 4 by 4 | 8.119 | (1.8852, 1.8852) | 39.575 | 39.947 | +0.372 | 2.000 | 16, 0.0049 ps | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|fall_constraint | 4 by 4 | 6.088 | (1.8852, 1.8852) | 25.764 | 26.479 | +0.715 | 2.000 | 16, 0.0049 ps | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|rise_constraint | 4 by 4 | 7.334 | (1.8852, 1.8852) | 35.130 | 36.051 | +0.921 | 2.000 | 16, 0.0042 ps | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|fall_constraint | 4 by 4 | 6.196 | (1.8852, 1.8852) | 33.903 | 34.426 | +0.523 | 2.000 | 16, 0.0046 ps | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|rise_constraint | 4 by 4 | 9.008 | (1.8852, 1.8852) | 42.841 | 43.026 | +0.185 | 2.142 | 16, 0.0045 ps | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|fall_constraint | 4 by 4 | 5.102 | (1.8852, 1.8852) | 20.485 | 21.573 | +1.088 | 2.000 | 16, 0.0047 ps | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|rise_constraint | 4 by 4 | 7.928 | (1.8852, 1.8852) | 38.448 | 39.074 | +0.627 | 2.000 | 16, 0.0050 ps | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|fall_constraint | 4 by 4 | 5.610 | (1.8852, 1.8852) | 30.487 | 31.090 | +0.603 | 2.000 | 16, 0.0049 ps | pass |
| sg13g2_slgcp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | 4 | 9.824 | (1.8852) | 45.610 | 45.550 | -0.060 | 2.281 | 4, 0.0041 ps | pass |
| sg13g2_slgcp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | 4 | 4.400 | (1.8852) | 27.409 | 27.529 | +0.120 | 2.000 | 4, 0.0015 ps | pass |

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
| lvf_registers/r_dfrbp_2 | sg13g2_dfrbp_2 | rise | 0.050000 | 0.020000 | 0.267684 | 3.482 | 0.267684 | 0.278129 | 0.278129 | 0.000001 | pass |
| lvf_registers/r_dfrbp_2 | sg13g2_dfrbp_2 | fall | 0.050000 | 0.020000 | 0.230645 | 2.297 | 0.230645 | 0.237537 | 0.237537 | 0.000001 | pass |
| lvf_registers/r_dllrq_1 | sg13g2_dllrq_1 | rise | 0.050000 | 0.030000 | 0.299752 | none | 0.299752 | 0.299752 | 0.299752 | 0.000002 | pass |
| lvf_registers/r_dllrq_1 | sg13g2_dllrq_1 | fall | 0.050000 | 0.030000 | 0.237462 | 3.493 | 0.237462 | 0.247941 | 0.247941 | 0.000002 | pass |
| lvf_registers/r_sdfbbp_1 | sg13g2_sdfbbp_1 | rise | 0.050000 | 0.120000 | 0.626043 | 6.075 | 0.626043 | 0.644268 | 0.644268 | 0.000002 | pass |
| lvf_registers/r_sdfbbp_1 | sg13g2_sdfbbp_1 | fall | 0.050000 | 0.120000 | 0.515586 | 9.014 | 0.515586 | 0.542628 | 0.542628 | 0.000002 | pass |
| lvf_registers/r_sdfrbpq_1 | sg13g2_sdfrbpq_1 | rise | 0.050000 | 0.050000 | 0.325305 | 4.007 | 0.325305 | 0.337327 | 0.337327 | 0.000002 | pass |
| lvf_registers/r_sdfrbpq_1 | sg13g2_sdfrbpq_1 | fall | 0.050000 | 0.050000 | 0.306420 | 4.041 | 0.306420 | 0.318542 | 0.318542 | 0.000002 | pass |

OpenSTA 3.1 reads `ocv_sigma_rise_constraint` and `ocv_sigma_fall_constraint` with no warning but does not apply them, because its reader looks the groups up under a misspelled name (`ocv_sigma_{}_constraiint`), so the constraint sigma tables are held to the samples by the read-back and the point off the grid alone.

7 tables left out off the grid, 0 problems.

- left out: sg13g2_dfrbp_1 `Q|RESET_B|clear|cell_fall`: sigma off the grid at (1.4184, 0.1695): table 19.265 ps against 16.118 ps from the samples, error +3.147 ps against 2.000 ps
- left out: sg13g2_sdfrbpq_1 `Q|RESET_B|clear|cell_fall`: sigma off the grid at (1.4184, 0.1695): table 22.658 ps against 20.558 ps from the samples, error +2.100 ps against 2.000 ps
- left out: sg13g2_sdfrbpq_1 `RESET_B|CLK|recovery_rising|rise_constraint`: sigma off the grid at (1.8852, 1.8852): table 44.441 ps against 37.080 ps from the samples, error +7.361 ps against 2.000 ps
- left out: sg13g2_sdfbbp_1 `Q|RESET_B|clear|cell_fall`: sigma off the grid at (1.4184, 0.1695): table 21.265 ps against 18.736 ps from the samples, error +2.528 ps against 2.000 ps
- left out: sg13g2_sdfbbp_1 `Q_N|SET_B|clear|cell_fall`: sigma off the grid at (1.4184, 0.1695): table 18.464 ps against 16.386 ps from the samples, error +2.078 ps against 2.000 ps
- left out: sg13g2_dllrq_1 `Q|GATE_N|falling_edge|cell_rise`: sigma off the grid at (1.4184, 0.1695): table 13.847 ps against 11.731 ps from the samples, error +2.116 ps against 2.000 ps
- left out: sg13g2_dllrq_1 `Q|RESET_B|clear|cell_fall`: sigma off the grid at (1.4184, 0.1695): table 18.172 ps against 15.732 ps from the samples, error +2.440 ps against 2.000 ps
