# Sensitivities of sg13g2_slgcp_1

This report shows how far each arc of the cell moves when the threshold of one transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with that threshold shifted by minus and by plus its sigma and every other transistor at zero, and measured every arc at the middle of its table. The slope is the central difference, the change between the two runs over twice sigma. You read slope times sigma in ps, signed by the transistor's direction, and the linear sum and root-sum-square of its size over all transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes the positive direction.

Made by `bin/epcorner run --scope full` at commit 0fc68a6.

| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |
|---|---|---|---|---|
| `GCLK\|CLK\|combinational\|cell_rise` | 0.27212 | XN9 +6.080, XP10 +1.604, XN8 +0.464, XP9 -0.102, XN10 -0.063 | 8.352 | 6.306 |
| `GCLK\|CLK\|combinational\|rise_transition` | 0.167559 | XP10 +1.851, XN8 +0.145, XN9 +0.067, XP1 -0.051, XN6 -0.041 | 2.278 | 1.860 |
| `GCLK\|CLK\|combinational\|cell_fall` | 0.252538 | XN10 +3.218, XP9 +2.796, XN9 -0.503, XN8 -0.265, XP10 -0.041 | 6.849 | 4.301 |
| `GCLK\|CLK\|combinational\|fall_transition` | 0.12706 | XN10 +3.183, XN9 +0.016, XN8 -0.011, XP0 +0.009, XN4 -0.005 | 3.248 | 3.183 |
| `GATE\|CLK\|setup_rising\|rise_constraint` | 0.155867 | XN3 +6.334, XN9 -4.867, XN0 -1.391, XN4 +1.030, XP5 +0.551 | 15.868 | 8.219 |
| `GATE\|CLK\|setup_rising\|fall_constraint` | 0.135319 | XN9 -4.944, XP3 +2.773, XN5 +1.507, XN0 -0.979, XN8 -0.815 | 13.606 | 6.073 |
| `GATE\|CLK\|hold_rising\|rise_constraint` | -0.123716 | XN3 -6.281, XN0 +4.688, XN4 -1.594, XP0 -0.562, XN5 +0.469 | 15.190 | 8.063 |
| `GATE\|CLK\|hold_rising\|fall_constraint` | -0.116923 | XN0 +3.969, XP3 -2.813, XN9 +1.531, XN5 -1.250, XP4 -0.531 | 12.812 | 5.353 |
| `SCE\|CLK\|setup_rising\|rise_constraint` | 0.167657 | XN2 +6.428, XN9 -4.807, XN0 -1.406, XN4 +1.091, XN8 +0.527 | 16.087 | 8.267 |
| `SCE\|CLK\|setup_rising\|fall_constraint` | 0.13275 | XN9 -4.983, XP2 +3.049, XN5 +1.471, XN0 -0.975, XN8 -0.782 | 13.686 | 6.218 |
| `SCE\|CLK\|hold_rising\|rise_constraint` | -0.135942 | XN2 -6.406, XN0 +4.719, XN4 -1.594, XP0 -0.563, XN5 +0.469 | 15.436 | 8.177 |
| `SCE\|CLK\|hold_rising\|fall_constraint` | -0.113795 | XN0 +4.063, XP2 -3.094, XN9 +1.375, XN5 -1.188, XP4 -0.563 | 12.876 | 5.516 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint` | 0.199306 | XN9 +10.688, XP9 -0.875, XN10 -0.812, XN8 +0.438, XP10 +0.437 | 13.313 | 10.772 |
| `CLK\|CLK\|min_pulse_width\|fall_constraint` | 0.216433 | XP0 +4.367, XN0 -2.320, XN4 +2.015, XN9 -1.102, XP5 +0.270 | 11.120 | 5.474 |

## Rise and fall pulled apart

These transistors move the rise table of a pair one way and its fall table the other way. Where both sizes are within a few hundredths of a ps for a delay or a tenth of a ps for a constraint, the two runs differ by little more than the simulation's own step and the search's resolution.

| pair | transistor | rise slope times sigma (ps) | fall slope times sigma (ps) |
|---|---|---|---|
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN10 | -0.812 | +0.007 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN9 | +10.688 | -1.102 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP1 | +0.032 | -0.049 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP10 | +0.437 | -0.026 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP9 | -0.875 | +0.047 |
| `GATE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN3 | -6.281 | +0.500 |
| `GATE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN5 | +0.469 | -1.250 |
| `GATE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN7 | -0.438 | +0.125 |
| `GATE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP3 | +0.156 | -2.813 |
| `GATE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP5 | -0.438 | +0.188 |
| `GATE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN3 | +6.334 | -0.515 |
| `GATE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN5 | -0.106 | +1.507 |
| `GATE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN6 | -0.007 | +0.001 |
| `GATE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN8 | +0.500 | -0.815 |
| `GATE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP1 | -0.027 | +0.032 |
| `GATE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP3 | -0.136 | +2.773 |
| `GATE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP5 | +0.551 | -0.134 |
| `GATE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP6 | +0.010 | -0.005 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XN0 | +0.024 | -0.006 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XN1 | -0.000 | +0.000 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XN10 | -0.063 | +3.218 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XN8 | +0.464 | -0.265 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XN9 | +6.080 | -0.503 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XP10 | +1.604 | -0.041 |
| `GCLK\|CLK\|combinational\|cell_rise/cell_fall` | XP9 | -0.102 | +2.796 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XN1 | +0.009 | -0.001 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XN10 | -0.034 | +3.183 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XN6 | -0.041 | +0.003 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XN8 | +0.145 | -0.011 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XP4 | -0.001 | +0.001 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XP5 | +0.000 | -0.000 |
| `GCLK\|CLK\|combinational\|rise_transition/fall_transition` | XP9 | +0.009 | -0.001 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN2 | -6.406 | +0.125 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN5 | +0.469 | -1.188 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN6 | -0.031 | +0.156 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN7 | -0.406 | +0.125 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP2 | +0.125 | -3.094 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP3 | +0.094 | -0.531 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP5 | -0.469 | +0.156 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP6 | +0.156 | -0.031 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN1 | +0.007 | -0.012 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN2 | +6.428 | -0.107 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN5 | -0.139 | +1.471 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN8 | +0.527 | -0.782 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP2 | -0.091 | +3.049 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP3 | -0.096 | +0.525 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP5 | +0.501 | -0.133 |
