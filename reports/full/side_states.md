# Side states

Made by `bin/epcorner run --scope full --from write` at commit b0ae1d6.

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
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|cell_fall | c0d0 442.22, c0d1 442.23, c1d0 437.05, c1d1 437.06 | c0d1 |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|fall_transition | c0d0 70.36, c0d1 70.36, c1d0 68.94, c1d1 68.94 | c0d0 |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|cell_rise | c0d0 399.41, c0d1 399.42, c1d0 397.66, c1d1 397.67 | c0d1 |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|rise_transition | c0d0 113.09, c0d1 113.05, c1d0 96.84, c1d1 96.86 | c0d0 |
| sg13g2_dfrbp_2 | CLK\|CLK\|min_pulse_width\|rise_constraint | searched in every state at every point | the greatest of x1, x0 at each point |
| sg13g2_dfrbp_2 | CLK\|CLK\|min_pulse_width\|fall_constraint | searched in every state at every point | the greatest of x1, x0 at each point |
| sg13g2_dfrbp_2 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | searched in every state at every point | the greatest of c0d0, c0d1, c1d0, c1d1 at each point |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_rise | sce0 379.54, sce1 379.54 | sce0 |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|rise_transition | sce0 169.49, sce1 169.48 | sce0 |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_fall | sce0 365.74, sce1 365.73 | sce0 |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|fall_transition | sce0 129.69, sce1 129.74 | sce1 |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|cell_fall | c0d0 327.56, c0d1 327.57, c1d0 323.35, c1d1 323.36 | c0d1 |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|fall_transition | c0d0 130.92, c0d1 130.90, c1d0 129.98, c1d1 129.98 | c0d0 |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|setup_rising\|rise_constraint | searched in every state at every point | the greatest of d0scd1, d1scd0 at each point |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|setup_rising\|fall_constraint | searched in every state at every point | the greatest of d0scd1, d1scd0 at each point |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|hold_rising\|rise_constraint | searched in every state at every point | the greatest of d0scd1, d1scd0 at each point |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|hold_rising\|fall_constraint | searched in every state at every point | the greatest of d0scd1, d1scd0 at each point |
| sg13g2_sdfrbpq_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | searched in every state at every point | the greatest of x1, x0 at each point |
| sg13g2_sdfrbpq_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | searched in every state at every point | the greatest of x1, x0 at each point |
| sg13g2_sdfrbpq_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | searched in every state at every point | the greatest of c0d0, c0d1, c1d0, c1d1 at each point |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_rise | sce0 486.50, sce1 486.52 | sce1 |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|rise_transition | sce0 165.36, sce1 165.37 | sce1 |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_fall | sce0 421.67, sce1 421.60 | sce0 |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|fall_transition | sce0 124.67, sce1 124.65 | sce0 |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_rise | sce0 412.22, sce1 412.19 | sce0 |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|rise_transition | sce0 168.67, sce1 168.67 | sce1 |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_fall | sce0 448.94, sce1 448.95 | sce1 |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|fall_transition | sce0 137.75, sce1 137.79 | sce1 |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|cell_fall | c0d0 387.55, c0d1 390.06, c1d0 390.82, c1d1 390.84 | c1d1 |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|fall_transition | c0d0 124.78, c0d1 124.78, c1d0 124.90, c1d1 124.90 | c1d0 |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|cell_rise | c0d0 381.96, c0d1 384.53, c1d0 385.58, c1d1 385.58 | c1d0 |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|rise_transition | c0d0 173.97, c0d1 173.98, c1d0 172.35, c1d1 172.35 | c0d1 |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|cell_rise | preset.c0d0 342.62, preset.c0d1 342.63, preset.c1d0 344.50, preset.c1d1 344.50 | preset.c1d0 |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|rise_transition | preset.c0d0 165.11, preset.c0d1 165.21, preset.c1d0 165.13, preset.c1d1 165.11 | preset.c0d1 |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|cell_fall | preset.c0d0 301.05, preset.c0d1 301.05, preset.c1d0 299.19, preset.c1d1 299.19 | preset.c0d1 |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|fall_transition | preset.c0d0 131.64, preset.c0d1 131.64, preset.c1d0 127.67, preset.c1d1 127.67 | preset.c0d1 |
| sg13g2_sdfbbp_1 | SCE\|CLK\|setup_rising\|rise_constraint | searched in every state at every point | the greatest of d0scd1, d1scd0 at each point |
| sg13g2_sdfbbp_1 | SCE\|CLK\|setup_rising\|fall_constraint | searched in every state at every point | the greatest of d0scd1, d1scd0 at each point |
| sg13g2_sdfbbp_1 | SCE\|CLK\|hold_rising\|rise_constraint | searched in every state at every point | the greatest of d0scd1, d1scd0 at each point |
| sg13g2_sdfbbp_1 | SCE\|CLK\|hold_rising\|fall_constraint | searched in every state at every point | the greatest of d0scd1, d1scd0 at each point |
| sg13g2_sdfbbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | searched in every state at every point | the greatest of x1, x0 at each point |
| sg13g2_sdfbbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | searched in every state at every point | the greatest of x1, x0 at each point |
| sg13g2_sdfbbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | searched in every state at every point | the greatest of c0d0, c0d1, c1d0, c1d1 at each point |
| sg13g2_sdfbbp_1 | SET_B\|SET_B\|min_pulse_width\|fall_constraint | searched in every state at every point | the greatest of preset.c0d0, preset.c0d1, preset.c1d0, preset.c1d1 at each point |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|cell_fall | g0d1 259.22, g1d0 264.25, g1d1 264.24 | g1d0 |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|fall_transition | g0d1 126.68, g1d0 128.83, g1d1 128.84 | g1d1 |
| sg13g2_dllrq_1 | GATE_N\|GATE_N\|min_pulse_width\|fall_constraint | searched in every state at every point | the greatest of x1, x0 at each point |
| sg13g2_dllrq_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | searched in every state at every point | the greatest of g1d0, g1d1 at each point |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | e1t0 272.12, e0t1 272.12, e1t1 272.12 | e1t1 |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|rise_transition | e1t0 167.56, e0t1 167.56, e1t1 167.52 | e0t1 |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_fall | e1t0 252.54, e0t1 252.54, e1t1 252.54 | e1t0 |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|fall_transition | e1t0 127.04, e0t1 127.04, e1t1 127.06 | e1t1 |

59 tables had a choice.
