# Sensitivities of sg13g2_dfrbp_1

This report shows how far each arc of the cell moves when the threshold of one transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with that threshold shifted by minus and by plus the stage's step of its sigma and every other transistor at zero, and measured every arc at every point of its slope grid; the table below is the middle of each table. The slope is the central difference, the change between the two runs over twice the shift. You read slope times sigma in ps, signed by the transistor's direction, and the linear sum and root-sum-square of its size over all transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes the positive direction.

Made by `bin/epcorner run --scope ci` at commit 4955748.

| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |
|---|---|---|---|---|
| `Q\|CLK\|rising_edge\|cell_rise` | 0.388356 | XN2 +5.298, XN15 +2.562, XP16 +1.540, XP9 +0.971, XN14 -0.516 | 12.362 | 6.205 |
| `Q\|CLK\|rising_edge\|rise_transition` | 0.164942 | XP16 +1.782, XP0 -0.090, XN6 +0.080, XN8 +0.073, XN2 -0.064 | 2.796 | 1.798 |
| `Q\|CLK\|rising_edge\|cell_fall` | 0.346977 | XN2 +5.281, XN16 +2.913, XN9 +1.100, XP15 +0.732, XN8 +0.504 | 11.870 | 6.216 |
| `Q\|CLK\|rising_edge\|fall_transition` | 0.123888 | XN16 +3.234, XN8 +0.023, XN11 -0.017, XN15 -0.012, XP5 +0.011 | 3.411 | 3.235 |
| `D\|CLK\|setup_rising\|rise_constraint` | 0.167014 | XN0 +7.259, XN2 -5.233, XN4 +2.625, XN1 +0.894, XP8 +0.657 | 19.091 | 9.425 |
| `D\|CLK\|setup_rising\|fall_constraint` | 0.14759 | XN2 -5.559, XP1 +4.113, XN8 +2.116, XP4 +0.995, XN0 -0.334 | 15.119 | 7.338 |

## Rise and fall pulled apart

These transistors move the rise table of a pair one way and its fall table the other way. Where both sizes are within a few hundredths of a ps for a delay or a tenth of a ps for a constraint, the two runs differ by little more than the simulation's own step and the search's resolution.

| pair | transistor | rise slope times sigma (ps) | fall slope times sigma (ps) |
|---|---|---|---|
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN0 | +7.259 | -0.334 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN10 | +0.034 | -0.011 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN11 | +0.005 | -0.002 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN12 | +0.003 | -0.013 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN13 | +0.008 | -0.002 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN16 | +0.001 | -0.014 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN5 | +0.275 | -0.132 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN6 | +0.370 | -0.032 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN8 | -0.224 | +2.116 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN9 | +0.021 | -0.164 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP1 | -0.202 | +4.113 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP11 | +0.000 | -0.011 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP12 | +0.007 | -0.002 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP14 | +0.007 | -0.007 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP15 | -0.014 | +0.016 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP3 | +0.178 | -0.328 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP8 | +0.657 | -0.123 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN0 | -0.002 | +0.000 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN1 | -0.011 | +0.004 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN11 | +0.004 | -0.007 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN15 | +2.562 | -0.039 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN16 | -0.048 | +2.913 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP11 | +0.019 | -0.042 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP15 | -0.073 | +0.732 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP16 | +1.540 | -0.031 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP3 | -0.007 | +0.353 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP7 | +0.006 | -0.005 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN1 | -0.059 | +0.010 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN10 | +0.053 | -0.007 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN11 | +0.020 | -0.017 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN16 | -0.063 | +3.234 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN2 | -0.064 | +0.003 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN5 | +0.004 | -0.002 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP0 | -0.090 | +0.003 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP10 | +0.021 | -0.004 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP11 | +0.048 | -0.000 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP14 | +0.002 | -0.005 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP15 | -0.062 | +0.007 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP16 | +1.782 | -0.009 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP3 | +0.005 | -0.003 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP7 | +0.009 | -0.010 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP9 | -0.006 | +0.010 |

## Noise of the slopes

The noise transistors of the cell (spec/cells.tcl) were run again at 0.2 of the maximum step. The noise is the root mean square of the difference of their slope times sigma between the two steps, over the tables of one table word at one position of the slope grid (0, 1 and 2 for the first point, the middle and the last of each axis). A slope within 3 times that noise is taken for noise: it takes the positive direction in a corner vector and counts as zero in the linear prediction. The spec's limit on the noise is 0.1 ps.

