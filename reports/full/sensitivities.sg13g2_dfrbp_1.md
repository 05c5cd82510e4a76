# Sensitivities of sg13g2_dfrbp_1

This report shows how far each arc of the cell moves when the threshold of one transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with that threshold shifted by minus and by plus its sigma and every other transistor at zero, and measured every arc at the middle of its table. The slope is the central difference, the change between the two runs over twice sigma. You read slope times sigma in ps, signed by the transistor's direction, and the linear sum and root-sum-square of its size over all transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes the positive direction.

Made by `bin/epcorner run --scope full` at commit 0fc68a6.

| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |
|---|---|---|---|---|
| `Q\|CLK\|rising_edge\|cell_rise` | 0.388356 | XN2 +5.311, XN15 +2.580, XP16 +1.547, XP9 +0.987, XN14 -0.537 | 12.510 | 6.231 |
| `Q\|CLK\|rising_edge\|rise_transition` | 0.164942 | XP16 +1.913, XN9 +0.188, XP8 -0.149, XN10 +0.147, XP2 -0.147 | 3.895 | 1.971 |
| `Q\|CLK\|rising_edge\|cell_fall` | 0.346977 | XN2 +5.301, XN16 +2.919, XN9 +1.099, XP15 +0.756, XN8 +0.507 | 11.986 | 6.239 |
| `Q\|CLK\|rising_edge\|fall_transition` | 0.123888 | XN16 +3.245, XP15 +0.042, XP12 +0.033, XN8 +0.027, XN6 +0.022 | 3.661 | 3.246 |
| `Q_N\|CLK\|rising_edge\|cell_rise` | 0.347317 | XN2 +5.300, XP14 +1.708, XN9 +1.164, XN8 +0.622, XP3 +0.344 | 10.038 | 5.743 |
| `Q_N\|CLK\|rising_edge\|rise_transition` | 0.169728 | XP14 +1.791, XN8 +0.305, XN16 +0.177, XP15 +0.159, XN9 +0.146 | 3.621 | 1.859 |
| `Q_N\|CLK\|rising_edge\|cell_fall` | 0.365581 | XN2 +5.313, XN14 +4.155, XP9 +1.043, XP8 +0.444, XN9 +0.272 | 12.052 | 6.851 |
| `Q_N\|CLK\|rising_edge\|fall_transition` | 0.141218 | XN14 +2.723, XN15 +0.229, XN12 +0.166, XP8 +0.110, XP9 +0.092 | 3.511 | 2.742 |
| `Q\|RESET_B\|clear\|cell_fall` | 0.44528 | XP7 +4.098, XN16 +2.911, XN8 +2.487, XN9 +0.778, XP15 +0.731 | 12.698 | 5.735 |
| `Q\|RESET_B\|clear\|fall_transition` | 0.124474 | XN16 +3.225, XN2 +0.024, XN11 +0.023, XN12 +0.022, XP11 -0.016 | 3.463 | 3.226 |
| `Q_N\|RESET_B\|preset\|cell_rise` | 0.443871 | XP7 +4.104, XN8 +2.610, XP14 +1.687, XN9 +0.837, XN5 -0.376 | 10.644 | 5.242 |
| `Q_N\|RESET_B\|preset\|rise_transition` | 0.176794 | XP14 +1.624, XN10 +0.445, XN11 +0.381, XN16 -0.057, XP16 +0.047 | 2.823 | 1.730 |
| `D\|CLK\|setup_rising\|rise_constraint` | 0.167014 | XN0 +7.268, XN2 -5.237, XN4 +2.612, XN1 +0.901, XP8 +0.699 | 19.149 | 9.434 |
| `D\|CLK\|setup_rising\|fall_constraint` | 0.14759 | XN2 -5.567, XP1 +4.123, XN8 +2.099, XP4 +0.975, XN0 -0.339 | 15.216 | 7.342 |
| `D\|CLK\|hold_rising\|rise_constraint` | -0.129889 | XN0 -10.883, XN2 +6.334, XN8 +2.912, XN4 -2.234, XP6 +1.326 | 29.519 | 13.314 |
| `D\|CLK\|hold_rising\|fall_constraint` | -0.0576314 | XN2 +4.709, XP1 -4.085, XP4 -0.656, XP8 +0.651, XP3 +0.628 | 13.555 | 6.408 |
| `RESET_B\|CLK\|recovery_rising\|rise_constraint` | 0.169626 | XN1 +7.377, XN2 -5.199, XN4 +2.709, XN0 +1.068, XP8 +0.636 | 19.317 | 9.535 |
| `RESET_B\|CLK\|removal_rising\|rise_constraint` | -0.151891 | XN1 -7.407, XN2 +4.813, XN4 -2.344, XN0 -0.937, XP8 -0.625 | 18.409 | 9.243 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint` | 0.238841 | XN2 +9.514, XP2 -0.751, XN15 +0.500, XP9 +0.474, XN14 -0.210 | 12.161 | 9.574 |
| `CLK\|CLK\|min_pulse_width\|fall_constraint` | 0.220296 | XP2 +3.975, XN2 -2.939, XN4 +2.556, XP8 +0.314, XN6 +0.210 | 11.128 | 5.590 |
| `RESET_B\|RESET_B\|min_pulse_width\|fall_constraint` | 0.353306 | XP7 +8.000, XN8 +1.637, XN5 -0.670, XN7 -0.363, XP5 +0.306 | 12.175 | 8.216 |

## Rise and fall pulled apart

These transistors move the rise table of a pair one way and its fall table the other way. Where both sizes are within a few hundredths of a ps for a delay or a tenth of a ps for a constraint, the two runs differ by little more than the simulation's own step and the search's resolution.

| pair | transistor | rise slope times sigma (ps) | fall slope times sigma (ps) |
|---|---|---|---|
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN11 | -0.002 | +0.004 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN15 | +0.500 | -0.000 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN2 | +9.514 | -2.939 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN4 | -0.057 | +2.556 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN5 | -0.022 | +0.110 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN6 | -0.002 | +0.210 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN7 | -0.001 | +0.020 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN9 | +0.195 | -0.025 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP0 | +0.005 | -0.001 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP1 | -0.005 | +0.004 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP10 | +0.002 | -0.000 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP11 | -0.001 | +0.001 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP13 | -0.000 | +0.000 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP16 | +0.033 | -0.002 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP2 | -0.751 | +3.975 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP4 | -0.006 | +0.077 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP6 | +0.016 | -0.118 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP8 | -0.007 | +0.314 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP9 | +0.474 | -0.098 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN0 | -10.883 | +0.403 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN1 | -0.714 | +0.008 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN10 | +0.058 | -0.018 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN3 | +0.002 | -0.086 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN5 | -0.204 | +0.500 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN7 | -0.024 | +0.099 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN8 | +2.912 | -0.096 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP1 | +0.527 | -4.085 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP12 | -0.007 | +0.003 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP13 | -0.002 | +0.026 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP14 | -0.032 | +0.009 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP15 | +0.034 | -0.029 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP3 | -0.360 | +0.628 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP6 | +1.326 | -0.045 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP8 | -0.439 | +0.651 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN0 | +7.268 | -0.339 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN11 | +0.001 | -0.001 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN14 | -0.008 | +0.000 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN16 | +0.002 | -0.010 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN5 | +0.243 | -0.131 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN6 | +0.388 | -0.053 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN8 | -0.222 | +2.099 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN9 | +0.021 | -0.162 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP1 | -0.178 | +4.123 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP10 | -0.001 | +0.016 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP11 | +0.000 | -0.010 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP12 | +0.003 | -0.009 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP14 | +0.004 | -0.029 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP15 | -0.014 | +0.009 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP3 | +0.173 | -0.322 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP8 | +0.699 | -0.115 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN13 | +0.003 | -0.011 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN14 | -0.024 | +4.155 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN16 | -0.021 | +0.002 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP10 | -0.004 | +0.001 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP14 | +1.708 | -0.041 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP16 | -0.009 | +0.000 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP3 | +0.344 | -0.002 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP4 | -0.014 | +0.002 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP8 | -0.005 | +0.444 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN10 | +0.060 | -0.010 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN13 | -0.003 | +0.035 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN14 | -0.039 | +2.723 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN16 | +0.177 | -0.006 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN4 | +0.003 | -0.006 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN9 | +0.146 | -0.025 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP14 | +1.791 | -0.004 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP15 | +0.159 | -0.001 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP16 | +0.084 | -0.019 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP2 | -0.125 | +0.019 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP5 | -0.001 | +0.005 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN10 | -0.009 | +0.006 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN13 | -0.020 | +0.009 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN15 | +2.580 | -0.026 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN16 | -0.042 | +2.919 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN7 | -0.012 | +0.008 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN8 | -0.000 | +0.507 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP0 | -0.017 | +0.017 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP1 | +0.015 | -0.004 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP13 | +0.018 | -0.001 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP15 | -0.068 | +0.756 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP16 | +1.547 | -0.036 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP3 | -0.006 | +0.357 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP7 | +0.032 | -0.008 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN1 | +0.028 | -0.011 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN12 | -0.032 | +0.001 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN14 | -0.094 | +0.016 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN15 | -0.009 | +0.003 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN16 | -0.018 | +3.245 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN3 | +0.000 | -0.017 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN6 | -0.004 | +0.022 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN7 | -0.032 | +0.010 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN8 | -0.000 | +0.027 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP0 | -0.125 | +0.021 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP1 | +0.017 | -0.002 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP14 | +0.002 | -0.004 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP15 | -0.016 | +0.042 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP16 | +1.913 | -0.014 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP6 | +0.002 | -0.008 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP7 | +0.087 | -0.013 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP8 | -0.149 | +0.013 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP9 | -0.054 | +0.005 |
