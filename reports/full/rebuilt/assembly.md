# Assembled libraries

Made by `bin/epcorner assemble --scope full` at commit 81da2f8.

The libraries were written again from this build and the committed libraries in `liberty/full`. The tables of each cell's statistical set come from this build, with their sigma and corner tables. Every other nominal table of the build prints exactly as the committed one, and its sigma and corner tables are the committed ones, from the run that built them. A table that the committed library leaves out stays out.

| cell | tables from this build | nominal tables equal to the committed ones | nominal tables left out as in the committed library | committed sigma tables | committed stat3_slow tables | committed stat3_fast tables |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | 8 | 13 | 0 | 13 | 10 | 9 |
| sg13g2_dfrbp_2 | 4 | 17 | 0 | 17 | 10 | 11 |
| sg13g2_sdfrbpq_1 | 6 | 17 | 0 | 15 | 15 | 11 |
| sg13g2_sdfbbp_1 | 16 | 19 | 1 | 19 | 18 | 14 |
| sg13g2_dllrq_1 | 2 | 18 | 0 | 17 | 13 | 0 |
| sg13g2_slgcp_1 | 4 | 10 | 0 | 10 | 10 | 10 |

Statistical set of each cell:

- sg13g2_dfrbp_1: Q|CLK|rising_edge|cell_rise, Q|CLK|rising_edge|rise_transition, Q|CLK|rising_edge|cell_fall, Q|CLK|rising_edge|fall_transition, Q|RESET_B|clear|cell_fall, Q|RESET_B|clear|fall_transition, Q_N|RESET_B|preset|cell_rise, Q_N|RESET_B|preset|rise_transition
- sg13g2_dfrbp_2: Q|RESET_B|clear|cell_fall, Q|RESET_B|clear|fall_transition, Q_N|RESET_B|preset|cell_rise, Q_N|RESET_B|preset|rise_transition
- sg13g2_sdfrbpq_1: Q|CLK|rising_edge|cell_rise, Q|CLK|rising_edge|rise_transition, Q|CLK|rising_edge|cell_fall, Q|CLK|rising_edge|fall_transition, Q|RESET_B|clear|cell_fall, Q|RESET_B|clear|fall_transition
- sg13g2_sdfbbp_1: Q|CLK|rising_edge|cell_rise, Q|CLK|rising_edge|rise_transition, Q|CLK|rising_edge|cell_fall, Q|CLK|rising_edge|fall_transition, Q_N|CLK|rising_edge|cell_rise, Q_N|CLK|rising_edge|rise_transition, Q_N|CLK|rising_edge|cell_fall, Q_N|CLK|rising_edge|fall_transition, Q|RESET_B|clear|cell_fall, Q|RESET_B|clear|fall_transition, Q_N|RESET_B|preset|cell_rise, Q_N|RESET_B|preset|rise_transition, Q|SET_B|preset|cell_rise, Q|SET_B|preset|rise_transition, Q_N|SET_B|clear|cell_fall, Q_N|SET_B|clear|fall_transition
- sg13g2_dllrq_1: Q|RESET_B|clear|cell_fall, Q|RESET_B|clear|fall_transition
- sg13g2_slgcp_1: GCLK|CLK|combinational|cell_rise, GCLK|CLK|combinational|rise_transition, GCLK|CLK|combinational|cell_fall, GCLK|CLK|combinational|fall_transition

Every table of the three written libraries outside the set was read back and compared with the committed table, printed, and OpenSTA timed shift and lvf_registers on the assembled nominal library in its scalar and normal modes, where each of its 18 clock to Q arcs must equal the nominal table, and the nominal table plus 3 times the sigma table.

Both held: no problem.
