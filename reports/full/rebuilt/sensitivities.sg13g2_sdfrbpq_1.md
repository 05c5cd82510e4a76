# Sensitivities of sg13g2_sdfrbpq_1

This report shows how far each arc of the cell moves when the threshold of one transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with that threshold shifted by minus and by plus the stage's step of its sigma and every other transistor at zero, and measured every arc at every point of its slope grid; the table below is the middle of each table. The slope is the central difference, the change between the two runs over twice the shift. You read slope times sigma in ps, signed by the transistor's direction, and the linear sum and root-sum-square of its size over all transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes the positive direction.

Made by `bin/epcorner sensitivities --scope full` at commit 049fdee.

| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |
|---|---|---|---|---|
| `Q\|CLK\|rising_edge\|cell_rise` | 0.379544 | XN8 +5.302, XN18 +2.660, XP20 +1.641, XN19 +0.986, XP15 +0.642 | 12.054 | 6.274 |
| `Q\|CLK\|rising_edge\|rise_transition` | 0.169491 | XP20 +1.686, XN19 +0.154, XN18 +0.135, XP15 -0.039, XP8 +0.029 | 2.167 | 1.700 |
| `Q\|CLK\|rising_edge\|cell_fall` | 0.365742 | XN8 +5.274, XN20 +3.272, XP18 +1.668, XN15 +0.570, XP9 +0.420 | 12.207 | 6.476 |
| `Q\|CLK\|rising_edge\|fall_transition` | 0.129738 | XN20 +3.231, XP18 +0.144, XN16 -0.012, XN4 +0.012, XN13 -0.010 | 3.488 | 3.234 |
| `Q\|RESET_B\|clear\|cell_fall` | 0.327571 | XP19 +4.151, XN20 +3.499, XN19 -0.308, XN18 -0.255, XP18 +0.061 | 8.451 | 5.444 |
| `Q\|RESET_B\|clear\|fall_transition` | 0.130925 | XN20 +2.801, XN17 +0.467, XN16 +0.113, XP18 +0.075, XN18 -0.024 | 3.594 | 2.844 |

## Rise and fall pulled apart

These transistors move the rise table of a pair one way and its fall table the other way. Where both sizes are within a few hundredths of a ps for a delay or a tenth of a ps for a constraint, the two runs differ by little more than the simulation's own step and the search's resolution.

| pair | transistor | rise slope times sigma (ps) | fall slope times sigma (ps) |
|---|---|---|---|
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN14 | -0.000 | +0.217 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN18 | +2.660 | -0.029 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN2 | -0.000 | +0.001 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN20 | -0.068 | +3.272 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN5 | +0.000 | -0.001 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP11 | -0.001 | +0.001 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP12 | +0.001 | -0.022 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP14 | +0.115 | -0.001 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP18 | -0.007 | +1.668 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP2 | -0.001 | +0.000 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP20 | +1.641 | -0.048 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP9 | -0.138 | +0.420 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN10 | +0.004 | -0.010 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN13 | +0.003 | -0.010 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN15 | +0.001 | -0.000 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN16 | +0.004 | -0.012 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN18 | +0.135 | -0.007 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN19 | +0.154 | -0.009 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN4 | -0.001 | +0.012 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN7 | +0.004 | -0.000 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN8 | +0.024 | -0.005 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN9 | +0.007 | -0.006 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP12 | +0.002 | -0.000 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP15 | -0.039 | +0.002 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP16 | -0.003 | +0.005 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP17 | -0.001 | +0.006 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP18 | -0.001 | +0.144 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP19 | +0.002 | -0.000 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP20 | +1.686 | -0.000 |

## Noise of the slopes

The noise transistors of the cell (spec/cells.tcl) were run again at 0.2 of the maximum step. The noise is the root mean square of the difference of their slope times sigma between the two steps, over the tables of one table word at one position of the slope grid (0, 1 and 2 for the first point, the middle and the last of each axis). A slope within 3 times that noise is taken for noise: it takes the positive direction in a corner vector and counts as zero in the linear prediction. The spec's limit on the noise is 0.1 ps.

