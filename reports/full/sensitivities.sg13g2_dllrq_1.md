# Sensitivities of sg13g2_dllrq_1

This report shows how far each arc of the cell moves when the threshold of one transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with that threshold shifted by minus and by plus its sigma and every other transistor at zero, and measured every arc at the middle of its table. The slope is the central difference, the change between the two runs over twice sigma. You read slope times sigma in ps, signed by the transistor's direction, and the linear sum and root-sum-square of its size over all transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes the positive direction.

Made by `bin/epcorner run --scope full` at commit 0fc68a6.

| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |
|---|---|---|---|---|
| `Q\|D\|combinational\|cell_rise` | 0.378749 | XN2 +5.970, XN7 +1.717, XP9 +1.571, XP3 +0.709, XP4 +0.497 | 11.591 | 6.491 |
| `Q\|D\|combinational\|rise_transition` | 0.166453 | XP9 +1.694, XN2 +0.129, XN7 +0.124, XP3 -0.080, XP4 -0.056 | 2.197 | 1.707 |
| `Q\|D\|combinational\|cell_fall` | 0.32835 | XN9 +2.992, XP2 +2.660, XN4 +1.639, XN3 +0.987, XN2 -0.852 | 10.087 | 4.573 |
| `Q\|D\|combinational\|fall_transition` | 0.124257 | XN9 +3.246, XP7 +0.030, XP9 -0.026, XP8 +0.021, XP6 -0.017 | 3.443 | 3.247 |
| `Q\|GATE_N\|falling_edge\|cell_rise` | 0.404169 | XP0 +2.680, XN7 +1.718, XP9 +1.570, XN1 +1.414, XN0 -0.706 | 10.006 | 3.976 |
| `Q\|GATE_N\|falling_edge\|rise_transition` | 0.166249 | XP9 +1.646, XN7 +0.151, XP0 +0.129, XN2 +0.112, XN8 -0.104 | 2.824 | 1.679 |
| `Q\|GATE_N\|falling_edge\|cell_fall` | 0.344325 | XN9 +3.007, XP0 +2.725, XN3 +2.045, XP7 +0.718, XN0 -0.608 | 10.197 | 4.675 |
| `Q\|GATE_N\|falling_edge\|fall_transition` | 0.124289 | XN9 +3.219, XN6 +0.032, XP7 +0.028, XP0 -0.010, XN3 +0.005 | 3.311 | 3.219 |
| `Q\|RESET_B\|clear\|cell_fall` | 0.264249 | XN9 +3.431, XP8 +2.578, XN8 -0.434, XN7 -0.189, XN6 -0.150 | 6.921 | 4.320 |
| `Q\|RESET_B\|clear\|fall_transition` | 0.128845 | XN9 +2.998, XN6 +0.269, XN5 +0.049, XN8 +0.032, XN1 +0.030 | 3.473 | 3.011 |
| `Q\|RESET_B\|preset\|cell_rise` | 0.280826 | XN8 +5.680, XP9 +1.650, XN7 +0.574, XP8 -0.092, XN6 -0.058 | 8.148 | 5.944 |
| `Q\|RESET_B\|preset\|rise_transition` | 0.167311 | XP9 +1.538, XN8 -0.176, XP5 +0.058, XN7 -0.052, XN6 -0.022 | 1.886 | 1.550 |
| `D\|GATE_N\|setup_rising\|rise_constraint` | 0.0775627 | XN2 +5.796, XN0 -5.213, XN7 +0.847, XP3 +0.684, XP4 +0.615 | 15.301 | 7.929 |
| `D\|GATE_N\|setup_rising\|fall_constraint` | 0.159465 | XN0 -4.256, XP2 +2.479, XN3 +2.116, XN4 +1.493, XN2 -0.835 | 12.640 | 5.688 |
| `D\|GATE_N\|hold_rising\|rise_constraint` | -0.0722442 | XN2 -5.908, XN0 +5.242, XN7 -0.755, XP3 -0.678, XP4 -0.579 | 15.475 | 8.024 |
| `D\|GATE_N\|hold_rising\|fall_constraint` | -0.145905 | XN0 +4.485, XP2 -2.641, XN3 -1.873, XN4 -1.636, XN2 +0.875 | 13.307 | 5.890 |
| `RESET_B\|GATE_N\|recovery_rising\|rise_constraint` | -0.0514765 | XN8 +5.251, XN0 -5.177, XN7 +1.317, XN6 -1.105, XN5 -0.880 | 15.538 | 7.665 |
| `RESET_B\|GATE_N\|removal_rising\|rise_constraint` | 0.0672432 | XN8 -5.723, XN0 +5.208, XN6 +1.659, XN5 +0.973, XN7 -0.966 | 16.348 | 8.069 |
| `GATE_N\|GATE_N\|min_pulse_width\|fall_constraint` | 0.236036 | XP0 +4.836, XN3 +1.881, XN0 -1.877, XN1 -0.396, XP6 -0.070 | 9.256 | 5.533 |
| `RESET_B\|RESET_B\|min_pulse_width\|fall_constraint` | 0.220539 | XP8 +4.562, XN6 +2.782, XN8 -2.093, XN7 -0.719, XN9 -0.438 | 11.155 | 5.805 |

