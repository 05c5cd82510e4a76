# Sensitivities of sg13g2_dfrbp_1

This report shows how far each arc of the cell moves when the threshold of one transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with that threshold shifted by minus and by plus the stage's step of its sigma and every other transistor at zero, and measured every arc at every point of its slope grid; the table below is the middle of each table. The slope is the central difference, the change between the two runs over twice the shift. You read slope times sigma in ps, signed by the transistor's direction, and the linear sum and root-sum-square of its size over all transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes the positive direction.

Made by `bin/epcorner sensitivities --scope full` at commit 049fdee.

| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |
|---|---|---|---|---|
| `Q\|CLK\|rising_edge\|cell_rise` | 0.388356 | XN2 +5.298, XN15 +2.562, XP16 +1.540, XP9 +0.971, XN14 -0.516 | 12.362 | 6.205 |
| `Q\|CLK\|rising_edge\|rise_transition` | 0.164942 | XP16 +1.782, XP0 -0.090, XN6 +0.080, XN8 +0.073, XN2 -0.064 | 2.796 | 1.798 |
| `Q\|CLK\|rising_edge\|cell_fall` | 0.346977 | XN2 +5.281, XN16 +2.913, XN9 +1.100, XP15 +0.732, XN8 +0.504 | 11.870 | 6.216 |
| `Q\|CLK\|rising_edge\|fall_transition` | 0.123888 | XN16 +3.234, XN8 +0.023, XN11 -0.017, XN15 -0.012, XP5 +0.011 | 3.411 | 3.235 |
| `Q\|RESET_B\|clear\|cell_fall` | 0.44528 | XP7 +4.097, XN16 +2.917, XN8 +2.499, XN9 +0.799, XP15 +0.714 | 12.655 | 5.744 |
| `Q\|RESET_B\|clear\|fall_transition` | 0.124474 | XN16 +3.227, XN10 +0.032, XN11 +0.024, XP14 +0.008, XN12 -0.007 | 3.338 | 3.227 |
| `Q_N\|RESET_B\|preset\|cell_rise` | 0.443871 | XP7 +3.250, XN8 +2.549, XP14 +1.696, XN9 +0.846, XP13 +0.825 | 11.759 | 4.733 |
| `Q_N\|RESET_B\|preset\|rise_transition` | 0.176794 | XP14 +1.581, XN11 +0.318, XN10 +0.301, XP15 +0.099, XN13 -0.085 | 2.585 | 1.647 |

## Rise and fall pulled apart

These transistors move the rise table of a pair one way and its fall table the other way. Where both sizes are within a few hundredths of a ps for a delay or a tenth of a ps for a constraint, the two runs differ by little more than the simulation's own step and the search's resolution.

| pair | transistor | rise slope times sigma (ps) | fall slope times sigma (ps) |
|---|---|---|---|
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
| cell_fall | 0.0 | 6 | 0.0022 | 0.0065 | yes |
| cell_fall | 0.1 | 6 | 0.0043 | 0.0129 | yes |
| cell_fall | 0.2 | 6 | 0.0066 | 0.0199 | yes |
| cell_fall | 1.0 | 6 | 0.0026 | 0.0078 | yes |
| cell_fall | 1.1 | 6 | 0.0037 | 0.0110 | yes |
| cell_fall | 1.2 | 6 | 0.0085 | 0.0254 | yes |
| cell_fall | 2.0 | 6 | 0.0030 | 0.0089 | yes |
| cell_fall | 2.1 | 6 | 0.0037 | 0.0112 | yes |
| cell_fall | 2.2 | 6 | 0.0143 | 0.0430 | yes |
| cell_rise | 0.0 | 6 | 0.0021 | 0.0063 | yes |
| cell_rise | 0.1 | 6 | 0.0096 | 0.0288 | yes |
| cell_rise | 0.2 | 6 | 0.0091 | 0.0272 | yes |
| cell_rise | 1.0 | 6 | 0.0018 | 0.0053 | yes |
| cell_rise | 1.1 | 6 | 0.0090 | 0.0271 | yes |
| cell_rise | 1.2 | 6 | 0.0111 | 0.0333 | yes |
| cell_rise | 2.0 | 6 | 0.0037 | 0.0112 | yes |
| cell_rise | 2.1 | 6 | 0.0036 | 0.0109 | yes |
| cell_rise | 2.2 | 6 | 0.0145 | 0.0435 | yes |
| fall_transition | 0.0 | 6 | 0.0104 | 0.0312 | yes |
| fall_transition | 0.1 | 6 | 0.0057 | 0.0172 | yes |
| fall_transition | 0.2 | 6 | 0.0250 | 0.0751 | yes |
| fall_transition | 1.0 | 6 | 0.0088 | 0.0265 | yes |
| fall_transition | 1.1 | 6 | 0.0054 | 0.0162 | yes |
| fall_transition | 1.2 | 6 | 0.0236 | 0.0707 | yes |
| fall_transition | 2.0 | 6 | 0.0094 | 0.0283 | yes |
| fall_transition | 2.1 | 6 | 0.0086 | 0.0258 | yes |
| fall_transition | 2.2 | 6 | 0.0171 | 0.0513 | yes |
| rise_transition | 0.0 | 6 | 0.0178 | 0.0534 | yes |
| rise_transition | 0.1 | 6 | 0.0434 | 0.1302 | yes |
| rise_transition | 0.2 | 6 | 0.0537 | 0.1611 | yes |
| rise_transition | 1.0 | 6 | 0.0114 | 0.0341 | yes |
| rise_transition | 1.1 | 6 | 0.0314 | 0.0942 | yes |
| rise_transition | 1.2 | 6 | 0.0315 | 0.0945 | yes |
| rise_transition | 2.0 | 6 | 0.0246 | 0.0739 | yes |
| rise_transition | 2.1 | 6 | 0.0297 | 0.0890 | yes |
| rise_transition | 2.2 | 6 | 0.0316 | 0.0947 | yes |

