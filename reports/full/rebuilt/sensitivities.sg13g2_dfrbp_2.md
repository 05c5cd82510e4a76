# Sensitivities of sg13g2_dfrbp_2

This report shows how far each arc of the cell moves when the threshold of one transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with that threshold shifted by minus and by plus the stage's step of its sigma and every other transistor at zero, and measured every arc at every point of its slope grid; the table below is the middle of each table. The slope is the central difference, the change between the two runs over twice the shift. You read slope times sigma in ps, signed by the transistor's direction, and the linear sum and root-sum-square of its size over all transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes the positive direction.

Made by `bin/epcorner sensitivities --scope full` at commit 049fdee.

| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |
|---|---|---|---|---|
| `Q\|RESET_B\|clear\|cell_fall` | 0.442232 | XN10 +3.426, XP13 +3.317, XN11 +3.291, XP15 +1.434, XN16 +1.327 | 15.413 | 6.220 |
| `Q\|RESET_B\|clear\|fall_transition` | 0.070358 | XN16 +1.127, XN10 +0.075, XN11 +0.055, XP15 +0.030, XP14 +0.016 | 1.335 | 1.131 |
| `Q_N\|RESET_B\|preset\|cell_rise` | 0.399416 | XP13 +2.455, XN10 +2.413, XN11 +2.383, XP7 +1.627, XP14 +1.029 | 12.587 | 4.778 |
| `Q_N\|RESET_B\|preset\|rise_transition` | 0.113086 | XN10 +0.710, XP14 +0.568, XN11 +0.525, XN16 -0.025, XN14 -0.021 | 1.988 | 1.051 |

## Rise and fall pulled apart

No transistor moves a rise table and its fall table in opposite directions.

## Noise of the slopes

The noise transistors of the cell (spec/cells.tcl) were run again at 0.2 of the maximum step. The noise is the root mean square of the difference of their slope times sigma between the two steps, over the tables of one table word at one position of the slope grid (0, 1 and 2 for the first point, the middle and the last of each axis). A slope within 3 times that noise is taken for noise: it takes the positive direction in a corner vector and counts as zero in the linear prediction. The spec's limit on the noise is 0.1 ps.

| table | position | slopes compared | noise (ps) | floor (ps) | within the limit |
|---|---|---|---|---|---|
| cell_fall | 0.0 | 3 | 0.0051 | 0.0154 | yes |
| cell_fall | 0.1 | 3 | 0.0013 | 0.0038 | yes |
| cell_fall | 0.2 | 3 | 0.0156 | 0.0468 | yes |
| cell_fall | 1.0 | 3 | 0.0008 | 0.0023 | yes |
| cell_fall | 1.1 | 3 | 0.0001 | 0.0004 | yes |
| cell_fall | 1.2 | 3 | 0.0143 | 0.0428 | yes |
| cell_fall | 2.0 | 3 | 0.0028 | 0.0083 | yes |
| cell_fall | 2.1 | 3 | 0.0038 | 0.0114 | yes |
| cell_fall | 2.2 | 3 | 0.0032 | 0.0097 | yes |
| cell_rise | 0.0 | 3 | 0.0036 | 0.0109 | yes |
| cell_rise | 0.1 | 3 | 0.0023 | 0.0070 | yes |
| cell_rise | 0.2 | 3 | 0.0182 | 0.0545 | yes |
| cell_rise | 1.0 | 3 | 0.0046 | 0.0139 | yes |
| cell_rise | 1.1 | 3 | 0.0027 | 0.0081 | yes |
| cell_rise | 1.2 | 3 | 0.0026 | 0.0077 | yes |
| cell_rise | 2.0 | 3 | 0.0095 | 0.0286 | yes |
| cell_rise | 2.1 | 3 | 0.0061 | 0.0182 | yes |
| cell_rise | 2.2 | 3 | 0.0122 | 0.0367 | yes |
| fall_transition | 0.0 | 3 | 0.0121 | 0.0364 | yes |
| fall_transition | 0.1 | 3 | 0.0027 | 0.0081 | yes |
| fall_transition | 0.2 | 3 | 0.0027 | 0.0080 | yes |
| fall_transition | 1.0 | 3 | 0.0003 | 0.0008 | yes |
| fall_transition | 1.1 | 3 | 0.0000 | 0.0000 | yes |
| fall_transition | 1.2 | 3 | 0.0025 | 0.0074 | yes |
| fall_transition | 2.0 | 3 | 0.0129 | 0.0387 | yes |
| fall_transition | 2.1 | 3 | 0.0019 | 0.0057 | yes |
| fall_transition | 2.2 | 3 | 0.0044 | 0.0131 | yes |
| rise_transition | 0.0 | 3 | 0.0303 | 0.0909 | yes |
| rise_transition | 0.1 | 3 | 0.0123 | 0.0370 | yes |
| rise_transition | 0.2 | 3 | 0.0314 | 0.0943 | yes |
| rise_transition | 1.0 | 3 | 0.0009 | 0.0027 | yes |
| rise_transition | 1.1 | 3 | 0.0031 | 0.0093 | yes |
| rise_transition | 1.2 | 3 | 0.0026 | 0.0078 | yes |
| rise_transition | 2.0 | 3 | 0.0094 | 0.0282 | yes |
| rise_transition | 2.1 | 3 | 0.0054 | 0.0161 | yes |
| rise_transition | 2.2 | 3 | 0.0197 | 0.0591 | yes |

