# Noise of a slope

Made by `bin/epcorner noise-study --scope ci --compare 1` at commit 4883319.

The sensitivity stage shifts each transistor by minus and plus 2 of its sigma and runs the noise transistors of each cell (spec/cells.tcl) at the maximum step of every variant, 50 ps, and again at 10 ps. A slope is the central difference of two runs, and each run places its own time steps, so a slope moves with the step. The noise of a table word (`cell_rise`, `rise_transition` and so on) at a position of the slope grid (0, 1 and 2 for the first point, the middle and the last of each axis) is the root mean square of the difference of slope times sigma between the two maximum steps, over the noise transistors and the tables of that word. A slope within 3 times that noise is taken for noise. The spec's limit is 0.1 ps, a twentieth of the 2 ps that the request allows a sigma table at unseen points. The last column runs the same noise transistors with a shift of 1 sigma instead, at both maximum steps, in sessions of this command.

| cell | table | position | slopes compared | noise at 2 sigma (ps) | noise at 1 sigma (ps) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | cell_fall | 0.0 | 3 | 0.0020 | 0.0038 |
| sg13g2_dfrbp_1 | cell_rise | 0.0 | 3 | 0.0010 | 0.0042 |
| sg13g2_dfrbp_1 | fall_constraint | 0.0 | 3 | 0.0104 | 0.0076 |
| sg13g2_dfrbp_1 | fall_transition | 0.0 | 3 | 0.0110 | 0.0274 |
| sg13g2_dfrbp_1 | rise_constraint | 0.0 | 3 | 0.0134 | 0.0240 |
| sg13g2_dfrbp_1 | rise_transition | 0.0 | 3 | 0.0047 | 0.0275 |
| sg13g2_dfrbp_1 | cell_fall | 0.1 | 3 | 0.0053 | 0.0029 |
| sg13g2_dfrbp_1 | cell_rise | 0.1 | 3 | 0.0130 | 0.0141 |
| sg13g2_dfrbp_1 | fall_constraint | 0.1 | 3 | 0.0168 | 0.0244 |
| sg13g2_dfrbp_1 | fall_transition | 0.1 | 3 | 0.0054 | 0.0003 |
| sg13g2_dfrbp_1 | rise_constraint | 0.1 | 3 | 0.0117 | 0.0026 |
| sg13g2_dfrbp_1 | rise_transition | 0.1 | 3 | 0.0394 | 0.1381 |
| sg13g2_dfrbp_1 | cell_fall | 0.2 | 3 | 0.0088 | 0.0155 |
| sg13g2_dfrbp_1 | cell_rise | 0.2 | 3 | 0.0067 | 0.0049 |
| sg13g2_dfrbp_1 | fall_constraint | 0.2 | 3 | 0.0081 | 0.0078 |
| sg13g2_dfrbp_1 | fall_transition | 0.2 | 3 | 0.0345 | 0.0682 |
| sg13g2_dfrbp_1 | rise_constraint | 0.2 | 3 | 0.0100 | 0.0103 |
| sg13g2_dfrbp_1 | rise_transition | 0.2 | 3 | 0.0564 | 0.0520 |
| sg13g2_dfrbp_1 | cell_fall | 1.0 | 3 | 0.0016 | 0.0086 |
| sg13g2_dfrbp_1 | cell_rise | 1.0 | 3 | 0.0020 | 0.0020 |
| sg13g2_dfrbp_1 | fall_constraint | 1.0 | 3 | 0.0023 | 0.0088 |
| sg13g2_dfrbp_1 | fall_transition | 1.0 | 3 | 0.0112 | 0.0340 |
| sg13g2_dfrbp_1 | rise_constraint | 1.0 | 3 | 0.0064 | 0.0244 |
| sg13g2_dfrbp_1 | rise_transition | 1.0 | 3 | 0.0123 | 0.0261 |
| sg13g2_dfrbp_1 | cell_fall | 1.1 | 3 | 0.0021 | 0.0055 |
| sg13g2_dfrbp_1 | cell_rise | 1.1 | 3 | 0.0123 | 0.0275 |
| sg13g2_dfrbp_1 | fall_constraint | 1.1 | 3 | 0.0210 | 0.0262 |
| sg13g2_dfrbp_1 | fall_transition | 1.1 | 3 | 0.0075 | 0.0096 |
| sg13g2_dfrbp_1 | rise_constraint | 1.1 | 3 | 0.0028 | 0.0272 |
| sg13g2_dfrbp_1 | rise_transition | 1.1 | 3 | 0.0430 | 0.1325 |
| sg13g2_dfrbp_1 | cell_fall | 1.2 | 3 | 0.0116 | 0.0303 |
| sg13g2_dfrbp_1 | cell_rise | 1.2 | 3 | 0.0130 | 0.0155 |
| sg13g2_dfrbp_1 | fall_constraint | 1.2 | 3 | 0.0196 | 0.0202 |
| sg13g2_dfrbp_1 | fall_transition | 1.2 | 3 | 0.0314 | 0.0829 |
| sg13g2_dfrbp_1 | rise_constraint | 1.2 | 3 | 0.0082 | 0.0163 |
| sg13g2_dfrbp_1 | rise_transition | 1.2 | 3 | 0.0446 | 0.0505 |
| sg13g2_dfrbp_1 | cell_fall | 2.0 | 3 | 0.0020 | 0.0041 |
| sg13g2_dfrbp_1 | cell_rise | 2.0 | 3 | 0.0046 | 0.0071 |
| sg13g2_dfrbp_1 | fall_constraint | 2.0 | 3 | 0.0055 | 0.0285 |
| sg13g2_dfrbp_1 | fall_transition | 2.0 | 3 | 0.0046 | 0.0238 |
| sg13g2_dfrbp_1 | rise_constraint | 2.0 | 3 | 0.0204 | 0.0191 |
| sg13g2_dfrbp_1 | rise_transition | 2.0 | 3 | 0.0347 | 0.0862 |
| sg13g2_dfrbp_1 | cell_fall | 2.1 | 3 | 0.0032 | 0.0065 |
| sg13g2_dfrbp_1 | cell_rise | 2.1 | 3 | 0.0044 | 0.0075 |
| sg13g2_dfrbp_1 | fall_constraint | 2.1 | 3 | 0.0072 | 0.0031 |
| sg13g2_dfrbp_1 | fall_transition | 2.1 | 3 | 0.0087 | 0.0126 |
| sg13g2_dfrbp_1 | rise_constraint | 2.1 | 3 | 0.0130 | 0.0142 |
| sg13g2_dfrbp_1 | rise_transition | 2.1 | 3 | 0.0155 | 0.0101 |
| sg13g2_dfrbp_1 | cell_fall | 2.2 | 3 | 0.0041 | 0.0065 |
| sg13g2_dfrbp_1 | cell_rise | 2.2 | 3 | 0.0196 | 0.0435 |
| sg13g2_dfrbp_1 | fall_constraint | 2.2 | 3 | 0.0099 | 0.0352 |
| sg13g2_dfrbp_1 | fall_transition | 2.2 | 3 | 0.0065 | 0.0000 |
| sg13g2_dfrbp_1 | rise_constraint | 2.2 | 3 | 0.0106 | 0.0277 |
| sg13g2_dfrbp_1 | rise_transition | 2.2 | 3 | 0.0442 | 0.0626 |

The largest noise at 2 sigma is 0.0564 ps against the limit of 0.1 ps; 0 figures exceed it.

The largest noise at 1 sigma is 0.1381 ps.
