# Monte Carlo samples

Made by `bin/epcorner run --scope full --from corners` at commit 049fdee.

## sg13g2_dfrbp_1

50 samples on base seed 1, indices 1 to 50. Every transistor's threshold shift is the sum of three standard normal draws, one for each mismatch component of the variation spec, each times that component's sigma at the transistor's W and L; the draws come from PCG32 seeded from the FNV-1a hash of "sg13g2_dfrbp_1:INDEX" on the stream of the base seed, through the Box-Muller transform (doc/method.md). Each sample's shifts are in build/reports/full/montecarlo/sg13g2_dfrbp_1/sample_INDEX.csv, and one ngspice session a sample measured every table below on its sigma grid and at one point off that grid, the centre of the grid's upper interval on each axis.

At each table's reference point: the nominal value, the sample mean, the mean less nominal, the standard deviation with N - 1 and its standard error s / sqrt(2 (N - 1)), the root-sum-square of slope times sigma from the sensitivity stage, the skewness and excess kurtosis (bias-adjusted G1 and G2), and the least and greatest sample. The deviation must lie within 3 standard errors of the root-sum-square; this catches a factor of 2 in the sampler, not the agreement of the two methods.

| arc | nominal (ns) | mean (ns) | mean - nominal (ps) | deviation (ps) | standard error (ps) | root-sum-square (ps) | skewness | excess kurtosis | least (ns) | greatest (ns) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Q\|CLK\|rising_edge\|cell_rise | 0.38836 | 0.38934 | +0.987 | 6.736 | 0.680 | 6.205 | 0.645 | 0.985 | 0.37657 | 0.41161 | pass |
| Q\|CLK\|rising_edge\|rise_transition | 0.16494 | 0.16480 | -0.143 | 1.611 | 0.163 | 1.798 | 0.073 | -0.409 | 0.16131 | 0.16786 | pass |
| Q\|CLK\|rising_edge\|cell_fall | 0.34698 | 0.34807 | +1.090 | 6.537 | 0.660 | 6.216 | 0.412 | 0.770 | 0.33394 | 0.36833 | pass |
| Q\|CLK\|rising_edge\|fall_transition | 0.12389 | 0.12364 | -0.250 | 3.181 | 0.321 | 3.235 | 0.328 | -0.033 | 0.11656 | 0.13136 | pass |
| Q\|RESET_B\|clear\|cell_fall | 0.44528 | 0.44417 | -1.106 | 4.375 | 0.442 | 5.744 | 0.039 | -0.501 | 0.43463 | 0.45234 | miss |
| Q\|RESET_B\|clear\|fall_transition | 0.12447 | 0.12422 | -0.255 | 3.165 | 0.320 | 3.227 | 0.345 | -0.010 | 0.11718 | 0.13199 | pass |
| Q_N\|RESET_B\|preset\|cell_rise | 0.44387 | 0.44493 | +1.059 | 4.449 | 0.449 | 4.733 | 0.002 | -0.282 | 0.43455 | 0.45437 | pass |
| Q_N\|RESET_B\|preset\|rise_transition | 0.17679 | 0.17730 | +0.504 | 1.738 | 0.176 | 1.647 | 0.329 | 0.299 | 0.17402 | 0.18243 | pass |

Standard deviation (ps) at every point measured, as row slew, column slew or load: value. The point off the sigma grid is marked off.

