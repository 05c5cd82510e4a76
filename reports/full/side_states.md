# Side states

Made by `bin/epcorner run --scope full --from corners` at commit 049fdee.

Every delay, slew, constraint and pulse-width table with more than one legal side state is simulated or searched in every state at every point of its grid, and each entry keeps the greatest value. The table gives how often each state is the greatest, ties going to the first state listed, and how far apart the states lie, as the largest spread between the greatest and the least state at one point. A point where any state failed is counted apart.

| cell | table | points where each state is the greatest | largest spread between states (ps) | at point |
|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|cell_fall | c0d0 1, c0d1 26, c1d0 5, c1d1 31 | 137.58 | (6, 0) |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|fall_transition | c0d0 31, c0d1 27, c1d0 2, c1d1 3 | 3.00 | (1, 0) |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|cell_rise | c0d0 0, c0d1 24, c1d0 10, c1d1 29 | 145.12 | (6, 0) |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|rise_transition | c0d0 39, c0d1 24, c1d0 0, c1d1 0 | 13.83 | (1, 1) |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | x1 8, x0 0 | 125.57 | (7, 0) |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | x1 5, x0 3 | 45.30 | (7, 0) |
| sg13g2_dfrbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | c0d0 0, c0d1 0, c1d0 0, c1d1 8 | 230.50 | (7, 0) |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|cell_fall | c0d0 4, c0d1 32, c1d0 2, c1d1 25 | 121.18 | (6, 0) |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|fall_transition | c0d0 34, c0d1 28, c1d0 0, c1d1 1 | 3.52 | (0, 0) |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|cell_rise | c0d0 2, c0d1 30, c1d0 2, c1d1 29 | 139.47 | (6, 0) |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|rise_transition | c0d0 42, c0d1 21, c1d0 0, c1d1 0 | 16.78 | (0, 3) |
| sg13g2_dfrbp_2 | CLK\|CLK\|min_pulse_width\|rise_constraint | x1 8, x0 0 | 153.11 | (7, 0) |
| sg13g2_dfrbp_2 | CLK\|CLK\|min_pulse_width\|fall_constraint | x1 5, x0 3 | 45.94 | (7, 0) |
| sg13g2_dfrbp_2 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | c0d0 0, c0d1 0, c1d0 0, c1d1 8 | 228.37 | (7, 0) |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_rise | sce0 40, sce1 23 | 0.10 | (5, 8) |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|rise_transition | sce0 37, sce1 26 | 0.56 | (4, 6) |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_fall | sce0 34, sce1 29 | 0.13 | (1, 7) |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|fall_transition | sce0 34, sce1 29 | 0.30 | (3, 8) |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|cell_fall | c0d0 26, c0d1 37, c1d0 0, c1d1 0 | 13.67 | (6, 2) |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|fall_transition | c0d0 31, c0d1 18, c1d0 5, c1d1 9 | 10.57 | (6, 4) |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|setup_rising\|rise_constraint | d0scd1 22, d1scd0 27 | 120.26 | (6, 6) |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|setup_rising\|fall_constraint | d0scd1 9, d1scd0 40 | 150.60 | (1, 6) |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|hold_rising\|rise_constraint | d0scd1 13, d1scd0 36 | 143.72 | (6, 6) |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|hold_rising\|fall_constraint | d0scd1 43, d1scd0 6 | 169.75 | (1, 6) |
| sg13g2_sdfrbpq_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | x1 8, x0 0 | 58.85 | (7, 0) |
| sg13g2_sdfrbpq_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | x1 5, x0 3 | 43.49 | (7, 0) |
| sg13g2_sdfrbpq_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | c0d0 6, c0d1 2, c1d0 0, c1d1 0 | 17.60 | (7, 0) |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_rise | sce0 31, sce1 32 | 0.19 | (6, 6) |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|rise_transition | sce0 32, sce1 31 | 0.47 | (3, 6) |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_fall | sce0 41, sce1 22 | 0.24 | (0, 8) |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|fall_transition | sce0 33, sce1 30 | 0.29 | (5, 8) |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_rise | sce0 38, sce1 25 | 0.18 | (2, 6) |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|rise_transition | sce0 34, sce1 29 | 0.73 | (1, 6) |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_fall | sce0 35, sce1 28 | 0.10 | (0, 8) |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|fall_transition | sce0 36, sce1 27 | 0.32 | (6, 8) |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|cell_fall | c0d0 0, c0d1 0, c1d0 34, c1d1 29 | 14.95 | (6, 4) |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|fall_transition | c0d0 8, c0d1 8, c1d0 29, c1d1 18 | 0.74 | (6, 0) |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|cell_rise | c0d0 0, c0d1 28, c1d0 20, c1d1 15 | 15.50 | (6, 3) |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|rise_transition | c0d0 11, c0d1 26, c1d0 17, c1d1 9 | 4.23 | (6, 5) |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|cell_rise | preset.c0d0 5, preset.c0d1 12, preset.c1d0 24, preset.c1d1 22 | 20.20 | (6, 3) |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|rise_transition | preset.c0d0 20, preset.c0d1 24, preset.c1d0 12, preset.c1d1 7 | 12.19 | (6, 0) |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|cell_fall | preset.c0d0 12, preset.c0d1 30, preset.c1d0 12, preset.c1d1 9 | 39.08 | (6, 5) |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|fall_transition | preset.c0d0 30, preset.c0d1 21, preset.c1d0 8, preset.c1d1 4 | 42.53 | (6, 2) |
| sg13g2_sdfbbp_1 | SCE\|CLK\|setup_rising\|rise_constraint | d0scd1 28, d1scd0 21 | 247.10 | (6, 6) |
| sg13g2_sdfbbp_1 | SCE\|CLK\|setup_rising\|fall_constraint | d0scd1 33, d1scd0 31 | 148.13 | (7, 0) |
| sg13g2_sdfbbp_1 | SCE\|CLK\|hold_rising\|rise_constraint | d0scd1 10, d1scd0 39 | 280.64 | (6, 6) |
| sg13g2_sdfbbp_1 | SCE\|CLK\|hold_rising\|fall_constraint | d0scd1 38, d1scd0 11 | 167.66 | (1, 6) |
| sg13g2_sdfbbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | x1 0, x0 8 | 104.06 | (7, 0) |
| sg13g2_sdfbbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | x1 4, x0 4 | 64.62 | (7, 0) |
| sg13g2_sdfbbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | c0d0 0, c0d1 3, c1d0 4, c1d1 1 | 30.67 | (7, 0) |
| sg13g2_sdfbbp_1 | SET_B\|SET_B\|min_pulse_width\|fall_constraint | preset.c0d0 3, preset.c0d1 1, preset.c1d0 2, preset.c1d1 2 | 106.46 | (7, 0) |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|cell_fall | g0d1 8, g1d0 35, g1d1 20 | 10.91 | (6, 3) |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|fall_transition | g0d1 28, g1d0 19, g1d1 16 | 15.15 | (6, 5) |
| sg13g2_dllrq_1 | GATE_N\|GATE_N\|min_pulse_width\|fall_constraint | x1 1, x0 7 | 113.23 | (7, 0) |
| sg13g2_dllrq_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | g1d0 7, g1d1 1 | 0.23 | (7, 0) |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | e1t0 29, e0t1 5, e1t1 29 | 0.13 | (0, 6) |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|rise_transition | e1t0 25, e0t1 9, e1t1 29 | 0.75 | (1, 6) |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_fall | e1t0 29, e0t1 6, e1t1 28 | 0.13 | (5, 6) |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|fall_transition | e1t0 16, e0t1 13, e1t1 34 | 0.28 | (5, 8) |

59 tables have more than one legal state.
