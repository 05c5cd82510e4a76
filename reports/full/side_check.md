# Side states of delay and slew tables

Made by `bin/epcorner side-check --scope full` at commit 81da2f8.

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
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|cell_fall | first | 1.8852 | 0.0038 | 0.69209 | c0d0 603.33, c0d1 602.88, c1d0 701.29, c1d1 701.29 | c1d1 | 0.70129 | 9.20 | 35.06 | pass |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|cell_fall | middle | 1.8852 | 0.0519 | 0.75343 | c0d0 665.34, c0d1 664.90, c1d0 762.08, c1d1 762.10 | c1d1 | 0.76210 | 8.67 | 38.10 | pass |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|cell_fall | last | 1.8852 | 0.24 | 0.96110 | c0d0 872.56, c0d1 872.11, c1d0 969.65, c1d1 969.68 | c1d1 | 0.96968 | 8.58 | 48.48 | pass |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|cell_fall | grid | 2.5074 | 0.3 | 1.11134 | c0d0 991.78, c0d1 991.34, c1d0 1111.33, c1d1 1111.34 | c1d1 | 1.11134 | 0.00 | 55.57 | pass |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|fall_transition | first | 1.8852 | 0.0038 | 0.02397 | c0d0 24.05, c0d1 24.06, c1d0 20.93, c1d1 20.92 | c0d1 | 0.02406 | 0.08 | 2.00 | pass |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|fall_transition | middle | 1.8852 | 0.0519 | 0.08875 | c0d0 88.58, c0d1 88.61, c1d0 87.49, c1d1 87.49 | c0d1 | 0.08861 | 0.14 | 4.43 | pass |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|fall_transition | last | 1.8852 | 0.24 | 0.36549 | c0d0 365.50, c0d1 365.50, c1d0 365.27, c1d1 365.34 | c0d1 | 0.36550 | 0.02 | 18.28 | pass |
| sg13g2_dfrbp_2 | Q\|RESET_B\|clear\|fall_transition | grid | 2.5074 | 0.3 | 0.45456 | c0d0 454.54, c0d1 454.56, c1d0 454.49, c1d1 454.49 | c0d1 | 0.45456 | 0.00 | 22.73 | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|cell_rise | first | 1.8852 | 0.0038 | 0.63181 | c0d0 526.86, c0d1 526.50, c1d0 641.37, c1d1 641.39 | c1d1 | 0.64139 | 9.58 | 32.07 | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|cell_rise | middle | 1.8852 | 0.0519 | 0.71825 | c0d0 629.46, c0d1 629.04, c1d0 727.14, c1d1 727.16 | c1d1 | 0.72716 | 8.91 | 36.36 | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|cell_rise | last | 1.8852 | 0.24 | 0.98107 | c0d0 896.55, c0d1 896.04, c1d0 989.70, c1d1 989.62 | c1d0 | 0.98970 | 8.63 | 49.49 | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|cell_rise | grid | 2.5074 | 0.3 | 1.14805 | c0d0 1032.75, c0d1 1032.31, c1d0 1147.84, c1d1 1148.05 | c1d1 | 1.14805 | 0.00 | 57.40 | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|rise_transition | first | 1.8852 | 0.0038 | 0.04411 | c0d0 44.59, c0d1 44.48, c1d0 32.67, c1d1 32.68 | c0d0 | 0.04459 | 0.49 | 2.23 | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|rise_transition | middle | 1.8852 | 0.0519 | 0.13649 | c0d0 136.39, c0d1 136.38, c1d0 121.73, c1d1 121.71 | c0d0 | 0.13639 | 0.10 | 6.82 | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|rise_transition | last | 1.8852 | 0.24 | 0.49685 | c0d0 496.35, c0d1 496.14, c1d0 490.90, c1d1 490.74 | c0d0 | 0.49635 | 0.50 | 24.82 | pass |
| sg13g2_dfrbp_2 | Q_N\|RESET_B\|preset\|rise_transition | grid | 2.5074 | 0.3 | 0.61537 | c0d0 615.37, c0d1 615.14, c1d0 609.86, c1d1 610.31 | c0d0 | 0.61537 | 0.00 | 30.77 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_rise | first | 1.8852 | 0.0038 | 0.44422 | sce0 450.56, sce1 450.57 | sce1 | 0.45057 | 6.34 | 22.53 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_rise | middle | 1.8852 | 0.0519 | 0.58766 | sce0 592.49, sce1 592.51 | sce1 | 0.59251 | 4.84 | 29.63 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_rise | last | 1.8852 | 0.24 | 1.10621 | sce0 1110.97, sce1 1110.99 | sce1 | 1.11099 | 4.78 | 55.55 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_rise | grid | 2.5074 | 0.3 | 1.31834 | sce0 1318.34, sce1 1318.33 | sce0 | 1.31834 | 0.00 | 65.92 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|rise_transition | first | 1.8852 | 0.0038 | 0.03729 | sce0 37.58, sce1 37.59 | sce1 | 0.03759 | 0.30 | 2.00 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|rise_transition | middle | 1.8852 | 0.0519 | 0.22082 | sce0 220.67, sce1 220.69 | sce1 | 0.22069 | 0.13 | 11.03 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|rise_transition | last | 1.8852 | 0.24 | 0.97154 | sce0 971.54, sce1 971.56 | sce1 | 0.97156 | 0.02 | 48.58 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|rise_transition | grid | 2.5074 | 0.3 | 1.21117 | sce0 1211.14, sce1 1211.17 | sce1 | 1.21117 | 0.00 | 60.56 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_fall | first | 1.8852 | 0.0038 | 0.43935 | sce0 445.52, sce1 445.52 | sce0 | 0.44552 | 6.17 | 22.28 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_fall | middle | 1.8852 | 0.0519 | 0.55762 | sce0 562.43, sce1 562.38 | sce0 | 0.56243 | 4.81 | 28.12 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_fall | last | 1.8852 | 0.24 | 0.97064 | sce0 975.37, sce1 975.37 | sce0 | 0.97537 | 4.72 | 48.77 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|cell_fall | grid | 2.5074 | 0.3 | 1.14601 | sce0 1146.01, sce1 1146.01 | sce0 | 1.14601 | 0.00 | 57.30 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|fall_transition | first | 1.8852 | 0.0038 | 0.03181 | sce0 32.05, sce1 32.05 | sce0 | 0.03205 | 0.24 | 2.00 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|fall_transition | middle | 1.8852 | 0.0519 | 0.16735 | sce0 167.15, sce1 167.14 | sce0 | 0.16715 | 0.20 | 8.36 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|fall_transition | last | 1.8852 | 0.24 | 0.72433 | sce0 724.39, sce1 724.37 | sce0 | 0.72439 | 0.06 | 36.22 | pass |
| sg13g2_sdfrbpq_1 | Q\|CLK\|rising_edge\|fall_transition | grid | 2.5074 | 0.3 | 0.90249 | sce0 902.49, sce1 902.48 | sce0 | 0.90249 | 0.00 | 45.12 | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|cell_fall | first | 1.8852 | 0.0038 | 0.49792 | c0d0 508.11, c0d1 508.11, c1d0 500.97, c1d1 500.96 | c0d0 | 0.50811 | 10.19 | 25.41 | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|cell_fall | middle | 1.8852 | 0.0519 | 0.64664 | c0d0 654.83, c0d1 654.86, c1d0 650.01, c1d1 650.02 | c0d1 | 0.65486 | 8.22 | 32.74 | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|cell_fall | last | 1.8852 | 0.24 | 1.05571 | c0d0 1063.96, c0d1 1064.02, c1d0 1058.91, c1d1 1058.95 | c0d1 | 1.06402 | 8.31 | 53.20 | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|cell_fall | grid | 2.5074 | 0.3 | 1.26585 | c0d0 1265.81, c0d1 1265.85, c1d0 1262.16, c1d1 1262.20 | c0d1 | 1.26585 | 0.00 | 63.29 | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|fall_transition | first | 1.8852 | 0.0038 | 0.08902 | c0d0 92.28, c0d1 92.29, c1d0 87.59, c1d1 87.80 | c0d1 | 0.09229 | 3.27 | 4.61 | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|fall_transition | middle | 1.8852 | 0.0519 | 0.17904 | c0d0 171.62, c0d1 171.61, c1d0 177.81, c1d1 177.83 | c1d1 | 0.17783 | 1.20 | 8.89 | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|fall_transition | last | 1.8852 | 0.24 | 0.72188 | c0d0 722.10, c0d1 722.08, c1d0 721.98, c1d1 721.98 | c0d0 | 0.72210 | 0.22 | 36.11 | pass |
| sg13g2_sdfrbpq_1 | Q\|RESET_B\|clear\|fall_transition | grid | 2.5074 | 0.3 | 0.90029 | c0d0 900.25, c0d1 900.29, c1d0 900.00, c1d1 899.91 | c0d1 | 0.90029 | 0.00 | 45.01 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_rise | first | 1.8852 | 0.0038 | 0.54988 | sce0 555.37, sce1 555.38 | sce1 | 0.55538 | 5.50 | 27.77 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_rise | middle | 1.8852 | 0.0519 | 0.68564 | sce0 690.37, sce1 690.28 | sce0 | 0.69037 | 4.72 | 34.52 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_rise | last | 1.8852 | 0.24 | 1.20364 | sce0 1208.38, sce1 1208.37 | sce0 | 1.20838 | 4.74 | 60.42 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_rise | grid | 2.5074 | 0.3 | 1.41287 | sce0 1412.87, sce1 1412.75 | sce0 | 1.41287 | 0.00 | 70.64 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|rise_transition | first | 1.8852 | 0.0038 | 0.02900 | sce0 28.50, sce1 28.50 | sce1 | 0.02850 | 0.50 | 2.00 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|rise_transition | middle | 1.8852 | 0.0519 | 0.21693 | sce0 216.92, sce1 216.74 | sce0 | 0.21692 | 0.00 | 10.85 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|rise_transition | last | 1.8852 | 0.24 | 0.96808 | sce0 967.98, sce1 967.82 | sce0 | 0.96798 | 0.10 | 48.40 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|rise_transition | grid | 2.5074 | 0.3 | 1.20760 | sce0 1207.60, sce1 1207.59 | sce0 | 1.20760 | 0.00 | 60.38 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_fall | first | 1.8852 | 0.0038 | 0.52494 | sce0 530.92, sce1 530.87 | sce0 | 0.53092 | 5.97 | 26.55 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_fall | middle | 1.8852 | 0.0519 | 0.63530 | sce0 640.48, sce1 640.45 | sce0 | 0.64048 | 5.18 | 32.02 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_fall | last | 1.8852 | 0.24 | 1.04773 | sce0 1052.91, sce1 1052.80 | sce0 | 1.05291 | 5.18 | 52.65 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|cell_fall | grid | 2.5074 | 0.3 | 1.23120 | sce0 1231.20, sce1 1231.14 | sce0 | 1.23120 | 0.00 | 61.56 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|fall_transition | first | 1.8852 | 0.0038 | 0.02380 | sce0 23.72, sce1 23.72 | sce0 | 0.02372 | 0.08 | 2.00 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|fall_transition | middle | 1.8852 | 0.0519 | 0.16286 | sce0 162.79, sce1 162.81 | sce1 | 0.16281 | 0.05 | 8.14 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|fall_transition | last | 1.8852 | 0.24 | 0.72120 | sce0 721.24, sce1 721.11 | sce0 | 0.72124 | 0.04 | 36.06 | pass |
| sg13g2_sdfbbp_1 | Q\|CLK\|rising_edge\|fall_transition | grid | 2.5074 | 0.3 | 0.89930 | sce0 899.30, sce1 899.29 | sce0 | 0.89930 | 0.00 | 44.97 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_rise | first | 1.8852 | 0.0038 | 0.48688 | sce0 493.58, sce1 493.51 | sce0 | 0.49358 | 6.70 | 24.68 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_rise | middle | 1.8852 | 0.0519 | 0.63321 | sce0 638.50, sce1 638.43 | sce0 | 0.63850 | 5.29 | 31.93 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_rise | last | 1.8852 | 0.24 | 1.15166 | sce0 1156.78, sce1 1156.74 | sce0 | 1.15678 | 5.12 | 57.84 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_rise | grid | 2.5074 | 0.3 | 1.36894 | sce0 1368.94, sce1 1368.85 | sce0 | 1.36894 | 0.00 | 68.45 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|rise_transition | first | 1.8852 | 0.0038 | 0.03656 | sce0 37.01, sce1 36.96 | sce0 | 0.03701 | 0.45 | 2.00 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|rise_transition | middle | 1.8852 | 0.0519 | 0.21948 | sce0 219.26, sce1 219.22 | sce0 | 0.21926 | 0.22 | 10.96 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|rise_transition | last | 1.8852 | 0.24 | 0.96919 | sce0 968.86, sce1 968.87 | sce1 | 0.96887 | 0.32 | 48.44 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|rise_transition | grid | 2.5074 | 0.3 | 1.20879 | sce0 1208.65, sce1 1208.79 | sce1 | 1.20879 | 0.00 | 60.44 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_fall | first | 1.8852 | 0.0038 | 0.50589 | sce0 512.54, sce1 512.54 | sce1 | 0.51254 | 6.64 | 25.63 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_fall | middle | 1.8852 | 0.0519 | 0.64189 | sce0 646.94, sce1 646.93 | sce0 | 0.64694 | 5.05 | 32.35 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_fall | last | 1.8852 | 0.24 | 1.05647 | sce0 1061.15, sce1 1061.19 | sce1 | 1.06119 | 4.72 | 53.06 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|cell_fall | grid | 2.5074 | 0.3 | 1.23203 | sce0 1232.00, sce1 1232.03 | sce1 | 1.23203 | 0.00 | 61.60 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|fall_transition | first | 1.8852 | 0.0038 | 0.04064 | sce0 41.59, sce1 41.56 | sce0 | 0.04159 | 0.95 | 2.08 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|fall_transition | middle | 1.8852 | 0.0519 | 0.17351 | sce0 173.09, sce1 173.10 | sce1 | 0.17310 | 0.41 | 8.65 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|fall_transition | last | 1.8852 | 0.24 | 0.72386 | sce0 723.88, sce1 723.90 | sce1 | 0.72390 | 0.04 | 36.19 | pass |
| sg13g2_sdfbbp_1 | Q_N\|CLK\|rising_edge\|fall_transition | grid | 2.5074 | 0.3 | 0.90181 | sce0 901.81, sce1 901.50 | sce0 | 0.90181 | 0.00 | 45.09 | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|cell_fall | first | 1.8852 | 0.0038 | 0.50884 | c0d0 504.22, c0d1 515.17, c1d0 515.98, c1d1 515.98 | c1d0 | 0.51598 | 7.14 | 25.80 | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|cell_fall | middle | 1.8852 | 0.0519 | 0.61970 | c0d0 614.01, c0d1 625.03, c1d0 625.98, c1d1 625.98 | c1d0 | 0.62598 | 6.28 | 31.30 | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|cell_fall | last | 1.8852 | 0.24 | 1.03217 | c0d0 1026.56, c0d1 1037.50, c1d0 1038.39, c1d1 1038.39 | c1d0 | 1.03839 | 6.22 | 51.92 | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|cell_fall | grid | 2.5074 | 0.3 | 1.21721 | c0d0 1202.32, c0d1 1216.33, c1d0 1217.21, c1d1 1217.21 | c1d0 | 1.21721 | 0.00 | 60.86 | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|fall_transition | first | 1.8852 | 0.0038 | 0.02510 | c0d0 24.49, c0d1 24.79, c1d0 24.95, c1d1 24.95 | c1d0 | 0.02495 | 0.15 | 2.00 | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|fall_transition | middle | 1.8852 | 0.0519 | 0.16309 | c0d0 162.99, c0d1 162.99, c1d0 163.00, c1d1 163.00 | c1d0 | 0.16300 | 0.09 | 8.15 | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|fall_transition | last | 1.8852 | 0.24 | 0.72126 | c0d0 720.95, c0d1 721.32, c1d0 721.29, c1d1 721.29 | c0d1 | 0.72132 | 0.06 | 36.07 | pass |
| sg13g2_sdfbbp_1 | Q\|RESET_B\|clear\|fall_transition | grid | 2.5074 | 0.3 | 0.89942 | c0d0 899.41, c0d1 899.42, c1d0 899.36, c1d1 899.36 | c0d1 | 0.89942 | 0.00 | 44.97 | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|cell_rise | first | 1.8852 | 0.0038 | 0.46669 | c0d0 464.63, c0d1 474.63, c1d0 475.01, c1d1 475.03 | c1d1 | 0.47503 | 8.34 | 23.75 | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|cell_rise | middle | 1.8852 | 0.0519 | 0.62245 | c0d0 617.44, c0d1 628.73, c1d0 628.12, c1d1 628.12 | c0d1 | 0.62873 | 6.28 | 31.44 | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|cell_rise | last | 1.8852 | 0.24 | 1.14278 | c0d0 1137.74, c0d1 1148.95, c1d0 1146.50, c1d1 1146.50 | c0d1 | 1.14895 | 6.17 | 57.45 | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|cell_rise | grid | 2.5074 | 0.3 | 1.36162 | c0d0 1347.37, c0d1 1361.62, c1d0 1359.05, c1d1 1359.03 | c0d1 | 1.36162 | 0.00 | 68.08 | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|rise_transition | first | 1.8852 | 0.0038 | 0.04452 | c0d0 42.58, c0d1 44.73, c1d0 45.32, c1d1 45.25 | c1d0 | 0.04532 | 0.80 | 2.27 | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|rise_transition | middle | 1.8852 | 0.0519 | 0.22526 | c0d0 224.59, c0d1 225.05, c1d0 221.71, c1d1 221.71 | c0d1 | 0.22505 | 0.21 | 11.25 | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|rise_transition | last | 1.8852 | 0.24 | 0.96888 | c0d0 968.51, c0d1 968.66, c1d0 968.32, c1d1 968.32 | c0d1 | 0.96866 | 0.22 | 48.43 | pass |
| sg13g2_sdfbbp_1 | Q_N\|RESET_B\|preset\|rise_transition | grid | 2.5074 | 0.3 | 1.20819 | c0d0 1208.06, c0d1 1208.19, c1d0 1207.93, c1d1 1207.83 | c0d1 | 1.20819 | 0.00 | 60.41 | pass |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|cell_rise | first | 1.8852 | 0.0038 | 0.46553 | preset.c0d0 474.06, preset.c0d1 474.09, preset.c1d0 465.27, preset.c1d1 465.28 | preset.c0d1 | 0.47409 | 8.56 | 23.70 | pass |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|cell_rise | middle | 1.8852 | 0.0519 | 0.60296 | preset.c0d0 609.97, preset.c0d1 610.00, preset.c1d0 599.66, preset.c1d1 599.72 | preset.c0d1 | 0.61000 | 7.04 | 30.50 | pass |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|cell_rise | last | 1.8852 | 0.24 | 1.12082 | preset.c0d0 1127.87, preset.c0d1 1127.86, preset.c1d0 1118.22, preset.c1d1 1118.18 | preset.c0d0 | 1.12787 | 7.05 | 56.39 | pass |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|cell_rise | grid | 2.5074 | 0.3 | 1.34481 | preset.c0d0 1344.72, preset.c0d1 1344.81, preset.c1d0 1325.86, preset.c1d1 1325.94 | preset.c0d1 | 1.34481 | 0.00 | 67.24 | pass |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|rise_transition | first | 1.8852 | 0.0038 | 0.03714 | preset.c0d0 37.07, preset.c0d1 37.05, preset.c1d0 28.89, preset.c1d1 28.82 | preset.c0d0 | 0.03707 | 0.08 | 2.00 | pass |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|rise_transition | middle | 1.8852 | 0.0519 | 0.21732 | preset.c0d0 217.11, preset.c0d1 217.10, preset.c1d0 216.63, preset.c1d1 216.74 | preset.c0d0 | 0.21711 | 0.20 | 10.86 | pass |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|rise_transition | last | 1.8852 | 0.24 | 0.96833 | preset.c0d0 967.85, preset.c0d1 968.20, preset.c1d0 968.27, preset.c1d1 968.23 | preset.c1d0 | 0.96827 | 0.06 | 48.41 | pass |
| sg13g2_sdfbbp_1 | Q\|SET_B\|preset\|rise_transition | grid | 2.5074 | 0.3 | 1.20793 | preset.c0d0 1207.85, preset.c0d1 1207.93, preset.c1d0 1207.92, preset.c1d1 1207.85 | preset.c0d1 | 1.20793 | 0.00 | 60.40 | pass |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|cell_fall | first | 1.8852 | 0.0038 | 0.40578 | preset.c0d0 411.89, preset.c0d1 411.93, preset.c1d0 416.56, preset.c1d1 416.61 | preset.c1d1 | 0.41661 | 10.83 | 20.83 | pass |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|cell_fall | middle | 1.8852 | 0.0519 | 0.56636 | preset.c0d0 574.53, preset.c0d1 574.53, preset.c1d0 546.56, preset.c1d1 546.54 | preset.c0d0 | 0.57454 | 8.18 | 28.73 | pass |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|cell_fall | last | 1.8852 | 0.24 | 0.97809 | preset.c0d0 985.88, preset.c0d1 985.89, preset.c1d0 959.23, preset.c1d1 959.23 | preset.c0d1 | 0.98589 | 7.80 | 49.29 | pass |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|cell_fall | grid | 2.5074 | 0.3 | 1.17056 | preset.c0d0 1170.56, preset.c0d1 1170.56, preset.c1d0 1133.22, preset.c1d1 1133.26 | preset.c0d0 | 1.17056 | 0.00 | 58.53 | pass |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|fall_transition | first | 1.8852 | 0.0038 | 0.07868 | preset.c0d0 81.07, preset.c0d1 81.11, preset.c1d0 70.85, preset.c1d1 70.80 | preset.c0d1 | 0.08111 | 2.42 | 4.06 | pass |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|fall_transition | middle | 1.8852 | 0.0519 | 0.17858 | preset.c0d0 176.82, preset.c0d1 176.74, preset.c1d0 166.43, preset.c1d1 166.46 | preset.c0d0 | 0.17682 | 1.76 | 8.84 | pass |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|fall_transition | last | 1.8852 | 0.24 | 0.72083 | preset.c0d0 720.99, preset.c0d1 720.98, preset.c1d0 720.81, preset.c1d1 720.81 | preset.c0d0 | 0.72099 | 0.16 | 36.05 | pass |
| sg13g2_sdfbbp_1 | Q_N\|SET_B\|clear\|fall_transition | grid | 2.5074 | 0.3 | 0.89916 | preset.c0d0 899.16, preset.c0d1 899.16, preset.c1d0 899.05, preset.c1d1 899.13 | preset.c0d0 | 0.89916 | 0.00 | 44.96 | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|cell_fall | first | 1.8852 | 0.0038 | 0.33205 | g0d1 336.26, g1d0 340.15, g1d1 340.10 | g1d0 | 0.34015 | 8.11 | 17.01 | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|cell_fall | middle | 1.8852 | 0.0519 | 0.47669 | g0d1 476.88, g1d0 482.75, g1d1 482.73 | g1d0 | 0.48275 | 6.05 | 24.14 | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|cell_fall | last | 1.8852 | 0.24 | 0.88879 | g0d1 891.01, g1d0 893.04, g1d1 893.02 | g1d0 | 0.89304 | 4.25 | 44.65 | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|cell_fall | grid | 2.5074 | 0.3 | 1.06876 | g0d1 1068.76, g1d0 1064.88, g1d1 1064.86 | g0d1 | 1.06876 | 0.00 | 53.44 | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|fall_transition | first | 1.8852 | 0.0038 | 0.06910 | g0d1 65.23, g1d0 71.06, g1d1 71.02 | g1d0 | 0.07106 | 1.96 | 3.55 | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|fall_transition | middle | 1.8852 | 0.0519 | 0.17921 | g0d1 178.03, g1d0 169.42, g1d1 169.34 | g0d1 | 0.17803 | 1.17 | 8.90 | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|fall_transition | last | 1.8852 | 0.24 | 0.72549 | g0d1 725.21, g1d0 720.10, g1d1 720.11 | g0d1 | 0.72521 | 0.27 | 36.26 | pass |
| sg13g2_dllrq_1 | Q\|RESET_B\|clear\|fall_transition | grid | 2.5074 | 0.3 | 0.90421 | g0d1 904.21, g1d0 898.14, g1d1 898.14 | g0d1 | 0.90421 | 0.01 | 45.21 | pass |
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

144 points, 0 failed.
