# Sensitivities of sg13g2_dfrbp_2

This report shows how far each arc of the cell moves when the threshold of one transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with that threshold shifted by minus and by plus its sigma and every other transistor at zero, and measured every arc at the middle of its table. The slope is the central difference, the change between the two runs over twice sigma. You read slope times sigma in ps, signed by the transistor's direction, and the linear sum and root-sum-square of its size over all transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes the positive direction.

Made by `bin/epcorner run --scope full` at commit 0fc68a6.

| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |
|---|---|---|---|---|
| `Q\|CLK\|rising_edge\|cell_rise` | 0.381231 | XN2 +5.317, XN15 +3.404, XP9 +1.134, XP16 +0.617, XP8 +0.475 | 12.722 | 6.495 |
| `Q\|CLK\|rising_edge\|rise_transition` | 0.087718 | XP16 +0.647, XP8 +0.092, XP0 -0.088, XN1 +0.084, XP4 -0.082 | 1.956 | 0.705 |
| `Q\|CLK\|rising_edge\|cell_fall` | 0.338341 | XN2 +5.277, XN9 +1.418, XN16 +1.279, XP15 +1.028, XN8 +0.707 | 11.081 | 5.772 |
| `Q\|CLK\|rising_edge\|fall_transition` | 0.069117 | XN16 +1.148, XP15 +0.045, XN9 +0.034, XN11 -0.013, XN8 +0.008 | 1.313 | 1.150 |
| `Q_N\|CLK\|rising_edge\|cell_rise` | 0.299653 | XN2 +5.282, XN9 +1.291, XP14 +0.824, XN8 +0.685, XP3 +0.334 | 9.401 | 5.566 |
| `Q_N\|CLK\|rising_edge\|rise_transition` | 0.098787 | XP14 +0.628, XN9 +0.197, XN8 +0.193, XN11 -0.067, XN16 -0.061 | 1.732 | 0.708 |
| `Q_N\|CLK\|rising_edge\|cell_fall` | 0.329966 | XN2 +5.312, XN14 +2.471, XP9 +1.059, XP8 +0.454, XN9 +0.436 | 10.992 | 6.008 |
| `Q_N\|CLK\|rising_edge\|fall_transition` | 0.097986 | XN14 +1.135, XP9 +0.182, XP8 +0.171, XN12 +0.072, XN15 +0.061 | 1.767 | 1.167 |
| `Q\|RESET_B\|clear\|cell_fall` | 0.442232 | XP13 +3.947, XN10 +3.942, XN11 +3.784, XP15 +1.433, XN16 +1.327 | 16.227 | 7.068 |
| `Q\|RESET_B\|clear\|fall_transition` | 0.070358 | XN16 +1.118, XN10 +0.066, XN11 +0.037, XP14 +0.028, XP15 +0.023 | 1.332 | 1.122 |
| `Q_N\|RESET_B\|preset\|cell_rise` | 0.399416 | XP13 +3.948, XN11 +3.681, XN10 +3.663, XP14 +1.028, XN13 -0.634 | 14.006 | 6.655 |
| `Q_N\|RESET_B\|preset\|rise_transition` | 0.113086 | XN10 +0.710, XP14 +0.564, XN11 +0.476, XN16 -0.035, XP11 -0.027 | 2.042 | 1.027 |
| `D\|CLK\|setup_rising\|rise_constraint` | 0.165771 | XN0 +7.254, XN2 -5.190, XN4 +2.575, XN1 +0.850, XP8 +0.678 | 19.026 | 9.382 |
| `D\|CLK\|setup_rising\|fall_constraint` | 0.148011 | XN2 -5.545, XP1 +4.110, XN8 +2.091, XP4 +1.025, XP5 +0.367 | 15.152 | 7.325 |
| `D\|CLK\|hold_rising\|rise_constraint` | -0.128112 | XN0 -10.906, XN2 +6.371, XN8 +3.005, XN4 -2.227, XP6 +1.396 | 29.969 | 13.390 |
| `D\|CLK\|hold_rising\|fall_constraint` | -0.0591924 | XN2 +4.823, XP1 -4.041, XN6 +0.758, XP4 -0.625, XP8 +0.619 | 13.974 | 6.479 |
| `RESET_B\|CLK\|recovery_rising\|rise_constraint` | 0.168425 | XN1 +7.379, XN2 -5.121, XN4 +2.692, XN0 +1.069, XP8 +0.653 | 19.360 | 9.495 |
| `RESET_B\|CLK\|removal_rising\|rise_constraint` | -0.153246 | XN1 -7.407, XN2 +4.844, XN4 -2.375, XN0 -0.969, XP8 -0.625 | 18.344 | 9.269 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint` | 0.246326 | XN2 +9.202, XP2 -0.948, XN15 +0.627, XP9 +0.568, XN9 +0.251 | 12.232 | 9.295 |
| `CLK\|CLK\|min_pulse_width\|fall_constraint` | 0.220276 | XP2 +3.975, XN2 -2.916, XN4 +2.528, XP8 +0.311, XN6 +0.254 | 11.219 | 5.567 |
| `RESET_B\|RESET_B\|min_pulse_width\|fall_constraint` | 0.352952 | XP7 +8.000, XN8 +1.609, XN5 -0.629, XP5 +0.376, XN7 -0.363 | 12.173 | 8.212 |

## Rise and fall pulled apart

These transistors move the rise table of a pair one way and its fall table the other way. Where both sizes are within a few hundredths of a ps for a delay or a tenth of a ps for a constraint, the two runs differ by little more than the simulation's own step and the search's resolution.

| pair | transistor | rise slope times sigma (ps) | fall slope times sigma (ps) |
|---|---|---|---|
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN13 | -0.005 | +0.026 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN15 | +0.627 | -0.020 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN16 | -0.029 | +0.000 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN2 | +9.202 | -2.916 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN4 | -0.049 | +2.528 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN5 | -0.002 | +0.087 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN9 | +0.251 | -0.059 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP0 | -0.002 | +0.004 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP10 | +0.006 | -0.026 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP12 | +0.002 | -0.001 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP16 | +0.024 | -0.002 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP2 | -0.948 | +3.975 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP6 | +0.017 | -0.095 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP9 | +0.568 | -0.092 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN0 | -10.906 | +0.437 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN1 | -0.725 | +0.014 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN10 | +0.010 | -0.023 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN11 | +0.012 | -0.002 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN16 | -0.032 | +0.008 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN3 | +0.040 | -0.089 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN5 | -0.176 | +0.475 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN8 | +3.005 | -0.100 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP1 | +0.569 | -4.041 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP10 | -0.015 | +0.001 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP11 | -0.041 | +0.017 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP12 | -0.012 | +0.003 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP14 | -0.009 | +0.030 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP15 | +0.008 | -0.019 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP16 | +0.008 | -0.017 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP3 | -0.376 | +0.575 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP6 | +1.396 | -0.070 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP7 | +0.005 | -0.002 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP8 | -0.366 | +0.619 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN0 | +7.254 | -0.339 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN1 | +0.850 | -0.003 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN12 | +0.011 | -0.004 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN13 | -0.000 | +0.006 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN14 | -0.005 | +0.002 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN16 | +0.004 | -0.013 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN5 | +0.266 | -0.129 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN6 | +0.475 | -0.035 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN7 | +0.029 | -0.001 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN8 | -0.222 | +2.091 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP1 | -0.199 | +4.110 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP11 | +0.002 | -0.019 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP12 | -0.002 | +0.005 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP14 | +0.001 | -0.002 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP16 | -0.009 | +0.001 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP3 | +0.136 | -0.307 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP5 | -0.002 | +0.367 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP8 | +0.678 | -0.146 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN10 | +0.002 | -0.030 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN13 | +0.002 | -0.028 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN14 | -0.048 | +2.471 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN7 | -0.001 | +0.010 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP10 | -0.001 | +0.002 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP14 | +0.824 | -0.054 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN10 | +0.008 | -0.002 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN11 | -0.067 | +0.001 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN14 | -0.005 | +1.135 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN15 | -0.010 | +0.061 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN16 | -0.061 | +0.003 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN3 | +0.040 | -0.007 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN7 | -0.047 | +0.004 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN9 | +0.197 | -0.003 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP1 | -0.051 | +0.002 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP12 | +0.029 | -0.002 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP14 | +0.628 | -0.014 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP15 | +0.021 | -0.020 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP16 | -0.010 | +0.005 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP2 | +0.001 | -0.001 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP3 | -0.043 | +0.009 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP4 | -0.003 | +0.001 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP9 | -0.045 | +0.182 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN0 | -0.007 | +0.000 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN15 | +3.404 | -0.033 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN16 | -0.057 | +1.279 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP0 | -0.008 | +0.002 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP10 | +0.004 | -0.005 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP13 | +0.008 | -0.000 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP15 | -0.072 | +1.028 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP16 | +0.617 | -0.036 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN12 | -0.010 | +0.005 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN14 | -0.049 | +0.004 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN2 | +0.045 | -0.006 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN5 | -0.003 | +0.004 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN9 | -0.042 | +0.034 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP10 | -0.006 | +0.005 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP11 | -0.031 | +0.005 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP15 | -0.009 | +0.045 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP16 | +0.647 | -0.004 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP2 | +0.021 | -0.005 |