| arc | points |
|---|---|
| Q\|CLK\|rising_edge\|cell_rise | (0.3294, 0.039): 6.736; (0.3294, 0.001): 6.585; (0.0186, 0.039): 3.387; (2.5074, 0.039): 33.897; (0.3294, 0.3): 11.536; (0.0186, 0.001): 3.163; (2.5074, 0.001): 33.818; (0.0186, 0.3): 9.736; (2.5074, 0.3): 35.635; (1.4184, 0.1695) off: 21.788 |
| Q\|CLK\|rising_edge\|rise_transition | (0.3294, 0.039): 1.611; (0.3294, 0.001): 0.172; (0.0186, 0.039): 1.615; (2.5074, 0.039): 1.616; (0.3294, 0.3): 11.869; (0.0186, 0.001): 0.175; (2.5074, 0.001): 0.188; (0.0186, 0.3): 11.862; (2.5074, 0.3): 11.829; (1.4184, 0.1695) off: 6.77 |
| Q\|CLK\|rising_edge\|cell_fall | (0.3294, 0.039): 6.537; (0.3294, 0.001): 5.964; (0.0186, 0.039): 3.265; (2.5074, 0.039): 32.879; (0.3294, 0.3): 19.155; (0.0186, 0.001): 1.839; (2.5074, 0.001): 32.771; (0.0186, 0.3): 18.296; (2.5074, 0.3): 37.433; (1.4184, 0.1695) off: 22.615 |
| Q\|CLK\|rising_edge\|fall_transition | (0.3294, 0.039): 3.181; (0.3294, 0.001): 0.158; (0.0186, 0.039): 3.181; (2.5074, 0.039): 3.179; (0.3294, 0.3): 23.359; (0.0186, 0.001): 0.161; (2.5074, 0.001): 0.162; (0.0186, 0.3): 23.336; (2.5074, 0.3): 23.398; (1.4184, 0.1695) off: 13.309 |
| Q\|RESET_B\|clear\|cell_fall | (0.3294, 0.039): 4.375; (0.3294, 0.001): 4.344; (0.0186, 0.039): 5.08; (2.5074, 0.039): 27.358; (0.3294, 0.3): 17.425; (0.0186, 0.001): 4.321; (2.5074, 0.001): 27.995; (0.0186, 0.3): 18.582; (2.5074, 0.3): 27.94; (1.4184, 0.1695) off: 16.119 |
| Q\|RESET_B\|clear\|fall_transition | (0.3294, 0.039): 3.165; (0.3294, 0.001): 0.207; (0.0186, 0.039): 3.17; (2.5074, 0.039): 3.167; (0.3294, 0.3): 23.356; (0.0186, 0.001): 0.204; (2.5074, 0.001): 0.197; (0.0186, 0.3): 23.354; (2.5074, 0.3): 23.358; (1.4184, 0.1695) off: 13.27 |
| Q_N\|RESET_B\|preset\|cell_rise | (0.3294, 0.039): 4.449; (0.3294, 0.001): 4.264; (0.0186, 0.039): 5.14; (2.5074, 0.039): 27.901; (0.3294, 0.3): 12.056; (0.0186, 0.001): 2.737; (2.5074, 0.001): 27.801; (0.0186, 0.3): 12.303; (2.5074, 0.3): 29.975; (1.4184, 0.1695) off: 17.402 |
| Q_N\|RESET_B\|preset\|rise_transition | (0.3294, 0.039): 1.738; (0.3294, 0.001): 0.767; (0.0186, 0.039): 1.713; (2.5074, 0.039): 1.737; (0.3294, 0.3): 13.697; (0.0186, 0.001): 0.782; (2.5074, 0.001): 0.697; (0.0186, 0.3): 13.72; (2.5074, 0.3): 13.751; (1.4184, 0.1695) off: 7.801 |

Drawn shifts of every transistor over all samples, each over its own sigma (1700 values): mean 0.0067 against 0 within 0.0728, standard deviation 0.9914 against 1 within 0.0515 (3 standard errors): pass.

![Q CLK rising_edge cell_rise](montecarlo/sg13g2_dfrbp_1.Q.CLK.rising_edge.cell_rise.png)

## sg13g2_dfrbp_2

50 samples on base seed 1, indices 1 to 50. Every transistor's threshold shift is the sum of three standard normal draws, one for each mismatch component of the variation spec, each times that component's sigma at the transistor's W and L; the draws come from PCG32 seeded from the FNV-1a hash of "sg13g2_dfrbp_2:INDEX" on the stream of the base seed, through the Box-Muller transform (doc/method.md). Each sample's shifts are in build/reports/full/montecarlo/sg13g2_dfrbp_2/sample_INDEX.csv, and one ngspice session a sample measured every table below on its sigma grid and at one point off that grid, the centre of the grid's upper interval on each axis.

At each table's reference point: the nominal value, the sample mean, the mean less nominal, the standard deviation with N - 1 and its standard error s / sqrt(2 (N - 1)), the root-sum-square of slope times sigma from the sensitivity stage, the skewness and excess kurtosis (bias-adjusted G1 and G2), and the least and greatest sample. The deviation must lie within 3 standard errors of the root-sum-square; this catches a factor of 2 in the sampler, not the agreement of the two methods.

| arc | nominal (ns) | mean (ns) | mean - nominal (ps) | deviation (ps) | standard error (ps) | root-sum-square (ps) | skewness | excess kurtosis | least (ns) | greatest (ns) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Q\|RESET_B\|clear\|cell_fall | 0.44223 | 0.44405 | +1.814 | 6.307 | 0.637 | 6.220 | -0.099 | -0.242 | 0.42895 | 0.45605 | pass |
| Q\|RESET_B\|clear\|fall_transition | 0.07036 | 0.07025 | -0.111 | 1.117 | 0.113 | 1.131 | -0.101 | -0.053 | 0.06718 | 0.07240 | pass |
| Q_N\|RESET_B\|preset\|cell_rise | 0.39942 | 0.40307 | +3.652 | 5.407 | 0.546 | 4.778 | -0.067 | -0.371 | 0.38982 | 0.41439 | pass |
| Q_N\|RESET_B\|preset\|rise_transition | 0.11309 | 0.11323 | +0.146 | 1.165 | 0.118 | 1.051 | 0.139 | -0.509 | 0.11049 | 0.11554 | pass |

