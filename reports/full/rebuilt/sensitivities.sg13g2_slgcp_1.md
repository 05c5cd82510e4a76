# Sensitivities of sg13g2_slgcp_1

This report shows how far each arc of the cell moves when the threshold of one transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with that threshold shifted by minus and by plus the stage's step of its sigma and every other transistor at zero, and measured every arc at every point of its slope grid; the table below is the middle of each table. The slope is the central difference, the change between the two runs over twice the shift. You read slope times sigma in ps, signed by the transistor's direction, and the linear sum and root-sum-square of its size over all transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes the positive direction.

Made by `bin/epcorner sensitivities --scope full` at commit 049fdee.

| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |
|---|---|---|---|---|
| `GCLK\|CLK\|combinational\|cell_rise` | 0.27212 | XN9 +6.083, XP10 +1.610, XN8 +0.470, XP9 -0.102, XN10 -0.064 | 8.350 | 6.311 |
| `GCLK\|CLK\|combinational\|rise_transition` | 0.167559 | XP10 +1.698, XN8 +0.051, XP0 +0.047, XN10 -0.032, XN0 +0.026 | 1.909 | 1.700 |
| `GCLK\|CLK\|combinational\|cell_fall` | 0.252538 | XN10 +3.219, XP9 +2.801, XN9 -0.504, XN8 -0.254, XP10 -0.046 | 6.838 | 4.304 |
| `GCLK\|CLK\|combinational\|fall_transition` | 0.12706 | XN10 +3.197, XN9 +0.026, XP9 -0.024, XN6 +0.013, XP0 +0.004 | 3.286 | 3.197 |

## Rise and fall pulled apart

These transistors move the rise table of a pair one way and its fall table the other way. Where both sizes are within a few hundredths of a ps for a delay or a tenth of a ps for a constraint, the two runs differ by little more than the simulation's own step and the search's resolution.

| pair | transistor | rise slope times sigma (ps) | fall slope times sigma (ps) |
|---|---|---|---|
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XN1 | -0.000 | +0.002 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XN10 | -0.064 | +3.219 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XN4 | +0.000 | -0.000 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XN6 | +0.000 | -0.000 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XN8 | +0.470 | -0.254 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XN9 | +6.083 | -0.504 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XP0 | -0.002 | +0.001 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XP10 | +1.610 | -0.046 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XP6 | -0.000 | +0.000 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XP9 | -0.102 | +2.801 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XN0 | +0.026 | -0.003 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XN10 | -0.032 | +3.197 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XN4 | -0.016 | +0.003 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XN6 | -0.010 | +0.013 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XP4 | -0.000 | +0.000 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XP5 | +0.000 | -0.000 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XP9 | +0.009 | -0.024 |

## Noise of the slopes

The noise transistors of the cell (spec/cells.tcl) were run again at 0.2 of the maximum step. The noise is the root mean square of the difference of their slope times sigma between the two steps, over the tables of one table word at one position of the slope grid (0, 1 and 2 for the first point, the middle and the last of each axis). A slope within 3 times that noise is taken for noise: it takes the positive direction in a corner vector and counts as zero in the linear prediction. The spec's limit on the noise is 0.1 ps.

| table | position | slopes compared | noise (ps) | floor (ps) | within the limit |
|---|---|---|---|---|---|
| cell_fall | 0.0 | 3 | 0.0015 | 0.0044 | yes |
| cell_fall | 0.1 | 3 | 0.0048 | 0.0144 | yes |
| cell_fall | 0.2 | 3 | 0.0103 | 0.0309 | yes |
| cell_fall | 1.0 | 3 | 0.0026 | 0.0079 | yes |
| cell_fall | 1.1 | 3 | 0.0045 | 0.0135 | yes |
| cell_fall | 1.2 | 3 | 0.0049 | 0.0147 | yes |
| cell_fall | 2.0 | 3 | 0.0100 | 0.0301 | yes |
| cell_fall | 2.1 | 3 | 0.0033 | 0.0100 | yes |
| cell_fall | 2.2 | 3 | 0.0029 | 0.0087 | yes |
| cell_rise | 0.0 | 3 | 0.0013 | 0.0039 | yes |
| cell_rise | 0.1 | 3 | 0.0037 | 0.0110 | yes |
| cell_rise | 0.2 | 3 | 0.0059 | 0.0177 | yes |
| cell_rise | 1.0 | 3 | 0.0031 | 0.0093 | yes |
| cell_rise | 1.1 | 3 | 0.0066 | 0.0199 | yes |
| cell_rise | 1.2 | 3 | 0.0022 | 0.0067 | yes |
| cell_rise | 2.0 | 3 | 0.0028 | 0.0085 | yes |
| cell_rise | 2.1 | 3 | 0.0020 | 0.0061 | yes |
| cell_rise | 2.2 | 3 | 0.0043 | 0.0130 | yes |
| fall_transition | 0.0 | 3 | 0.0068 | 0.0205 | yes |
| fall_transition | 0.1 | 3 | 0.0071 | 0.0213 | yes |
| fall_transition | 0.2 | 3 | 0.0105 | 0.0315 | yes |
| fall_transition | 1.0 | 3 | 0.0306 | 0.0917 | yes |
| fall_transition | 1.1 | 3 | 0.0039 | 0.0116 | yes |
| fall_transition | 1.2 | 3 | 0.0143 | 0.0430 | yes |
| fall_transition | 2.0 | 3 | 0.0522 | 0.1566 | yes |
| fall_transition | 2.1 | 3 | 0.0067 | 0.0201 | yes |
| fall_transition | 2.2 | 3 | 0.0433 | 0.1300 | yes |
| rise_transition | 0.0 | 3 | 0.0061 | 0.0183 | yes |
| rise_transition | 0.1 | 3 | 0.0108 | 0.0325 | yes |
| rise_transition | 0.2 | 3 | 0.0175 | 0.0525 | yes |
| rise_transition | 1.0 | 3 | 0.0027 | 0.0080 | yes |
| rise_transition | 1.1 | 3 | 0.0258 | 0.0773 | yes |
| rise_transition | 1.2 | 3 | 0.0119 | 0.0357 | yes |
| rise_transition | 2.0 | 3 | 0.0166 | 0.0498 | yes |
| rise_transition | 2.1 | 3 | 0.0063 | 0.0190 | yes |
| rise_transition | 2.2 | 3 | 0.0270 | 0.0810 | yes |

