# Monte Carlo samples

Made by `bin/epcorner run --scope ci` at commit 4955748.

## sg13g2_dfrbp_1

50 samples on base seed 1, indices 1 to 50. Every transistor's threshold shift is the sum of three standard normal draws, one for each mismatch component of the variation spec, each times that component's sigma at the transistor's W and L; the draws come from PCG32 seeded from the FNV-1a hash of "sg13g2_dfrbp_1:INDEX" on the stream of the base seed, through the Box-Muller transform (doc/method.md). Each sample's shifts are in build/reports/ci/montecarlo/sg13g2_dfrbp_1/sample_INDEX.csv, and one ngspice session a sample measured every table below on its sigma grid and at one point off that grid, the centre of the grid's upper interval on each axis.

At each table's reference point: the nominal value, the sample mean, the mean less nominal, the standard deviation with N - 1 and its standard error s / sqrt(2 (N - 1)), the root-sum-square of slope times sigma from the sensitivity stage, the skewness and excess kurtosis (bias-adjusted G1 and G2), and the least and greatest sample. The deviation must lie within 3 standard errors of the root-sum-square; this catches a factor of 2 in the sampler, not the agreement of the two methods.

| arc | nominal (ns) | mean (ns) | mean - nominal (ps) | deviation (ps) | standard error (ps) | root-sum-square (ps) | skewness | excess kurtosis | least (ns) | greatest (ns) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Q\|CLK\|rising_edge\|cell_rise | 0.38836 | 0.38934 | +0.987 | 6.736 | 0.680 | 6.205 | 0.645 | 0.985 | 0.37657 | 0.41161 | pass |
| Q\|CLK\|rising_edge\|rise_transition | 0.16494 | 0.16480 | -0.143 | 1.611 | 0.163 | 1.798 | 0.073 | -0.409 | 0.16131 | 0.16786 | pass |
| Q\|CLK\|rising_edge\|cell_fall | 0.34698 | 0.34807 | +1.090 | 6.537 | 0.660 | 6.216 | 0.412 | 0.770 | 0.33394 | 0.36833 | pass |
| Q\|CLK\|rising_edge\|fall_transition | 0.12389 | 0.12364 | -0.250 | 3.181 | 0.321 | 3.235 | 0.328 | -0.033 | 0.11656 | 0.13136 | pass |
| D\|CLK\|setup_rising\|rise_constraint | 0.16701 | 0.16606 | -0.958 | 8.692 | 0.878 | 9.425 | 0.606 | -0.045 | 0.15241 | 0.19006 | pass |
| D\|CLK\|setup_rising\|fall_constraint | 0.14759 | 0.14633 | -1.261 | 7.986 | 0.807 | 7.338 | -0.569 | 1.092 | 0.12016 | 0.15936 | pass |

Standard deviation (ps) at every point measured, as row slew, column slew or load: value. The point off the sigma grid is marked off.

