# Statistical corners

Made by `bin/epcorner run --scope full` at commit 0fc68a6.

Each arc of the slow corner has every transistor's threshold shifted by 3 of its own sigma in the direction that makes the arc larger, and the fast corner the other way, with the directions from the sensitivity table. The implied sigma is the corner's distance from nominal over 3 at the arc's reference point, the middle of its table. The linear prediction is the sum over transistors of the absolute slope times sigma. An implied sigma must lie within 30 % of the prediction or within 0.2 ps, whichever is larger. The ordering margin is the least distance of either corner from nominal over every point of the table, as the library prints it, and must not fall below zero.

| cell | arc | nominal (ns) | slow (ns) | fast (ns) | slow sigma (ps) | fast sigma (ps) | linear (ps) | slow ratio | fast ratio | ordering margin (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_rise | 0.38836 | 0.42577 | 0.35240 | 12.471 | 11.986 | 12.510 | 0.997 | 0.958 | 17.69 | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|rise_transition | 0.16494 | 0.16998 | 0.16006 | 1.680 | 1.629 | 3.895 | 0.431 | 0.418 | -0.75 | miss |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|cell_fall | 0.34698 | 0.38390 | 0.31278 | 12.309 | 11.398 | 11.986 | 1.027 | 0.951 | 12.94 | pass |
| sg13g2_dfrbp_1 | Q\|CLK\|rising_edge\|fall_transition | 0.12389 | 0.13450 | 0.11485 | 3.537 | 3.013 | 3.661 | 0.966 | 0.823 | 0.74 | pass |
| sg13g2_dfrbp_1 | Q_N\|CLK\|rising_edge\|cell_rise | 0.34732 | 0.37814 | 0.31810 | 10.273 | 9.740 | 10.038 | 1.023 | 0.97 | 9.42 | pass |
| sg13g2_dfrbp_1 | Q_N\|CLK\|rising_edge\|rise_transition | 0.16973 | 0.17523 | 0.16444 | 1.834 | 1.764 | 3.621 | 0.507 | 0.487 | 1.31 | miss |
| sg13g2_dfrbp_1 | Q_N\|CLK\|rising_edge\|cell_fall | 0.36558 | 0.40270 | 0.33024 | 12.372 | 11.779 | 12.052 | 1.027 | 0.977 | 12.99 | pass |
| sg13g2_dfrbp_1 | Q_N\|CLK\|rising_edge\|fall_transition | 0.14122 | 0.15239 | 0.13173 | 3.724 | 3.162 | 3.511 | 1.061 | 0.901 | -0.67 | miss |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|cell_fall | 0.44528 | 0.48435 | 0.40904 | 13.024 | 12.080 | 12.698 | 1.026 | 0.951 | 20.09 | pass |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|fall_transition | 0.12447 | 0.13518 | 0.11533 | 3.568 | 3.047 | 3.463 | 1.03 | 0.88 | 1.05 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|cell_rise | 0.44387 | 0.47684 | 0.41273 | 10.991 | 10.382 | 10.644 | 1.033 | 0.975 | 16.88 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|rise_transition | 0.17679 | 0.18443 | 0.17062 | 2.544 | 2.059 | 2.823 | 0.901 | 0.729 | 1.50 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | 0.16701 | 0.22487 | 0.11083 | 19.286 | 18.729 | 19.149 | 1.007 | 0.978 | 22.27 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|fall_constraint | 0.14759 | 0.19381 | 0.10330 | 15.406 | 14.762 | 15.216 | 1.012 | 0.97 | 21.56 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|rise_constraint | -0.12989 | -0.03854 | -0.21638 | 30.449 | 28.830 | 29.519 | 1.032 | 0.977 | 21.29 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|fall_constraint | -0.05763 | -0.01776 | -0.09875 | 13.291 | 13.707 | 13.555 | 0.981 | 1.011 | 9.37 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | 0.16963 | 0.22843 | 0.11318 | 19.602 | 18.815 | 19.317 | 1.015 | 0.974 | 22.96 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | -0.15189 | -0.09764 | -0.20793 | 18.085 | 18.678 | 18.409 | 0.982 | 1.015 | 19.52 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | 0.23884 | 0.27468 | 0.20263 | 11.947 | 12.069 | 12.161 | 0.982 | 0.992 | 1.38 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | 0.22030 | 0.25374 | 0.18591 | 11.149 | 11.463 | 11.128 | 1.002 | 1.03 | 2.39 | pass |
| sg13g2_dfrbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | 0.35331 | 0.38867 | 0.31736 | 11.789 | 11.982 | 12.175 | 0.968 | 0.984 | 0.44 | pass |
| sg13g2_dfrbp_2 | Q\|CLK\|rising_edge\|cell_rise | 0.38123 | 0.41985 | 0.34384 | 12.873 | 12.464 | 12.722 | 1.012 | 0.98 | 21.80 | pass |
| sg13g2_dfrbp_2 | Q\|CLK\|rising_edge\|rise_transition | 0.08772 | 0.08987 | 0.08584 | 0.716 | 0.625 | 1.956 | 0.366 | 0.32 | -0.90 | miss |
| sg13g2_dfrbp_2 | Q\|CLK\|rising_edge\|cell_fall | 0.33834 | 0.37263 | 0.30619 | 11.428 | 10.717 | 11.081 | 1.031 | 0.967 | 15.03 | pass |
| sg13g2_dfrbp_2 | Q\|CLK\|rising_edge\|fall_transition | 0.06912 | 0.07310 | 0.06556 | 1.328 | 1.185 | 1.313 | 1.011 | 0.903 | 0.64 | pass |
| sg13g2_dfrbp_2 | Q_N\|CLK\|rising_edge\|cell_rise | 0.29965 | 0.32850 | 0.27226 | 9.617 | 9.130 | 9.401 | 1.023 | 0.971 | 9.46 | pass |
| sg13g2_dfrbp_2 | Q_N\|CLK\|rising_edge\|rise_transition | 0.09879 | 0.10215 | 0.09567 | 1.121 | 1.040 | 1.732 | 0.647 | 0.601 | 1.25 | miss |
| sg13g2_dfrbp_2 | Q_N\|CLK\|rising_edge\|cell_fall | 0.32997 | 0.36335 | 0.29772 | 11.129 | 10.750 | 10.992 | 1.013 | 0.978 | 12.42 | pass |
| sg13g2_dfrbp_2 | Q_N\|CLK\|rising_edge\|fall_transition | 0.09799 | 0.10333 | 0.09311 | 1.780 | 1.624 | 1.767 | 1.007 | 0.919 | -0.84 | miss |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|cell_fall | 0.44223 | 0.49429 | 0.39662 | 17.353 | 15.205 | 16.227 | 1.069 | 0.937 | 30.43 | pass |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|fall_transition | 0.07036 | 0.07454 | 0.06665 | 1.394 | 1.237 | 1.332 | 1.047 | 0.928 | 1.10 | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|cell_rise | 0.39942 | 0.44424 | 0.35995 | 14.943 | 13.157 | 14.006 | 1.067 | 0.939 | 21.85 | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|rise_transition | 0.11309 | 0.11912 | 0.10803 | 2.012 | 1.686 | 2.042 | 0.985 | 0.825 | 1.58 | pass |
| sg13g2_dfrbp_2 | D\|CLK\|setup_rising\|rise_constraint | 0.16577 | 0.22387 | 0.10902 | 19.367 | 18.916 | 19.026 | 1.018 | 0.994 | 22.36 | pass |
| sg13g2_dfrbp_2 | D\|CLK\|setup_rising\|fall_constraint | 0.14801 | 0.19426 | 0.10367 | 15.418 | 14.780 | 15.152 | 1.018 | 0.975 | 21.74 | pass |
| sg13g2_dfrbp_2 | D\|CLK\|hold_rising\|rise_constraint | -0.12811 | -0.03445 | -0.21578 | 31.220 | 29.223 | 29.969 | 1.042 | 0.975 | 21.62 | pass |
| sg13g2_dfrbp_2 | D\|CLK\|hold_rising\|fall_constraint | -0.05919 | -0.01811 | -0.10172 | 13.696 | 14.176 | 13.974 | 0.98 | 1.014 | 10.37 | pass |
| sg13g2_dfrbp_2 | RESET_B\|CLK\|recovery_rising\|rise_constraint | 0.16842 | 0.22741 | 0.11165 | 19.662 | 18.924 | 19.360 | 1.016 | 0.977 | 22.98 | pass |
| sg13g2_dfrbp_2 | RESET_B\|CLK\|removal_rising\|rise_constraint | -0.15325 | -0.09908 | -0.20935 | 18.057 | 18.702 | 18.344 | 0.984 | 1.02 | 19.45 | pass |
| sg13g2_dfrbp_2 | CLK\|CLK\|min_pulse_width\|rise_constraint | 0.24633 | 0.28325 | 0.20977 | 12.308 | 12.186 | 12.232 | 1.006 | 0.996 | 12.42 | pass |
| sg13g2_dfrbp_2 | CLK\|CLK\|min_pulse_width\|fall_constraint | 0.22028 | 0.25368 | 0.18613 | 11.134 | 11.383 | 11.219 | 0.992 | 1.015 | 2.63 | pass |
| sg13g2_dfrbp_2 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | 0.35295 | 0.38849 | 0.31722 | 11.845 | 11.910 | 12.173 | 0.973 | 0.978 | 10.87 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_rise | 0.37954 | 0.41727 | 0.34480 | 12.575 | 11.580 | 12.045 | 1.044 | 0.961 | 14.51 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|rise_transition | 0.16949 | 0.17488 | 0.16433 | 1.795 | 1.721 | 2.445 | 0.734 | 0.704 | 0.62 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_fall | 0.36574 | 0.40365 | 0.33036 | 12.637 | 11.795 | 12.241 | 1.032 | 0.963 | 13.85 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|fall_transition | 0.12974 | 0.14072 | 0.12032 | 3.661 | 3.140 | 3.757 | 0.975 | 0.836 | 1.55 | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|cell_fall | 0.32757 | 0.35359 | 0.30300 | 8.673 | 8.189 | 8.477 | 1.023 | 0.966 | 7.43 | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|fall_transition | 0.13092 | 0.14247 | 0.12113 | 3.849 | 3.265 | 3.704 | 1.039 | 0.882 | 0.24 | pass |
| sg13g2_sdfrbpq_1 | D\|CLK\|setup_rising\|rise_constraint | 0.23666 | 0.29766 | 0.17855 | 20.334 | 19.370 | 19.979 | 1.018 | 0.97 | 27.26 | pass |
| sg13g2_sdfrbpq_1 | D\|CLK\|setup_rising\|fall_constraint | 0.22386 | 0.27807 | 0.17287 | 18.069 | 16.998 | 17.552 | 1.029 | 0.968 | 29.30 | pass |
| sg13g2_sdfrbpq_1 | D\|CLK\|hold_rising\|rise_constraint | -0.18566 | -0.12424 | -0.24793 | 20.472 | 20.759 | 20.800 | 0.984 | 0.998 | 23.88 | pass |
| sg13g2_sdfrbpq_1 | D\|CLK\|hold_rising\|fall_constraint | -0.14986 | -0.10472 | -0.19635 | 15.050 | 15.495 | 15.424 | 0.976 | 1.005 | 17.76 | pass |
| sg13g2_sdfrbpq_1 | SCD\|CLK\|setup_rising\|rise_constraint | 0.23657 | 0.29749 | 0.17860 | 20.307 | 19.322 | 19.802 | 1.025 | 0.976 | 27.09 | pass |
| sg13g2_sdfrbpq_1 | SCD\|CLK\|setup_rising\|fall_constraint | 0.22389 | 0.27800 | 0.17297 | 18.038 | 16.973 | 17.652 | 1.022 | 0.961 | 29.19 | pass |
| sg13g2_sdfrbpq_1 | SCD\|CLK\|hold_rising\|rise_constraint | -0.18566 | -0.12401 | -0.24798 | 20.550 | 20.771 | 20.788 | 0.989 | 0.999 | 24.36 | pass |
| sg13g2_sdfrbpq_1 | SCD\|CLK\|hold_rising\|fall_constraint | -0.14985 | -0.10457 | -0.19655 | 15.092 | 15.565 | 15.382 | 0.981 | 1.012 | 17.86 | pass |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|setup_rising\|rise_constraint | 0.24433 | 0.31076 | 0.23994 | 22.143 | 1.462 | 21.584 | 1.026 | 0.068 | -116.25 | miss |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|setup_rising\|fall_constraint | 0.25908 | 0.31926 | 0.22634 | 20.063 | 10.912 | 19.550 | 1.026 | 0.558 | -29.48 | miss |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|hold_rising\|rise_constraint | -0.17704 | -0.12263 | -0.19682 | 18.135 | 6.593 | 18.690 | 0.97 | 0.353 | -66.80 | miss |
| sg13g2_sdfrbpq_1 | SCE\|CLK\|hold_rising\|fall_constraint | -0.15334 | -0.11057 | -0.19781 | 14.255 | 14.825 | 14.777 | 0.965 | 1.003 | -4.06 | miss |
| sg13g2_sdfrbpq_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | 0.19791 | 0.27872 | 0.11873 | 26.938 | 26.393 | 26.707 | 1.009 | 0.988 | -134.52 | miss |
| sg13g2_sdfrbpq_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | -0.14813 | -0.09424 | -0.20369 | 17.966 | 18.518 | 18.251 | 0.984 | 1.015 | 18.67 | pass |
| sg13g2_sdfrbpq_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | 0.21080 | 0.24812 | 0.17424 | 12.441 | 12.188 | 12.369 | 1.006 | 0.985 | 8.38 | pass |
| sg13g2_sdfrbpq_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | 0.21919 | 0.25206 | 0.18467 | 10.959 | 11.506 | 11.102 | 0.987 | 1.036 | 1.42 | pass |
| sg13g2_sdfrbpq_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | 0.30874 | 0.34553 | 0.31615 | 12.260 | -2.468 | 11.646 | 1.053 | -0.212 | -178.52 | miss |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_rise | 0.48652 | 0.53313 | 0.44215 | 15.536 | 14.789 | 15.177 | 1.024 | 0.974 | 25.76 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|rise_transition | 0.16537 | 0.17083 | 0.16028 | 1.821 | 1.697 | 2.799 | 0.65 | 0.606 | 0.04 | miss |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_fall | 0.42167 | 0.46583 | 0.38065 | 14.719 | 13.675 | 14.455 | 1.018 | 0.946 | 19.35 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|fall_transition | 0.12467 | 0.13531 | 0.11557 | 3.547 | 3.032 | 3.610 | 0.983 | 0.84 | 0.19 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_rise | 0.41222 | 0.44932 | 0.37713 | 12.369 | 11.695 | 12.307 | 1.005 | 0.95 | 15.31 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|rise_transition | 0.16867 | 0.17431 | 0.16319 | 1.878 | 1.826 | 5.182 | 0.362 | 0.352 | 1.07 | miss |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_fall | 0.44895 | 0.49415 | 0.40694 | 15.066 | 14.003 | 14.525 | 1.037 | 0.964 | 19.90 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|fall_transition | 0.13779 | 0.14867 | 0.12846 | 3.626 | 3.110 | 3.566 | 1.017 | 0.872 | 1.53 | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|cell_fall | 0.39084 | 0.42948 | 0.35633 | 12.879 | 11.504 | 12.271 | 1.05 | 0.938 | 17.34 | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|fall_transition | 0.12490 | 0.13564 | 0.11573 | 3.579 | 3.058 | 3.349 | 1.069 | 0.913 | 0.66 | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|cell_rise | 0.38558 | 0.41532 | 0.35708 | 9.913 | 9.501 | 9.795 | 1.012 | 0.97 | 11.95 | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|rise_transition | 0.17398 | 0.18077 | 0.16804 | 2.265 | 1.979 | 3.149 | 0.719 | 0.628 | -0.55 | miss |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|cell_rise | 0.34450 | 0.36516 | 0.31987 | 6.888 | 8.210 | 8.442 | 0.816 | 0.973 | -49.22 | miss |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|rise_transition | 0.16521 | 0.17027 | 0.16009 | 1.688 | 1.708 | 2.583 | 0.653 | 0.661 | -4.40 | miss |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|cell_fall | 0.30105 | 0.32299 | 0.27961 | 7.311 | 7.147 | 7.280 | 1.004 | 0.982 | 5.92 | pass |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|fall_transition | 0.13164 | 0.14272 | 0.12217 | 3.694 | 3.155 | 3.499 | 1.056 | 0.902 | 0.25 | pass |
| sg13g2_sdfbbp_1 | D\|CLK\|setup_rising\|rise_constraint | 0.17334 | 0.22922 | 0.11903 | 18.628 | 18.101 | 18.377 | 1.014 | 0.985 | 24.92 | pass |
| sg13g2_sdfbbp_1 | D\|CLK\|setup_rising\|fall_constraint | 0.18094 | 0.23235 | 0.13240 | 17.137 | 16.180 | 16.760 | 1.022 | 0.965 | 25.41 | pass |
| sg13g2_sdfbbp_1 | D\|CLK\|hold_rising\|rise_constraint | -0.15284 | -0.09966 | -0.20686 | 17.728 | 18.006 | 18.280 | 0.97 | 0.985 | 17.73 | pass |
| sg13g2_sdfbbp_1 | D\|CLK\|hold_rising\|fall_constraint | -0.11922 | -0.07595 | -0.16426 | 14.425 | 15.012 | 14.749 | 0.978 | 1.018 | 22.14 | pass |
| sg13g2_sdfbbp_1 | SCD\|CLK\|setup_rising\|rise_constraint | 0.20252 | 0.26306 | 0.14486 | 20.178 | 19.222 | 19.565 | 1.031 | 0.982 | 28.86 | pass |
| sg13g2_sdfbbp_1 | SCD\|CLK\|setup_rising\|fall_constraint | 0.20636 | 0.26158 | 0.15462 | 18.408 | 17.245 | 18.244 | 1.009 | 0.945 | 28.85 | pass |
| sg13g2_sdfbbp_1 | SCD\|CLK\|hold_rising\|rise_constraint | -0.17572 | -0.11946 | -0.23396 | 18.752 | 19.414 | 19.414 | 0.966 | 1.0 | 21.42 | pass |
| sg13g2_sdfbbp_1 | SCD\|CLK\|hold_rising\|fall_constraint | -0.14039 | -0.09370 | -0.18944 | 15.565 | 16.349 | 16.168 | 0.963 | 1.011 | 26.80 | pass |
| sg13g2_sdfbbp_1 | SCE\|CLK\|setup_rising\|rise_constraint | 0.19298 | 0.26196 | 0.15173 | 22.995 | 13.750 | 23.133 | 0.994 | 0.594 | 29.94 | miss |
| sg13g2_sdfbbp_1 | SCE\|CLK\|setup_rising\|fall_constraint | 0.18889 | 0.26309 | 0.14704 | 24.733 | 13.952 | 24.251 | 1.02 | 0.575 | -6.45 | miss |
| sg13g2_sdfbbp_1 | SCE\|CLK\|hold_rising\|rise_constraint | -0.13010 | -0.06962 | -0.15742 | 20.159 | 9.107 | 20.905 | 0.964 | 0.436 | -37.06 | miss |
| sg13g2_sdfbbp_1 | SCE\|CLK\|hold_rising\|fall_constraint | -0.10674 | -0.06341 | -0.15270 | 14.445 | 15.320 | 14.831 | 0.974 | 1.033 | -129.32 | miss |
| sg13g2_sdfbbp_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | 0.08746 | 0.14117 | 0.03458 | 17.905 | 17.625 | 17.862 | 1.002 | 0.987 | 17.73 | pass |
| sg13g2_sdfbbp_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | -0.06248 | -0.01034 | -0.11592 | 17.380 | 17.813 | 17.709 | 0.981 | 1.006 | 12.71 | pass |
| sg13g2_sdfbbp_1 | SET_B\|CLK\|recovery_rising\|rise_constraint | 0.02461 | 0.09307 | -0.04138 | 22.819 | 21.996 | 22.750 | 1.003 | 0.967 | 13.09 | pass |
| sg13g2_sdfbbp_1 | SET_B\|CLK\|removal_rising\|rise_constraint | 0.05911 | 0.11271 | 0.00471 | 17.868 | 18.130 | 17.937 | 0.996 | 1.011 | 15.26 | pass |
| sg13g2_sdfbbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | 0.22556 | 0.26159 | 0.18953 | 12.011 | 12.009 | 11.973 | 1.003 | 1.003 | 1.31 | pass |
| sg13g2_sdfbbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | 0.21554 | 0.24744 | 0.18315 | 10.635 | 10.795 | 11.086 | 0.959 | 0.974 | -9.66 | miss |
| sg13g2_sdfbbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | 0.27552 | 0.30874 | 0.24307 | 11.074 | 10.817 | 11.585 | 0.956 | 0.934 | 11.45 | pass |
| sg13g2_sdfbbp_1 | SET_B\|SET_B\|min_pulse_width\|fall_constraint | 0.29678 | 0.32547 | 0.26389 | 9.565 | 10.963 | 10.626 | 0.9 | 1.032 | -2.52 | miss |
| sg13g2_dllrq_1 | Q\|D\|combinational\|cell_rise | 0.37875 | 0.41453 | 0.34465 | 11.928 | 11.366 | 11.591 | 1.029 | 0.981 | 12.90 | pass |
| sg13g2_dllrq_1 | Q\|D\|combinational\|rise_transition | 0.16645 | 0.17164 | 0.16154 | 1.729 | 1.637 | 2.197 | 0.787 | 0.745 | 0.15 | pass |
| sg13g2_dllrq_1 | Q\|D\|combinational\|cell_fall | 0.32835 | 0.36000 | 0.29954 | 10.549 | 9.604 | 10.087 | 1.046 | 0.952 | 11.73 | pass |
| sg13g2_dllrq_1 | Q\|D\|combinational\|fall_transition | 0.12426 | 0.13489 | 0.11521 | 3.543 | 3.014 | 3.443 | 1.029 | 0.875 | 0.68 | pass |
| sg13g2_dllrq_1 | Q\|GATE_N\|falling_edge\|cell_rise | 0.40417 | 0.43508 | 0.37526 | 10.304 | 9.635 | 10.006 | 1.03 | 0.963 | 14.20 | pass |
| sg13g2_dllrq_1 | Q\|GATE_N\|falling_edge\|rise_transition | 0.16625 | 0.17145 | 0.16156 | 1.734 | 1.562 | 2.824 | 0.614 | 0.553 | 0.17 | miss |
| sg13g2_dllrq_1 | Q\|GATE_N\|falling_edge\|cell_fall | 0.34432 | 0.37580 | 0.31440 | 10.491 | 9.975 | 10.197 | 1.029 | 0.978 | 12.22 | pass |
| sg13g2_dllrq_1 | Q\|GATE_N\|falling_edge\|fall_transition | 0.12429 | 0.13492 | 0.11521 | 3.542 | 3.027 | 3.311 | 1.07 | 0.914 | -0.60 | miss |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|cell_fall | 0.26425 | 0.28532 | 0.24392 | 7.024 | 6.775 | 6.921 | 1.015 | 0.979 | 4.19 | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|fall_transition | 0.12885 | 0.13981 | 0.11942 | 3.654 | 3.143 | 3.473 | 1.052 | 0.905 | -1.26 | miss |
| sg13g2_dllrq_1 | Q\|RESET_B\|preset\|cell_rise | 0.28083 | 0.30562 | 0.25678 | 8.265 | 8.014 | 8.148 | 1.014 | 0.984 | 6.29 | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|preset\|rise_transition | 0.16731 | 0.17268 | 0.16266 | 1.791 | 1.550 | 1.886 | 0.95 | 0.822 | -2.86 | miss |
| sg13g2_dllrq_1 | D\|GATE_N\|setup_rising\|rise_constraint | 0.07756 | 0.12435 | 0.03214 | 15.596 | 15.139 | 15.301 | 1.019 | 0.989 | 16.13 | pass |
| sg13g2_dllrq_1 | D\|GATE_N\|setup_rising\|fall_constraint | 0.15946 | 0.19761 | 0.12204 | 12.715 | 12.475 | 12.640 | 1.006 | 0.987 | 11.24 | pass |
| sg13g2_dllrq_1 | D\|GATE_N\|hold_rising\|rise_constraint | -0.07224 | -0.02641 | -0.11946 | 15.277 | 15.739 | 15.475 | 0.987 | 1.017 | 16.08 | pass |
| sg13g2_dllrq_1 | D\|GATE_N\|hold_rising\|fall_constraint | -0.14591 | -0.10657 | -0.18528 | 13.111 | 13.125 | 13.307 | 0.985 | 0.986 | 11.28 | pass |
| sg13g2_dllrq_1 | RESET_B\|GATE_N\|recovery_rising\|rise_constraint | -0.05148 | -0.00527 | -0.09800 | 15.403 | 15.507 | 15.538 | 0.991 | 0.998 | 11.19 | pass |
| sg13g2_dllrq_1 | RESET_B\|GATE_N\|removal_rising\|rise_constraint | 0.06724 | 0.11675 | 0.01882 | 16.503 | 16.141 | 16.348 | 1.009 | 0.987 | 12.54 | pass |
| sg13g2_dllrq_1 | GATE_N\|GATE_N\|min_pulse_width\|fall_constraint | 0.23604 | 0.26332 | 0.20720 | 9.095 | 9.612 | 9.256 | 0.983 | 1.038 | -5.55 | miss |
| sg13g2_dllrq_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | 0.22054 | 0.25217 | 0.20590 | 10.545 | 4.879 | 11.155 | 0.945 | 0.437 | 7.57 | miss |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | 0.27212 | 0.29761 | 0.24735 | 8.496 | 8.255 | 8.352 | 1.017 | 0.988 | 5.55 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|rise_transition | 0.16756 | 0.17302 | 0.16241 | 1.821 | 1.716 | 2.278 | 0.799 | 0.753 | 0.11 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_fall | 0.25254 | 0.27366 | 0.23273 | 7.041 | 6.603 | 6.849 | 1.028 | 0.964 | 3.79 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|fall_transition | 0.12706 | 0.13759 | 0.11818 | 3.511 | 2.961 | 3.248 | 1.081 | 0.912 | 0.21 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|rise_constraint | 0.15587 | 0.20374 | 0.10856 | 15.959 | 15.768 | 15.868 | 1.006 | 0.994 | 10.56 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|fall_constraint | 0.13532 | 0.17677 | 0.09500 | 13.816 | 13.441 | 13.606 | 1.015 | 0.988 | 14.15 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|rise_constraint | -0.12372 | -0.07815 | -0.16955 | 15.190 | 15.279 | 15.190 | 1.0 | 1.006 | 9.12 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|fall_constraint | -0.11692 | -0.07879 | -0.15596 | 12.712 | 13.012 | 12.812 | 0.992 | 1.016 | 12.15 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|rise_constraint | 0.16766 | 0.21608 | 0.11997 | 16.141 | 15.895 | 16.087 | 1.003 | 0.988 | 11.28 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|fall_constraint | 0.13275 | 0.17409 | 0.09222 | 13.781 | 13.511 | 13.686 | 1.007 | 0.987 | 16.50 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|rise_constraint | -0.13594 | -0.08963 | -0.18216 | 15.436 | 15.406 | 15.436 | 1.0 | 0.998 | 9.99 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|fall_constraint | -0.11380 | -0.07554 | -0.15310 | 12.750 | 13.102 | 12.876 | 0.99 | 1.018 | 12.78 | pass |
| sg13g2_slgcp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | 0.19931 | 0.23924 | 0.16007 | 13.313 | 13.079 | 13.313 | 1.0 | 0.982 | 6.64 | pass |
| sg13g2_slgcp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | 0.21643 | 0.24933 | 0.18144 | 10.964 | 11.664 | 11.120 | 0.986 | 1.049 | 12.06 | pass |

135 tables, 59 misses.

- sg13g2_dfrbp_1 `Q|CLK|rising_edge|rise_transition` at stat3_slow: ordering: slow is below nominal at 7 of 63 points, first at (0, 0): 0.01890 ns against 0.01935 ns
- sg13g2_dfrbp_1 `Q|CLK|rising_edge|rise_transition` at stat3_fast: ordering: fast is above nominal at 7 of 63 points, first at (0, 0): 0.02010 ns against 0.01935 ns
- sg13g2_dfrbp_1 `Q|CLK|rising_edge|rise_transition` at stat3_slow: implied sigma 1.680 ps against a linear prediction of 3.895 ps at the reference point, bound 1.169 ps
- sg13g2_dfrbp_1 `Q|CLK|rising_edge|rise_transition` at stat3_fast: implied sigma 1.629 ps against a linear prediction of 3.895 ps at the reference point, bound 1.169 ps
- sg13g2_dfrbp_1 `Q_N|CLK|rising_edge|rise_transition` at stat3_slow: implied sigma 1.834 ps against a linear prediction of 3.621 ps at the reference point, bound 1.086 ps
- sg13g2_dfrbp_1 `Q_N|CLK|rising_edge|rise_transition` at stat3_fast: implied sigma 1.764 ps against a linear prediction of 3.621 ps at the reference point, bound 1.086 ps
- sg13g2_dfrbp_1 `Q_N|CLK|rising_edge|fall_transition` at stat3_fast: ordering: fast is above nominal at 1 of 63 points, first at (6, 0): 0.04052 ns against 0.03985 ns
- sg13g2_dfrbp_2 `Q|CLK|rising_edge|rise_transition` at stat3_slow: ordering: slow is below nominal at 1 of 63 points, first at (6, 0): 0.02124 ns against 0.02125 ns
- sg13g2_dfrbp_2 `Q|CLK|rising_edge|rise_transition` at stat3_fast: ordering: fast is above nominal at 13 of 63 points, first at (0, 0): 0.02115 ns against 0.02073 ns
- sg13g2_dfrbp_2 `Q|CLK|rising_edge|rise_transition` at stat3_slow: implied sigma 0.716 ps against a linear prediction of 1.956 ps at the reference point, bound 0.587 ps
- sg13g2_dfrbp_2 `Q|CLK|rising_edge|rise_transition` at stat3_fast: implied sigma 0.625 ps against a linear prediction of 1.956 ps at the reference point, bound 0.587 ps
- sg13g2_dfrbp_2 `Q_N|CLK|rising_edge|rise_transition` at stat3_slow: implied sigma 1.121 ps against a linear prediction of 1.732 ps at the reference point, bound 0.520 ps
- sg13g2_dfrbp_2 `Q_N|CLK|rising_edge|rise_transition` at stat3_fast: implied sigma 1.040 ps against a linear prediction of 1.732 ps at the reference point, bound 0.520 ps
- sg13g2_dfrbp_2 `Q_N|CLK|rising_edge|fall_transition` at stat3_slow: ordering: slow is below nominal at 1 of 63 points, first at (6, 0): 0.03825 ns against 0.03836 ns
- sg13g2_dfrbp_2 `Q_N|CLK|rising_edge|fall_transition` at stat3_fast: ordering: fast is above nominal at 2 of 63 points, first at (6, 0): 0.03920 ns against 0.03836 ns
- sg13g2_sdfrbpq_1 `SCE|CLK|setup_rising|rise_constraint` at stat3_fast: ordering: fast is above nominal at 16 of 49 points, first at (4, 2): 0.31124 ns against 0.30872 ns
- sg13g2_sdfrbpq_1 `SCE|CLK|setup_rising|rise_constraint` at stat3_fast: implied sigma 1.462 ps against a linear prediction of 21.584 ps at the reference point, bound 6.475 ps
- sg13g2_sdfrbpq_1 `SCE|CLK|setup_rising|fall_constraint` at stat3_fast: ordering: fast is above nominal at 17 of 49 points, first at (0, 0): 0.24081 ns against 0.23424 ns
- sg13g2_sdfrbpq_1 `SCE|CLK|setup_rising|fall_constraint` at stat3_fast: implied sigma 10.912 ps against a linear prediction of 19.550 ps at the reference point, bound 5.865 ps
- sg13g2_sdfrbpq_1 `SCE|CLK|hold_rising|rise_constraint` at stat3_slow: ordering: slow is below nominal at 1 of 49 points, first at (1, 0): -0.16801 ns against -0.16472 ns
- sg13g2_sdfrbpq_1 `SCE|CLK|hold_rising|rise_constraint` at stat3_fast: ordering: fast is above nominal at 16 of 49 points, first at (1, 0): -0.16259 ns against -0.16472 ns
- sg13g2_sdfrbpq_1 `SCE|CLK|hold_rising|rise_constraint` at stat3_fast: implied sigma 6.593 ps against a linear prediction of 18.690 ps at the reference point, bound 5.607 ps
- sg13g2_sdfrbpq_1 `SCE|CLK|hold_rising|fall_constraint` at stat3_fast: ordering: fast is above nominal at 1 of 49 points, first at (6, 0): -0.40096 ns against -0.40502 ns
- sg13g2_sdfrbpq_1 `RESET_B|CLK|recovery_rising|rise_constraint` at stat3_slow: ordering: slow is below nominal at 10 of 64 points, first at (5, 0): 0.57261 ns against 0.59592 ns
- sg13g2_sdfrbpq_1 `RESET_B|CLK|recovery_rising|rise_constraint` at stat3_fast: ordering: fast is above nominal at 15 of 64 points, first at (5, 0): 0.65536 ns against 0.59592 ns
- sg13g2_sdfrbpq_1 `RESET_B|RESET_B|min_pulse_width|fall_constraint` at stat3_fast: ordering: fast is above nominal at 5 of 8 points, first at (3, 0): 0.22480 ns against 0.22397 ns
- sg13g2_sdfrbpq_1 `RESET_B|RESET_B|min_pulse_width|fall_constraint` at stat3_fast: implied sigma -2.468 ps against a linear prediction of 11.646 ps at the reference point, bound 3.494 ps
- sg13g2_sdfbbp_1 `Q|CLK|rising_edge|rise_transition` at stat3_slow: implied sigma 1.821 ps against a linear prediction of 2.799 ps at the reference point, bound 0.840 ps
- sg13g2_sdfbbp_1 `Q|CLK|rising_edge|rise_transition` at stat3_fast: implied sigma 1.697 ps against a linear prediction of 2.799 ps at the reference point, bound 0.840 ps
- sg13g2_sdfbbp_1 `Q_N|CLK|rising_edge|rise_transition` at stat3_slow: implied sigma 1.878 ps against a linear prediction of 5.182 ps at the reference point, bound 1.555 ps
- sg13g2_sdfbbp_1 `Q_N|CLK|rising_edge|rise_transition` at stat3_fast: implied sigma 1.826 ps against a linear prediction of 5.182 ps at the reference point, bound 1.555 ps
- sg13g2_sdfbbp_1 `Q_N|RESET_B|preset|rise_transition` at stat3_slow: ordering: slow is below nominal at 1 of 63 points, first at (6, 0): 0.03594 ns against 0.03619 ns
- sg13g2_sdfbbp_1 `Q_N|RESET_B|preset|rise_transition` at stat3_fast: ordering: fast is above nominal at 1 of 63 points, first at (6, 0): 0.03674 ns against 0.03619 ns
- sg13g2_sdfbbp_1 `Q_N|RESET_B|preset|rise_transition` at stat3_fast: implied sigma 1.979 ps against a linear prediction of 3.149 ps at the reference point, bound 0.945 ps
- sg13g2_sdfbbp_1 `Q|SET_B|preset|cell_rise` at stat3_slow: ordering: slow is below nominal at 13 of 63 points, first at (5, 0): 0.39389 ns against 0.39735 ns
- sg13g2_sdfbbp_1 `Q|SET_B|preset|rise_transition` at stat3_slow: ordering: slow is below nominal at 7 of 63 points, first at (3, 0): 0.01818 ns against 0.01825 ns
- sg13g2_sdfbbp_1 `Q|SET_B|preset|rise_transition` at stat3_fast: ordering: fast is above nominal at 7 of 63 points, first at (3, 0): 0.01837 ns against 0.01825 ns
- sg13g2_sdfbbp_1 `Q|SET_B|preset|rise_transition` at stat3_slow: implied sigma 1.688 ps against a linear prediction of 2.583 ps at the reference point, bound 0.775 ps
- sg13g2_sdfbbp_1 `Q|SET_B|preset|rise_transition` at stat3_fast: implied sigma 1.708 ps against a linear prediction of 2.583 ps at the reference point, bound 0.775 ps
- sg13g2_sdfbbp_1 `SCE|CLK|setup_rising|rise_constraint` at stat3_fast: implied sigma 13.750 ps against a linear prediction of 23.133 ps at the reference point, bound 6.940 ps
- sg13g2_sdfbbp_1 `SCE|CLK|setup_rising|fall_constraint` at stat3_fast: ordering: fast is above nominal at 5 of 64 points, first at (0, 0): 0.18397 ns against 0.17752 ns
- sg13g2_sdfbbp_1 `SCE|CLK|setup_rising|fall_constraint` at stat3_fast: implied sigma 13.952 ps against a linear prediction of 24.251 ps at the reference point, bound 7.275 ps
- sg13g2_sdfbbp_1 `SCE|CLK|hold_rising|rise_constraint` at stat3_slow: ordering: slow is below nominal at 2 of 49 points, first at (0, 0): -0.10946 ns against -0.09762 ns
- sg13g2_sdfbbp_1 `SCE|CLK|hold_rising|rise_constraint` at stat3_fast: ordering: fast is above nominal at 16 of 49 points, first at (0, 0): -0.08844 ns against -0.09762 ns
- sg13g2_sdfbbp_1 `SCE|CLK|hold_rising|rise_constraint` at stat3_fast: implied sigma 9.107 ps against a linear prediction of 20.905 ps at the reference point, bound 6.272 ps
- sg13g2_sdfbbp_1 `SCE|CLK|hold_rising|fall_constraint` at stat3_fast: ordering: fast is above nominal at 15 of 49 points, first at (3, 0): -0.17954 ns against -0.19281 ns
- sg13g2_sdfbbp_1 `CLK|CLK|min_pulse_width|fall_constraint` at stat3_slow: ordering: slow is below nominal at 3 of 8 points, first at (0, 0): 0.17048 ns against 0.17727 ns
- sg13g2_sdfbbp_1 `CLK|CLK|min_pulse_width|fall_constraint` at stat3_fast: ordering: fast is above nominal at 3 of 8 points, first at (0, 0): 0.18693 ns against 0.17727 ns
- sg13g2_sdfbbp_1 `SET_B|SET_B|min_pulse_width|fall_constraint` at stat3_fast: ordering: fast is above nominal at 1 of 8 points, first at (0, 0): 0.09643 ns against 0.09391 ns
- sg13g2_dllrq_1 `Q|GATE_N|falling_edge|rise_transition` at stat3_slow: implied sigma 1.734 ps against a linear prediction of 2.824 ps at the reference point, bound 0.847 ps
- sg13g2_dllrq_1 `Q|GATE_N|falling_edge|rise_transition` at stat3_fast: implied sigma 1.562 ps against a linear prediction of 2.824 ps at the reference point, bound 0.847 ps
- sg13g2_dllrq_1 `Q|GATE_N|falling_edge|fall_transition` at stat3_fast: ordering: fast is above nominal at 1 of 63 points, first at (6, 0): 0.01814 ns against 0.01754 ns
- sg13g2_dllrq_1 `Q|RESET_B|clear|fall_transition` at stat3_slow: ordering: slow is below nominal at 4 of 63 points, first at (3, 0): 0.02583 ns against 0.02597 ns
- sg13g2_dllrq_1 `Q|RESET_B|clear|fall_transition` at stat3_fast: ordering: fast is above nominal at 5 of 63 points, first at (3, 0): 0.02633 ns against 0.02597 ns
- sg13g2_dllrq_1 `Q|RESET_B|preset|rise_transition` at stat3_slow: ordering: slow is below nominal at 11 of 63 points, first at (0, 0): 0.01980 ns against 0.02009 ns
- sg13g2_dllrq_1 `Q|RESET_B|preset|rise_transition` at stat3_fast: ordering: fast is above nominal at 12 of 63 points, first at (0, 0): 0.02072 ns against 0.02009 ns
- sg13g2_dllrq_1 `GATE_N|GATE_N|min_pulse_width|fall_constraint` at stat3_slow: ordering: slow is below nominal at 1 of 8 points, first at (0, 0): 0.09946 ns against 0.10408 ns
- sg13g2_dllrq_1 `GATE_N|GATE_N|min_pulse_width|fall_constraint` at stat3_fast: ordering: fast is above nominal at 2 of 8 points, first at (0, 0): 0.10963 ns against 0.10408 ns
- sg13g2_dllrq_1 `RESET_B|RESET_B|min_pulse_width|fall_constraint` at stat3_fast: implied sigma 4.879 ps against a linear prediction of 11.155 ps at the reference point, bound 3.346 ps