## Slopes on the grid

Every table has slopes at the nine points of its slope grid, and at the points between them where a slope changed sign or fell into the noise between two neighbours outside it. The linear sum leaves out the slopes inside the floor, which the last column names.

| arc | point | source | linear sum (ps) | slopes inside the floor |
|---|---|---|---|---|
| GCLK\|CLK\|combinational\|cell_rise | (0,0) | grid | 1.996 | XP4, XP2, XP7, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (0,4) | grid | 3.448 | XP4, XP1, XP8, XP2, XP7, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (0,8) | grid | 12.026 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (1,0) | between (1 measured) | 3.280 | XP4, XP1, XP8, XP2, XP7, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (1,1) | between (1 measured) | 3.440 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (1,2) | between (1 measured) | 3.644 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (1,3) | between (1 measured) | 4.053 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (2,0) | between (1 measured) | 4.534 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (2,1) | between (1 measured) | 4.725 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (2,2) | between (1 measured) | 4.897 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (2,3) | between (1 measured) | 5.283 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (3,0) | grid | 7.210 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (3,4) | grid | 8.329 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (3,8) | grid | 16.990 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (4,1) | between (1 measured) | 12.530 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (4,2) | between (1 measured) | 12.672 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (4,3) | between (1 measured) | 12.958 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (4,5) | between (1 measured) | 14.203 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (4,6) | between (1 measured) | 15.656 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (4,7) | between (1 measured) | 17.989 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (4,8) | between (1 measured) | 21.933 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (5,1) | between (1 measured) | 22.875 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (5,2) | between (1 measured) | 22.966 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (5,3) | between (1 measured) | 23.146 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (5,5) | between (1 measured) | 24.231 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (5,6) | between (1 measured) | 25.656 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (5,7) | between (1 measured) | 27.951 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (5,8) | between (1 measured) | 31.826 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (6,0) | grid | 43.609 | XP4, XP1, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (6,1) | between (1 measured) | 43.602 | XP4, XP1, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (6,2) | between (1 measured) | 43.612 | XP4, XP1, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (6,3) | between (1 measured) | 43.579 | XP4, XP1, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (6,4) | grid | 43.543 | XP4, XP1, XP2, XP7, XP5, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (6,5) | between (1 measured) | 44.338 | XP4, XP1, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (6,6) | between (1 measured) | 45.695 | XP4, XP1, XP2, XP7, XP5, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (6,7) | between (1 measured) | 47.963 | XP4, XP1, XP2, XP7, XP5, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_rise | (6,8) | grid | 51.670 | XP4, XP1, XP2, XP7, XP5, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (0,0) | grid | 0.379 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (0,4) | grid | 1.738 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (0,8) | grid | 12.805 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (1,0) | between (2 measured) | 0.245 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (1,1) | between (2 measured) | 0.422 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (1,2) | between (2 measured) | 0.651 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (1,3) | between (2 measured) | 1.143 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (2,0) | between (2 measured) | 0.165 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (2,1) | between (2 measured) | 0.382 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (2,2) | between (2 measured) | 0.548 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (2,3) | between (2 measured) | 1.037 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (3,0) | grid | 0.129 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN3, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (3,4) | grid | 1.698 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (3,8) | grid | 13.050 | XP4, XP8, XP2, XP7, XP5, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (4,0) | between (2 measured) | 0.206 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (4,1) | between (2 measured) | 0.396 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (4,2) | between (2 measured) | 0.604 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (4,3) | between (2 measured) | 0.976 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (4,5) | between (4 measured) | 2.736 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (4,6) | between (4 measured) | 4.816 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (4,7) | between (4 measured) | 7.759 | XP4, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (4,8) | between (1 measured) | 12.788 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (5,0) | between (2 measured) | 0.793 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (5,1) | between (2 measured) | 1.166 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (5,2) | between (2 measured) | 1.156 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (5,3) | between (2 measured) | 1.079 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (5,5) | between (4 measured) | 2.868 | XP4, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (5,6) | between (4 measured) | 4.891 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (5,7) | between (4 measured) | 7.677 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (5,8) | between (1 measured) | 12.765 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (6,0) | grid | 1.469 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (6,4) | grid | 1.686 | XP4, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN1, XN3, XN0 |
| GCLK\|CLK\|combinational\|rise_transition | (6,5) | between (2 measured) | 3.197 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (6,6) | between (2 measured) | 5.017 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (6,7) | between (2 measured) | 8.103 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|rise_transition | (6,8) | grid | 13.015 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (0,0) | grid | 1.381 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (0,4) | grid | 3.771 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (0,8) | grid | 19.692 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (1,0) | between (1 measured) | 2.060 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (1,1) | between (1 measured) | 2.404 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (1,2) | between (1 measured) | 2.747 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (1,3) | between (1 measured) | 3.433 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (1,4) | between (1 measured) | 4.390 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (1,5) | between (1 measured) | 5.965 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (1,6) | between (1 measured) | 8.602 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (1,7) | between (1 measured) | 12.997 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (2,0) | between (1 measured) | 2.873 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (2,1) | between (1 measured) | 3.202 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (2,2) | between (1 measured) | 3.534 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (2,3) | between (1 measured) | 4.200 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (2,4) | between (1 measured) | 5.136 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (2,5) | between (1 measured) | 6.708 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (2,6) | between (1 measured) | 9.354 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (2,7) | between (1 measured) | 13.732 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (3,0) | grid | 4.716 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (3,4) | grid | 6.823 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (3,8) | grid | 22.731 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (6,0) | grid | 35.638 | XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (6,4) | grid | 36.555 | XP4, XP1, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|cell_fall | (6,8) | grid | 52.887 | XP4, XP1, XP2, XP7, XP5, XP6, XP3, XN5, XN2, XN4, XN7, XN3, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (0,0) | grid | 0.311 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (0,4) | grid | 3.311 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (0,8) | grid | 23.837 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (1,1) | between (1 measured) | 0.601 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (1,2) | between (1 measured) | 1.060 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (1,3) | between (1 measured) | 1.979 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (1,4) | between (1 measured) | 3.289 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (1,5) | between (1 measured) | 5.292 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (1,6) | between (1 measured) | 8.698 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (1,7) | between (1 measured) | 14.374 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (2,1) | between (1 measured) | 0.555 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (2,2) | between (1 measured) | 1.019 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (2,3) | between (1 measured) | 1.946 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (2,4) | between (1 measured) | 3.238 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (2,5) | between (1 measured) | 5.273 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (2,6) | between (1 measured) | 8.682 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (2,7) | between (1 measured) | 14.364 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (3,0) | grid | 0.000 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (3,4) | grid | 3.260 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN1, XN3, XN0 |
| GCLK\|CLK\|combinational\|fall_transition | (3,8) | grid | 23.830 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (4,1) | between (2 measured) | 0.354 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (4,2) | between (2 measured) | 0.658 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (4,3) | between (2 measured) | 1.707 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (4,4) | between (1 measured) | 3.156 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (4,5) | between (2 measured) | 5.114 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (4,6) | between (2 measured) | 8.555 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (4,7) | between (2 measured) | 14.289 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (5,1) | between (2 measured) | 0.551 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (5,2) | between (2 measured) | 0.862 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (5,3) | between (2 measured) | 1.722 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (5,4) | between (1 measured) | 2.993 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (5,5) | between (2 measured) | 4.870 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (5,6) | between (2 measured) | 8.361 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (5,7) | between (2 measured) | 14.178 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (6,0) | grid | 1.723 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (6,1) | between (1 measured) | 1.486 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (6,2) | between (1 measured) | 0.996 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN10, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (6,3) | between (1 measured) | 1.509 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (6,4) | grid | 2.761 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN1, XN3, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (6,5) | between (2 measured) | 4.381 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP9, XP6, XP3, XN5, XN9, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (6,6) | between (2 measured) | 8.485 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (6,7) | between (2 measured) | 14.516 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
| GCLK\|CLK\|combinational\|fall_transition | (6,8) | grid | 24.235 | XP10, XP4, XP1, XP8, XP2, XP7, XP5, XP0, XP6, XP3, XN5, XN2, XN4, XN7, XN8, XN1, XN3, XN0, XN6 |
