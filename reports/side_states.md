# Side states

Made by `bin/epcorner run --scope ci --from write` at commit 4955748.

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
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | e1t0 29, e0t1 5, e1t1 29 | 0.13 | (0, 6) |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|rise_transition | e1t0 25, e0t1 9, e1t1 29 | 0.75 | (1, 6) |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_fall | e1t0 29, e0t1 6, e1t1 28 | 0.13 | (5, 6) |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|fall_transition | e1t0 16, e0t1 13, e1t1 34 | 0.28 | (5, 8) |

11 tables have more than one legal state.