Standard deviation (ps) at every point measured, as row slew, column slew or load: value. The point off the sigma grid is marked off.

| arc | points |
|---|---|
| Q\|RESET_B\|clear\|cell_fall | (0.3294, 0.039): 6.307; (0.3294, 0.001): 5.768; (0.0186, 0.039): 5.962; (2.5074, 0.039): 28.604; (0.3294, 0.3): 8.925; (0.0186, 0.001): 5.744; (2.5074, 0.001): 28.635; (0.0186, 0.3): 8.845; (2.5074, 0.3): 29.424; (1.4184, 0.1695) off: 17.561 |
| Q\|RESET_B\|clear\|fall_transition | (0.3294, 0.039): 1.117; (0.3294, 0.001): 0.258; (0.0186, 0.039): 1.113; (2.5074, 0.039): 1.11; (0.3294, 0.3): 8.41; (0.0186, 0.001): 0.249; (2.5074, 0.001): 0.241; (0.0186, 0.3): 8.416; (2.5074, 0.3): 8.417; (1.4184, 0.1695) off: 4.785 |
| Q_N\|RESET_B\|preset\|cell_rise | (0.3294, 0.039): 5.407; (0.3294, 0.001): 4.79; (0.0186, 0.039): 5.727; (2.5074, 0.039): 28.706; (0.3294, 0.3): 7.91; (0.0186, 0.001): 4.496; (2.5074, 0.001): 29.041; (0.0186, 0.3): 7.501; (2.5074, 0.3): 28.959; (1.4184, 0.1695) off: 17.437 |
| Q_N\|RESET_B\|preset\|rise_transition | (0.3294, 0.039): 1.165; (0.3294, 0.001): 0.862; (0.0186, 0.039): 1.176; (2.5074, 0.039): 1.138; (0.3294, 0.3): 4.721; (0.0186, 0.001): 0.835; (2.5074, 0.001): 0.729; (0.0186, 0.3): 4.742; (2.5074, 0.3): 4.702; (1.4184, 0.1695) off: 2.653 |

Drawn shifts of every transistor over all samples, each over its own sigma (1700 values): mean -0.0173 against 0 within 0.0728, standard deviation 1.0122 against 1 within 0.0515 (3 standard errors): pass.

## sg13g2_sdfrbpq_1

50 samples on base seed 1, indices 1 to 50. Every transistor's threshold shift is the sum of three standard normal draws, one for each mismatch component of the variation spec, each times that component's sigma at the transistor's W and L; the draws come from PCG32 seeded from the FNV-1a hash of "sg13g2_sdfrbpq_1:INDEX" on the stream of the base seed, through the Box-Muller transform (doc/method.md). Each sample's shifts are in build/reports/full/montecarlo/sg13g2_sdfrbpq_1/sample_INDEX.csv, and one ngspice session a sample measured every table below on its sigma grid and at one point off that grid, the centre of the grid's upper interval on each axis.

At each table's reference point: the nominal value, the sample mean, the mean less nominal, the standard deviation with N - 1 and its standard error s / sqrt(2 (N - 1)), the root-sum-square of slope times sigma from the sensitivity stage, the skewness and excess kurtosis (bias-adjusted G1 and G2), and the least and greatest sample. The deviation must lie within 3 standard errors of the root-sum-square; this catches a factor of 2 in the sampler, not the agreement of the two methods.

| arc | nominal (ns) | mean (ns) | mean - nominal (ps) | deviation (ps) | standard error (ps) | root-sum-square (ps) | skewness | excess kurtosis | least (ns) | greatest (ns) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Q\|CLK\|rising_edge\|cell_rise | 0.37954 | 0.37859 | -0.952 | 6.329 | 0.639 | 6.274 | 0.261 | 0.149 | 0.36652 | 0.39657 | pass |
| Q\|CLK\|rising_edge\|rise_transition | 0.16949 | 0.16978 | +0.284 | 1.635 | 0.165 | 1.700 | -0.246 | 0.164 | 0.16539 | 0.17332 | pass |
| Q\|CLK\|rising_edge\|cell_fall | 0.36574 | 0.36519 | -0.555 | 6.126 | 0.619 | 6.476 | 0.439 | -0.635 | 0.35548 | 0.37987 | pass |
| Q\|CLK\|rising_edge\|fall_transition | 0.12974 | 0.13015 | +0.411 | 2.869 | 0.290 | 3.234 | 0.433 | -0.017 | 0.12481 | 0.13744 | pass |
| Q\|RESET_B\|clear\|cell_fall | 0.32757 | 0.32830 | +0.727 | 5.537 | 0.559 | 5.444 | -0.124 | 0.869 | 0.31272 | 0.34174 | pass |
| Q\|RESET_B\|clear\|fall_transition | 0.13092 | 0.13126 | +0.332 | 2.515 | 0.254 | 2.844 | 0.347 | 0.241 | 0.12617 | 0.13756 | pass |

