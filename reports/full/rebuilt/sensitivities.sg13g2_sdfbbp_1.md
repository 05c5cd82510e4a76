# Sensitivities of sg13g2_sdfbbp_1

This report shows how far each arc of the cell moves when the threshold of one transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with that threshold shifted by minus and by plus the stage's step of its sigma and every other transistor at zero, and measured every arc at every point of its slope grid; the table below is the middle of each table. The slope is the central difference, the change between the two runs over twice the shift. You read slope times sigma in ps, signed by the transistor's direction, and the linear sum and root-sum-square of its size over all transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes the positive direction.

Made by `bin/epcorner sensitivities --scope full` at commit 049fdee.

| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |
|---|---|---|---|---|
| `Q\|CLK\|rising_edge\|cell_rise` | 0.486519 | XN2 +5.274, XN22 +2.843, XP23 +1.527, XN14 +1.491, XP19 +1.166 | 15.206 | 6.552 |
| `Q\|CLK\|rising_edge\|rise_transition` | 0.165367 | XP23 +1.727, XP7 -0.059, XN22 -0.055, XN23 -0.019, XP19 -0.018 | 1.924 | 1.729 |
| `Q\|CLK\|rising_edge\|cell_fall` | 0.421672 | XN2 +5.295, XN23 +2.948, XN18 +2.230, XP15 +0.951, XP22 +0.886 | 14.329 | 6.629 |
| `Q\|CLK\|rising_edge\|fall_transition` | 0.124671 | XN23 +3.275, XP22 +0.022, XN10 +0.011, XN1 +0.011, XP19 -0.010 | 3.421 | 3.275 |
| `Q_N\|CLK\|rising_edge\|cell_rise` | 0.412219 | XN2 +5.285, XN18 +2.263, XP21 +1.698, XP15 +0.947, XN19 +0.655 | 12.168 | 6.119 |
| `Q_N\|CLK\|rising_edge\|rise_transition` | 0.168673 | XP21 +1.718, XN19 +0.117, XN18 +0.066, XN8 +0.060, XN1 -0.057 | 2.485 | 1.729 |
| `Q_N\|CLK\|rising_edge\|cell_fall` | 0.448952 | XN2 +5.270, XN21 +3.939, XN14 +1.495, XP19 +1.218, XN15 +0.593 | 14.536 | 6.928 |
| `Q_N\|CLK\|rising_edge\|fall_transition` | 0.137788 | XN21 +2.914, XN22 +0.194, XP19 +0.102, XP18 +0.095, XN17 +0.018 | 3.413 | 2.924 |
| `Q\|RESET_B\|clear\|cell_fall` | 0.390839 | XP1 +3.266, XN23 +2.959, XN20 +2.764, XP22 +0.970, XN19 +0.698 | 12.205 | 5.377 |
| `Q\|RESET_B\|clear\|fall_transition` | 0.124903 | XN23 +3.260, XP22 +0.021, XP14 +0.009, XP1 -0.008, XN19 +0.006 | 3.328 | 3.260 |
| `Q_N\|RESET_B\|preset\|cell_rise` | 0.385582 | XP1 +3.269, XN20 +2.662, XP21 +1.790, XN19 +0.788, XN1 -0.480 | 9.730 | 4.680 |
| `Q_N\|RESET_B\|preset\|rise_transition` | 0.173977 | XP21 +1.695, XN19 +0.172, XN20 +0.063, XN16 -0.056, XN17 +0.053 | 2.715 | 1.712 |
| `Q\|SET_B\|preset\|cell_rise` | 0.344501 | XP20 +2.754, XN22 +2.436, XP23 +1.525, XN21 -0.382, XN19 -0.290 | 8.196 | 4.018 |
| `Q\|SET_B\|preset\|rise_transition` | 0.16521 | XP23 +1.732, XN22 +0.056, XN13 +0.029, XP7 -0.020, XP20 +0.017 | 2.026 | 1.734 |
| `Q_N\|SET_B\|clear\|cell_fall` | 0.301052 | XN21 +3.702, XP20 +2.643, XN19 -0.292, XN18 -0.201, XN22 -0.151 | 7.271 | 4.567 |
| `Q_N\|SET_B\|clear\|fall_transition` | 0.131639 | XN21 +2.898, XN17 +0.271, XN22 +0.091, XN16 +0.055, XP16 +0.023 | 3.440 | 2.912 |

## Rise and fall pulled apart

These transistors move the rise table of a pair one way and its fall table the other way. Where both sizes are within a few hundredths of a ps for a delay or a tenth of a ps for a constraint, the two runs differ by little more than the simulation's own step and the search's resolution.

