# Statistical corners against a second simulation

Made by `bin/epcorner corner-check --scope ci` at commit 4955748.

Every table of both corner libraries is simulated again, in a session apart from the one that wrote it, at its last grid point (grid) and at a point off the grid on both axes (between), in the last interval of the first axis and in the interval above the reference point of the second. Each point runs with the vector of the table point nearest to it, because the points of a corner table have their own vectors. The library value is interpolated as in the nominal checks. Delays and slews must agree within 5 % or 2 ps, constraints within 5 % or 3 ps, whichever is larger.

| cell | corner | table | point | slew or index 1 | index 2 | library (ns) | direct (ns) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | stat3_slow | Q\|CLK\|rising_edge\|cell_rise | grid | 2.5074 | 0.3 | 1.51975 | 1.51975 | 0.00 | 75.99 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|CLK\|rising_edge\|cell_rise | between | 1.8852 | 0.0519 | 0.72748 | 0.73264 | 5.16 | 36.63 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|CLK\|rising_edge\|rise_transition | grid | 2.5074 | 0.3 | 1.24689 | 1.24689 | 0.00 | 62.34 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|CLK\|rising_edge\|rise_transition | between | 1.8852 | 0.0519 | 0.22349 | 0.22353 | 0.04 | 11.18 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|CLK\|rising_edge\|cell_fall | grid | 2.5074 | 0.3 | 1.31944 | 1.31944 | 0.00 | 65.97 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|CLK\|rising_edge\|cell_fall | between | 1.8852 | 0.0519 | 0.65416 | 0.65896 | 4.80 | 32.95 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|CLK\|rising_edge\|fall_transition | grid | 2.5074 | 0.3 | 0.97575 | 0.97575 | 0.00 | 48.79 | pass |
| sg13g2_dfrbp_1 | stat3_slow | Q\|CLK\|rising_edge\|fall_transition | between | 1.8852 | 0.0519 | 0.17599 | 0.17596 | 0.03 | 8.80 | pass |
| sg13g2_dfrbp_1 | stat3_slow | D\|CLK\|setup_rising\|rise_constraint | grid | 2.5074 | 2.5074 | 0.64598 | 0.64598 | 0.00 | 32.30 | pass |
| sg13g2_dfrbp_1 | stat3_slow | D\|CLK\|setup_rising\|rise_constraint | between | 1.8852 | 0.42288 | 0.56459 | 0.57091 | 6.31 | 28.55 | pass |
| sg13g2_dfrbp_1 | stat3_slow | D\|CLK\|setup_rising\|fall_constraint | grid | 2.5074 | 2.5074 | 0.60588 | 0.60588 | 0.00 | 30.29 | pass |
| sg13g2_dfrbp_1 | stat3_slow | D\|CLK\|setup_rising\|fall_constraint | between | 1.8852 | 0.42288 | 0.55897 | 0.56511 | 6.14 | 28.26 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|CLK\|rising_edge\|cell_rise | grid | 2.5074 | 0.3 | 1.19341 | 1.19341 | 0.00 | 59.67 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|CLK\|rising_edge\|cell_rise | between | 1.8852 | 0.0519 | 0.50731 | 0.51263 | 5.32 | 25.63 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|CLK\|rising_edge\|rise_transition | grid | 2.5074 | 0.3 | 1.17036 | 1.17036 | 0.00 | 58.52 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|CLK\|rising_edge\|rise_transition | between | 1.8852 | 0.0519 | 0.20965 | 0.20989 | 0.24 | 10.49 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|CLK\|rising_edge\|cell_fall | grid | 2.5074 | 0.3 | 0.95345 | 0.95345 | 0.00 | 47.67 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|CLK\|rising_edge\|cell_fall | between | 1.8852 | 0.0519 | 0.43434 | 0.43918 | 4.84 | 21.96 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|CLK\|rising_edge\|fall_transition | grid | 2.5074 | 0.3 | 0.83208 | 0.83208 | 0.00 | 41.60 | pass |
| sg13g2_dfrbp_1 | stat3_fast | Q\|CLK\|rising_edge\|fall_transition | between | 1.8852 | 0.0519 | 0.15016 | 0.15015 | 0.01 | 7.51 | pass |
| sg13g2_dfrbp_1 | stat3_fast | D\|CLK\|setup_rising\|rise_constraint | grid | 2.5074 | 2.5074 | 0.00792 | 0.00792 | 0.00 | 3.00 | pass |
| sg13g2_dfrbp_1 | stat3_fast | D\|CLK\|setup_rising\|rise_constraint | between | 1.8852 | 0.42288 | 0.22323 | 0.22880 | 5.57 | 11.44 | pass |
| sg13g2_dfrbp_1 | stat3_fast | D\|CLK\|setup_rising\|fall_constraint | grid | 2.5074 | 2.5074 | 0.07731 | 0.07731 | 0.00 | 3.87 | pass |
| sg13g2_dfrbp_1 | stat3_fast | D\|CLK\|setup_rising\|fall_constraint | between | 1.8852 | 0.42288 | 0.30004 | 0.30824 | 8.19 | 15.41 | pass |

24 points, 0 failed.