Standard deviation (ps) at every point measured, as row slew, column slew or load: value. The point off the sigma grid is marked off.

| arc | points |
|---|---|
| Q\|CLK\|rising_edge\|cell_rise | (0.3294, 0.039): 6.329; (0.3294, 0.001): 6.115; (0.0186, 0.039): 3.447; (2.5074, 0.039): 31.029; (0.3294, 0.3): 10.861; (0.0186, 0.001): 2.846; (2.5074, 0.001): 31.062; (0.0186, 0.3): 9.977; (2.5074, 0.3): 31.51; (1.4184, 0.1695) off: 19.514 |
| Q\|CLK\|rising_edge\|rise_transition | (0.3294, 0.039): 1.635; (0.3294, 0.001): 0.489; (0.0186, 0.039): 1.606; (2.5074, 0.039): 1.606; (0.3294, 0.3): 12.173; (0.0186, 0.001): 0.509; (2.5074, 0.001): 0.512; (0.0186, 0.3): 12.165; (2.5074, 0.3): 12.186; (1.4184, 0.1695) off: 6.938 |
| Q\|CLK\|rising_edge\|cell_fall | (0.3294, 0.039): 6.126; (0.3294, 0.001): 5.434; (0.0186, 0.039): 3.168; (2.5074, 0.039): 31.028; (0.3294, 0.3): 17.982; (0.0186, 0.001): 1.628; (2.5074, 0.001): 30.825; (0.0186, 0.3): 16.946; (2.5074, 0.3): 36.117; (1.4184, 0.1695) off: 21.739 |
| Q\|CLK\|rising_edge\|fall_transition | (0.3294, 0.039): 2.869; (0.3294, 0.001): 0.271; (0.0186, 0.039): 2.861; (2.5074, 0.039): 2.868; (0.3294, 0.3): 21.349; (0.0186, 0.001): 0.264; (2.5074, 0.001): 0.274; (0.0186, 0.3): 21.298; (2.5074, 0.3): 21.305; (1.4184, 0.1695) off: 12.176 |
| Q\|RESET_B\|clear\|cell_fall | (0.3294, 0.039): 5.537; (0.3294, 0.001): 4.808; (0.0186, 0.039): 3.571; (2.5074, 0.039): 30.781; (0.3294, 0.3): 17.816; (0.0186, 0.001): 1.971; (2.5074, 0.001): 31.742; (0.0186, 0.3): 17.15; (2.5074, 0.3): 35.079; (1.4184, 0.1695) off: 20.56 |
| Q\|RESET_B\|clear\|fall_transition | (0.3294, 0.039): 2.515; (0.3294, 0.001): 0.13; (0.0186, 0.039): 2.627; (2.5074, 0.039): 8.655; (0.3294, 0.3): 21.276; (0.0186, 0.001): 0.442; (2.5074, 0.001): 2.153; (0.0186, 0.3): 21.278; (2.5074, 0.3): 21.281; (1.4184, 0.1695) off: 12.115 |

Drawn shifts of every transistor over all samples, each over its own sigma (2100 values): mean -0.0047 against 0 within 0.0655, standard deviation 0.9826 against 1 within 0.0463 (3 standard errors): pass.

![Q CLK rising_edge cell_rise](montecarlo/sg13g2_sdfrbpq_1.Q.CLK.rising_edge.cell_rise.png)

## sg13g2_sdfbbp_1

50 samples on base seed 1, indices 1 to 50. Every transistor's threshold shift is the sum of three standard normal draws, one for each mismatch component of the variation spec, each times that component's sigma at the transistor's W and L; the draws come from PCG32 seeded from the FNV-1a hash of "sg13g2_sdfbbp_1:INDEX" on the stream of the base seed, through the Box-Muller transform (doc/method.md). Each sample's shifts are in build/reports/full/montecarlo/sg13g2_sdfbbp_1/sample_INDEX.csv, and one ngspice session a sample measured every table below on its sigma grid and at one point off that grid, the centre of the grid's upper interval on each axis.

At each table's reference point: the nominal value, the sample mean, the mean less nominal, the standard deviation with N - 1 and its standard error s / sqrt(2 (N - 1)), the root-sum-square of slope times sigma from the sensitivity stage, the skewness and excess kurtosis (bias-adjusted G1 and G2), and the least and greatest sample. The deviation must lie within 3 standard errors of the root-sum-square; this catches a factor of 2 in the sampler, not the agreement of the two methods.