| pair | transistor | rise slope times sigma (ps) | fall slope times sigma (ps) |
|---|---|---|---|
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN11 | -0.005 | +0.000 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN12 | +0.001 | -0.033 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN14 | -0.158 | +1.495 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN18 | +2.263 | -0.019 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN21 | -0.023 | +3.939 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN4 | -0.007 | +0.001 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN7 | +0.006 | -0.003 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP10 | +0.000 | -0.000 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP12 | +0.001 | -0.003 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP13 | -0.008 | +0.008 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP15 | +0.947 | -0.086 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP19 | -0.036 | +1.218 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP20 | +0.007 | -0.006 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP21 | +1.698 | -0.041 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP23 | -0.010 | +0.001 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP3 | -0.143 | +0.551 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP5 | -0.011 | +0.000 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP7 | -0.000 | +0.000 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP8 | +0.008 | -0.006 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN1 | -0.057 | +0.001 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN10 | -0.000 | +0.000 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN12 | +0.008 | -0.000 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN13 | -0.002 | +0.000 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN16 | +0.029 | -0.003 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN18 | +0.066 | -0.001 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN20 | +0.037 | -0.000 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN21 | -0.011 | +2.914 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN22 | -0.002 | +0.194 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN23 | +0.007 | -0.001 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN3 | +0.008 | -0.002 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN8 | +0.060 | -0.008 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP10 | -0.021 | +0.000 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP15 | +0.004 | -0.001 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP16 | +0.003 | -0.002 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP17 | -0.014 | +0.007 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP18 | -0.039 | +0.095 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP19 | -0.004 | +0.102 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP20 | +0.001 | -0.001 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP21 | +1.718 | -0.008 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP22 | +0.004 | -0.004 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP5 | +0.008 | -0.001 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN13 | -0.006 | +0.002 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN14 | +1.491 | -0.155 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN18 | -0.017 | +2.230 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN22 | +2.843 | -0.035 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN23 | -0.046 | +2.948 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN4 | -0.003 | +0.000 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN6 | -0.000 | +0.001 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN7 | -0.003 | +0.001 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP11 | -0.000 | +0.000 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP13 | +0.009 | -0.023 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP15 | -0.087 | +0.951 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP18 | +0.428 | -0.005 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP19 | +1.166 | -0.053 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP22 | -0.052 | +0.886 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP23 | +1.527 | -0.026 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP3 | +0.552 | -0.143 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP5 | -0.001 | +0.000 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP7 | -0.007 | +0.001 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP9 | +0.002 | -0.009 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN1 | -0.000 | +0.011 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN11 | -0.001 | +0.003 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN15 | -0.001 | +0.003 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN19 | -0.000 | +0.004 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN20 | -0.001 | +0.000 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN21 | -0.000 | +0.007 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN23 | -0.019 | +3.275 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN8 | -0.002 | +0.004 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN9 | -0.002 | +0.001 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP13 | +0.001 | -0.000 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP14 | +0.001 | -0.001 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP15 | +0.002 | -0.001 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP18 | +0.001 | -0.002 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP2 | -0.001 | +0.000 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP3 | +0.000 | -0.001 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP6 | -0.000 | +0.005 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP8 | +0.001 | -0.000 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP9 | +0.000 | -0.007 |

## Noise of the slopes

The noise transistors of the cell (spec/cells.tcl) were run again at 0.2 of the maximum step. The noise is the root mean square of the difference of their slope times sigma between the two steps, over the tables of one table word at one position of the slope grid (0, 1 and 2 for the first point, the middle and the last of each axis). A slope within 3 times that noise is taken for noise: it takes the positive direction in a corner vector and counts as zero in the linear prediction. The spec's limit on the noise is 0.1 ps.

| table | position | slopes compared | noise (ps) | floor (ps) | within the limit |
|---|---|---|---|---|---|
| cell_fall | 0.0 | 12 | 0.0018 | 0.0053 | yes |
| cell_fall | 0.1 | 12 | 0.0050 | 0.0151 | yes |
| cell_fall | 0.2 | 12 | 0.0083 | 0.0250 | yes |
| cell_fall | 1.0 | 12 | 0.0030 | 0.0091 | yes |
| cell_fall | 1.1 | 12 | 0.0048 | 0.0143 | yes |
| cell_fall | 1.2 | 12 | 0.0055 | 0.0165 | yes |
| cell_fall | 2.0 | 12 | 0.0013 | 0.0038 | yes |
| cell_fall | 2.1 | 12 | 0.0014 | 0.0042 | yes |
| cell_fall | 2.2 | 12 | 0.0070 | 0.0209 | yes |
| cell_rise | 0.0 | 12 | 0.0025 | 0.0076 | yes |
| cell_rise | 0.1 | 12 | 0.0065 | 0.0195 | yes |
| cell_rise | 0.2 | 12 | 0.0059 | 0.0177 | yes |
| cell_rise | 1.0 | 12 | 0.0017 | 0.0052 | yes |
| cell_rise | 1.1 | 12 | 0.0069 | 0.0208 | yes |
| cell_rise | 1.2 | 12 | 0.0093 | 0.0278 | yes |
| cell_rise | 2.0 | 12 | 0.0101 | 0.0303 | yes |
| cell_rise | 2.1 | 12 | 0.0042 | 0.0127 | yes |
| cell_rise | 2.2 | 12 | 0.0114 | 0.0343 | yes |
| fall_transition | 0.0 | 12 | 0.0054 | 0.0162 | yes |
| fall_transition | 0.1 | 12 | 0.0075 | 0.0225 | yes |
| fall_transition | 0.2 | 12 | 0.0282 | 0.0847 | yes |
| fall_transition | 1.0 | 12 | 0.0067 | 0.0200 | yes |
| fall_transition | 1.1 | 12 | 0.0076 | 0.0227 | yes |
| fall_transition | 1.2 | 12 | 0.0153 | 0.0459 | yes |
| fall_transition | 2.0 | 12 | 0.0088 | 0.0265 | yes |
| fall_transition | 2.1 | 12 | 0.0053 | 0.0160 | yes |
| fall_transition | 2.2 | 12 | 0.0246 | 0.0739 | yes |
| rise_transition | 0.0 | 12 | 0.0116 | 0.0347 | yes |
| rise_transition | 0.1 | 12 | 0.0172 | 0.0515 | yes |
| rise_transition | 0.2 | 12 | 0.0147 | 0.0440 | yes |
| rise_transition | 1.0 | 12 | 0.0130 | 0.0391 | yes |
| rise_transition | 1.1 | 12 | 0.0148 | 0.0445 | yes |
| rise_transition | 1.2 | 12 | 0.0147 | 0.0441 | yes |
| rise_transition | 2.0 | 12 | 0.0166 | 0.0498 | yes |
| rise_transition | 2.1 | 12 | 0.0242 | 0.0725 | yes |
| rise_transition | 2.2 | 12 | 0.0251 | 0.0754 | yes |

## Slopes on the grid

Every table has slopes at the nine points of its slope grid, and at the points between them where a slope changed sign or fell into the noise between two neighbours outside it. The linear sum leaves out the slopes inside the floor, which the last column names.

