# Sensitivities of sg13g2_dllrq_1

This report shows how far each arc of the cell moves when the threshold of one transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with that threshold shifted by minus and by plus the stage's step of its sigma and every other transistor at zero, and measured every arc at every point of its slope grid; the table below is the middle of each table. The slope is the central difference, the change between the two runs over twice the shift. You read slope times sigma in ps, signed by the transistor's direction, and the linear sum and root-sum-square of its size over all transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes the positive direction.

Made by `bin/epcorner sensitivities --scope full` at commit 049fdee.

| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |
|---|---|---|---|---|
| `Q\|RESET_B\|clear\|cell_fall` | 0.264249 | XN9 +3.427, XP8 +2.581, XN8 -0.436, XN7 -0.193, XN6 -0.145 | 6.926 | 4.320 |
| `Q\|RESET_B\|clear\|fall_transition` | 0.128845 | XN9 +3.015, XN6 +0.242, XN5 +0.063, XP7 +0.017, XP5 +0.013 | 3.389 | 3.025 |

## Rise and fall pulled apart

No transistor moves a rise table and its fall table in opposite directions.

## Noise of the slopes

The noise transistors of the cell (spec/cells.tcl) were run again at 0.2 of the maximum step. The noise is the root mean square of the difference of their slope times sigma between the two steps, over the tables of one table word at one position of the slope grid (0, 1 and 2 for the first point, the middle and the last of each axis). A slope within 3 times that noise is taken for noise: it takes the positive direction in a corner vector and counts as zero in the linear prediction. The spec's limit on the noise is 0.1 ps.

| table | position | slopes compared | noise (ps) | floor (ps) | within the limit |
|---|---|---|---|---|---|
| cell_fall | 0.0 | 3 | 0.0008 | 0.0024 | yes |
| cell_fall | 0.1 | 3 | 0.0004 | 0.0013 | yes |
| cell_fall | 0.2 | 3 | 0.0033 | 0.0099 | yes |
| cell_fall | 1.0 | 3 | 0.0012 | 0.0035 | yes |
| cell_fall | 1.1 | 3 | 0.0034 | 0.0102 | yes |
| cell_fall | 1.2 | 3 | 0.0011 | 0.0032 | yes |
| cell_fall | 2.0 | 3 | 0.0036 | 0.0107 | yes |
| cell_fall | 2.1 | 3 | 0.0012 | 0.0036 | yes |
| cell_fall | 2.2 | 3 | 0.0065 | 0.0194 | yes |
| fall_transition | 0.0 | 3 | 0.0029 | 0.0086 | yes |
| fall_transition | 0.1 | 3 | 0.0026 | 0.0078 | yes |
| fall_transition | 0.2 | 3 | 0.0351 | 0.1054 | yes |
| fall_transition | 1.0 | 3 | 0.0065 | 0.0196 | yes |
| fall_transition | 1.1 | 3 | 0.0075 | 0.0224 | yes |
| fall_transition | 1.2 | 3 | 0.0625 | 0.1874 | yes |
| fall_transition | 2.0 | 3 | 0.0571 | 0.1713 | yes |
| fall_transition | 2.1 | 3 | 0.0778 | 0.2334 | yes |
| fall_transition | 2.2 | 3 | 0.0234 | 0.0703 | yes |

## Slopes on the grid

Every table has slopes at the nine points of its slope grid, and at the points between them where a slope changed sign or fell into the noise between two neighbours outside it. The linear sum leaves out the slopes inside the floor, which the last column names.