## Rise and fall pulled apart

These transistors move the rise table of a pair one way and its fall table the other way. Where both sizes are within a few hundredths of a ps for a delay or a tenth of a ps for a constraint, the two runs differ by little more than the simulation's own step and the search's resolution.

| pair | transistor | rise slope times sigma (ps) | fall slope times sigma (ps) |
|---|---|---|---|
| `D\|GATE_N\|hold_rising\|rise_constraint/fall_constraint` | XN2 | -5.908 | +0.875 |
| `D\|GATE_N\|hold_rising\|rise_constraint/fall_constraint` | XN3 | +0.087 | -1.873 |
| `D\|GATE_N\|hold_rising\|rise_constraint/fall_constraint` | XN4 | +0.001 | -1.636 |
| `D\|GATE_N\|hold_rising\|rise_constraint/fall_constraint` | XN7 | -0.755 | +0.176 |
| `D\|GATE_N\|hold_rising\|rise_constraint/fall_constraint` | XN9 | +0.070 | -0.189 |
| `D\|GATE_N\|hold_rising\|rise_constraint/fall_constraint` | XP2 | +0.343 | -2.641 |
| `D\|GATE_N\|hold_rising\|rise_constraint/fall_constraint` | XP3 | -0.678 | +0.032 |
| `D\|GATE_N\|hold_rising\|rise_constraint/fall_constraint` | XP4 | -0.579 | +0.114 |
| `D\|GATE_N\|hold_rising\|rise_constraint/fall_constraint` | XP5 | -0.065 | +0.039 |
| `D\|GATE_N\|hold_rising\|rise_constraint/fall_constraint` | XP7 | +0.105 | -0.324 |
| `D\|GATE_N\|hold_rising\|rise_constraint/fall_constraint` | XP9 | -0.025 | +0.044 |
| `D\|GATE_N\|setup_rising\|rise_constraint/fall_constraint` | XN2 | +5.796 | -0.835 |
| `D\|GATE_N\|setup_rising\|rise_constraint/fall_constraint` | XN3 | -0.086 | +2.116 |
| `D\|GATE_N\|setup_rising\|rise_constraint/fall_constraint` | XN7 | +0.847 | -0.058 |
| `D\|GATE_N\|setup_rising\|rise_constraint/fall_constraint` | XN9 | -0.049 | +0.128 |
| `D\|GATE_N\|setup_rising\|rise_constraint/fall_constraint` | XP1 | -0.403 | +0.004 |
| `D\|GATE_N\|setup_rising\|rise_constraint/fall_constraint` | XP2 | -0.337 | +2.479 |
| `D\|GATE_N\|setup_rising\|rise_constraint/fall_constraint` | XP3 | +0.684 | -0.019 |
| `D\|GATE_N\|setup_rising\|rise_constraint/fall_constraint` | XP4 | +0.615 | -0.093 |
| `D\|GATE_N\|setup_rising\|rise_constraint/fall_constraint` | XP7 | -0.034 | +0.221 |
| `D\|GATE_N\|setup_rising\|rise_constraint/fall_constraint` | XP9 | +0.077 | -0.009 |
| `Q\|D\|combinational\|cell_rise/cell_fall` | XN2 | +5.970 | -0.852 |
| `Q\|D\|combinational\|cell_rise/cell_fall` | XN3 | -0.193 | +0.987 |
| `Q\|D\|combinational\|cell_rise/cell_fall` | XN4 | -0.042 | +1.639 |
| `Q\|D\|combinational\|cell_rise/cell_fall` | XN5 | -0.006 | +0.007 |
| `Q\|D\|combinational\|cell_rise/cell_fall` | XN7 | +1.717 | -0.032 |
| `Q\|D\|combinational\|cell_rise/cell_fall` | XN9 | -0.036 | +2.992 |
| `Q\|D\|combinational\|cell_rise/cell_fall` | XP2 | -0.328 | +2.660 |
| `Q\|D\|combinational\|cell_rise/cell_fall` | XP3 | +0.709 | -0.019 |
| `Q\|D\|combinational\|cell_rise/cell_fall` | XP4 | +0.497 | -0.096 |
| `Q\|D\|combinational\|cell_rise/cell_fall` | XP7 | -0.022 | +0.697 |
| `Q\|D\|combinational\|cell_rise/cell_fall` | XP9 | +1.571 | -0.029 |
| `Q\|D\|combinational\|rise_transition/fall_transition` | XN3 | +0.025 | -0.000 |
| `Q\|D\|combinational\|rise_transition/fall_transition` | XN5 | +0.000 | -0.002 |
| `Q\|D\|combinational\|rise_transition/fall_transition` | XN7 | +0.124 | -0.016 |
| `Q\|D\|combinational\|rise_transition/fall_transition` | XN8 | -0.020 | +0.002 |
| `Q\|D\|combinational\|rise_transition/fall_transition` | XP2 | +0.042 | -0.011 |
| `Q\|D\|combinational\|rise_transition/fall_transition` | XP3 | -0.080 | +0.013 |
| `Q\|D\|combinational\|rise_transition/fall_transition` | XP4 | -0.056 | +0.008 |
| `Q\|D\|combinational\|rise_transition/fall_transition` | XP5 | +0.005 | -0.012 |
| `Q\|D\|combinational\|rise_transition/fall_transition` | XP6 | +0.000 | -0.017 |
| `Q\|D\|combinational\|rise_transition/fall_transition` | XP7 | -0.001 | +0.030 |
| `Q\|D\|combinational\|rise_transition/fall_transition` | XP9 | +1.694 | -0.026 |
| `Q\|GATE_N\|falling_edge\|cell_rise/cell_fall` | XN1 | +1.414 | -0.400 |
| `Q\|GATE_N\|falling_edge\|cell_rise/cell_fall` | XN3 | -0.247 | +2.045 |
| `Q\|GATE_N\|falling_edge\|cell_rise/cell_fall` | XN4 | -0.038 | +0.387 |
| `Q\|GATE_N\|falling_edge\|cell_rise/cell_fall` | XN7 | +1.718 | -0.033 |
| `Q\|GATE_N\|falling_edge\|cell_rise/cell_fall` | XN9 | -0.034 | +3.007 |
| `Q\|GATE_N\|falling_edge\|cell_rise/cell_fall` | XP4 | +0.626 | -0.045 |
| `Q\|GATE_N\|falling_edge\|cell_rise/cell_fall` | XP7 | -0.034 | +0.718 |
| `Q\|GATE_N\|falling_edge\|cell_rise/cell_fall` | XP8 | -0.003 | +0.003 |
| `Q\|GATE_N\|falling_edge\|cell_rise/cell_fall` | XP9 | +1.570 | -0.026 |
| `Q\|GATE_N\|falling_edge\|rise_transition/fall_transition` | XN0 | +0.068 | -0.001 |
| `Q\|GATE_N\|falling_edge\|rise_transition/fall_transition` | XN4 | -0.088 | +0.005 |
| `Q\|GATE_N\|falling_edge\|rise_transition/fall_transition` | XN5 | +0.095 | -0.001 |
| `Q\|GATE_N\|falling_edge\|rise_transition/fall_transition` | XP0 | +0.129 | -0.010 |
| `Q\|GATE_N\|falling_edge\|rise_transition/fall_transition` | XP2 | -0.093 | +0.002 |
| `Q\|GATE_N\|falling_edge\|rise_transition/fall_transition` | XP3 | -0.056 | +0.003 |
| `Q\|GATE_N\|falling_edge\|rise_transition/fall_transition` | XP8 | +0.002 | -0.001 |
| `Q\|GATE_N\|falling_edge\|rise_transition/fall_transition` | XP9 | +1.646 | -0.003 |
