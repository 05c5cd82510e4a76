# Monte Carlo samples

Made by `bin/epcorner montecarlo --scope ci --from statistics` at commit 86aaa96.

## sg13g2_dfrbp_1

50 samples on base seed 1, indices 1 to 50. Every transistor's threshold shift is the sum of three standard normal draws, one for each mismatch component of the variation spec, each times that component's sigma at the transistor's W and L; the draws come from PCG32 seeded from the FNV-1a hash of "sg13g2_dfrbp_1:INDEX" on the stream of the base seed, through the Box-Muller transform (doc/method.md). Each sample's shifts are in build/reports/ci/montecarlo/sg13g2_dfrbp_1/sample_INDEX.csv, and one ngspice session a sample measured every table below at its 3 by 3 sigma grid and at one point off that grid.

At each table's reference point: the nominal value, the sample mean, the mean less nominal, the standard deviation with N - 1 and its standard error s / sqrt(2 (N - 1)), the root-sum-square of slope times sigma from the sensitivity stage, the skewness and excess kurtosis (bias-adjusted G1 and G2), and the least and greatest sample. The deviation must lie within 3 standard errors of the root-sum-square; this catches a factor of 2 in the sampler, not the agreement of the two methods.

| arc | nominal (ns) | mean (ns) | mean - nominal (ps) | deviation (ps) | standard error (ps) | root-sum-square (ps) | skewness | excess kurtosis | least (ns) | greatest (ns) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Q\|CLK\|rising_edge\|cell_rise | 0.38836 | 0.38934 | +0.987 | 6.736 | 0.680 | 6.231 | 0.645 | 0.985 | 0.37657 | 0.41161 | pass |
| Q\|CLK\|rising_edge\|rise_transition | 0.16494 | 0.16480 | -0.143 | 1.611 | 0.163 | 1.971 | 0.073 | -0.409 | 0.16131 | 0.16786 | pass |
| Q\|CLK\|rising_edge\|cell_fall | 0.34698 | 0.34807 | +1.090 | 6.537 | 0.660 | 6.239 | 0.412 | 0.770 | 0.33394 | 0.36833 | pass |
| Q\|CLK\|rising_edge\|fall_transition | 0.12389 | 0.12364 | -0.250 | 3.181 | 0.321 | 3.246 | 0.328 | -0.033 | 0.11656 | 0.13136 | pass |
| D\|CLK\|setup_rising\|rise_constraint | 0.16701 | 0.16606 | -0.959 | 8.693 | 0.878 | 9.434 | 0.605 | -0.046 | 0.15241 | 0.19006 | pass |
| D\|CLK\|setup_rising\|fall_constraint | 0.14759 | 0.14633 | -1.261 | 7.986 | 0.807 | 7.342 | -0.568 | 1.091 | 0.12016 | 0.15936 | pass |
| D\|CLK\|hold_rising\|rise_constraint | -0.12989 | -0.12870 | +1.189 | 12.753 | 1.288 | 13.314 | -0.566 | 0.164 | -0.16453 | -0.10807 | pass |
| D\|CLK\|hold_rising\|fall_constraint | -0.05763 | -0.05670 | +0.928 | 7.538 | 0.761 | 6.408 | 0.563 | 0.576 | -0.06938 | -0.03384 | pass |

Standard deviation (ps) at every point measured, as row slew, column slew or load: value. The point off the sigma grid is marked off.