| arc | nominal (ns) | mean (ns) | mean - nominal (ps) | deviation (ps) | standard error (ps) | root-sum-square (ps) | skewness | excess kurtosis | least (ns) | greatest (ns) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Q\|CLK\|rising_edge\|cell_rise | 0.48652 | 0.48708 | +0.564 | 7.619 | 0.770 | 6.552 | -0.815 | 1.031 | 0.46180 | 0.49901 | pass |
| Q\|CLK\|rising_edge\|rise_transition | 0.16537 | 0.16516 | -0.210 | 1.579 | 0.160 | 1.729 | 0.199 | -0.642 | 0.16205 | 0.16868 | pass |
| Q\|CLK\|rising_edge\|cell_fall | 0.42167 | 0.42248 | +0.809 | 7.743 | 0.782 | 6.629 | -0.306 | -0.432 | 0.40194 | 0.43594 | pass |
| Q\|CLK\|rising_edge\|fall_transition | 0.12467 | 0.12424 | -0.428 | 3.225 | 0.326 | 3.275 | 0.223 | 0.291 | 0.11652 | 0.13344 | pass |
| Q_N\|CLK\|rising_edge\|cell_rise | 0.41222 | 0.41390 | +1.685 | 6.778 | 0.685 | 6.119 | -0.431 | 0.099 | 0.39565 | 0.42667 | pass |
| Q_N\|CLK\|rising_edge\|rise_transition | 0.16867 | 0.16897 | +0.298 | 1.749 | 0.177 | 1.729 | 0.127 | -0.216 | 0.16506 | 0.17254 | pass |
| Q_N\|CLK\|rising_edge\|cell_fall | 0.44895 | 0.44953 | +0.583 | 9.589 | 0.969 | 6.928 | 0.006 | -0.178 | 0.42593 | 0.47025 | pass |
| Q_N\|CLK\|rising_edge\|fall_transition | 0.13779 | 0.13757 | -0.215 | 3.642 | 0.368 | 2.924 | 0.680 | 0.093 | 0.13175 | 0.14744 | pass |
| Q\|RESET_B\|clear\|cell_fall | 0.39084 | 0.39084 | +0.002 | 5.318 | 0.537 | 5.377 | 0.329 | -0.471 | 0.38176 | 0.40406 | pass |
| Q\|RESET_B\|clear\|fall_transition | 0.12490 | 0.12446 | -0.448 | 3.218 | 0.325 | 3.260 | 0.232 | 0.294 | 0.11680 | 0.13365 | pass |
| Q_N\|RESET_B\|preset\|cell_rise | 0.38558 | 0.38642 | +0.834 | 5.028 | 0.508 | 4.680 | 0.662 | -0.597 | 0.37900 | 0.39940 | pass |
| Q_N\|RESET_B\|preset\|rise_transition | 0.17398 | 0.17461 | +0.632 | 1.851 | 0.187 | 1.712 | 0.228 | -0.154 | 0.17072 | 0.17859 | pass |
| Q\|SET_B\|preset\|cell_rise | 0.34450 | 0.34397 | -0.535 | 4.252 | 0.430 | 4.018 | 0.501 | 0.726 | 0.33554 | 0.35708 | pass |
| Q\|SET_B\|preset\|rise_transition | 0.16521 | 0.16500 | -0.211 | 1.591 | 0.161 | 1.734 | 0.173 | -0.641 | 0.16190 | 0.16855 | pass |
| Q_N\|SET_B\|clear\|cell_fall | 0.30105 | 0.30059 | -0.465 | 4.650 | 0.470 | 4.567 | 0.443 | -0.263 | 0.29134 | 0.31145 | pass |
| Q_N\|SET_B\|clear\|fall_transition | 0.13164 | 0.13147 | -0.166 | 3.655 | 0.369 | 2.912 | 0.662 | 0.121 | 0.12527 | 0.14127 | pass |

Standard deviation (ps) at every point measured, as row slew, column slew or load: value. The point off the sigma grid is marked off.

