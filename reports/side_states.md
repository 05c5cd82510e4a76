# Side states

Made by `bin/epcorner run --scope ci --from write` at commit 4883319.

A delay or slew table with more than one legal side state was simulated in every state at its middle point, and the state with the greatest value, the slowest, was kept. A constraint or pulse-width table with more than one legal state was searched in every state at every point, and each entry keeps the greatest. Values are in ps.

| cell | table | values at the middle point | kept |
|---|---|---|---|
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|cell_fall | c0d0 432.00, c0d1 432.00, c1d0 445.26, c1d1 445.28 | c1d1 |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|fall_transition | c0d0 124.47, c0d1 124.47, c1d0 123.79, c1d1 123.80 | c0d0 |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|cell_rise | c0d0 439.10, c0d1 439.08, c1d0 443.87, c1d1 443.86 | c1d0 |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|rise_transition | c0d0 176.78, c0d1 176.79, c1d0 168.46, c1d1 168.44 | c0d1 |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | searched in every state at every point | the greatest of x1, x0 at each point |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | searched in every state at every point | the greatest of x1, x0 at each point |
| sg13g2_dfrbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | searched in every state at every point | the greatest of c0d0, c0d1, c1d0, c1d1 at each point |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | e1t0 272.12, e0t1 272.12, e1t1 272.12 | e1t1 |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|rise_transition | e1t0 167.56, e0t1 167.56, e1t1 167.52 | e0t1 |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_fall | e1t0 252.54, e0t1 252.54, e1t1 252.54 | e1t0 |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|fall_transition | e1t0 127.04, e0t1 127.04, e1t1 127.06 | e1t1 |

11 tables had a choice.