## Slopes on the grid

Every table has slopes at the nine points of its slope grid, and at the points between them where a slope changed sign or fell into the noise between two neighbours outside it. The linear sum leaves out the slopes inside the floor, which the last column names.

| arc | point | source | linear sum (ps) | slopes inside the floor |
|---|---|---|---|---|
| Q\|CLK\|rising_edge\|cell_rise | (0,0) | grid | 6.404 | XN0, XN1, XN7, XN8, XP11, XP13, XP4, XP0, XP1, XP7, XP2, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (0,4) | grid | 7.421 | XN11, XN10, XN13, XN0, XN1, XN4, XN6, XN7, XN8, XN3, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (0,8) | grid | 16.130 | XN11, XN10, XN13, XN0, XN1, XN7, XN8, XN3, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (3,0) | grid | 11.070 | XN0, XN1, XN7, XN8, XP11, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (3,4) | grid | 12.145 | XN11, XN10, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (3,8) | grid | 20.885 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (4,1) | between (1 measured) | 15.977 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (4,2) | between (1 measured) | 16.151 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (4,3) | between (1 measured) | 16.499 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (5,1) | between (1 measured) | 25.626 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (5,2) | between (1 measured) | 25.796 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (5,3) | between (1 measured) | 26.134 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (6,0) | grid | 44.845 | XN11, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP7, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (6,4) | grid | 45.969 | XN11, XN0, XN1, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (6,5) | between (2 measured) | 46.709 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (6,6) | between (2 measured) | 48.146 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (6,7) | between (2 measured) | 50.541 | XN11, XN13, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP10 |
| Q\|CLK\|rising_edge\|cell_rise | (6,8) | grid | 54.623 | XN11, XN0, XN1, XN5, XN6, XN7, XN8, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP10 |
| Q\|CLK\|rising_edge\|rise_transition | (0,0) | grid | 0.170 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (0,4) | grid | 1.751 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (0,8) | grid | 12.690 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (3,0) | grid | 0.252 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (3,4) | grid | 1.782 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (3,8) | grid | 12.710 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (6,0) | grid | 0.116 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (6,4) | grid | 1.709 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10, XP15 |
| Q\|CLK\|rising_edge\|rise_transition | (6,8) | grid | 12.695 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10, XP15 |
| Q\|CLK\|rising_edge\|cell_fall | (0,0) | grid | 4.656 | XN11, XN10, XN13, XN0, XN1, XN4, XN7, XN3, XP13, XP4, XP0, XP1, XP5, XP7, XP2, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (0,1) | between (1 measured) | 4.994 | XN11, XN10, XN13, XN0, XN1, XN4, XN7, XN3, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (0,2) | between (1 measured) | 5.342 | XN11, XN10, XN13, XN0, XN1, XN4, XN7, XN3, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (0,3) | between (1 measured) | 6.052 | XN11, XN10, XN13, XN0, XN1, XN4, XN7, XN3, XP13, XP4, XP0, XP1, XP5, XP7, XP2, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (0,4) | grid | 7.010 | XN11, XN10, XN13, XN0, XN1, XN4, XN6, XN7, XN3, XP13, XP4, XP0, XP1, XP5, XP7, XP2, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (0,8) | grid | 22.930 | XN11, XN10, XN13, XN0, XN1, XN4, XN6, XN7, XN3, XP13, XP4, XP1, XP5, XP6, XP7, XP2, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (3,0) | grid | 9.447 | XN11, XN10, XN13, XN0, XN1, XN4, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (3,4) | grid | 11.818 | XN11, XN10, XN13, XN0, XN1, XN4, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (3,8) | grid | 27.585 | XN11, XN10, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,0) | between (1 measured) | 14.185 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,1) | between (1 measured) | 14.534 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,2) | between (1 measured) | 14.895 | XN11, XN10, XN13, XN0, XN1, XN4, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,3) | between (1 measured) | 15.581 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,4) | between (1 measured) | 16.553 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,5) | between (1 measured) | 17.953 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN15, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP16, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,6) | between (1 measured) | 20.568 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN15, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP16, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,7) | between (2 measured) | 24.944 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN15, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP16, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (4,8) | between (1 measured) | 32.366 | XN11, XN10, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,0) | between (1 measured) | 23.712 | XN11, XN10, XN13, XN0, XN1, XN5, XN6, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,1) | between (1 measured) | 24.050 | XN11, XN10, XN13, XN0, XN1, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,2) | between (1 measured) | 24.399 | XN11, XN10, XN13, XN0, XN1, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,3) | between (1 measured) | 25.086 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,4) | between (1 measured) | 26.059 | XN11, XN10, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,5) | between (1 measured) | 27.443 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN15, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP8, XP16, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,6) | between (1 measured) | 30.103 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN15, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP16, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (5,7) | between (1 measured) | 34.464 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN15, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP16, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (6,0) | grid | 42.755 | XN11, XN10, XN13, XN0, XN1, XN6, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (6,4) | grid | 45.118 | XN11, XN10, XN13, XN0, XN1, XN6, XN7, XP13, XP0, XP1, XP5, XP7, XP8, XP10 |
| Q\|CLK\|rising_edge\|cell_fall | (6,8) | grid | 60.760 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN15, XP13, XP4, XP0, XP1, XP5, XP7, XP8, XP16, XP10 |
| Q\|CLK\|rising_edge\|fall_transition | (0,0) | grid | 0.300 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|CLK\|rising_edge\|fall_transition | (0,4) | grid | 3.272 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|CLK\|rising_edge\|fall_transition | (0,8) | grid | 24.068 | XN11, XN10, XN12, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|fall_transition | (3,0) | grid | 0.257 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|CLK\|rising_edge\|fall_transition | (3,3) | between (1 measured) | 1.967 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|fall_transition | (3,4) | grid | 3.274 | XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|fall_transition | (3,8) | grid | 23.890 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|fall_transition | (6,0) | grid | 0.290 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|CLK\|rising_edge\|fall_transition | (6,4) | grid | 3.240 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|CLK\|rising_edge\|fall_transition | (6,8) | grid | 23.937 | XN11, XN10, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|cell_fall | (0,0) | grid | 9.644 | XN0, XN4, XN5, XN6, XN7, XN2, XN3, XP4, XP1, XP5, XP6, XP7, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (0,4) | grid | 11.977 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (0,8) | grid | 27.812 | XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,0) | between (2 measured) | 9.502 | XN13, XN0, XN1, XN4, XN2, XN9, XN3, XP4, XP1, XP5, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,1) | between (2 measured) | 9.825 | XN13, XN0, XN1, XN4, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,2) | between (2 measured) | 10.177 | XN13, XN0, XN1, XN4, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,3) | between (2 measured) | 10.880 | XN13, XN0, XN1, XN4, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,4) | between (1 measured) | 12.052 | XN13, XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,5) | between (1 measured) | 13.593 | XN13, XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,6) | between (1 measured) | 16.214 | XN13, XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,7) | between (1 measured) | 20.584 | XN13, XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,0) | between (2 measured) | 9.579 | XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,1) | between (2 measured) | 9.925 | XN0, XN1, XN4, XN2, XN9, XN3, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,2) | between (2 measured) | 10.278 | XN0, XN1, XN4, XN2, XN9, XN3, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,3) | between (2 measured) | 10.977 | XN0, XN1, XN4, XN2, XN9, XN3, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,4) | between (1 measured) | 12.349 | XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,5) | between (1 measured) | 13.884 | XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,6) | between (1 measured) | 16.492 | XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,7) | between (1 measured) | 20.851 | XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (3,0) | grid | 10.153 | XN11, XN10, XN0, XN1, XN4, XN2, XN3, XP11, XP4, XP0, XP1, XP2, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (3,4) | grid | 12.600 | XN11, XN10, XN0, XN4, XN2, XN3, XP11, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (3,8) | grid | 28.336 | XN11, XN10, XN12, XN13, XN0, XN1, XN4, XN2, XN3, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (6,0) | grid | 49.814 | XN11, XN10, XN0, XN1, XN2, XN3, XP11, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (6,4) | grid | 52.136 | XN11, XN10, XN0, XN1, XN2, XN3, XP11, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (6,8) | grid | 67.743 | XN11, XN10, XN12, XN14, XN0, XN1, XN4, XN2, XN3, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (0,0) | grid | 0.379 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (0,4) | grid | 3.282 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (0,8) | grid | 23.806 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (3,0) | grid | 0.368 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (3,4) | grid | 3.282 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (3,8) | grid | 23.810 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (6,0) | grid | 0.324 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (6,4) | grid | 3.253 | XN11, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (6,8) | grid | 23.815 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|cell_rise | (0,0) | grid | 7.214 | XN0, XN1, XN4, XN2, XN3, XN16, XP4, XP0, XP1, XP2, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (0,1) | between (2 measured) | 7.639 | XN0, XN1, XN4, XN7, XN2, XN3, XN16, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (0,2) | between (2 measured) | 8.071 | XN0, XN1, XN4, XN7, XN2, XN3, XN16, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (0,3) | between (1 measured) | 8.891 | XN0, XN1, XN4, XN7, XN2, XN3, XN16, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (0,4) | grid | 10.177 | XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (0,8) | grid | 18.882 | XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,0) | between (2 measured) | 7.604 | XN13, XN0, XN1, XN4, XN2, XN3, XN16, XP4, XP0, XP1, XP2, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,1) | between (2 measured) | 7.930 | XN13, XN0, XN1, XN4, XN7, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,2) | between (2 measured) | 8.358 | XN13, XN0, XN1, XN4, XN7, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,3) | between (2 measured) | 9.215 | XN13, XN0, XN1, XN4, XN7, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,5) | between (1 measured) | 11.326 | XN13, XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,6) | between (1 measured) | 12.780 | XN13, XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,7) | between (1 measured) | 15.205 | XN13, XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,0) | between (2 measured) | 8.007 | XN13, XN0, XN1, XN4, XN2, XN3, XN16, XP0, XP1, XP2, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,1) | between (2 measured) | 8.472 | XN0, XN1, XN4, XN7, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,2) | between (2 measured) | 8.826 | XN0, XN1, XN4, XN7, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,3) | between (2 measured) | 9.685 | XN0, XN1, XN4, XN7, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,5) | between (1 measured) | 11.723 | XN13, XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,6) | between (1 measured) | 13.190 | XN13, XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,7) | between (1 measured) | 15.635 | XN13, XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,0) | grid | 9.051 | XN11, XN10, XN0, XN1, XN2, XN3, XN16, XP11, XP0, XP1, XP2, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,4) | grid | 11.632 | XN12, XN13, XN14, XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,8) | grid | 20.678 | XN12, XN13, XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,0) | between (2 measured) | 14.715 | XN11, XN10, XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,7) | between (1 measured) | 21.906 | XN12, XN13, XN14, XN0, XN1, XN4, XN2, XN3, XN16, XN15, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,8) | between (1 measured) | 26.079 | XN12, XN13, XN0, XN1, XN4, XN2, XN3, XN16, XN15, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (5,0) | between (1 measured) | 26.100 | XN11, XN10, XN0, XN1, XN2, XN3, XN16, XP11, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,0) | grid | 48.829 | XN11, XN10, XN0, XN1, XN2, XN3, XN16, XP11, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,4) | grid | 50.165 | XN11, XN10, XN0, XN1, XN2, XN3, XN16, XP11, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,5) | between (1 measured) | 50.908 | XN11, XN10, XN12, XN14, XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,6) | between (1 measured) | 52.381 | XN11, XN10, XN12, XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,7) | between (1 measured) | 54.703 | XN11, XN10, XN12, XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,8) | grid | 58.653 | XN11, XN10, XN12, XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (0,0) | grid | 1.299 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (0,4) | grid | 2.206 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (0,8) | grid | 12.795 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (1,1) | between (1 measured) | 1.310 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (1,2) | between (1 measured) | 1.465 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (1,3) | between (1 measured) | 1.774 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (2,1) | between (1 measured) | 1.310 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (2,2) | between (1 measured) | 1.464 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (2,3) | between (1 measured) | 1.773 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,0) | grid | 1.309 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,1) | between (1 measured) | 1.308 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,2) | between (1 measured) | 1.462 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,3) | between (1 measured) | 1.884 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,4) | grid | 2.298 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,8) | grid | 12.788 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,0) | between (1 measured) | 1.220 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,1) | between (1 measured) | 1.282 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,2) | between (1 measured) | 1.441 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,3) | between (1 measured) | 1.875 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (5,1) | between (1 measured) | 1.231 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (5,2) | between (1 measured) | 1.399 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (5,3) | between (1 measured) | 1.836 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,0) | grid | 1.252 | XN12, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,4) | grid | 2.206 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,8) | grid | 12.785 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