| arc | points |
|---|---|
| Q\|CLK\|rising_edge\|cell_rise | (0.3294, 0.039): 7.619; (0.3294, 0.001): 7.469; (0.0186, 0.039): 3.878; (2.5074, 0.039): 37.401; (0.3294, 0.3): 11.915; (0.0186, 0.001): 3.611; (2.5074, 0.001): 37.331; (0.0186, 0.3): 9.91; (2.5074, 0.3): 38.672; (1.4184, 0.1695) off: 23.712 |
| Q\|CLK\|rising_edge\|rise_transition | (0.3294, 0.039): 1.579; (0.3294, 0.001): 0.172; (0.0186, 0.039): 1.567; (2.5074, 0.039): 1.555; (0.3294, 0.3): 11.631; (0.0186, 0.001): 0.171; (2.5074, 0.001): 0.171; (0.0186, 0.3): 11.652; (2.5074, 0.3): 11.645; (1.4184, 0.1695) off: 6.607 |
| Q\|CLK\|rising_edge\|cell_fall | (0.3294, 0.039): 7.743; (0.3294, 0.001): 6.804; (0.0186, 0.039): 4.134; (2.5074, 0.039): 38.089; (0.3294, 0.3): 20.775; (0.0186, 0.001): 2.854; (2.5074, 0.001): 37.658; (0.0186, 0.3): 18.838; (2.5074, 0.3): 44.223; (1.4184, 0.1695) off: 26.74 |
| Q\|CLK\|rising_edge\|fall_transition | (0.3294, 0.039): 3.225; (0.3294, 0.001): 0.166; (0.0186, 0.039): 3.222; (2.5074, 0.039): 3.22; (0.3294, 0.3): 23.491; (0.0186, 0.001): 0.167; (2.5074, 0.001): 0.154; (0.0186, 0.3): 23.487; (2.5074, 0.3): 23.488; (1.4184, 0.1695) off: 13.332 |
| Q_N\|CLK\|rising_edge\|cell_rise | (0.3294, 0.039): 6.778; (0.3294, 0.001): 6.551; (0.0186, 0.039): 3.091; (2.5074, 0.039): 37.551; (0.3294, 0.3): 12.196; (0.0186, 0.001): 2.457; (2.5074, 0.001): 37.547; (0.0186, 0.3): 10.794; (2.5074, 0.3): 38.562; (1.4184, 0.1695) off: 23.366 |
| Q_N\|CLK\|rising_edge\|rise_transition | (0.3294, 0.039): 1.749; (0.3294, 0.001): 0.339; (0.0186, 0.039): 1.737; (2.5074, 0.039): 1.757; (0.3294, 0.3): 13.406; (0.0186, 0.001): 0.356; (2.5074, 0.001): 0.344; (0.0186, 0.3): 13.408; (2.5074, 0.3): 13.379; (1.4184, 0.1695) off: 7.644 |
| Q_N\|CLK\|rising_edge\|cell_fall | (0.3294, 0.039): 9.589; (0.3294, 0.001): 7.802; (0.0186, 0.039): 6.084; (2.5074, 0.039): 38.655; (0.3294, 0.3): 27.351; (0.0186, 0.001): 3.641; (2.5074, 0.001): 37.752; (0.0186, 0.3): 25.197; (2.5074, 0.3): 49.614; (1.4184, 0.1695) off: 30.249 |
| Q_N\|CLK\|rising_edge\|fall_transition | (0.3294, 0.039): 3.642; (0.3294, 0.001): 0.583; (0.0186, 0.039): 3.642; (2.5074, 0.039): 3.639; (0.3294, 0.3): 29.595; (0.0186, 0.001): 0.58; (2.5074, 0.001): 0.594; (0.0186, 0.3): 29.583; (2.5074, 0.3): 29.601; (1.4184, 0.1695) off: 16.78 |
| Q\|RESET_B\|clear\|cell_fall | (0.3294, 0.039): 5.318; (0.3294, 0.001): 4.838; (0.0186, 0.039): 3.699; (2.5074, 0.039): 28.033; (0.3294, 0.3): 18.394; (0.0186, 0.001): 2.894; (2.5074, 0.001): 27.92; (0.0186, 0.3): 18.046; (2.5074, 0.3): 33.339; (1.4184, 0.1695) off: 18.745 |
| Q\|RESET_B\|clear\|fall_transition | (0.3294, 0.039): 3.218; (0.3294, 0.001): 0.16; (0.0186, 0.039): 3.215; (2.5074, 0.039): 3.22; (0.3294, 0.3): 23.472; (0.0186, 0.001): 0.162; (2.5074, 0.001): 0.121; (0.0186, 0.3): 23.489; (2.5074, 0.3): 23.483; (1.4184, 0.1695) off: 13.39 |
| Q_N\|RESET_B\|preset\|cell_rise | (0.3294, 0.039): 5.028; (0.3294, 0.001): 4.634; (0.0186, 0.039): 3.318; (2.5074, 0.039): 27.858; (0.3294, 0.3): 11.378; (0.0186, 0.001): 2.528; (2.5074, 0.001): 28.053; (0.0186, 0.3): 11.051; (2.5074, 0.3): 29.307; (1.4184, 0.1695) off: 16.608 |
| Q_N\|RESET_B\|preset\|rise_transition | (0.3294, 0.039): 1.851; (0.3294, 0.001): 0.458; (0.0186, 0.039): 1.853; (2.5074, 0.039): 1.769; (0.3294, 0.3): 13.394; (0.0186, 0.001): 0.482; (2.5074, 0.001): 0.599; (0.0186, 0.3): 13.376; (2.5074, 0.3): 13.347; (1.4184, 0.1695) off: 7.533 |
| Q\|SET_B\|preset\|cell_rise | (0.3294, 0.039): 4.252; (0.3294, 0.001): 4.042; (0.0186, 0.039): 2.7; (2.5074, 0.039): 21.834; (0.3294, 0.3): 10.127; (0.0186, 0.001): 2.346; (2.5074, 0.001): 22.0; (0.0186, 0.3): 9.41; (2.5074, 0.3): 24.229; (1.4184, 0.1695) off: 13.782 |
| Q\|SET_B\|preset\|rise_transition | (0.3294, 0.039): 1.591; (0.3294, 0.001): 0.141; (0.0186, 0.039): 1.566; (2.5074, 0.039): 1.604; (0.3294, 0.3): 11.63; (0.0186, 0.001): 0.144; (2.5074, 0.001): 1.1; (0.0186, 0.3): 11.636; (2.5074, 0.3): 11.625; (1.4184, 0.1695) off: 6.606 |
| Q_N\|SET_B\|clear\|cell_fall | (0.3294, 0.039): 4.65; (0.3294, 0.001): 2.829; (0.0186, 0.039): 4.234; (2.5074, 0.039): 16.805; (0.3294, 0.3): 23.692; (0.0186, 0.001): 1.37; (2.5074, 0.001): 17.971; (0.0186, 0.3): 23.607; (2.5074, 0.3): 28.711; (1.4184, 0.1695) off: 16.389 |
| Q_N\|SET_B\|clear\|fall_transition | (0.3294, 0.039): 3.655; (0.3294, 0.001): 0.268; (0.0186, 0.039): 3.862; (2.5074, 0.039): 3.519; (0.3294, 0.3): 29.459; (0.0186, 0.001): 0.361; (2.5074, 0.001): 2.159; (0.0186, 0.3): 29.474; (2.5074, 0.3): 29.505; (1.4184, 0.1695) off: 16.771 |

