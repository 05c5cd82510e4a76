# Step study

Made by `bin/epcorner step-study` at commit 4955748.

Delays and slews at a maximum step of 50.0 ps, reltol 1e-5 and trtol 1, against the same settings at a tenth of the step. A delay may move by at most 0.5 ps.

| measurement | event | delay (ps) | delay change (ps) | slew (ps) | slew change (ps) |
|---|---|---|---|---|---|
| delay.Q.clock.-.0.0 | e1 | 178.97 | 0.005 | 19.42 | 0.071 |
| delay.Q.clock.-.0.0 | e2 | 159.01 | 0.021 | 15.25 | 0.101 |
| delay.Q_N.clear.c0d0.0.0 | e1 | 191.73 | 0.043 | 35.63 | 0.034 |
| delay.Q.clock.-.6.8 | e1 | 1355.30 | 0.030 | 1207.00 | 0.110 |
| delay.Q.clock.-.6.8 | e2 | 1130.98 | 0.030 | 897.96 | 0.570 |
| delay.Q_N.clear.c0d0.6.8 | e1 | 1421.72 | 0.090 | 1210.83 | 0.130 |
| delay.Q.clock.-.0.8 | e1 | 1006.93 | 0.160 | 1206.99 | 0.410 |
| delay.Q.clock.-.0.8 | e2 | 819.44 | 0.110 | 897.96 | 0.189 |
| delay.Q_N.clear.c0d0.0.8 | e1 | 1055.42 | 0.070 | 1211.00 | 0.210 |
| delay.Q.clock.-.6.0 | e1 | 527.01 | 0.136 | 20.67 | 0.003 |
| delay.Q.clock.-.6.0 | e2 | 469.29 | 0.140 | 15.27 | 0.000 |
| delay.Q_N.clear.c0d0.6.0 | e1 | 557.43 | 0.056 | 37.39 | 0.118 |

Largest delay change 0.160 ps, largest slew change 0.570 ps.
