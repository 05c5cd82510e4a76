# Constraints at unseen slews

Made by `bin/epcorner check-constraints --scope ci` at commit f0a2e19.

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
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | first1 | 0.0576 | 0.0576 | 0.12181 | 0.11602 | 5.78 | 5.80 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|rise_constraint | last | 1.8852 | 1.8852 | 0.53344 | 0.54204 | 8.60 | 27.10 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | first1 | 0.0576 | 0.0576 | 0.13908 | 0.13357 | 5.51 | 6.68 | pass |
| sg13g2_dfrbp_1 | CLK\|CLK\|min_pulse_width\|fall_constraint | last | 1.8852 | 1.8852 | 0.39878 | 0.40504 | 6.26 | 20.25 | pass |
| sg13g2_dfrbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | first1 | 0.0576 | 0.0576 | 0.14776 | 0.14706 | 0.70 | 7.35 | pass |
| sg13g2_dfrbp_1 | RESET_B\|RESET_B\|min_pulse_width\|fall_constraint | last | 1.8852 | 1.8852 | 0.76044 | 0.77050 | 10.06 | 38.53 | pass |

30 points, 0 failed.