Drawn shifts of every transistor over all samples, each over its own sigma (2400 values): mean -0.0179 against 0 within 0.0612, standard deviation 1.0205 against 1 within 0.0433 (3 standard errors): pass.

![Q CLK rising_edge cell_rise](montecarlo/sg13g2_sdfbbp_1.Q.CLK.rising_edge.cell_rise.png)

## sg13g2_dllrq_1

50 samples on base seed 1, indices 1 to 50. Every transistor's threshold shift is the sum of three standard normal draws, one for each mismatch component of the variation spec, each times that component's sigma at the transistor's W and L; the draws come from PCG32 seeded from the FNV-1a hash of "sg13g2_dllrq_1:INDEX" on the stream of the base seed, through the Box-Muller transform (doc/method.md). Each sample's shifts are in build/reports/full/montecarlo/sg13g2_dllrq_1/sample_INDEX.csv, and one ngspice session a sample measured every table below on its sigma grid and at one point off that grid, the centre of the grid's upper interval on each axis.

At each table's reference point: the nominal value, the sample mean, the mean less nominal, the standard deviation with N - 1 and its standard error s / sqrt(2 (N - 1)), the root-sum-square of slope times sigma from the sensitivity stage, the skewness and excess kurtosis (bias-adjusted G1 and G2), and the least and greatest sample. The deviation must lie within 3 standard errors of the root-sum-square; this catches a factor of 2 in the sampler, not the agreement of the two methods.

| arc | nominal (ns) | mean (ns) | mean - nominal (ps) | deviation (ps) | standard error (ps) | root-sum-square (ps) | skewness | excess kurtosis | least (ns) | greatest (ns) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Q\|RESET_B\|clear\|cell_fall | 0.26425 | 0.26448 | +0.229 | 4.489 | 0.453 | 4.320 | 0.030 | -0.787 | 0.25563 | 0.27302 | pass |
| Q\|RESET_B\|clear\|fall_transition | 0.12885 | 0.12868 | -0.166 | 3.316 | 0.335 | 3.025 | 0.569 | 0.183 | 0.12270 | 0.13788 | pass |

Standard deviation (ps) at every point measured, as row slew, column slew or load: value. The point off the sigma grid is marked off.

| arc | points |
|---|---|
| Q\|RESET_B\|clear\|cell_fall | (0.3294, 0.039): 4.489; (0.3294, 0.001): 2.933; (0.0186, 0.039): 3.544; (2.5074, 0.039): 19.976; (0.3294, 0.3): 21.029; (0.0186, 0.001): 0.985; (2.5074, 0.001): 20.4; (0.0186, 0.3): 20.737; (2.5074, 0.3): 27.475; (1.4184, 0.1695) off: 15.732 |
| Q\|RESET_B\|clear\|fall_transition | (0.3294, 0.039): 3.316; (0.3294, 0.001): 0.142; (0.0186, 0.039): 3.498; (2.5074, 0.039): 2.44; (0.3294, 0.3): 26.117; (0.0186, 0.001): 0.269; (2.5074, 0.001): 1.141; (0.0186, 0.3): 26.15; (2.5074, 0.3): 26.073; (1.4184, 0.1695) off: 14.921 |