| table | position | slopes compared | noise (ps) | floor (ps) | within the limit |
|---|---|---|---|---|---|
| cell_fall | 0.0 | 3 | 0.0020 | 0.0060 | yes |
| cell_fall | 0.1 | 3 | 0.0053 | 0.0160 | yes |
| cell_fall | 0.2 | 3 | 0.0088 | 0.0263 | yes |
| cell_fall | 1.0 | 3 | 0.0016 | 0.0048 | yes |
| cell_fall | 1.1 | 3 | 0.0021 | 0.0063 | yes |
| cell_fall | 1.2 | 3 | 0.0116 | 0.0349 | yes |
| cell_fall | 2.0 | 3 | 0.0020 | 0.0061 | yes |
| cell_fall | 2.1 | 3 | 0.0032 | 0.0097 | yes |
| cell_fall | 2.2 | 3 | 0.0041 | 0.0122 | yes |
| cell_rise | 0.0 | 3 | 0.0010 | 0.0030 | yes |
| cell_rise | 0.1 | 3 | 0.0130 | 0.0391 | yes |
| cell_rise | 0.2 | 3 | 0.0067 | 0.0202 | yes |
| cell_rise | 1.0 | 3 | 0.0020 | 0.0059 | yes |
| cell_rise | 1.1 | 3 | 0.0123 | 0.0369 | yes |
| cell_rise | 1.2 | 3 | 0.0130 | 0.0390 | yes |
| cell_rise | 2.0 | 3 | 0.0046 | 0.0139 | yes |
| cell_rise | 2.1 | 3 | 0.0044 | 0.0132 | yes |
| cell_rise | 2.2 | 3 | 0.0196 | 0.0589 | yes |
| fall_constraint | 0.0 | 3 | 0.0104 | 0.0313 | yes |
| fall_constraint | 0.1 | 3 | 0.0168 | 0.0504 | yes |
| fall_constraint | 0.2 | 3 | 0.0081 | 0.0243 | yes |
| fall_constraint | 1.0 | 3 | 0.0023 | 0.0070 | yes |
| fall_constraint | 1.1 | 3 | 0.0210 | 0.0630 | yes |
| fall_constraint | 1.2 | 3 | 0.0196 | 0.0587 | yes |
| fall_constraint | 2.0 | 3 | 0.0055 | 0.0166 | yes |
| fall_constraint | 2.1 | 3 | 0.0072 | 0.0217 | yes |
| fall_constraint | 2.2 | 3 | 0.0099 | 0.0296 | yes |
| fall_transition | 0.0 | 3 | 0.0110 | 0.0330 | yes |
| fall_transition | 0.1 | 3 | 0.0054 | 0.0161 | yes |
| fall_transition | 0.2 | 3 | 0.0345 | 0.1035 | yes |
| fall_transition | 1.0 | 3 | 0.0112 | 0.0335 | yes |
| fall_transition | 1.1 | 3 | 0.0075 | 0.0226 | yes |
| fall_transition | 1.2 | 3 | 0.0314 | 0.0942 | yes |
| fall_transition | 2.0 | 3 | 0.0046 | 0.0137 | yes |
| fall_transition | 2.1 | 3 | 0.0087 | 0.0260 | yes |
| fall_transition | 2.2 | 3 | 0.0065 | 0.0194 | yes |
| rise_constraint | 0.0 | 3 | 0.0134 | 0.0403 | yes |
| rise_constraint | 0.1 | 3 | 0.0117 | 0.0351 | yes |
| rise_constraint | 0.2 | 3 | 0.0100 | 0.0300 | yes |
| rise_constraint | 1.0 | 3 | 0.0064 | 0.0192 | yes |
| rise_constraint | 1.1 | 3 | 0.0028 | 0.0085 | yes |
| rise_constraint | 1.2 | 3 | 0.0082 | 0.0245 | yes |
| rise_constraint | 2.0 | 3 | 0.0204 | 0.0611 | yes |
| rise_constraint | 2.1 | 3 | 0.0130 | 0.0390 | yes |
| rise_constraint | 2.2 | 3 | 0.0106 | 0.0318 | yes |
| rise_transition | 0.0 | 3 | 0.0047 | 0.0141 | yes |
| rise_transition | 0.1 | 3 | 0.0394 | 0.1182 | yes |
| rise_transition | 0.2 | 3 | 0.0564 | 0.1693 | yes |
| rise_transition | 1.0 | 3 | 0.0123 | 0.0368 | yes |
| rise_transition | 1.1 | 3 | 0.0430 | 0.1290 | yes |
| rise_transition | 1.2 | 3 | 0.0446 | 0.1337 | yes |
| rise_transition | 2.0 | 3 | 0.0347 | 0.1042 | yes |
| rise_transition | 2.1 | 3 | 0.0155 | 0.0465 | yes |
| rise_transition | 2.2 | 3 | 0.0442 | 0.1327 | yes |

