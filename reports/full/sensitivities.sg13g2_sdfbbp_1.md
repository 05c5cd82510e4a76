# Sensitivities of sg13g2_sdfbbp_1

This report shows how far each arc of the cell moves when the threshold of one transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with that threshold shifted by minus and by plus its sigma and every other transistor at zero, and measured every arc at the middle of its table. The slope is the central difference, the change between the two runs over twice sigma. You read slope times sigma in ps, signed by the transistor's direction, and the linear sum and root-sum-square of its size over all transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes the positive direction.

Made by `bin/epcorner run --scope full` at commit 0fc68a6.

| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |
|---|---|---|---|---|
| `Q\|CLK\|rising_edge\|cell_rise` | 0.486519 | XN2 +5.260, XN22 +2.854, XP23 +1.526, XN14 +1.477, XP19 +1.168 | 15.177 | 6.539 |
| `Q\|CLK\|rising_edge\|rise_transition` | 0.165367 | XP23 +1.726, XN1 -0.105, XN12 +0.098, XP7 +0.096, XP5 +0.095 | 2.799 | 1.751 |
| `Q\|CLK\|rising_edge\|cell_fall` | 0.421672 | XN2 +5.289, XN23 +2.940, XN18 +2.212, XP15 +0.948, XP22 +0.897 | 14.455 | 6.616 |
| `Q\|CLK\|rising_edge\|fall_transition` | 0.124671 | XN23 +3.248, XP22 +0.036, XN22 +0.023, XP23 -0.020, XN10 +0.020 | 3.610 | 3.249 |
| `Q_N\|CLK\|rising_edge\|cell_rise` | 0.412219 | XN2 +5.308, XN18 +2.272, XP21 +1.676, XP15 +0.951, XN19 +0.647 | 12.307 | 6.136 |
| `Q_N\|CLK\|rising_edge\|rise_transition` | 0.168673 | XP21 +1.762, XP4 -0.144, XN5 +0.129, XP11 +0.127, XN15 +0.126 | 5.182 | 1.858 |
| `Q_N\|CLK\|rising_edge\|cell_fall` | 0.448952 | XN2 +5.264, XN21 +3.937, XN14 +1.487, XP19 +1.216, XN15 +0.577 | 14.525 | 6.920 |
| `Q_N\|CLK\|rising_edge\|fall_transition` | 0.137788 | XN21 +2.927, XN22 +0.193, XP19 +0.109, XP18 +0.090, XP23 -0.021 | 3.566 | 2.937 |
| `Q\|RESET_B\|clear\|cell_fall` | 0.390839 | XP1 +3.274, XN23 +2.946, XN20 +2.741, XP22 +0.971, XN19 +0.710 | 12.271 | 5.365 |
| `Q\|RESET_B\|clear\|fall_transition` | 0.124903 | XN23 +3.274, XP22 +0.026, XP12 -0.015, XN11 +0.007, XN10 -0.005 | 3.349 | 3.274 |
| `Q_N\|RESET_B\|preset\|cell_rise` | 0.385582 | XP1 +3.275, XN20 +2.652, XP21 +1.788, XN19 +0.790, XN1 -0.480 | 9.795 | 4.679 |
| `Q_N\|RESET_B\|preset\|rise_transition` | 0.173977 | XP21 +1.738, XP18 +0.142, XN19 +0.116, XN8 +0.102, XP13 -0.086 | 3.149 | 1.765 |
| `Q\|SET_B\|preset\|cell_rise` | 0.344501 | XP20 +2.763, XN22 +2.466, XP23 +1.486, XN21 -0.413, XN19 -0.287 | 8.442 | 4.033 |
| `Q\|SET_B\|preset\|rise_transition` | 0.16521 | XP23 +1.692, XN21 -0.164, XN19 -0.131, XN13 -0.090, XN7 -0.087 | 2.583 | 1.714 |
| `Q_N\|SET_B\|clear\|cell_fall` | 0.301052 | XN21 +3.700, XP20 +2.638, XN19 -0.288, XN18 -0.203, XN22 -0.150 | 7.280 | 4.562 |
| `Q_N\|SET_B\|clear\|fall_transition` | 0.131639 | XN21 +2.898, XN17 +0.287, XN22 +0.062, XN16 +0.039, XP19 +0.020 | 3.499 | 2.913 |
| `D\|CLK\|setup_rising\|rise_constraint` | 0.173338 | XN6 +7.228, XN2 -4.937, XN8 +2.064, XN7 +0.932, XP10 +0.709 | 18.377 | 9.105 |
| `D\|CLK\|setup_rising\|fall_constraint` | 0.180944 | XN2 -5.770, XP7 +3.239, XN9 +3.080, XP14 +0.500, XP15 -0.500 | 16.760 | 7.406 |
| `D\|CLK\|hold_rising\|rise_constraint` | -0.152844 | XN6 -7.259, XN2 +4.702, XN8 -1.975, XN7 -0.859, XN9 +0.650 | 18.280 | 8.987 |
| `D\|CLK\|hold_rising\|fall_constraint` | -0.119225 | XN2 +5.155, XP7 -3.247, XN9 -1.630, XN15 +0.728, XP8 -0.709 | 14.749 | 6.465 |
| `SCD\|CLK\|setup_rising\|rise_constraint` | 0.202522 | XN5 +7.667, XN2 -4.924, XN8 +2.134, XN4 +1.646, XP10 +0.710 | 19.565 | 9.559 |
| `SCD\|CLK\|setup_rising\|fall_constraint` | 0.206361 | XN2 -5.759, XP4 +3.607, XN9 +3.136, XP5 +1.010, XP14 +0.500 | 18.244 | 7.650 |
| `SCD\|CLK\|hold_rising\|rise_constraint` | -0.175716 | XN5 -7.539, XN2 +4.662, XN8 -2.138, XN4 -1.422, XN9 +0.599 | 19.414 | 9.295 |
| `SCD\|CLK\|hold_rising\|fall_constraint` | -0.140392 | XN2 +5.168, XP4 -3.475, XN9 -1.738, XP5 -0.896, XP8 -0.866 | 16.168 | 6.690 |
| `SCE\|CLK\|setup_rising\|rise_constraint` | 0.192977 | XN0 +6.071, XN2 -5.811, XN9 +3.073, XP5 +1.647, XN4 +0.943 | 23.133 | 9.260 |
| `SCE\|CLK\|setup_rising\|fall_constraint` | 0.188891 | XN2 -7.188, XP0 +4.432, XN7 +2.692, XN8 +2.618, XN0 -2.238 | 24.251 | 9.705 |
| `SCE\|CLK\|hold_rising\|rise_constraint` | -0.1301 | XN0 -6.985, XN2 +5.160, XP5 -1.584, XN9 -1.492, XP8 -0.721 | 20.905 | 9.081 |
| `SCE\|CLK\|hold_rising\|fall_constraint` | -0.106741 | XN2 +5.211, XP6 -3.479, XN9 -1.611, XP8 -0.725, XN15 +0.650 | 14.831 | 6.619 |
| `RESET_B\|CLK\|recovery_rising\|rise_constraint` | 0.0874599 | XN1 +7.247, XN2 -5.447, XN15 +0.974, XP9 +0.883, XP10 +0.740 | 17.862 | 9.221 |
| `RESET_B\|CLK\|removal_rising\|rise_constraint` | -0.0624829 | XN1 -7.187, XN2 +5.187, XP9 -0.844, XN13 -0.781, XP13 +0.694 | 17.709 | 9.036 |
| `SET_B\|CLK\|recovery_rising\|rise_constraint` | 0.0246106 | XN2 -8.932, XN10 +8.148, XP15 -0.898, XN9 +0.712, XN19 +0.656 | 22.750 | 12.216 |
| `SET_B\|CLK\|removal_rising\|rise_constraint` | 0.0591054 | XN10 -6.531, XN2 +5.250, XN13 +2.094, XN9 -1.313, XN12 +0.937 | 17.937 | 8.814 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint` | 0.22556 | XN2 +9.398, XP15 +0.836, XP2 -0.834, XN18 +0.214, XN16 -0.177 | 11.973 | 9.477 |
| `CLK\|CLK\|min_pulse_width\|fall_constraint` | 0.215537 | XP2 +4.027, XN2 -2.744, XN8 +2.336, XP10 +0.322, XN3 -0.250 | 11.086 | 5.434 |
| `RESET_B\|RESET_B\|min_pulse_width\|fall_constraint` | 0.275522 | XP1 +5.889, XN20 +2.000, XN1 -1.759, XN11 -0.751, XP22 +0.259 | 11.585 | 6.516 |
| `SET_B\|SET_B\|min_pulse_width\|fall_constraint` | 0.296775 | XP20 +4.320, XN22 +2.460, XN21 -0.781, XP11 +0.643, XN15 +0.456 | 10.626 | 5.125 |

## Rise and fall pulled apart

These transistors move the rise table of a pair one way and its fall table the other way. Where both sizes are within a few hundredths of a ps for a delay or a tenth of a ps for a constraint, the two runs differ by little more than the simulation's own step and the search's resolution.

| pair | transistor | rise slope times sigma (ps) | fall slope times sigma (ps) |
|---|---|---|---|
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN1 | -0.000 | +0.025 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN10 | -0.002 | +0.027 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN13 | -0.001 | +0.138 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN17 | +0.011 | -0.003 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN19 | -0.037 | +0.026 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN2 | +9.398 | -2.744 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN20 | +0.004 | -0.001 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN23 | -0.014 | +0.000 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN4 | -0.000 | +0.000 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN6 | -0.000 | +0.131 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN8 | -0.007 | +2.336 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP11 | +0.001 | -0.001 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP14 | +0.028 | -0.009 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP15 | +0.836 | -0.056 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP17 | -0.004 | +0.027 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP19 | -0.018 | +0.019 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP2 | -0.834 | +4.027 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP6 | +0.001 | -0.001 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP8 | -0.001 | +0.002 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP9 | -0.002 | +0.032 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN10 | +0.013 | -0.092 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN11 | -0.003 | +0.001 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN12 | -0.062 | +0.450 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN15 | -0.027 | +0.728 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN20 | -0.004 | +0.012 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN22 | +0.013 | -0.079 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN23 | -0.042 | +0.002 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN6 | -7.259 | +0.450 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN7 | -0.859 | +0.020 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN9 | +0.650 | -1.630 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP0 | -0.003 | +0.001 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP1 | +0.027 | -0.059 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP10 | -0.635 | +0.202 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP13 | +0.334 | -0.025 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP14 | +0.242 | -0.001 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP16 | +0.002 | -0.002 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP18 | +0.024 | -0.004 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP19 | +0.021 | -0.032 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP21 | -0.008 | +0.001 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP22 | -0.044 | +0.001 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP3 | -0.023 | +0.393 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP7 | +0.188 | -3.247 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP9 | -0.059 | +0.024 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN10 | -0.009 | +0.398 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN12 | +0.023 | -0.029 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN13 | +0.209 | -0.049 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN14 | -0.151 | +0.003 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN15 | +0.500 | -0.136 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN18 | +0.010 | -0.189 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN21 | +0.010 | -0.017 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN22 | -0.059 | +0.003 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN23 | +0.001 | -0.068 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN6 | +7.228 | -0.468 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN9 | -0.213 | +3.080 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP0 | +0.002 | -0.001 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP10 | +0.709 | -0.097 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP12 | -0.080 | +0.026 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP14 | -0.027 | +0.500 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP15 | +0.010 | -0.500 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP19 | -0.001 | +0.013 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP20 | -0.001 | +0.008 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP22 | +0.001 | -0.117 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP3 | -0.100 | +0.149 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP7 | -0.184 | +3.239 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN1 | -0.015 | +0.007 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN14 | -0.141 | +1.487 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN18 | +2.272 | -0.018 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XN21 | -0.055 | +3.937 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP10 | +0.023 | -0.006 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP15 | +0.951 | -0.086 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP19 | -0.058 | +1.216 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP20 | +0.018 | -0.006 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP21 | +1.676 | -0.040 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP3 | -0.112 | +0.558 |
| `Q_N\|CLK\|rising_edge\|cell_rise/cell_fall` | XP5 | -0.023 | +0.001 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN10 | +0.048 | -0.002 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN13 | +0.082 | -0.018 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN14 | -0.121 | +0.018 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN15 | +0.126 | -0.016 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN16 | +0.114 | -0.002 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN18 | +0.125 | -0.007 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN21 | -0.012 | +2.927 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN22 | -0.088 | +0.193 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN3 | -0.123 | +0.017 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XN9 | -0.001 | +0.002 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP12 | -0.000 | +0.002 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP19 | -0.101 | +0.109 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP20 | +0.101 | -0.001 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP21 | +1.762 | -0.008 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP22 | +0.110 | -0.012 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP3 | -0.091 | +0.009 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP5 | -0.111 | +0.002 |
| `Q_N\|CLK\|rising_edge\|rise_transition/fall_transition` | XP9 | -0.062 | +0.003 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN10 | -0.005 | +0.026 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN13 | +0.000 | -0.010 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN14 | +1.477 | -0.175 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN18 | -0.020 | +2.212 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN20 | -0.012 | +0.021 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN22 | +2.854 | -0.012 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN23 | -0.047 | +2.940 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN9 | -0.014 | +0.003 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP11 | -0.001 | +0.001 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP12 | -0.006 | +0.030 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP13 | +0.008 | -0.021 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP15 | -0.088 | +0.948 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP19 | +1.168 | -0.038 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP22 | -0.052 | +0.897 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP23 | +1.526 | -0.059 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP3 | +0.544 | -0.148 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP6 | -0.001 | +0.023 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN13 | +0.094 | -0.010 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN17 | +0.002 | -0.002 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN21 | -0.027 | +0.004 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN23 | -0.002 | +3.248 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN4 | +0.058 | -0.000 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN8 | +0.095 | -0.008 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN9 | -0.004 | +0.003 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP12 | -0.002 | +0.020 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP15 | -0.002 | +0.001 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP16 | -0.000 | +0.010 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP19 | +0.013 | -0.003 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP21 | +0.002 | -0.018 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP23 | +1.726 | -0.020 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP3 | -0.001 | +0.014 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP5 | +0.095 | -0.001 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN0 | -0.020 | +0.001 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN10 | +0.021 | -0.101 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN11 | -0.012 | +0.005 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN12 | -0.093 | +0.475 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN13 | -0.001 | +0.298 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN15 | -0.027 | +0.720 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN16 | -0.031 | +0.001 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN23 | -0.011 | +0.002 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN4 | -1.422 | +0.306 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN5 | -7.539 | +0.134 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN9 | +0.599 | -1.738 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP1 | +0.002 | -0.025 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP10 | -0.566 | +0.243 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP13 | +0.325 | -0.028 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP16 | -0.020 | +0.002 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP18 | +0.005 | -0.022 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP21 | -0.019 | +0.002 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP22 | -0.039 | +0.001 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP4 | +0.084 | -3.475 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP5 | +0.119 | -0.896 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN12 | +0.023 | -0.039 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN13 | +0.200 | -0.053 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN14 | -0.145 | +0.001 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN15 | +0.448 | -0.175 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN19 | +0.001 | -0.037 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN20 | -0.000 | +0.026 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN4 | +1.646 | -0.303 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN5 | +7.667 | -0.039 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN7 | +0.001 | -0.003 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN9 | -0.200 | +3.136 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP1 | +0.001 | -0.011 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP10 | +0.710 | -0.114 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP11 | -0.004 | +0.015 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP12 | -0.077 | +0.044 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP14 | -0.025 | +0.500 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP15 | +0.008 | -0.450 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP17 | +0.010 | -0.005 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP19 | -0.016 | +0.008 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP22 | +0.001 | -0.088 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP23 | -0.005 | +0.027 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP3 | -0.095 | +0.156 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP4 | -0.033 | +3.607 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP5 | -0.121 | +1.010 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN1 | +0.024 | -0.007 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN17 | +0.024 | -0.000 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN19 | +0.002 | -0.003 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN5 | +0.033 | -0.014 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP1 | +0.001 | -0.006 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP13 | -0.018 | +0.000 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP16 | +0.025 | -0.002 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP17 | +0.016 | -0.010 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP21 | -0.001 | +0.001 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP4 | -0.614 | +0.023 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP9 | +0.018 | -0.004 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN0 | +6.071 | -2.238 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN11 | +0.021 | -0.001 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN12 | -0.032 | +0.032 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN13 | -0.049 | +0.235 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN15 | -0.152 | +0.396 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN17 | -0.009 | +0.004 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN21 | -0.017 | +0.008 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN22 | +0.007 | -0.043 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN23 | -0.056 | +0.000 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN4 | +0.943 | -0.004 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN6 | -0.282 | +1.430 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN7 | -0.138 | +2.692 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN9 | +3.073 | -0.230 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP0 | -0.424 | +4.432 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP1 | -0.009 | +0.002 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP10 | -0.085 | +0.687 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP14 | +0.475 | -0.020 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP15 | -0.500 | +0.021 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP22 | -0.088 | +0.001 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP23 | +0.004 | -0.004 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP3 | +0.173 | -0.082 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP5 | +1.647 | -0.073 |