| arc | point | source | linear sum (ps) | slopes inside the floor |
|---|---|---|---|---|
| Q\|RESET_B\|clear\|cell_fall | (0,0) | grid | 1.460 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (0,4) | grid | 4.158 | XN3, XN4, XN2, XN0, XN1, XP3, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (0,5) | between | 5.639 | XN5, XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (0,6) | between | 8.229 | XN5, XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (0,7) | between | 12.546 | XN5, XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (0,8) | grid | 19.793 | XN3, XN4, XN6, XN2, XN0, XN1, XP3, XP0, XP7, XP2, XP1 |
| Q\|RESET_B\|clear\|cell_fall | (1,0) | between (1 measured) | 2.116 | XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (1,1) | between (2 measured) | 2.497 | XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (1,2) | between (2 measured) | 2.878 | XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (1,3) | between (2 measured) | 3.640 | XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (1,4) | between (1 measured) | 4.714 | XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (1,5) | between | 6.213 | XN5, XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (1,6) | between | 8.843 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1 |
| Q\|RESET_B\|clear\|cell_fall | (1,7) | between | 13.134 | XN5, XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1 |
| Q\|RESET_B\|clear\|cell_fall | (1,8) | between (3 measured) | 20.368 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1 |
| Q\|RESET_B\|clear\|cell_fall | (2,0) | between (1 measured) | 2.889 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (2,1) | between (2 measured) | 3.255 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (2,2) | between (2 measured) | 3.618 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (2,3) | between (2 measured) | 4.349 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (2,4) | between (1 measured) | 5.387 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (2,5) | between | 6.890 | XN5, XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (2,6) | between | 9.515 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (2,7) | between | 13.816 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (2,8) | between (3 measured) | 21.051 | XN3, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (3,0) | grid | 4.636 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (3,1) | between (1 measured) | 4.963 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (3,2) | between (1 measured) | 5.293 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (3,3) | between (1 measured) | 5.955 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (3,4) | grid | 6.895 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (3,5) | between | 8.415 | XN5, XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (3,6) | between | 11.015 | XN5, XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (3,7) | between | 15.389 | XN3, XN2, XN0, XN1, XP3, XP0, XP4, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (3,8) | grid | 22.689 | XN3, XN2, XP0 |
| Q\|RESET_B\|clear\|cell_fall | (4,0) | between (1 measured) | 8.960 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (4,1) | between | 9.511 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (4,2) | between | 9.869 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (4,3) | between | 10.305 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (4,4) | between | 10.709 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (4,5) | between | 12.217 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (4,6) | between | 14.903 | XN3, XN4, XN2, XN0, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (4,7) | between | 19.213 | XN5, XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (4,8) | between | 26.536 | XN5, XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (5,1) | between | 18.110 | XN3, XN2, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (5,2) | between | 18.418 | XN3, XN2, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (5,3) | between | 18.102 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (5,4) | between | 18.423 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1 |
| Q\|RESET_B\|clear\|cell_fall | (5,5) | between | 20.091 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1 |
| Q\|RESET_B\|clear\|cell_fall | (5,6) | between | 22.726 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (5,7) | between | 27.172 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1 |
| Q\|RESET_B\|clear\|cell_fall | (5,8) | between | 34.489 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (6,0) | grid | 35.004 | XN5, XN3, XN2, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (6,1) | between (2 measured) | 35.005 | XN3, XN2, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (6,2) | between (2 measured) | 34.966 | XN3, XN2, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (6,3) | between (2 measured) | 34.450 | XN3, XN2, XN1, XP3, XP0, XP4, XP2, XP1 |
| Q\|RESET_B\|clear\|cell_fall | (6,4) | grid | 35.054 | XN3, XN4, XN2, XN0, XP3, XP0, XP4, XP2, XP1 |
| Q\|RESET_B\|clear\|cell_fall | (6,5) | between | 36.106 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1 |
| Q\|RESET_B\|clear\|cell_fall | (6,6) | between | 38.068 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1 |
| Q\|RESET_B\|clear\|cell_fall | (6,7) | between | 42.599 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|cell_fall | (6,8) | grid | 50.303 | XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (0,0) | grid | 0.392 | XN5, XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (0,1) | between (1 measured) | 0.815 | XN5, XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (0,2) | between (1 measured) | 1.272 | XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (0,3) | between (1 measured) | 2.137 | XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP5, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (0,4) | grid | 3.474 | XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP9, XP4, XP2, XP1 |
| Q\|RESET_B\|clear\|fall_transition | (0,8) | grid | 23.781 | XN5, XN3, XN8, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (1,1) | between (1 measured) | 0.759 | XN5, XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (1,2) | between (1 measured) | 1.195 | XN5, XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (1,3) | between (1 measured) | 2.074 | XN3, XN8, XN4, XN7, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (2,1) | between (1 measured) | 0.735 | XN5, XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (2,2) | between (1 measured) | 1.152 | XN5, XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (2,3) | between (1 measured) | 2.070 | XN3, XN8, XN4, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (3,0) | grid | 0.316 | XN5, XN4, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (3,1) | between (1 measured) | 0.711 | XN5, XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (3,2) | between (1 measured) | 1.097 | XN5, XN3, XN4, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (3,3) | between (1 measured) | 2.067 | XN3, XN4, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (3,4) | grid | 3.320 | XN3, XN8, XN4, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (3,8) | grid | 23.751 | XN5, XN3, XN8, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (4,0) | between (2 measured) | 0.178 | XN5, XN3, XN9, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (4,1) | between (1 measured) | 0.424 | XN5, XN3, XN8, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (4,2) | between (1 measured) | 0.846 | XN5, XN3, XN8, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (4,3) | between (1 measured) | 2.103 | XN5, XN3, XN8, XN4, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (4,5) | between (1 measured) | 4.932 | XN5, XN3, XN8, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (4,6) | between (1 measured) | 8.392 | XN5, XN3, XN8, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (4,7) | between (1 measured) | 14.159 | XN5, XN3, XN8, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (5,0) | between (1 measured) | 0.593 | XN5, XN3, XN9, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (5,1) | between (1 measured) | 1.024 | XN5, XN3, XN4, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (5,2) | between (1 measured) | 1.365 | XN5, XN3, XN4, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (5,3) | between (1 measured) | 2.818 | XN5, XN3, XN4, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (5,5) | between (1 measured) | 4.668 | XN5, XN3, XN8, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (5,6) | between (1 measured) | 8.184 | XN5, XN3, XN8, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (5,7) | between (1 measured) | 14.044 | XN5, XN3, XN8, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (6,0) | grid | 1.451 | XN5, XN3, XN9, XN4, XN6, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (6,4) | grid | 2.291 | XN5, XN3, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (6,5) | between (1 measured) | 4.140 | XN5, XN3, XN8, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (6,6) | between (1 measured) | 8.067 | XN5, XN3, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (6,7) | between (1 measured) | 14.121 | XN5, XN3, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP8, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
| Q\|RESET_B\|clear\|fall_transition | (6,8) | grid | 24.195 | XN5, XN3, XN4, XN6, XN7, XN2, XN0, XN1, XP3, XP0, XP5, XP7, XP9, XP4, XP2, XP1, XP6 |
