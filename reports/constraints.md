# Constraints at unseen slews

Made by `bin/epcorner check-constraints --scope ci` at commit 442ebff.

Each library value is interpolated from the written table and compared with a direct search at the same slews. The bound is 5.0 % or 3.0 ps, whichever is larger.

| cell | table | point | constrained slew (ns) | related slew (ns) | library (ns) | direct (ns) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | 0.07608 | 0.07600 | 0.08 | 3.80 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | 0.21738 | 0.21497 | 2.41 | 10.75 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | inner | 0.42288 | 0.42288 | 0.18065 | 0.18120 | 0.55 | 9.06 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | last | 1.8852 | 1.8852 | 0.29094 | 0.29281 | 1.87 | 14.64 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|fall_constraint | first1 | 0.0576 | 0.3294 | 0.04058 | 0.04049 | 0.09 | 3.00 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|fall_constraint | first2 | 0.3294 | 0.0576 | 0.22467 | 0.22393 | 0.74 | 11.20 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|fall_constraint | inner | 0.42288 | 0.42288 | 0.16017 | 0.16078 | 0.60 | 8.04 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|fall_constraint | last | 1.8852 | 1.8852 | 0.29358 | 0.29765 | 4.06 | 14.88 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | -0.02406 | -0.02419 | 0.13 | 3.00 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | -0.12212 | -0.12046 | 1.66 | 6.02 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|rise_constraint | inner | 0.42288 | 0.42288 | -0.11676 | -0.11765 | 0.89 | 5.88 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|rise_constraint | last | 1.8852 | 1.8852 | -0.22955 | -0.23397 | 4.42 | 11.70 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|fall_constraint | first1 | 0.0576 | 0.3294 | 0.03621 | 0.03606 | 0.15 | 3.00 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|fall_constraint | first2 | 0.3294 | 0.0576 | -0.11292 | -0.11261 | 0.31 | 5.63 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|fall_constraint | inner | 0.42288 | 0.42288 | -0.06788 | -0.06848 | 0.60 | 3.42 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|fall_constraint | last | 1.8852 | 1.8852 | -0.18935 | -0.19512 | 5.77 | 9.76 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | 0.08339 | 0.08366 | 0.27 | 4.18 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | 0.21802 | 0.21542 | 2.59 | 10.77 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | inner | 0.42288 | 0.42288 | 0.18411 | 0.18458 | 0.46 | 9.23 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | last | 1.8852 | 1.8852 | 0.33815 | 0.33921 | 1.06 | 16.96 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | -0.06762 | -0.06794 | 0.32 | 3.40 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | -0.19136 | -0.18911 | 2.25 | 9.46 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | inner | 0.42288 | 0.42288 | -0.16650 | -0.16706 | 0.56 | 8.35 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | last | 1.8852 | 1.8852 | -0.32547 | -0.32794 | 2.48 | 16.40 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | first1 | 0.0381 | 0.0381 | 0.11258 | 0.11141 | 1.17 | 5.57 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | last | 1.8852 | 1.8852 | 0.53344 | 0.54200 | 8.56 | 27.10 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | first1 | 0.0381 | 0.0381 | 0.14782 | 0.14782 | 0.00 | 7.39 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | last | 1.8852 | 1.8852 | 0.39878 | 0.40506 | 6.28 | 20.25 | pass |
| sg13g2_dfrbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | first1 | 0.0381 | 0.0381 | 0.13009 | 0.12983 | 0.27 | 6.49 | pass |
| sg13g2_dfrbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | last | 1.8852 | 1.8852 | 0.76044 | 0.77050 | 10.06 | 38.52 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | 0.06902 | 0.06935 | 0.33 | 3.47 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | 0.18769 | 0.18468 | 3.01 | 9.23 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|rise_constraint | inner | 0.42288 | 0.42288 | 0.17547 | 0.17594 | 0.46 | 8.80 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|rise_constraint | last | 1.8852 | 1.8852 | 0.36900 | 0.37498 | 5.97 | 18.75 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|fall_constraint | first1 | 0.0576 | 0.3294 | 0.04605 | 0.04560 | 0.45 | 3.00 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|fall_constraint | first2 | 0.3294 | 0.0576 | 0.18330 | 0.18127 | 2.02 | 9.06 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|fall_constraint | inner | 0.42288 | 0.42288 | 0.14700 | 0.14773 | 0.73 | 7.39 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|fall_constraint | last | 1.8852 | 1.8852 | 0.24826 | 0.25166 | 3.41 | 12.58 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | -0.04141 | -0.04196 | 0.55 | 3.00 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | -0.14909 | -0.14708 | 2.01 | 7.35 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|rise_constraint | inner | 0.42288 | 0.42288 | -0.13865 | -0.13932 | 0.67 | 6.97 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|rise_constraint | last | 1.8852 | 1.8852 | -0.28790 | -0.29131 | 3.41 | 14.57 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|fall_constraint | first1 | 0.0576 | 0.3294 | -0.02570 | -0.02516 | 0.55 | 3.00 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|fall_constraint | first2 | 0.3294 | 0.0576 | -0.16379 | -0.16359 | 0.19 | 8.18 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|fall_constraint | inner | 0.42288 | 0.42288 | -0.12674 | -0.12742 | 0.68 | 6.37 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|fall_constraint | last | 1.8852 | 1.8852 | -0.23283 | -0.23609 | 3.26 | 11.80 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | 0.07420 | 0.07443 | 0.23 | 3.72 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | 0.19908 | 0.19595 | 3.12 | 9.80 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|rise_constraint | inner | 0.42288 | 0.42288 | 0.18934 | 0.18997 | 0.62 | 9.50 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|rise_constraint | last | 1.8852 | 1.8852 | 0.40448 | 0.41074 | 6.26 | 20.54 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|fall_constraint | first1 | 0.0576 | 0.3294 | 0.05403 | 0.05482 | 0.78 | 3.00 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|fall_constraint | first2 | 0.3294 | 0.0576 | 0.18034 | 0.17847 | 1.87 | 8.92 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|fall_constraint | inner | 0.42288 | 0.42288 | 0.14188 | 0.14245 | 0.57 | 7.12 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|fall_constraint | last | 1.8852 | 1.8852 | 0.22507 | 0.22793 | 2.86 | 11.40 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | -0.04650 | -0.04688 | 0.38 | 3.00 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | -0.16096 | -0.15900 | 1.96 | 7.95 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|rise_constraint | inner | 0.42288 | 0.42288 | -0.15296 | -0.15367 | 0.71 | 7.68 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|rise_constraint | last | 1.8852 | 1.8852 | -0.32352 | -0.32713 | 3.61 | 16.36 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|fall_constraint | first1 | 0.0576 | 0.3294 | -0.03367 | -0.03445 | 0.78 | 3.00 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|fall_constraint | first2 | 0.3294 | 0.0576 | -0.16172 | -0.16133 | 0.39 | 8.07 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|fall_constraint | inner | 0.42288 | 0.42288 | -0.12098 | -0.12141 | 0.43 | 6.07 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|fall_constraint | last | 1.8852 | 1.8852 | -0.20830 | -0.21102 | 2.72 | 10.55 | pass |
| sg13g2_slgcp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | first1 | 0.0381 | 0.0381 | 0.08027 | 0.07953 | 0.74 | 3.98 | pass |
| sg13g2_slgcp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | last | 1.8852 | 1.8852 | 0.43102 | 0.43680 | 5.78 | 21.84 | pass |
| sg13g2_slgcp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | first1 | 0.0381 | 0.0381 | 0.11317 | 0.11148 | 1.69 | 5.57 | pass |
| sg13g2_slgcp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | last | 1.8852 | 1.8852 | 0.45444 | 0.46067 | 6.23 | 23.03 | pass |

66 points, 0 failed.