## Slopes on the grid

Every table has slopes at the nine points of its slope grid, and at the points between them where a slope changed sign or fell into the noise between two neighbours outside it. The linear sum leaves out the slopes inside the floor, which the last column names.

| arc | point | source | linear sum (ps) | slopes inside the floor |
|---|---|---|---|---|
| Q\|CLK\|rising_edge\|cell_rise | (0,0) | grid | 6.419 | XN0, XN8, XP11, XP13, XP0, XP1, XP7, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (0,1) | between (1 measured) | 6.366 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN3, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (0,2) | between (1 measured) | 6.541 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN3, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (0,3) | between (1 measured) | 6.932 | XN11, XN10, XN13, XN0, XN1, XN4, XN6, XN7, XN8, XN3, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (0,4) | grid | 7.383 | XN11, XN10, XN13, XN0, XN1, XN4, XN6, XN7, XN8, XN3, XN16, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (0,5) | between (1 measured) | 8.238 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN3, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (0,6) | between (1 measured) | 9.671 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN3, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (0,7) | between (1 measured) | 12.059 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN3, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (0,8) | grid | 16.225 | XN11, XN10, XN0, XN1, XN7, XN8, XN3, XP11, XP13, XP4, XP0, XP1, XP5, XP7, XP2, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (1,0) | between (1 measured) | 7.518 | XN0, XN1, XN7, XN8, XP11, XP13, XP4, XP0, XP1, XP5, XP7, XP2, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (1,1) | between (1 measured) | 7.446 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN3, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (1,2) | between (1 measured) | 7.622 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN3, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (1,3) | between (1 measured) | 7.975 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN3, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (1,8) | between (1 measured) | 17.136 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN3, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (2,0) | between (1 measured) | 8.680 | XN0, XN1, XN7, XN8, XP11, XP13, XP4, XP0, XP1, XP5, XP7, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (2,1) | between (1 measured) | 8.651 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (2,2) | between (1 measured) | 8.824 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (2,3) | between (1 measured) | 9.181 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (3,0) | grid | 11.070 | XN0, XN1, XN7, XN8, XP11, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (3,4) | grid | 12.145 | XN11, XN10, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (3,8) | grid | 20.850 | XN11, XN10, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (4,5) | between (1 measured) | 17.796 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XN16, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (4,6) | between (1 measured) | 19.235 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XN16, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (4,7) | between (1 measured) | 21.694 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (4,8) | between (1 measured) | 25.637 | XN11, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (5,5) | between (1 measured) | 27.418 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XN16, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (5,6) | between (1 measured) | 28.856 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XN16, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (5,7) | between (1 measured) | 31.251 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XN16, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (6,0) | grid | 44.834 | XN11, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP7, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (6,4) | grid | 45.946 | XN11, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (6,5) | between (1 measured) | 46.662 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XN16, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (6,6) | between (1 measured) | 48.096 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XN16, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (6,7) | between (1 measured) | 50.547 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (6,8) | grid | 54.533 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|rise_transition | (0,0) | grid | 0.470 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XP11, XP13, XP4, XP0, XP1, XP5, XP6, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (0,4) | grid | 1.751 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (0,8) | grid | 12.690 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (3,0) | grid | 0.216 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (3,4) | grid | 1.782 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (3,8) | grid | 12.710 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (4,0) | between (1 measured) | 0.000 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (5,0) | between (1 measured) | 0.116 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (6,0) | grid | 0.116 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (6,4) | grid | 1.833 | XN11, XN10, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (6,8) | grid | 12.695 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10, XP15 |
| Q\|CLK\|rising_edge\|cell_fall | (0,0) | grid | 4.662 | XN11, XN10, XN13, XN0, XN1, XN7, XN3, XP13, XP4, XP0, XP1, XP5, XP7, XP2, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (0,4) | grid | 6.995 | XN11, XN10, XN13, XN0, XN1, XN4, XN6, XN7, XN3, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (0,8) | grid | 22.885 | XN11, XN10, XN13, XN0, XN1, XN4, XN6, XN7, XN3, XN15, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (1,5) | between (1 measured) | 9.659 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN3, XN15, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (1,6) | between (1 measured) | 12.334 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN3, XN15, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (1,7) | between (1 measured) | 16.671 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN3, XN15, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (2,5) | between (1 measured) | 10.873 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN3, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (2,6) | between (1 measured) | 13.551 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN3, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (2,7) | between (1 measured) | 17.929 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN3, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (3,0) | grid | 9.464 | XN11, XN10, XN13, XN0, XN1, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (3,4) | grid | 11.834 | XN10, XN13, XN0, XN1, XN4, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (3,5) | between (2 measured) | 13.280 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP16, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (3,6) | between (1 measured) | 15.978 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (3,8) | grid | 27.558 | XN11, XN10, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XP11, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,0) | between (2 measured) | 14.209 | XN11, XN10, XN13, XN0, XN1, XN6, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,1) | between (2 measured) | 14.534 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,2) | between (2 measured) | 14.895 | XN11, XN10, XN13, XN0, XN1, XN4, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,3) | between (2 measured) | 15.581 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,4) | between (1 measured) | 16.553 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,5) | between (4 measured) | 18.067 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,6) | between (3 measured) | 20.680 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,7) | between (2 measured) | 25.088 | XN11, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,0) | between (2 measured) | 23.712 | XN11, XN10, XN13, XN0, XN1, XN5, XN6, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,1) | between (2 measured) | 24.061 | XN11, XN10, XN13, XN0, XN1, XN5, XN6, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,2) | between (2 measured) | 24.409 | XN11, XN10, XN13, XN0, XN1, XN5, XN6, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,3) | between (2 measured) | 25.097 | XN11, XN10, XN13, XN0, XN1, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,4) | between (1 measured) | 26.070 | XN11, XN10, XN13, XN0, XN1, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,5) | between (4 measured) | 27.606 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP16, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,6) | between (4 measured) | 30.180 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP16, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,7) | between (2 measured) | 34.615 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (6,0) | grid | 42.762 | XN11, XN10, XN13, XN0, XN1, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (6,4) | grid | 45.128 | XN11, XN13, XN0, XN1, XN6, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (6,5) | between (1 measured) | 46.698 | XN11, XN13, XN0, XN1, XN6, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (6,6) | between (1 measured) | 49.304 | XN11, XN10, XN13, XN0, XN1, XN6, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (6,7) | between (1 measured) | 53.673 | XN11, XN10, XN13, XN0, XN1, XN6, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (6,8) | grid | 60.985 | XN13, XN0, XN1, XN6, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|fall_transition | (0,0) | grid | 0.300 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|CLK\|rising_edge\|fall_transition | (0,4) | grid | 3.272 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|CLK\|rising_edge\|fall_transition | (0,8) | grid | 23.800 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|fall_transition | (3,0) | grid | 0.195 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|fall_transition | (3,4) | grid | 3.257 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|fall_transition | (3,8) | grid | 23.815 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|fall_transition | (6,0) | grid | 0.365 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN3, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10 |
| Q\|CLK\|rising_edge\|fall_transition | (6,4) | grid | 3.240 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|fall_transition | (6,8) | grid | 24.087 | XN11, XN10, XN13, XN14, XN0, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP8, XP9, XP16, XP10 |
| D\|CLK\|setup_rising\|rise_constraint | (0,0) | grid | 7.961 | XN11, XN10, XN12, XN13, XN14, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP1, XP5, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (0,3) | grid | 13.215 | XN11, XN10, XN12, XN13, XN14, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP1, XP5, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (0,6) | grid | 51.392 | XN11, XN12, XN13, XN14, XN16, XP11, XP12, XP13, XP14, XP0, XP1, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (1,4) | between (2 measured) | 17.903 | XN11, XN12, XN13, XN14, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (1,5) | between (2 measured) | 31.061 | XN11, XN12, XN13, XN14, XN16, XP11, XP12, XP13, XP14, XP0, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (2,4) | between (2 measured) | 19.329 | XN11, XN12, XN13, XN14, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (2,5) | between (2 measured) | 32.488 | XN11, XN12, XN13, XN14, XN16, XP11, XP12, XP13, XP14, XP0, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (3,0) | grid | 12.862 | XN11, XN10, XN12, XN13, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP2, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (3,1) | between (1 measured) | 14.358 | XN11, XN10, XN12, XN13, XN14, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (3,2) | between (1 measured) | 15.913 | XN11, XN12, XN13, XN14, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (3,3) | grid | 19.038 | XN11, XN12, XN13, XN14, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP10 |
| D\|CLK\|setup_rising\|rise_constraint | (3,4) | between (2 measured) | 22.190 | XN11, XN12, XN13, XN14, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (3,5) | between (2 measured) | 35.335 | XN11, XN12, XN13, XN14, XN16, XP11, XP12, XP13, XP14, XP0, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (3,6) | grid | 57.022 | XN11, XN12, XN13, XN14, XN16, XP11, XP12, XP13, XP14, XP0, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (4,0) | between (1 measured) | 17.036 | XN11, XN10, XN12, XN13, XN14, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (4,3) | between (2 measured) | 23.219 | XN11, XN10, XN12, XN13, XN14, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (4,4) | between (2 measured) | 26.466 | XN11, XN12, XN13, XN14, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (4,5) | between (2 measured) | 39.586 | XN11, XN12, XN13, XN14, XN16, XP11, XP12, XP13, XP14, XP0, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (5,0) | between (1 measured) | 33.930 | XN11, XN10, XN12, XN13, XN14, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (5,3) | between (1 measured) | 40.373 | XN11, XN12, XN13, XN14, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (5,4) | between (2 measured) | 43.542 | XN11, XN12, XN13, XN14, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (5,5) | between (2 measured) | 56.546 | XN11, XN12, XN13, XN14, XN16, XP11, XP12, XP13, XP14, XP0, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (6,0) | grid | 62.276 | XN11, XN10, XN12, XN13, XN14, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP2, XP10, XP15 |
| D\|CLK\|setup_rising\|rise_constraint | (6,3) | grid | 68.953 | XN11, XN12, XN13, XN14, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP0, XP5, XP7, XP16, XP10 |
| D\|CLK\|setup_rising\|rise_constraint | (6,6) | grid | 105.797 | XN11, XN12, XN13, XN14, XN16, XP11, XP12, XP13, XP14, XP0, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (0,0) | grid | 7.353 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN6, XN7, XN3, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (0,3) | grid | 12.297 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN6, XN7, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (0,4) | between (1 measured) | 15.221 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN6, XN7, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (0,5) | between (1 measured) | 27.043 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN6, XN7, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (0,6) | grid | 46.929 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN6, XN7, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP7, XP16, XP10 |
| D\|CLK\|setup_rising\|fall_constraint | (1,1) | between (1 measured) | 9.184 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (1,2) | between (1 measured) | 10.351 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (1,4) | between (1 measured) | 15.898 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (1,5) | between (1 measured) | 27.742 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (2,1) | between (1 measured) | 9.843 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (2,2) | between (1 measured) | 11.007 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (2,4) | between (1 measured) | 16.557 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (2,5) | between (1 measured) | 28.434 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (3,0) | grid | 10.122 | XN11, XN10, XN12, XN13, XN14, XN1, XN7, XP11, XP12, XP13, XP14, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (3,1) | between (1 measured) | 11.166 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (3,2) | between (1 measured) | 12.325 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (3,3) | grid | 14.866 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (3,6) | grid | 49.864 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP7, XP9, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (4,0) | between (3 measured) | 13.413 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (4,1) | between (3 measured) | 14.481 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (4,2) | between (3 measured) | 15.623 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (5,0) | between (2 measured) | 27.037 | XN11, XN10, XN12, XN13, XN7, XP11, XP12, XP13, XP14, XP0, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (5,1) | between (3 measured) | 27.805 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (5,2) | between (3 measured) | 28.794 | XN11, XN10, XN12, XN13, XN14, XN1, XN6, XN7, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP6, XP7, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (6,0) | grid | 49.830 | XN11, XN10, XN12, XN13, XN7, XP11, XP13, XP14, XP2, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (6,1) | between (1 measured) | 50.634 | XN11, XN10, XN12, XN13, XN7, XN3, XP11, XP12, XP13, XP14, XP0, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (6,2) | between (1 measured) | 51.467 | XN11, XN10, XN12, XN13, XN14, XN7, XN3, XP11, XP12, XP13, XP14, XP0, XP7, XP16, XP10, XP15 |
| D\|CLK\|setup_rising\|fall_constraint | (6,3) | grid | 53.322 | XN11, XN10, XN12, XN13, XN14, XN6, XN7, XP11, XP12, XP13, XP14, XP0, XP7, XP16, XP10 |
| D\|CLK\|setup_rising\|fall_constraint | (6,6) | grid | 88.067 | XN11, XN10, XN12, XN13, XN14, XN7, XN16, XN15, XP11, XP12, XP13, XP14, XP0, XP7, XP16, XP10, XP15 |