| table | position | slopes compared | noise (ps) | floor (ps) | within the limit |
|---|---|---|---|---|---|
| cell_fall | 0.0 | 6 | 0.0027 | 0.0082 | yes |
| cell_fall | 0.1 | 6 | 0.0038 | 0.0115 | yes |
| cell_fall | 0.2 | 6 | 0.0092 | 0.0276 | yes |
| cell_fall | 1.0 | 6 | 0.0027 | 0.0081 | yes |
| cell_fall | 1.1 | 6 | 0.0007 | 0.0022 | yes |
| cell_fall | 1.2 | 6 | 0.0078 | 0.0234 | yes |
| cell_fall | 2.0 | 6 | 0.0099 | 0.0296 | yes |
| cell_fall | 2.1 | 6 | 0.0040 | 0.0121 | yes |
| cell_fall | 2.2 | 6 | 0.0118 | 0.0354 | yes |
| cell_rise | 0.0 | 3 | 0.0019 | 0.0058 | yes |
| cell_rise | 0.1 | 3 | 0.0035 | 0.0106 | yes |
| cell_rise | 0.2 | 3 | 0.0043 | 0.0130 | yes |
| cell_rise | 1.0 | 3 | 0.0022 | 0.0065 | yes |
| cell_rise | 1.1 | 3 | 0.0061 | 0.0183 | yes |
| cell_rise | 1.2 | 3 | 0.0061 | 0.0184 | yes |
| cell_rise | 2.0 | 3 | 0.0039 | 0.0117 | yes |
| cell_rise | 2.1 | 3 | 0.0079 | 0.0236 | yes |
| cell_rise | 2.2 | 3 | 0.0032 | 0.0097 | yes |
| fall_transition | 0.0 | 6 | 0.0077 | 0.0231 | yes |
| fall_transition | 0.1 | 6 | 0.0060 | 0.0180 | yes |
| fall_transition | 0.2 | 6 | 0.0185 | 0.0555 | yes |
| fall_transition | 1.0 | 6 | 0.0160 | 0.0480 | yes |
| fall_transition | 1.1 | 6 | 0.0073 | 0.0218 | yes |
| fall_transition | 1.2 | 6 | 0.0418 | 0.1254 | yes |
| fall_transition | 2.0 | 6 | 0.0357 | 0.1072 | yes |
| fall_transition | 2.1 | 6 | 0.0060 | 0.0181 | yes |
| fall_transition | 2.2 | 6 | 0.0379 | 0.1138 | yes |
| rise_transition | 0.0 | 3 | 0.0111 | 0.0332 | yes |
| rise_transition | 0.1 | 3 | 0.0297 | 0.0890 | yes |
| rise_transition | 0.2 | 3 | 0.0293 | 0.0880 | yes |
| rise_transition | 1.0 | 3 | 0.0090 | 0.0270 | yes |
| rise_transition | 1.1 | 3 | 0.0242 | 0.0727 | yes |
| rise_transition | 1.2 | 3 | 0.0465 | 0.1396 | yes |
| rise_transition | 2.0 | 3 | 0.0316 | 0.0948 | yes |
| rise_transition | 2.1 | 3 | 0.0485 | 0.1455 | yes |
| rise_transition | 2.2 | 3 | 0.0324 | 0.0973 | yes |

## Slopes on the grid

Every table has slopes at the nine points of its slope grid, and at the points between them where a slope changed sign or fell into the noise between two neighbours outside it. The linear sum leaves out the slopes inside the floor, which the last column names.