Drawn shifts of every transistor over all samples, each over its own sigma (1000 values): mean 0.0449 against 0 within 0.0949, standard deviation 1.0329 against 1 within 0.0671 (3 standard errors): pass.

## sg13g2_slgcp_1

50 samples on base seed 1, indices 1 to 50. Every transistor's threshold shift is the sum of three standard normal draws, one for each mismatch component of the variation spec, each times that component's sigma at the transistor's W and L; the draws come from PCG32 seeded from the FNV-1a hash of "sg13g2_slgcp_1:INDEX" on the stream of the base seed, through the Box-Muller transform (doc/method.md). Each sample's shifts are in build/reports/full/montecarlo/sg13g2_slgcp_1/sample_INDEX.csv, and one ngspice session a sample measured every table below on its sigma grid and at one point off that grid, the centre of the grid's upper interval on each axis.

At each table's reference point: the nominal value, the sample mean, the mean less nominal, the standard deviation with N - 1 and its standard error s / sqrt(2 (N - 1)), the root-sum-square of slope times sigma from the sensitivity stage, the skewness and excess kurtosis (bias-adjusted G1 and G2), and the least and greatest sample. The deviation must lie within 3 standard errors of the root-sum-square; this catches a factor of 2 in the sampler, not the agreement of the two methods.

| arc | nominal (ns) | mean (ns) | mean - nominal (ps) | deviation (ps) | standard error (ps) | root-sum-square (ps) | skewness | excess kurtosis | least (ns) | greatest (ns) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| GCLK\|CLK\|combinational\|cell_rise | 0.27212 | 0.27171 | -0.408 | 5.728 | 0.579 | 6.311 | 0.407 | -0.923 | 0.26318 | 0.28267 | pass |
| GCLK\|CLK\|combinational\|rise_transition | 0.16756 | 0.16743 | -0.131 | 1.666 | 0.168 | 1.700 | -0.268 | -0.321 | 0.16328 | 0.17021 | pass |
| GCLK\|CLK\|combinational\|cell_fall | 0.25254 | 0.25399 | +1.450 | 3.804 | 0.384 | 4.304 | -0.348 | 0.410 | 0.24386 | 0.26216 | pass |
| GCLK\|CLK\|combinational\|fall_transition | 0.12706 | 0.12835 | +1.291 | 2.794 | 0.282 | 3.197 | 0.243 | -0.367 | 0.12308 | 0.13517 | pass |

Standard deviation (ps) at every point measured, as row slew, column slew or load: value. The point off the sigma grid is marked off.

| arc | points |
|---|---|
| GCLK\|CLK\|combinational\|cell_rise | (0.3294, 0.039): 5.728; (0.3294, 0.001): 5.505; (0.0186, 0.039): 1.993; (2.5074, 0.039): 31.308; (0.3294, 0.3): 11.486; (0.0186, 0.001): 1.215; (2.5074, 0.001): 31.057; (0.0186, 0.3): 9.937; (2.5074, 0.3): 32.674; (1.4184, 0.1695) off: 19.885 |
| GCLK\|CLK\|combinational\|rise_transition | (0.3294, 0.039): 1.666; (0.3294, 0.001): 0.078; (0.0186, 0.039): 1.691; (2.5074, 0.039): 1.229; (0.3294, 0.3): 12.441; (0.0186, 0.001): 0.21; (2.5074, 0.001): 0.623; (0.0186, 0.3): 12.394; (2.5074, 0.3): 12.407; (1.4184, 0.1695) off: 7.031 |
| GCLK\|CLK\|combinational\|cell_fall | (0.3294, 0.039): 3.804; (0.3294, 0.001): 2.923; (0.0186, 0.039): 2.564; (2.5074, 0.039): 22.333; (0.3294, 0.3): 16.563; (0.0186, 0.001): 0.742; (2.5074, 0.001): 22.264; (0.0186, 0.3): 16.254; (2.5074, 0.3): 28.853; (1.4184, 0.1695) off: 15.891 |
| GCLK\|CLK\|combinational\|fall_transition | (0.3294, 0.039): 2.794; (0.3294, 0.001): 0.091; (0.0186, 0.039): 2.844; (2.5074, 0.039): 1.927; (0.3294, 0.3): 20.796; (0.0186, 0.001): 0.185; (2.5074, 0.001): 0.845; (0.0186, 0.3): 20.756; (2.5074, 0.3): 20.851; (1.4184, 0.1695) off: 11.862 |

Drawn shifts of every transistor over all samples, each over its own sigma (1100 values): mean 0.0579 against 0 within 0.0905, standard deviation 0.9719 against 1 within 0.0640 (3 standard errors): pass.

1 misses.

- sg13g2_dfrbp_1 `Q|RESET_B|clear|cell_fall`: standard deviation 4.375 ps at the reference point against a root-sum-square of 5.744 ps, -1.369 ps against 1.326 ps (3 standard errors of 50 samples)