| arc | points |
|---|---|
| Q\|CLK\|rising_edge\|cell_rise | (0.3294, 0.039): 6.736; (0.3294, 0.001): 6.585; (0.0186, 0.039): 3.387; (2.5074, 0.039): 33.897; (0.3294, 0.3): 11.536; (0.0186, 0.001): 3.163; (2.5074, 0.001): 33.818; (0.0186, 0.3): 9.736; (2.5074, 0.3): 35.635; (1.263, 0.18) off: 20.017 |
| Q\|CLK\|rising_edge\|rise_transition | (0.3294, 0.039): 1.611; (0.3294, 0.001): 0.172; (0.0186, 0.039): 1.615; (2.5074, 0.039): 1.616; (0.3294, 0.3): 11.869; (0.0186, 0.001): 0.175; (2.5074, 0.001): 0.188; (0.0186, 0.3): 11.862; (2.5074, 0.3): 11.829; (1.263, 0.18) off: 7.131 |
| Q\|CLK\|rising_edge\|cell_fall | (0.3294, 0.039): 6.537; (0.3294, 0.001): 5.964; (0.0186, 0.039): 3.265; (2.5074, 0.039): 32.879; (0.3294, 0.3): 19.155; (0.0186, 0.001): 1.839; (2.5074, 0.001): 32.771; (0.0186, 0.3): 18.296; (2.5074, 0.3): 37.433; (1.263, 0.18) off: 21.296 |
| Q\|CLK\|rising_edge\|fall_transition | (0.3294, 0.039): 3.181; (0.3294, 0.001): 0.158; (0.0186, 0.039): 3.181; (2.5074, 0.039): 3.179; (0.3294, 0.3): 23.359; (0.0186, 0.001): 0.161; (2.5074, 0.001): 0.162; (0.0186, 0.3): 23.336; (2.5074, 0.3): 23.398; (1.263, 0.18) off: 14.134 |
| D\|CLK\|setup_rising\|rise_constraint | (0.3294, 0.3294): 8.693; (0.3294, 0.0186): 7.572; (0.0186, 0.3294): 6.294; (2.5074, 0.3294): 47.78; (0.3294, 2.5074): 32.767; (0.0186, 0.0186): 2.99; (2.5074, 0.0186): 49.005; (0.0186, 2.5074): 33.447; (2.5074, 2.5074): 52.469; (1.263, 1.263) off: 28.81 |
| D\|CLK\|setup_rising\|fall_constraint | (0.3294, 0.3294): 7.986; (0.3294, 0.0186): 5.642; (0.0186, 0.3294): 6.462; (2.5074, 0.3294): 35.971; (0.3294, 2.5074): 34.524; (0.0186, 0.0186): 3.012; (2.5074, 0.0186): 35.395; (0.0186, 2.5074): 34.032; (2.5074, 2.5074): 50.924; (1.263, 1.263) off: 26.728 |
| D\|CLK\|hold_rising\|rise_constraint | (0.51636, 0.51636): 12.753; (0.51636, 0.0186): 12.058; (0.0186, 0.51636): 8.569; (2.5074, 0.51636): 46.919; (0.51636, 2.5074): 31.635; (0.0186, 0.0186): 2.348; (2.5074, 0.0186): 47.326; (0.0186, 2.5074): 32.345; (2.5074, 2.5074): 50.918; (1.263, 1.263) off: 27.726 |
| D\|CLK\|hold_rising\|fall_constraint | (0.3294, 0.3294): 7.538; (0.3294, 0.0186): 5.249; (0.0186, 0.3294): 5.72; (2.5074, 0.3294): 35.898; (0.3294, 2.5074): 32.552; (0.0186, 0.0186): 1.564; (2.5074, 0.0186): 35.684; (0.0186, 2.5074): 32.123; (2.5074, 2.5074): 49.279; (1.263, 1.263) off: 25.501 |

Transients a search at each point of the 3 by 3 sigma grid (row, column; 1,1 is the reference point) and off it, over every constraint table and sample:

| point | searches | transients | transients a search |
|---|---|---|---|
| 0,0 | 200 | 870 | 4.35 |
| 0,1 | 200 | 1241 | 6.21 |
| 0,2 | 200 | 1204 | 6.02 |
| 1,0 | 200 | 1418 | 7.09 |
| 1,1 | 200 | 1076 | 5.38 |
| 1,2 | 200 | 1572 | 7.86 |
| 2,0 | 200 | 1036 | 5.18 |
| 2,1 | 200 | 1328 | 6.64 |
| 2,2 | 200 | 1246 | 6.23 |
| off | 200 | 1277 | 6.38 |
| all | 2000 | 12268 | 6.13 |

Drawn shifts of every transistor over all samples, each over its own sigma (1700 values): mean 0.0067 against 0 within 0.0728, standard deviation 0.9914 against 1 within 0.0515 (3 standard errors): pass.

![Q CLK rising_edge cell_rise](montecarlo/sg13g2_dfrbp_1.Q.CLK.rising_edge.cell_rise.png)

![D CLK setup_rising rise_constraint](montecarlo/sg13g2_dfrbp_1.D.CLK.setup_rising.rise_constraint.png)

0 misses.

