# Constraints at unseen slews

Made by `bin/epcorner check-constraints --scope ci` at commit 4955748.

Each library value is interpolated from the written table and compared with a direct search at the same slews. The bound is 5.0 % or 3.0 ps, whichever is larger.

| cell | table | point | constrained slew (ns) | related slew (ns) | library (ns) | direct (ns) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | 0.07613 | 0.07601 | 0.12 | 3.80 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | 0.21741 | 0.21496 | 2.45 | 10.75 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | inner | 0.42288 | 0.42288 | 0.18062 | 0.18116 | 0.54 | 9.06 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|rise_constraint | last | 1.8852 | 1.8852 | 0.29096 | 0.29272 | 1.76 | 14.64 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|fall_constraint | first1 | 0.0576 | 0.3294 | 0.04057 | 0.04050 | 0.08 | 3.00 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|fall_constraint | first2 | 0.3294 | 0.0576 | 0.22467 | 0.22392 | 0.75 | 11.20 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|fall_constraint | inner | 0.42288 | 0.42288 | 0.16018 | 0.16077 | 0.60 | 8.04 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|setup_rising\|fall_constraint | last | 1.8852 | 1.8852 | 0.29358 | 0.29769 | 4.11 | 14.88 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|rise_constraint | first1 | 0.0576 | 0.51636 | -0.01386 | -0.01388 | 0.02 | 3.00 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|rise_constraint | first2 | 0.51636 | 0.0576 | -0.14986 | -0.14718 | 2.69 | 7.36 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|rise_constraint | inner | 0.88968 | 0.88968 | -0.16258 | -0.16799 | 5.41 | 8.40 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|rise_constraint | last | 2.1963 | 2.1963 | -0.24882 | -0.24965 | 0.83 | 12.48 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|rise_constraint | below.1.8852 | 1.5741 | 1.5741 | -0.21511 | -0.21648 | 1.37 | 10.82 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|fall_constraint | first1 | 0.0576 | 0.3294 | 0.03618 | 0.03605 | 0.13 | 3.00 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|fall_constraint | first2 | 0.3294 | 0.0576 | -0.11294 | -0.11261 | 0.33 | 5.63 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|fall_constraint | inner | 0.42288 | 0.42288 | -0.06790 | -0.06851 | 0.61 | 3.43 | pass |
| sg13g2_dfrbp_1 | D\|CLK\|hold_rising\|fall_constraint | last | 1.8852 | 1.8852 | -0.18927 | -0.19512 | 5.85 | 9.76 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | 0.08340 | 0.08370 | 0.30 | 4.19 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | 0.21802 | 0.21546 | 2.57 | 10.77 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | inner | 0.42288 | 0.42288 | 0.18411 | 0.18458 | 0.46 | 9.23 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|recovery_rising\|rise_constraint | last | 1.8852 | 1.8852 | 0.33817 | 0.33922 | 1.05 | 16.96 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | -0.06760 | -0.06789 | 0.29 | 3.39 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | -0.19138 | -0.18906 | 2.31 | 9.45 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | inner | 0.42288 | 0.42288 | -0.16651 | -0.16703 | 0.52 | 8.35 | pass |
| sg13g2_dfrbp_1 | RESET_B\|CLK\|removal_rising\|rise_constraint | last | 1.8852 | 1.8852 | -0.32545 | -0.32797 | 2.51 | 16.40 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | first1 | 0.0381 | 0.0381 | 0.11258 | 0.11141 | 1.17 | 5.57 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | last | 1.8852 | 1.8852 | 0.53343 | 0.54200 | 8.57 | 27.10 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | first1 | 0.0381 | 0.0381 | 0.14779 | 0.14785 | 0.06 | 7.39 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | last | 1.8852 | 1.8852 | 0.39876 | 0.40501 | 6.25 | 20.25 | pass |
| sg13g2_dfrbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | first1 | 0.0381 | 0.0381 | 0.13010 | 0.12985 | 0.25 | 6.49 | pass |
| sg13g2_dfrbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | last | 1.8852 | 1.8852 | 0.76042 | 0.77054 | 10.12 | 38.53 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | 0.06900 | 0.06936 | 0.35 | 3.47 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | 0.18766 | 0.18463 | 3.03 | 9.23 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|rise_constraint | inner | 0.42288 | 0.42288 | 0.17540 | 0.17594 | 0.53 | 8.80 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|rise_constraint | last | 1.8852 | 1.8852 | 0.36896 | 0.37497 | 6.01 | 18.75 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|fall_constraint | first1 | 0.0576 | 0.3294 | 0.04607 | 0.04557 | 0.50 | 3.00 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|fall_constraint | first2 | 0.3294 | 0.0576 | 0.18330 | 0.18122 | 2.07 | 9.06 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|fall_constraint | inner | 0.42288 | 0.42288 | 0.14699 | 0.14772 | 0.73 | 7.39 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|setup_rising\|fall_constraint | last | 1.8852 | 1.8852 | 0.24825 | 0.25170 | 3.46 | 12.59 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | -0.04145 | -0.04195 | 0.50 | 3.00 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | -0.14910 | -0.14711 | 1.99 | 7.36 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|rise_constraint | inner | 0.42288 | 0.42288 | -0.13864 | -0.13930 | 0.66 | 6.96 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|rise_constraint | last | 1.8852 | 1.8852 | -0.28792 | -0.29133 | 3.41 | 14.57 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|fall_constraint | first1 | 0.0576 | 0.3294 | -0.02570 | -0.02516 | 0.55 | 3.00 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|fall_constraint | first2 | 0.3294 | 0.0576 | -0.16379 | -0.16359 | 0.19 | 8.18 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|fall_constraint | inner | 0.42288 | 0.42288 | -0.12675 | -0.12742 | 0.67 | 6.37 | pass |
| sg13g2_slgcp_1 | GATE\|CLK\|hold_rising\|fall_constraint | last | 1.8852 | 1.8852 | -0.23282 | -0.23609 | 3.27 | 11.80 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | 0.07422 | 0.07442 | 0.20 | 3.72 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | 0.19906 | 0.19595 | 3.11 | 9.80 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|rise_constraint | inner | 0.42288 | 0.42288 | 0.18934 | 0.18997 | 0.64 | 9.50 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|rise_constraint | last | 1.8852 | 1.8852 | 0.40452 | 0.41071 | 6.20 | 20.54 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|fall_constraint | first1 | 0.0576 | 0.3294 | 0.05408 | 0.05482 | 0.74 | 3.00 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|fall_constraint | first2 | 0.3294 | 0.0576 | 0.18033 | 0.17846 | 1.87 | 8.92 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|fall_constraint | inner | 0.42288 | 0.42288 | 0.14191 | 0.14247 | 0.57 | 7.12 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|setup_rising\|fall_constraint | last | 1.8852 | 1.8852 | 0.22507 | 0.22790 | 2.83 | 11.40 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|rise_constraint | first1 | 0.0576 | 0.3294 | -0.04651 | -0.04688 | 0.37 | 3.00 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|rise_constraint | first2 | 0.3294 | 0.0576 | -0.16092 | -0.15898 | 1.94 | 7.95 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|rise_constraint | inner | 0.42288 | 0.42288 | -0.15296 | -0.15367 | 0.72 | 7.68 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|rise_constraint | last | 1.8852 | 1.8852 | -0.32350 | -0.32711 | 3.61 | 16.36 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|fall_constraint | first1 | 0.0576 | 0.3294 | -0.03367 | -0.03445 | 0.78 | 3.00 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|fall_constraint | first2 | 0.3294 | 0.0576 | -0.16179 | -0.16133 | 0.46 | 8.07 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|fall_constraint | inner | 0.42288 | 0.42288 | -0.12100 | -0.12141 | 0.40 | 6.07 | pass |
| sg13g2_slgcp_1 | SCE\|CLK\|hold_rising\|fall_constraint | last | 1.8852 | 1.8852 | -0.20831 | -0.21102 | 2.71 | 10.55 | pass |
| sg13g2_slgcp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | first1 | 0.0381 | 0.0381 | 0.08025 | 0.07953 | 0.72 | 3.98 | pass |
| sg13g2_slgcp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | last | 1.8852 | 1.8852 | 0.43106 | 0.43677 | 5.71 | 21.84 | pass |
| sg13g2_slgcp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | first1 | 0.0381 | 0.0381 | 0.11318 | 0.11148 | 1.70 | 5.57 | pass |
| sg13g2_slgcp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | last | 1.8852 | 1.8852 | 0.45446 | 0.46063 | 6.17 | 23.03 | pass |

67 points, 0 failed.