| arc | point | source | linear sum (ps) | slopes inside the floor |
|---|---|---|---|---|
| Q\|CLK\|rising_edge\|cell_rise | (0,0) | grid | 5.413 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP13, XP8, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (0,4) | grid | 7.051 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP10, XP7, XP11, XP13, XP8, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (0,8) | grid | 15.590 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (1,0) | between (1 measured) | 6.644 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (1,1) | between (1 measured) | 6.868 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (1,2) | between (1 measured) | 7.106 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (1,3) | between (1 measured) | 7.587 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (1,4) | between (1 measured) | 8.248 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (1,5) | between (1 measured) | 9.071 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (1,6) | between (1 measured) | 10.492 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (1,7) | between (1 measured) | 12.860 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (1,8) | between (1 measured) | 16.806 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (2,0) | between (1 measured) | 7.854 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (2,1) | between (1 measured) | 8.091 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (2,2) | between (1 measured) | 8.328 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (2,3) | between (1 measured) | 8.802 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (2,4) | between (1 measured) | 9.463 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (2,5) | between (1 measured) | 10.312 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (2,6) | between (1 measured) | 11.734 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (2,7) | between (1 measured) | 14.104 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (2,8) | between (1 measured) | 18.054 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (3,0) | grid | 10.415 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (3,4) | grid | 12.007 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (3,8) | grid | 20.610 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (4,0) | between (1 measured) | 15.446 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (4,1) | between (1 measured) | 15.687 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (4,2) | between (1 measured) | 15.914 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (4,3) | between (1 measured) | 16.392 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (4,4) | between (1 measured) | 17.051 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (4,5) | between (1 measured) | 17.898 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (4,6) | between (1 measured) | 19.324 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (4,7) | between (1 measured) | 21.710 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (4,8) | between (1 measured) | 25.657 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (5,0) | between (1 measured) | 25.531 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (5,1) | between (1 measured) | 25.721 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (5,2) | between (1 measured) | 25.958 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (5,3) | between (1 measured) | 26.431 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (5,4) | between (1 measured) | 27.092 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (5,5) | between (1 measured) | 27.942 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (5,6) | between (1 measured) | 29.366 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (5,7) | between (1 measured) | 31.740 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (5,8) | between (1 measured) | 35.721 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (6,0) | grid | 45.978 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP10, XP6, XP7, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (6,1) | between (1 measured) | 46.187 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP10, XP6, XP7, XP11, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (6,2) | between (1 measured) | 46.429 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP10, XP6, XP7, XP11, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (6,4) | grid | 47.570 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN14, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP10, XP6, XP7, XP11, XP13, XP5 |
| Q\|CLK\|rising_edge\|cell_rise | (6,8) | grid | 56.342 | XN3, XN1, XN0, XN4, XN2, XN6, XN15, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP13 |
| Q\|CLK\|rising_edge\|rise_transition | (0,0) | grid | 0.742 | XN3, XN1, XN0, XN4, XN2, XN16, XN20, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|rise_transition | (0,4) | grid | 1.803 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN20, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|rise_transition | (0,8) | grid | 12.848 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN20, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|rise_transition | (3,0) | grid | 0.797 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|rise_transition | (3,4) | grid | 1.976 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN20, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|rise_transition | (3,8) | grid | 12.878 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN20, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|rise_transition | (6,0) | grid | 0.577 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN20, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|rise_transition | (6,4) | grid | 1.651 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN20, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|rise_transition | (6,8) | grid | 12.958 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN19, XN20, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|cell_fall | (0,0) | grid | 4.985 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN12, XN13, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP11, XP13, XP8, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (0,4) | grid | 7.311 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN12, XN13, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP11, XP12, XP13, XP8, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (0,5) | between (1 measured) | 8.846 | XN3, XN1, XN0, XN4, XN2, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (0,8) | grid | 23.120 | XN3, XN1, XN0, XN4, XN2, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP14, XP5, XP16 |
| Q\|CLK\|rising_edge\|cell_fall | (1,0) | between (1 measured) | 6.167 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (1,1) | between (1 measured) | 6.496 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN12, XN13, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (1,2) | between (1 measured) | 6.843 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN12, XN13, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (1,3) | between (1 measured) | 7.536 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN12, XN13, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (2,0) | between (1 measured) | 7.369 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (2,1) | between (1 measured) | 7.722 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (2,2) | between (1 measured) | 8.067 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (2,3) | between (1 measured) | 8.767 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (3,0) | grid | 9.806 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (3,4) | grid | 12.197 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (3,8) | grid | 28.035 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP11, XP12, XP13, XP14, XP5, XP16 |
| Q\|CLK\|rising_edge\|cell_fall | (4,0) | between (2 measured) | 14.524 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (4,1) | between (3 measured) | 14.867 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (4,2) | between (3 measured) | 15.209 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (4,3) | between (3 measured) | 15.928 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (4,4) | between (3 measured) | 16.940 | XN3, XN1, XN0, XN4, XN2, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (4,5) | between (1 measured) | 18.436 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (4,6) | between (1 measured) | 21.037 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP14, XP5, XP16 |
| Q\|CLK\|rising_edge\|cell_fall | (4,7) | between (1 measured) | 25.431 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP14, XP5, XP16 |
| Q\|CLK\|rising_edge\|cell_fall | (5,0) | between (1 measured) | 24.036 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (5,1) | between (2 measured) | 24.415 | XN3, XN1, XN0, XN4, XN2, XN16, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (5,2) | between (1 measured) | 24.754 | XN3, XN1, XN0, XN4, XN2, XN16, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (5,3) | between (1 measured) | 25.474 | XN3, XN1, XN0, XN4, XN2, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (5,4) | between (1 measured) | 26.485 | XN3, XN1, XN0, XN4, XN2, XN19, XN6, XN7, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (5,5) | between (1 measured) | 27.983 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (5,6) | between (1 measured) | 30.613 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (5,7) | between (1 measured) | 34.963 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5, XP16 |
| Q\|CLK\|rising_edge\|cell_fall | (6,0) | grid | 43.108 | XN3, XN1, XN0, XN4, XN2, XN16, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (6,4) | grid | 45.560 | XN3, XN1, XN0, XN4, XN2, XN19, XN6, XN7, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|cell_fall | (6,8) | grid | 61.310 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN5, XP1, XP3, XP0, XP4, XP2, XP19, XP10, XP6, XP7, XP11, XP13, XP14, XP5 |
| Q\|CLK\|rising_edge\|fall_transition | (0,0) | grid | 0.549 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|fall_transition | (0,4) | grid | 3.364 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|fall_transition | (0,8) | grid | 24.089 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN8, XN15, XN9, XN5, XP1, XP0, XP4, XP2, XP17, XP18, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|fall_transition | (3,0) | grid | 0.483 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|fall_transition | (3,4) | grid | 3.374 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|fall_transition | (3,8) | grid | 23.900 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|fall_transition | (6,0) | grid | 0.475 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|fall_transition | (6,4) | grid | 3.385 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|CLK\|rising_edge\|fall_transition | (6,8) | grid | 23.930 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|cell_fall | (0,0) | grid | 3.096 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (0,4) | grid | 5.485 | XN3, XN1, XN0, XN4, XN2, XN17, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (0,8) | grid | 21.271 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|cell_fall | (1,0) | between (1 measured) | 3.932 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (1,1) | between (2 measured) | 4.248 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (1,2) | between (2 measured) | 4.569 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (1,3) | between (2 measured) | 5.207 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (1,4) | between (1 measured) | 6.141 | XN3, XN1, XN0, XN4, XN2, XN17, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (1,5) | between (1 measured) | 7.629 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|cell_fall | (1,6) | between (1 measured) | 10.288 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|cell_fall | (1,7) | between (1 measured) | 14.636 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|cell_fall | (2,0) | between (1 measured) | 4.790 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (2,1) | between (2 measured) | 5.080 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (2,2) | between (2 measured) | 5.375 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (2,3) | between (2 measured) | 5.975 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (2,4) | between (1 measured) | 6.825 | XN3, XN1, XN0, XN4, XN2, XN17, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (2,5) | between (1 measured) | 8.331 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|cell_fall | (2,6) | between (1 measured) | 10.950 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|cell_fall | (2,7) | between (1 measured) | 15.329 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|cell_fall | (3,0) | grid | 6.772 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (3,1) | between (1 measured) | 6.989 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (3,2) | between (1 measured) | 7.232 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (3,3) | between (1 measured) | 7.729 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (3,4) | grid | 8.436 | XN3, XN1, XN0, XN4, XN2, XN17, XN6, XN10, XN11, XN12, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP10, XP7, XP11, XP12, XP9, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (3,8) | grid | 24.291 | XN3, XN1, XN0, XN4, XN2, XN17, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (4,1) | between (4 measured) | 12.972 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (4,2) | between (4 measured) | 13.271 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (4,3) | between (4 measured) | 12.992 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (4,4) | between (2 measured) | 13.794 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (4,5) | between (2 measured) | 15.338 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (4,6) | between (2 measured) | 17.966 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (4,7) | between (2 measured) | 22.345 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (5,1) | between (4 measured) | 24.698 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (5,2) | between (4 measured) | 24.589 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (5,3) | between (4 measured) | 23.983 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (5,4) | between (2 measured) | 24.556 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (5,5) | between (2 measured) | 26.124 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (5,6) | between (2 measured) | 28.748 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (5,7) | between (2 measured) | 33.121 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (6,0) | grid | 47.781 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN11, XN12, XN13, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP17, XP18, XP10, XP6, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (6,1) | between (2 measured) | 47.877 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP11, XP12, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (6,2) | between (2 measured) | 46.739 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (6,3) | between (2 measured) | 47.725 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (6,4) | grid | 47.374 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|cell_fall | (6,8) | grid | 63.408 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN11, XN12, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5 |
| Q\|RESET_B\|clear\|fall_transition | (0,0) | grid | 0.740 | XN3, XN1, XN0, XN4, XN2, XN16, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (0,1) | between (1 measured) | 1.159 | XN3, XN1, XN0, XN4, XN2, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (0,2) | between (1 measured) | 1.462 | XN3, XN1, XN0, XN4, XN2, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (0,3) | between (1 measured) | 2.510 | XN3, XN1, XN0, XN4, XN2, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (0,4) | grid | 3.582 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (0,8) | grid | 23.838 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (1,1) | between (1 measured) | 1.005 | XN3, XN1, XN0, XN4, XN2, XN16, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (1,2) | between (1 measured) | 1.214 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (1,3) | between (1 measured) | 2.352 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (2,1) | between (1 measured) | 0.881 | XN3, XN1, XN0, XN4, XN2, XN16, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (2,2) | between (1 measured) | 1.217 | XN3, XN1, XN0, XN4, XN2, XN16, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (2,3) | between (1 measured) | 2.275 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (3,0) | grid | 0.226 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (3,1) | between (1 measured) | 0.605 | XN3, XN1, XN0, XN4, XN2, XN16, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (3,2) | between (1 measured) | 1.094 | XN3, XN1, XN0, XN4, XN2, XN16, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (3,3) | between (2 measured) | 2.210 | XN3, XN1, XN0, XN4, XN2, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (3,4) | grid | 3.480 | XN3, XN1, XN0, XN4, XN2, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (3,8) | grid | 23.843 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (4,0) | between (2 measured) | 0.405 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN20, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (4,1) | between (3 measured) | 1.248 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN6, XN7, XN10, XN11, XN12, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (4,2) | between (3 measured) | 2.353 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN6, XN7, XN10, XN11, XN12, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (4,3) | between (3 measured) | 3.995 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN6, XN7, XN10, XN11, XN12, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (4,4) | between (1 measured) | 6.815 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP20, XP10, XP6, XP7, XP11, XP8, XP9, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (4,5) | between (1 measured) | 8.115 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN6, XN7, XN10, XN11, XN12, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (4,6) | between (1 measured) | 11.002 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN6, XN7, XN10, XN11, XN12, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (4,7) | between (1 measured) | 15.724 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN6, XN7, XN10, XN11, XN12, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (5,1) | between (3 measured) | 2.515 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN6, XN7, XN10, XN11, XN12, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (5,2) | between (3 measured) | 5.140 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN6, XN7, XN10, XN11, XN12, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (5,3) | between (3 measured) | 8.556 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN11, XN12, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP20, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (5,4) | between (1 measured) | 13.697 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN8, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP8, XP9, XP15, XP5 |
| Q\|RESET_B\|clear\|fall_transition | (5,5) | between (1 measured) | 14.105 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN6, XN7, XN10, XN12, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP20, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (5,6) | between (1 measured) | 15.898 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN6, XN7, XN10, XN12, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP20, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (5,7) | between (1 measured) | 18.701 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN6, XN7, XN10, XN11, XN12, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP20, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (6,0) | grid | 3.232 | XN3, XN1, XN0, XN4, XN2, XN16, XN20, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (6,1) | between (3 measured) | 6.537 | XN3, XN1, XN0, XN4, XN2, XN16, XN20, XN6, XN7, XN10, XN11, XN12, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (6,2) | between (3 measured) | 9.089 | XN3, XN1, XN0, XN4, XN2, XN16, XN18, XN6, XN7, XN10, XN12, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP12, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (6,3) | between (3 measured) | 18.312 | XN3, XN1, XN0, XN4, XN2, XN16, XN6, XN7, XN10, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP11, XP8, XP9, XP14, XP15, XP5, XP16 |
| Q\|RESET_B\|clear\|fall_transition | (6,4) | grid | 27.395 | XN3, XN1, XN0, XN4, XN2, XN6, XN7, XN10, XN8, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP10, XP6, XP7, XP8, XP9, XP5 |
| Q\|RESET_B\|clear\|fall_transition | (6,8) | grid | 23.861 | XN3, XN1, XN0, XN4, XN2, XN17, XN16, XN18, XN19, XN6, XN7, XN10, XN11, XN12, XN13, XN14, XN8, XN15, XN9, XN5, XP1, XP3, XP0, XP4, XP2, XP17, XP18, XP19, XP20, XP10, XP6, XP7, XP11, XP12, XP13, XP8, XP9, XP14, XP15, XP5, XP16 |
