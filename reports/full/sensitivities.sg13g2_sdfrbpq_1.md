# Sensitivities of sg13g2_sdfrbpq_1

This report shows how far each arc of the cell moves when the threshold of one transistor moves by its own sigma. For every transistor, ngspice ran the cell twice with that threshold shifted by minus and by plus its sigma and every other transistor at zero, and measured every arc at the middle of its table. The slope is the central difference, the change between the two runs over twice sigma. You read slope times sigma in ps, signed by the transistor's direction, and the linear sum and root-sum-square of its size over all transistors of the arc. A transistor marked `+=` had equal values at both shifts and takes the positive direction.

Made by `bin/epcorner run --scope full` at commit 0fc68a6.

| arc | nominal (ns) | five largest slope times sigma (ps) | linear sum (ps) | root-sum-square (ps) |
|---|---|---|---|---|
| `Q\|CLK\|rising_edge\|cell_rise` | 0.379544 | XN8 +5.315, XN18 +2.657, XP20 +1.643, XN19 +0.957, XP15 +0.636 | 12.045 | 6.278 |
| `Q\|CLK\|rising_edge\|rise_transition` | 0.169491 | XP20 +1.688, XN18 +0.163, XP15 -0.103, XN8 +0.074, XN9 +0.048 | 2.445 | 1.704 |
| `Q\|CLK\|rising_edge\|cell_fall` | 0.365742 | XN8 +5.275, XN20 +3.266, XP18 +1.666, XN15 +0.569, XP9 +0.419 | 12.241 | 6.474 |
| `Q\|CLK\|rising_edge\|fall_transition` | 0.129738 | XN20 +3.234, XP18 +0.160, XN18 -0.031, XN13 -0.024, XN3 +0.024 | 3.757 | 3.239 |
| `Q\|RESET_B\|clear\|cell_fall` | 0.327571 | XP19 +4.152, XN20 +3.488, XN19 -0.303, XN18 -0.255, XP18 +0.059 | 8.477 | 5.438 |
| `Q\|RESET_B\|clear\|fall_transition` | 0.130925 | XN20 +2.837, XN17 +0.486, XN16 +0.118, XP18 +0.057, XP19 +0.052 | 3.704 | 2.882 |
| `D\|CLK\|setup_rising\|rise_constraint` | 0.236662 | XN1 +5.347, XN8 -5.078, XN10 +2.636, XN6 +2.026, XN7 +0.975 | 19.979 | 8.224 |
| `D\|CLK\|setup_rising\|fall_constraint` | 0.223861 | XN8 -5.550, XP2 +2.529, XN14 +1.975, XP7 +1.602, XN5 +1.513 | 17.552 | 6.937 |
| `D\|CLK\|hold_rising\|rise_constraint` | -0.185656 | XN1 -5.233, XN8 +4.543, XN10 -2.075, XN6 -1.761, XN14 +1.496 | 20.800 | 7.758 |
| `D\|CLK\|hold_rising\|fall_constraint` | -0.149864 | XN8 +4.828, XP2 -2.473, XN5 -2.092, XP7 -1.142, XP10 -0.688 | 15.424 | 6.075 |
| `SCD\|CLK\|setup_rising\|rise_constraint` | 0.236566 | XN3 +5.370, XN8 -5.039, XN10 +2.633, XN6 +2.025, XN7 +0.975 | 19.802 | 8.213 |
| `SCD\|CLK\|setup_rising\|fall_constraint` | 0.223888 | XN8 -5.557, XP4 +2.499, XN14 +1.947, XP7 +1.650, XN5 +1.502 | 17.652 | 6.928 |
| `SCD\|CLK\|hold_rising\|rise_constraint` | -0.185663 | XN3 -5.219, XN8 +4.551, XN10 -2.076, XN6 -1.772, XN14 +1.492 | 20.788 | 7.759 |
| `SCD\|CLK\|hold_rising\|fall_constraint` | -0.149851 | XN8 +4.842, XP4 -2.481, XN5 -2.091, XP7 -1.114, XN3 +0.652 | 15.382 | 6.081 |
| `SCE\|CLK\|setup_rising\|rise_constraint` | 0.244328 | XN0 +5.953, XN8 -5.540, XN14 +1.975, XP7 +1.615, XN5 +1.252 | 21.584 | 8.776 |
| `SCE\|CLK\|setup_rising\|fall_constraint` | 0.259076 | XN8 -5.083, XP0 +2.679, XN10 +2.633, XN6 +1.978, XN2 +1.554 | 19.550 | 7.026 |
| `SCE\|CLK\|hold_rising\|rise_constraint` | -0.177037 | XN0 -5.952, XN8 +4.829, XN5 -1.299, XP7 -1.129, XP3 -0.742 | 18.690 | 8.001 |
| `SCE\|CLK\|hold_rising\|fall_constraint` | -0.153338 | XN8 +4.840, XP1 -2.722, XN5 -1.493, XP7 -1.103, XP10 -0.640 | 14.777 | 5.981 |
| `RESET_B\|CLK\|recovery_rising\|rise_constraint` | 0.197906 | XN7 +11.078, XN8 -7.705, XN10 +3.131, XN6 +0.969, XP8 +0.843 | 26.707 | 13.944 |
| `RESET_B\|CLK\|removal_rising\|rise_constraint` | -0.148135 | XN7 -7.407, XN8 +4.844, XN10 -2.281, XN6 -0.937, XP14 -0.562 | 18.251 | 9.245 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint` | 0.2108 | XN8 +9.557, XP15 +0.880, XP8 -0.707, XN16 -0.417, XP9 -0.255 | 12.369 | 9.639 |
| `CLK\|CLK\|min_pulse_width\|fall_constraint` | 0.219186 | XP8 +3.950, XN8 -2.959, XN10 +2.564, XP14 +0.301, XN6 +0.186 | 11.102 | 5.584 |
| `RESET_B\|RESET_B\|min_pulse_width\|fall_constraint` | 0.308745 | XP19 +7.682, XN20 +2.113, XN19 -0.605, XP20 -0.431, XN18 -0.258 | 11.646 | 8.006 |

## Rise and fall pulled apart

These transistors move the rise table of a pair one way and its fall table the other way. Where both sizes are within a few hundredths of a ps for a delay or a tenth of a ps for a constraint, the two runs differ by little more than the simulation's own step and the search's resolution.

| pair | transistor | rise slope times sigma (ps) | fall slope times sigma (ps) |
|---|---|---|---|
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN10 | -0.067 | +2.564 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN12 | -0.001 | +0.086 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN13 | -0.002 | +0.012 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN14 | +0.001 | -0.147 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN2 | +0.004 | -0.003 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN20 | -0.011 | +0.006 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XN8 | +9.557 | -2.959 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP10 | -0.002 | +0.081 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP12 | +0.016 | -0.128 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP13 | +0.002 | -0.005 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP15 | +0.880 | -0.088 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP16 | -0.000 | +0.001 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP18 | -0.021 | +0.001 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP19 | +0.004 | -0.002 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP2 | -0.001 | +0.002 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP20 | +0.001 | -0.009 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP4 | +0.001 | -0.001 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP6 | -0.003 | +0.003 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP7 | -0.002 | +0.002 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP8 | -0.707 | +3.950 |
| `CLK\|CLK\|min_pulse_width\|rise_constraint/fall_constraint` | XP9 | -0.255 | +0.033 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN1 | -5.233 | +0.615 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN11 | -0.130 | +0.247 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN13 | +0.007 | -0.002 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN14 | +1.496 | -0.254 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN15 | -0.124 | +0.002 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN16 | +0.001 | -0.059 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN2 | -0.406 | +0.007 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN20 | -0.082 | +0.011 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN3 | +0.425 | -0.017 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN4 | +0.006 | -0.000 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN5 | +0.156 | -2.092 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN6 | -1.761 | +0.024 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP12 | +0.564 | -0.016 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP13 | -0.019 | +0.002 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP14 | -0.294 | +0.385 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP17 | -0.045 | +0.005 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP19 | +0.007 | -0.019 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP2 | +0.262 | -2.473 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP5 | -0.675 | +0.101 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP7 | +0.011 | -1.142 |
| `D\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP9 | -0.151 | +0.440 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN1 | +5.347 | -0.551 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN11 | +0.158 | -0.102 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN12 | +0.066 | -0.045 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN14 | -0.233 | +1.975 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN15 | +0.022 | -0.136 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN16 | +0.085 | -0.013 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN5 | -0.145 | +1.513 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN6 | +2.026 | -0.016 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP11 | -0.026 | +0.266 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP14 | +0.559 | -0.100 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP16 | -0.024 | +0.002 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP17 | +0.000 | -0.016 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP2 | -0.199 | +2.529 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP3 | -0.004 | +0.001 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP5 | +0.500 | -0.082 |
| `D\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP9 | +0.127 | -0.325 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN14 | -0.002 | +0.221 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN18 | +2.657 | -0.031 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN20 | -0.073 | +3.266 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XN6 | -0.002 | +0.003 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP11 | -0.001 | +0.001 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP12 | +0.002 | -0.023 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP18 | -0.004 | +1.666 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP2 | +0.002 | -0.001 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP20 | +1.643 | -0.047 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP6 | +0.005 | -0.000 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP7 | -0.000 | +0.004 |
| `Q\|CLK\|rising_edge\|cell_rise/cell_fall` | XP9 | -0.138 | +0.419 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN11 | +0.005 | -0.000 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN14 | +0.009 | -0.011 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN16 | +0.008 | -0.017 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN17 | -0.045 | +0.016 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN18 | +0.163 | -0.031 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN19 | -0.026 | +0.000 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN20 | -0.003 | +3.234 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN5 | -0.014 | +0.023 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN6 | +0.013 | -0.020 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XN8 | +0.074 | -0.005 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP1 | +0.005 | -0.001 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP10 | -0.002 | +0.000 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP15 | -0.103 | +0.005 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP17 | +0.002 | -0.002 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP20 | +1.688 | -0.007 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP3 | +0.002 | -0.020 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP4 | -0.003 | +0.023 |
| `Q\|CLK\|rising_edge\|rise_transition/fall_transition` | XP9 | +0.019 | -0.006 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN11 | -0.116 | +0.238 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN14 | +1.492 | -0.234 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN16 | +0.026 | -0.066 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN18 | -0.026 | +0.180 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN19 | +0.001 | -0.076 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN3 | -5.219 | +0.652 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN4 | -0.376 | +0.021 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN5 | +0.130 | -2.091 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN6 | -1.772 | +0.023 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN9 | +0.010 | -0.099 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP12 | +0.599 | -0.069 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP13 | -0.004 | +0.001 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP14 | -0.298 | +0.370 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP16 | -0.006 | +0.002 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP17 | -0.032 | +0.001 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP4 | +0.240 | -2.481 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP5 | -0.707 | +0.141 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP6 | +0.023 | -0.022 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP7 | +0.018 | -1.114 |
| `SCD\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP9 | -0.162 | +0.475 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN0 | -0.001 | +0.001 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN11 | +0.140 | -0.131 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN12 | +0.085 | -0.060 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN13 | -0.008 | +0.000 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN14 | -0.221 | +1.947 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN15 | +0.023 | -0.104 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN16 | +0.062 | -0.003 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN18 | +0.035 | -0.001 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN19 | -0.059 | +0.026 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN20 | +0.001 | -0.060 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN3 | +5.370 | -0.532 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN5 | -0.098 | +1.502 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN6 | +2.025 | -0.049 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN7 | +0.975 | -0.013 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP11 | -0.004 | +0.236 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP13 | -0.005 | +0.009 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP14 | +0.590 | -0.114 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP17 | +0.000 | -0.038 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP18 | +0.036 | -0.012 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP4 | -0.197 | +2.499 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP5 | +0.500 | -0.098 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP7 | -0.001 | +1.650 |
| `SCD\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP9 | +0.134 | -0.326 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN13 | -0.008 | +0.022 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN15 | +0.000 | -0.022 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN2 | +0.042 | -0.017 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN20 | -0.007 | +0.019 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN3 | -0.015 | +0.265 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XN6 | -0.007 | +0.039 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP0 | +0.358 | -0.001 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP13 | +0.026 | -0.024 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP19 | -0.022 | +0.025 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP2 | +0.004 | -0.394 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP4 | -0.622 | +0.005 |
| `SCE\|CLK\|hold_rising\|rise_constraint/fall_constraint` | XP6 | -0.003 | +0.023 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN0 | +5.953 | -0.799 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN1 | -0.205 | +0.794 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN11 | -0.122 | +0.159 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN12 | -0.035 | +0.086 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN13 | +0.004 | -0.001 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN14 | +1.975 | -0.235 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN15 | -0.130 | +0.047 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN16 | -0.002 | +0.060 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN19 | +0.006 | -0.066 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN2 | -0.035 | +1.554 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN20 | -0.056 | +0.003 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN5 | +1.252 | -0.003 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XN6 | -0.005 | +1.978 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP0 | -0.311 | +2.679 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP11 | +0.262 | -0.002 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP14 | -0.104 | +0.530 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP16 | -0.026 | +0.002 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP18 | -0.011 | +0.020 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP20 | +0.026 | -0.049 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP3 | +0.790 | -0.034 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP4 | +0.571 | -0.101 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP5 | -0.041 | +0.390 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP6 | -0.004 | +0.020 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP7 | +1.615 | -0.021 |
| `SCE\|CLK\|setup_rising\|rise_constraint/fall_constraint` | XP9 | -0.332 | +0.130 |