## Slopes on the grid

Every table has slopes at the nine points of its slope grid, and at the points between them where a slope changed sign or fell into the noise between two neighbours outside it. The linear sum leaves out the slopes inside the floor, which the last column names.

| arc | point | source | linear sum (ps) | slopes inside the floor |
|---|---|---|---|---|
| Q\|RESET_B\|clear\|cell_fall | (0,0) | grid | 11.257 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (0,4) | grid | 12.187 | XN0, XN1, XN5, XN6, XN7, XN2, XN3, XP4, XP0, XP1, XP5, XP7, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (0,5) | between (1 measured) | 12.604 | XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (0,6) | between (1 measured) | 13.520 | XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (0,8) | grid | 17.658 | XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,0) | between (1 measured) | 11.772 | XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,1) | between (1 measured) | 11.916 | XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,2) | between (1 measured) | 12.060 | XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,3) | between (1 measured) | 12.349 | XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,4) | between (1 measured) | 12.801 | XN0, XN1, XN5, XN6, XN7, XN2, XN3, XP4, XP0, XP1, XP5, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,5) | between (2 measured) | 13.184 | XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,6) | between (2 measured) | 14.142 | XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,7) | between (1 measured) | 15.719 | XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (1,8) | between (1 measured) | 18.271 | XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,0) | between (1 measured) | 12.457 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,1) | between (1 measured) | 12.618 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,2) | between (1 measured) | 12.776 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,3) | between (1 measured) | 13.094 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,4) | between (1 measured) | 13.575 | XN0, XN1, XN5, XN6, XN7, XN2, XN3, XP4, XP0, XP1, XP5, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,5) | between (2 measured) | 14.012 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,6) | between (2 measured) | 14.923 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,7) | between (1 measured) | 16.492 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (2,8) | between (1 measured) | 19.018 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (3,0) | grid | 14.155 | XN0, XN5, XN6, XN2, XN3, XP0, XP1, XP5, XP8 |
| Q\|RESET_B\|clear\|cell_fall | (3,4) | grid | 15.411 | XN0, XN5, XN7, XN2, XP4, XP0, XP1 |
| Q\|RESET_B\|clear\|cell_fall | (3,5) | between (1 measured) | 15.831 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (3,8) | grid | 20.827 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (4,0) | between | 17.235 | XN11, XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP3 |
| Q\|RESET_B\|clear\|cell_fall | (4,1) | between | 17.566 | XN11, XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (4,2) | between | 17.679 | XN11, XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (4,3) | between | 17.927 | XN11, XN0, XN1, XN2, XN3, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (4,4) | between (7 measured) | 21.858 | XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (4,5) | between (10 measured) | 19.399 | XN10, XN0, XN1, XN4, XN2, XN3, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (4,6) | between (9 measured) | 20.383 | XN10, XN0, XN1, XN4, XN2, XN3, XP12, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (4,7) | between (9 measured) | 21.886 | XN10, XN0, XN1, XN4, XN2, XN3, XP12, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (4,8) | between (1 measured) | 23.001 | XN10, XN0, XN1, XN4, XN2, XN3, XP12, XP4, XP0, XP1, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (5,0) | between | 27.272 | XN11, XN0, XN1, XN2, XN3, XP4, XP0, XP1, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (5,1) | between | 27.524 | XN11, XN0, XN1, XN2, XN3, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (5,2) | between | 27.653 | XN11, XN0, XN1, XN2, XN3, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (5,3) | between | 27.894 | XN11, XN0, XN1, XN2, XN3, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (5,4) | between (7 measured) | 31.603 | XN0, XN1, XN2, XN3, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (5,5) | between (10 measured) | 30.117 | XN10, XN0, XN1, XN4, XN2, XN3, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (5,6) | between (10 measured) | 31.019 | XN10, XN0, XN1, XN4, XN2, XN3, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (5,7) | between (9 measured) | 32.695 | XN10, XN0, XN1, XN4, XN2, XN3, XP12, XP4, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (5,8) | between (1 measured) | 34.220 | XN10, XN0, XN1, XN4, XN2, XN3, XP12, XP4, XP0, XP1, XP2, XP3, XP9, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (6,0) | grid | 50.239 | XN10, XN0, XN1, XN2, XN3, XP11, XP0, XP1, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (6,4) | grid | 51.103 | XN11, XN10, XN0, XN1, XN2, XN3, XP11, XP0, XP1, XP2, XP3, XP10 |
| Q\|RESET_B\|clear\|cell_fall | (6,8) | grid | 56.698 | XN11, XN0, XN1, XN2, XP11, XP0, XP1, XP2, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (0,0) | grid | 0.288 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (0,4) | grid | 1.320 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (0,5) | between (1 measured) | 2.028 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (0,6) | between (1 measured) | 3.221 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (0,7) | between (1 measured) | 5.199 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (0,8) | grid | 8.551 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (1,1) | between (2 measured) | 0.460 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (1,2) | between (2 measured) | 0.598 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (1,3) | between (2 measured) | 0.874 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (1,5) | between (1 measured) | 2.013 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (1,6) | between (1 measured) | 3.213 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (1,7) | between (1 measured) | 5.198 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (2,1) | between (2 measured) | 0.462 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (2,2) | between (2 measured) | 0.600 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (2,3) | between (2 measured) | 0.875 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (2,5) | between (1 measured) | 2.017 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (2,6) | between (1 measured) | 3.201 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (2,7) | between (1 measured) | 5.205 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (3,0) | grid | 0.457 | XN13, XN0, XN5, XN6, XN7, XN2, XN9, XN3, XP12, XP4, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (3,1) | between (2 measured) | 0.580 | XN13, XN0, XN5, XN6, XN7, XN2, XN9, XN3, XP12, XP4, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (3,2) | between (2 measured) | 0.707 | XN12, XN13, XN0, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP12, XP4, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (3,3) | between (2 measured) | 0.969 | XN13, XN0, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP12, XP4, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (3,4) | grid | 1.335 | none |
| Q\|RESET_B\|clear\|fall_transition | (3,5) | between (1 measured) | 2.009 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (3,6) | between (1 measured) | 3.209 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (3,7) | between (1 measured) | 5.195 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (3,8) | grid | 8.529 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (4,1) | between (2 measured) | 0.464 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (4,2) | between (2 measured) | 0.601 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (4,3) | between (2 measured) | 0.874 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (4,4) | between (2 measured) | 1.310 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (4,5) | between (1 measured) | 2.001 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (4,6) | between (1 measured) | 3.199 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (4,7) | between (1 measured) | 5.196 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (5,1) | between (2 measured) | 0.460 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (5,2) | between (2 measured) | 0.597 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (5,3) | between (2 measured) | 0.871 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (5,4) | between (1 measured) | 1.315 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (5,5) | between (1 measured) | 1.999 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (5,6) | between (1 measured) | 3.199 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (5,7) | between (1 measured) | 5.199 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (6,0) | grid | 0.289 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q\|RESET_B\|clear\|fall_transition | (6,4) | grid | 1.320 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP10 |
| Q\|RESET_B\|clear\|fall_transition | (6,8) | grid | 8.538 | XN11, XN10, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (0,0) | grid | 8.167 | XN0, XN1, XN4, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (0,4) | grid | 9.956 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN3, XP4, XP0, XP1, XP5, XP6, XP7, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (0,8) | grid | 13.172 | XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,1) | between (3 measured) | 8.444 | XN13, XN0, XN1, XN4, XN2, XN9, XN3, XN16, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,2) | between (3 measured) | 8.772 | XN13, XN0, XN1, XN4, XN2, XN9, XN3, XN16, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,3) | between (3 measured) | 9.415 | XN13, XN0, XN1, XN4, XN2, XN9, XN3, XN16, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,4) | between (2 measured) | 10.398 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,5) | between (2 measured) | 10.679 | XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,6) | between (2 measured) | 11.294 | XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (1,7) | between (2 measured) | 12.320 | XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,1) | between (3 measured) | 8.660 | XN0, XN1, XN4, XN2, XN9, XN3, XN16, XP4, XP0, XP1, XP5, XP2, XP3, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,2) | between (3 measured) | 9.042 | XN0, XN1, XN4, XN2, XN9, XN3, XN16, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,3) | between (3 measured) | 9.841 | XN0, XN1, XN4, XN2, XN9, XN3, XN16, XP4, XP0, XP1, XP5, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,4) | between (2 measured) | 10.998 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,5) | between (2 measured) | 11.324 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,6) | between (2 measured) | 12.009 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (2,7) | between (2 measured) | 13.150 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,0) | grid | 9.040 | XN11, XN10, XN13, XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,1) | between (1 measured) | 9.552 | XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,2) | between (1 measured) | 10.087 | XN0, XN1, XN4, XN2, XN3, XN16, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,3) | between (1 measured) | 11.140 | XN0, XN1, XN4, XN2, XN3, XN16, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,4) | grid | 12.549 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN3, XP4, XP0, XP1, XP5, XP6, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,5) | between (1 measured) | 12.962 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,6) | between (1 measured) | 13.760 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP3, XP8, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,7) | between (1 measured) | 15.098 | XN0, XN1, XN4, XN5, XN6, XN7, XN2, XN9, XN3, XP4, XP0, XP1, XP5, XP6, XP3, XP8, XP16 |
| Q_N\|RESET_B\|preset\|cell_rise | (3,8) | grid | 17.319 | XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN3, XN16, XP4, XP0, XP1, XP5, XP6, XP3, XP8, XP16 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,1) | between (1 measured) | 15.122 | XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,2) | between (1 measured) | 15.568 | XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,3) | between (1 measured) | 16.527 | XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,4) | between (1 measured) | 17.879 | XN0, XN1, XN4, XN2, XN3, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,5) | between (2 measured) | 19.065 | XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,6) | between (2 measured) | 19.838 | XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,7) | between (2 measured) | 21.106 | XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (4,8) | between (2 measured) | 23.271 | XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (5,1) | between (1 measured) | 26.293 | XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (5,2) | between (1 measured) | 26.629 | XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (5,3) | between (1 measured) | 27.341 | XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (5,4) | between (1 measured) | 28.336 | XN0, XN1, XN4, XN2, XN3, XN16, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (5,5) | between (2 measured) | 29.242 | XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (5,6) | between (2 measured) | 29.923 | XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (5,7) | between (2 measured) | 31.050 | XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (5,8) | between (2 measured) | 32.910 | XN0, XN1, XN4, XN2, XN3, XN16, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,0) | grid | 48.540 | XN11, XN10, XN12, XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,4) | grid | 49.326 | XN11, XN10, XN0, XN1, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,5) | between (1 measured) | 49.626 | XN11, XN10, XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,6) | between (1 measured) | 50.117 | XN11, XN10, XN12, XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,7) | between (1 measured) | 51.048 | XN11, XN10, XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|cell_rise | (6,8) | grid | 52.497 | XN11, XN10, XN0, XN1, XN4, XN2, XN3, XN16, XP11, XP12, XP4, XP0, XP1, XP2, XP3, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (0,0) | grid | 1.023 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP14, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (0,4) | grid | 1.809 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (0,8) | grid | 5.116 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP1, XP5, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (1,1) | between (3 measured) | 1.209 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (1,2) | between (3 measured) | 1.313 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (1,3) | between (3 measured) | 1.519 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (1,5) | between (2 measured) | 2.106 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (1,6) | between (2 measured) | 2.722 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (1,7) | between (2 measured) | 3.441 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (2,1) | between (3 measured) | 1.322 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (2,2) | between (3 measured) | 1.330 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (2,3) | between (3 measured) | 1.529 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (2,5) | between (2 measured) | 2.100 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (2,6) | between (2 measured) | 2.592 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (2,7) | between (2 measured) | 3.413 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,0) | grid | 1.367 | XN0, XN1, XN5, XN7, XN8, XN2, XN9, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,1) | between (3 measured) | 1.433 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,2) | between (3 measured) | 1.496 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XP12, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,3) | between (3 measured) | 1.692 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,4) | grid | 1.907 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,5) | between (2 measured) | 2.298 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,6) | between (2 measured) | 2.751 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,7) | between (2 measured) | 3.608 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN15, XP11, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (3,8) | grid | 4.859 | XN11, XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP4, XP0, XP1, XP5, XP6, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,0) | between (2 measured) | 1.260 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,1) | between (4 measured) | 1.338 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,2) | between (4 measured) | 1.417 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,3) | between (4 measured) | 1.618 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,4) | between (2 measured) | 1.868 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,5) | between (3 measured) | 2.148 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,6) | between (3 measured) | 2.651 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,7) | between (3 measured) | 3.482 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (4,8) | between (1 measured) | 4.773 | XN11, XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (5,0) | between (1 measured) | 1.254 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (5,1) | between (4 measured) | 1.320 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (5,2) | between (4 measured) | 1.392 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (5,3) | between (4 measured) | 1.569 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (5,4) | between (1 measured) | 1.846 | XN12, XN13, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (5,5) | between (3 measured) | 2.067 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (5,6) | between (3 measured) | 2.664 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (5,7) | between (3 measured) | 3.535 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (5,8) | between (1 measured) | 4.799 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,0) | grid | 1.406 | XN12, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN15, XP11, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,1) | between (1 measured) | 1.447 | XN12, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,2) | between (2 measured) | 1.503 | XN12, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,3) | between (2 measured) | 1.603 | XN12, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,4) | grid | 1.892 | XN12, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,5) | between (1 measured) | 2.041 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,6) | between (1 measured) | 2.576 | XN12, XN13, XN14, XN0, XN1, XN4, XN5, XN6, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,7) | between (1 measured) | 3.614 | XN12, XN13, XN0, XN1, XN4, XN5, XN7, XN8, XN2, XN9, XN3, XN16, XN15, XP11, XP12, XP13, XP4, XP0, XP1, XP5, XP6, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
| Q_N\|RESET_B\|preset\|rise_transition | (6,8) | grid | 5.686 | XN13, XN0, XN1, XN5, XN7, XN2, XN9, XN16, XN15, XP12, XP13, XP4, XP0, XP1, XP5, XP7, XP2, XP3, XP8, XP9, XP16, XP10, XP15 |
