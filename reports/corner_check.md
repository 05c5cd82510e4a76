# Statistical corners against a second simulation

Made by `bin/epcorner corner-check --scope ci` at commit 580e925.

Every table of both corner libraries is simulated again with its own vector, in a session apart from the one that wrote it, at its last grid point (grid) and at a point off the grid on both axes (between), in the last interval of the first axis and in the interval above the reference point of the second. The library value is interpolated as in the nominal checks. Delays and slews must agree within 5 % or 2 ps, constraints within 5 % or 3 ps, whichever is larger.

| cell | corner | table | point | slew or index 1 | index 2 | library (ns) | direct (ns) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | stat3_slow | Q\|CLK\|rising_edge\|cell_fall | grid | 2.5074 | 0.3 | 1.31929 | 1.31929 | 0.00 | 65.96 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|CLK\|rising_edge\|cell_fall | between | 1.8852 | 0.0519 | 0.65411 | 0.65919 | 5.08 | 32.96 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|CLK\|rising_edge\|fall_transition | grid | 2.5074 | 0.3 | 0.97582 | 0.97582 | 0.00 | 48.79 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|CLK\|rising_edge\|fall_transition | between | 1.8852 | 0.0519 | 0.17600 | 0.17599 | 0.01 | 8.80 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q_N\|CLK\|rising_edge\|cell_fall | grid | 2.5074 | 0.3 | 1.37923 | 1.37923 | 0.00 | 68.96 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q_N\|CLK\|rising_edge\|cell_fall | between | 1.8852 | 0.0519 | 0.69978 | 0.70544 | 5.66 | 35.27 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q_N\|CLK\|rising_edge\|fall_transition | grid | 2.5074 | 0.3 | 0.97987 | 0.97987 | 0.00 | 48.99 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q_N\|CLK\|rising_edge\|fall_transition | between | 1.8852 | 0.0519 | 0.19107 | 0.19033 | 0.75 | 9.52 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|RESET_B\|clear\|cell_fall | grid | 2.5074 | 0.3 | 1.61113 | 1.61113 | 0.00 | 80.56 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|RESET_B\|clear\|cell_fall | between | 1.8852 | 0.0519 | 0.89955 | 0.90790 | 8.34 | 45.39 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|RESET_B\|clear\|fall_transition | grid | 2.5074 | 0.3 | 0.97567 | 0.97567 | 0.00 | 48.78 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|RESET_B\|clear\|fall_transition | between | 1.8852 | 0.0519 | 0.17650 | 0.17642 | 0.08 | 8.82 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q_N\|RESET_B\|preset\|cell_rise | grid | 2.5074 | 0.3 | 1.72603 | 1.72603 | 0.00 | 86.30 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q_N\|RESET_B\|preset\|cell_rise | between | 1.8852 | 0.0519 | 0.89794 | 0.90631 | 8.37 | 45.32 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q_N\|RESET_B\|preset\|rise_transition | grid | 2.5074 | 0.3 | 1.25125 | 1.25125 | 0.00 | 62.56 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q_N\|RESET_B\|preset\|rise_transition | between | 1.8852 | 0.0519 | 0.23469 | 0.23425 | 0.44 | 11.71 | pass |
| sg13g2_dfrbp_1 | stat3_slow | D\|CLK\|setup_rising\|rise_constraint | grid | 2.5074 | 2.5074 | 0.64398 | 0.64393 | 0.05 | 32.20 | pass |
| sg13g2_dfrbp_1 | stat3_slow | D\|CLK\|setup_rising\|rise_constraint | between | 1.8852 | 0.42288 | 0.56522 | 0.57165 | 6.42 | 28.58 | pass |
| sg13g2_dfrbp_1 | stat3_slow | D\|CLK\|setup_rising\|fall_constraint | grid | 2.5074 | 2.5074 | 0.60271 | 0.60266 | 0.05 | 30.13 | pass |
| sg13g2_dfrbp_1 | stat3_slow | D\|CLK\|setup_rising\|fall_constraint | between | 1.8852 | 0.42288 | 0.55845 | 0.56520 | 6.75 | 28.26 | pass |
| sg13g2_dfrbp_1 | stat3_slow | D\|CLK\|hold_rising\|rise_constraint | grid | 2.5074 | 2.5074 | 0.06041 | 0.06036 | 0.05 | 3.02 | pass |
| sg13g2_dfrbp_1 | stat3_slow | D\|CLK\|hold_rising\|rise_constraint | between | 2.1963 | 0.88968 | -0.04260 | -0.05059 | 7.98 | 3.00 | FAIL |
| sg13g2_dfrbp_1 | stat3_slow | D\|CLK\|hold_rising\|fall_constraint | grid | 2.5074 | 2.5074 | 0.02810 | 0.02805 | 0.05 | 3.00 | pass |
| sg13g2_dfrbp_1 | stat3_slow | D\|CLK\|hold_rising\|fall_constraint | between | 1.8852 | 0.42288 | -0.13668 | -0.14370 | 7.03 | 7.19 | pass |
| sg13g2_dfrbp_1 | stat3_slow | RESET_B\|CLK\|recovery_rising\|rise_constraint | grid | 2.5074 | 2.5074 | 0.70706 | 0.70706 | 0.00 | 35.35 | pass |
| sg13g2_dfrbp_1 | stat3_slow | RESET_B\|CLK\|recovery_rising\|rise_constraint | between | 1.8852 | 0.42288 | 0.59432 | 0.59922 | 4.90 | 29.96 | pass |
| sg13g2_dfrbp_1 | stat3_slow | RESET_B\|CLK\|removal_rising\|rise_constraint | grid | 2.5074 | 2.5074 | -0.08013 | -0.08013 | 0.00 | 4.01 | pass |
| sg13g2_dfrbp_1 | stat3_slow | RESET_B\|CLK\|removal_rising\|rise_constraint | between | 1.8852 | 0.42288 | -0.23379 | -0.23817 | 4.38 | 11.91 | pass |
| sg13g2_dfrbp_1 | stat3_slow | CLK\|CLK\|min_pulse_width\|rise_constraint | grid | 2.5074 | - | 0.84400 | 0.84402 | 0.02 | 42.20 | pass |
| sg13g2_dfrbp_1 | stat3_slow | CLK\|CLK\|min_pulse_width\|rise_constraint | between | 1.8852 | - | 0.71001 | 0.71909 | 9.08 | 35.95 | pass |
| sg13g2_dfrbp_1 | stat3_slow | CLK\|CLK\|min_pulse_width\|fall_constraint | grid | 2.5074 | - | 0.65818 | 0.65818 | 0.00 | 32.91 | pass |
| sg13g2_dfrbp_1 | stat3_slow | CLK\|CLK\|min_pulse_width\|fall_constraint | between | 1.8852 | - | 0.56231 | 0.56847 | 6.16 | 28.42 | pass |
| sg13g2_dfrbp_1 | stat3_slow | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | grid | 2.5074 | - | 1.13713 | 1.13717 | 0.04 | 56.86 | pass |
| sg13g2_dfrbp_1 | stat3_slow | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | between | 1.8852 | - | 0.96130 | 0.97115 | 9.86 | 48.56 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|CLK\|rising_edge\|cell_fall | grid | 2.5074 | 0.3 | 0.95360 | 0.95360 | 0.00 | 47.68 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|CLK\|rising_edge\|cell_fall | between | 1.8852 | 0.0519 | 0.43441 | 0.43899 | 4.58 | 21.95 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|CLK\|rising_edge\|fall_transition | grid | 2.5074 | 0.3 | 0.83251 | 0.83251 | 0.00 | 41.63 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|CLK\|rising_edge\|fall_transition | between | 1.8852 | 0.0519 | 0.15016 | 0.15009 | 0.07 | 7.50 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|RESET_B\|clear\|cell_fall | grid | 2.5074 | 0.3 | 1.20264 | 1.20264 | 0.00 | 60.13 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|RESET_B\|clear\|cell_fall | between | 1.8852 | 0.0519 | 0.65119 | 0.66000 | 8.81 | 33.00 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|RESET_B\|clear\|fall_transition | grid | 2.5074 | 0.3 | 0.83254 | 0.83254 | 0.00 | 41.63 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|RESET_B\|clear\|fall_transition | between | 1.8852 | 0.0519 | 0.15058 | 0.15045 | 0.13 | 7.52 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q_N\|RESET_B\|preset\|cell_rise | grid | 2.5074 | 0.3 | 1.37319 | 1.37319 | 0.00 | 68.66 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q_N\|RESET_B\|preset\|cell_rise | between | 1.8852 | 0.0519 | 0.66356 | 0.67239 | 8.83 | 33.62 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q_N\|RESET_B\|preset\|rise_transition | grid | 2.5074 | 0.3 | 1.17358 | 1.17358 | 0.00 | 58.68 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q_N\|RESET_B\|preset\|rise_transition | between | 1.8852 | 0.0519 | 0.21843 | 0.21822 | 0.21 | 10.91 | pass |
| sg13g2_dfrbp_1 | stat3_fast | D\|CLK\|setup_rising\|rise_constraint | grid | 2.5074 | 2.5074 | 0.01319 | 0.01319 | 0.00 | 3.00 | pass |
| sg13g2_dfrbp_1 | stat3_fast | D\|CLK\|setup_rising\|rise_constraint | between | 1.8852 | 0.42288 | 0.22299 | 0.22845 | 5.45 | 11.42 | pass |
| sg13g2_dfrbp_1 | stat3_fast | D\|CLK\|setup_rising\|fall_constraint | grid | 2.5074 | 2.5074 | 0.07910 | 0.07910 | 0.00 | 3.96 | pass |
| sg13g2_dfrbp_1 | stat3_fast | D\|CLK\|setup_rising\|fall_constraint | between | 1.8852 | 0.42288 | 0.29983 | 0.30754 | 7.72 | 15.38 | pass |
| sg13g2_dfrbp_1 | stat3_fast | D\|CLK\|hold_rising\|rise_constraint | grid | 2.5074 | 2.5074 | -0.58166 | -0.58171 | 0.05 | 29.09 | pass |
| sg13g2_dfrbp_1 | stat3_fast | D\|CLK\|hold_rising\|rise_constraint | between | 2.1963 | 0.88968 | -0.50710 | -0.50830 | 1.20 | 25.41 | pass |
| sg13g2_dfrbp_1 | stat3_fast | D\|CLK\|hold_rising\|fall_constraint | grid | 2.5074 | 2.5074 | -0.49899 | -0.49904 | 0.05 | 24.95 | pass |
| sg13g2_dfrbp_1 | stat3_fast | D\|CLK\|hold_rising\|fall_constraint | between | 1.8852 | 0.42288 | -0.40435 | -0.41069 | 6.34 | 20.53 | pass |
| sg13g2_dfrbp_1 | stat3_fast | RESET_B\|CLK\|recovery_rising\|rise_constraint | grid | 2.5074 | 2.5074 | 0.08950 | 0.08945 | 0.05 | 4.47 | pass |
| sg13g2_dfrbp_1 | stat3_fast | RESET_B\|CLK\|recovery_rising\|rise_constraint | between | 1.8852 | 0.42288 | 0.26594 | 0.27009 | 4.14 | 13.50 | pass |
| sg13g2_dfrbp_1 | stat3_fast | RESET_B\|CLK\|removal_rising\|rise_constraint | grid | 2.5074 | 2.5074 | -0.68623 | -0.68623 | 0.00 | 34.31 | pass |
| sg13g2_dfrbp_1 | stat3_fast | RESET_B\|CLK\|removal_rising\|rise_constraint | between | 1.8852 | 0.42288 | -0.55680 | -0.56173 | 4.93 | 28.09 | pass |
| sg13g2_dfrbp_1 | stat3_fast | CLK\|CLK\|min_pulse_width\|rise_constraint | grid | 2.5074 | - | 0.38200 | 0.38203 | 0.03 | 19.10 | pass |
| sg13g2_dfrbp_1 | stat3_fast | CLK\|CLK\|min_pulse_width\|rise_constraint | between | 1.8852 | - | 0.35657 | 0.36441 | 7.85 | 18.22 | pass |
| sg13g2_dfrbp_1 | stat3_fast | CLK\|CLK\|min_pulse_width\|fall_constraint | grid | 2.5074 | - | 0.23564 | 0.23564 | 0.00 | 11.78 | pass |
| sg13g2_dfrbp_1 | stat3_fast | CLK\|CLK\|min_pulse_width\|fall_constraint | between | 1.8852 | - | 0.23990 | 0.24599 | 6.09 | 12.30 | pass |
| sg13g2_dfrbp_1 | stat3_fast | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | grid | 2.5074 | - | 0.69076 | 0.69077 | 0.01 | 34.54 | pass |
| sg13g2_dfrbp_1 | stat3_fast | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | between | 1.8852 | - | 0.60676 | 0.58986 | 16.90 | 29.49 | pass |

64 points, 1 failed.