| arc | points |
|---|---|
| Q\|CLK\|rising_edge\|cell_rise | (0.3294, 0.039): 6.736; (0.3294, 0.001): 6.585; (0.0186, 0.039): 3.387; (2.5074, 0.039): 33.897; (0.3294, 0.3): 11.536; (0.0186, 0.001): 3.163; (2.5074, 0.001): 33.818; (0.0186, 0.3): 9.736; (2.5074, 0.3): 35.635; (1.4184, 0.1695) off: 21.788 |
| Q\|CLK\|rising_edge\|rise_transition | (0.3294, 0.039): 1.611; (0.3294, 0.001): 0.172; (0.0186, 0.039): 1.615; (2.5074, 0.039): 1.616; (0.3294, 0.3): 11.869; (0.0186, 0.001): 0.175; (2.5074, 0.001): 0.188; (0.0186, 0.3): 11.862; (2.5074, 0.3): 11.829; (1.4184, 0.1695) off: 6.77 |
| Q\|CLK\|rising_edge\|cell_fall | (0.3294, 0.039): 6.537; (0.3294, 0.001): 5.964; (0.0186, 0.039): 3.265; (2.5074, 0.039): 32.879; (0.3294, 0.3): 19.155; (0.0186, 0.001): 1.839; (2.5074, 0.001): 32.771; (0.0186, 0.3): 18.296; (2.5074, 0.3): 37.433; (1.4184, 0.1695) off: 22.615 |
| Q\|CLK\|rising_edge\|fall_transition | (0.3294, 0.039): 3.181; (0.3294, 0.001): 0.158; (0.0186, 0.039): 3.181; (2.5074, 0.039): 3.179; (0.3294, 0.3): 23.359; (0.0186, 0.001): 0.161; (2.5074, 0.001): 0.162; (0.0186, 0.3): 23.336; (2.5074, 0.3): 23.398; (1.4184, 0.1695) off: 13.309 |
| D\|CLK\|setup_rising\|rise_constraint | (0.3294, 0.3294): 8.692; (0.3294, 0.0186): 7.572; (0.0186, 0.3294): 6.294; (1.263, 0.3294): 25.788; (0.3294, 1.263): 18.62; (0.0186, 0.0186): 2.991; (1.263, 0.0186): 26.525; (2.5074, 0.3294): 47.784; (0.0186, 1.263): 18.651; (1.263, 1.263): 28.809; (0.3294, 2.5074): 32.768; (2.5074, 0.0186): 49.005; (2.5074, 1.263): 47.999; (0.0186, 2.5074): 33.447; (1.263, 2.5074): 37.762; (2.5074, 2.5074): 52.474; (1.8852, 1.8852) off: 40.839 |
| D\|CLK\|setup_rising\|fall_constraint | (0.3294, 0.3294): 7.986; (0.3294, 0.0186): 5.642; (0.0186, 0.3294): 6.462; (1.263, 0.3294): 19.281; (0.3294, 1.263): 19.592; (0.0186, 0.0186): 3.012; (1.263, 0.0186): 18.441; (2.5074, 0.3294): 35.973; (0.0186, 1.263): 18.909; (1.263, 1.263): 26.727; (0.3294, 2.5074): 34.522; (2.5074, 0.0186): 35.392; (2.5074, 1.263): 40.918; (0.0186, 2.5074): 34.03; (1.263, 2.5074): 39.61; (2.5074, 2.5074): 50.923; (1.8852, 1.8852) off: 38.822 |

Transients a search at each place on the sigma grid (row, column, counted from 0 on each table's own grid; the reference point is the middle of each axis) and off it, over every constraint table and sample:

| point | searches | transients | transients a search |
|---|---|---|---|
| 0,0 | 100 | 396 | 3.96 |
| 0,1 | 100 | 578 | 5.78 |
| 0,2 | 100 | 536 | 5.36 |
| 0,3 | 100 | 597 | 5.97 |
| 1,0 | 100 | 705 | 7.05 |
| 1,1 | 100 | 537 | 5.37 |
| 1,2 | 100 | 652 | 6.52 |
| 1,3 | 100 | 728 | 7.28 |
| 2,0 | 100 | 486 | 4.86 |
| 2,1 | 100 | 542 | 5.42 |
| 2,2 | 100 | 552 | 5.52 |
| 2,3 | 100 | 599 | 5.99 |
| 3,0 | 100 | 534 | 5.34 |
| 3,1 | 100 | 580 | 5.80 |
| 3,2 | 100 | 607 | 6.07 |
| 3,3 | 100 | 629 | 6.29 |
| off | 100 | 707 | 7.07 |
| all | 1700 | 9965 | 5.86 |

Drawn shifts of every transistor over all samples, each over its own sigma (1700 values): mean 0.0067 against 0 within 0.0728, standard deviation 0.9914 against 1 within 0.0515 (3 standard errors): pass.

![Q CLK rising_edge cell_rise](montecarlo/sg13g2_dfrbp_1.Q.CLK.rising_edge.cell_rise.png)

![D CLK setup_rising rise_constraint](montecarlo/sg13g2_dfrbp_1.D.CLK.setup_rising.rise_constraint.png)

0 misses.

