# Side states of delay and slew tables

Made by `bin/epcorner side-check --scope ci` at commit 4955748.

Every delay and slew table with more than one legal side state is simulated again in each of its states at the centre of the last slew interval, at the centres of the first, a middle and the last load interval, and at the last grid point. The greatest state is compared with the table of `tt.lib`, interpolated where the point is off the grid. The bound is 5.0 % or 2.0 ps, whichever is larger. A state that fails fails its point.

| cell | table | point | slew (ns) | load (pF) | library (ns) | values by state (ps) | greatest | direct (ns) | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|cell_fall | first | 1.8852 | 0.0038 | 0.66420 | c0d0 558.86, c0d1 558.42, c1d0 673.49, c1d1 673.49 | c1d1 | 0.67349 | 9.29 | 33.67 | pass |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|cell_fall | middle | 1.8852 | 0.0519 | 0.77421 | c0d0 668.93, c0d1 668.50, c1d0 782.78, c1d1 782.78 | c1d1 | 0.78278 | 8.57 | 39.14 | pass |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|cell_fall | last | 1.8852 | 0.24 | 1.18707 | c0d0 1081.29, c0d1 1080.87, c1d0 1195.67, c1d1 1195.63 | c1d0 | 1.19567 | 8.60 | 59.78 | pass |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|cell_fall | grid | 2.5074 | 0.3 | 1.40224 | c0d0 1265.89, c0d1 1265.52, c1d0 1402.21, c1d1 1402.24 | c1d1 | 1.40224 | 0.00 | 70.11 | pass |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|fall_transition | first | 1.8852 | 0.0038 | 0.02518 | c0d0 25.00, c0d1 24.98, c1d0 22.75, c1d1 22.75 | c0d0 | 0.02500 | 0.18 | 2.00 | pass |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|fall_transition | middle | 1.8852 | 0.0519 | 0.16252 | c0d0 162.46, c0d1 162.45, c1d0 161.98, c1d1 161.98 | c0d0 | 0.16246 | 0.06 | 8.12 | pass |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|fall_transition | last | 1.8852 | 0.24 | 0.72035 | c0d0 720.34, c0d1 720.40, c1d0 720.09, c1d1 720.07 | c0d1 | 0.72040 | 0.05 | 36.02 | pass |
| sg13g2_dfrbp_1 | Q\|RESET_B\|clear\|fall_transition | grid | 2.5074 | 0.3 | 0.89845 | c0d0 898.23, c0d1 898.45, c1d0 898.39, c1d1 898.41 | c0d1 | 0.89845 | 0.00 | 44.92 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|cell_rise | first | 1.8852 | 0.0038 | 0.63250 | c0d0 523.77, c0d1 523.35, c1d0 642.58, c1d1 642.58 | c1d0 | 0.64258 | 10.08 | 32.13 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|cell_rise | middle | 1.8852 | 0.0519 | 0.78021 | c0d0 684.04, c0d1 683.57, c1d0 788.83, c1d1 788.83 | c1d0 | 0.78883 | 8.63 | 39.44 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|cell_rise | last | 1.8852 | 0.24 | 1.29931 | c0d0 1203.43, c0d1 1203.00, c1d0 1307.87, c1d1 1307.89 | c1d1 | 1.30789 | 8.58 | 65.39 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|cell_rise | grid | 2.5074 | 0.3 | 1.54837 | c0d0 1421.81, c0d1 1421.44, c1d0 1548.32, c1d1 1548.37 | c1d1 | 1.54837 | 0.00 | 77.42 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|rise_transition | first | 1.8852 | 0.0038 | 0.04956 | c0d0 50.86, c0d1 50.80, c1d0 39.68, c1d1 39.69 | c0d0 | 0.05086 | 1.30 | 2.54 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|rise_transition | middle | 1.8852 | 0.0519 | 0.22631 | c0d0 225.61, c0d1 225.64, c1d0 219.32, c1d1 219.32 | c0d1 | 0.22564 | 0.68 | 11.28 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|rise_transition | last | 1.8852 | 0.24 | 0.97169 | c0d0 971.48, c0d1 971.56, c1d0 969.06, c1d1 969.08 | c0d1 | 0.97156 | 0.12 | 48.58 | pass |
| sg13g2_dfrbp_1 | Q_N\|RESET_B\|preset\|rise_transition | grid | 2.5074 | 0.3 | 1.21096 | c0d0 1210.96, c0d1 1210.96, c1d0 1208.72, c1d1 1208.68 | c0d0 | 1.21096 | 0.00 | 60.55 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | first | 1.8852 | 0.0038 | 0.31833 | e1t0 325.30, e0t1 325.30, e1t1 325.30 | e1t0 | 0.32530 | 6.97 | 16.27 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | middle | 1.8852 | 0.0519 | 0.48636 | e1t0 490.94, e0t1 490.94, e1t1 490.94 | e1t1 | 0.49094 | 4.58 | 24.55 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | last | 1.8852 | 0.24 | 1.00595 | e1t0 1009.63, e0t1 1009.63, e1t1 1009.63 | e1t0 | 1.00963 | 3.68 | 50.48 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_rise | grid | 2.5074 | 0.3 | 1.22558 | e1t0 1225.58, e0t1 1225.58, e1t1 1225.57 | e1t0 | 1.22558 | 0.00 | 61.28 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|rise_transition | first | 1.8852 | 0.0038 | 0.06922 | e1t0 71.40, e0t1 71.40, e1t1 71.39 | e1t0 | 0.07140 | 2.18 | 3.57 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|rise_transition | middle | 1.8852 | 0.0519 | 0.23206 | e1t0 230.71, e0t1 230.71, e1t1 230.70 | e0t1 | 0.23071 | 1.35 | 11.54 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|rise_transition | last | 1.8852 | 0.24 | 0.97269 | e1t0 972.04, e0t1 972.04, e1t1 972.04 | e1t0 | 0.97204 | 0.64 | 48.60 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|rise_transition | grid | 2.5074 | 0.3 | 1.21273 | e1t0 1212.73, e0t1 1212.73, e1t1 1212.68 | e1t0 | 1.21273 | 0.00 | 60.64 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_fall | first | 1.8852 | 0.0038 | 0.31849 | e1t0 325.98, e0t1 325.99, e1t1 325.98 | e0t1 | 0.32599 | 7.50 | 16.30 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_fall | middle | 1.8852 | 0.0519 | 0.45663 | e1t0 461.86, e0t1 461.86, e1t1 461.84 | e1t0 | 0.46186 | 5.23 | 23.09 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_fall | last | 1.8852 | 0.24 | 0.87074 | e1t0 875.22, e0t1 875.22, e1t1 875.26 | e1t1 | 0.87526 | 4.53 | 43.76 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|cell_fall | grid | 2.5074 | 0.3 | 1.05110 | e1t0 1051.09, e0t1 1051.09, e1t1 1051.10 | e1t1 | 1.05110 | 0.00 | 52.55 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|fall_transition | first | 1.8852 | 0.0038 | 0.06400 | e1t0 65.78, e0t1 65.87, e1t1 65.80 | e0t1 | 0.06587 | 1.87 | 3.29 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|fall_transition | middle | 1.8852 | 0.0519 | 0.17935 | e1t0 178.24, e0t1 178.23, e1t1 178.22 | e1t0 | 0.17824 | 1.11 | 8.91 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|fall_transition | last | 1.8852 | 0.24 | 0.72651 | e1t0 726.20, e0t1 726.20, e1t1 726.25 | e1t1 | 0.72625 | 0.26 | 36.31 | pass |
| sg13g2_slgcp_1 | GCLK\|CLK\|combinational\|fall_transition | grid | 2.5074 | 0.3 | 0.90554 | e1t0 905.44, e0t1 905.44, e1t1 905.54 | e1t1 | 0.90554 | 0.00 | 45.28 | pass |

32 points, 0 failed.
