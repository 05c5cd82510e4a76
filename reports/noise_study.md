# Noise of a slope

Made by `bin/epcorner noise-study --scope ci` at commit 4955748.

The sensitivity stage shifts each transistor by minus and plus 2 of its sigma and runs the noise transistors of each cell (spec/cells.tcl) at the maximum step of every variant, 50 ps, and again at 10 ps. A slope is the central difference of two runs, and each run places its own time steps, so a slope moves with the step. The noise of a table word (`cell_rise`, `rise_transition` and so on) at a position of the slope grid (0, 1 and 2 for the first point, the middle and the last of each axis) is the root mean square of the difference of slope times sigma between the two maximum steps, over the noise transistors and the tables of that word. A slope within 3 times that noise is taken for noise. The spec's limit is 0.1 ps, a twentieth of the 2 ps that the request allows a sigma table at unseen points.

| cell | table | position | slopes compared | noise (ps) | floor (ps) | within the limit |
|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | cell_fall | 0.0 | 3 | 0.0020 | 0.0060 | yes |
| sg13g2_dfrbp_1 | cell_rise | 0.0 | 3 | 0.0010 | 0.0030 | yes |
| sg13g2_dfrbp_1 | fall_constraint | 0.0 | 3 | 0.0104 | 0.0313 | yes |
| sg13g2_dfrbp_1 | fall_transition | 0.0 | 3 | 0.0110 | 0.0330 | yes |
| sg13g2_dfrbp_1 | rise_constraint | 0.0 | 3 | 0.0134 | 0.0403 | yes |
| sg13g2_dfrbp_1 | rise_transition | 0.0 | 3 | 0.0047 | 0.0141 | yes |
| sg13g2_dfrbp_1 | cell_fall | 0.1 | 3 | 0.0053 | 0.0160 | yes |
| sg13g2_dfrbp_1 | cell_rise | 0.1 | 3 | 0.0130 | 0.0391 | yes |
| sg13g2_dfrbp_1 | fall_constraint | 0.1 | 3 | 0.0168 | 0.0504 | yes |
| sg13g2_dfrbp_1 | fall_transition | 0.1 | 3 | 0.0054 | 0.0161 | yes |
| sg13g2_dfrbp_1 | rise_constraint | 0.1 | 3 | 0.0117 | 0.0351 | yes |
| sg13g2_dfrbp_1 | rise_transition | 0.1 | 3 | 0.0394 | 0.1182 | yes |
| sg13g2_dfrbp_1 | cell_fall | 0.2 | 3 | 0.0088 | 0.0263 | yes |
| sg13g2_dfrbp_1 | cell_rise | 0.2 | 3 | 0.0067 | 0.0202 | yes |
| sg13g2_dfrbp_1 | fall_constraint | 0.2 | 3 | 0.0081 | 0.0243 | yes |
| sg13g2_dfrbp_1 | fall_transition | 0.2 | 3 | 0.0345 | 0.1035 | yes |
| sg13g2_dfrbp_1 | rise_constraint | 0.2 | 3 | 0.0100 | 0.0300 | yes |
| sg13g2_dfrbp_1 | rise_transition | 0.2 | 3 | 0.0564 | 0.1693 | yes |
| sg13g2_dfrbp_1 | cell_fall | 1.0 | 3 | 0.0016 | 0.0048 | yes |
| sg13g2_dfrbp_1 | cell_rise | 1.0 | 3 | 0.0020 | 0.0059 | yes |
| sg13g2_dfrbp_1 | fall_constraint | 1.0 | 3 | 0.0023 | 0.0070 | yes |
| sg13g2_dfrbp_1 | fall_transition | 1.0 | 3 | 0.0112 | 0.0335 | yes |
| sg13g2_dfrbp_1 | rise_constraint | 1.0 | 3 | 0.0064 | 0.0192 | yes |
| sg13g2_dfrbp_1 | rise_transition | 1.0 | 3 | 0.0123 | 0.0368 | yes |
| sg13g2_dfrbp_1 | cell_fall | 1.1 | 3 | 0.0021 | 0.0063 | yes |
| sg13g2_dfrbp_1 | cell_rise | 1.1 | 3 | 0.0123 | 0.0369 | yes |
| sg13g2_dfrbp_1 | fall_constraint | 1.1 | 3 | 0.0210 | 0.0630 | yes |
| sg13g2_dfrbp_1 | fall_transition | 1.1 | 3 | 0.0075 | 0.0226 | yes |
| sg13g2_dfrbp_1 | rise_constraint | 1.1 | 3 | 0.0028 | 0.0085 | yes |
| sg13g2_dfrbp_1 | rise_transition | 1.1 | 3 | 0.0430 | 0.1290 | yes |
| sg13g2_dfrbp_1 | cell_fall | 1.2 | 3 | 0.0116 | 0.0349 | yes |
| sg13g2_dfrbp_1 | cell_rise | 1.2 | 3 | 0.0130 | 0.0390 | yes |
| sg13g2_dfrbp_1 | fall_constraint | 1.2 | 3 | 0.0196 | 0.0587 | yes |
| sg13g2_dfrbp_1 | fall_transition | 1.2 | 3 | 0.0314 | 0.0942 | yes |
| sg13g2_dfrbp_1 | rise_constraint | 1.2 | 3 | 0.0082 | 0.0245 | yes |
| sg13g2_dfrbp_1 | rise_transition | 1.2 | 3 | 0.0446 | 0.1337 | yes |
| sg13g2_dfrbp_1 | cell_fall | 2.0 | 3 | 0.0020 | 0.0061 | yes |
| sg13g2_dfrbp_1 | cell_rise | 2.0 | 3 | 0.0046 | 0.0139 | yes |
| sg13g2_dfrbp_1 | fall_constraint | 2.0 | 3 | 0.0055 | 0.0166 | yes |
| sg13g2_dfrbp_1 | fall_transition | 2.0 | 3 | 0.0046 | 0.0137 | yes |
| sg13g2_dfrbp_1 | rise_constraint | 2.0 | 3 | 0.0204 | 0.0611 | yes |
| sg13g2_dfrbp_1 | rise_transition | 2.0 | 3 | 0.0347 | 0.1042 | yes |
| sg13g2_dfrbp_1 | cell_fall | 2.1 | 3 | 0.0032 | 0.0097 | yes |
| sg13g2_dfrbp_1 | cell_rise | 2.1 | 3 | 0.0044 | 0.0132 | yes |
| sg13g2_dfrbp_1 | fall_constraint | 2.1 | 3 | 0.0072 | 0.0217 | yes |
| sg13g2_dfrbp_1 | fall_transition | 2.1 | 3 | 0.0087 | 0.0260 | yes |
| sg13g2_dfrbp_1 | rise_constraint | 2.1 | 3 | 0.0130 | 0.0390 | yes |
| sg13g2_dfrbp_1 | rise_transition | 2.1 | 3 | 0.0155 | 0.0465 | yes |
| sg13g2_dfrbp_1 | cell_fall | 2.2 | 3 | 0.0041 | 0.0122 | yes |
| sg13g2_dfrbp_1 | cell_rise | 2.2 | 3 | 0.0196 | 0.0589 | yes |
| sg13g2_dfrbp_1 | fall_constraint | 2.2 | 3 | 0.0099 | 0.0296 | yes |
| sg13g2_dfrbp_1 | fall_transition | 2.2 | 3 | 0.0065 | 0.0194 | yes |
| sg13g2_dfrbp_1 | rise_constraint | 2.2 | 3 | 0.0106 | 0.0318 | yes |
| sg13g2_dfrbp_1 | rise_transition | 2.2 | 3 | 0.0442 | 0.1327 | yes |

The largest noise at 2 sigma is 0.0564 ps against the limit of 0.1 ps; 0 figures exceed it.
