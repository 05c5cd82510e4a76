# Statistical corners

Made by `bin/epcorner corners --scope full --from write` at commit 81da2f8.

Each point of each table of the slow corner has every transistor's threshold shifted by 3 of its own sigma in the direction that makes the arc larger at that point, and the fast corner the other way. The directions come from the slopes at the point: its own on the slope grid (both ends and the middle of each axis), interpolated between them elsewhere. A slope within the noise floor takes the positive direction and counts as zero in the linear prediction, the sum over transistors of the absolute slope times sigma. The implied sigma is the corner's distance from nominal over 3. At every point of the slope grid it must lie within 30 % of that point's prediction or within 0.2 ps, whichever is larger; the columns show the reference point, the middle of the table, and the count of slope-grid points that pass. The ordering margin is the least distance of either corner from nominal over every point of the table, as the library prints it, and must not fall below zero.

| cell | arc | nominal (ns) | slow (ns) | fast (ns) | slow sigma (ps) | fast sigma (ps) | linear (ps) | slow ratio | fast ratio | slope-grid points within bound | ordering margin (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_rise | 0.38836 | 0.42505 | 0.35307 | 12.230 | 11.761 | 12.145 | 1.007 | 0.968 | 9 of 9 | 17.83 | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|rise_transition | 0.16494 | 0.17040 | 0.15988 | 1.821 | 1.687 | 1.782 | 1.022 | 0.947 | 9 of 9 | 0.42 | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_fall | 0.34698 | 0.38386 | 0.31284 | 12.293 | 11.379 | 11.818 | 1.04 | 0.963 | 9 of 9 | 13.00 | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|fall_transition | 0.12389 | 0.13455 | 0.11484 | 3.553 | 3.015 | 3.274 | 1.085 | 0.921 | 9 of 9 | 0.73 | pass |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|cell_fall | 0.44528 | 0.48427 | 0.40915 | 12.997 | 12.043 | 12.600 | 1.032 | 0.956 | 9 of 9 | 21.21 | pass |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|fall_transition | 0.12447 | 0.13514 | 0.11536 | 3.555 | 3.039 | 3.282 | 1.083 | 0.926 | 9 of 9 | 0.94 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|cell_rise | 0.44387 | 0.47724 | 0.41332 | 11.124 | 10.184 | 11.632 | 0.956 | 0.876 | 9 of 9 | 16.99 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|rise_transition | 0.17679 | 0.18405 | 0.17082 | 2.419 | 1.992 | 2.298 | 1.053 | 0.867 | 9 of 9 | 3.04 | pass |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|cell_fall | 0.44223 | 0.49433 | 0.41697 | 17.365 | 8.420 | 15.411 | 1.127 | 0.546 | 7 of 9 | 21.42 | miss |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|fall_transition | 0.07036 | 0.07458 | 0.06665 | 1.406 | 1.236 | 1.335 | 1.053 | 0.926 | 9 of 9 | 0.90 | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|cell_rise | 0.39942 | 0.44420 | 0.37557 | 14.927 | 7.947 | 12.549 | 1.19 | 0.633 | 7 of 9 | 21.15 | miss |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|rise_transition | 0.11309 | 0.11914 | 0.10799 | 2.018 | 1.698 | 1.907 | 1.058 | 0.891 | 9 of 9 | 2.92 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_rise | 0.37954 | 0.41710 | 0.34498 | 12.520 | 11.521 | 12.007 | 1.043 | 0.96 | 9 of 9 | 14.89 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|rise_transition | 0.16949 | 0.17557 | 0.16391 | 2.027 | 1.859 | 1.976 | 1.026 | 0.941 | 9 of 9 | 1.39 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_fall | 0.36574 | 0.40364 | 0.33037 | 12.634 | 11.791 | 12.197 | 1.036 | 0.967 | 9 of 9 | 14.08 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|fall_transition | 0.12974 | 0.14069 | 0.12035 | 3.652 | 3.129 | 3.374 | 1.082 | 0.927 | 9 of 9 | 1.27 | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|cell_fall | 0.32757 | 0.35357 | 0.30304 | 8.667 | 8.177 | 8.436 | 1.027 | 0.969 | 9 of 9 | 8.67 | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|fall_transition | 0.13092 | 0.14233 | 0.12124 | 3.801 | 3.229 | 3.480 | 1.092 | 0.928 | 7 of 9 | 0.27 | miss |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_rise | 0.48652 | 0.53292 | 0.44235 | 15.468 | 14.723 | 15.103 | 1.024 | 0.975 | 9 of 9 | 25.91 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|rise_transition | 0.16537 | 0.17069 | 0.16041 | 1.774 | 1.651 | 1.841 | 0.964 | 0.897 | 9 of 9 | 0.63 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_fall | 0.42167 | 0.46571 | 0.38073 | 14.680 | 13.647 | 14.215 | 1.033 | 0.96 | 9 of 9 | 19.51 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|fall_transition | 0.12467 | 0.13536 | 0.11554 | 3.561 | 3.043 | 3.275 | 1.087 | 0.929 | 9 of 9 | 0.71 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_rise | 0.41222 | 0.44917 | 0.37727 | 12.315 | 11.650 | 12.012 | 1.025 | 0.97 | 9 of 9 | 15.46 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|rise_transition | 0.16867 | 0.17440 | 0.16335 | 1.909 | 1.773 | 2.070 | 0.922 | 0.856 | 9 of 9 | 1.08 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_fall | 0.44895 | 0.49398 | 0.40711 | 15.008 | 13.948 | 14.470 | 1.037 | 0.964 | 9 of 9 | 20.06 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|fall_transition | 0.13779 | 0.14854 | 0.12863 | 3.583 | 3.052 | 3.306 | 1.084 | 0.923 | 9 of 9 | 2.10 | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|cell_fall | 0.39084 | 0.42907 | 0.35652 | 12.744 | 11.438 | 12.097 | 1.053 | 0.946 | 9 of 9 | 17.41 | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|fall_transition | 0.12490 | 0.13563 | 0.11574 | 3.575 | 3.056 | 3.260 | 1.097 | 0.937 | 9 of 9 | 0.66 | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|cell_rise | 0.38558 | 0.41522 | 0.35752 | 9.878 | 9.354 | 9.611 | 1.028 | 0.973 | 9 of 9 | 12.19 | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|rise_transition | 0.17398 | 0.18058 | 0.16836 | 2.200 | 1.874 | 2.087 | 1.054 | 0.898 | 6 of 9 | 1.21 | miss |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|cell_rise | 0.34450 | 0.36614 | 0.31993 | 7.212 | 8.190 | 8.058 | 0.895 | 1.016 | 9 of 9 | 10.38 | pass |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|rise_transition | 0.16521 | 0.17065 | 0.16004 | 1.813 | 1.722 | 1.788 | 1.014 | 0.963 | 8 of 9 | 0.22 | miss |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|cell_fall | 0.30105 | 0.32289 | 0.27966 | 7.279 | 7.130 | 7.216 | 1.009 | 0.988 | 9 of 9 | 6.33 | pass |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|fall_transition | 0.13164 | 0.14258 | 0.12235 | 3.647 | 3.096 | 3.338 | 1.093 | 0.928 | 6 of 9 | 0.06 | miss |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|cell_fall | 0.26425 | 0.28528 | 0.24393 | 7.011 | 6.772 | 6.895 | 1.017 | 0.982 | 9 of 9 | 4.19 | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|fall_transition | 0.12885 | 0.13977 | 0.11945 | 3.642 | 3.133 | 3.320 | 1.097 | 0.944 | 9 of 9 | 0.34 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | 0.27212 | 0.29756 | 0.24738 | 8.480 | 8.247 | 8.329 | 1.018 | 0.99 | 9 of 9 | 5.59 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|rise_transition | 0.16756 | 0.17308 | 0.16285 | 1.841 | 1.568 | 1.698 | 1.085 | 0.924 | 9 of 9 | 0.17 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_fall | 0.25254 | 0.27362 | 0.23276 | 7.027 | 6.591 | 6.823 | 1.03 | 0.966 | 9 of 9 | 3.94 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|fall_transition | 0.12706 | 0.13762 | 0.11815 | 3.519 | 2.969 | 3.260 | 1.079 | 0.911 | 9 of 9 | 0.20 | pass |

40 tables, 16 misses.

- sg13g2_dfrbp_2 `Q|RESET_B|clear|cell_fall` at stat3_fast: implied sigma 8.420 ps against a linear prediction of 15.411 ps at (3,4), bound 4.623 ps
- sg13g2_dfrbp_2 `Q|RESET_B|clear|cell_fall` at stat3_fast: implied sigma 7.139 ps against a linear prediction of 14.155 ps at (3,0), bound 4.246 ps
- sg13g2_dfrbp_2 `Q_N|RESET_B|preset|cell_rise` at stat3_fast: implied sigma 7.947 ps against a linear prediction of 12.549 ps at (3,4), bound 3.765 ps
- sg13g2_dfrbp_2 `Q_N|RESET_B|preset|cell_rise` at stat3_fast: implied sigma 11.299 ps against a linear prediction of 17.319 ps at (3,8), bound 5.196 ps
- sg13g2_sdfrbpq_1 `Q|RESET_B|clear|fall_transition` at stat3_fast: implied sigma 2.240 ps against a linear prediction of 3.232 ps at (6,0), bound 0.970 ps
- sg13g2_sdfrbpq_1 `Q|RESET_B|clear|fall_transition` at stat3_slow: implied sigma 9.085 ps against a linear prediction of 27.395 ps at (6,4), bound 8.219 ps
- sg13g2_sdfrbpq_1 `Q|RESET_B|clear|fall_transition` at stat3_fast: implied sigma 7.586 ps against a linear prediction of 27.395 ps at (6,4), bound 8.219 ps
- sg13g2_sdfbbp_1 `Q_N|RESET_B|preset|rise_transition` at stat3_fast: implied sigma 0.490 ps against a linear prediction of 0.819 ps at (0,0), bound 0.246 ps
- sg13g2_sdfbbp_1 `Q_N|RESET_B|preset|rise_transition` at stat3_fast: implied sigma 0.458 ps against a linear prediction of 0.752 ps at (3,0), bound 0.225 ps
- sg13g2_sdfbbp_1 `Q_N|RESET_B|preset|rise_transition` at stat3_slow: implied sigma 0.897 ps against a linear prediction of 1.546 ps at (6,0), bound 0.464 ps
- sg13g2_sdfbbp_1 `Q_N|RESET_B|preset|rise_transition` at stat3_fast: implied sigma 0.873 ps against a linear prediction of 1.546 ps at (6,0), bound 0.464 ps
- sg13g2_sdfbbp_1 `Q|SET_B|preset|rise_transition` at stat3_slow: implied sigma 0.689 ps against a linear prediction of 2.339 ps at (6,0), bound 0.702 ps
- sg13g2_sdfbbp_1 `Q_N|SET_B|clear|fall_transition` at stat3_slow: implied sigma 0.312 ps against a linear prediction of 0.715 ps at (3,0), bound 0.215 ps
- sg13g2_sdfbbp_1 `Q_N|SET_B|clear|fall_transition` at stat3_slow: implied sigma 1.944 ps against a linear prediction of 5.082 ps at (6,0), bound 1.524 ps
- sg13g2_sdfbbp_1 `Q_N|SET_B|clear|fall_transition` at stat3_fast: implied sigma 1.905 ps against a linear prediction of 5.082 ps at (6,0), bound 1.524 ps
- sg13g2_sdfbbp_1 `Q_N|SET_B|clear|fall_transition` at stat3_fast: implied sigma 2.481 ps against a linear prediction of 5.105 ps at (6,4), bound 1.531 ps
