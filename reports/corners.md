# Statistical corners

Made by `bin/epcorner run --scope ci` at commit 580e925.

Each arc of the slow corner has every transistor's threshold shifted by 3 of its own sigma in the direction that makes the arc larger, and the fast corner the other way, with the directions from the sensitivity table. The implied sigma is the corner's distance from nominal over 3 at the arc's reference point, the middle of its table. The linear prediction is the sum over transistors of the absolute slope times sigma. An implied sigma must lie within 30 % of the prediction or within 0.2 ps, whichever is larger. The ordering margin is the least distance of either corner from nominal over every point of the table, as the library prints it, and must not fall below zero.

| cell | arc | nominal (ns) | slow (ns) | fast (ns) | slow sigma (ps) | fast sigma (ps) | linear (ps) | slow ratio | fast ratio | ordering margin (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_rise | 0.38836 | 0.42577 | 0.35240 | 12.471 | 11.986 | 12.510 | 0.997 | 0.958 | 17.69 | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|rise_transition | 0.16494 | 0.16998 | 0.16006 | 1.680 | 1.629 | 3.895 | 0.431 | 0.418 | -0.75 | miss |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_fall | 0.34698 | 0.38390 | 0.31278 | 12.309 | 11.398 | 11.986 | 1.027 | 0.951 | 12.94 | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|fall_transition | 0.12389 | 0.13450 | 0.11485 | 3.537 | 3.013 | 3.661 | 0.966 | 0.823 | 0.74 | pass |
| sg13g2_dfrbp_1 | Q_N\|CLK\|rising_edge\|cell_rise | 0.34732 | 0.37814 | 0.31810 | 10.273 | 9.740 | 10.038 | 1.023 | 0.97 | 9.42 | pass |
| sg13g2_dfrbp_1 | Q_N\|CLK\|rising_edge\|rise_transition | 0.16973 | 0.17523 | 0.16444 | 1.834 | 1.764 | 3.621 | 0.507 | 0.487 | 1.31 | miss |
| sg13g2_dfrbp_1 | Q_N\|CLK\|rising_edge\|cell_fall | 0.36558 | 0.40270 | 0.33024 | 12.372 | 11.779 | 12.052 | 1.027 | 0.977 | 12.99 | pass |
| sg13g2_dfrbp_1 | Q_N\|CLK\|rising_edge\|fall_transition | 0.14122 | 0.15239 | 0.13173 | 3.724 | 3.162 | 3.511 | 1.061 | 0.901 | -0.67 | miss |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|cell_fall | 0.44528 | 0.48435 | 0.40904 | 13.024 | 12.080 | 12.698 | 1.026 | 0.951 | 20.09 | pass |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|fall_transition | 0.12447 | 0.13518 | 0.11533 | 3.568 | 3.047 | 3.463 | 1.03 | 0.88 | 1.05 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|cell_rise | 0.44387 | 0.47684 | 0.41273 | 10.991 | 10.382 | 10.644 | 1.033 | 0.975 | 16.88 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|rise_transition | 0.17679 | 0.18443 | 0.17062 | 2.544 | 2.059 | 2.823 | 0.901 | 0.729 | 1.50 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | 0.16701 | 0.22487 | 0.11083 | 19.286 | 18.729 | 19.149 | 1.007 | 0.978 | 22.27 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|fall_constraint | 0.14759 | 0.19381 | 0.10330 | 15.406 | 14.762 | 15.216 | 1.012 | 0.97 | 21.56 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|rise_constraint | -0.12989 | -0.03854 | -0.21638 | 30.449 | 28.830 | 29.519 | 1.032 | 0.977 | 21.29 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|fall_constraint | -0.05763 | -0.01776 | -0.09875 | 13.291 | 13.707 | 13.555 | 0.981 | 1.011 | 9.37 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | 0.16963 | 0.22843 | 0.11318 | 19.602 | 18.815 | 19.317 | 1.015 | 0.974 | 22.96 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | -0.15189 | -0.09764 | -0.20793 | 18.085 | 18.678 | 18.409 | 0.982 | 1.015 | 19.52 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | 0.23884 | 0.27468 | 0.20263 | 11.947 | 12.069 | 12.161 | 0.982 | 0.992 | 1.38 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | 0.22030 | 0.25374 | 0.18591 | 11.149 | 11.463 | 11.128 | 1.002 | 1.03 | 2.39 | pass |
| sg13g2_dfrbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | 0.35331 | 0.38867 | 0.31736 | 11.789 | 11.982 | 12.175 | 0.968 | 0.984 | 0.44 | pass |

21 tables, 7 misses.

- sg13g2_dfrbp_1 `Q|CLK|rising_edge|rise_transition` at stat3_slow: ordering: slow is below nominal at 7 of 63 points, first at (0, 0): 0.01890 ns against 0.01935 ns
- sg13g2_dfrbp_1 `Q|CLK|rising_edge|rise_transition` at stat3_fast: ordering: fast is above nominal at 7 of 63 points, first at (0, 0): 0.02010 ns against 0.01935 ns
- sg13g2_dfrbp_1 `Q|CLK|rising_edge|rise_transition` at stat3_slow: implied sigma 1.680 ps against a linear prediction of 3.895 ps at the reference point, bound 1.169 ps
- sg13g2_dfrbp_1 `Q|CLK|rising_edge|rise_transition` at stat3_fast: implied sigma 1.629 ps against a linear prediction of 3.895 ps at the reference point, bound 1.169 ps
- sg13g2_dfrbp_1 `Q_N|CLK|rising_edge|rise_transition` at stat3_slow: implied sigma 1.834 ps against a linear prediction of 3.621 ps at the reference point, bound 1.086 ps
- sg13g2_dfrbp_1 `Q_N|CLK|rising_edge|rise_transition` at stat3_fast: implied sigma 1.764 ps against a linear prediction of 3.621 ps at the reference point, bound 1.086 ps
- sg13g2_dfrbp_1 `Q_N|CLK|rising_edge|fall_transition` at stat3_fast: ordering: fast is above nominal at 1 of 63 points, first at (6, 0): 0.04052 ns against 0.03985 ns