| arc | point | source | linear sum (ps) | slopes inside the floor |
|---|---|---|---|---|
| Q\|CLK\|rising_edge\|cell_rise | (0,0) | grid | 9.029 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (0,4) | grid | 10.177 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (0,8) | grid | 18.852 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (1,0) | between (1 measured) | 10.231 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN6, XN11 |
| Q\|CLK\|rising_edge\|cell_rise | (1,1) | between (1 measured) | 10.348 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (1,2) | between (1 measured) | 10.525 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (1,3) | between (1 measured) | 10.877 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (1,4) | between (1 measured) | 11.368 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (1,5) | between (1 measured) | 12.197 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (1,6) | between (1 measured) | 13.625 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (1,7) | between (1 measured) | 16.005 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (1,8) | between (3 measured) | 19.981 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (2,0) | between (1 measured) | 11.472 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN11 |
| Q\|CLK\|rising_edge\|cell_rise | (2,1) | between (1 measured) | 11.589 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (2,2) | between (1 measured) | 11.766 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (2,3) | between (1 measured) | 12.095 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (2,4) | between (1 measured) | 12.611 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (2,5) | between (1 measured) | 13.439 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (2,6) | between (1 measured) | 14.868 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (2,7) | between (1 measured) | 17.249 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (2,8) | between (1 measured) | 21.217 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (3,0) | grid | 13.970 | XP1, XP20, XP0, XP7, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN6, XN11 |
| Q\|CLK\|rising_edge\|cell_rise | (3,4) | grid | 15.103 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (3,8) | grid | 23.720 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (4,0) | between (2 measured) | 18.679 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (4,1) | between (2 measured) | 18.856 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (4,2) | between (2 measured) | 19.031 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (4,3) | between (2 measured) | 19.352 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (4,5) | between (1 measured) | 20.632 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (4,6) | between (1 measured) | 22.064 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (5,0) | between (1 measured) | 28.267 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (5,1) | between (1 measured) | 28.413 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (5,2) | between (1 measured) | 28.589 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (5,3) | between (1 measured) | 28.941 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (6,0) | grid | 47.457 | XP1, XP20, XP0, XP7, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (6,4) | grid | 48.815 | XP1, XP20, XP0, XP7, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XN4, XN5, XN7, XN1, XN0, XN10, XN13, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_rise | (6,8) | grid | 57.342 | XP1, XP20, XP0, XP7, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (0,0) | grid | 0.206 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (0,4) | grid | 1.725 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (0,8) | grid | 12.775 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (1,1) | between (1 measured) | 0.330 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (1,2) | between (1 measured) | 0.572 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (1,3) | between (1 measured) | 1.010 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (1,5) | between (1 measured) | 2.818 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (1,6) | between (1 measured) | 4.648 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (1,7) | between (1 measured) | 7.697 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (2,1) | between (1 measured) | 0.333 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (2,2) | between (1 measured) | 0.574 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (2,3) | between (1 measured) | 1.011 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (2,5) | between (1 measured) | 2.819 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (2,6) | between (1 measured) | 4.649 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (2,7) | between (1 measured) | 7.699 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (3,0) | grid | 0.207 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (3,1) | between (1 measured) | 0.338 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (3,2) | between (1 measured) | 0.578 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (3,3) | between (1 measured) | 1.058 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (3,4) | grid | 1.841 | XP1, XP19, XP20, XP3, XP0, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (3,5) | between (1 measured) | 2.873 | XP1, XP19, XP20, XP3, XP0, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (3,6) | between (1 measured) | 4.651 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (3,7) | between (1 measured) | 7.753 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (3,8) | grid | 12.842 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (4,0) | between (1 measured) | 0.213 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (4,1) | between (2 measured) | 0.245 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (4,2) | between (2 measured) | 0.501 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (4,3) | between (2 measured) | 1.013 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (4,5) | between (1 measured) | 2.819 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (4,6) | between (1 measured) | 4.777 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (4,7) | between (1 measured) | 7.788 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (5,0) | between (1 measured) | 0.157 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (5,1) | between (2 measured) | 0.247 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (5,2) | between (2 measured) | 0.503 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (5,3) | between (2 measured) | 1.015 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (5,5) | between (1 measured) | 2.818 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (5,6) | between (1 measured) | 4.757 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (5,7) | between (1 measured) | 7.690 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (6,0) | grid | 0.199 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (6,1) | between (1 measured) | 0.252 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (6,2) | between (1 measured) | 0.507 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (6,3) | between (1 measured) | 1.017 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (6,4) | grid | 1.805 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|CLK\|rising_edge\|rise_transition | (6,8) | grid | 12.730 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (0,0) | grid | 6.931 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP10, XP8, XP9, XN4, XN5, XN8, XN7, XN1, XN0, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (0,4) | grid | 9.281 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (0,5) | between (1 measured) | 10.829 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (0,6) | between (1 measured) | 13.435 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (0,8) | grid | 25.067 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (1,0) | between (2 measured) | 8.059 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (1,1) | between (2 measured) | 8.413 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (1,2) | between (2 measured) | 8.763 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (1,3) | between (2 measured) | 9.468 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (1,4) | between (1 measured) | 10.498 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (1,5) | between (1 measured) | 11.996 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (1,6) | between (1 measured) | 14.614 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (1,7) | between (1 measured) | 18.976 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (1,8) | between (1 measured) | 26.294 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (2,0) | between (2 measured) | 9.268 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (2,1) | between (2 measured) | 9.606 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (2,2) | between (2 measured) | 9.958 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (2,3) | between (2 measured) | 10.662 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (2,4) | between (1 measured) | 11.713 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (2,5) | between (1 measured) | 13.238 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (2,6) | between (1 measured) | 15.856 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (2,7) | between (1 measured) | 20.219 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (2,8) | between (1 measured) | 27.518 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (3,0) | grid | 11.825 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (3,4) | grid | 14.215 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (3,8) | grid | 30.030 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (4,0) | between (1 measured) | 16.828 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (4,1) | between (1 measured) | 17.178 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (4,2) | between (1 measured) | 17.530 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (4,3) | between (1 measured) | 18.229 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (4,4) | between (1 measured) | 19.208 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (4,5) | between (1 measured) | 20.772 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (4,6) | between (1 measured) | 23.387 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (4,7) | between (1 measured) | 27.755 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (4,8) | between (1 measured) | 35.030 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (5,0) | between (1 measured) | 26.806 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (5,1) | between (1 measured) | 27.141 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (5,2) | between (1 measured) | 27.491 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (5,3) | between (1 measured) | 28.184 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (5,4) | between (1 measured) | 29.147 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (5,5) | between (1 measured) | 30.693 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (5,6) | between (1 measured) | 33.337 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (5,7) | between (1 measured) | 37.712 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (5,8) | between (1 measured) | 44.994 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (6,0) | grid | 47.000 | XP1, XP20, XP0, XP7, XP12, XP6, XP11, XP4, XP10, XP9, XN4, XN5, XN0, XN10, XN13, XN12, XN6, XN11 |
| Q\|CLK\|rising_edge\|cell_fall | (6,4) | grid | 49.290 | XP1, XP20, XP0, XP7, XP12, XP6, XP11, XP4, XP10, XP5, XP9, XN4, XN5, XN7, XN1, XN0, XN13, XN12, XN6, XN11 |
| Q\|CLK\|rising_edge\|cell_fall | (6,5) | between (1 measured) | 50.798 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XN4, XN5, XN8, XN7, XN1, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|cell_fall | (6,8) | grid | 65.113 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XN4, XN5, XN8, XN7, XN1, XN0, XN10, XN13, XN12, XN6, XN11, XN20 |
| Q\|CLK\|rising_edge\|fall_transition | (0,0) | grid | 0.315 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|fall_transition | (0,4) | grid | 3.296 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|fall_transition | (0,8) | grid | 23.772 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|fall_transition | (3,0) | grid | 0.273 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|fall_transition | (3,4) | grid | 3.275 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|fall_transition | (3,8) | grid | 23.913 | XP1, XP19, XP20, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|fall_transition | (6,0) | grid | 0.302 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|fall_transition | (6,4) | grid | 3.293 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|CLK\|rising_edge\|fall_transition | (6,8) | grid | 23.782 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (0,0) | grid | 5.504 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP2, XP10, XP8, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (0,4) | grid | 7.070 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (0,8) | grid | 15.750 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (1,0) | between (1 measured) | 6.719 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (1,1) | between (1 measured) | 6.944 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (1,2) | between (1 measured) | 7.183 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (1,3) | between (1 measured) | 7.657 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (1,4) | between (1 measured) | 8.294 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (1,5) | between (1 measured) | 9.135 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (1,6) | between (1 measured) | 10.535 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (1,7) | between (1 measured) | 12.949 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (1,8) | between (1 measured) | 16.918 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (2,0) | between (1 measured) | 7.925 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (2,1) | between (1 measured) | 8.150 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (2,2) | between (1 measured) | 8.386 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (2,3) | between (1 measured) | 8.858 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (2,4) | between (1 measured) | 9.515 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (2,5) | between (1 measured) | 10.321 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (2,6) | between (1 measured) | 11.751 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (2,7) | between (1 measured) | 14.135 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (2,8) | between (1 measured) | 18.108 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (3,0) | grid | 10.450 | XP1, XP0, XP7, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (3,4) | grid | 12.012 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (3,5) | between (1 measured) | 12.844 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (3,8) | grid | 20.598 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (4,0) | between (3 measured) | 15.386 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (4,1) | between (2 measured) | 15.651 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (4,2) | between (2 measured) | 15.889 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (4,3) | between (1 measured) | 16.352 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (4,4) | between (1 measured) | 17.008 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (4,5) | between (2 measured) | 17.812 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (4,6) | between (1 measured) | 19.250 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (4,7) | between (1 measured) | 21.607 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (4,8) | between (2 measured) | 25.498 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (5,0) | between (1 measured) | 25.395 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (5,1) | between (1 measured) | 25.627 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (5,2) | between (1 measured) | 25.859 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (5,3) | between (1 measured) | 26.322 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (5,4) | between (1 measured) | 26.992 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (5,5) | between (1 measured) | 27.761 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (5,6) | between (1 measured) | 29.188 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (5,7) | between (1 measured) | 31.534 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (5,8) | between (1 measured) | 35.501 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (6,0) | grid | 45.568 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (6,4) | grid | 47.145 | XP1, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (6,5) | between (1 measured) | 47.927 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (6,6) | between (1 measured) | 49.350 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (6,7) | between (1 measured) | 51.722 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP16, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_rise | (6,8) | grid | 55.710 | XP1, XP20, XP0, XP7, XP12, XP6, XP18, XP11, XP4, XP10, XP8, XP5, XP9, XP17, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (0,0) | grid | 0.522 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (0,4) | grid | 1.832 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (0,8) | grid | 13.610 | XP1, XP19, XP3, XP0, XP12, XP6, XP18, XP11, XP4, XP2, XP5, XP22, XP17, XP15, XP23, XN4, XN5, XN18, XN3, XN1, XN0, XN10, XN19, XN12, XN6, XN22, XN23, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (1,5) | between (2 measured) | 3.008 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (1,6) | between (2 measured) | 4.830 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (1,7) | between (2 measured) | 7.804 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (1,8) | between (1 measured) | 13.103 | XP1, XP19, XP3, XP0, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (2,5) | between (2 measured) | 2.944 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (2,6) | between (2 measured) | 4.747 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (2,7) | between (2 measured) | 7.670 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (2,8) | between (1 measured) | 12.798 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (3,0) | grid | 0.513 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (3,4) | grid | 2.070 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN5, XN7, XN3, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (3,8) | grid | 12.840 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (4,4) | between (1 measured) | 1.919 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (5,4) | between (1 measured) | 1.787 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (6,0) | grid | 0.438 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (6,4) | grid | 1.878 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|rise_transition | (6,8) | grid | 12.760 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN14, XN11, XN21, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (0,0) | grid | 7.235 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11 |
| Q_N\|CLK\|rising_edge\|cell_fall | (0,1) | between (1 measured) | 7.555 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (0,4) | grid | 9.544 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (0,8) | grid | 25.120 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (1,0) | between (2 measured) | 8.351 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (1,1) | between (3 measured) | 8.696 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (1,2) | between (2 measured) | 9.030 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (1,3) | between (2 measured) | 9.722 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (1,4) | between (1 measured) | 10.738 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (1,5) | between (1 measured) | 12.250 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (1,6) | between (1 measured) | 14.845 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (1,7) | between (1 measured) | 19.172 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (2,0) | between (2 measured) | 9.585 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (2,1) | between (3 measured) | 9.930 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (2,2) | between (2 measured) | 10.264 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (2,3) | between (2 measured) | 10.955 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (2,4) | between (1 measured) | 11.978 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (2,5) | between (1 measured) | 13.500 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (2,6) | between (1 measured) | 16.063 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (2,7) | between (1 measured) | 20.419 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (3,0) | grid | 12.131 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (3,1) | between (1 measured) | 12.451 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (3,4) | grid | 14.470 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (3,8) | grid | 30.137 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (4,0) | between (1 measured) | 16.933 | XP1, XP20, XP0, XP7, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (4,1) | between (1 measured) | 17.267 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (4,2) | between (1 measured) | 17.613 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (4,3) | between (1 measured) | 18.305 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (4,5) | between (1 measured) | 20.785 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (4,6) | between (1 measured) | 23.380 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN18, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (5,0) | between (1 measured) | 26.558 | XP1, XP20, XP0, XP7, XP12, XP6, XP11, XP4, XP10, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (5,1) | between (1 measured) | 26.881 | XP1, XP20, XP0, XP7, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (5,2) | between (1 measured) | 27.226 | XP1, XP20, XP0, XP7, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (5,3) | between (2 measured) | 27.918 | XP1, XP20, XP0, XP7, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (5,4) | between (1 measured) | 28.864 | XP1, XP20, XP0, XP7, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (5,5) | between (1 measured) | 30.397 | XP1, XP20, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (6,0) | grid | 45.810 | XP1, XP0, XP7, XP6, XP11, XP4, XP10, XP5, XP9, XP23, XN4, XN5, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11 |
| Q_N\|CLK\|rising_edge\|cell_fall | (6,4) | grid | 48.158 | XP1, XP0, XP7, XP6, XP11, XP4, XP10, XP5, XP9, XP23, XN4, XN5, XN7, XN9, XN0, XN10, XN13, XN6, XN23, XN11 |
| Q_N\|CLK\|rising_edge\|cell_fall | (6,5) | between (2 measured) | 49.642 | XP1, XP20, XP0, XP7, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (6,6) | between (2 measured) | 52.239 | XP1, XP20, XP0, XP7, XP12, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (6,7) | between (1 measured) | 56.623 | XP1, XP20, XP0, XP7, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|cell_fall | (6,8) | grid | 63.830 | XP1, XP20, XP0, XP7, XP6, XP11, XP4, XP10, XP8, XP5, XP9, XP23, XN4, XN5, XN7, XN1, XN9, XN0, XN10, XN13, XN6, XN23, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (0,0) | grid | 0.975 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN7, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN23, XN15, XN2, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (0,1) | between (1 measured) | 1.174 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (0,2) | between (1 measured) | 1.444 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (0,3) | between (1 measured) | 2.332 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (0,4) | grid | 3.334 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (0,5) | between (1 measured) | 5.359 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (0,6) | between (1 measured) | 8.796 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (0,7) | between (1 measured) | 14.360 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (0,8) | grid | 24.141 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (1,0) | between (1 measured) | 0.849 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (1,1) | between (2 measured) | 1.146 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (1,2) | between (2 measured) | 1.441 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (1,3) | between (2 measured) | 2.333 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (1,8) | between (2 measured) | 23.876 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (2,0) | between (1 measured) | 0.896 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (2,1) | between (2 measured) | 1.149 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (2,2) | between (2 measured) | 1.447 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (2,3) | between (2 measured) | 2.333 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (2,8) | between (2 measured) | 23.873 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (3,0) | grid | 0.975 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN16, XN23, XN15, XN2, XN11 |
| Q_N\|CLK\|rising_edge\|fall_transition | (3,1) | between (1 measured) | 1.199 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN6, XN16, XN23, XN15, XN2, XN14, XN11 |
| Q_N\|CLK\|rising_edge\|fall_transition | (3,2) | between (1 measured) | 1.452 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (3,3) | between (1 measured) | 2.335 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (3,4) | grid | 3.306 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (3,8) | grid | 24.290 | XP1, XP19, XP20, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP8, XP9, XP16, XP15, XP23, XN4, XN18, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (4,0) | between (1 measured) | 0.877 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11 |
| Q_N\|CLK\|rising_edge\|fall_transition | (4,1) | between (1 measured) | 1.146 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (4,2) | between (1 measured) | 1.441 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (4,3) | between (1 measured) | 2.311 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (5,1) | between (1 measured) | 1.139 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (5,2) | between (1 measured) | 1.415 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (5,3) | between (1 measured) | 2.294 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (6,0) | grid | 1.052 | XP1, XP20, XP3, XP0, XP7, XP12, XP6, XP21, XP14, XP11, XP4, XP10, XP22, XP9, XP16, XP17, XP15, XP23, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11 |
| Q_N\|CLK\|rising_edge\|fall_transition | (6,1) | between (1 measured) | 1.220 | XP1, XP20, XP3, XP0, XP7, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (6,2) | between (1 measured) | 1.438 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (6,3) | between (1 measured) | 2.297 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (6,4) | grid | 3.327 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (6,5) | between (1 measured) | 5.346 | XP1, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (6,6) | between (1 measured) | 8.704 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (6,7) | between (1 measured) | 14.355 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|CLK\|rising_edge\|fall_transition | (6,8) | grid | 24.041 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|RESET_B\|clear\|cell_fall | (0,0) | grid | 6.396 | XP20, XP3, XP0, XP7, XP13, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (0,1) | between (1 measured) | 6.730 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (0,4) | grid | 8.742 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (0,5) | between (1 measured) | 10.233 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (0,6) | between (1 measured) | 12.871 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (0,7) | between (1 measured) | 17.245 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (0,8) | grid | 24.602 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (1,0) | between (2 measured) | 7.116 | XP20, XP3, XP0, XP7, XP13, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (1,1) | between (1 measured) | 7.441 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (1,2) | between (1 measured) | 7.790 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (1,3) | between (1 measured) | 8.489 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (1,4) | between (1 measured) | 9.463 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (1,5) | between (2 measured) | 10.959 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (1,6) | between (2 measured) | 13.596 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (1,7) | between (2 measured) | 17.992 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (1,8) | between (1 measured) | 25.428 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (2,0) | between (2 measured) | 7.941 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (2,1) | between (1 measured) | 8.284 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (2,2) | between (1 measured) | 8.622 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (2,3) | between (1 measured) | 9.306 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (2,4) | between (1 measured) | 10.282 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (2,5) | between (2 measured) | 11.801 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (2,6) | between (2 measured) | 14.441 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (2,7) | between (2 measured) | 18.831 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (2,8) | between (1 measured) | 26.263 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (3,0) | grid | 9.819 | XP20, XP3, XP0, XP7, XP13, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (3,4) | grid | 12.097 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (3,8) | grid | 28.001 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (4,0) | between (1 measured) | 15.159 | XP20, XP3, XP0, XP7, XP13, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (4,1) | between (1 measured) | 15.476 | XP20, XP3, XP0, XP7, XP13, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (4,2) | between (1 measured) | 15.835 | XP20, XP3, XP0, XP7, XP13, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (4,3) | between (1 measured) | 16.517 | XP20, XP3, XP0, XP7, XP13, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (5,0) | between (1 measured) | 25.833 | XP20, XP3, XP0, XP7, XP13, XP6, XP11, XP4, XP2, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (5,1) | between (1 measured) | 26.165 | XP20, XP3, XP0, XP7, XP13, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (5,2) | between (1 measured) | 26.505 | XP20, XP3, XP0, XP7, XP13, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (5,3) | between (1 measured) | 27.186 | XP20, XP3, XP0, XP7, XP13, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (6,0) | grid | 47.230 | XP3, XP0, XP13, XP6, XP11, XP4, XP2, XP8, XP5, XN4, XN5, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (6,4) | grid | 49.510 | XP3, XP0, XP7, XP6, XP11, XP4, XP2, XP8, XP5, XN4, XN5, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN2, XN14 |
| Q\|RESET_B\|clear\|cell_fall | (6,8) | grid | 65.187 | XP20, XP3, XP0, XP7, XP13, XP6, XP11, XP4, XP2, XP8, XP5, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN15, XN2, XN14 |
| Q\|RESET_B\|clear\|fall_transition | (0,0) | grid | 0.326 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21 |
| Q\|RESET_B\|clear\|fall_transition | (0,4) | grid | 3.299 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|RESET_B\|clear\|fall_transition | (0,8) | grid | 23.831 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|RESET_B\|clear\|fall_transition | (3,0) | grid | 0.363 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN21 |
| Q\|RESET_B\|clear\|fall_transition | (3,4) | grid | 3.260 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|RESET_B\|clear\|fall_transition | (3,8) | grid | 23.936 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|RESET_B\|clear\|fall_transition | (4,1) | between (1 measured) | 0.755 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21 |
| Q\|RESET_B\|clear\|fall_transition | (4,2) | between (1 measured) | 1.167 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21 |
| Q\|RESET_B\|clear\|fall_transition | (4,3) | between (1 measured) | 2.002 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|RESET_B\|clear\|fall_transition | (5,1) | between (1 measured) | 0.690 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21 |
| Q\|RESET_B\|clear\|fall_transition | (5,2) | between (1 measured) | 1.133 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21 |
| Q\|RESET_B\|clear\|fall_transition | (5,3) | between (1 measured) | 1.963 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|RESET_B\|clear\|fall_transition | (6,0) | grid | 0.311 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN15, XN2, XN14, XN11 |
| Q\|RESET_B\|clear\|fall_transition | (6,4) | grid | 3.292 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN21, XN20 |
| Q\|RESET_B\|clear\|fall_transition | (6,8) | grid | 23.811 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|RESET_B\|preset\|cell_rise | (0,0) | grid | 4.551 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN23, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (0,4) | grid | 6.255 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (0,8) | grid | 14.933 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,0) | between (1 measured) | 5.259 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN12, XN6, XN16, XN23, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,1) | between (1 measured) | 5.453 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,2) | between (1 measured) | 5.690 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,3) | between (1 measured) | 6.215 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,4) | between (1 measured) | 6.948 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,5) | between (1 measured) | 7.799 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,6) | between (1 measured) | 9.224 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,7) | between (1 measured) | 11.628 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,8) | between (2 measured) | 15.567 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,0) | between (1 measured) | 6.084 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN23, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,1) | between (1 measured) | 6.306 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,2) | between (1 measured) | 6.531 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,3) | between (1 measured) | 7.056 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,4) | between (1 measured) | 7.785 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,5) | between (1 measured) | 8.614 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,6) | between (1 measured) | 10.035 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,7) | between (1 measured) | 12.441 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,8) | between (1 measured) | 16.401 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,0) | grid | 7.935 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN23, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,4) | grid | 9.611 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,8) | grid | 18.250 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,0) | between (1 measured) | 13.190 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,1) | between (2 measured) | 13.457 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,2) | between (2 measured) | 13.704 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,3) | between (2 measured) | 14.169 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (5,0) | between (1 measured) | 23.833 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (5,1) | between (2 measured) | 24.058 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (5,2) | between (2 measured) | 24.249 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (5,3) | between (2 measured) | 24.616 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,0) | grid | 45.129 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,3) | between (1 measured) | 45.517 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,4) | grid | 45.960 | XP20, XP3, XP0, XP7, XP13, XP6, XP11, XP4, XP2, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN23, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,5) | between (1 measured) | 46.627 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN9, XN0, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,8) | grid | 54.450 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP8, XP5, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN17, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|rise_transition | (0,0) | grid | 0.819 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN21 |
| Q_N\|RESET_B\|preset\|rise_transition | (0,4) | grid | 1.942 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21 |
| Q_N\|RESET_B\|preset\|rise_transition | (0,8) | grid | 12.805 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|RESET_B\|preset\|rise_transition | (1,0) | between (1 measured) | 0.772 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN21 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,0) | grid | 0.752 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN21 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,4) | grid | 2.087 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN23, XN15, XN2, XN14, XN11, XN21 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,8) | grid | 12.782 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,0) | between (1 measured) | 0.721 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN21 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,0) | grid | 1.546 | XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN17, XN9, XN0, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,4) | grid | 1.992 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,8) | grid | 12.740 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|SET_B\|preset\|cell_rise | (0,0) | grid | 3.625 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (0,4) | grid | 4.883 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (0,8) | grid | 13.474 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (1,0) | between (1 measured) | 4.388 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN0, XN10, XN19, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (1,1) | between (1 measured) | 4.504 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (1,2) | between (1 measured) | 4.691 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (1,3) | between (1 measured) | 5.064 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (1,5) | between (1 measured) | 6.406 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (1,6) | between (1 measured) | 7.825 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (1,7) | between (1 measured) | 10.188 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (1,8) | between (1 measured) | 14.158 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (2,0) | between (1 measured) | 5.217 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN0, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (2,1) | between (1 measured) | 5.326 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (2,2) | between (1 measured) | 5.528 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (2,3) | between (1 measured) | 5.888 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (2,5) | between (1 measured) | 7.180 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (2,6) | between (1 measured) | 8.609 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (2,7) | between (1 measured) | 10.972 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (2,8) | between (1 measured) | 14.918 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (3,0) | grid | 7.031 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN0, XN12, XN6, XN2, XN11 |
| Q\|SET_B\|preset\|cell_rise | (3,1) | between (1 measured) | 7.134 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (3,2) | between (1 measured) | 7.297 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (3,4) | grid | 8.058 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (3,8) | grid | 16.760 | XP1, XP19, XP3, XP0, XP7, XP13, XP6, XP21, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (4,0) | between (1 measured) | 11.654 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (4,1) | between (1 measured) | 11.788 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (4,2) | between (1 measured) | 11.923 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (4,3) | between (1 measured) | 12.225 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (4,4) | between (1 measured) | 12.606 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (4,5) | between (1 measured) | 13.460 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (4,6) | between (1 measured) | 14.891 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (4,7) | between (1 measured) | 17.276 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (5,0) | between (1 measured) | 21.193 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (5,1) | between (1 measured) | 21.227 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (5,2) | between (1 measured) | 21.278 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (5,3) | between (1 measured) | 21.475 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (5,4) | between (1 measured) | 21.756 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (5,5) | between (1 measured) | 22.566 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (5,6) | between (1 measured) | 24.004 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (5,7) | between (1 measured) | 26.402 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (6,0) | grid | 40.323 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|cell_rise | (6,4) | grid | 40.160 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN15, XN2, XN14, XN11 |
| Q\|SET_B\|preset\|cell_rise | (6,8) | grid | 48.865 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|rise_transition | (0,0) | grid | 0.194 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|rise_transition | (0,4) | grid | 1.737 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|SET_B\|preset\|rise_transition | (0,8) | grid | 12.768 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|SET_B\|preset\|rise_transition | (3,0) | grid | 0.119 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|rise_transition | (3,4) | grid | 1.788 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|SET_B\|preset\|rise_transition | (3,8) | grid | 12.798 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|SET_B\|preset\|rise_transition | (4,1) | between (3 measured) | 0.439 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|rise_transition | (4,2) | between (3 measured) | 0.675 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|rise_transition | (4,3) | between (3 measured) | 1.143 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|rise_transition | (5,1) | between (3 measured) | 0.823 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|rise_transition | (5,2) | between (3 measured) | 0.966 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|rise_transition | (5,3) | between (3 measured) | 1.191 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|rise_transition | (6,0) | grid | 2.339 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|rise_transition | (6,1) | between (2 measured) | 1.942 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|rise_transition | (6,2) | between (2 measured) | 1.944 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|rise_transition | (6,3) | between (2 measured) | 1.928 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q\|SET_B\|preset\|rise_transition | (6,4) | grid | 1.857 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q\|SET_B\|preset\|rise_transition | (6,8) | grid | 12.760 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN21, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (0,0) | grid | 2.295 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN2, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (0,4) | grid | 4.839 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (0,5) | between (2 measured) | 6.263 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (0,6) | between (2 measured) | 8.841 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (0,7) | between (1 measured) | 13.159 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (0,8) | grid | 20.400 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (1,0) | between (2 measured) | 3.093 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN2, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (1,1) | between (1 measured) | 3.395 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (1,2) | between (1 measured) | 3.744 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (1,3) | between (1 measured) | 4.411 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (1,4) | between (1 measured) | 5.344 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (1,5) | between (4 measured) | 6.726 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (1,6) | between (4 measured) | 9.356 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (1,7) | between (3 measured) | 13.694 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (2,0) | between (1 measured) | 3.986 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN0, XN13, XN12, XN6, XN16, XN23, XN2, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (2,1) | between (1 measured) | 4.234 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (2,2) | between (1 measured) | 4.526 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (2,3) | between (1 measured) | 5.104 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (2,4) | between (1 measured) | 5.919 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (2,5) | between (3 measured) | 7.330 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (2,6) | between (3 measured) | 9.915 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (2,7) | between (3 measured) | 14.316 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (3,0) | grid | 5.961 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN0, XN12, XN6, XN23, XN2, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (3,4) | grid | 7.216 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (3,5) | between (2 measured) | 8.640 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (3,6) | between (2 measured) | 11.233 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (3,7) | between (2 measured) | 15.566 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (3,8) | grid | 22.832 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (4,0) | between (3 measured) | 10.571 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN0, XN12, XN6, XN23, XN2, XN11 |
| Q_N\|SET_B\|clear\|cell_fall | (4,1) | between (5 measured) | 10.261 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN0, XN13, XN12, XN6, XN23, XN2, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (4,2) | between (5 measured) | 10.623 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN23, XN2, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (4,3) | between (5 measured) | 10.793 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (4,4) | between (2 measured) | 10.990 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (4,5) | between (2 measured) | 12.617 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (4,6) | between (2 measured) | 15.215 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (4,7) | between (2 measured) | 19.510 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (4,8) | between (1 measured) | 27.025 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (5,0) | between (3 measured) | 20.042 | XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN0, XN12, XN6, XN23, XN11 |
| Q_N\|SET_B\|clear\|cell_fall | (5,1) | between (5 measured) | 19.777 | XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN0, XN12, XN6, XN23, XN2, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (5,2) | between (5 measured) | 18.999 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN0, XN10, XN12, XN6, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (5,3) | between (5 measured) | 18.519 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN2, XN14, XN11 |
| Q_N\|SET_B\|clear\|cell_fall | (5,4) | between (2 measured) | 19.155 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11 |
| Q_N\|SET_B\|clear\|cell_fall | (5,5) | between (2 measured) | 20.913 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (5,6) | between (2 measured) | 23.516 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (5,7) | between (2 measured) | 27.855 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|cell_fall | (6,0) | grid | 36.402 | XP0, XP7, XP13, XP12, XP6, XP18, XP4, XP8, XP5, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN1, XN0, XN6, XN23, XN11 |
| Q_N\|SET_B\|clear\|cell_fall | (6,1) | between (3 measured) | 36.373 | XP0, XP7, XP13, XP12, XP6, XP4, XP8, XP5, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN0, XN6, XN23, XN15, XN11 |
| Q_N\|SET_B\|clear\|cell_fall | (6,2) | between (3 measured) | 36.148 | XP3, XP0, XP7, XP13, XP12, XP6, XP4, XP8, XP5, XP22, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN0, XN12, XN6, XN15, XN11 |
| Q_N\|SET_B\|clear\|cell_fall | (6,3) | between (3 measured) | 35.965 | XP3, XP0, XP7, XP13, XP12, XP6, XP4, XP2, XP8, XP5, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN0, XN12, XN6, XN15, XN11 |
| Q_N\|SET_B\|clear\|cell_fall | (6,4) | grid | 36.487 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN15, XN2, XN14, XN11 |
| Q_N\|SET_B\|clear\|cell_fall | (6,8) | grid | 52.432 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11 |
| Q_N\|SET_B\|clear\|fall_transition | (0,0) | grid | 0.579 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (0,1) | between (1 measured) | 0.955 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (0,2) | between (1 measured) | 1.383 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (0,3) | between (1 measured) | 2.293 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (0,4) | grid | 3.461 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (0,8) | grid | 23.769 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (1,0) | between (1 measured) | 0.576 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (1,1) | between (2 measured) | 0.941 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (1,2) | between (2 measured) | 1.332 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (1,3) | between (2 measured) | 2.247 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (2,0) | between (1 measured) | 0.617 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (2,1) | between (2 measured) | 0.927 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (2,2) | between (2 measured) | 1.337 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (2,3) | between (2 measured) | 2.207 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (3,0) | grid | 0.715 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN1, XN9, XN0, XN10, XN12, XN6, XN16, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (3,1) | between (1 measured) | 0.957 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN12, XN6, XN16, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (3,2) | between (1 measured) | 1.371 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (3,3) | between (1 measured) | 2.243 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (3,4) | grid | 3.338 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (3,8) | grid | 23.789 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (4,0) | between (3 measured) | 1.556 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN12, XN6, XN16, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (4,1) | between (6 measured) | 1.205 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (4,2) | between (6 measured) | 1.381 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (4,3) | between (6 measured) | 2.207 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (4,4) | between (1 measured) | 3.571 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (4,5) | between (1 measured) | 5.692 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (4,6) | between (1 measured) | 9.106 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (4,7) | between (1 measured) | 14.662 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (5,0) | between (3 measured) | 3.614 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (5,1) | between (6 measured) | 2.366 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (5,2) | between (6 measured) | 2.135 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (5,3) | between (6 measured) | 2.530 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (5,4) | between (1 measured) | 3.932 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (5,5) | between (1 measured) | 6.492 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (5,6) | between (1 measured) | 10.112 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (5,7) | between (1 measured) | 15.281 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (6,0) | grid | 5.082 | XP1, XP19, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN16, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (6,1) | between (4 measured) | 5.209 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (6,2) | between (4 measured) | 6.175 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN9, XN0, XN13, XN12, XN6, XN23, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (6,3) | between (4 measured) | 6.553 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP18, XP4, XP2, XP10, XP8, XP5, XP9, XP17, XP15, XP23, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (6,4) | grid | 5.105 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP14, XP11, XP4, XP2, XP10, XP8, XP5, XP9, XP15, XN4, XN5, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (6,5) | between (1 measured) | 8.142 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (6,6) | between (1 measured) | 11.889 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (6,7) | between (1 measured) | 16.601 | XP1, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN9, XN0, XN10, XN13, XN12, XN6, XN23, XN15, XN2, XN14, XN11, XN20 |
| Q_N\|SET_B\|clear\|fall_transition | (6,8) | grid | 23.780 | XP1, XP19, XP20, XP3, XP0, XP7, XP13, XP12, XP6, XP21, XP14, XP18, XP11, XP4, XP2, XP10, XP8, XP5, XP22, XP9, XP16, XP17, XP15, XP23, XN4, XN5, XN18, XN8, XN7, XN3, XN1, XN17, XN9, XN0, XN10, XN13, XN19, XN12, XN6, XN22, XN16, XN23, XN15, XN2, XN14, XN11, XN20 |
