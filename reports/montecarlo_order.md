# Monte Carlo samples in any order and with any worker count

Made by `bin/epcorner montecarlo-order --scope ci` at commit 4955748.

Samples 1 to 3 of sg13g2_dfrbp_1 were drawn in order and in reverse, and each shift file was compared byte for byte with the other and with the file the Monte Carlo stage wrote. The same samples then ran Q|CLK|rising_edge|cell_rise and D|CLK|setup_rising|rise_constraint at their reference points, once with 1 worker in order and once with 2 workers in reverse, and the result lines each session printed were compared byte for byte (38 transients).

0 differences.

